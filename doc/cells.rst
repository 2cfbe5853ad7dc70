Cells
=====

Full names are ``fidmux__`` followed by the short name. Every cell has the
supply ports VGND, VNB, VPB and VPWR, except tap_1, which has VGND and VPWR
only. Devices are ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8_hvt`` with L = 0.15 um.

==========  ===========================================  =====  ===========
cell        function                                     sites  area (um2)
==========  ===========================================  =====  ===========
tap_1       ties the n-well to VPWR, the substrate to    1      1.5984
            VGND
inv_1       Y = !A                                       3      4.7952
einv_1      Z = !A while TE = 1, else high impedance     5      7.9920
mux2i_1     Y = !(S ? A1 : A0), !S made inside           8      12.7872
dfp_1       Q takes D on the rising edge of CLK          13     20.7792
dfn_1       Q takes D on the falling edge of CLK_N       13     20.7792
inv_4       Y = !A                                       5      7.9920
buf_2       X = A, rise and fall balanced for a clock    5      7.9920
            tree
mux2_1      X = S ? A1 : A0, !S made inside              9      14.3856
==========  ===========================================  =====  ===========

Devices
-------

Widths in um. In mux2i_1 and einv_1 the select or enable device sits next to
the output and the data device at the rail.

=======  ============================================================
cell     devices
=======  ============================================================
inv_1    n 0.65, p 1.00
einv_1   TE inverter n 0.42, p 0.42. VPWR to Z: p(A) 1.00, p(teb) 1.00.
         VGND to Z: n(A) 0.65, n(TE) 0.65
mux2i_1  S inverter n 0.42, p 0.42. Branch 0: p(A0) 1.10, p(S) 0.74,
         n(A0) 0.72, n(sb) 0.42. Branch 1: p(A1) 1.06, p(sb) 0.74,
         n(A1) 0.68, n(S) 0.42
dfp_1,   22 devices: clock inverter n 0.42, p 0.42; D inverter n 0.42,
dfn_1    p 0.65; master and slave pass gates n 0.42, p 0.42; latch
         inverters n 0.65, p 1.00 (master) and n 0.42, p 1.00 (slave);
         each keeper a clocked n 0.42 over n 0.42 and two p 0.42 in
         series; Q inverter n 0.65, p 1.00
inv_4    four fingers of n 0.65, p 1.00, sources shared
buf_2    input inverter n 0.42, p 2 x 0.80; output stage n 2 x 0.42,
         p 2 x 1.25
mux2_1   the devices of mux2i_1 on the inner node xb, then an output
         inverter n 0.65, p 1.00
=======  ============================================================

Putting the select devices next to Y keeps the inner stack nodes at their
rails while S moves with A0 = A1, so an idle select edge charges only the
gates of S and sb, and a branch that is switched on finds its inner node
already at the rail. Both the select energy and the select delay were lower
in this order than with the select devices at the rails. The layout keeps S
and sb apart, because the two switch in opposite directions and their
coupling counts twice.

Select slew limit
-----------------

S of mux2i_1 accepts a slew of at most 0.651 ns (20 to 80%), and the
Liberty states it as ``max_transition`` on pin S, with every S table ending
at that slew. Near the select crossover both branches of the cell are only
weakly on, and a slow S keeps that window open long enough for a switching
neighbour to leave Y off its rail. The limit was chosen over wider select
devices, which would raise the select energy that the cell is drawn to keep
low. In a serializer S is a clock, whose slews lie well under the limit.

The table gives the largest held offset of the coupled glitch run for each S
slew, with the neighbour moved from half a ramp before S starts to the end of
the ramp (the slow lanes of ``benches/glitch.sp``, run by ngspice on the
extracted netlists of commit e74d010 on 2026-12-20 with the slew set to each
value in turn, and the lanes started 1 ns later for 1.5 ns). The row
glitch_held allows 5% of VDD.

=============  ===============  ===============  ===================
S slew (ns)    mux2i_1, tt (%)  mux2i_1, ss (%)  kit mux2i_1, ss (%)
=============  ===============  ===============  ===================
0.651          2.39             3.53             1.99
1.0            2.54             5.25             2.91
1.5            2.83             13.19            4.27
=============  ===============  ===============  ===================

The select devices of the select-energy study (n 0.42, p 0.74) leave the
limit unchanged, at 3.53% against 3.52% with the earlier n 0.50 and p 0.84,
but they fall off faster past it. At 1.5 ns the earlier sizes gave 7.75%.

The worst case is S rising with A0 = A1 = 0, the neighbour falling about
0.1 ns before S starts to move.

