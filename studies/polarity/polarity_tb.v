`timescale 1ps / 1ps

module polarity_stage #(
    parameter [23:0] NAME = "np-",
    parameter [47:0] LATE = "none",
    parameter integer STEP = 0,
    parameter integer DELAY = 0,
    parameter integer PERIOD = 4000,
    parameter integer HALVES = 96
) (
    input clk,
    input first,
    input second
);
    wire first_q, second_q, sel, y;
    reg first_late, second_late;
    reg [0:HALVES-1] ys, sels, first_qs, second_qs;
    integer half;

    generate
        if (NAME[23:16] == "p") begin : first_flop
            fidmux__dfp_1 flop (.D(first), .CLK(clk), .Q(first_q));
        end else begin : first_flop
            fidmux__dfn_1 flop (.D(first), .CLK_N(clk), .Q(first_q));
        end

        if (NAME[15:8] == "p") begin : second_flop
            fidmux__dfp_1 flop (.D(second), .CLK(clk), .Q(second_q));
        end else begin : second_flop
            fidmux__dfn_1 flop (.D(second), .CLK_N(clk), .Q(second_q));
        end

        if (NAME[7:0] == "-") begin : select
            fidmux__inv_1 inv (.A(clk), .Y(sel));
        end else begin : select
            assign sel = clk;
        end
    endgenerate

    // transport delay on one data input, so that no edge is swallowed
    always @(first_q) first_late <= #(LATE == "first" ? DELAY : 0) first_q;
    always @(second_q) second_late <= #(LATE == "second" ? DELAY : 0) second_q;

    fidmux__mux2i_1 mux (.A0(first_late), .A1(second_late), .S(sel), .Y(y));

    // centre of every half period
    initial begin
        #(PERIOD / 4);
        for (half = 0; half < HALVES; half = half + 1) begin
            ys[half] = y;
            sels[half] = sel;
            first_qs[half] = first_q;
            second_qs[half] = second_q;
            #(PERIOD / 2);
        end
        $display("lane %s %0s %0d %b", NAME, LATE, STEP, ys);
        if (STEP == 0) begin
            $display("select %s %b", NAME, sels);
            $display("q1 %s %b", NAME, first_qs);
            $display("q2 %s %b", NAME, second_qs);
        end
    end
endmodule

module polarity_tb;
    localparam integer PERIOD = 4000;
    localparam integer STEPS = 16;
    localparam integer CYCLES = 48;
    localparam integer HALVES = 2 * CYCLES;
    localparam [0:8*24-1] CONFIGURATIONS = "pn+np+pp+nn+pn-np-pp-nn-";
    localparam [0:CYCLES-1] FIRST = 48'hdd28bce8a792;
    localparam [0:CYCLES-1] SECOND = 48'hfb7c72de2f0a;

    reg clk = 0;
    reg first_d = 0;
    reg second_d = 0;
    reg [0:HALVES-1] clocks;
    wire first, second;
    integer cycle, half;

    // source register of the core, rising edge
    fidmux__dfp_1 source_first (.D(first_d), .CLK(clk), .Q(first));
    fidmux__dfp_1 source_second (.D(second_d), .CLK(clk), .Q(second));

    genvar c, s;
    generate
        for (c = 0; c < 8; c = c + 1) begin : configuration
            polarity_stage #(.NAME(CONFIGURATIONS[24*c +: 24]), .PERIOD(PERIOD), .HALVES(HALVES))
                plain (.clk(clk), .first(first), .second(second));
            for (s = 1; s <= STEPS; s = s + 1) begin : step
                polarity_stage #(.NAME(CONFIGURATIONS[24*c +: 24]), .LATE("first"), .STEP(s),
                        .DELAY(s * PERIOD / STEPS), .PERIOD(PERIOD), .HALVES(HALVES))
                    late_first (.clk(clk), .first(first), .second(second));
                polarity_stage #(.NAME(CONFIGURATIONS[24*c +: 24]), .LATE("second"), .STEP(s),
                        .DELAY(s * PERIOD / STEPS), .PERIOD(PERIOD), .HALVES(HALVES))
                    late_second (.clk(clk), .first(first), .second(second));
            end
        end
    endgenerate

    always #(PERIOD / 2) clk = ~clk;

    // data moves on the falling edge, half a period before the source register takes it
    initial begin
        $display("# polarity_tb on the fidmux cell models");
        $display("period %0d", PERIOD);
        $display("steps %0d", STEPS);
        $display("first %b", FIRST);
        $display("second %b", SECOND);
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            first_d = FIRST[cycle];
            second_d = SECOND[cycle];
            #(PERIOD);
        end
    end

    initial begin
        #(PERIOD / 4);
        for (half = 0; half < HALVES; half = half + 1) begin
            clocks[half] = clk;
            #(PERIOD / 2);
        end
        $display("clock %b", clocks);
        #1;
        $display("end");
        $finish(0);
    end
endmodule
