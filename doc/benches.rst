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
circuit that has such an input. mux2i_1 makes its own, so it sees only S.
Every output drives 10 fF.

=====================================  ======================================
circuit                                role
=====================================  ======================================
fidmux__mux2i_1                        device under test
sky130_fd_sc_hd__a22oi_1, S and the    AOI22 mux, which must show its glitch
skewed complement on A1 and B1
sky130_fd_sc_hd__mux2i_1               the kit's mux, for comparison
10 fF node with no driver              the float that the held figure must
                                       see (coupled run only)
=====================================  ======================================

Each circuit is placed twice. The plain copy has no neighbour. The coupled
copy has 3 fF to a neighbour wire that moves toward the wrong rail with a
100 ps edge. A lane is one transient with one skew, one S edge and one data
level, and the bench runs 144 lanes.

================  ==========================================================
lanes             setting
================  ==========================================================
fast S edge       skews of -0.5, -0.2, -0.1, 0, 0.05, 0.1, 0.2, 0.5, 1,
                  1.5 and 2 ns, S with a 100 ps ramp, the neighbour's edge
                  0.25 ns after S crosses VDD/2 (44 lanes)
slowest S edge    skew 0, S at 0.651 ns (20 to 80%), the max_transition of
                  pin S, the neighbour's edge moved from half a ramp before
                  S starts to the end of the ramp in 25 steps (100 lanes)
================  ==========================================================

Both kinds of lane run with S rising and falling, and with A0 = A1 = 1 and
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
             of the lane (5 ns)
held         the distance from the rail 1 ns after the neighbour crosses
             VDD/2
===========  ===============================================================

A lane in which a measure finds no point (the neighbour never switches)
prints no figures, and ``benches/glitch.tcl``, which ``signoff`` runs after
the deck, then fails, so no row is judged on a missing value. It takes the
worst lane of each figure:

=======================  =========================================  =========
figure                   worst lane of                              row
=======================  =========================================  =========
glitch.fidmux_pct        plain excursion of mux2i_1, every lane     glitch
glitch.aoi_pct           plain excursion of the a22oi mux, skews    glitch_seen
                         of 0.2 ns and more
glitch.fidmux_held_pct   held offset of mux2i_1, every lane         glitch_held
glitch.float_held_pct    held offset of the undriven node (least)   float_seen
glitch.fidmux_peak_pct   coupled excursion of mux2i_1               glitch_peak
kit_pct, kit_held_pct,   the kit's mux2i_1                          printed
kit_peak_pct
fidmux_slow_held_pct,    held offsets of the slowest S edge lanes   printed
kit_slow_held_pct
=======================  =========================================  =========

``tests/glitch.test`` checks the measures against hand figures: an
undriven 10 fF node with 3 fF to the neighbour holds VDD x 3 / 13 within 5%,
and a 0.3 V pulse toward the wrong rail reads 0.3 V over VDD within 2% from
either rail, while the same pulse toward the right rail reads zero.

Results
~~~~~~~

The figures come from the whole sign-off run (``signoff run
signoff/fidmux.toml -D set=all``) of 2026-12-20 on the tree of commit
1f06893, which ended SIGNOFF OPEN.

========================  ======  ======  =================
figure                    tt      ss      row
========================  ======  ======  =================
glitch.fidmux_pct         3.31    3.21    at most 10
glitch.aoi_pct            103     103.3   at least 50
glitch.fidmux_held_pct    2.60    3.52    at most 5
glitch.float_held_pct     23.08   23.08   at least 10
glitch.fidmux_peak_pct    21.30   21.37   printed
kit_pct                   1.29    1.18    printed
kit_held_pct              1.11    1.99    printed
kit_peak_pct              15.80   15.49   printed
========================  ======  ======  =================

The held offset of mux2i_1 is largest in the slowest S edge lanes, with S
rising, A0 = A1 = 0 and the neighbour falling just before S starts to move.
The locked goal on glitch.fidmux_peak_pct is not evaluated, because the
goals of ``signoff`` see no bench figure (row of ``signoff/pending``). The
stretch row glitch_peak records the figure instead.

