module iliq_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic [2:0]  band,
    input  logic [3:0]  state,
    input  logic [9:0]  dac,
    input  logic        preload_taken,

    output logic [2:0]  ratio,
    output logic [1:0]  mode,
    output logic [2:0]  override_band,
    output logic [3:0]  coarse_step,
    output logic [3:0]  fine_shift,
    output logic [3:0]  track_shift,
    output logic [3:0]  bias_wait,
    output logic [9:0]  band_step,
    output logic        preload_valid,
    output logic [9:0]  preload_word,
    output logic        recal,
    output logic        rearm,
    output logic        status_write
);

    localparam logic [2:0] A_CONTROL = 3'd0;
    localparam logic [2:0] A_BAND    = 3'd1;
    localparam logic [2:0] A_GAIN    = 3'd2;
    localparam logic [2:0] A_STATUS  = 3'd3;
    localparam logic [2:0] A_DAC     = 3'd4;
    localparam logic [2:0] A_STEP    = 3'd5;

    // band step in codes at typical
    localparam logic [9:0] BAND_STEP = 10'd600;

    logic       ratio_refused;
    logic       ratio_ok;
    logic [1:0] mode_now;
    logic [1:0] mode_new;
    logic       mode_entry;

    // mode 3 is taken as normal
    assign mode_now   = (mode == 2'd3) ? 2'd0 : mode;
    assign mode_new   = (wdata[5:4] == 2'd3) ? 2'd0 : wdata[5:4];
    assign mode_entry = (mode_new != mode_now) && (mode_new != 2'd1);
    assign ratio_ok   = wdata[2:0] <= 3'd4;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ratio         <= '0;
            mode          <= '0;
            override_band <= '0;
            coarse_step   <= 4'd8;
            fine_shift    <= 4'd5;
            track_shift   <= 4'd9;
            bias_wait     <= 4'd6;
            band_step     <= BAND_STEP;
            preload_valid <= 1'b0;
            preload_word  <= '0;
            ratio_refused <= 1'b0;
            recal         <= 1'b0;
            rearm         <= 1'b0;
            status_write  <= 1'b0;
        end else begin
            recal        <= 1'b0;
            rearm        <= 1'b0;
            status_write <= 1'b0;
            if (preload_taken) preload_valid <= 1'b0;

            if (we) begin
                case (addr)
                    A_CONTROL:
                        if (ratio_ok) begin
                            ratio <= wdata[2:0];
                            mode  <= wdata[5:4];
                            recal <= (wdata[2:0] != ratio) || wdata[8] || mode_entry;
                            rearm <= mode_new != mode_now;
                        end else begin
                            ratio_refused <= 1'b1;
                        end
                    A_BAND:
                        override_band <= wdata[2:0];
                    A_GAIN: begin
                        coarse_step <= wdata[3:0];
                        fine_shift  <= wdata[7:4];
                        track_shift <= wdata[11:8];
                        bias_wait   <= wdata[15:12];
                    end
                    A_STATUS: begin
                        ratio_refused <= 1'b0;
                        status_write  <= 1'b1;
                    end
                    A_DAC: begin
                        preload_valid <= wdata[15];
                        preload_word  <= wdata[9:0];
                    end
                    A_STEP:
                        band_step <= wdata[9:0];
                    default: ;
                endcase
            end
        end

    // read data one cycle after the address
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rdata <= '0;
        else
            case (addr)
                A_CONTROL: rdata <= {10'd0, mode, 1'b0, ratio};
                A_BAND:    rdata <= {13'd0, override_band};
                A_GAIN:    rdata <= {bias_wait, track_shift, fine_shift, coarse_step};
                A_STATUS:  rdata <= {4'd0, state, 1'b0, band, ratio_refused, cal_fail, lol, lock};
                A_DAC:     rdata <= {6'd0, dac};
                A_STEP:    rdata <= {6'd0, band_step};
                default:   rdata <= '0;
            endcase

endmodule
