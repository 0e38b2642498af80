# Views check: every bench's ext view runs the extracted netlists (issue 15, deliverable 1)

`tclsh scripts/viewcheck.tcl` proves, for every bench, that its `ext` figure comes from the R+C extracted netlist of
the cells it names (C-only where spec.tcl says so: the flat tile, PEX_C_ONLY; the energy twin, EXT_CONLY_BENCHES) and
that its `sch` view does not see that netlist. `make test` runs it in the section "views", after the bench section.
The table is tests/cases/viewcheck.tcl: one row per bench (a bench without a row stops the check).

## How
For each bench, one device of one extracted netlist the bench includes gets its `w=` scaled (x2, or /2 where x2
barely moves the figure) in a copy, build/viewcheck/<bench>/planted/signoff/<cell>/<cell>.pex*.spice. That folder is
a FAULT_DIR (scripts/sweep.tcl, cell_netlist): the sweep driver takes a planted copy of a cell's signoff folder before
build/signoff, so no new machinery and no source file is touched. Then:

1. Decks (no simulation): the bench's decks of both views at the row's point are written by the driver's own
   write_deck with FAULT_DIR at the planted folder and at an empty one. The normal ext deck must include
   build/signoff/<cell>/<cell>.pex*.spice for the cell (not a schematic); the planted ext deck must differ from it in
   that one include line only (the planted copy); the two sch decks must be byte-identical.
2. ext: the bench runs at the point with and without the planted copy; the row's figure must differ by more than
   VIEWCHECK_TOL = 1 % of the larger value. Figures the planted device does not drive moved by at most 0.3 % between
   such runs (the tile energy bench with a baseline-cell device changed: energy_ls -0.29 %, energy_periph -0.05 %).
3. sch (cell benches): the bench runs in the sch view with the planted copy in place; every figure must equal the
   normal sch run's exactly (same figures, same printed values). For the tile energy bench the byte-identical sch
   deck is the whole proof (a sch run of the tile would add a minute and could only repeat the deck comparison).
4. A bench that defines a `.subckt` of a cell it names fails (it would shadow the included netlist); a failing
   bench's message names the subcircuits of kit devices the bench builds itself (how the SNM benches fail).

The normal runs (ext and sch) are the bench section's own: when build/sweep/<bench>/<run>/deck.spice is
byte-identical to the deck written here and build/results/<bench>.txt is newer than that deck and than every file it
includes, its figures at the point are taken; otherwise the normal run is made here (e.g. the Monte Carlo rows, which
run 4 of the 40 fixed-seed draws, `params nmc=4`). Run alone, the check therefore costs about twice its CI cost.

### Tile benches proven on decks (pattern, cycle, calibration)
A run of these takes 1.5-6 min each on the extracted tile. Their rows say `via bench/energy.spice`: the check writes
their decks and requires that (a) their normal ext deck includes the very file the energy bench's normal ext deck
includes (build/signoff/tile/tile.pexc.spice), (b) with the energy bench's planted folder as FAULT_DIR their ext deck
includes the very planted copy the energy run is judged on, and differs from their normal ext deck in that line only,
(c) their sch decks are byte-identical with and without it, (d) they define no `.subckt tile`. The argument: a deck
is `.lib`, `.temp`, `.param`, the includes and the bench; ngspice simulates what the deck includes, and the energy run
shows that this included file, with one device changed, changes a figure, i.e. that the tile instance the benches
place is the extracted one. What the deck argument does not cover is a bench that includes the tile but measures
something else (a private copy of a column, say): (d) and a reading of the three benches cover that today (each has
one XTILE instance of `tile`, no subcircuit and no kit device of its own; calibration's control block also DC-solves a
second circuit, the kit's analog pad with its instrument load, a kit cell with no project layout and outside this
check); a new tile bench gets its own row. If the energy bench fails, the three fail
with it. If the extraction corner of their point ever differs from the energy point's (spec.tcl EXT_CORNER, issue 18),
(a) or (b) fails and the row needs its own point.

## The table (measured 2026-12-17 with commit 68061cd, the run of "Cost" below)
Point = the row's {corner vdd temp code}; normal -> planted ext figure; sch = what proved the sch side.

