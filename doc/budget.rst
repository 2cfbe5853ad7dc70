CI budget
=========

``make test`` prints the time of each stage. The table sets the stage times
of one run of ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean
clone with an empty HOME, run on 2026-12-19 with the wave 1 cells tap_1,
inv_1, einv_1, mux2i_1, dfp_1 and dfn_1, beside the plan's lines for the same
stages. Other jobs ran on the machine's remaining cores at the time.

=================================  ==========  ==============  ================
stage                              plan, 2     run, 2 cores    target
                                   cores
=================================  ==========  ==============  ================
installs and clone                 2 min       2 s             ``.ci/run``
schematics, layouts, LEF           3 min       1 s             ``views``
extraction                         2 min       3 s             ``extract``
characterisation, two corners      8 min       268 s           ``characterise``
unit tests                         4 min       48 s            ``unit``
signoff, wave 1 set                10 min      18 s            ``signoff-core``
signoff, whole library             20 min      17 s            ``signoff-all``
block                              8 min       not built
total                              57 min      357 s
=================================  ==========  ==============  ================

Characterisation now holds the flip-flops' constraint searches (setup, hold
and pulse width, 8 bisection steps at most), which take about 7 of its 9
core-minutes. On eight cores the same stage took 79 s and the unit tests
53 s. No stage is over its line.
