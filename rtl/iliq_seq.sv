module iliq_seq #(
    parameter int RACE_CYCLES = 8,
    parameter int WATCHDOG    = 2000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic [1:0] mode,
    input  logic [2:0] override_band,
    input  logic       preload_valid,
    input  logic [9:0] preload_word,
    input  logic       race_done,
    input  logic [3:0] bias_wait,
    input  logic [9:0] band_step,
    input  logic       rearm,
    input  logic       near,
    input  logic [9:0] word,
    input  logic       lock,
    input  logic       lost,

    output logic [3:0] state_code,
    output logic [2:0] band_index,
    output logic [6:0] band,
    output logic       cp_en,
    output logic       cp_boost,
    output logic       park,
    output logic       div_rst,
    output logic       cal_fail,

    output logic       acc_clear,
    output logic       acc_preload,
    output logic       acc_preload_warm,
    output logic [9:0] acc_preload_word,
    output logic       acc_run,
    output logic       lock_run,
    output logic       preload_taken
);

    localparam logic [3:0] S_BIAS      = 4'd0;
    localparam logic [3:0] S_RACE_RST  = 4'd1;
    localparam logic [3:0] S_RACE      = 4'd2;
    localparam logic [3:0] S_CLOSE_RST = 4'd3;
    localparam logic [3:0] S_TRACK     = 4'd4;
    localparam logic [3:0] S_LOCK      = 4'd5;
    localparam logic [3:0] S_HOLD      = 4'd6;
    localparam logic [3:0] S_FAIL      = 4'd7;

    localparam logic [9:0] TOP_CODE   = 10'd1023;
    localparam logic [9:0] EDGE_CODES = 10'd48;

    logic [3:0]  state, state_n;
    logic [7:0]  timer, timer_n;
    logic [7:0]  bias_cycles;
    logic [10:0] watchdog, watchdog_n;
    logic        frozen;
    logic        moved, moved_n;
    logic        move_valid, move_valid_n;
    logic [9:0]  move_word, move_word_n;
    logic [6:0]  zero_run, zero_run_n;
    logic [6:0]  top_window, top_window_n;
    logic [6:0]  top_count, top_count_n;
    logic [2:0]  band_index_n;
    logic        cp_en_n, cp_boost_n, park_n, div_rst_n, cal_fail_n;

    logic        freeze;
    logic        hold_mode;
    logic        override_mode;
    logic        normal_mode;
    logic        move_down, move_up;
    logic [9:0]  keep_word;
    logic [10:0] word_up;
    logic [10:0] word_down;
    logic [9:0]  step_up;
    logic [9:0]  step_down;

    assign hold_mode     = mode == 2'd1;
    assign override_mode = mode == 2'd2;
    assign normal_mode   = !hold_mode && !override_mode;
    assign lock_run      = state == S_TRACK;

    // a hold stays frozen after a loss of lock, leaving the watchdog to end it
    assign freeze     = (state == S_TRACK) && hold_mode && (lock || frozen);
    assign state_code = (state != S_TRACK) ? state : freeze ? S_HOLD : lock ? S_LOCK : S_TRACK;

    function automatic logic [6:0] thermometer(input logic [2:0] index);
        for (int i = 0; i < 7; i++)
            thermometer[i] = i < 7 - int'(index);
    endfunction

    // four reference cycles a count, at least one cycle
    assign bias_cycles = (bias_wait == 4'd0) ? 8'd1 : {2'b00, bias_wait, 2'b00};

    // range rules, the next close starting one band step away
    assign word_up   = {1'b0, word} + {1'b0, band_step};
    assign word_down = {1'b0, word} - {1'b0, band_step};
    assign step_up   = word_up[10] ? TOP_CODE : word_up[9:0];
    assign step_down = word_down[10] ? '0 : word_down[9:0];
    assign keep_word = move_down ? step_up : step_down;

    // band rules, in normal mode before lock only
    always_comb begin
        move_down = 1'b0;
        move_up   = 1'b0;
        if (state == S_TRACK && normal_mode && !lock) begin
            if ((word == '0 && zero_run == 7'd63) || (near && word < EDGE_CODES))
                move_down = 1'b1;
            else if ((word == TOP_CODE && top_count == 7'd95) || (near && word > TOP_CODE - EDGE_CODES))
                move_up = 1'b1;
        end
    end

    always_comb begin
        state_n      = state;
        timer_n      = timer;
        watchdog_n   = watchdog;
        moved_n      = moved;
        move_valid_n = move_valid;
        move_word_n  = move_word;
        zero_run_n   = zero_run;
        top_window_n = top_window;
        top_count_n  = top_count;
        band_index_n = band_index;
        cp_en_n      = cp_en;
        cp_boost_n   = cp_boost;
        park_n       = park;
        div_rst_n    = div_rst;
        cal_fail_n   = cal_fail;

        acc_clear        = 1'b0;
        acc_preload      = 1'b0;
        acc_preload_warm = 1'b0;
        acc_preload_word = move_word;
        acc_run          = 1'b0;
        preload_taken    = 1'b0;

        if (recal) begin
            state_n      = S_BIAS;
            timer_n      = '0;
            watchdog_n   = '0;
            moved_n      = 1'b0;
            move_valid_n = 1'b0;
            band_index_n = 3'd7;
            cp_en_n      = 1'b0;
            cp_boost_n   = 1'b0;
            park_n       = 1'b1;
            div_rst_n    = 1'b1;
            cal_fail_n   = 1'b0;
            acc_clear    = 1'b1;
        end else begin
            timer_n = timer + 8'd1;

            case (state)
                S_BIAS:
                    if (timer >= bias_cycles - 8'd1) begin
                        timer_n  = '0;
                        if (override_mode) begin
                            band_index_n = override_band;
                            state_n      = S_CLOSE_RST;
                        end else begin
                            state_n = S_RACE_RST;
                        end
                    end

                S_RACE_RST:
                    if (timer == 8'd1) begin
                        timer_n   = '0;
                        div_rst_n = 1'b0;
                        state_n   = S_RACE;
                    end

                // the synchroniser output read here was sampled at the k-th edge
                S_RACE:
                    if (timer == 8'(RACE_CYCLES + 1)) begin
                        timer_n   = '0;
                        div_rst_n = 1'b1;
                        if (!race_done)
                            state_n = S_CLOSE_RST;
                        else if (band_index == 3'd0)
                            state_n = S_FAIL;
                        else begin
                            band_index_n = band_index - 3'd1;
                            state_n      = S_RACE_RST;
                        end
                    end

                S_CLOSE_RST:
                    if (timer == 8'd1) begin
                        timer_n      = '0;
                        park_n       = 1'b0;
                        cp_en_n      = 1'b1;
                        cp_boost_n   = !near;
                        div_rst_n    = 1'b0;
                        zero_run_n   = '0;
                        top_window_n = '0;
                        top_count_n  = '0;
                        state_n      = S_TRACK;
                    end

                // the divider leaves reset with the close, so the first cycle holds no comparison and
                // its late flag is still the decision from before the close: the accumulator skips it
                S_TRACK: begin
                    timer_n    = (timer == '0) ? 8'd1 : timer;
                    acc_run    = !freeze && timer != '0;
                    cp_boost_n = !near;

                    zero_run_n   = (word == '0) ? zero_run + 7'd1 : 7'd0;
                    top_window_n = top_window + 7'd1;
                    if (top_window == 7'd127) top_count_n = '0;
                    else if (word == TOP_CODE) top_count_n = top_count + 7'd1;

                    // a loss of lock in normal mode calibrates again from the race
                    if (lost && normal_mode) begin
                        state_n      = S_BIAS;
                        timer_n      = '0;
                        moved_n      = 1'b0;
                        move_valid_n = 1'b0;
                        band_index_n = 3'd7;
                        cp_en_n      = 1'b0;
                        cp_boost_n   = 1'b0;
                        park_n       = 1'b1;
                        div_rst_n    = 1'b1;
                        acc_clear    = 1'b1;
                        acc_run      = 1'b0;
                    end else if (move_down || move_up) begin
                        if (moved || (move_down && band_index == 3'd0) || (move_up && band_index == 3'd7)) begin
                            state_n = S_FAIL;
                        end else begin
                            band_index_n = move_down ? band_index - 3'd1 : band_index + 3'd1;
                            moved_n      = 1'b1;
                            move_valid_n = 1'b1;
                            move_word_n  = keep_word;
                            state_n      = S_CLOSE_RST;
                        end
                    end
                end

                S_FAIL:
                    timer_n = timer;

                default:
                    state_n = S_FAIL;
            endcase

            // pump off while the divider is held before a close
            // only a close at word 0 parks vprop at vlow: a preloaded close starts from rest, where
            // the loop settles, because parking it would step the ring by vrest - vlow at the close
            if (state_n == S_CLOSE_RST && state != S_CLOSE_RST) begin
                timer_n    = '0;
                cp_en_n    = 1'b0;
                cp_boost_n = 1'b0;
                park_n     = 1'b1;
                div_rst_n  = 1'b1;

                // a band move's preload, else a stored word, which serves band-override and integral-hold only
                if (move_valid_n) begin
                    acc_preload      = 1'b1;
                    acc_preload_word = move_word_n;
                    move_valid_n     = 1'b0;
                    park_n           = 1'b0;
                end else if (preload_valid && !normal_mode) begin
                    acc_preload      = 1'b1;
                    acc_preload_warm = 1'b1;
                    acc_preload_word = preload_word;
                    preload_taken    = 1'b1;
                    park_n           = 1'b0;
                end else begin
                    acc_clear = 1'b1;
                end
            end

            // the watchdog runs whenever lock is low, from 0 at each loss of lock or mode change
            if (lock || rearm) begin
                watchdog_n = '0;
            end else if (state != S_FAIL) begin
                watchdog_n = watchdog + 11'd1;
                if (watchdog == 11'(WATCHDOG - 1)) state_n = S_FAIL;
            end

            if (state_n == S_FAIL) begin
                cp_en_n    = 1'b0;
                cp_boost_n = 1'b0;
                park_n     = 1'b1;
                div_rst_n  = 1'b1;
                cal_fail_n = 1'b1;
                acc_clear  = 1'b1;
                acc_run    = 1'b0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= S_BIAS;
            timer      <= '0;
            watchdog   <= '0;
            frozen     <= 1'b0;
            moved      <= 1'b0;
            move_valid <= 1'b0;
            move_word  <= '0;
            zero_run   <= '0;
            top_window <= '0;
            top_count  <= '0;
            band_index <= 3'd7;
            band       <= 7'd0;
            cp_en      <= 1'b0;
            cp_boost   <= 1'b0;
            park       <= 1'b1;
            div_rst    <= 1'b1;
            cal_fail   <= 1'b0;
        end else begin
            state      <= state_n;
            timer      <= timer_n;
            watchdog   <= watchdog_n;
            frozen     <= freeze && !recal;
            moved      <= moved_n;
            move_valid <= move_valid_n;
            move_word  <= move_word_n;
            zero_run   <= zero_run_n;
            top_window <= top_window_n;
            top_count  <= top_count_n;
            band_index <= band_index_n;
            band       <= thermometer(band_index_n);
            cp_en      <= cp_en_n;
            cp_boost   <= cp_boost_n;
            park       <= park_n;
            div_rst    <= div_rst_n;
            cal_fail   <= cal_fail_n;
        end

endmodule
