module iliq_accum #(
    parameter int FRACTION = 10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        preload,
    input  logic        preload_warm,
    input  logic [9:0]  preload_word,
    input  logic        run,
    input  logic        late,
    input  logic        lock,
    input  logic        slip,
    input  logic [3:0]  coarse_step,
    input  logic [3:0]  fine_shift,
    input  logic [3:0]  track_shift,
    output logic [9:0]  code,
    output logic [9:0]  word,
    output logic        fine,
    output logic        near
);

    localparam int WIDTH        = 10 + FRACTION;
    localparam int BLANK_CYCLES = 32;
    localparam int DWELL_CYCLES = 8;
    localparam int WARM_RUN     = 48;

    localparam logic [WIDTH-1:0] ONE_CODE = WIDTH'(1) << FRACTION;
    localparam logic [9:0]       TOP_CODE = 10'd1023;

    logic [WIDTH-1:0]    acc;
    logic [WIDTH-1:0]    acc_next;
    logic [WIDTH-1:0]    coarse;
    logic [WIDTH-1:0]    fine_step;
    logic [WIDTH-1:0]    start_step;
    logic [WIDTH-1:0]    warm_step;
    logic [WIDTH-1:0]    step;
    logic [WIDTH-1:0]    track_step;
    logic [WIDTH-1:0]    floor_step;
    logic [WIDTH-1:0]    half_step;
    logic [WIDTH:0]      sum;
    logic [WIDTH:0]      diff;
    logic [5:0]          blank;
    logic [3:0]          dwell;
    logic                last_late;
    logic                have_last;
    logic                quick;
    logic                warm;
    logic                halve;
    logic [FRACTION-1:0] residue;
    logic [FRACTION:0]   dither_sum;
    logic                carry;
    logic [4:0]          pull;
    logic                warm_close;
    logic [5:0]          warm_run;
    logic                warm_lost;

    assign code = acc[WIDTH-1:FRACTION];

    // no step drops below one lsb
    assign coarse     = WIDTH'(coarse_step) << FRACTION;
    assign fine_step  = (int'(fine_shift) > FRACTION) ? WIDTH'(1) : (ONE_CODE >> fine_shift);
    assign track_step = (int'(track_shift) > FRACTION) ? WIDTH'(1) : (ONE_CODE >> track_shift);
    assign start_step = (coarse > fine_step) ? coarse : fine_step;

    // the fine step is the floor until lock, because a tracking step reached early leaves an offset
    // of a few codes in place for thousands of cycles; after lock the gear halves on to the
    // tracking step, which keeps the bang-bang path well under the proportional path
    assign floor_step = (lock && track_step < fine_step) ? track_step : fine_step;
    assign half_step  = ((step >> 1) > floor_step) ? (step >> 1) : floor_step;

    // below one code the word is close to its target, and the pump leaves its boost, except while
    // a close from a stored word pulls the phase in
    assign near = step < ONE_CODE && pull == '0;

    // a stored word is expected near lock, so its close starts at the fine step with no blanking or
    // dwell. The pump stays boosted until the first change of sign, or for 16 cycles, because at one
    // code a cycle the integral path outran the proportional path and rang by 17 ps for 40 cycles
    // after a 30 ps error. A stored word that is far off shows before lock as a long run of one
    // sign, or as a slipped cycle when the error lies beyond the proportional path's reach, and
    // the close then goes back to the coarse gear.
    assign warm_step  = fine_step;
    assign warm       = preload && preload_warm;
    assign warm_lost  = warm_close && !lock &&
                        (slip || (have_last && late == last_late && warm_run == 6'(WARM_RUN - 1)));

    assign sum   = {1'b0, acc} + {1'b0, step};
    assign diff  = {1'b0, acc} - {1'b0, step};
    assign halve = (quick || (blank == '0 && dwell >= 4'(DWELL_CYCLES))) && have_last && late != last_late && step > floor_step;

    always_comb
        if (clear)                  acc_next = '0;
        else if (preload)           acc_next = {preload_word, 1'b1, (FRACTION - 1)'(0)};
        else if (warm_lost || !run) acc_next = acc;
        else if (late)              acc_next = sum[WIDTH]  ? '1 : sum[WIDTH-1:0];
        else                        acc_next = diff[WIDTH] ? '0 : diff[WIDTH-1:0];

    // fraction dither
    // a first-order sigma-delta adds the fraction to the dac word on average, so the ring sees
    // steps far below one code. It runs only while the loop tracks, so a close or a hold shows
    // the plain code, and it never carries past the top code.
    assign dither_sum = {1'b0, residue} + {1'b0, acc_next[FRACTION-1:0]};
    assign carry      = run && dither_sum[FRACTION] && acc_next[WIDTH-1:FRACTION] != TOP_CODE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            residue <= '0;
            word    <= '0;
        end else begin
            word <= acc_next[WIDTH-1:FRACTION] + {9'd0, carry};
            if (clear || preload || !run) residue <= '0;
            else                          residue <= dither_sum[FRACTION-1:0];
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acc        <= '0;
            step       <= '0;
            fine       <= 1'b0;
            blank      <= '0;
            dwell      <= '0;
            last_late  <= 1'b0;
            have_last  <= 1'b0;
            quick      <= 1'b0;
            pull       <= '0;
            warm_close <= 1'b0;
            warm_run   <= '0;
        end else if (clear || preload || (run && warm_lost)) begin
            acc        <= acc_next;
            quick      <= warm;
            step       <= warm ? warm_step : start_step;
            fine       <= (warm ? warm_step : start_step) == fine_step;
            blank      <= warm ? 6'd0 : 6'(BLANK_CYCLES);
            dwell      <= '0;
            have_last  <= 1'b0;
            pull       <= warm ? 5'd16 : 5'd0;
            warm_close <= warm;
            warm_run   <= '0;
        end else if (run) begin
            acc <= acc_next;

            // sign changes during the pull-in after a close are not counted
            if (blank != '0) blank <= blank - 6'd1;

            // a loss of lock in band-override leaves the loop tracking, so it goes back to the fine floor
            if (!lock && step < fine_step) begin
                step  <= fine_step;
                fine  <= 1'b1;
                dwell <= '0;
            end else if (halve) begin
                step  <= half_step;
                fine  <= half_step <= fine_step;
                dwell <= '0;
            end else if (dwell < 4'(DWELL_CYCLES)) begin
                dwell <= dwell + 4'd1;
            end
            if (pull != '0) pull <= (have_last && late != last_late) ? 5'd0 : pull - 5'd1;
            last_late <= late;
            have_last <= 1'b1;

            if (lock) warm_close <= 1'b0;
            if (!have_last || late != last_late)   warm_run <= 6'd1;
            else if (warm_run != 6'(WARM_RUN - 1)) warm_run <= warm_run + 6'd1;
        end

endmodule
