// np- as the polarity study builds it: first on A0, second on A1, and S the
// clock through an inverter
module np_inverted (clk, first, second, y);
    input clk;
    input first;
    input second;
    output y;

    wire first_n, second_n, select;

    fidmux__dfn_1 retime_a (.D(first), .CLK_N(clk), .Q(first_n));
    fidmux__dfp_1 retime_b (.D(second), .CLK(clk), .Q(second_n));
    fidmux__inv_1 select_inv (.A(clk), .Y(select));
    fidmux__mux2i_1 out_mux (.A0(first_n), .A1(second_n), .S(select), .Y(y));
endmodule
