# Project conventions (cells, benches, results)

## A leaf cell folder: cells/NAME/
- `NAME.spice`   schematic: one `.subckt NAME pins...` of sky130_fd_pr__nfet_01v8 / pfet_01v8
                 instances, W and L in microns (`X1 d g s b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15`).
                 No ideal element inside a cell.
- `NAME_draw.tcl` the layout source: Magic Tcl that paints the cell from an empty cell (box/paint/label/port)
                 and saves `NAME.mag` (and the DRC context cell, e.g. `NAME_ctx.mag`). It is run by a designer
                 on purpose (`make layout`), never by sign-off; the committed .mag files are what sign-off reads.
- `NAME.mag`     layout, committed. Every pin is a Magic port whose name equals the schematic pin name and
                 whose `port index` equals its position in the `.subckt` line, so an extracted netlist has the
                 same pin order as the schematic and a bench can take either view.
- `NAME_ctx.mag` (when the lone cell cannot pass the tap rules) a small context: e.g. 2x2 of the cell with taps.
- `bench/*.spice` ngspice benches (see below); header lines `*@cells`, `*@figures`, `*@shortparams` (parameters of the short CI form, e.g. fewer cycles; they override the bench's own `.param`), `*@init NAME` (initial state from NAME_<view>.inc beside the bench). A bench's points (corner, supply, temperature, view, trim code) are those of the spec rows it feeds (their `code`, `shortcode`, `views`, `shortviews` fields, scripts/coverage.tcl); only a bench that feeds no row names its codes with `*@codes` (and `*@shortcodes`) and runs spec.tcl's DEFAULT_COVERAGE.
- `cell.mk`      a Make fragment: `CELLS += NAME`, the DRC top(s), the LVS pairs and the bench list (see any cell).

Sign-off of any layout cell: `tclsh scripts/signoff.tcl drc TOP`, `... lvs TOP sch1.spice [sch2.spice] [-schtop NAME]`,
`... pex TOP` (writes build/signoff/TOP/TOP.pexrc.spice). Outputs land in build/signoff/TOP/.

## Benches
A bench is an ngspice deck fragment `cells/NAME/bench/BENCH.spice` with no `.lib`, no `.temp`, no `.include` of the
cell: the sweep driver (`scripts/sweep.tcl`) writes a wrapper deck into build/ that holds
```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>
.temp <temp>
.csparam vdd=<v> code=<trim> tempc=<t>     (and .param of the same names)
.include <the cells' netlists, schematic or extracted view>
.include <the bench>
```
The bench's first comment lines name what it needs:
```
*@cells  bitcell_ls precharge_nload      cells whose netlists are included (view chosen by the driver)
*@figures hold_snm                        figures it prints
```
The bench's `.control` block prints each measured figure on its own line as
`RESULT <figure> <value>` (SI units: V, s, J, m2, or a plain ratio/count), e.g. `echo "RESULT hold_snm $&snm"`.
Mismatch Monte Carlo benches loop themselves (setseed N; dowhile; mc_source; run) and print one RESULT line per
run; the driver passes the corner (e.g. ss_mm). Waveforms, if written, go to the folder in the `$outdir`
string variable set by the driver (`wrdata {$outdir}/x.txt ...`), i.e. build/.

## Results files (input of the spec check)
`build/results/<bench>.txt`, one figure per line:
`<figure> <corner> <vdd> <temp> <view> <code> <value>` where view is `sch` or `ext` and code is the trim code or `-`.
