module iliq_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       hold,
    input  logic       late,
    input  logic       fine,
    input  logic [9:0] word,
    input  logic [3:0] span,
    input  logic [7:0] fb_gray,
    input  logic       lol_clear,
    output logic       lock,
    output logic       lol
);

    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] fb_count;
    logic [7:0] fb_start;
    logic [7:0] fb_delta;
    logic [5:0] window;
    logic       window_valid;
    logic [9:0] center;
    logic [9:0] offset;
    logic       in_span;
    logic       fine_all;
    logic       seen_early;
    logic       seen_late;
    logic [6:0] run_length;
    logic       last_late;
    logic       count_ok;
    logic       settled;
    logic       one_sign;

    // sample the feedback count on the falling edge of ref_clk because in lock
    // the feedback edge lands on the rising edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {gray_sync, gray_meta} <= '0;
        else        {gray_sync, gray_meta} <= {gray_meta, fb_gray};

    always_comb
        for (int i = 0; i < 8; i++)
            fb_count[i] = ^(gray_sync >> i);

    assign fb_delta = fb_count - fb_start;
    assign count_ok = fb_delta == 8'd64;
    assign offset   = (word > center) ? word - center : center - word;
    assign settled  = fine_all && in_span && seen_early && seen_late;
    assign one_sign = run_length == 7'd64;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window       <= '0;
            window_valid <= 1'b0;
            center       <= '0;
            fb_start     <= '0;
            in_span      <= 1'b0;
            fine_all     <= 1'b0;
            seen_early   <= 1'b0;
            seen_late    <= 1'b0;
            run_length   <= '0;
            last_late    <= 1'b0;
            lock         <= 1'b0;
            lol          <= 1'b0;
        end else begin
            if (lol_clear) lol <= 1'b0;

            if (!run) begin
                window       <= '0;
                window_valid <= 1'b0;
                run_length   <= '0;
                lock         <= 1'b0;
            end else begin
                window <= window + 6'd1;

                // run of one sign of late
                if (run_length != 7'd0 && late != last_late) run_length <= 7'd1;
                else if (!one_sign)                          run_length <= run_length + 7'd1;
                last_late <= late;

                if (window == 6'd0) begin
                    if (window_valid) begin
                        if (!lock && settled && count_ok) lock <= 1'b1;
                        if (lock && !count_ok) begin
                            lock <= 1'b0;
                            lol  <= 1'b1;
                        end
                    end
                    window_valid <= 1'b1;
                    center       <= word;
                    fb_start     <= fb_count;
                    in_span      <= 1'b1;
                    fine_all     <= fine;
                    seen_early   <= !late;
                    seen_late    <= late;
                end else begin
                    if (offset > {6'd0, span}) in_span <= 1'b0;
                    if (!fine)                 fine_all <= 1'b0;
                    if (late) seen_late  <= 1'b1;
                    else      seen_early <= 1'b1;
                end

                // in hold only the count is judged
                if (lock && !hold && one_sign) begin
                    lock <= 1'b0;
                    lol  <= 1'b1;
                end
            end
        end

endmodule