Worst lane of each skew with the fast S edge, over both S edges and both
data levels, in % of VDD: the plain excursion and the held offset of the
coupled run. ``make glitch-figures`` writes them to
``doc/glitch_tt_025C_1v80.csv`` and ``doc/glitch_ss_100C_1v60.csv`` from the
run's logs.

At tt_025C_1v80:

======  ========  =======  ======  ========  =======  ======  =========
skew    plain                      held
(ns)    mux2i_1   a22oi    kit     mux2i_1   a22oi    kit     undriven
======  ========  =======  ======  ========  =======  ======  =========
-0.5    3.31      91.2     0.84    0.04      0.01     0.04    23.1
-0.2    3.31      40.1     0.84    0.04      0.01     0.04    23.1
-0.1    3.31      14.9     0.84    0.04      0.01     0.04    23.1
0       3.31      3.1      0.84    0.04      0.01     0.04    23.1
0.05    3.31      3.8      0.84    0.04      0.01     0.04    23.1
0.1     3.31      4.7      0.84    0.04      0.01     0.04    23.1
0.2     3.31      30.0     0.84    0.04      0.02     0.04    23.1
0.5     3.31      89.7     0.84    0.04      0.03     0.04    23.1
1       3.31      102.8    0.84    0.04      5.28     0.04    23.1
1.5     3.31      103.0    0.84    0.04      99.92    0.04    23.1
2       3.31      103.0    0.84    0.04      99.92    0.04    23.1
======  ========  =======  ======  ========  =======  ======  =========

At ss_100C_1v60:

======  ========  =======  ======  ========  =======  ======  =========
skew    plain                      held
(ns)    mux2i_1   a22oi    kit     mux2i_1   a22oi    kit     undriven
======  ========  =======  ======  ========  =======  ======  =========
-0.5    3.21      73.7     1.00    0.19      0.07     0.23    23.1
-0.2    3.21      27.1     1.00    0.19      0.07     0.23    23.1
-0.1    3.21      10.2     1.00    0.19      0.07     0.23    23.1
0       3.21      3.3      1.00    0.19      0.07     0.23    23.1
0.05    3.21      3.7      1.00    0.19      0.07     0.23    23.1
0.1     3.21      4.0      1.00    0.19      0.08     0.23    23.1
0.2     3.21      17.3     1.00    0.19      0.08     0.23    23.1
0.5     3.21      66.7     1.00    0.19      0.16     0.23    23.1
1       3.21      100.8    1.00    0.19      26.76    0.23    23.1
1.5     3.21      103.2    1.00    0.19      99.07    0.23    23.1
2       3.21      103.3    1.00    0.19      99.07    0.23    23.1
======  ========  =======  ======  ========  =======  ======  =========

The a22oi mux glitches wherever both of its select inputs are low for a
while: with S falling and the complement late, and with S rising and the
complement early. Its held offset grows once the complement arrives after
the read point, 1.25 ns after S, because it is then still driving the wrong
rail. mux2i_1 and the kit's mux2i_1 do not depend on the skew. The plain
excursion of mux2i_1 (3.3%) is the step that S couples onto Y through the
select gates.

.. figure:: glitch_held.svg

   Held offset of the coupled run against the delay of the complement from
   S, worst lane of each skew (``doc/glitch.gp``).

With the slowest S edge the worst lanes give:

=========================  ======  ======
held offset (%)            tt      ss
=========================  ======  ======
mux2i_1                    2.60    3.52
kit mux2i_1                1.11    1.99
a22oi mux                  0.86    1.19
undriven node (least)      23.08   23.08
=========================  ======  ======

Exposed select
~~~~~~~~~~~~~~

The fault ``exposed_sel`` (``tests/faults/exposed_sel.patch``) removes the
select inverter of mux2i_1, brings the complement out on a pin SB, and has
the bench drive SB from the skewed source. ``signoff`` rebuilds the
schematic netlist, the layout and the extraction of the patched cell and
runs glitch_held alone. In the run above the fault was caught: the held
offset rose to 21.27% at tt and 21.15% at ss, because the output floats
through the skews of 1.5 and 2 ns.
