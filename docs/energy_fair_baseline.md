# Energy per write-read cycle: a fair baseline and a bounded read (issue 14, parts 1-3)

Landed on main (sixth session) with RD 0.6 ns. The RD 1.0 ns stopgap of section 3 was tried on main: the
pattern at ss 1.6 V -40 C extracted, code 0, 16 cycles, gave 0 errors, but the extracted energy run at ff 1.8 V
27 C (a CI point) stalled (no result after 12 min of CPU; the other points take 60-100 s), as it did here. The
twin (docs/energy_twin.md, regenerated with this timing from bench/timing.tcl) agrees with this bench at the CI
points: energy_ls within 2.5-5.5 %, energy_base 2.7-12.9 %, ratio 7.3-13.7 % (ext 12.7-13.7 %: the twin's
baseline reads 10-13 % below the tile's in the extracted view); the planted twin (baseline data line always
on) differs by more than 20 % at 10 of 18 comparisons.

Branch e14a, 2026-12-17. What changed, why, and the figures before and after. Method and rule texts live where
they are used: tile/README.md (the baseline mux), bench/energy.spice header and spec/hand_analysis.md section 9
(billing rule, bounded read), bench/README.md (read timing, the below-ground bitline, bench/column_caps.tcl).

## 1. The baseline column's mux

Before: `XMXX BLX BLBX BLX BLBX DLX DLBX VDD VSS VDD VSS colmux2`: both channels on BLX/BLBX, selects tied on, so
DLX, the baseline latch and the junctions of both channels hung on BLX in every operation, while a low-swing
column's data line is disconnected whenever the other half is accessed.

After: `XMXX BLX BLBX VPCX VPCX DLX DLBX CS CSB VDD VSS colmux2`: the even channel on BLX/BLBX under the tile's
CS/CSB (like every even low-swing column: connected in the half-0 operations), the odd channel on a dummy pair
held at the baseline precharge supply VPCX (the second full-swing column a baseline array would put on that
mux; tile/README.md says why not open and not BLX). Layout: CS/CSB rails bridged across the baseline gap, the
jumpers from the odd inputs to BLX removed, two met2 risers from the odd inputs to the precharge row's VPCX rail.
Tile: Magic drc(full) 0 errors, netgen LVS "Circuits match uniquely" with no property errors, PEX written.

Capacitances (bench/column_caps.tcl: AC at 1 MHz on the static tile, tt 27 C; a bitline measured with its data
line free, so a connected data line counts in its load; a data line with every bitline held), fF:

| view | state | BL0 (low-swing column 0) | BLX (baseline), at 1.0 V | BLX at 1.8 V | BLX vs BL0 |
|---|---|---|---|---|---|
| ext | half 0 (CS low: data line and latch on the bitline) | 77.4 | 71.5 | 75.2 | -7.6 % / -2.9 % |
| ext | half 1 (data line on the other column / dummy) | 40.3 | 36.8 | 37.8 | -8.9 % / -6.4 % |
| ext | data line DL0 / DLX | 35.5 | 32.3 | 34.8 | -9.0 % / -2.1 % |
| sch | half 0 | 33.3 | 32.0 | 34.0 | -4.0 % / +2.0 % |
| sch | half 1 | 10.9 | 9.6 | 9.7 | -12 % / -11 % |
| sch | data line | 19.8 | 18.9 | 20.6 | -4.8 % / +3.9 % |

BL0 is at 1.0 V (its precharge level) throughout; BLX at 1.0 V compares the same bias, at 1.8 V its own level.
The extracted figures agree within 10 %. The bitline's own difference (3-4 fF) is the periphery the brief lets
differ: wdrv_alpha puts a W 1.0 select and a W 2.0 lvt keeper junction on each bitline and precharge_nload a W 2
equalizer pMOS, where wdrv_full and precharge_pfull carry smaller devices; in the schematic view (no wiring, no
junction areas in the leaf netlists) those devices are most of the 10 fF, hence the -11 % there. The data lines
differ by 1-3 fF: DL0 has the neighbouring pair's mux and latch wiring beside it, DLX open space.
Before the change (the same script on the previous extraction, `-ext build/before/tile.pexc.spice`) BLX carried
DLX and both channels in every operation: 75.7 fF at 1.0 V (79.8 fF at 1.8 V) in half 0 and in half 1 alike,
against BL0's 77.4 / 40.3 fF.

