# Closing note (session of 2026-12-16)

Landed on main: skeleton and drivers (issue 2), the 7T bitcell (issue 3), every periphery leaf (issue 4), the
16x16 tile layout with its baseline column signed off in DRC/LVS/PEX (part of issue 5), planted faults and the
KLayout deck (part of issue 6). Not landed: tile pattern/cycle/energy sign-off (bench/wip), calibration (issue 7).

## Issue 2 (milestone 1) - resolved
- make / make test / make help, .ci/run -> make test; make setup installs gnuplot-nox.
- Device data (cells/devices, 18 ngspice runs, ~100 s CPU): e.g. VTH n0.42 tt 0.700 V (0.869 V at Vsb 1.2 V),
  sigma VTH n0.42 58 mV, n1.0 26 mV, p0.42 23 mV; nMOS-load precharge 1.004/1.052/1.083 V at 2/5/10 ns (tt 1.8 V).
- Hand analysis (spec/hand_analysis.md) gives every row a number and verdict. Revised: only the energy row's scope:
  held at <= 0.5 on the column supply (brief figure kept), plus a derived whole-column row <= 0.7 (a 16-cell
  bitline, ~13-20 fF, is no larger than the periphery gate load both columns pay). Precharge row: read time fixed
  at 3.0 ns after PCH rises. Switch routed per ROW (energy: a per-column SW line costs 50-65 fJ per write,
  more than the 42 fJ full-swing bitline), docs/decision_switch_routing.md.
- Spec check: one row per brief row plus derived rows; missing point = FAIL; proven on tests/cases (1 pass, 6 fail sets).

## Issue 3 (bitcell) - resolved
- Sizes PU 0.42/0.5, PD 1.0/0.15, AX 1.0/0.15, SW 1.2/0.15. Layout 2.88 x 3.10 um = 8.928 um2 (limit 9).
- DRC bitcell_ls_2x2 0 errors (drc(full)); LVS of cell and 2x2 match, no property errors.
- Read SNM worst 0.088 V (sf 1.8 V 85 C, sch; limit 70 mV), hold SNM worst 0.529 V. Retention: no flip in 200 ns
  at 85 C (ratio 50).
- Write through the real column (precharge_nload + wdrv_alpha): the unwritten bitline must be held during the
  write (keeper stacks in wdrv_alpha) and the WL pulse is 3.0 ns; smallest writing alpha with an ideal drive
  44-50 mV; short-form write_ok = 1 at all codes and points, both views; alpha = 0 half-select never flips.
- 40-run MC at code 0, 1.6 V: ss_mm 40/40 (sch, ext), fs_mm 40/40 (sch, ext); worst margin +12 mV (fs_mm sch).
  With a 2.5 ns WL it was 39/40 and 38/40 at fs_mm: the write window at fs is the tightest margin of the tile.
- Faults caught: ssw_gate_vdd (LVS + write row at ext), poly_space_cut (poly.2), pu_missized (property error +
  read SNM row).

