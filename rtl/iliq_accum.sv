module iliq_accum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        preload,
    input  logic [9:0]  preload_word,
    input  logic        run,
    input  logic        late,
    input  logic [3:0]  coarse_step,
    input  logic [3:0]  fine_shift,
    output logic [15:0] acc,
    output logic        fine
);

    logic [9:0]  coarse;
    logic [9:0]  fine_step;
    logic [9:0]  start_step;
    logic [9:0]  step;
    logic [9:0]  half_step;
    logic [9:0]  warm_step;
    logic [16:0] sum;
    logic [16:0] diff;
    logic        last_late;
    logic        have_last;

    // one code is 64 lsb, the fine step never drops below one lsb
    assign coarse     = {coarse_step, 6'd0};
    assign fine_step  = (fine_shift > 4'd6) ? 10'd1 : (10'd64 >> fine_shift);
    assign start_step = (coarse > fine_step) ? coarse : fine_step;
    assign half_step  = ((step >> 1) > fine_step) ? (step >> 1) : fine_step;

    // a preloaded word starts one code a cycle, so a band move's estimate or a stored
    // word still pulls in before the watchdog, and then gears down as usual
    assign warm_step  = (fine_step > 10'd64) ? fine_step : 10'd64;

    assign sum  = {1'b0, acc} + {7'd0, step};
    assign diff = {1'b0, acc} - {7'd0, step};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acc       <= '0;
            step      <= '0;
            fine      <= 1'b0;
            last_late <= 1'b0;
            have_last <= 1'b0;
        end else if (clear) begin
            acc       <= '0;
            step      <= start_step;
            fine      <= start_step == fine_step;
            have_last <= 1'b0;
        end else if (preload) begin
            acc       <= {preload_word, 6'd32};
            step      <= warm_step;
            fine      <= warm_step == fine_step;
            have_last <= 1'b0;
        end else if (run) begin
            if (late) acc <= sum[16]  ? 16'hffff : sum[15:0];
            else      acc <= diff[16] ? 16'h0000 : diff[15:0];

            // halve at each change of sign
            if (have_last && late != last_late) begin
                step <= half_step;
                fine <= half_step == fine_step;
            end
            last_late <= late;
            have_last <= 1'b1;
        end

endmodule