## 2. Billing of shared control lines

One rule for both columns (bench/energy.spice header, hand analysis section 9): a line that serves one kind of
column is billed to that kind, equally per column; a line that serves both kinds (PCHB, CS, CSB, SAE) is split
by the gate load each column hangs on it, W x (L + 0.03 um) over the leaf devices whose gate is the line, a
pair's mux and latch half to each column of the pair. Shares per line (low-swing column / baseline / dummy):
PCHB 0.058 / 0.054 / 0.012, CS and CSB 0.056 / 0.056 / 0.056, SAE 0.056 / 0.056 / 0.056. The dummy half of the
baseline's mux and latch is billed to no column (energy_unbilled), so each column pays for half a mux and half a
latch. Before: the whole PCHB line (558 fJ per cycle extracted at tt) went to the baseline, CS, CSB and SAE to the
shared periphery (1/17 each).
Also fixed: in the extracted view the bench looked for OPEN and SW0 under their schematic names, so the SW-line
part (energy_swline, and with it energy_periph) took a leftover control-line charge instead of a measurement.

## 3. Bounded read

Target: |DL - DLB| at SAE >= the sense latch's 40-run worst offset (33.8 mV, ss_mm sch) + 50 mV = 84 mV at the worst
corner. The word line lags RD by 0.5 ns (ff 1.8 V) to 0.9 ns (ss 1.6 V -40 C) rising and 0.4-0.7 ns falling
(extracted); at ss -40 C the data line follows the bitline slowly through the mux. Probes (extracted energy
bench, waveforms): RD 0.6 ns / SAE at 1.2 ns gave 97-108 mV at ss 1.6 V -40 C; RD 0.5 ns / SAE 1.3 ns only
36 mV (the word line barely rose); RD 0.6 ns / SAE 1.3 ns was chosen (the data line catches up with the held
bitline in the extra 0.1 ns). The pins drive it (no change to ssw_delay); pattern, cycle and energy benches share
it (bench/gen_benches.tcl; read cycle 5.6 ns = 3.0 ns precharge + 2.6 ns).