| bench | planted device (cell, line, W) | point | ext figure normal -> planted | sch proof |
|---|---|---|---|---|
| bench/energy.spice | tile (flat C-only) X882: source switch of the baseline cell of row 0 (gate VDDAX, XCX0/S-VSS), w 1.2 -> 0.6 | tt 1.8 27 code 3 | energy_ratio 0.250771 -> 0.26252 (+4.69 %) | sch deck byte-identical (no sch run) |
| bench/energy_twin.spice | wdrv_alpha (C-only) X10: charge sink XPD0 (gate VDD), w 2 -> 4 | tt 1.8 27 code 3 | energy_ratio_twin 0.286836 -> 0.298004 (+3.89 %) | deck identical, 44 sch figures equal |
| bench/pattern.spice | via energy (same planted tile file) | tt 1.8 27 code 0 | deck only | deck identical |
| bench/cycle.spice | via energy | ss 1.6 85 code 3 | deck only | deck identical |
| bench/calibration.spice | via energy | tt 1.8 27 code 0 | deck only | deck identical |
| amux_pad/amux_pad_meas | amux_pad X0: one of 4 pMOS fingers BL-PAD_BL (gate SELB), w 0.8 -> 1.6 | tt 1.8 27 | amux_ron 2552.08 -> 2216.97 Ohm (-13.1 %) | deck identical, 7 figures equal |
| bitcell_ls/hold_snm | bitcell_ls X1: Q-side pull-down (gate QB, Q-S), w 1 -> 2 | tt 1.8 27 | hold_snm 0.65871 -> 0.65871 (0 %): **KNOWN-FAIL** | deck identical, 1 figure equal |
| bitcell_ls/read_snm | bitcell_ls X6: Q-side access (gate WL, Q-BL), w 1 -> 2 | tt 1.8 27 | read_snm 0.184739 -> 0.184739 (0 %): **KNOWN-FAIL** | deck identical, 1 figure equal |
| bitcell_ls/mc_write | wdrv_alpha X10: XPD0, w 2 -> 4; nmc=4 | ss_mm 1.6 27 | write_margin_mc_worst 0.181796 -> 0.392184 (+116 %) | deck identical, 5 figures equal |
| bitcell_ls/retention | bitcell_ls X3: QB-side pull-down (gate Q, QB-S), w 1 -> 2 | ff 1.8 85 | retention_min_diff 0.313842 -> 0.228664 (-27.1 %) | deck identical, 3 figures equal |
| bitcell_ls/write_alpha | bitcell_ls X0: Q-side pull-up (gate QB, VDD-Q), w 0.42 -> 0.84 | tt 1.8 27 code 0 | write_margin 0.34882 -> 0.306084 (-12.3 %) | deck identical, 9 figures equal |
| colmux2/colmux_pass | colmux2 X1: one of 5 pMOS fingers BL0-DL (gate CS), w 0.8 -> 1.6 | tt 1.8 27 | colmux_ron 2587.39 -> 2252.28 Ohm (-13.0 %) | deck identical, 5 figures equal |
| precharge_nload/precharge_level | precharge_nload X2: BL load (gate PCH, VDD-BL), w 1.2 -> 2.4 | tt 1.8 27 | precharge_err 0.007963 -> 0.035771 (+349 %) | deck identical, 5 figures equal |
| precharge_pfull/precharge_full | precharge_pfull X1: BL pMOS (gate PCHB, VDD-BL), w 1.2 -> 2.4 | tt 1.8 27 | precharge_t50mv 485.15 -> 344.40 ps (-29.0 %) | deck identical, 4 figures equal |
| row_decoder/rowdec_wl | row_decoder X349: one of 2 pMOS fingers of the WL0 driver (slice 8), w 0.9 -> 1.8 | tt 1.8 27 | wl_delay 196.83 -> 179.31 ps (-8.9 %) | deck identical, 6 figures equal |
| sense_latch/handback | sense_latch X17: DL-side isolation pMOS (gate SAE), w 1.5 -> 3 | tt 1.8 27 | sa_handback -7.4848 -> -7.9642 mV (-6.4 %) | deck identical, 4 figures equal |
| sense_latch/offset_mc | sense_latch X15: one nMOS of the cross-coupled pair, w 2 -> 4; nmc=4 | ss_mm 1.6 27 | sa_offset_worst 16.99 -> 25.20 mV (+48.3 %) | deck identical, 4 figures equal |
| sense_latch/sa_delay | sense_latch X27: output pMOS raising Q, w 1.5 -> 0.75 | tt 1.8 27 | sa_delay 279.24 -> 332.49 ps (+19.1 %) | deck identical, 3 figures equal |
| ssw_delay/ssw_timing | ssw_delay X11: slow (L 1.2) nMOS of the delay stage (gate OPEN), w 0.65 -> 1.3 | tt 1.8 27 code 0 | ssw_delay 537.48 -> 380.80 ps (-29.2 %) | deck identical, 6 figures equal |
| wdrv_alpha/write_alpha | wdrv_alpha X10: XPD0, w 2 -> 4 | tt 1.8 27 code 0 | alpha 0.260971 -> 0.375757 V (+44.0 %) | deck identical, 5 figures equal |
| wdrv_full/write_full | wdrv_full X1: WE pull-down (gate WE), w 1.4 -> 2.8 | tt 1.8 27 | write_t10 276.49 -> 233.45 ps (-15.6 %) | deck identical, 4 figures equal |