## Issue 4 (periphery) - resolved
- precharge_nload 2.88 x 4.32; precharge error worst 39.6 mV sch / 28.3 mV ext (ss 1.6 V -40 C, limit 50).
- wdrv_alpha 2.88 x 13.40 (charge-sharing bank XPD0..2 W 1.75, keepers W 2.0): alpha code 0 worst 0.160 V ext
  (ss 1.6 V -40 C); code 3 up to 0.44 V at 1.8 V (alpha tracks Vpre; above the brief's 0.30 V window).
  Min-width pull-down fault: alpha 0.047-0.063 V, caught by the alpha row.
- ssw_delay: 4 codes, 0.49/0.65/0.86/1.06 ns at tt 1.8 V extracted (0.27-0.78 ns schematic), code 3 1.39 ns at ss
  1.6 V; ordering margins worst 0.339 ns open / 0.717 ns close extracted (0.138 / 0.525 ns schematic).
- row_decoder: WLEN->WL 0.279 ns, address->WL 1.11 ns at ss 1.6 V extracted.
- row_decoder 4-to-16 with per-row WL and SW. colmux2 (TG), amux_pad (TG, kit pad netlist as load, settle
  0.7-4.8 us), sense_latch redesigned for 0.65-1.2 V common mode (low-VT latch devices; delay 0.43 ns worst ext;
  worst offset 30 mV, margin 30 mV against 60 mV).
- Noticed, left: the sense latch kicks charge back onto DL at SAE fall (reinforcing direction); FIXED_BBOX of
  precharge_nload and wdrv_full is stored doubled (area reports 4x for those, not for the bitcell).

## Issue 5 (tile) - not resolved
- Done: tile/tile.tcl builds 16x16 + baseline (about 92 x 91 um, 3040 transistors), DRC 0 (Magic full, KLayout
  sky130A_mr feol+beol), LVS match (343 instances), R+C PEX; 32x32 builds and is DRC-clean.
- Missing: the timer has no read path for the word line (WLEN only with WEN, which also opens the switch); the
  pattern/cycle/energy benches (bench/wip) force timer nodes for reads, so they are not sign-off. Energy before
  the write fixes: ratio 0.28-0.33 (column supply), 0.59-0.64 whole column. Next step: RD input in ssw_delay.

## Issue 6 - not resolved: planted faults in make test (min-width pull-downs, poly spacing in two cells, SW gate
to VDD, access mis-sized) are all caught; missing the tile bitline-open fault (needs the pattern test) and a
2-core CI timing (only 8-core measured, docs/ci_time.md).
## Issue 7 - not resolved: measurement plan and calibration bench in progress, not landed.

## Second session (same day)
- ssw_delay: RD read strobe (WLEN = WEN*DLY + RD; OPEN never rises on RD), close-order guard from the write
  request WWB with a short-pfet / long-nfet (L 3.0) inverter. 43.12 x 3.09 um, DRC 0, LVS match. Short form,
  extracted: delay code 0/3 537/1125 ps tt 1.8 V, 754/1477 ps ss 1.6 V; close margin 0.38-0.66 ns (0.29 ns sch ff),
  open margin 0.41-1.42 ns; during RD the switch line stays >= 0.993 VDD.