S of mux2_1 has no such limit, and its tables run to the grid's 1.5 ns. The
weak window falls on xb, which only the output inverter loads, while X is
driven by that inverter throughout. In the glitch bench's lanes at 1.5 ns the
held offset of X is at most 0.08% of VDD at tt and 0.12% at ss (whole
sign-off run on commit 884cf05, ``doc/benches.rst``).

Three-state output
------------------

Z of einv_1 states its capacitance with the driver off, 2.52 fF rising and
2.50 fF falling at tt_025C_1v80 (2.66 and 2.64 fF at ss_100C_1v60).
OpenSTA adds that capacitance to the net that Z drives, and every simulated
figure of Z already contains it. Each delay, transition and internal energy
table of Z is therefore indexed by the whole net, the load outside the cell
plus Z's capacitance for the same edge of Z. At tt the first index point
for Z rising is 3.02 fF, for 0.5 fF outside. The disable arcs are timed
into a resistive pull and have no load index. ``max_capacitance`` is 176 fF
of the whole net.

``tests/einv_timing.test`` times einv_1 alone in OpenSTA, from a 0.1224 ns
ramp on A with TE = 1 into 9.4 fF, with each committed Liberty, and runs the
same ramp and load in ngspice on the extracted cell. Delay and transition
of both edges of Z must agree within 5% or 2 ps. On commit ad7976f
(2026-12-20) they agreed within 0.3 ps at both corners, with Z rising after
228.3 ps at tt in both. The test also holds a copy of einv_1 whose tables
are indexed by the outside load alone, and requires that copy to miss
(OpenSTA reads it 17% slow on Z rising at tt and 19% at ss). The check
``arcs`` of ``signoff`` puts each index outside the cell as a plain
capacitor, so its delay and transition items of einv_1 are rows of
``signoff/pending``.

Figures beside the kit
----------------------

mux2i_1 is compared with sky130_fd_sc_hd__mux2i_1 and the a22oi mux by the
comparison bench (``doc/benches.rst``), which drives all three from the same
100 ps edges into 10 fF. The energies and delays below come from that bench
in the whole sign-off run of 2026-12-20 on commit e74d010, at tt_025C_1v80.
Pin capacitances are read from the committed Liberty
``lib/fidmux__tt_025C_1v80.lib`` (characterisation of 2026-12-20 on commit
514ea0d, on the netlists of ``signoff extract``) and from the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib``.

==========================================  ==========  ===========  =========
figure                                      mux2i_1     kit mux2i_1  a22oi mux
==========================================  ==========  ===========  =========
area (um2)                                  12.787      10.010       11.261
S capacitance (fF)                          3.33        4.65
A0, A1 capacitance (fF)                     3.05, 2.99  2.21, 2.26
S transition, A0 = A1, with the charge      11.23       14.51        14.16
that S draws (fJ)
S transition, A0 != A1 (fJ)                 30.56       38.69        36.72
A0 transition (fJ)                          27.85       26.32        27.81
slowest S to Y (ps)                         276.5       280.6        266.6
slowest A0 to Y (ps)                        266.1       246.5        255.0
==========================================  ==========  ===========  =========

One idle select transition of mux2i_1 costs 0.77 of the kit's (0.79 at
ss_100C_1v60), its slowest select arc is 0.99 of the kit's (1.00 at ss) and
its slowest data arc 1.08. The area of the a22oi mux is that of a22oi_1 and
inv_1 together.

The select devices and the select inverter were sized by the select-energy
study (``doc/benches.rst``), which took them from n 0.50 and p 0.84 with an
inverter p of 0.55 down to the point of lowest energy whose delays stay
within the rows select_delay and data_delay on the schematics, with
glitch_held still met. The plan's aim of 0.6 of the kit's select energy with
no delay over the kit's is not reached. The lowest point of the study, every
select device at 0.42 um, reads 0.58 on the schematics at 1.5 to 1.9 times
the kit's delay.

The figures of inv_1, einv_1 and the flip-flops are read from the same
Liberty files. Delays are the slowest arc of the pin at an input slew of
0.1224 ns and a load of 9.4 fF (the kit's table is interpolated to that
load). The characterisation on commit 514ea0d changed mux2i_1 and dfp_1 in the
Liberty, dfp_1 only below the printed digits. For einv_1 and einvp_1 the
9.4 fF lie outside the cell, and their delays are those of OpenSTA's
``report_dcalc`` on the Liberty of commit ad7976f and the kit's, which adds
each Z's own capacitance (1.93 fF for einvp_1) to the net, as both
libraries' tables expect.

inv_1 and einv_1 against the kit's inv_1 and einvp_1:

