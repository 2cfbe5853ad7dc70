Benches
=======

The benches are plain ngspice decks in ``benches/``. ``signoff`` runs each
of them at tt_025C_1v80 and ss_100C_1v60 on the netlists of ``signoff
extract``, kit cells included, and judges the figures that they print
against the rows of ``signoff/fidmux.limits.toml``. A bench is run alone
with ``signoff sim signoff/fidmux.toml NAME --corner CORNER``.

Glitch bench
------------

``benches/glitch.sp`` holds A0 = A1 while S moves, and a second source gives
the complement of S delayed from S by a skew. The complement feeds every
circuit that has such an input. mux2i_1 and mux2_1 make their own, so they
see only S. Every output drives 10 fF.

=====================================  ======================================
circuit                                role
=====================================  ======================================
fidmux__mux2i_1                        device under test
fidmux__mux2_1                         device under test
sky130_fd_sc_hd__a22oi_1, S and the    AOI22 mux, which must show its glitch
skewed complement on A1 and B1
sky130_fd_sc_hd__mux2i_1               the kit's mux, for comparison
10 fF node with no driver              the float that the held figure must
                                       see (coupled run only)
=====================================  ======================================

Each circuit is placed twice. The plain copy has no neighbour. The coupled
copy has 3 fF to a neighbour wire that moves toward the wrong rail with a
100 ps edge. mux2_1 does not invert, so its coupled copy has a neighbour of
its own that moves the other way at the same time. A lane is one transient
with one skew, one S edge and one data level, and the bench runs 244 lanes.

================  ==========================================================
lanes             setting
================  ==========================================================
fast S edge       skews of -0.5, -0.2, -0.1, 0, 0.05, 0.1, 0.2, 0.5, 1,
                  1.5 and 2 ns, S with a 100 ps ramp, the neighbour's edge
                  0.25 ns after S crosses VDD/2 (44 lanes)
slow S edge       skew 0, S at 0.651 ns (20 to 80%), the max_transition of
                  pin S of mux2i_1, the neighbour's edge moved from half a
                  ramp before S starts to the end of the ramp in 25 steps
                  (100 lanes)
longest S edge    as the slow S edge, with S at 1.5 ns, the longest slew of
                  the grid and the max_transition of pin S of mux2_1 (100
                  lanes)
================  ==========================================================

In the lanes of the longest S edge, S starts at 2 ns instead of 1 ns and the
lane ends at 6 ns instead of 5 ns, so that the earliest neighbour edge still
follows the rail reading and the held offset of the latest one is read
within the lane.

Every kind of lane runs with S rising and falling, and with A0 = A1 = 1 and
A0 = A1 = 0.

Measures
~~~~~~~~

``benches/glitch.meas`` holds the measure statements, and the tests run the
same file. The rail of a node is its level at 0.3 ns, before any edge. All
figures are in % of VDD.

===========  ===============================================================
measure      definition
===========  ===============================================================
excursion    the largest move toward the other rail from 0.3 ns to the end
             of the lane
held         the distance from the rail 1 ns after the neighbour crosses
             VDD/2
===========  ===============================================================

A lane in which a measure finds no point (the neighbour never switches)
prints no figures, and ``benches/glitch.tcl``, which ``signoff`` runs after
the deck, then fails, so no row is judged on a missing value. It takes the
worst lane of each figure. A cell is judged only in the lanes whose S edge
is within the max_transition of its pin S, which the script takes from
``char/cells.tcl`` as the Liberty writer does: mux2i_1 and the kit's
mux2i_1 up to 0.651 ns, mux2_1 up to 1.5 ns. A log without the lanes at
one of these limits fails.

=======================  =========================================  ================
figure                   worst lane of                              row
=======================  =========================================  ================
glitch.fidmux_pct        plain excursion of mux2i_1                 glitch
glitch.aoi_pct           plain excursion of the a22oi mux, skews    glitch_seen
                         of 0.2 ns and more
glitch.fidmux_held_pct   held offset of mux2i_1                     glitch_held
glitch.float_held_pct    held offset of the undriven node (least),  float_seen
                         every lane