- Tile with pin RD: DRC 0 (Magic full, KLayout), LVS match; extracted view now flat coupling-C (extresist on the
  tile joined VDDA to VSS; hierarchical C-only output dropped the decoder's WLEN/OPEN/VDD/VSS ports).
- Tile benches (bench/wip): schematic pattern 0 errors over 40 cycles at tt, ss 1.6 V 85 C, ff 1.8 V 85 C
  (code 0); extracted 16-cycle pattern 0 errors at tt and ff 1.8 V 85 C; extracted ss 1.6 V 85 C fails (reads
  leave a bitline / data-line imbalance that the nMOS equalizer cannot remove; see bench/wip/README.md).
  Cycle (sch, ss 1.6 V 85 C, code 3): write 5.64 ns, read 2.74 ns. Energy (tt 1.8 V, code 3): ratio 0.169 sch.
- Calibration bench (helper): schematic worst error 9.4 mV (ff 1.8 V code 3), extracted not run.
- CI on 2 cores: 29 min 12 s, 87 passed; bitline-open fault caught by LVS.

## Third session (same day)
- precharge_nload: CMOS bitline equalizer. The nMOS equalizer (gate PCH) has about one threshold of gate drive
  once both lines are near VDD-VTH; a read's imbalance survived the precharge on the extracted tile at ss 1.6 V.
  Added a low-VT pMOS half (W 2, L 0.35, gate PCHB, own n-well tied to the load supply): a standard pMOS left
  100 mV of a 300 mV imbalance after 3 ns at ss -40 C (worse than none, 69 mV), the lvt device < 0.1 mV. Cell
  2.88 x 7.92 um (was 4.32 high); DRC 0, LVS match; tile routes PCHB to every column (joined to the baseline's
  PCHB in the gap). Tile 109.36 x 98.00 um, 3243 transistors.
- wdrv_alpha: the extracted column loads the written line with ~32 fF (not 18 fF): code 0 gave ~0.13 V at ss
  1.6 V 85 C on the tile and writes of one polarity failed. Sink MOS area for code 0 doubled (W 2.0, L 0.45/
  0.20/0.47); the benches load the line with 32 fF; alpha code 0 >= 0.166 V (ss -40 C ext), code 3 <= 0.377 V
  (ff 1.8 V 85 C ext). DRC 0, LVS match; the poly-spacing fault recipe moved with the gate.
- precharge_level bench: both lines now start below VDD-VTH at every corner (BLB at 0.9 V lay above the
  0.77 V level at ss -40 C; with the CMOS equalizer the error read 80.5 mV, now 24.8 mV, limit 50 mV).
- Tile benches moved to bench/ and into CI: read strobe tdev 1.2 ns (the extracted word line takes ~0.8 ns to rise
  at ss 1.6 V 85 C), precharge 1.0 ns after WEN falls (it started under the falling word line), Gear
  integration. Pattern: 0 errors, all 40 cycles, every code, tt 1.8 V 27 C and ss 1.6 V 85 C at both views,
  ff 1.8 V 85 C schematic all codes and extracted codes 0-2 (code 3 extracted did not finish). Cycle (code 3):
  write 6.04 ns, read 3.14 ns at ss 1.6 V 85 C both views; at ss 1.6 V -40 C the extracted tile fails rewrites
  after a read (docs/tile_signoff.md). Energy ratio (code 3): 0.19-0.21 column supply, 0.36-0.38 with periphery.
- Extraction: the flat C-only netlist is now written in a fixed order (Magic's hash order made the same bench run
  3 to 30+ minutes); switch-timer and row-decoder benches step at 10 ps (4-5x faster, figures within 0.4 ps).
- Calibration bench on the extracted tile: one 140 ns transient did not finish in 60 min (trapezoidal) nor in
  60 min (Gear); it stays in bench/wip.

## Fourth session (same day)
- The ss 1.6 V -40 C extracted failure (rewrite after a read) had two causes, found by adding devices to a copy of
  the extracted tile netlist before drawing anything:
  1. Data lines left high after a read: the isolated latch hands its VDD node back to DL when SAE falls; at
     -40 C neither half of the mux conducts at DL ~0.9 V and the nMOS loads only pull up, so DL stayed ~0.15 V
     above its bitline and leaked into the next lowered bitline (BLB 0.60 -> 0.70 V before the word line).
     sense_latch gets a data-line equalizer (lvt pMOS W 1 L 0.35 between DL and DLB, gate PCHB; new row above the
     VDD rail, cell 5.76 x 12.40 um, pin PCHB); the tile runs the latches' PCHB rail up the baseline gap to the
     precharge row's. Pattern code 0 errors 14 -> 7; the cycle bench passes at -40 C again.
  2. Too little write differential left at -40 C: the cell's low node and common source fill from the unwritten
     bitline when the word line rises; the two-high standard-VT keeper stops near VDD - VTn(body), under the
     0.79 V line, so that line sagged 0.1 V. Keepers now lvt (errors 7 -> 3), and the write driver's sink is
     re-split (L 0.45/0.20/0.47 -> 0.60/0.17/0.35: same total, code 3 unchanged, code 0 larger): 0 errors at every
     code, 16 cycles, extracted, ss 1.6 V -40 C.
- Simulator: `cshunt=3e-16` in every tile bench (0.3 fF per node). Several extracted runs pinned the time step at
  ~1e-16 s on a switch-opening edge (pattern ss -40 C code 0; ff 1.8 V 85 C code 3, which never finished; cycle
  ss 1.6 V 85 C in trial 1 or 2); with it they finish in 4-6 min; cycle times unchanged (6.04 / 3.14 ns).
- Calibration bench (still bench/wip): five 20-30 ns transients instead of one resumed 140 ns run (which stalled
  on the extracted tile), the tile benches' tolerances (the old reltol 1e-3 / abstol 1e-12 were the reason for
  >60 min; now ~3 min per extracted run), and PAD_BLB forced at BLB's own level (forced at the written level it
  dragged BLB 0.3 V down in each W window and the BL-BLB coupling of the extracted layout pulled the W reading
  ~10 mV low: tt 1.8 V code 3 error 24 -> 0.7 mV). Still over 10 mV at 1.6 V (ext tt 14.2 mV, sch ss 16.0 mV):
  the P window does not settle at ~0.8 V with the mux at 1.6 V (bench/wip/README.md).
