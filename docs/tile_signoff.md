# Tile sign-off runs (2026-12-16)


## Fifth session: sign-off runs on the final tile (shielded PCHB riser, commit d2647f0)

These runs come from `tclsh scripts/run_benches.tcl -profile signoff` on a clean clone, six ngspice jobs on a
shared machine. They were stopped at 19:00 to leave the machine quiet for the CI timing run, so some points are
missing. Figures are from each run's ngspice.log.

Energy per write-read cycle, code 3, extracted tile, 27 C (energy_ratio is on the column supply,
energy_ratio_total includes the periphery share; the paper's one-fifth is shown for comparison only):

| corner | VDD | low-swing (fJ) | baseline (fJ) | ratio | ratio with periphery |
|---|---|---|---|---|---|
| tt | 1.6 | 93.6 | 517.7 | 0.181 | 0.321 |
| tt | 1.8 | 133.1 | 680.1 | 0.196 | 0.317 |
| ss | 1.6 | 90.1 | 489.7 | 0.184 | 0.333 |
| ss | 1.8 | - | - | stalled: no result after 23.5 min, stopped | - |
| ff | 1.6 | 97.0 | 524.9 | 0.185 | 0.313 |
| ff | 1.8 | 138.2 | 701.4 | 0.197 | 0.308 |
| sf | 1.6 | 90.4 | 485.0 | 0.186 | 0.333 |
| sf | 1.8 | 127.8 | 636.0 | 0.201 | 0.330 |
| fs | 1.6 | 95.3 | 536.6 | 0.178 | 0.310 |
| fs | 1.8 | 136.9 | 720.9 | 0.190 | 0.305 |

Limit 0.5 (column supply) and 0.7 (with periphery); the worst measured value is 0.201 / 0.333. The paper's figure
is 0.2.

Full 40-cycle pattern on the extracted tile: 0 errors at tt 1.8 V 27 C for codes 0, 1 and 2, and at ss 1.6 V 85 C
for codes 0 and 2. Code 3 at tt, codes 1 and 3 at ss 85 C, and every ff 1.8 V 85 C run had not finished when the
runs were stopped. The helper's runs on this layout add ss 1.6 V -40 C: 0 errors at every code, both views
(section below).

Cycle bench, ss 1.6 V -40 C, extracted: no result after 20 min (stopped). The CI point, ss 1.6 V 85 C, gives
6.04 ns write and 3.14 ns read at both views (CI run of d2647f0).

CI run of d2647f0, the tile benches' short forms (stopped once every tile run had finished; final tile):
- pattern: 0 errors, 16 cycles, code 0, at tt 1.8 V 27 C (ext), ss 1.6 V 85 C (sch, ext) and ff 1.8 V 85 C (sch, ext).
- energy ratio: tt 0.196 ext / 0.186 sch, ss 1.6 V 0.184 / 0.162, ff 1.8 V 0.197 / 0.195.
- cycle: write 6.04 ns, read 3.14 ns at ss 1.6 V 85 C, sch and ext.
- calibration error, code 0: tt 1.8 V 1.0 mV ext / 6.1 mV sch; ss 1.6 V 0.4 / 3.9 mV; ff 1.8 V 1.8 / 5.0 mV.

## Issue 5: the Q7 write at ss 1.6 V -40 C (extracted), a VSS shield in the baseline gap

The fourth session's one extracted code-0 error (read 13, row 15, half 1, Q7 read 1 where 0 was written) was a
write that did not flip the cell, and it was specific to column 15. Probes of the extracted run (first 29 ops,
build/bench_dev/pp/, same bench with more saved nodes), cell differential Q-QB in the written sense at word-line
fall, code 0:

| write (op) | column 15 | column 13 (same word) |
|---|---|---|
| op 19, row 15 half 1, Q7 0->1 | +20 mV | +85 mV |
| op 21, row 15 half 1, Q7 1->0 (read 13 reads it) | -56 mV (failed) | +63 mV |
| schematic, both | +282 mV | +282 mV |

Cause: the sense latches' PCHB riser (met2 at XE+0.5, added in the fourth session) ran 0.67 um from BLB15 over
the mux, write-driver and precharge rows and coupled 1.55 fF into it. PCHB rises at every precharge end, when
the bitlines are released: BLB15 stepped up ~+50 mV against BL15 (BLB15 0.815 V vs BL15 0.763 V just after PCH falls; column 13:
0.760 V vs 0.759 V). That left op 19's write at +20 mV, op 20's read of that word developed only +3 mV on DL7-DLB7 at
SAE (the other reads of that run: 82-158 mV) and left DL7/DLB7 at 0.85 V (DL6 0.81 V), and the rewrite op 21 then failed.
Moving that one coupling capacitor to VSS in a copy of the extracted netlist was enough: read 13 passed (first 29 ops), column
15 at +81 / +69 mV. The baseline column's full-swing BL also coupled 0.87 fF into BLB15 across the array gap
(in this march its swings always aided column 15, since column 15 always writes the opposite bit).

Fix (tile/tile.tcl): the riser moved to XE+0.85 behind a VSS met2 shield at XE+0.30 (sense-latch to precharge
row, vias on the mux and write-driver rows' VSS rails). Extracted: BLB15-PCHB 1.55 -> 0.14 fF. No leaf and no
schematic changed. Tile DRC 0 (drc(full)), LVS unique match, KLayout sky130A_mr (feol, beol) 0, size 32 DRC 0.

A second VSS shield through the array gap (XE+WT+0.6, on the even VSS rails) cut the baseline BL coupling from
0.87 to 0.27 fF and was DRC-clean, but it was dropped: with it the extracted tt 1.8 V 27 C short form stalled at
11.60 ns (the PCH edge of the second write) for 14+ min with the bench's tolerances (also with cshunt 1 fF; with
reltol 1e-3 it passed that edge; stopped at 102 ns), where the one-shield netlist runs in 2.7 min. With the march's data the
baseline's swings only ever aid column 15; the coupling is still there for other data.

Two-shield layout (not kept), for the record: pattern ss 1.6 V -40 C all 40 cycles 0 errors at codes 0-3 extracted
(7.5-8.0 min per run); probe of the first 29 ops at code 0: column 15 +62 / +72 mV in ops 19 / 21, read 9
DL7-DLB7 +134 mV; ff 1.8 V 85 C code 3 extracted, all 40 cycles: 0 errors in 7.0 min (the run that never
finished before); short forms ss 1.6 V 85 C and ff 1.8 V 85 C extracted 0 errors.

Final layout (one shield), pattern results (build/results/):
```
pattern_errors ss 1.6 -40 ext 0 0      all 40 cycles (8.6 min, two runs at a time on 3 cores)
pattern_errors ss 1.6 -40 ext 1 0      all 40 cycles (8.7 min)
pattern_errors ss 1.6 -40 ext 2 0      all 40 cycles (7.8 min)
pattern_errors ss 1.6 -40 ext 3 0      all 40 cycles (7.8 min)
pattern_errors tt 1.8 27 ext 0 0       16 cycles (3.3 min)
pattern_errors ss 1.6 85 ext 0 0       16 cycles (3.5 min)
pattern_errors ff 1.8 85 ext 0 0       16 cycles (3.0 min)
```
ff 1.8 V 85 C code 3, extracted, all 40 cycles, on this netlist: stopped after 15 min of CPU without a result
(the same run on the two-shield netlist gave 0 errors in 7.0 min; run time on these netlists swings with small
changes, as noted in the third and fourth sessions).
The schematic is the same netlist for both layouts; its runs (all 40 cycles, ss 1.6 V -40 C, 4.1-5.4 min each;
short forms at tt 1.8 V 27 C, ss 1.6 V 85 C, ff 1.8 V 85 C) gave 0 errors.

Margins left as they are (not errors, reported for the next session): at ss 1.6 V -40 C on the extracted tile
every code-0 write ends with only ~50-90 mV across the cell at word-line fall (schematic: ~280 mV). The
extracted word line rises 2.45 ns after WEN (schematic 1.65 ns) and falls 0.92 ns after WEN (0.64 ns), a
2.07 ns pulse above 0.8 V instead of 2.59 ns; delay code 2 instead of 3 added ~10 mV. The word line is still at 0.3 V when
the next precharge starts (tpcw 1.0 ns was set from ~0.65 ns at 85 C).

## Fourth session: the tile with data-line equalizers, lvt keepers and the re-split write sink

Tile of commit 73efe18: 109.36 x 100.00 um (bbox -17.22..92.14 x -42.36..57.64 um), DRC 0 (Magic full), LVS match,
32 x 32 builds and is DRC-clean. Runs below on that tile (build/signoff_runs/*.txt, `figure corner VDD temp view
code value`), all tile benches with cshunt 0.3 fF.

Pattern, 16 cycles (CI short length), extracted, ss 1.6 V -40 C - the corner that failed in the third session:
0 errors at codes 0, 1, 2, 3 (before: code 0 14 errors; with the data-line equalizer alone 7; plus lvt keepers
3; plus the re-split sink 0).

Pattern, all 40 cycles, ss 1.6 V -40 C:
```
pattern_errors ss 1.6 -40 ext 0 1
pattern_errors ss 1.6 -40 ext 1 0
pattern_errors ss 1.6 -40 ext 2 0
pattern_errors ss 1.6 -40 sch 0 0
pattern_errors ss 1.6 -40 sch 1 0
pattern_errors ss 1.6 -40 sch 2 0
pattern_errors ss 1.6 -40 sch 3 0
pattern_errors ss 1.6 -40 ext 3 (stalled, killed after 29 min)
```
The extracted code-0 error is one bit (read 13, row 15, mux half 1, Q7: the last column, next to the baseline
gap) read back as 1 where 0 was written (not probed further). Code 0 at ss 1.6 V -40 C on the extracted tile is therefore still
marginal over the full march; codes 1 and 2 pass; the extracted code-3 run stalled (killed after 29 min; its
16-cycle run passed). Per the spec plan the extracted view is signed off at 85 C (xtemp); see below.

Cycle time, code 3, extracted, ss 1.6 V 85 C (cycle bench, bisection): write 6.04 ns, read 3.14 ns, with 0.3 fF
and with 1 fF node shunt alike; ss 1.6 V -40 C extracted with the data-line equalizer only: trials at 8.4/5.5 ns
and 7.05/4.15 ns pass (the third session's tile passed none).

## Third session

Closing runs of the tile benches outside CI, on the tile of commit 79b0ad9's layout (the pattern runs at tt and
ss 1.6 V 85 C used the extracted netlist before the capacitor ordering fix; same circuit, different element order).
Lines below are the results files the sweeps wrote (build/signoff_runs/*.txt), one line per run:
`figure corner VDD temp view code value`.

## Pattern test, all 40 cycles (20 writes, 20 reads, March C- with checkerboard on the four corner words)

```
pattern_errors ff 1.8 85 ext 0 0
pattern_errors ff 1.8 85 ext 1 0
pattern_errors ff 1.8 85 ext 2 0
pattern_errors ff 1.8 85 sch 0 0
pattern_errors ff 1.8 85 sch 1 0
pattern_errors ff 1.8 85 sch 2 0
pattern_errors ff 1.8 85 sch 3 0
pattern_errors ss 1.6 85 ext 0 0
pattern_errors ss 1.6 85 ext 1 0
pattern_errors ss 1.6 85 ext 2 0
pattern_errors ss 1.6 85 ext 3 0
pattern_errors ss 1.6 85 sch 0 0
pattern_errors ss 1.6 85 sch 1 0
pattern_errors ss 1.6 85 sch 2 0
pattern_errors ss 1.6 85 sch 3 0
pattern_errors tt 1.8 27 ext 0 0
pattern_errors tt 1.8 27 ext 1 0
pattern_errors tt 1.8 27 ext 2 0
pattern_errors tt 1.8 27 ext 3 0
pattern_errors tt 1.8 27 sch 0 0
pattern_errors tt 1.8 27 sch 1 0
pattern_errors tt 1.8 27 sch 2 0
pattern_errors tt 1.8 27 sch 3 0
```
Not finished: ff 1.8 V 85 C extracted at code 3 (a first run was stopped after 45 min without a result, a second,
on the fixed-order netlist, after 48 min); its 16-cycle CI form at code 0 passes. Why this one run is slow is open.

## Cycle time (code 3, bisection of the precharge phase 0.3-3.0 ns, 3 steps)

```
read_cycle ss 1.6 -40 ext 3 1E-06
read_cycle ss 1.6 -40 sch 3 3.1375E-09
read_cycle ss 1.6 85 ext 3 3.1375E-09
read_cycle ss 1.6 85 sch 3 3.1375E-09
write_cycle ss 1.6 -40 ext 3 1E-06
write_cycle ss 1.6 -40 sch 3 6.0375E-09
write_cycle ss 1.6 85 ext 3 6.0375E-09
write_cycle ss 1.6 85 sch 3 6.0375E-09
```
1E-06 marks "no trial passed". At ss 1.6 V -40 C the extracted tile fails the verify reads (V) of the writes that
follow a read of the same word even at the relaxed bound (8.4 ns write cycle, 3.0 ns precharge): 8 errors in every
trial, while the reads themselves (R) are right. The 16-cycle pattern at ss 1.6 V -40 C, extracted, shows the same
at code 0 (14 errors, all in the rewrites of row 0 after its reads) and passes at code 3; the schematic passes
both. A longer precharge does not help: with a 10.4 ns write cycle (5.0 ns precharge) the 16-cycle run at code 0
gives the same 14 errors, so it is not the recovery of the bitline level. A probe of that run (cell row 0,
column 0, the inverting write after its read; build/bench_dev/pp40.spice) shows: the read is full swing (BL0 from
0.74 V to 0 V while the word line is up); in the write the driver lowers BLB0 from 0.79 V to 0.60 V (alpha
0.19 V), then BLB0 creeps back up to 0.70 V over the next 5 ns, before and during the word line; Q rises with BL0
to 0.68 V, QB (held by its pull-up) falls only to ~0.8 V by the time the word line falls, so QB > Q and the
closing switch regenerates the old data. The creep of the floating written line (~0.1 V in 5 ns) is what fails;
its source is not yet identified (candidates: charge exchange with the selected data line and latch inputs
through the column mux, the cell's pull-up current through the access device into the floating line). The cycle
rows hold at the CI corner (ss 1.6 V 85 C) and fail at ss 1.6 V -40 C on the extracted tile.

## Energy per write-read cycle (code 3; schematic at tt 1.8 V, extracted at tt 1.8 V, ss 1.6 V, ff 1.8 V, 27 C)

energy_ls / energy_base in J per column write + read; ratios against the baseline column (the paper's one-fifth, 0.2, is a comparison only).
The schematic lines come from the bench before its window was cut to one repetition (two then); the CI datasheet
(docs/datasheet.md) has both views at the three corners from one bench version.

```
energy_base ff 1.8 27 ext 3 6.71861E-13
energy_base ss 1.6 27 ext 3 4.81713E-13
energy_base tt 1.8 27 ext 3 6.53628E-13
energy_base tt 1.8 27 sch 3 3.50392E-13
energy_errors ff 1.8 27 ext 3 0
energy_errors ss 1.6 27 ext 3 0
energy_errors tt 1.8 27 ext 3 0
energy_errors tt 1.8 27 sch 3 0
energy_ls ff 1.8 27 ext 3 1.41791E-13
energy_ls ss 1.6 27 ext 3 9.27008E-14
energy_ls tt 1.8 27 ext 3 1.35904E-13
energy_ls tt 1.8 27 sch 3 7.03765E-14
energy_ratio ff 1.8 27 ext 3 0.211041
energy_ratio ss 1.6 27 ext 3 0.19244
energy_ratio tt 1.8 27 ext 3 0.207923
energy_ratio tt 1.8 27 sch 3 0.20085
energy_ratio_total ff 1.8 27 ext 3 0.355726
energy_ratio_total ss 1.6 27 ext 3 0.381582
energy_ratio_total tt 1.8 27 ext 3 0.366489
energy_ratio_total tt 1.8 27 sch 3 0.363238
```
