module iliq_fb_count #(
    parameter int RACE_CYCLES = 8
) (
    input  logic       fb_clk,
    input  logic       clear,
    output logic       done,
    output logic [7:0] gray
);

    logic [3:0] race;
    logic [7:0] count;
    logic [7:0] count_next;

    assign count_next = count + 8'd1;

    // cleared by div_rst, which is high in reset and while the divider is held
    always_ff @(posedge fb_clk or posedge clear)
        if (clear) begin
            race  <= '0;
            done  <= 1'b0;
            count <= '0;
            gray  <= '0;
        end else begin
            if (!done) race <= race + 4'd1;
            if (!done && race == 4'(RACE_CYCLES - 1)) done <= 1'b1;
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end

endmodule
