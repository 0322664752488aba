module iliq_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        late,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [6:0]  band,
    output logic [9:0]  dac,
    output logic [2:0]  ratio,
    output logic        cp_en,
    output logic        cp_boost,
    output logic        park,
    output logic        div_rst,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    localparam int RACE_CYCLES = 8;

    logic        rst_sync_n;
    logic        late_q;
    logic        race_done;
    logic        race_done_sync;
    logic [7:0]  fb_gray;
    logic [9:0]  code;
    logic [9:0]  word;
    logic        fine;
    logic        near;

    logic [1:0]  mode;
    logic [2:0]  override_band;
    logic [3:0]  coarse_step;
    logic [3:0]  fine_shift;
    logic [3:0]  track_shift;
    logic [3:0]  bias_wait;
    logic [9:0]  band_step;
    logic        preload_valid;
    logic [9:0]  preload_word;
    logic        recal;
    logic        rearm;
    logic        status_write;

    logic [3:0]  state_code;
    logic [2:0]  band_index;
    logic        acc_clear;
    logic        acc_preload;
    logic        acc_preload_warm;
    logic [9:0]  acc_preload_word;
    logic        acc_run;
    logic        lock_run;
    logic        lost;
    logic        slip;
    logic        preload_taken;

    iliq_reset_sync u_reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // late moves tens of ps after the feedback edge, so take it half a cycle later
    always_ff @(negedge ref_clk or negedge rst_sync_n)
        if (!rst_sync_n) late_q <= 1'b0;
        else             late_q <= late;

    iliq_fb_count #(
        .RACE_CYCLES (RACE_CYCLES)
    ) u_fb_count (
        .fb_clk (fb_clk),
        .clear  (div_rst),
        .done   (race_done),
        .gray   (fb_gray)
    );

    iliq_sync u_race_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     (race_done),
        .q     (race_done_sync)
    );

    iliq_regs u_regs (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .we            (reg_we),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .band          (band_index),
        .state         (state_code),
        .dac           (code),
        .preload_taken (preload_taken),
        .ratio         (ratio),
        .mode          (mode),
        .override_band (override_band),
        .coarse_step   (coarse_step),
        .fine_shift    (fine_shift),
        .track_shift   (track_shift),
        .bias_wait     (bias_wait),
        .band_step     (band_step),
        .preload_valid (preload_valid),
        .preload_word  (preload_word),
        .recal         (recal),
        .rearm         (rearm),
        .status_write  (status_write)
    );

    iliq_seq #(
        .RACE_CYCLES (RACE_CYCLES)
    ) u_seq (
        .clk              (ref_clk),
        .rst_n            (rst_sync_n),
        .recal            (recal),
        .mode             (mode),
        .override_band    (override_band),
        .preload_valid    (preload_valid),
        .preload_word     (preload_word),
        .race_done        (race_done_sync),
        .bias_wait        (bias_wait),
        .band_step        (band_step),
        .rearm            (rearm),
        .near             (near),
        .word             (code),
        .lock             (lock),
        .lost             (lost),
        .state_code       (state_code),
        .band_index       (band_index),
        .band             (band),
        .cp_en            (cp_en),
        .cp_boost         (cp_boost),
        .park             (park),
        .div_rst          (div_rst),
        .cal_fail         (cal_fail),
        .acc_clear        (acc_clear),
        .acc_preload      (acc_preload),
        .acc_preload_warm (acc_preload_warm),
        .acc_preload_word (acc_preload_word),
        .acc_run          (acc_run),
        .lock_run         (lock_run),
        .preload_taken    (preload_taken)
    );

    iliq_accum u_accum (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .clear        (acc_clear),
        .preload      (acc_preload),
        .preload_warm (acc_preload_warm),
        .preload_word (acc_preload_word),
        .run          (acc_run),
        .late         (late_q),
        .lock         (lock),
        .slip         (slip),
        .coarse_step  (coarse_step),
        .fine_shift   (fine_shift),
        .track_shift  (track_shift),
        .code         (code),
        .word         (word),
        .fine         (fine),
        .near         (near)
    );

    // dac code register
    // the code lines move on the falling reference edge, half a cycle away from the pfd's and pump's
    // edges, so the dac's carries settle while the proportional path is quiet
    always_ff @(negedge ref_clk or negedge rst_sync_n)
        if (!rst_sync_n) dac <= '0;
        else             dac <= word;

    iliq_lock u_lock (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .run       (lock_run),
        .mode      (mode),
        .word      (code),
        .late      (late_q),
        .fine      (fine),
        .fb_gray   (fb_gray),
        .lol_clear (status_write),
        .lock      (lock),
        .lol       (lol),
        .lost      (lost),
        .slip      (slip)
    );

endmodule
