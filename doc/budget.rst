CI budget
=========

``make test`` prints the time of each stage. The table sets the stage times
of one run of ``.ci/run`` pinned to two cores (``taskset -c 0,1``) on a clean
clone with an empty HOME, run on 2026-12-19 with the wave 1 central cells
(tap_1, inv_1, einv_1, mux2i_1), beside the plan's lines for the same
stages. Other jobs ran on the machine's remaining cores at the time.

=================================  ==========  ==============  ===========
stage                              plan, 2     run, 2 cores    target
                                   cores
=================================  ==========  ==============  ===========
installs and clone                 2 min       3 s             ``.ci/run``
schematics, layouts, LEF           3 min       1 s             ``views``
extraction                         2 min       3 s             ``extract``
characterisation, two corners      8 min       87 s            ``characterise``
unit tests                         4 min       39 s            ``unit``
signoff, wave 1 set                10 min      16 s            ``signoff-core``
signoff, whole library             20 min      14 s            ``signoff-all``
block                              8 min       not built       
total                              57 min      163 s
=================================  ==========  ==============  ===========

The same run on eight cores took 48 s to characterise and 36 s for the unit
tests. Characterisation has no constraint searches yet, because the
flip-flops are not drawn. No stage is over its line.
