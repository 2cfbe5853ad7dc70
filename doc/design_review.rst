Design review
=============

The plan was reviewed before any design work, with worked cases on the kit's
own cells. Each finding below keeps its failing case, its severity, the fix
taken into the plan, and the test or run that covers it. A row whose test is
not built yet says so, and its part stands in ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - With 10 fF load and 2 fF to a switching neighbour, a correct gated
       inverter mux peaked at 11 to 13% of VDD and failed a 10% bound on the
       peak, while the exposed select fault peaked within 1 or 2 points of it.
     - high
     - Two runs of the glitch bench: a plain run bounds the excursion (mux at
       most 10%, a22oi mux at least 50%), and a coupled run with 3 fF judges the
       offset held 1 ns after the neighbour's edge (at most 5%), with an
       undriven node that must hold at least 10%. The peak is printed only.
     - ``benches/glitch.sp``, run by ``signoff`` at both corners (rows
       glitch, glitch_seen, glitch_held, float_seen), and the fault
       ``exposed_sel`` (``tests/faults/exposed_sel.patch``), which must fail
       glitch_held (caught at 21.74% at tt and 21.67% at ss in the
       sign-off run of 2026-12-20 on commit e74d010).
       ``tests/glitch.test`` checks the measures against the
       charge-sharing and pulse hand figures.
   * - DR-2
     - ``set_clock_gating_check -high/-low`` on mux2i_1 pins creates no check
       in OpenSTA 3.1, and the zero-cycle ``set_data_check`` stand-in pairs the
       wrong edges (-2.36 ns and -2.28 ns on a correct np- stage).
     - high
     - The gating commands stay in the user's SDC with values, their missing
       check is an open row, and the stand-in sets each pin's cycle relation
       from its -high or -low declaration and launching edge. It is accepted
       only when the clean slacks equal a hand figure from Liberty within
       1 ps.
     - ``make sta`` (``sta/run.tcl``) on commit e74d010: the clean np-
       stage meets every check at tt and ss and equals the hand figures
       (setup 1688.60 and 1725.81 ps, hold 295.21 and 196.39 ps at tt), and
       OpenSTA made no gating check, which stays as row
       ``plan:sta:gating_check``. The fault ``swap_gating``
       (``tests/faults/swap_gating.patch``) is caught with setup at -311.40
       and -274.19 ps at tt. ``tests/gating.test`` covers the writer, the
       hand figures and the judgement.
   * - DR-3
     - The CI budget reached 57 of 60 minutes on 2 cores without the block's
       run or the installs, and characterisation at a 1 ps step needed about
       44 core-minutes.
     - medium
     - The block is built once (flow.tcl in wave 1, ORFS from wave 2),
       transients run with a 10 ps maximum step, searches stop after 8
       steps, installs have a budget line, and the 2-core column is measured.
     - Stage times printed by ``make test``; the 2-core run is recorded in
       ``doc/budget.rst``.
   * - DR-4
     - One whole sign-off run let a wave 2 change that broke mux2i_1's LVS
       still characterise and check every wave 2 cell.
     - medium
     - ``make test`` first runs the drawn and models checks on the wave 1 set
       (``-D set=core``) and stops on failure, then signs off the whole
       library (``-D set=all``). Each set's cell list is its own file.
     - ``make test`` stages ``signoff-core`` and ``signoff-all``, run in CI.
       Since the block holds inv_4 and buf_2, the core pass runs the drawn
       and models checks that judge cells one by one; ``liberty`` and
       ``routed``, which read the whole Liberty and the block, run in the
       whole sign-off only (row ``plan:flow:core_pass``).
   * - DR-5
     - With only a falling-edge retimer on the first chain, the block put out
       each pair second before first.
     - low
     - The second chain gets a rising-edge retimer (np-), and an Icarus run of
       the block netlist checks the bit order.
     - ``tests/block_bitorder.test``: the block netlist and the routed
       netlist show every bit of twelve words in order in Icarus, and a
       routed netlist with a dfn_1 second retimer is out of order.
   * - DR-6
     - Taps at most 28 um apart with the first at the row start left the end
       of a 45.12 um row 16.8 um from a tap.
     - low
     - Each end of a row lies within 14 um of a tap in that row.
     - ``make block`` checks the placed DEF with ``block/taps.tcl`` (worst
       13.92 um), and ``tests/block_taps.test`` holds its cases. The rule is
       stated in ``doc/template.rst``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - Energy taken from the supplies alone omits the charge that S draws
       from its driver, which is clock load in a serializer. A mux with 4.5 fF
       on S and 1.5 fF inside against the kit's 3 fF and 2 fF shows a supply
       ratio of 0.75 but a true ratio of 1.2. On the rising S edge the supply
       delivers almost nothing but short-circuit current.
     - high
     - The comparison bench takes the energy of one S transition as half of
       the VPWR energy over a full S cycle plus VDD times the charge that S
       draws on its rising edge, the same way for every mux of the bench.
     - ``benches/compare.sp`` under rows select_energy, select_delay and
       data_delay, in the whole sign-off run of 2026-12-20 on commit
       e74d010 (energy ratio 0.774 at tt and 0.785 at ss).
       ``tests/compare.test`` checks that a bare 10 fF on S reads
       C V\ :sup:`2` a cycle and that charge drawn on the falling edge reads
       zero.
   * - R2-2
     - The wave 1 block has no filler. Gaps of one, two and three sites leave
       n-wells 0.10, 0.58 and 1.06 um apart, under the 1.27 um spacing, and a
       gap of four sites splits the well and can leave VPB floating.
     - high
     - Every gap in the wave 1 block is filled with tap_1, which is one site
       wide and carries the full well and implants, until fill_1 is drawn.
     - ``block/flow.tcl`` fills with ``filler_placement fidmux__tap_1``,
       and the check ``routed`` runs DRC in the KLayout deck and in Magic
       on the filled block.