==========================  ===========  =========  ===========  ===========
figure                      inv_1        kit inv_1  einv_1       kit einvp_1
==========================  ===========  =========  ===========  ===========
area (um2)                  4.795        3.754      7.992        6.256
A capacitance (fF)          2.44         2.30       1.99         2.40
TE capacitance (fF)                                 2.54         2.52
A to output, rise / fall    144 / 84     120 / 87   228 / 109    210 / 107
(ps)
==========================  ===========  =========  ===========  ===========

inv_4 and buf_2 against the kit's inv_4 and buf_2, from the Liberty of the
characterisation of 2026-12-20 on commit 02f1888 (the committed
``lib/fidmux__tt_025C_1v80.lib``) and the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib``. Delays are the slower of rise and
fall from the input to the output at an input slew of 0.1224 ns and 9.4 fF,
energies the output's rise_power plus fall_power at the same point, each in
its own library's convention of internal power:

==========================  ===========  =========  ===========  ===========
figure                      inv_4        kit inv_4  buf_2        kit buf_2
==========================  ===========  =========  ===========  ===========
area (um2)                  7.992        6.256      7.992        5.005
A capacitance (fF)          9.51         9.00       3.16         1.73
A to output, rise / fall    85 / 45      83 / 45    140 / 143    144 / 167
(ps)
slowest delay (ps)          85           83         143          167
one output rise and fall,   16.5         15.6       30.8         26.5
internal (fJ)
==========================  ===========  =========  ===========  ===========

inv_4 is inv_1 four times over: its four gates share one poly bar with the
input contact between the two middle gates, the drains are two li1 columns
joined under the input, and the middle p source reaches its diffusion only
above the input pin. buf_2 has four gates as well: the input inverter's two
p fingers, one of which also gates its n device, and the output stage's
two. The inner node and X each leave their n drains on li1, go round a
source column that stops short of them and return to their p drains, which
leaves the middle of the cell free for the two poly contacts.

mux2_1 against the kit's mux2_1 (sky130_fd_sc_hd__mux2_1). The area is the
LEF outline. Pin capacitances are read from ``lib/fidmux__tt_025C_1v80.lib``
as committed in e5e82bd (``make characterise`` of 2026-12-20 on the tree of
that commit), and from the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``. The
energies and delays come from the comparison bench (``doc/benches.rst``),
which drives both cells from the same 100 ps edges into 10 fF, in the whole
sign-off run of ``.ci/run`` on a clean clone of commit 884cf05 on 2026-12-20
(extracted netlists):

==================================  =============  =============
figure                              mux2_1         kit mux2_1
==================================  =============  =============
area (um2)                          14.386         11.261
S capacitance (fF)                  3.33           3.40
A0, A1 capacitance (fF)             3.25, 3.05     1.56, 1.88
S transition, A0 = A1, with the     11.26 / 9.05   10.24 / 8.06
charge that S draws, tt / ss (fJ)
slowest S to X, tt / ss (ps)        289.7 / 458.1  371.6 / 628.3
slowest A0 to X, tt / ss (ps)       234.0 / 347.6  346.5 / 584.4
==================================  =============  =============

One idle select transition of mux2_1 costs 1.10 of the kit's (1.12 at
ss_100C_1v60), its slowest select arc is 0.78 of the kit's (0.73 at ss) and
its slowest data arc 0.68 (0.59 at ss). S draws less charge than the kit's S
(6.0 against 6.7 fC on its rise at tt, and 6.0 fC over 1.8 V is the 3.33 fF
of the Liberty), but the supply delivers 11.72 fJ in the cycle against 8.45
fJ, because the select devices that S and sb switch are wider (p 0.74
against 0.42 um). Its wider stacks also make mux2_1 the faster cell. The kit
pulls its inner node up through two 0.42 um p devices in series, where
mux2_1 has p 1.10 or 1.06 with 0.74, and the kit's slowest arcs are those
with X falling. The slowest select arc of mux2_1 is S falling with A0 = 1
and A1 = 0, in which sb has to rise before its n device pulls xb down, and
its slowest data arc is A0 falling.

mux2_1 is drawn by the script of mux2i_1 (``tech/mux.tcl``), whose output
column becomes the inner node xb, with the output inverter in a ninth site
on the right. The inverter shares the rail contacts of the right data
column, and its gate keeps the poly spacing from the A0 pad. xb leaves its
column on met1 and comes down to a poly contact left of the inverter gate.
The p diffusion right of the A1 gate keeps its 1.06 um for 0.29 um past the
gate, over the 0.25 um of source that poly.7 asks, and then steps to the
inverter's 1.00 um. The corner of that step is 0.238 um from the contact,
where Magic's licon.9 and psdm.5a rule asks 0.235 um.

buf_2 balance
-------------

