# fidmux

fidmux is a standard-cell library for SKY130 (sky130A, transistor level) that
serves double-data-rate output serializers. Its central cell, `mux2i_1`, is an
inverting 2:1 multiplexer built from two gated inverters that makes the
complement of its select inside the cell, so that select and complement can
never arrive from different clock-tree depths. An AOI22 mux fed that way drives
its output to the wrong rail when both data inputs are equal and the select
moves; `mux2i_1` does not. The cells around it are drawn for the lowest
switching energy reachable at 1.8 V.

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| `fidmux__tap_1` | ties the n-well to VPWR and the substrate to VGND | 1 | 1.5984 |
| `fidmux__inv_1` | Y = !A | 3 | 4.7952 |
| `fidmux__einv_1` | Z = !A while TE = 1, else high impedance | 5 | 7.992 |
| `fidmux__mux2i_1` | Y = !(S ? A1 : A0), !S made inside | 8 | 12.7872 |
| `fidmux__dfp_1` | Q takes D on the rising edge of CLK | 13 | 20.7792 |
| `fidmux__dfn_1` | Q takes D on the falling edge of CLK_N | 13 | 20.7792 |
| `fidmux__inv_4` | Y = !A | 5 | 7.992 |
| `fidmux__buf_2` | X = A, rise and fall balanced for a clock tree | 5 | 7.992 |
| `fidmux__mux2_1` | X = S ? A1 : A0, !S made inside | 9 | 14.3856 |

The row template (0.48 x 3.33 um site `fidmux_unit`) is described in
`doc/template.rst`, the cells and their figures beside the kit's in
`doc/cells.rst`. Cells of the plan that are not drawn yet are rows of
`signoff/pending`.

The serializer block, a DDR output serializer of these cells placed and routed by
OpenROAD, is described in `doc/block.rst`. The benches that `signoff` runs on
the extracted cells (`benches/`), the select-energy study (`studies/energy/`)
and their figures are in `doc/benches.rst`. The clock-polarity study
(`studies/polarity/`) and the gating constraints of the DDR mux (`sta/`) are
in `doc/studies.rst`.

## Use

On a fresh machine, from the repository root:

    make          # schematics, layouts, GDS, LEF, extraction, Liberty, Verilog into build/
    make block    # the serializer block, placed and routed, into build/block/
    make test     # unit tests, both studies and the whole sign-off; fails when any fails
    make glitch-figures   # doc/ tables and plot of the glitch bench, from the last sign-off
    make energy-study     # the select-energy study on the schematics, its doc/ table and plot
    make study    # the clock-polarity study in Icarus against the slides' table
    make sta      # the DDR mux's gating constraints in OpenSTA, with their data-check stand-in

Every target runs on all cores unless `-j` is given (`make -j1` builds
serially). `make update` copies the rebuilt LEF, Liberty and Verilog over the
committed views in `lef/`, `lib/` and `verilog/`. CI runs `.ci/run`, which
installs its Debian packages and calls `make test`.

## Tools

The library is built and judged with the tools of the machine image and the
PDK in `$PDK_ROOT`:

| tool | used for |
|---|---|
| xschem | schematics, netlisted in batch with the kit's xschemrc |
| Magic | layout (Tcl through `tech/template.tcl`), GDS and LEF |
| ngspice | characterisation (`char/`), the own tests of the glitch and comparison measures |
| gnuplot (Debian gnuplot-nox) | the glitch and select-energy plots in `doc/`, not needed by `make test` |
| OpenROAD | the block's floorplan, placement and routing (`block/flow.tcl`) |
| KLayout (klayout module of `$PYTHON_EXE`) | the block's GDS from the cells' GDS |
| Icarus Verilog | the block's bit-order test, the clock-polarity study |
| OpenSTA (`sta`) | the gating study (`sta/run.tcl`), einv_1 timed against ngspice (`tests/einv_timing.test`), the flip-flops' setup and hold for ngspice (`tests/flop_window.test`) |
| patch | applies the deliberate test bug `tests/faults/swap_gating.patch` to a copy in `tests/gating.test` |
| tclsh 8.6 with tcllib | characteriser, writers, unit tests |
| Netgen, KLayout, OpenSTA, Yosys, Icarus Verilog | called by `signoff` |
| `signoff` | the project's sign-off |

`signoff` is the machine's tested sign-off command, configured in
`signoff/fidmux.toml`. Only its last line `SIGNOFF PASS` means the library is
signed off. `SIGNOFF OPEN` means that everything that failed is a listed row
of `signoff/pending`, and CI passes on it. While that list holds a row, no
release is cut.

## Figures

Every figure in `doc/` names the run that made it. Areas in the table above
are the LEF sizes of the committed views.
