// the select two cells from the clock
module two_inverters (clk, first, second, y);
    input clk;
    input first;
    input second;
    output y;

    wire first_n, second_n, clk_n, select;

    fidmux__dfn_1 retime_a (.D(first), .CLK_N(clk), .Q(first_n));
    fidmux__dfp_1 retime_b (.D(second), .CLK(clk), .Q(second_n));
    fidmux__inv_1 clock_inv (.A(clk), .Y(clk_n));
    fidmux__inv_1 select_inv (.A(clk_n), .Y(select));
    fidmux__mux2i_1 out_mux (.A0(second_n), .A1(first_n), .S(select), .Y(y));
endmodule
