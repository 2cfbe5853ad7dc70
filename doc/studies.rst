Studies
=======

Clock-polarity configurations
-----------------------------

A DDR output stage takes the first bit of a pair in one flip-flop and the
second in another, and a mux driven by the clock shows them in turn. "How to
synthesize DDR multiplexers" (slide "Choosing clock polarities") names a
configuration by the edge of the first flop, the edge of the second flop and
the select polarity, and lists which of the eight show the first bit before
the second. ``studies/polarity/polarity_tb.v`` builds all eight from the
library's Verilog models and Icarus Verilog recomputes that list.

=========  ===============================================================
part       in the testbench
=========  ===============================================================
p flop     fidmux__dfp_1 on ``clk``
n flop     fidmux__dfn_1 with ``CLK_N`` on ``clk``
mux        fidmux__mux2i_1, first on A0, second on A1
select +   S is ``clk``
select -   S is ``clk`` through fidmux__inv_1
source     two fidmux__dfp_1 on the rising edge, as in a synthesised core
data       two fixed patterns of 48 bits, one for each flop
=========  ===============================================================

The models carry the typical delays of ``lib/fidmux__tt_025C_1v80.lib`` in
their specify blocks, which Icarus applies with ``-gspecify``. The clock
period is 4 ns, that of the serializer block. The output is sampled at the
centre of every half period, a quarter period after each edge, where a
centre-aligned receiver samples it. A configuration shows the first before
the second when the inverted output carries the first and then the second
bit of every pair in cycles 4 to 40 at one latency. The selected half of each
input is taken from the same run: "1" when the mux selects the input in the
half period that begins at the edge which moves its flop, "2" when it selects
it in the other half.

``make study`` runs the testbench, prints both tables below and fails when a
row differs from ``tests/fixtures/ddr_configurations.csv``, the slides' table
(slide "Appendix: DDR mux configurations table"). ``tests/polarity.test``
holds the tests of the judging code.

Configurations
~~~~~~~~~~~~~~

The study matches the slides on all eight rows (``make study`` on f41b616).

=============  ==============  ==============  =================  =================
configuration  halves, study   halves, slides  correct, study     correct, slides
=============  ==============  ==============  =================  =================
pn+            22              22              no                 no
np+            11              11              yes                yes
pp+            21              21              no                 no
nn+            12              12              yes                yes
pn-            11              11              no                 no
np-            22              22              yes                yes
pp-            12              12              yes                yes
nn-            21              21              no                 no
=============  ==============  ==============  =================  =================

Each of the four wrong configurations shows every pair second before first.

Late-data margin
~~~~~~~~~~~~~~~~

