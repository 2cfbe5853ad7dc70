Row template
============

Every fidmux cell is drawn on one row template, painted by the procedures of
``tech/template.tcl``. Its numbers live in that file and are repeated here
for users of the library. Distances are in micrometres, with the origin at the
lower left corner of the cell.

Site and outline
----------------

The site ``fidmux_unit`` is 0.48 wide and 3.33 high, ``CLASS CORE`` with
``SYMMETRY Y`` (``tech/fidmux_unit.lef``). A cell is a whole number of sites
wide and carries ``areaid.sc`` over its outline.

.. code-block:: text

   y
   3.52 +--nwell, psdm, hvtp (-0.19 .. w+0.19 for nwell)--------+
   3.57 |=============== VPWR met1, 0.48 wide ====================|
   3.33 |- - - - - - - - - rail centre, li1 0.17 - - - - - - - - - |
   3.09 |==========================================================|
        |   p-diffusion, y >= 1.84          | met1 tracks 3.145,  |
        |   pfet_01v8_hvt                   | 2.775, 2.405, 2.035 |
   1.66 +------------- n-well edge ---------+---------------------+
        |   n-diffusion, y <= 1.32          | met1 tracks 1.665,  |
        |   nfet_01v8              nsdm     | 1.295, 0.925, 0.555 |
   0.24 |==========================================================|
   0    |- - - - - - - - - VGND rail centre - - - - - - - - - - - -|
  -0.19 +--nsdm (0 .. w)-------------------------------------------+
        x = 0       0.24      0.72      1.20   ...  vertical tracks

Rails
-----

======================  =================================================
item                    value
======================  =================================================
VGND, VPWR              met1, 0.48 wide, centred on y = 0 and y = 3.33,
                        over the whole width
li1 under the rails     0.17 wide, same centres
mcon on the rails       0.17 square at x = 0.24 + 0.48 k
======================  =================================================

Flipped rows share rails. Their wells and implants overlap exactly beyond the
row edge.

Tracks and pins
---------------

======================  =================================================
layer                   tracks
======================  =================================================
met1                    horizontal, pitch 0.37, first at y = 0.185, nine
                        a row, the two under the rails blocked
li1, met2               vertical, pitch 0.48, first at x = 0.24
met3, met4, met5        horizontal, vertical and horizontal, pitch 0.74,
                        0.96 and 3.33, first at half a pitch (0.37, 0.48
                        and 1.665)
======================  =================================================

Tracks are measured from the die origin, and a block's core starts on a
multiple of 0.48 in x and of 3.33 in y. ``tech/tracks.tcl`` makes them for
OpenROAD, with the same pitch and first track in both directions of each
layer.

Signal pins are li1, centred on a vertical track, and each crosses at least
two met1 tracks that the cell's own met1 leaves free at that x. Gates sit on
a 0.48 pitch, normally on the vertical tracks with diffusion contacts between
them, so most input pins lie on their gate's column in the gap between n and
p diffusion.

Wells, implants and devices
---------------------------

=================  =========================================================
layer              extent
=================  =========================================================
n-well             y 1.66 to 3.52, x -0.19 to w + 0.19
nsdm               y -0.19 to 1.66, x 0 to w
psdm, hvtp         y 1.66 to 3.52, x 0 to w
=================  =========================================================

The n-well edge limits n-diffusion to y = 1.32 and p-diffusion to y = 1.84
and above. Devices are ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8_hvt`` with L = 0.15. The implants are written as
Magic mask hints, which are set after all other paint because later paint
trims them.

Edge clearance
--------------

No shape lies nearer to the left or right cell edge than half its layer's
spacing (diffusion 0.135, poly 0.105, li1 0.085, met1 0.07), so any two cells
abut in every flip. Rails, wells and implants are the exception: they run to
the edge, or past it by the same amount in every cell.

npc is the exception the other way. It stays at least 0.27 (its whole
spacing) from both side edges, because every high-speed kit cell that has npc
carries it to both of its edges. Magic grows npc 0.1 round each poly contact,
so a poly contact cut lies at least 0.37 from either edge.
``template::rect`` refuses to paint one nearer, and names the cell.

Taps
----

The cells are tapless. ``tap_1`` is one site wide and ties the n-well to VPWR
and the substrate to VGND. Its implants are islands over the full site width:

