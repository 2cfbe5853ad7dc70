module serializer (clk, load, oe, d, q);
    input clk;
    input load;
    input oe;
    input [7:0] d;
    output q;

    wire [3:0] a_q, a_d, b_q, b_d;
    wire d2_n, d6_n;
    wire first_n, second_n, serial, serial_n;
    wire load_b;

    // chain a inverts at every stage, so its stages 1 and 3 take their bit inverted
    fidmux__inv_1 in_a1 (.A(d[2]), .Y(d2_n));
    fidmux__inv_1 in_a3 (.A(d[6]), .Y(d6_n));

    // load feeds eight S pins through the clock-tree buffer
    fidmux__buf_2 load_buf (.A(load), .X(load_b));

    // chain a: even bits, the first of each pair
    fidmux__mux2i_1 load_a0 (.A0(a_q[1]), .A1(d[0]), .S(load_b), .Y(a_d[0]));
    fidmux__mux2i_1 load_a1 (.A0(a_q[2]), .A1(d2_n), .S(load_b), .Y(a_d[1]));
    fidmux__mux2i_1 load_a2 (.A0(a_q[3]), .A1(d[4]), .S(load_b), .Y(a_d[2]));
    fidmux__mux2i_1 load_a3 (.A0(a_q[0]), .A1(d6_n), .S(load_b), .Y(a_d[3]));
    fidmux__dfp_1 shift_a0 (.D(a_d[0]), .CLK(clk), .Q(a_q[0]));
    fidmux__dfp_1 shift_a1 (.D(a_d[1]), .CLK(clk), .Q(a_q[1]));
    fidmux__dfp_1 shift_a2 (.D(a_d[2]), .CLK(clk), .Q(a_q[2]));
    fidmux__dfp_1 shift_a3 (.D(a_d[3]), .CLK(clk), .Q(a_q[3]));

    // chain b: odd bits, the second of each pair, inverted at stage 0 only
    fidmux__mux2i_1 load_b0 (.A0(b_q[1]), .A1(d[1]), .S(load_b), .Y(b_d[0]));
    fidmux__mux2_1 load_b1 (.A0(b_q[2]), .A1(d[3]), .S(load_b), .X(b_d[1]));
    fidmux__mux2_1 load_b2 (.A0(b_q[3]), .A1(d[5]), .S(load_b), .X(b_d[2]));
    fidmux__mux2_1 load_b3 (.A0(b_q[0]), .A1(d[7]), .S(load_b), .X(b_d[3]));
    fidmux__dfp_1 shift_b0 (.D(b_d[0]), .CLK(clk), .Q(b_q[0]));
    fidmux__dfp_1 shift_b1 (.D(b_d[1]), .CLK(clk), .Q(b_q[1]));
    fidmux__dfp_1 shift_b2 (.D(b_d[2]), .CLK(clk), .Q(b_q[2]));
    fidmux__dfp_1 shift_b3 (.D(b_d[3]), .CLK(clk), .Q(b_q[3]));

    // np- retiming: first on the falling edge, second on the rising edge
    fidmux__dfn_1 retime_a (.D(a_q[0]), .CLK_N(clk), .Q(first_n));
    fidmux__dfp_1 retime_b (.D(b_q[0]), .CLK(clk), .Q(second_n));

    // first is shown while clk is high
    fidmux__mux2i_1 out_mux (.A0(second_n), .A1(first_n), .S(clk), .Y(serial));
    // the output driver ahead of the enable
    fidmux__inv_4 out_inv (.A(serial), .Y(serial_n));
    fidmux__einv_1 out_en (.A(serial_n), .TE(oe), .Z(q));
endmodule
