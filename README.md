# memwrite-swing-tile

A low-swing-bitline SRAM test tile on SKY130 1.8 V devices (sky130A, nfet_01v8 / pfet_01v8, ordinary logic
rules): a 7T cell (6T plus an nMOS switch in the common source of the pull-down drivers), nMOS-load
precharge to VDD-VTH, an alpha-trimmed write driver (0.15 to 0.30 V in four codes), a source-switch driver
with a trimmed delay, decoder, 2:1 column mux, sense latch, an analog mux to a sky130_fd_io analog pad, a
full-swing baseline column built from the same leaves, and a specification table held by benches at corners,
Monte Carlo and after extraction. The brief is ../shared/BRIEF.md; the reference paper is listed in
../shared/references/INDEX.md.

## Two commands on a fresh machine

```
make          # build and sign off everything that exists (DRC, LVS, extraction, benches), spec check, datasheet
make test     # the CI short form (called by .ci/run); ends with "N passed, N failed"
```
`make test` first runs `make setup`, which installs what a fresh machine lacks with apt-get (gnuplot-nox, for
the datasheet plots). The tools magic, netgen, ngspice, klayout, tclsh and the kit in `$PDK_ROOT` (sky130A)
are expected where the machine has them; `make check-env` names whichever is missing. `make help` lists every
target (`drc lvs pex sim mc spec-check faults datasheet device-data layout`).

## Where things are
| folder | what |
|---|---|
| spec/spec.tcl | the specification table, the single source of limits (brief figure beside ours) |
| spec/hand_analysis.md | first-order analysis of every row, with a verdict (milestone 1) |
| cells/NAME/ | one leaf cell: NAME.spice (schematic), NAME.mag (layout), NAME_draw.tcl (Magic Tcl that paints it), bench/*.spice, cell.mk |
| cells/devices/ | device-data benches (VTH with body effect, Ion, Ioff, slope, C per um, mismatch sigma) |
| tile/ | Magic Tcl that tiles the leaves, the tile schematic generator |
| bench/ | tile-level benches |
| scripts/ | Tcl drivers: signoff.tcl (DRC/LVS/PEX), sweep.tcl (one bench over corners, in parallel), run_benches.tcl, spec_check.tcl, test.tcl |
| tests/cases/ | inputs the project writes: spec-check results that must pass and must fail, bad inputs, fault recipes |
| docs/ | conventions.md (cell, bench and results formats), measurement plan, datasheet |
| build/ | everything generated (ignored by git) |

## Checks and their pitfalls
- DRC is Magic's `drc(full)` style, errors counted from `drc listall why` (the fast style misses tap rules).
- LVS passes only on "Circuits match uniquely" with no property errors, no pin-matching failure.
- The spec check fails a row that lacks a measurement at any required corner, supply, temperature, view or code.
- While cells are still being built, `make test` lists spec rows whose bench does not exist yet as PENDING
  (neither passed nor failed); `make spec-check` fails them as "no measurement".
- The short CI form holds each row at tt 1.8 V 27 C and at ss 1.6 V and ff 1.8 V (at the row's extreme
  temperature). A row may name fewer trim codes for CI (`shortcode`: only the calibration row, code 0); `make` holds
  every code.
- `make datasheet` (PROFILE=signoff by default, PROFILE=short after `make test`) rewrites docs/datasheet.md and
  docs/datasheet/*.png only from a complete result set of that profile (every required spec point, the sign-off and
  size outputs of the Makefile's tops, every table and plot); otherwise it exits 1 naming what is missing and leaves
  docs/ untouched. After `make test`, run `make area` (leaf sizes) before `make datasheet PROFILE=short`.
- `make test` runs every run of every bench in one pool of `nproc` ngspice jobs, with the tile and extracted runs
  first. SWEEP_JOBS overrides the job count. Planted-fault recipes run side by side, one job each.

## State of the tile (2026-12-16, fifth session)
- Leaves, each DRC-clean on Magic's drc(full) in a context with taps, LVS-matched with sizes, extracted with R and C,
  benched at both views: bitcell_ls (2.88 x 3.10 um = 8.93 um2), precharge_nload (nMOS loads and a CMOS bitline
  equalizer: nMOS on PCH, low-VT pMOS on PCHB), precharge_pfull, wdrv_alpha (charge-sharing alpha trim, its sink
  sized for the extracted 32 fF column, plus keepers on the unwritten bitline), wdrv_full, colmux2, sense_latch
  (with a data-line equalizer on PCHB), amux_pad, row_decoder (per-row word line and switch line), ssw_delay
  (trimmed switch-to-word-line delay, and an RD read strobe that raises the word line with the source switch closed).
  `make area` writes every leaf's size for the datasheet.
- Tile: tile/tile.tcl places them into the 16 x 16 array plus the baseline column (109.36 x 100.00 um, 3243
  transistors); DRC (Magic full and the kit's KLayout deck) zero, netgen LVS match against the generated schematic.
  The sense latches' PCHB riser runs behind a VSS met2 shield (it coupled 1.55 fF into the last column's BLB and
  cost a write at ss 1.6 V -40 C). The tile's extracted view is a flat netlist with coupling C only: on the whole
  tile Magic's extresist joins VDDA to VSS (a 5 Ohm path that neither the plain extraction nor LVS shows), so R is
  extracted on the leaves only (scripts/common.tcl, PEX_C_ONLY). 32 x 32 builds and is DRC-clean.
- Tile benches (bench/, bench/README.md): pattern (March C- with checkerboard on the four corner words, baseline
  column in the same cycles), cycle time (bisection at ss 1.6 V), energy (low-swing vs baseline column, each from
  its own supplies) and the calibration bench of the measurement plan (docs/measurement_plan.md; alpha from the
  analog pad within 6.9 mV of the bitline at every code, tt/ss/ff, 1.6/1.8 V, both views) all run in CI.
- Known gaps (docs/session_2026-12-16.md, fifth session):
  - A full `make` (every bench over the whole sign-off coverage) has not been run end to end.
  - With its switch held closed, the cell still writes under the code-0 swing at 28 of 30 PVT points, so the
    planted switch fault is caught by the write row only at fs 85 C.
  - At tt the alpha codes span 0.26-0.35 V extracted: above the brief's 0.15-0.30 V window at codes 2-3, in steps
    of about 30 mV.
- Tile figures of the closing runs are in docs/tile_signoff.md; the datasheet (docs/datasheet.md) is generated from
  a CI run.

## CI time
`make test` on a clean clone prints its own run time ("test time") before the summary line. Fifth session, commit
ff65613, pinned to 2 cores with taskset (nproc 2), the machine otherwise quiet: 97 passed, 0 failed, 46 min 1 s
wall (test time 2760 s, user CPU 86 min 53 s); the bench section (157 runs in one pool) took 2259 s. Whole-run figures and the earlier runs are in docs/ci_time.md. The landed CI of the third
session took about 1.3 times the local figure. The sweep driver runs as many ngspice jobs as `nproc` reports
(SWEEP_JOBS overrides it); the ngspice runs are most of the time.

## Tools
All named tools are served on this machine; none is substituted. The switch-routing decision (per row) is in
docs/decision_switch_routing.md; the hand analysis and the fixed spec table are in spec/.