glitch.fidmux_peak_pct   coupled excursion of mux2i_1               glitch_peak
glitch.mux2_pct          plain excursion of mux2_1                  mux2_glitch
glitch.mux2_held_pct     held offset of mux2_1                      mux2_glitch_held
mux2_peak_pct            coupled excursion of mux2_1                printed
kit_pct, kit_held_pct,   the kit's mux2i_1                          printed
kit_peak_pct
fidmux_slow_held_pct,    held offsets of the lanes at the S limit   printed
kit_slow_held_pct,       of each cell
mux2_slow_held_pct
=======================  =========================================  ================

The rows mux2_glitch and mux2_glitch_held come with mux2_1, in the
project's configuration, because the locked limits have no row for it. They
hold mux2_1 to the limits of glitch and glitch_held.

``tests/glitch.test`` checks the measures against hand figures: an
undriven 10 fF node with 3 fF to the neighbour holds VDD x 3 / 13 within 5%,
and a 0.3 V pulse toward the wrong rail reads 0.3 V over VDD within 2% from
either rail, while the same pulse toward the right rail reads zero. The post
script is tested on logs (``tests/cases/glitch/``) for the worst lane and
the worst row of the table in either order of the lanes, for lanes just past
the S limit of each cell, which must change no figure, and for logs that are
garbled, cut short, missing a lane or missing the lanes at a limit. The
slow S edges of the deck must be the limits that the Liberty states.

Results
~~~~~~~

The figures come from the whole sign-off run (``signoff run
signoff/fidmux.toml -D set=all``) of ``.ci/run`` on a clean clone of commit
884cf05 on 2026-12-20, which ended SIGNOFF OPEN. Every figure of mux2i_1,
the kit's mux2i_1, the a22oi mux and the undriven node is the same to the
printed digits as in the earlier run on commit e74d010.

========================  ======  ======  =================
figure                    tt      ss      row
========================  ======  ======  =================
glitch.fidmux_pct         3.17    3.05    at most 10
glitch.aoi_pct            103     103.3   at least 50
glitch.fidmux_held_pct    2.39    3.53    at most 5
glitch.float_held_pct     23.08   23.08   at least 10
glitch.fidmux_peak_pct    21.78   21.88   printed
glitch.mux2_pct           0.16    0.25    at most 10
glitch.mux2_held_pct      0.14    0.18    at most 5
mux2_peak_pct             10.88   12.84   printed
kit_pct                   1.29    1.18    printed
kit_held_pct              1.11    1.99    printed
kit_peak_pct              15.80   15.49   printed
========================  ======  ======  =================

The held offset of mux2i_1 is largest in the slow S edge lanes, with S
rising, A0 = A1 = 0 and the neighbour falling just before S starts to move.
That of mux2_1 is largest in the same lanes with S falling, A0 = A1 = 1 and
its own neighbour falling just before S starts to move.
The peak gates nothing. Before any driver can act, the neighbour's 3 fF
shares its step with about 14 fF at the output of a driven mux and of a
floating one alike, so both reach nearly the same peak and only the held
offset tells them apart. The stretch row glitch_peak prints the figure at
every corner without judging it, because the goals of ``signoff`` see only
the run's own figures (areas, wiring, specification rows) and never a
bench's.

Worst lane of each skew with the fast S edge, over both S edges and both
data levels, in % of VDD: the plain excursion and the held offset of the
coupled run. ``make glitch-figures`` writes them to
``doc/glitch_tt_025C_1v80.csv`` and ``doc/glitch_ss_100C_1v60.csv`` from the
run's logs.

At tt_025C_1v80:

