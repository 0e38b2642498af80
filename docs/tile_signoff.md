# Tile sign-off runs (2026-12-16)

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
