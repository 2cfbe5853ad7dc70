// the block's output stage: first on the falling edge into A1, shown while
// clk is high, and second on the rising edge into A0
module np_stage (clk, first, second, y);
    input clk;
    input first;
    input second;
    output y;

    wire first_n, second_n;

    fidmux__dfn_1 retime_a (.D(first), .CLK_N(clk), .Q(first_n));
    fidmux__dfp_1 retime_b (.D(second), .CLK(clk), .Q(second_n));
    fidmux__mux2i_1 out_mux (.A0(second_n), .A1(first_n), .S(clk), .Y(y));
endmodule