- Clear errors for a bench path or a fault recipe that does not exist (run_benches.tcl, faults.tcl).

## Fifth session (same day)
- CI was red on main: a clean-clone `make test` (2 cores) gave 94 passed, 1 failed. The ssw_gate_vdd fault was
  MISSED: the write row still passed at the short form's points once the switch gate was tied to VDD. A sweep of the
  faulty extracted cell at code 0 over all 30 corner/supply/temperature points showed that it still writes at 28 of
  them. Only at fs 85 C does it fail (write_margin -1.24 V at 1.6 V, -1.38 V at 1.8 V; the healthy cell writes there
  with +0.56 V and +0.88 V, every code, both views). The recipe's bench check now names those two points.
  run_benches -groups accepts any point of a bench's sign-off coverage.
  Design finding, left open: with the switch held closed, the cell can still be written by a swing of 0.17-0.3 V at
  most corners. The pull-down stack (PD and SW in series) is weak against the access device; read SNM is 88 mV at
  worst. So the switch is not what makes the low-swing write possible at most corners, as the brief assumes.
- Tile (helper, branch pat): the one-bit error of the full march at ss 1.6 V -40 C extracted code 0 was a write
  that did not flip (Q7, column 15). The sense latches' PCHB riser, added in the fourth session, ran 0.67 um from
  BLB15 and coupled 1.55 fF into it, which kicked BLB15 by +50 mV at every precharge end. The riser now sits
  behind a VSS met2 shield (0.14 fF left). Full 40-cycle march at ss 1.6 V -40 C, every code, sch and ext:
  0 errors. Tile DRC 0 (Magic full and KLayout), LVS match, 32x32 DRC 0. No leaf changed.
- Calibration (helper, branch cal): the bench left bench/wip. It uses 8 ns sampling windows, a 24.5 ns cycle,
  P opened after the bitline has settled with its data line, and a 3 ns PCH fall in the references. 48-point
  matrix (tt/ss/ff, 1.6/1.8 V, codes 0-3, sch and ext, 27 C): worst error 6.9 mV (sch tt 1.8 V code 3), 6.4 mV
  ext; at 1.6 V 4.8 mV (was 16.0). In CI: code 0 at the three short points (spec row `shortcode {0}`).
- CI time: every run of every bench now goes into one ngspice pool (tile and extracted runs first), and the fault
  recipes run side by side. Bench section on 2 cores: 154 runs, wall 1894 s against 1935 s of summed run time,
  so the two cores stayed busy the whole time. Numbers in docs/ci_time.md.
- Datasheet: the spec table now has worst-case columns for the schematic and the extracted view. New plots:
  butterfly (hold and read), write waveforms per code, low-swing against full-swing bitline, energy bars.
  Per-leaf sizes come from `make area` (`signoff.tcl size`), and the precharge tables are split per bench.
  Sweep run folders are named CELL__BENCH; the two write_alpha benches used to overwrite each other's folders.
  The doubled FIXED_BBOX of precharge_nload, precharge_pfull and wdrv_full is fixed in both the .mag files and the
  draw scripts (redrawn .mag files are identical; the tile bbox is unchanged).