Review of the flip-flops and the mux2i_1 series order
-----------------------------------------------------

Two design changes were reviewed the same way, by one reviewer, with worked
cases on the extracted netlists of the library's own cells: the flip-flops
(one clock inverter, transmission-gate latches, each held by a clocked n
pull-down and an unclocked pull-up of two hvt pfets in series) and mux2i_1
with the select devices next to Y.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - mux2i_1 in the coupled glitch run with a slow select edge: at
       ss_100C_1v60, A0 = A1 = 0, S rising with a 1.5 ns 20 to 80% slew, 10 fF
       load and 3 fF to a neighbour that falls 0.6 ns before S crosses 50%,
       the output is still 9.1% of VDD off its rail 1 ns after the
       neighbour's edge, against the 5% row (the kit's mux2i_1 gives 2.8%).
       With A0 = A1 = 1 and S falling it is 5.9% (kit 0.8%). Near the select
       crossover both branches are only weakly on, and a slow select keeps
       that window open. Neither the old series order nor a larger select
       inverter alone brings it under 5%.
     - medium
     - The glitch bench adds the largest S slew of the Liberty table and
       moves the neighbour's edge across the whole S ramp. Then either the
       S pin's max_transition is limited to the slew that meets 5% at ss, or
       the select devices and inverter are resized until the slow case
       passes.
     - S of mux2i_1 is limited to a 0.651 ns slew (``max_transition`` in
       the Liberty, S tables ending there). The slow lanes of
       ``benches/glitch.sp`` use that slew and move the neighbour from half
       a ramp before S starts to the end of the ramp, under row
       glitch_held (3.53% at ss in the sign-off run of 2026-12-20 on
       commit e74d010, the kit's mux2i_1 1.99%). ``tests/glitch.test``
       ties the bench's slew to the Liberty.

Cases that held: a 0 written into a master latch against its pull-up (D
trips the latch at 0.78 to 1.22 V over tt, ss, ff, sf and fs at 1.6 and
1.95 V, -40 and 100 C); slow clock edges of 1.5 to 20 ns with D moved
against Q; two-stage shift chains of each flip-flop at the same edges; the
state kept at DC with the clock stopped at either level at 100 C and 1.95 V;
coupling through an off pass gate with D toggling for 60 ns; power-up on a
20 ns supply ramp; charge sharing from a bootstrapped inner node of mux2i_1
onto Y (at most 4.4% of VDD, against the plain run's 10%); the coupled glitch
run as the plan defines it (held offset at most 0.27%, undriven node 23.1%).

Findings of the wave 2 review
-----------------------------

These are the findings of section Wave 2 of the design review of the fidmux
plan, which covers the wave 2 cells, the DDR margin bench and the
OpenROAD-flow-scripts block with its clock tree and gating checks. Its
worked cases use the committed tt and ss Liberty of wave 1 and the installed
flow scripts. Each row names the part of the plan that covers it or will
cover it; a part not built yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W2-1
     - A DDR margin taken to Q crossing 50% adds the output's swing and load
       to a race they take no part in. At the rising edge at tt with a 53 ps
       clock slew a correct oddr_1 reads -42 to -67 ps against the 20 ps
       minimum (ss: -44 ps), although the deselected branch has been off for
       over 100 ps.
     - high
     - The margin is taken to the cell's own clock complement crossing
       VDD/2 at both edges, and a second row, ddr_glitch, bounds the
       excursion of Q toward the wrong rail at 10% of VDD while the
       deselected flop changes. The locked limits carry both definitions.
     - Not yet covered. The DDR bench ``benches/ddr.sp`` with oddr_1, under
       rows ddr_margin and ddr_glitch, and the fault ``late_complement``
       (rows ``plan:cell:oddr_1``, ``plan:spec:ddr_margin``,
       ``plan:spec:ddr_glitch`` and ``plan:fault:late_complement``).
   * - W2-2
     - tapcell's checkerboard at a distance of 7 leaves 28 free sites
       between taps, so a 30-site oddr_1 has no legal place in any row.
     - medium
     - From oddr_1 on, tap_1 stands at both ends of every row and at most 58
       sites apart between them, the same in every row. The block's test
       fails when the widest row cell is wider than the narrowest free run.
     - Not yet covered. The tap pattern and its test come with oddr_1 (row
       ``plan:block:tap_pattern``).
   * - W2-3
     - A buf_2 balanced at one load drifts with load. With an inv_1-like
       output stage its rise and fall are 130 and 154 ps at 9.4 fF but about
       340 and 250 ps at 66 fF, which shortens the high phase at oddr_1 by
       about 90 ps (4.5% of a bit at 250 MHz).
     - low
     - buf_2's output stage has pull-up and pull-down of equal strength,
       with rise and fall within 10% of each other over 5 to 60 fF at tt and
       ss, and the routed block bounds the high phase at the output mux
       within 5% of half the period at every corner.
     - Partly covered. Row ``buf2_balance`` of ``signoff/fidmux.toml``
       runs the balance bench on the extracted buf_2 at 5 to 60 fF at tt
       and ss (5.31% at most in the whole sign-off on db405d6), and the
       fault ``unbalanced_buf``, an output p of 1.00 um, fails it (23.43%).
       The high phase comes with the block's clock tree (row
       ``plan:block:orfs``).
   * - W2-4
     - The installed flow scripts read clock buffers only from
       CTS_BUF_LIST. CTS_BUF_CELL appears nowhere in them, so the planned
       setting of CTS_BUF_CELL would do nothing.
     - low
     - The platform sets CTS_BUF_LIST, and every clock buffer of the routed
       block is checked to be buf_2.
     - Not yet covered. The fidmux platform and the check of the clock
       buffers come with the block built by the flow scripts (row
       ``plan:block:orfs``).

Beside the kit's high-speed cells
---------------------------------

A probe with the high-speed neighbours now named by ``library.abuts`` in
the locked limits found that mux2i_1, dfp_1 and tap_1 fail the kit's KLayout
deck beside sky130_fd_sc_hs cells, although Magic's full deck and every pair
of fidmux cells passed. The plan gained the npc rule of the row template and
the list of 32 neighbours. Section Beside the kit's high-speed cells of the
design review of the plan holds the review of that change, HS-1 below. HS-0
is the probe's finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - HS-0
     - ``signoff run signoff/fidmux.toml --only abutment`` on commit
       c47db9e: npc.2 with 160 markers at the right edges of mux2i_1 (npc
       0.195 from the edge) and dfp_1 (0.26), for example mux2i_1 beside
       sky130_fd_sc_hs__or4_1, whose npc runs to its own edge; psdm.2 (width)
       at tap_1 beside einvn_2 and sdfbbn_2, where the tap's psdm from 1.66
       to 2.475 met theirs along 0.315.
     - high
     - npc stays 0.27 from both side edges, in ``tech/template.tcl``
       (``template::rect`` refuses a poly contact nearer) and
       ``doc/template.rst``. dfp_1's clock poly contact moved 0.01 inward and
       mux2i_1's A0 pad 0.075, with its n A0 device narrowed from 0.80 to
       0.72 um in eight sites. tap_1's implant islands end 0.38 from every
       row edge.
     - signoff's check ``abutment`` in every run (500 of 846 junctions in
       the sign-off run of 2026-12-20 on commit e74d010, passed) and the
       release run ``signoff run signoff/fidmux.toml --release`` on commit
       c5c5961, whose abutment line passed with no violation on all 846
       side-by-side junctions in 33 rows (the run failed only on the open
       rows mux_area, ddr_margin and ddr_glitch). ``tests/template.test`` holds
       the npc rule's cases. The glitch, comparison and gating figures of
       the redrawn mux2i_1 are those of ``doc/benches.rst`` and
       ``doc/studies.rst``.
   * - HS-1
     - The first list named twelve cells chosen for their npc bands, which
       the 0.27 um rule already makes harmless, and covered 9 of the 29
       implant and well profiles of the high-speed edges. A tap_1 with its
       n-tap island from 1.66 to 2.90 was clean beside all twelve but failed
       psdm.1 beside sky130_fd_sc_hs__einvp_1, whose psdm notch at its left
       edge (2.715 to 3.105) left a gap of 0.185. The old tap_1 also failed
       psdm.2 beside einvn_2 and sdfbbp_1.
     - medium
     - The locked list names 32 cells: one for each of the 29 edge
       profiles, the spread of npc bands, and the tap, fill and decap
       cells. Every change to an edge is run once with ``--release``, which
       lays every junction. tap_1's psdm island stops at 1.275, 0.38 from
       the psdm that the kit's fill_1 and decap_4 start at 1.655, after a
       first redraw to 1.28 failed psdm.1 beside them.
     - signoff's check ``abutment`` against the 32 cells in every run, and
       the release run on commit c5c5961, which laid all 846 junctions
       with no violation, beside einvp_1, einvn_2, sdfbbn_2, fill_1 and
       decap_4 among them. sdfbbp_1 is not laid, but its left edge has the
       psdm profile of sdfbbn_2 (psdm from 2.165), which is.

