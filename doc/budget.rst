CI budget
=========

``make test`` prints the time of each stage. The table sets the stage times
of one run of ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean
clone of commit 52eb398 with an empty HOME, run on 2026-12-20 with the wave 1
cells tap_1, inv_1, einv_1, mux2i_1, dfp_1 and dfn_1, the wave 1 serializer
block with its antenna check, the clock-polarity and gating studies, the
glitch bench, the comparison bench and the faults exposed_sel and
swap_gating, beside the plan's lines for the same stages.
Nothing else ran on the machine's first two cores at the time.

=================================  ==========  ==============  ================
stage                              plan, 2     run, 2 cores    target
                                   cores
=================================  ==========  ==============  ================
installs and clone                 2 min       5 s             ``.ci/run``
schematics, layouts, LEF           3 min       2 s             ``views``
extraction                         2 min       5 s             ``extract``
characterisation, two corners      8 min       416 s           ``characterise``
block                              8 min       3 s             ``block``
studies and unit tests             4 min       1 s, 0 s and    ``study``, ``sta``,
                                               83 s            ``unit``
signoff, wave 1 set                10 min      35 s            ``signoff-core``
signoff, whole library             20 min      172 s           ``signoff-all``
total                              57 min      722 s
=================================  ==========  ==============  ================

Characterisation holds the flip-flops' constraint searches (setup, hold and
pulse width, 8 bisection steps at most). On two cores it took 416 s in the
run above, 371 s on a340639 and 386 s on fe5331e, under its line, but 496 s
and 600 s in two earlier runs of 2026-12-20 and 595 s and 570 s in two runs
of 2026-12-19, over it, with the same runs of the characteriser. An earlier
record of 268 s for the same stage could not be repeated. The S tables of mux2i_1 now end at 0.651 ns, which took 28 of their
196 runs a corner away. The stage stands as row
``plan:budget:characterise`` of ``signoff/pending`` until its work is cut and
it stays under the line with the wave 2 cells as well.

The block stage is one OpenROAD run of about 3 s, the antenna and tap
readers, and the KLayout merge of the GDS. The whole-library sign-off holds
the glitch bench at both corners, about 50 s each on one core, the comparison
bench, about 6 s a corner, and the fault ``exposed_sel``, which rebuilds
mux2i_1 and runs the glitch bench again. The clock-polarity study is one
Icarus run of about 1 s, and the gating study one OpenSTA run of under a
second. Its fault ``swap_gating`` runs ``make sta`` on a copy of the project
with and without the patch during the whole-library sign-off. The select-energy study (``make energy-study``,
about 4.5 minutes on two cores) is not part of ``make test``.