======  ========  =======  ======  ========  ========  =======  ======  ========  =========
skew    plain                                held
(ns)    mux2i_1   a22oi    kit     mux2_1    mux2i_1   a22oi    kit     mux2_1    undriven
======  ========  =======  ======  ========  ========  =======  ======  ========  =========
-0.5    3.17      91.2     0.84    0.16      0.05      0.01     0.04    0.00      23.1
-0.2    3.17      40.1     0.84    0.16      0.05      0.01     0.04    0.00      23.1
-0.1    3.17      14.9     0.84    0.16      0.05      0.01     0.04    0.00      23.1
0       3.17      3.1      0.84    0.16      0.05      0.01     0.04    0.00      23.1
0.05    3.17      3.8      0.84    0.16      0.05      0.01     0.04    0.00      23.1
0.1     3.17      4.7      0.84    0.16      0.05      0.01     0.04    0.00      23.1
0.2     3.17      30.0     0.84    0.16      0.05      0.02     0.04    0.00      23.1
0.5     3.17      89.7     0.84    0.16      0.05      0.03     0.04    0.00      23.1
1       3.17      102.8    0.84    0.16      0.05      5.28     0.04    0.00      23.1
1.5     3.17      103.0    0.84    0.16      0.05      99.92    0.04    0.00      23.1
2       3.17      103.0    0.84    0.16      0.05      99.92    0.04    0.00      23.1
======  ========  =======  ======  ========  ========  =======  ======  ========  =========

At ss_100C_1v60:

======  ========  =======  ======  ========  ========  =======  ======  ========  =========
skew    plain                                held
(ns)    mux2i_1   a22oi    kit     mux2_1    mux2i_1   a22oi    kit     mux2_1    undriven
======  ========  =======  ======  ========  ========  =======  ======  ========  =========
-0.5    3.05      73.7     1.00    0.25      0.24      0.07     0.23    0.00      23.1
-0.2    3.05      27.1     1.00    0.25      0.24      0.07     0.23    0.00      23.1
-0.1    3.05      10.2     1.00    0.25      0.24      0.07     0.23    0.00      23.1
0       3.05      3.3      1.00    0.25      0.24      0.07     0.23    0.00      23.1
0.05    3.05      3.7      1.00    0.25      0.24      0.07     0.23    0.00      23.1
0.1     3.05      4.0      1.00    0.25      0.24      0.08     0.23    0.00      23.1
0.2     3.05      17.3     1.00    0.25      0.24      0.08     0.23    0.00      23.1
0.5     3.05      66.7     1.00    0.25      0.24      0.16     0.23    0.00      23.1
1       3.05      100.8    1.00    0.25      0.24      26.76    0.23    0.00      23.1
1.5     3.05      103.2    1.00    0.25      0.24      99.07    0.23    0.00      23.1
2       3.05      103.3    1.00    0.25      0.24      99.07    0.23    0.00      23.1
======  ========  =======  ======  ========  ========  =======  ======  ========  =========

The a22oi mux glitches wherever both of its select inputs are low for a
while: with S falling and the complement late, and with S rising and the
complement early. Its held offset grows once the complement arrives after
the read point, 1.25 ns after S, because it is then still driving the wrong
rail. mux2i_1, mux2_1 and the kit's mux2i_1 do not depend on the skew. The
plain excursion of mux2i_1 (3.2%) is the step that S couples onto Y through
the select gates. In mux2_1 that step lands on xb, behind the output
inverter, and X moves by 0.25% of VDD at most.

.. figure:: glitch_held.svg

   Held offset of the coupled run against the delay of the complement from
   S, worst lane of each skew (``doc/glitch.gp``).

With the slow and the longest S edge the worst lanes give:

=========================  ========  ========  ========  ========
held offset (%)            0.651 ns  0.651 ns  1.5 ns    1.5 ns
                           tt        ss        tt        ss
=========================  ========  ========  ========  ========
mux2i_1                    2.39      3.53      2.83      13.19
mux2_1                     0.14      0.18      0.08      0.12
kit mux2i_1                1.11      1.99      1.53      4.27
a22oi mux                  0.86      1.19      0.42      0.74
undriven node (least)      23.08     23.08     23.08     23.08
=========================  ========  ========  ========  ========

