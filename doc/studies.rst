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
