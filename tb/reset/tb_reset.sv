`timescale 1ps/1ps
module tb_reset;

    logic        ref_clk = 1'b0;
    logic        fb_clk  = 1'b0;
    logic        rst_n   = 1'bx;
    logic        late    = 1'b0;
    logic        reg_we  = 1'b0;
    logic [2:0]  reg_addr  = 3'd3;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [6:0]  band;
    logic [9:0]  dac;
    logic [2:0]  ratio;
    logic        cp_en, cp_boost, park, div_rst, lock, lol, cal_fail;

    integer unknown  = 0;
    integer checks   = 0;
    integer resets   = 0;
    logic   checking = 1'b0;
    logic   bad_reset_value;
    logic   cal_fail_reached = 1'b0;
    logic   [7:0] states_seen = '0;

    iliq_ctrl dut (.*);

    always #2000 ref_clk = ~ref_clk;

    logic [15:0] noise = 16'hace1;

    // divider stand-in, slow enough that the reference wins the first race
    always begin
        #2300;
        if (div_rst === 1'b0) fb_clk = ~fb_clk;
        else                  fb_clk = 1'b0;
    end

    // bbpd stand-in
    always @(posedge fb_clk) begin
        noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
        late  <= noise[0];
    end

    task automatic check_outputs(input string when);
        checks = checks + 1;
        if ((^{reg_rdata, band, dac, ratio, cp_en, cp_boost, park, div_rst, lock, lol, cal_fail}) === 1'bx) begin
            if (unknown < 20) $display("unknown output %s at %0t ps: rdata %b band %b dac %b ratio %b cp_en %b cp_boost %b park %b div_rst %b lock %b lol %b cal_fail %b",
                     when, $time, reg_rdata, band, dac, ratio, cp_en, cp_boost, park, div_rst, lock, lol, cal_fail);
            unknown = unknown + 1;
        end
    endtask

    always @(posedge ref_clk or negedge ref_clk)
        if (checking) check_outputs("at a clock edge");

    always @(posedge ref_clk)
        if (checking && rst_n === 1'b1 && reg_addr == 3'd3) states_seen[reg_rdata[10:8]] <= 1'b1;

    task automatic write(input logic [2:0] addr, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = addr;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = 3'd3;
    endtask

    // reset pulled off the clock edges, checked at once and again at release
    task automatic pulse_reset(input integer cycles);
        #700 $display("reset pulled in state %0d", reg_rdata[11:8]);
        rst_n = 1'b0;
        resets = resets + 1;
        #1;
        check_outputs("in reset");
        bad_reset_value = band !== 7'd0 || dac !== 10'd0 || ratio !== 3'd0 || cp_en !== 1'b0 || cp_boost !== 1'b0 ||
                          park !== 1'b1 || div_rst !== 1'b1 || lock !== 1'b0 || lol !== 1'b0 || cal_fail !== 1'b0;
        if (bad_reset_value) begin
            $display("output not at its reset value at %0t ps", $time);
            unknown = unknown + 1;
        end
        repeat (cycles) @(posedge ref_clk);
        #1300 rst_n = 1'b1;
        check_outputs("at release");
    endtask

    initial begin
        #500 rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check_outputs("in the first reset");
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (6) @(posedge ref_clk);

        // a calibration with writes, then reset during the race and during tracking
        write(3'd2, 16'h1058);
        write(3'd0, 16'h0002);
        repeat (8) @(posedge ref_clk);
        pulse_reset(3);
        repeat (10) @(posedge ref_clk);
        write(3'd0, 16'h0001);
        repeat (400) @(posedge ref_clk);
        pulse_reset(2);

        // an override with a preload, reset while the loop tracks
        repeat (8) @(posedge ref_clk);
        write(3'd1, 16'h0003);
        write(3'd4, 16'h8000 | 16'd300);
        write(3'd0, 16'h0020);
        repeat (200) @(posedge ref_clk);
        pulse_reset(4);

        // status clear, mode 3, a refused ratio and a restart, then reset after the watchdog runs out
        repeat (8) @(posedge ref_clk);
        write(3'd3, 16'h0000);
        write(3'd0, 16'h0130);
        repeat (200) @(posedge ref_clk);
        write(3'd0, 16'h0007);
        write(3'd0, 16'h0100);
        // no channel is reachable here, so the watchdog must have raised cal_fail and parked in fail
        repeat (2100) @(posedge ref_clk);
        cal_fail_reached = cal_fail === 1'b1 && reg_rdata[11:8] === 4'd7;
        if (!cal_fail_reached) $display("cal_fail not reached: cal_fail %b, state %0d", cal_fail, reg_rdata[11:8]);
        pulse_reset(1);
        repeat (40) @(posedge ref_clk);

        $display("reset_pulses = %0d", resets);
        $display("output_checks = %0d", checks);
        $display("states_reached = %0d", $countones(states_seen));
        $display("unknown_outputs = %0d", unknown);
        $display("cal_fail_reached = %0d", cal_fail_reached);
        $finish;
    end

endmodule