"How to synthesize DDR multiplexers" (slide "Choosing clock polarities
revisited") notes that synthesis repairs timing by delaying data, not the
select, and that a late input is shifted into the next cycle. It gives a "2"
input half a cycle of margin and a "1" input none. The testbench delays one
data input at a time between its flop and the mux, by a transport delay in
16 steps of 250 ps (a sixteenth of the period). The margin is the largest
delay at which the order still holds.

=============  ======  ====  ===========  =============  =============
configuration  input   half  data path    margin         order breaks
=============  ======  ====  ===========  =============  =============
np+            first   1     632.8 ps     250 ps         500 ps
np+            second  1     519.7 ps     250 ps         500 ps
nn+            first   1     632.8 ps     250 ps         500 ps
nn+            second  2     636.5 ps     2250 ps        2500 ps
np-            first   2     632.8 ps     2250 ps        2500 ps
np-            second  2     519.7 ps     2250 ps        2500 ps
pp-            first   1     516.0 ps     250 ps         500 ps
pp-            second  2     519.7 ps     2250 ps        2500 ps
=============  ======  ====  ===========  =============  =============

The data path is the slower edge of the flop's clock-to-Q followed by the
mux's data-to-output delay, from the models. The order holds while the late
bit settles before the sample, a quarter period after its selecting edge for
a "1" input and three quarters of a period after its flop's edge for a "2"
input. Every margin equals that hand figure rounded down to a step, which
``tests/polarity.test`` checks.

The cells agree with the slides on the difference: a "2" input keeps 2 ns,
half a period, more than a "1" input on the same cells. The slides count
from the selecting edge, while the receiver here samples a quarter period
later, so each input gains that quarter period less its data path. Counted
from the selecting edge, a "1" input has no margin, because its flop moves
it on that very edge and the output takes 0.52 to 0.63 ns to follow.

The block and oddr_1 use np-, where both inputs are "2" and keep 2.25 ns.
They make the select polarity by taking the first on A1 with S on ``clk``,
which is the same configuration without the inverter. The select path does
not set these margins, because the late data arrives after the select has
switched.

The study uses the typical delays only, at the centre entries of the Liberty
tables, so it does not see load or corner. The margin of the extracted oddr_1
at every corner is the specification row ddr.margin_ps.

Clock-gating constraints
------------------------

"How to synthesize DDR multiplexers" (slides "Multiplexer input timing" and
"Solution (Part 2)") asks that each mux input hold still for as long as it is
selected, and expresses that with ``set_clock_gating_check -high`` and
``-low`` on the leaf pins of the mux. ``sta/ddr_gating.sdc`` is that
constraint set for one DDR output mux, the instance ``out_mux`` of
fidmux__mux2i_1. It holds the clock (4 ns, 0.1 ns transition), ``-high`` on
A1, which is shown while the clock is high, and ``-low`` on A0, each with
``-setup 0`` and ``-hold 0``. ``make sta`` runs ``sta/run.tcl`` in OpenSTA on
the block's np- output stage (``tests/cases/sta/np_stage.v``) at tt and ss.

=========  ======================================================
instance   in the stage
=========  ======================================================
retime_a   fidmux__dfn_1 on ``clk``, the first bit, into A1
retime_b   fidmux__dfp_1 on ``clk``, the second bit, into A0
out_mux    fidmux__mux2i_1 with S on ``clk``
=========  ======================================================

OpenSTA 3.1 accepts the gating commands but makes no check from them,
because it infers a clock-gating check only where the cell's function is an
AND or an OR of the clock. The run counts those checks at each corner and
finds none, for the correct and the swapped set alike. The missing check
stands as row ``plan:sta:gating_check`` of ``signoff/pending``.

The run therefore writes a data check from each declaration, and prints the
commands so that they can be copied into a block's constraints.

===========  ================================  ================================
declaration  setup check                       hold check
===========  ================================  ================================
``-high``    ``set_data_check -rise_from S``   ``set_data_check -fall_from S``
``-low``     ``set_data_check -fall_from S``   ``set_data_check -rise_from S``
===========  ================================  ================================

OpenSTA takes a data check as zero-cycle. Where a pin's data is launched on
the edge opposite its selecting edge, the pin also gets
``set_multicycle_path -setup 1`` and ``-hold -1``, which move the setup check
to the next selecting edge and the hold check to the deselecting edge that
launches the next bit. Where the data is launched on the selecting edge
itself, the zero-cycle default stays, because that data changes just as its
input is selected. The launching edge of each pin, counted on S, comes from a
zero-cycle probe check that the run removes again. OpenSTA warns (Warning
1551) that the mux pin is not a valid endpoint for the multicycle commands,
but applies them, as the slacks below show.

The stand-in is accepted only where every slack equals its hand figure from
the Liberty within 1 ps. The setup figure is half the period less the slower
clock-to-Q of the launching flop, and the hold figure is the faster one. Each
clock-to-Q is interpolated in the flop's cell_rise or cell_fall table at the
clock transition and at the capacitance of the mux pin. Where the select
comes through a cell, that cell's delay to the select edge is added to the
setup figure, and its delay to the deselect edge is taken from the hold
figure. A row shows ``opposite`` where the data is launched on the edge
opposite its selecting edge.

The table comes from ``make sta`` on commit e74d010.

======  ==========  =====  ========  ===========  ===========
corner  pin         check  launch    slack        hand figure
======  ==========  =====  ========  ===========  ===========
tt      out_mux/A1  setup  opposite  1688.60 ps   1688.60 ps
tt      out_mux/A1  hold   opposite  295.21 ps    295.21 ps
tt      out_mux/A0  setup  opposite  1725.81 ps   1725.81 ps
tt      out_mux/A0  hold   opposite  196.39 ps    196.39 ps
ss      out_mux/A1  setup  opposite  1505.80 ps   1505.80 ps
ss      out_mux/A1  hold   opposite  470.96 ps    470.96 ps
ss      out_mux/A0  setup  opposite  1548.54 ps   1548.54 ps
ss      out_mux/A0  hold   opposite  300.46 ps    300.46 ps
======  ==========  =====  ========  ===========  ===========

Every check is met and equals its hand figure to the printed 0.01 ps. The
fault ``swap_gating`` (``tests/faults/swap_gating.patch``) swaps ``-high`` and
``-low``, so that each input is declared stable in the half period in which
the other is shown. Each input is then launched on its declared selecting
edge, the stand-in stays zero-cycle, and every setup check fails by the
launching flop's clock-to-Q. The swapped figures below come from ``make sta``
on a copy of commit e74d010 with the patch applied, which exits with an error
and prints each violation.

======  ==========  =====  ========  ===========  ===========
corner  pin         check  launch    slack        hand figure
======  ==========  =====  ========  ===========  ===========
tt      out_mux/A1  setup  same      -311.40 ps   -311.40 ps
tt      out_mux/A1  hold   same      6295.21 ps   none
tt      out_mux/A0  setup  same      -274.19 ps   -274.19 ps
tt      out_mux/A0  hold   same      6196.39 ps   none
ss      out_mux/A1  setup  same      -494.20 ps   -494.20 ps
ss      out_mux/A1  hold   same      6470.96 ps   none
ss      out_mux/A0  setup  same      -451.46 ps   -451.46 ps
ss      out_mux/A0  hold   same      6300.46 ps   none
======  ==========  =====  ========  ===========  ===========

OpenSTA pairs the hold check of an input launched on its selecting edge one
and a half periods after the launch, so those rows carry no hand figure and
only the setup rows decide the fault.

``tests/gating.test`` also runs the stage as the polarity study builds np-,
with the first on A0 and S taken through fidmux__inv_1, where every slack
equals its hand figure with the inverter's delay included. OpenSTA takes the
inverter's input slew from the clock port, not from the clock transition, so
that stage's constraints set ``set_input_transition`` on ``clk``. Without it
the slew is 0, below the first entry of the inverter's table, and the run
stops without a hand figure. A select two cells from the clock also stops the
run, because the hand figure follows at most one cell.
