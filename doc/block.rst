Serializer block
================

The block is a DDR output serializer built from the library's row cells
alone, as structural Verilog in ``block/serializer.v``. A word of eight
bits is taken on ``d`` at a rising edge of ``clk`` while ``load`` is high, and
leaves on ``q`` two bits a clock cycle, ``d[0]`` first. The even bits are
loaded through mux2i_1 load muxes into one shift chain of four dfp_1, the odd
bits into a second whose load muxes are mux2_1 but for a mux2i_1 at stage 0.
The last stage of the first chain is retimed by dfn_1 on the falling edge
and the last stage of the second by dfp_1 on the rising edge, and an output
mux2i_1 whose S is ``clk`` shows the first while ``clk`` is high.
That is the np- configuration of "How to synthesize DDR multiplexers" (slide
"Choosing clock polarities"), so each pair leaves first before second. The
output passes through inv_4, the output driver, and through einv_1, which is
the output enable. ``load`` reaches the S pins of the eight load muxes
through buf_2, the clock-tree buffer of the library, which keeps their
rise and fall alike.

A bit loaded into stage k of a chain passes k + 1 muxes before it reaches
stage 0. Every mux of the first chain inverts, so its bits of stages 1 and 3
enter through an inv_1. In the second chain only the mux of stage 0 inverts,
so every bit enters as it is and the inverter pair of the first chain is not
needed there. Stage 0 of either chain holds every bit inverted, and the
output mux, inv_4 and einv_1 invert it three more times, so each bit leaves
with its own polarity. The first stage of each chain shifts from the last.
Without a new load the first chain therefore repeats its bits, and the
second, a ring of one inversion, repeats them inverted on every other pass.

Ports
-----

==========  =========  ====================================================
port        direction  function
==========  =========  ====================================================
clk         input      clock, 250 MHz; drives the ten flip-flops and the
                       output mux directly
load        input      takes ``d`` at the rising edge while high; asserted
                       for one cycle in four; buffered by buf_2
d[7:0]      input      parallel word, ``d[0]`` leaves first
oe          input      output enable; ``q`` is driven while ``oe`` = 1 and
                       is high impedance otherwise
q           output     serial data, 500 Mb/s into at most 20 fF, where
                       einv_1 rises in 0.65 ns at ss_100C_1v60; einv_1
                       drives ``q``, and a heavier net needs a buffer
                       after it
VPWR, VGND  supply     met5 pins of the power grid
==========  =========  ====================================================

A word taken at the rising edge at t0 shows ``d[0]`` while ``clk`` is high
from t0 + T, ``d[1]`` in the low phase after it, and one bit every half period
after that, so a word loaded every fourth rising edge gives a continuous
stream. ``load`` and ``d`` are set up to the rising edge like any dfp_1 input.