The 1.5 ns columns come from the same run's log (``doc/glitch_*.csv``).
mux2i_1 and the kit's mux2i_1 are judged up to 0.651 ns only, and past that
limit the output of mux2i_1 is pushed 13.19% of VDD off its rail at ss. mux2_1 stays
within 0.2% at both slews, so its pin S needs no max_transition below the
grid's longest slew.

Exposed select
~~~~~~~~~~~~~~

The fault ``exposed_sel`` (``tests/faults/exposed_sel.patch``) removes the
select inverter of mux2i_1, brings the complement out on a pin SB, and has
the bench drive SB from the skewed source. ``signoff`` rebuilds the
schematic netlist, the layout and the extraction of the patched cell and
runs glitch_held alone. In the run above the fault was caught: the held
offset rose to 21.74% at tt and 21.67% at ss, because the output floats
through the skews of 1.5 and 2 ns. Since mux2i_1 and mux2_1 share their
gated inverters in ``tech/mux.tcl``, the patch leaves the select inverter
out through an argument of gated_mux there.

The fault ``exposed_sel_mux2`` (``tests/faults/exposed_sel_mux2.patch``)
does the same to mux2_1, and its entry expects mux2_glitch_held to fail.
The row does not catch it, and the miss is a row of ``signoff/pending``. In
the run above the patched copy read a held offset of mux2_1 of 0.02% at tt
and 0.06% at ss, and a plain excursion of 0.34% and 0.33%. While S and SB are apart only xb floats, and the output
inverter keeps driving X. On the patched schematic at tt, with the
complement 2 ns late, xb drifted from 0 to 0.17 V while X stayed at its
rail.

Comparison bench
----------------

``benches/compare.sp`` drives mux2i_1, the kit's mux2i_1 and the a22oi mux
(sky130_fd_sc_hd__a22oi_1 with S on A1, A1 on A2, the complement of S from a
sky130_fd_sc_hd__inv_1 on B1 and A0 on B2) from the same sources, and
mux2_1 beside sky130_fd_sc_hd__mux2_1 from the same sources again. Every
output drives 10 fF and every edge is a 100 ps ramp. Each mux draws its
VPWR, its S and its A0 through zero-volt sources of its own, so their
currents are measured apart. A1 is shared.

The sources (``benches/compare.drive``) run six phases of 5 ns in one
transient. The levels of a phase are set at its start, and the moving input
rises 1.5 ns and falls 3.2 ns into it.

=======  ======  ======  ======  =============================
phase    S       A0      A1      output
=======  ======  ======  ======  =============================
same0    moves   0       0       held
same1    moves   1       1       held
diff01   moves   0       1       switches on each S edge
diff10   moves   1       0       switches on each S edge
data0    0       moves   0       switches on each A0 edge
data1    0       moves   1       switches on each A0 edge
=======  ======  ======  ======  =============================

Measures
~~~~~~~~

``benches/compare.meas`` holds the measure statements of one phase, and the
tests run the same file. ``benches/compare.run`` runs the transient and
applies them to each mux and phase.

===========  ================================================================
measure      definition
===========  ================================================================
energy       VDD times the charge drawn from VPWR from 0.5 ns before the
             moving input rises to 1.7 ns after it falls, one full cycle
charge       the charge that the moving input draws from 0.5 ns before it
             rises until it starts to fall, so its rising edge only
transition   (energy + VDD x charge) / 2, the energy of one transition of the
             moving input
rise, fall   from the moving input crossing VDD/2 on its rising (falling)
             edge to the output's next crossing of VDD/2
===========  ================================================================

A delay ends at the output's next crossing in either direction, so the
inverting muxes and the non-inverting mux2_1 pair are timed alike.

The charge on S comes from the clock driver in a serializer, and on its
rising edge the supply of the mux delivers little more than short-circuit
current. The transition figure therefore adds VDD times that charge to the
supply energy of the cycle before halving, the same way for every mux
(review finding R2-1). With 4.5 fF on S and 1.5 fF switched inside, against
3 fF and 2 fF, the supply alone reads 0.75 of the other mux and this figure
1.2.

