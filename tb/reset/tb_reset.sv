`timescale 1ps/1ps
module tb_reset;

    logic        ref_clk = 1'b0;
    logic        fb_clk  = 1'b0;
    logic        rst_n   = 1'bx;
    logic        late    = 1'b0;
    logic        reg_we  = 1'b0;
    logic [2:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [6:0]  band;
    logic [9:0]  dac;
    logic [2:0]  ratio;
    logic        cp_en, cp_boost, park, div_rst, lock, lol, cal_fail;

    integer unknown = 0;

    iliq_ctrl dut (.*);

    always #2000 ref_clk = ~ref_clk;

    task automatic check(input string name, input logic bad);
        if (bad) begin
            $display("unknown output %s", name);
            unknown = unknown + 1;
        end
    endtask

    initial begin
        #500 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #100;

        check("reg_rdata", $isunknown(reg_rdata));
        check("band", $isunknown(band));
        check("dac", $isunknown(dac));
        check("ratio", $isunknown(ratio));
        check("cp_en", $isunknown(cp_en));
        check("cp_boost", $isunknown(cp_boost));
        check("park", $isunknown(park));
        check("div_rst", $isunknown(div_rst));
        check("lock", $isunknown(lock));
        check("lol", $isunknown(lol));
        check("cal_fail", $isunknown(cal_fail));

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
