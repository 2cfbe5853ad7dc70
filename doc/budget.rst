CI budget
=========

``make test`` prints the time of each stage. The table sets the stage times
of one run of ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean
clone of commit 884cf05 with an empty HOME, run on 2026-12-20 with the cells
tap_1, inv_1, einv_1, mux2i_1, dfp_1, dfn_1, inv_4, buf_2 and mux2_1, the
serializer block with its antenna check, the clock-polarity and gating
studies, the glitch, comparison and balance benches and the faults
exposed_sel, exposed_sel_mux2, unbalanced_buf and swap_gating, beside the
plan's lines for the same stages. Nothing else ran on the machine's first
two cores at the time, and only editors and short file reads on the others.

=================================  ==========  ==============  ================
stage                              plan, 2     run, 2 cores    target
                                   cores
=================================  ==========  ==============  ================
installs and clone                 2 min       4 s             ``.ci/run``
schematics, layouts, LEF           3 min       4 s             ``views``
extraction                         2 min       11 s            ``extract``
characterisation, two corners      8 min       455 s           ``characterise``
block                              8 min       6 s             ``block``
studies and unit tests             4 min       1 s, 1 s and    ``study``, ``sta``,
                                               23 s            ``unit``
signoff, wave 1 set                10 min      56 s            ``signoff-core``
signoff, whole library             20 min      521 s           ``signoff-all``
total                              57 min      1082 s
=================================  ==========  ==============  ================

Characterisation
----------------

The stage had stood over its 8-minute line in some runs (496 to 600 s on
two cores with the six wave 1 cells). Two changes cut its work and leave
every table as it was:

- Each table is one ngspice process, and each process read the kit's whole
  combined library, about 6 s, most of it the legacy discrete models (rf,
  sram, sonos, vpp capacitors) that no fidmux device uses. The deck now
  takes the corner's section of that library with its parameters and
  continuous models only, which ngspice reads in about 0.2 s, 44 times for
  each run of the stage. ``tests/char_ngspice.test`` runs inv_1's arcs both
  ways and finds the same table, and all 40 tables of the wave 1 cells
  came out the same at both corners.
- A setup or hold search, after the first of its kind, starts from the
  answers at the neighbouring slews with a sixteenth of the step, doubling
  it at each probe up to the whole step, on the grid of the fixed-start
  search. A setup or hold table of dfp_1 takes 150 transients instead of
  199 and 198, and every setup, hold and width table of dfp_1 and dfn_1
  came out the same at both corners.

make also starts the flip-flops' constraint searches first, since they are
the longest runs. On two cores the wave 1 cells took 529 s before these
changes (commit ecf1620) and 413 s with the first one applied to it, in
two runs of 2026-12-20 while other runs used some of the other cores. With inv_4, buf_2 and both changes the stage took 427 s in
such a run on commit 4d5e3e3, and with mux2_1 as well 455 s in the run
above, 5% under its line. The flip-flops' constraint searches and clock tables are
still most of it: each transient of a flip-flop first stores its state in
a preload of 1.2 ns (searches) or 2 ns (tables), which is a quarter of the
simulated time of dfp_1's hold and width searches and 38% of its setup
search.

The unit tests took 105 s on eight cores before the first change, and 19 s
on two cores after it, because the characteriser's tests start ngspice many
times.

Other stages
------------

The block stage is one OpenROAD run of about 3 s, the antenna and tap
readers, and the KLayout merge of the GDS. The wave 1 set's sign-off runs
the drawn and models checks that judge cells one by one; the checks
liberty and routed read the whole Liberty and the block, which hold inv_4
and buf_2 as well, and run in the whole-library sign-off only (row
``plan:flow:core_pass``). The whole-library sign-off holds the glitch bench
at both corners, 162 s at tt and 207 s at ss on one core each with mux2_1
and the 1.5 ns lanes (about 50 s each before), the comparison and balance
benches, a few seconds a corner each, and the faults ``exposed_sel``,
``exposed_sel_mux2`` and ``unbalanced_buf``, which rebuild mux2i_1, mux2_1
and buf_2 and run their benches again. The stage rose from 164 s on commit
4d5e3e3 to 521 s, in which its faults and spec checks took 292 s and 221 s,
side by side on the two cores. The clock-polarity study is one Icarus run of about 1 s, and the
gating study one OpenSTA run of under a second. Its fault ``swap_gating``
runs ``make sta`` on a copy of the project with and without the patch during
the whole-library sign-off. The select-energy study (``make energy-study``,
about 4.5 minutes on two cores) is not part of ``make test``.