The 0.65 ns is the rise transition (20 to 80%) of Z in OpenSTA's
``report_dcalc`` on ``lib/fidmux__ss_100C_1v60.lib``, with A at 0.1224 ns and
20 fF outside the cell; einv_1's tables are those of the characterisation on
commit ad7976f. The 176 fF that the Liberty allows on Z (``max_capacitance``,
of the whole net with Z's own capacitance) does not carry 500 Mb/s: einv_1's
rise transition there is 5.19 ns at ss_100C_1v60 and 3.64 ns at
tt_025C_1v80, longer than the 2 ns bit.

The block is meant for a 250 MHz clock (T = 4 ns). At that period the flow
reports, with the wires of global routing and an ideal clock, a worst setup
slack of 1.554 ns and a worst hold slack of 0.277 ns at tt_025C_1v80, and
1.239 ns and 0.469 ns at ss_100C_1v60 (run of 2026-12-20 on commit e5e82bd).
The flow builds no clock tree yet, so the ``clk`` net is driven by its pin;
the clock tree of buf_2 comes with the block built by the flow scripts (row
``plan:block:orfs``).

Flow
----

``make block`` runs ``block/flow.tcl`` in one OpenROAD run, from the
committed LEF and Liberty, and then merges the cells' GDS from ``build/gds``
into ``build/block/serializer.gds`` with KLayout (``block/stream.py``, the
klayout module of ``$PYTHON_EXE``, with the PDK's ``sky130A.map``).

The technology LEF is the sky130hs one of the OpenROAD flow scripts
(``$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef``). Its site and its
layer pitches (li1 and met2 0.48, met1 0.37, met3 0.74, met4 0.96, met5 3.33)
are those of the row template, where the sky130hd technology LEF has a 0.46 by
2.72 site and a 0.34 met1 pitch. It has no nwell or pwell layer, so OpenROAD
warns when it reads the VPB and VNB shapes of the cells' LEF and drops them.
Those pins are connected by name to VPWR and VGND.

=====================  ====================================================
step                   setting
=====================  ====================================================
floorplan              die 37.92 by 36.63, core 28.32 by 29.97 at
                       (4.80, 3.33), nine rows of 59 ``fidmux_unit`` sites,
                       every other row flipped
tracks                 ``tech/tracks.tcl``, as the row template states
taps                   ``tapcell -distance 7`` with tap_1
power grid             ``tech/pdn.tcl``: met1 rails 0.48 wide on the rows,
                       met4 straps 1.6 wide at a 27.14 pitch, met5 straps
                       1.6 wide at a 27.2 pitch, vias met1 to met4 and met4
                       to met5, pins on met5
pins                   ``place_pins`` with met2 on the top and bottom edges
                       and met3 on the sides (every signal pin came to
                       met2 on the bottom edge)
placement              global (density 0.6), detailed, ``check_placement``;
                       ``build/block/placed.def`` is written here
fill                   ``filler_placement`` with tap_1 in every gap, then
                       ``check_placement``
routing                met1 to met5, global and detailed; the run fails on
                       any violation left or any unrouted net
antennas               ``check_antennas`` on the routed wires, judged by
                       ``block/antennas.tcl`` after the run
=====================  ====================================================

OpenROAD's tapcell places a checkerboard. In each row the taps stand twice
the given distance apart, and every other row starts one such pitch in. A
distance of 7 therefore puts taps 13.92 apart and keeps every point of every
row within 14 of a tap in that row. A distance of 14 left the start of every
flipped row 27.84 from its only tap.

Fill is tap_1 until fill_1 is drawn, because a gap of one to three sites would
leave n-wells closer than their spacing and a wider gap would split the well.

Results
-------

Figures of the ``make block`` run of 2026-12-20 on commit e5e82bd (log
``build/log/block.txt``) and of the routed check of ``signoff run
signoff/fidmux.toml --only routed`` on the same commit.

========================  ================================================
figure                    value
========================  ================================================
instances                 6 mux2i_1, 3 mux2_1, 9 dfp_1, 1 dfn_1, 2 inv_1,
                          1 inv_4, 1 buf_2, 1 einv_1, 305 tap_1 (22 from
                          tapcell, 283 fill)
core area                 848.75 um2
utilisation               47% before fill (396 um2 of cells and taps)
wirelength                441 um (met1 125, met2 296, met3 20)
routing violations        0
antenna violations        0
worst tap distance        13.92 um (start of ROW_1)
routed check              every row cell used as now drawn; DRC in the
                          KLayout deck and in Magic, no violation; LVS,
                          346 devices match
========================  ================================================

Tests
-----

``tests/block_bitorder.test`` runs ``block/serializer_tb.v`` in Icarus
Verilog on ``block/serializer.v`` and on the netlist that OpenROAD wrote after
routing (``build/block/serializer.v``), with the committed cell models, whose
delays come from the typical Liberty. The testbench loads twelve words at
250 MHz (all zeros, all ones, 8'h55, 8'haa and each single one) and samples
``q`` 1.5 ns into every half period. ``block/bitorder.tcl`` fails unless every
bit of every word is seen in order. A copy of the routed netlist whose second
retimer is a dfn_1 (``tests/cases/block/serializer_dfn_retimer.v``) is
reported out of order. Icarus does not run the models' timing checks, and the
routed netlist has no back-annotated delays, so the test checks connectivity
and bit order, not timing.

``make block`` fails when ``check_antennas`` reports a violation on a net
that has no row ``plan:block:antenna:NET`` in ``signoff/pending``, with the
net named exactly as the report gives it (``d[0]``). The flow does not repair
antennas yet, so such a row is how a violation stays open and visible. A row
whose net no longer violates also fails, and a wildcard row covers no net.
``block/antennas.tcl`` reads the report that ``check_antennas`` writes
(``build/block/antennas.rpt``) and the count that the flow prints from it,
and fails on any line it does not know, on a net without its layers, or on a
report that lists another number of nets than the count. ``signoff``'s check
``routed`` does not judge antennas. ``tests/block_antennas.test`` holds its
cases, which are cut from a report of the routed block checked against
antenna ratios divided by 2000.

``block/taps.tcl`` reads the placed DEF and gives the largest distance from
any point of a row to the nearest tap in that row. ``make block`` fails when
it exceeds 14 um, and ``tests/block_taps.test`` holds its cases.
