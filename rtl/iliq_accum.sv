module iliq_accum (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        preload,
    input  logic        preload_warm,
    input  logic [9:0]  preload_word,
    input  logic        regear,
    input  logic        run,
    input  logic        late,
    input  logic [3:0]  coarse_step,
    input  logic [3:0]  fine_shift,
    output logic [15:0] acc,
    output logic        fine
);

    localparam int BLANK_CYCLES = 32;
    localparam int DWELL_CYCLES = 8;

    logic [9:0]  coarse;
    logic [9:0]  fine_step;
    logic [9:0]  start_step;
    logic [9:0]  warm_step;
    logic [9:0]  step;
    logic [9:0]  half_step;
    logic [16:0] sum;
    logic [16:0] diff;
    logic [5:0]  blank;
    logic [3:0]  dwell;
    logic        last_late;
    logic        have_last;
    logic        quick;
    logic        warm;
    logic        halve;

    // one code is 64 lsb, the fine step never drops below one lsb
    assign coarse     = {coarse_step, 6'd0};
    assign fine_step  = (fine_shift > 4'd6) ? 10'd1 : (10'd64 >> fine_shift);
    assign start_step = (coarse > fine_step) ? coarse : fine_step;
    assign half_step  = ((step >> 1) > fine_step) ? (step >> 1) : fine_step;

    // a stored word is expected near lock, so its close starts at one code a cycle and
    // halves at every change of sign with no blanking or dwell
    assign warm_step  = (fine_step > 10'd64) ? fine_step : 10'd64;
    assign warm       = preload && preload_warm;

    assign sum   = {1'b0, acc} + {7'd0, step};
    assign diff  = {1'b0, acc} - {7'd0, step};
    assign halve = (quick || (blank == '0 && dwell >= 4'(DWELL_CYCLES))) && have_last && late != last_late && !fine;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acc       <= '0;
            step      <= '0;
            fine      <= 1'b0;
            blank     <= '0;
            dwell     <= '0;
            last_late <= 1'b0;
            have_last <= 1'b0;
            quick     <= 1'b0;
        end else if (clear || preload || regear) begin
            if (clear)        acc <= '0;
            else if (preload) acc <= {preload_word, 6'd32};

            quick     <= warm;
            step      <= warm ? warm_step : start_step;
            fine      <= (warm ? warm_step : start_step) == fine_step;
            blank     <= warm ? 6'd0 : 6'(BLANK_CYCLES);
            dwell     <= '0;
            have_last <= 1'b0;
        end else if (run) begin
            if (late) acc <= sum[16]  ? 16'hffff : sum[15:0];
            else      acc <= diff[16] ? 16'h0000 : diff[15:0];

            // sign changes during the pull-in after a close are not counted
            if (blank != '0) blank <= blank - 6'd1;

            if (halve) begin
                step  <= half_step;
                fine  <= half_step == fine_step;
                dwell <= '0;
            end else if (dwell < 4'(DWELL_CYCLES)) begin
                dwell <= dwell + 4'd1;
            end
            last_late <= late;
            have_last <= 1'b1;
        end

endmodule