buf_2 is the clock-tree buffer, and each clock phase carries one bit, so its
rise and fall from A to X stay within 10% of each other over the loads of a
clock-tree leaf, at tt and at ss (row ``buf2_balance`` of
``signoff/fidmux.toml``, finding W2-3 of the design review). Its output
stage has pull-up and pull-down of equal strength, p 2.98 times the n, where
inv_1 has 1.54, and the input inverter takes two p fingers, so that the
inner node rises as fast as it falls. The figures come from the balance
bench (``doc/benches.rst``) in the whole sign-off of 2026-12-20 on commit
db405d6, with input edges of 0.1224 ns:

=========  ===================  =========  ===================  =========
load (fF)  tt rise / fall (ps)  tt gap %   ss rise / fall (ps)  ss gap %
=========  ===================  =========  ===================  =========
5          126.0 / 129.9        3.08       183.9 / 175.8        4.57
10         142.2 / 144.7        1.76       206.8 / 199.8        3.52
20         172.4 / 171.8        0.33       248.7 / 244.3        1.84
30         202.0 / 198.0        2.03       289.3 / 287.6        0.60
40         231.4 / 223.9        3.36       329.5 / 330.6        0.33
50         260.8 / 249.7        4.44       369.6 / 373.4        1.05
60         290.1 / 275.4        5.31       409.6 / 416.2        1.62
=========  ===================  =========  ===================  =========

The gap is the difference over the smaller delay. The plan's aim of four
sites is missed (row ``plan:aim:buf2_area``): four sites hold three gates,
and with one p finger in the input inverter the best sizes tried on the
schematics kept the two delays only within 11.5%.

Flip-flops
----------

Both flip-flops are static master-slave designs with one internal clock
inverter. Each latch holds its state with a clocked n pull-down and an
unclocked pull-up of two 0.42 um hvt pfets in series, so only six gates and the
clock inverter switch with the clock, against eight gates and two inverters in
the kit's dfxtp_1. A pass gate writes a latch by pulling its node low against
that weak pull-up, which is the direction in which the n device always wins.
dfn_1 is dfp_1 with the clock pin and the internal clock exchanged, and both
are drawn by one generator (``cells/dfp_1/flop.tcl``).

The flip-flops are specified for clock and D edges of at most 0.651 ns (20
to 80%), the last slew of their setup, hold and pulse-width tables. The
Liberty states it as ``max_transition`` on CLK, CLK_N and D, and every table
of those pins ends there, so that a timer flags a slower edge rather than
extending the constraint tables past their last slew.
``tests/flop_window.test`` runs each flip-flop at tt and ss with those edges
in ngspice on the extracted cell, D at the setup and hold that OpenSTA
reads at D slews of 0.01, 0.1224 and 0.651 ns, and each case takes or keeps
the right bit.

The figures are read from the same Liberty files as above, at a clock slew of
0.1224 ns and a Q load of 9.4 fF. The clock energy per cycle with D constant
is the clock pin's internal energy (rise plus fall, in the states where D
equals the stored value) plus C V2 of the clock pin, which its driver
supplies. With D toggling every cycle, one Q transition (the mean of Q's rise
and fall energy from the clock), one D transition (the mean of D's internal
energy) and half of C V2 of the D pin are added.

==============================  =========  =========  ===========  ===========
figure                          dfp_1      dfn_1      kit dfxtp_1  kit dfrtn_1
==============================  =========  =========  ===========  ===========
area (um2)                      20.779     20.779     20.019       25.024
clock capacitance (fF)          4.18       4.27       1.79         1.79
D capacitance (fF)              1.96       1.96       1.68         1.97
clock energy per cycle, D       25.6       25.9       45.7         46.5
constant (fJ)
energy per cycle, D toggling    63.9       76.7       70.2         72.7
(fJ)
clock to Q, rise / fall (ps)    333 / 232  355 / 349  372 / 347    461 / 393
==============================  =========  =========  ===========  ===========

The clock energy with D constant is 0.56 of dfxtp_1's. The row with D toggling
is a sum of each library's Liberty internal energies and pin C V2, not a
measurement of the supplies, and does not rank dfn_1, dfp_1 and dfxtp_1. The
clock pin is larger than the kit's because it drives the pass gates and
keepers directly, where the kit's drives one inverter; the energy is lower
because fewer nodes switch with the clock. The flip-flops are 13 sites wide,
0.76 um2 over dfxtp_1, which misses the aim of matching its area. With one
diffusion break and three width steps the devices alone need 5.77 um, more
than the 5.76 um of 12 sites. That miss is listed in ``signoff/pending``.

Cell height
-----------

The cells are taller than the kit's (3.33 um rows against 2.72 um), so they
are larger in area at the same site count.