``benches/compare.tcl``, which ``signoff`` runs after the deck, derives the
figures of each mux, each name led by its circuit in the deck (fidmux, kit,
aoi, mux2 for mux2_1 and kit_mux2 for the kit's mux2_1), as in
fidmux_energy_s_fj or kit_mux2_delay_s_ps. A phase in which a measure finds
no point fails the run, and so does a log without one of the five circuits.

=======================  =========================================  ===============
figure                   definition                                 row
=======================  =========================================  ===============
energy_s_fj              transition, mean of same0 and same1
energy_s_diff_fj         transition, mean of diff01 and diff10
energy_a_fj              transition, mean of data0 and data1
delay_s_ps               slowest of the four arcs of diff01 and
                         diff10
delay_a_ps               slowest of the four arcs of data0 and
                         data1
compare.energy_s_ratio   energy_s_fj of mux2i_1 over the kit's      select_energy,
                                                                    at most 1
compare.delay_s_ratio    delay_s_ps of mux2i_1 over the kit's       select_delay,
                                                                    at most 1.3
compare.delay_a_ratio    delay_a_ps of mux2i_1 over the kit's       data_delay,
                                                                    at most 1.3
aoi_*_ratio              the a22oi mux over the kit's mux2i_1       printed
mux2_*_ratio             mux2_1 over the kit's mux2_1               printed
=======================  =========================================  ===============

The stretch rows select_energy_stretch (at most 0.6) and delay_stretch (at
most 1.0) are printed beside the rows and gate nothing.

``tests/compare.test`` runs the measures on circuits of known figures
(``tests/cases/compare/measure.sp``). A bare 10 fF on S reads C V\ :sup:`2`
a cycle within 2%, and 10 fF charged from VPWR and emptied on every edge
reads C V\ :sup:`2` a cycle from the supply. An input that draws C V only
while it falls reads no charge. An RC of 100 ps on the rising and 200 ps on
the falling output edge gives each arc its hand figure from the ramp
response within 2%, in both senses of the output, so a swapped edge is
caught. The same RC behind an ideal mux that follows the selected input, and
behind one that inverts it, gives every arc of the four switching phases its
hand figure, S and A0 alike. The post script is tested for the slower arc in
either order, the sense of the ratios, the kit's mux2_1 as the reference of
mux2_1, and logs that are garbled, cut short or missing a phase or a mux.

Results
~~~~~~~

From the whole sign-off run of 2026-12-20 on commit e74d010 (extracted
netlists):

===============================  =========  =========  =========
figure at tt_025C_1v80           mux2i_1    kit        a22oi
                                            mux2i_1    mux
===============================  =========  =========  =========
S transition, A0 = A1 (fJ)       11.23      14.51      14.16
S transition, A0 != A1 (fJ)      30.56      38.69      36.72
A0 transition (fJ)               27.85      26.32      27.81
S charge on its rise, A0 = A1    6.00       8.58       8.13
(fC, mean of same0 and same1)
slowest S to Y (ps)              276.5      280.6      266.6
slowest A0 to Y (ps)             266.1      246.5      255.0
===============================  =========  =========  =========

===============================  =========  =========  =========
figure at ss_100C_1v60           mux2i_1    kit        a22oi
                                            mux2i_1    mux
===============================  =========  =========  =========
S transition, A0 = A1 (fJ)       9.02       11.49      11.32
S transition, A0 != A1 (fJ)      24.56      30.94      29.59
A0 transition (fJ)               22.25      21.08      22.19
slowest S to Y (ps)              409.7      409.1      390.8
slowest A0 to Y (ps)             381.6      353.0      366.5
===============================  =========  =========  =========

==========================  ======  ======  ================
row                         tt      ss      limit
==========================  ======  ======  ================
select_energy               0.774   0.785   at most 1
select_delay                0.985   1.001   at most 1.3
data_delay                  1.079   1.081   at most 1.3
select_energy_stretch       0.774   0.785   at most 0.6, missed
delay_stretch               0.985   1.001   at most 1.0, missed at ss
==========================  ======  ======  ================

An idle select edge of mux2i_1 costs 0.77 of the kit's, because S carries
3.3 fF against the kit's 4.8 fF and the inner complement is small. The
data edge costs 1.06 of the kit's, because A0 and A1 drive wider data
devices. The slowest arc of mux2i_1 is S rising with A0 = 1 and A1 = 0
(Y rising through the p stack of A1 and sb), and of the data arcs A0
falling.

The whole sign-off run of ``.ci/run`` on commit 884cf05, with mux2_1 and
the kit's mux2_1 added to the bench, read every figure above again to the
printed digits. Its figures of the two mux2_1 cells are in
``doc/cells.rst``.

Balance bench
-------------

``benches/balance.sp`` drives buf_2 from A with edges of 0.1224 ns (20 to
80%), the middle slew of the delay tables, rising at 1 ns and falling at 4
ns, and loads X with 5, 10, 20, 30, 40, 50 and 60 fF in turn, the loads of a
clock-tree leaf. At each load it measures the rise and the fall from A
crossing VDD/2 to X crossing VDD/2 and prints ``skew_pct``, their
difference over the smaller, which the row ``buf2_balance`` of
``signoff/fidmux.toml`` holds at 10% at every load and corner. The row
comes with buf_2, in the project's configuration, because the locked
limits have no row for it. Its figures are in ``doc/cells.rst``: in the
whole sign-off of 2026-12-20 on commit db405d6 the largest gap was 5.31%
at tt (60 fF) and 4.57% at ss (5 fF).

``tests/balance.test`` runs the deck in ngspice on switched RC stand-ins for
buf_2 (``tests/cases/balance/``): with 2 kohm up and 1 kohm down each delay
is within 3% of ln2 RC and the gap within 3 of 100% at every load, the
mirrored stand-in gives the same gaps, and an output that never rises
prints no figure.

Unbalanced buffer
~~~~~~~~~~~~~~~~~

The fault ``unbalanced_buf`` (``tests/faults/unbalanced_buf.patch``)
narrows the output p devices of buf_2 from 1.25 to 1.00 um in the schematic
and the layout, a ratio of p to n like inv_1's, which the finding W2-3 of
the design review names. ``signoff`` rebuilds the patched cell and runs
buf2_balance alone. In the run above the fault was caught, with 12 of its
14 gaps over 10%, from 2.46 to 23.43%. ``signoff sim`` of the balance
bench on a patched copy gave the same figures by load: at tt the gap grew
from 2.46% at 5 fF to 23.43% at 60 fF, and at ss from 10.73% to 15.57%.

Select-energy study
-------------------

The study sizes the devices that S and its complement drive: the select
inverter (n and p) and the select devices of both branches (n and p), which
sit next to Y. The data devices keep their widths. ``studies/energy/energy.sp``
holds a copy of the mux2i_1 schematic whose select widths are parameters, and
runs the comparison phases (``benches/compare.run``) on it, on the cell's own
schematic and on the kit's mux2i_1 for each of 16 fixed points. For each
point it also runs the 100 slowest-edge lanes of the glitch bench on a
coupled copy and keeps the largest held offset. ``make energy-study`` runs it
with ``signoff sim ... energy --schematic`` at both corners, and
``studies/energy/energy.tcl`` writes ``doc/energy_study.csv``, from which
``studies/energy/energy.gp`` draws ``doc/energy_study.svg``. No row uses the
bench, so the whole sign-off does not run it.

The chosen point has the least energy per S transition at tt among the
points whose select and data delay ratios are within the rows select_delay
and data_delay (at most 1.3) and whose held offset is within glitch_held (at
most 5%), at both corners. The script also checks that the copy at the
cell's own widths reads as the cell's schematic within 0.5% in energy and
in both delays, so the copy cannot drift from the cell.

The figures come from ``make energy-study`` of 2026-12-20 on commit e74d010
(schematic netlists, 100 ps edges, 10 fF loads). E is the energy of one S
transition with A0 = A1, the ratios are over the kit's mux2i_1, and held is
the largest held offset of the slowest-edge lanes at ss_100C_1v60.

=====  ===========  ===========  ======  =======  ========  ===========  ===========  =======  ======
point  inverter     select       E (fJ)  slowest  E         S delay      A0 delay     held ss  within
       n / p        n / p        tt      (ps) tt  ratio tt  ratio tt/ss  ratio tt/ss  (%)
=====  ===========  ===========  ======  =======  ========  ===========  ===========  =======  ======
1      0.42 / 0.42  0.42 / 0.42  6.18    385      0.58      1.53 / 1.67  1.71 / 1.87  1.92     no
2      0.42 / 0.42  0.42 / 0.55  6.54    330      0.61      1.31 / 1.34  1.46 / 1.49  1.96     no
3      0.42 / 0.42  0.42 / 0.65  6.80    301      0.64      1.20 / 1.22  1.33 / 1.34  2.10     no
4      0.42 / 0.42  0.5 / 0.65   7.07    306      0.66      1.23 / 1.25  1.36 / 1.37  2.22     no
5      0.42 / 0.42  0.42 / 0.74  7.04    284      0.66      1.13 / 1.14  1.26 / 1.26  2.23     yes
6      0.42 / 0.42  0.42 / 0.84  7.29    270      0.69      1.08 / 1.08  1.20 / 1.19  2.38     yes
7      0.42 / 0.42  0.5 / 0.84   7.56    275      0.71      1.10 / 1.11  1.22 / 1.22  2.49     yes
8      0.42 / 0.42  0.65 / 1     8.47    268      0.80      1.09 / 1.10  1.19 / 1.18  2.82     yes
9      0.42 / 0.55  0.42 / 0.42  6.55    385      0.62      1.53 / 1.68  1.71 / 1.87  1.92     no
10     0.42 / 0.55  0.42 / 0.55  6.91    330      0.65      1.32 / 1.34  1.46 / 1.49  2.00     no
11     0.42 / 0.55  0.42 / 0.65  7.17    301      0.67      1.20 / 1.22  1.33 / 1.34  2.14     no
12     0.42 / 0.55  0.5 / 0.65   7.44    306      0.70      1.23 / 1.25  1.36 / 1.37  2.26     no
13     0.42 / 0.55  0.42 / 0.74  7.41    284      0.70      1.14 / 1.15  1.26 / 1.26  2.27     yes
14     0.42 / 0.55  0.42 / 0.84  7.67    270      0.72      1.08 / 1.09  1.20 / 1.19  2.42     yes
15     0.42 / 0.55  0.5 / 0.84   7.94    275      0.75      1.11 / 1.12  1.22 / 1.22  2.52     yes
16     0.42 / 0.55  0.65 / 1     8.85    268      0.83      1.09 / 1.10  1.19 / 1.18  2.82     yes
=====  ===========  ===========  ======  =======  ========  ===========  ===========  =======  ======

Point 5 was chosen: inverter n 0.42 and p 0.42, select devices n 0.42 and
p 0.74. mux2i_1 had the sizes of point 15 before the study and was redrawn
and characterised again at point 5. Its energy falls by 11% on the
schematics, and by 7% on the extracted netlists, where the comparison bench
gives an energy ratio of 0.774 against 0.829 before. Below p 0.74 the data
delay ratio passes 1.3 on the schematics, because the p select device is in
series with the data device on the slow edge, Y rising. A wider select n
device costs energy and buys no delay, since the rising output is the slow
one.

The schematic ratios of mux2i_1 read higher than the extracted ones: the
data delay ratio is 1.26 at point 5 on the schematics and 1.08 extracted.
The schematic netlist gives every diffusion its own 0.29 um contact strip,
where the layout shares the inner nodes of the stacks, and the kit's
schematic has no wiring. The choice is therefore conservative, and points 2
to 4 were not tried on extracted layouts. The study's held offsets are
likewise lower than the glitch bench's on the extracted cell (2.23% at point
5 against 3.53%).

.. figure:: energy_study.svg

   Energy per S transition against the slowest delay from S or A0, at tt,
   for every point of the study, the cell as drawn (point 5) and the kit's
   mux2i_1.
