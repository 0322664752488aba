`timescale 1ps/1ps
module iliq_cosim (
    input  wire [3:0]  din,
    output wire [26:0] dout
);

    wire rst_n   = din[3];
    wire ref_clk = din[2];
    wire fb_clk  = din[1];
    wire late    = din[0];

    wire [15:0] reg_rdata;
    wire [6:0]  band;
    wire [9:0]  dac;
    wire [2:0]  ratio;
    wire        cp_en, cp_boost, park, div_rst, lock, lol, cal_fail;

    reg  [20:0] script [0:255];
    reg  [2:0]  start;
    reg  [7:0]  pointer;
    reg         done;
    reg         reg_we;
    reg  [2:0]  reg_addr;
    reg  [15:0] reg_wdata;
    integer     i;
    integer     last;

    // the d_cosim shim frees the verilator context after setup, so $fatal
    // would hang ngspice on a dead mutex. under verilator the task exits from c++.
    task stop(input [8*48-1:0] message);
        begin
`ifdef VERILATOR
            $display("iliq_cosim: %0s", message);
            $c("std::fflush(nullptr); std::_Exit(1);");
`else
            $fatal(1, "iliq_cosim: %0s", message);
`endif
        end
    endtask

    // bit 20 marks a word that the file did not fill
    initial begin
        for (i = 0; i < 256; i = i + 1)
            script[i] = 21'h100000;
        $readmemh("cosim.hex", script);
        last = -1;
        for (i = 255; i >= 0; i = i - 1)
            if (!script[i][20] && script[i][19:16] == 4'hf)
                last = i;
        if (script[0][20])
            stop("cosim.hex is missing or holds no words");
        else if (last < 0)
            stop("cosim.hex has no end word (top nibble f)");
    end

    // one write a reference cycle once the controller is out of reset
    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            start     <= 3'd0;
            pointer   <= 8'd0;
            done      <= 1'b0;
            reg_we    <= 1'b0;
            reg_addr  <= 3'd0;
            reg_wdata <= 16'd0;
        end else begin
            start  <= {start[1:0], 1'b1};
            reg_we <= 1'b0;
            if (start[2] && !done) begin
                if (script[pointer][20] || script[pointer][19:16] == 4'hf) begin
                    done <= 1'b1;
                end else begin
                    reg_we    <= 1'b1;
                    reg_addr  <= script[pointer][18:16];
                    reg_wdata <= script[pointer][15:0];
                    pointer   <= pointer + 8'd1;
                    done      <= pointer == 8'd255;
                end
            end
        end

    iliq_ctrl u_ctrl (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .late      (late),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .band      (band),
        .dac       (dac),
        .ratio     (ratio),
        .cp_en     (cp_en),
        .cp_boost  (cp_boost),
        .park      (park),
        .div_rst   (div_rst),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail)
    );

    // the kit inverter on the spice side restores the true level
    assign dout = {~band, ~dac, ~ratio, ~cp_en, ~cp_boost, ~park, ~div_rst, lock, lol, cal_fail};

endmodule