Read of row 0, half 0 (the window's first read), energy bench, code 3. "Swing" is the larger bitline drop from its
level at RD rise:

| corner | VDD | T | view | low-swing: DL diff at SAE (mV) | swing at SAE (V) | swing at WL fall (V) | baseline: DL diff at SAE (mV) | swing at SAE (V) | swing at WL fall (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1.6 | -40 | ext | 127 | 0.208 | 0.211 | 226 | 0.222 | 0.233 |
| ss | 1.6 | 27 | ext | 162 | 0.262 | 0.269 | 283 | 0.287 | 0.302 |
| tt | 1.8 | 27 | ext | 656 | 0.681 | 0.672 | 766 | 0.893 | 0.930 |
| ff | 1.8 | 27 | ext | 760 | 0.832 | 0.828 | 913 | 1.089 | 1.148 |
| ss | 1.6 | 27 | sch | 697 | 0.738 | 0.740 | 1035 | 1.168 | 1.232 |
| tt | 1.8 | 27 | sch | 887 | 1.098 | 1.066 | 1238 | 1.904 | 1.783 |
| ff | 1.8 | 27 | sch | 853 | 1.189 | 1.148 | 1074 | 2.000 | 1.893 |

Other slow corners at 1.6 V, extracted: ss 85 C 157 / 278 mV at SAE (swing at WL fall 0.270 / 0.298 V), fs -40 C
370 / 482 mV (0.402 / 0.527 V), fs 85 C 289 / 379 mV (0.359 / 0.442 V) (low-swing / baseline): ss 1.6 V -40 C is
the worst corner, 127 mV against the 84 mV target.

Before (1.3 ns RD, SAE at 1.2 ns; extracted tt 1.8 V): the selected bitlines reached ground before the word
line fell (swing at WL fall 1.03 V low-swing, 1.86 V baseline) and went below it. The sense margin is held at the
worst corner with 43 mV to spare. The bound does not track the corner: at tt and ff, and in the schematic view
(a faster word line and no wiring), the word line stays up long enough to discharge most of the bitline. A
self-timed read word line (a replica bitline in ssw_delay's RD path) would bound the swing at every corner and
view; that is the next step.

**Regression found with the bounded read: the code-0 rewrite after a read at ss 1.6 V -40 C (extracted).** The
pattern bench (first 16 cycles) gives 6 errors at ss 1.6 V -40 C ext code 0 with RD 0.6 ns (code 3: 0; schematic
code 0: 0; the short-form points tt 27 C, ss/ff 85 C: 0 at both views). Reads 5 and 6 (row 0) return the old data:
the write of the inverse word after read 1 did not flip the cells (q rose to 0.71 V, qb fell to 0.76 V, then the
cell fell back). Cause (waveforms of build/dev probes): when SAE falls after a bounded read, the isolated latch
hands its regenerated nodes back to the data lines, B (1.6 V) to DLB at ~0.73 V and A (0 V) to DL at ~0.54 V; the
data-line pair's mean rises (DLB 1.12 V, DL 0.38 V right after), the equalizer joins them, and the nMOS loads
cannot pull a line down, so the pair ends the 3.0 ns precharge at 0.83-0.84 V, ~50 mV above its bitlines
(0.787 V), and shares that charge into the lowered bitline of the next write through the mux (the fourth
session's failure mode, which XEQD fixed for the full-swing read). With the full 1.3 ns word line the low data
line sat at ~0 V and absorbed B's charge. RD width at ss 1.6 V -40 C ext code 0: 0.6 ns 6 errors, 0.8 ns 2,
1.0 ns 0, 1.3 ns (before) 0; cshunt 0.5 / 0.7 / 1 fF at 0.6 ns: 3 / 6 / 6. Listed in spec/unmet.tcl (row supply).
Next step (a sense-latch change): reconnect the latch to the data lines only after its nodes are reset to a common
level below the precharge (e.g. equalize A and B and discharge the head node before the transmission gates
reopen), or give the data lines a pull to their bitline's level; the stopgap is RD 1.0 ns, which gives up most
of the bound at the fast corners.

What the stopgap would cost (energy bench, RD 1.0 ns, SAE 1.3 ns, code 3, 27 C unless noted; low-swing column):
ss 1.6 V -40 C ext ratio 0.233 / total 0.604, DL at SAE 207 mV, swing at WL fall 0.68 V (baseline 1.15 V); ss 1.6 V
ext 0.239 / 0.610 (0.68 / 1.09 V); tt 1.8 V ext 0.265 / 0.622 (1.00 / 1.69 V); ss 1.6 V sch 0.234 / 0.674; tt 1.8 V
sch 0.278 / 0.693. The whole-column ratio falls with the longer word line because the baseline's read (its
bitline at VDD) grows more than the low-swing column's.

Below ground (issue 14 (c)): three edges, bench/README.md. The word line's fall (-20 to -40 mV: the access
transistor's channel charge and overlap), SAE's fall (the latch's tail switches kick the tail node to -0.19 V; the
low latch node is joined to it by the on latch nMOS and, as the transmission gates reopen, to DL and BL), and the
latch's high node handed back to DLB falling 0.6 V and pulling the low node down through the latch nMOS's gate
(-0.196 V on BL0, -0.17 V on BLX, schematic tt, just before PCH rises). The same hand-back of the regenerated
latch nodes still adds ~0.1 V of bitline drop after SAE falls in a bounded read.

## 4. Energy per write-read cycle, code 3, 27 C (fJ per column)

Before (CI short run of d2647f0, docs/datasheet.md; the extracted breakdown had the SW-line fault of section 2):

| corner | VDD | view | low-swing | baseline | ratio | ratio with periphery |
|---|---|---|---|---|---|---|
| tt | 1.8 | sch | 68.3 | 368.2 | 0.186 | 0.332 |
| tt | 1.8 | ext | 133.1 | 680.1 | 0.196 | 0.317 |
| ss | 1.6 | sch | 39.5 | 243.6 | 0.162 | 0.366 |
| ss | 1.6 | ext | 90.1 | 489.7 | 0.184 | 0.333 |
| ff | 1.8 | sch | 79.1 | 405.4 | 0.195 | 0.318 |
| ff | 1.8 | ext | 138.2 | 701.4 | 0.197 | 0.308 |

After (branch e14a, short form; column supply, control lines, SW line, periphery share, totals, unbilled dummy):

| corner | VDD | view | low-swing column supply | baseline column supply | ratio | ls ctrl | base ctrl | SW line | periph share | ls total | base total | ratio total | unbilled |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | sch | 72.4 | 261.1 | 0.277 | 117.3 | 87.6 | 15.2 | 121.0 | 325.9 | 469.7 | 0.694 | 53.4 |
| tt | 1.8 | ext | 114.6 | 447.4 | 0.256 | 165.6 | 114.4 | 16.9 | 185.6 | 482.6 | 747.3 | 0.646 | 70.3 |
| ss | 1.6 | sch | 42.7 | 172.0 | 0.248 | 79.0 | 58.3 | 7.9 | 94.4 | 224.1 | 324.7 | 0.690 | 35.2 |
| ss | 1.6 | ext | 49.0 | 296.9 | 0.165 | 114.9 | 76.1 | 9.0 | 145.0 | 317.9 | 518.0 | 0.614 | 47.6 |
| ff | 1.8 | sch | 81.6 | 286.1 | 0.285 | 126.6 | 95.9 | 16.1 | 129.7 | 354.0 | 511.7 | 0.692 | 58.1 |
| ff | 1.8 | ext | 127.8 | 481.0 | 0.266 | 174.6 | 123.5 | 19.0 | 188.2 | 509.6 | 792.7 | 0.643 | 74.1 |

Step by step at tt 1.8 V schematic (cshunt 0.3 fF): before 0.186 / 0.332; fair mux and billing, old read timing
0.278 / 0.704; bounded read 0.277 / 0.701 (the schematic read still swings fully). The column-supply ratio rose
because the baseline lost the data-line and latch load it carried in half-1 operations; the whole-column ratio
rose because the PCHB line, which serves mostly the low-swing columns, is now billed by gate load.

Sign-off coverage of the energy rows (every corner, 1.6 and 1.8 V, both views, 27 C, code 3; run_benches -profile
signoff, 20 runs in 544 s on 3 jobs):

| corner | VDD | view | low-swing (fJ) | baseline (fJ) | ratio | ratio total | read DL diff at SAE ls / base (mV) | swing at WL fall ls / base (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.6 | sch | 48.7 | 181.8 | 0.268 | 0.703 | 757 / 1088 | 0.84 / 1.36 |
| tt | 1.6 | ext | 67.1 | 319.4 | 0.210 | 0.631 | 374 / 473 | 0.41 / 0.51 |
| tt | 1.8 | sch | 72.4 | 261.1 | 0.277 | 0.694 | 887 / 1238 | 1.07 / 1.78 |
| tt | 1.8 | ext | 114.6 | 447.4 | 0.256 | 0.646 | 656 / 766 | 0.67 / 0.93 |
| ss | 1.6 | sch | 42.7 | 172.0 | 0.248 | 0.690 | 697 / 1035 | 0.74 / 1.23 |
| ss | 1.6 | ext | 49.0 | 296.9 | 0.165 | 0.614 | 162 / 283 | 0.27 / 0.30 |
| ss | 1.8 | sch | 64.7 | 239.8 | 0.270 | 0.691 | 887 / 1284 | 0.97 / 1.60 |
| ss | 1.8 | ext | stalled (stopped at 6.5 min; issue 19, listed unmet) | | | | | |
| ff | 1.6 | sch | 55.7 | 201.7 | 0.276 | 0.699 | 771 / 1091 | 0.93 / 1.52 |
| ff | 1.6 | ext | 79.9 | 339.4 | 0.235 | 0.644 | 526 / 614 | 0.53 / 0.72 |
| ff | 1.8 | sch | 81.6 | 286.1 | 0.285 | 0.692 | 853 / 1074 | 1.15 / 1.89 |
| ff | 1.8 | ext | 127.8 | 481.0 | 0.266 | 0.643 | 760 / 913 | 0.83 / 1.15 |
| sf | 1.6 | sch | 46.4 | 174.9 | 0.265 | 0.703 | 810 / 1209 | 0.87 / 1.45 |
| sf | 1.6 | ext | 64.0 | 295.0 | 0.217 | 0.648 | 372 / 463 | 0.41 / 0.49 |
| sf | 1.8 | sch | 69.3 | 242.0 | 0.286 | 0.707 | 954 / 1328 | 1.12 / 1.82 |
| sf | 1.8 | ext | 111.8 | 424.2 | 0.264 | 0.656 | 686 / 788 | 0.71 / 0.96 |
| fs | 1.6 | sch | 51.0 | 196.2 | 0.260 | 0.689 | 703 / 972 | 0.79 / 1.30 |
| fs | 1.6 | ext | 67.0 | 336.9 | 0.199 | 0.618 | 328 / 428 | 0.38 / 0.47 |
| fs | 1.8 | sch | 75.8 | 277.5 | 0.273 | 0.682 | 820 / 1148 | 1.01 / 1.70 |
| fs | 1.8 | ext | 114.3 | 472.8 | 0.242 | 0.629 | 592 / 705 | 0.61 / 0.84 |

energy_ratio_total exceeds 0.7 at three schematic sign-off points (tt 1.6 V 0.7035, sf 1.6 V 0.7034, sf 1.8 V
0.7066): listed in spec/unmet.tcl with the next step (a self-timed read word line). No limit was changed.

Margins: energy_ratio (limit 0.5) is held everywhere (worst 0.286, sf 1.8 V sch); energy_ratio_total (limit 0.7)
is held at every short-form point, by 0.006-0.010 in the schematic view, and fails at the three sign-off points
above. The tile benches' cshunt (1 fF per node, a simulator aid) is charged
like any node capacitance: going from 0.3 to 1 fF moved the tt schematic figures from 0.2777 / 0.6989 to
0.2773 / 0.6939.

Not billed by this rule (open): the wdrv_alpha keepers draw the unwritten bitline's charge from VDD, a low-swing-
only cost that lands in the periphery share (1/17 per column); separating it needs its own supply pin.

## Run times (this machine, shared, 4 ngspice jobs)
Energy bench: 40-65 s schematic, 60-100 s extracted; pattern short form 75-125 s schematic, 120-180 s extracted;
cycle ss 1.6 V 85 C 110 s schematic, 260-310 s extracted. Stalled (stopped, no result): energy ss 1.8 V ext
(6.5 min; listed unmet since the fifth session), cycle ss 1.6 V -40 C ext (17 min; listed unmet), energy ff 1.8 V
ext with the RD 1.0 ns stopgap (4 min). The 14 short-form tile runs: 447 s
on 4 jobs. bench/column_caps.tcl: ~4 min per view and bias extracted.

## 5. Codes 0 and 3, and the whole tile per bit (sixth session, main at 67cc23e)

Energy bench at the CI points, 27 C; code 3 from the short-form runs above, code 0 from
`tclsh scripts/sweep.tcl -bench bench/energy.spice -codes 0` at the same points (6 runs, 58-90 s each). The whole
tile per write-read cycle is derived from the bench's own figures: 16 x energy_ls_total + energy_base_total +
energy_unbilled (every supply and control line of the tile: 16 low-swing columns with their shares of the control
lines and periphery, the baseline column, the baseline mux's dummy half). One write-read cycle writes one 8-bit word
and reads one 8-bit word; the last column divides by those 8 bits. The paper's one-fifth is a comparison only.

| corner | VDD | view | code | ratio (column supply) | ratio (with periphery share) | whole tile per write-read cycle (fJ) | per bit of the 8-bit word (fJ) |
|---|---|---|---|---|---|---|---|
| ff | 1.8 | ext | 0 | 0.256 | 0.637 | 8920 | 1115 |
| ff | 1.8 | ext | 3 | 0.266 | 0.643 | 9020 | 1127 |
| ff | 1.8 | sch | 0 | 0.271 | 0.683 | 6135 | 767 |
| ff | 1.8 | sch | 3 | 0.285 | 0.692 | 6234 | 779 |
| ss | 1.6 | ext | 0 | 0.157 | 0.609 | 5593 | 699 |
| ss | 1.6 | ext | 3 | 0.165 | 0.614 | 5651 | 706 |
| ss | 1.6 | sch | 0 | 0.237 | 0.681 | 3910 | 489 |
| ss | 1.6 | sch | 3 | 0.248 | 0.690 | 3945 | 493 |
| tt | 1.8 | ext | 0 | 0.247 | 0.640 | 8457 | 1057 |
| tt | 1.8 | ext | 3 | 0.256 | 0.646 | 8539 | 1067 |
| tt | 1.8 | sch | 0 | 0.266 | 0.686 | 5648 | 706 |
| tt | 1.8 | sch | 3 | 0.277 | 0.694 | 5738 | 717 |


The trim code moves the column-supply ratio by 0.01 (code 0 vs 3): the reads, not the written swing, dominate both
columns' budgets even with the bounded read word line (the low-swing bitline still swings 0.67-0.83 V in a read at
tt and ff extracted). A self-timed read word line that bounds the read swing at every corner (and a sense latch that
is reset before its transmission gates reopen) is the step that would make alpha matter.

## 6. The energy rows on the seventh session's latch (head-node reset, three-finger equalizer)

Energy bench (bench/energy.spice as committed, regenerated: the latch's PCHB gate load grew from 0.38 to 1.14 um2, so
the PCHB shares are now 0.0576 / 0.0543 / 0.0247 per low-swing column / baseline / dummy), code 3, every sign-off
point (5 corners x 1.6 / 1.8 V x 27 C x sch / ext; `tclsh scripts/sweep.tcl -bench bench/energy.spice ...`, 3 jobs,
51-95 s per run). ss 1.8 V extracted stalled again (9 min of CPU, killed; spec/unmet.tcl, issue 19). The whole
tile per write-read cycle is 16 x energy_ls_total + energy_base_total + energy_unbilled; per bit of the 8-bit word.
DL diff at SAE = |DL - DLB| at SAE's rise (the target is the latch's worst offset + 50 mV = 95 mV); bitline swing =
the larger drop of a pair from its level at RD's rise. The paper's one-fifth (0.2) is a comparison only.

| corner | VDD | view | code | ratio (column supply) | ratio (with periphery share) | whole tile per write-read cycle (fJ) | per bit (fJ) | DL diff at SAE ls / base (mV) | bitline swing at SAE ls / base (V) | at word-line fall ls / base (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 1.6 | ext | 3 | 0.232 | 0.633 | 7149 | 894 | 512 / 594 | 0.533 / 0.701 | 0.532 / 0.714 |
| ff | 1.6 | sch | 3 | 0.280 | 0.685 | 5041 | 630 | 681 / 911 | 0.998 / 1.750 | 0.960 / 1.627 |
| ff | 1.8 | ext | 3 | 0.266 | 0.640 | 9788 | 1224 | 720 / 854 | 0.848 / 1.117 | 0.840 / 1.158 |
| ff | 1.8 | sch | 3 | 0.289 | 0.677 | 6956 | 869 | 715 / 827 | 1.251 / 2.119 | 1.202 / 2.005 |
| fs | 1.6 | ext | 3 | 0.194 | 0.608 | 6783 | 848 | 320 / 408 | 0.361 / 0.466 | 0.373 / 0.470 |
| fs | 1.6 | sch | 3 | 0.258 | 0.673 | 4819 | 602 | 642 / 858 | 0.842 / 1.318 | 0.817 / 1.359 |
| fs | 1.8 | ext | 3 | 0.236 | 0.620 | 9388 | 1174 | 575 / 665 | 0.615 / 0.827 | 0.611 / 0.830 |
| fs | 1.8 | sch | 3 | 0.273 | 0.665 | 6655 | 832 | 707 / 925 | 1.096 / 1.905 | 1.057 / 1.793 |
| sf | 1.6 | ext | 3 | 0.213 | 0.644 | 6355 | 794 | 368 / 459 | 0.392 / 0.484 | 0.400 / 0.488 |
| sf | 1.6 | sch | 3 | 0.260 | 0.686 | 4319 | 540 | 779 / 1139 | 0.908 / 1.580 | 0.882 / 1.501 |
| sf | 1.8 | ext | 3 | 0.259 | 0.647 | 8900 | 1113 | 678 / 786 | 0.715 / 0.917 | 0.707 / 0.958 |
| sf | 1.8 | sch | 3 | 0.285 | 0.691 | 5975 | 747 | 878 / 1112 | 1.181 / 2.050 | 1.143 / 1.918 |
| ss | 1.6 | ext | 3 | 0.163 | 0.608 | 6013 | 752 | 158 / 280 | 0.258 / 0.285 | 0.266 / 0.300 |
| ss | 1.6 | sch | 3 | 0.244 | 0.677 | 4182 | 523 | 682 / 1007 | 0.742 / 1.216 | 0.739 / 1.287 |
| ss | 1.8 | sch | 3 | 0.268 | 0.679 | 5718 | 715 | 832 / 1177 | 1.026 / 1.764 | 0.993 / 1.671 |
| tt | 1.6 | ext | 3 | 0.205 | 0.625 | 6579 | 822 | 363 / 460 | 0.386 / 0.492 | 0.396 / 0.494 |
| tt | 1.6 | sch | 3 | 0.264 | 0.689 | 4554 | 569 | 707 / 1015 | 0.875 / 1.488 | 0.852 / 1.441 |
| tt | 1.8 | ext | 3 | 0.251 | 0.636 | 9159 | 1145 | 641 / 758 | 0.680 / 0.893 | 0.671 / 0.915 |
| tt | 1.8 | sch | 3 | 0.279 | 0.678 | 6283 | 785 | 790 / 1010 | 1.145 / 2.016 | 1.105 / 1.890 |

Worst: energy_ratio 0.289 (ff 1.8 V sch; limit 0.5, brief's figure 0.5), energy_ratio_total 0.691 (sf 1.8 V sch;
limit 0.7). Before the latch change the schematic view had three points over 0.7 (0.7034-0.7066, section 4); the
reset latch no longer lifts the data lines (and, through the mux, the bitlines) with charge from the periphery
supply, so both columns' supplies now pay their own recharge (tt 1.8 V sch: low-swing column 72 -> 84 fJ, baseline
261 -> 299 fJ) and the baseline's grows more. The read at ss 1.6 V -40 C extracted (not a sign-off point of the
energy rows; run for the read bound): DL diff at SAE 112.7 mV low-swing / 227.8 mV baseline, bitline swing at SAE
0.208 / 0.225 V, at word-line fall 0.212 / 0.236 V; energy_ratio 0.147, total 0.611.

Codes 0 and 3 at the CI points (code 0: 6 more runs):

| corner | VDD | view | code | ratio (column supply) | ratio (with periphery share) | whole tile per write-read cycle (fJ) | per bit (fJ) |
|---|---|---|---|---|---|---|---
| ff | 1.8 | ext | 0 | 0.257 | 0.634 | 9668 | 1208 |
| ff | 1.8 | ext | 3 | 0.266 | 0.640 | 9788 | 1224 |
| ff | 1.8 | sch | 0 | 0.274 | 0.667 | 6808 | 851 |
| ff | 1.8 | sch | 3 | 0.289 | 0.677 | 6956 | 869 |
| ss | 1.6 | ext | 0 | 0.156 | 0.604 | 5961 | 745 |
| ss | 1.6 | ext | 3 | 0.163 | 0.608 | 6013 | 752 |
| ss | 1.6 | sch | 0 | 0.234 | 0.669 | 4147 | 518 |
| ss | 1.6 | sch | 3 | 0.244 | 0.677 | 4182 | 523 |
| tt | 1.8 | ext | 0 | 0.242 | 0.631 | 9077 | 1135 |
| tt | 1.8 | ext | 3 | 0.251 | 0.636 | 9159 | 1145 |
| tt | 1.8 | sch | 0 | 0.270 | 0.674 | 6196 | 775 |
| tt | 1.8 | sch | 3 | 0.279 | 0.678 | 6283 | 785 |