=================  ==========================================================
layer              extent in y
=================  ==========================================================
nsdm               -0.19 to 0.19, and 2.04 to 3.14 over the n-tap
psdm               0.19 to 1.275 over the p-tap, and 3.14 to 3.52
=================  ==========================================================

Each island ends at least 0.38 from the well edge and from the outer implant
edges, so a neighbour's implant either meets it along 0.38 or more or keeps
0.38 away. The psdm island stops 0.385 under the well edge, because the kit's
fill and decap cells start their psdm at 1.655. Between the islands, from
1.275 to 2.04, the tap has no implant, and it has no hvtp. In a row, taps
stand at most 28 apart and each row end lies within 14 of a tap, so every cell
lies within 14 of a tap in its own row (the kit's limit is 15).

Beside sky130_fd_sc_hs
----------------------

A DDR output stage stands at the edge of a core synthesised from a full
library, in the same rows. The row template is that of sky130_fd_sc_hs
(site, rails, well edge and implant bands), so fidmux cells can be placed
between high-speed cells in any flip.

``signoff``'s abutment check lays every row cell beside 32 high-speed cells,
named by ``library.abuts`` in the locked limits. Nine of them spread the npc
bands of the library (inv_1, buf_2, mux2i_1, dfxtp_1, dfrtp_1, sdfbbn_2,
conb_1, clkbuf_2, nor4b_4), three are the tap, fill and decap cells
(tapvpwrvgnd_1, fill_1, decap_4), and the others give one cell for each of
the 29 nsdm, psdm and n-well profiles that the high-speed cells show within
0.38 of a side edge. A normal run lays 500 of the side-by-side junctions, and
a release lays every one of them. The release run on commit c5c5961 laid all
846 junctions of the six cells with no violation.

The first run with that list failed two rules of the kit's KLayout deck,
though Magic's full deck and every pair of fidmux cells passed. A first
redraw of the tap failed a third.

==========  ==========================================  =========================
rule        failing case                                fix
==========  ==========================================  =========================
npc.2       npc of mux2i_1 0.195 and of dfp_1 0.26      npc kept 0.27 from both
            from their right edges, against the npc     edges (see Edge
            that high-speed cells such as or4_1 carry   clearance). dfp_1's
            to their own edges (160 markers)            clock poly contact moved
                                                        0.01 inward, mux2i_1's A0
                                                        pad 0.075 (see below)
psdm.2      the psdm of tap_1 (1.66 to 2.475) met that  the implant islands of
(width)     of einvn_2 and sdfbbn_2, which starts at    the Taps table, which end
            2.16 and 2.165 at their left edge, along    0.38 from every row edge
            0.315 or less
psdm.1      with the psdm island up to 1.28, 0.375 to   the psdm island ends at
(spacing)   the psdm of fill_1 and decap_4, which       1.275
            starts at 1.655
==========  ==========================================  =========================

In mux2i_1 the A0 pad sits right of the split gate of n A0 and p A1, and the
A1 pad left of it and higher. With its cut 0.37 from the edge the A0 pad
would come within the poly spacing of the A1 pad, so the A0 pad is drawn wide
instead of tall, the A1 pad is raised to 0.235 from the p diffusion (Magic's
licon.9 with psdm.5a), and the n A0 device narrows from 0.80 to 0.72, which
lowers the A0 pad with its diffusion. 0.72 is the widest that passes, since
at 0.725 the two pads fail poly.2. The A1 wire ends on a via left of the A0
pad and climbs to its pad on li1, where the A1 pin starts. The cell keeps its
eight sites.

OpenROAD places both libraries in one row when the floorplan names
``fidmux_unit`` as an additional site: ``initialize_floorplan -site unit
-additional_sites fidmux_unit``, or ``ADDITIONAL_SITES = fidmux_unit`` on the
sky130hs platform of OpenROAD-flow-scripts, whose ``PLACE_SITE`` is ``unit``.
The two sites have the same size, so OpenROAD makes rows of each on the same
origins. In a probe with OpenROAD 26Q2 on the sky130hs technology LEF,
inv_1 and buf_2 of the kit and inv_1, mux2i_1 and dfp_1 of fidmux were placed
with four of them in one row, and ``check_placement`` reported no violation.