Trials that moved their figure too little to be the row (kept out of the table): the bitcell's source switch x2 on
retention_min_diff (+0.34 %), and on sa_delay a tail finger x2 (-0.18 %), either cross-coupled nMOS x2 (-0.3 %, -0.4 %), a head pMOS
finger x2 (-2.3 %).

## Known failures: none since the whole-cell SNM benches
When this check was written, cells/bitcell_ls/bench/hold_snm.spice and read_snm.spice failed it: with a pull-down
(hold) or an access device (read) of the extracted bitcell doubled, their figures stayed the same to the last digit
(0.65871, 0.184739 at tt 1.8 V 27 C), because both measured two half cells built from kit devices with the schematic
sizes. Issue 15's rewrite (docs/snm_whole_cell.md) measures the cell of the run's view through a split copy the
driver derives into the run folder (`*@split`); the check compares such a derived include by its content (the sch
decks' derived files must be identical; on the ext side the derived file must name the planted copy as its source).
Now, same planted devices, tt 1.8 V 27 C: hold_snm 0.657022 -> 0.619588 (-5.70 %), read_snm 0.218841 -> 0.103306
(-52.79 %), sch decks identical, 5 sch figures equal. VIEWCHECK_KNOWN_FAIL is empty; a bench listed there that
passes fails the check.

## The check can fail (must-fail cases in `make test`)
- `tclsh scripts/viewcheck.tcl -mustfail owncopy -schruns 0`: a copy of cells/colmux2/bench/colmux_pass.spice
  (VIEWCHECK_MUSTFAIL) whose instances use a bench-local copy of colmux2's schematic while the extracted netlist is
  still included (what the SNM benches did): the decks pass, the simulation must catch it. Result: colmux_ron 2181.28
  Ohm in both runs (the bench's own schematic copy), "did not move", caught. (It was precharge_level.spice until issue
  15 moved that bench's precharge_nload instance into the shared column_precharge.inc, where the planted bench copy
  cannot replace it.)
- A planted driver bug (test.tcl mutant v_ext_is_sch: cell_netlist returns the schematic for the ext view): caught on
  the decks, "the ext view includes cells/precharge_nload/precharge_nload.spice for precharge_nload, not an extracted
  netlist", no run.

## Cost
Measured on this machine (8 cores shared with other sessions' runs, load 3-4), 2 ngspice jobs (SWEEP_JOBS=2):
- As in `make test` (after the bench section's short form: build/results and build/sweep as it leaves them): the
  views section of scripts/test.tcl, the check and both must-fail cases, took 221 s wall, 425 s user + 13 s sys
  (7.3 CPU-minutes); 39 ngspice runs, 428 s of runs: 19 planted ext (the tile energy run 78 s), 16 planted sch, and
  the 4 normal Monte Carlo runs at nmc=4; every other normal run was reused. The two must-fail cases: 5.1 s and 0.0 s.
- Alone (no bench-section results to reuse): 70 runs, 791 s of runs, 397 s wall, 766 s user + 26 s sys.
The largest runs: energy ext (78-90 s), ssw_timing ext (24-44 s, it includes the row decoder), the twin (21-32 s),
rowdec_wl ext (21-34 s), amux_pad ext (14-24 s); most cell runs take 4-7 s, about 4 s of which is loading the
kit's models.
