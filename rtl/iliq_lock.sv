module iliq_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [1:0] mode,
    input  logic [9:0] word,
    input  logic       late,
    input  logic       fine,
    input  logic [7:0] fb_gray,
    input  logic       lol_clear,
    output logic       lock,
    output logic       lol,
    output logic       lost,
    output logic       slip
);

    localparam int         WINDOW_CYCLES = 64;
    localparam int         RUN_LOCK      = 32;
    // the tracking step is too small to break a run, so a reference wander that the proportional
    // path follows leaves runs of up to half its period (115 cycles for 2 ps near 1 mhz at ss)
    localparam int         RUN_LOST      = 256;
    localparam logic [9:0] EDGE_CODES    = 10'd48;
    localparam logic [9:0] TOP_CODE      = 10'd1023;

    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] fb_count;
    logic [7:0] fb_start;
    logic [7:0] fb_delta;
    logic [5:0] window;
    logic       window_valid;
    logic       window_seen;
    logic       fine_all;
    logic       long_run;
    logic [8:0] run_length;
    logic [8:0] run_next;
    logic       last_late;
    logic       count_ok;
    logic       window_end;
    logic       settled;
    logic       one_sign;
    logic       normal_mode;
    logic       hold_mode;
    logic       at_edge;

    // sample the feedback count on the falling edge of ref_clk because in lock
    // the feedback edge lands on the rising edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {gray_sync, gray_meta} <= '0;
        else        {gray_sync, gray_meta} <= {gray_meta, fb_gray};

    always_comb
        for (int i = 0; i < 8; i++)
            fb_count[i] = ^(gray_sync >> i);

    // run of one sign of late, saturating
    always_comb
        if (run_length != '0 && late != last_late) run_next = 9'd1;
        else if (run_length == 9'(RUN_LOST))       run_next = run_length;
        else                                       run_next = run_length + 9'd1;

    assign fb_delta   = fb_count - fb_start;
    assign count_ok   = fb_delta == 8'(WINDOW_CYCLES);
    assign window_end = run && window == '0 && window_valid;
    assign settled    = fine_all && !long_run && count_ok;
    assign one_sign   = run_next == 9'(RUN_LOST);
    // the divider starts with the first window, which therefore comes up short
    assign slip       = window_end && window_seen && !count_ok;

    // loss rules by mode
    // a frozen word leaves a static phase error of up to one code, so late keeps one sign in a good
    // hold and only the count is judged there. An override may settle at any word, so the edge
    // margin is judged in normal mode only.
    assign hold_mode   = mode == 2'd1;
    assign normal_mode = mode != 2'd1 && mode != 2'd2;
    assign at_edge     = word < EDGE_CODES || word > TOP_CODE - EDGE_CODES;
    assign lost        = lock && run && ((window_end && !count_ok) || (one_sign && !hold_mode) ||
                                         (at_edge && normal_mode));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window       <= '0;
            window_valid <= 1'b0;
            window_seen  <= 1'b0;
            fb_start     <= '0;
            fine_all     <= 1'b0;
            long_run     <= 1'b0;
            run_length   <= '0;
            last_late    <= 1'b0;
            lock         <= 1'b0;
            lol          <= 1'b0;
        end else begin
            if (lol_clear) lol <= 1'b0;

            if (!run) begin
                window       <= '0;
                window_valid <= 1'b0;
                window_seen  <= 1'b0;
                run_length   <= '0;
                lock         <= 1'b0;
            end else begin
                window     <= window + 6'd1;
                run_length <= run_next;
                last_late  <= late;

                if (window == '0) begin
                    window_valid <= 1'b1;
                    fb_start     <= fb_count;
                    fine_all     <= fine;
                    long_run     <= run_next > 9'(RUN_LOCK);
                end else begin
                    if (!fine)                    fine_all <= 1'b0;
                    if (run_next > 9'(RUN_LOCK)) long_run <= 1'b1;
                end

                if (window_end) window_seen <= 1'b1;
                if (window_end && !lock && settled) lock <= 1'b1;

                if (lost) begin
                    lock <= 1'b0;
                    lol  <= 1'b1;
                end
            end
        end

endmodule