Findings of the wave 3 review
-----------------------------

These are the findings of section Wave 3 of the design review of the fidmux
plan, which covers the flip-flop energy study, the serializer trees round
oddrse_1, the PRBS core beside sky130_fd_sc_hs and the budget. None of its
parts is built yet, so each row names the rows of ``signoff/pending`` that
hold it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W3-1
     - A 4:1 tree drawn as one cell of 97 sites has no legal place between
       taps 57 free sites apart, and its middle lies 23.28 um from a tap.
     - high
     - No row cell is wider than 57 sites. The handover and output levels
       are oddrse_1 (aim 40 sites); the word level is placed beside it as
       instances.
     - Not yet covered (rows ``plan:cell:oddrse_1``,
       ``plan:block:tap_pattern`` and ``plan:block:trees``).
   * - W3-2
     - The budget lines summed to 73 minutes on 2 cores with the third
       wave.
     - high
     - Lines of 48 minutes: a smaller cell, window searches of four steps
       on an 8-bit stretch, a short deck for each fault, the studies outside
       ``make test``, a stopped-clock hold at a 1 ns step, and
       characterisation's core time about halved before the new cells.
     - Not yet covered (row ``plan:budget:char_time``). The lines are
       measured on two cores when the stages are built.
   * - W3-3
     - OpenSTA's report_power books a power group conditioned on internal
       state as if that state always held: one dfp_1 with D at 0 reads 3.4
       times its tables' energy.
     - medium
     - Energy per bit of the trees comes from ngspice on the extracted
       cells; report_power is not used for it.
     - Not yet covered (rows ``plan:spec:tree4_energy`` and
       ``plan:study:serializer_energy``).
   * - W3-4
     - A Johnson counter for the 16:1 tree's slowest clock has eight unused
       states in a loop of their own, and no fidmux flop has a reset.
     - medium
     - The slower clocks come from a ripple of divide-by-two stages, dfp_1
       with inv_1.
     - Not yet covered (row ``plan:block:trees``).

The review did not reach the PRBS core's CLKDIV load at ss, whether the tree's
0.8 energy row is reachable with the present flip-flops (a rough estimate gave
0.83), Yosys on the new Liberty, or mismatch on the tree's margin.

Faults found in the views
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V-1
     - OpenSTA added Z's own 2.5 fF to einv_1 tables that already held it,
       17 to 19% slow on Z rising at 9.4 fF.
     - medium
     - Z's tables are indexed by the outside load plus Z's capacitance.
     - ``tests/einv_timing.test``
   * - V-2
     - Flip-flop constraint tables ended at 0.651 ns while CLK, CLK_N and D
       accepted 1.5 ns; at a 1.5 ns clock 22 of 48 extrapolated cases took
       the wrong bit.
     - high
     - CLK, CLK_N and D accept at most 0.651 ns.
     - ``tests/flop_window.test``
