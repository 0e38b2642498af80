# Measurement plan: bitline levels and alpha through the analog pads

Owner: calibration helper (issue 7). Bench: `bench/calibration.spice` (spec row `calibration`; whole tile, schematic or
extracted view, plus the kit's `sky130_fd_io__top_analog_pad` and a 10 pF || 10 MOhm instrument). Plot: `tclsh scripts/plots.tcl`
-> `build/plots/calibration.png`. Numbers below are from that bench; see "Expected readings".

## 1. Why the obvious readings do not work

* A **floating** bitline (after a write, or after PCH falls) cannot be read statically: connecting ~35 fF to
  10.2 pF divides its information by ~300 and drags the line to the pad voltage (cells/amux_pad/README.md).
* A line **held** by the precharge load (PCH high for microseconds) reads the load's constant-current threshold
  under the probe's ~0.1 uA, 0.33-0.41 V from the dynamic 3 ns precharge level; it says nothing about alpha.
* The written line is **never held**: wdrv_alpha sets alpha by charge sharing with its sink node CN; it has no DC
  level (the keeper only holds the *unwritten* line, and pulls it up: BLB after WE is 2-6 mV off the precharge
  level, so BLB is not a substitute for Vpre either).

## 2. Method: repetitive sampling with an in-situ two-point calibration

The write cycle is repeated with period T = 24.5 ns; once per cycle SEL<c>/SELB<c> connect column c to the
PAD_BL / PAD_BLB buses for 8 ns. The bitline (Cb: the line, its mux slice and, through the column mux, the
sense latch's data line: 31-40 fF schematic, 77-91 fF extracted, bench figures cal_cb, cal_cb_pre) then shares charge with
the bus once per cycle; after some microseconds the pad stops moving. **Assumption:** SEL<c>/SELB<c>, PCH,
WE0/1, D<k>/DB<k>, CS/CSB, VPCL are driven by the tester (they are tile pins; the test chip must bring them out).
Nothing else is forced: the tester sets pin levels, edges and the period, and reads two voltmeters.

Cycle (all patterns, T = 24.5 ns, edges 50 ps unless named; WEN and RD (read strobe) low, so no word line rises
and no cell is disturbed; CS = 0 / CSB = 1 as in an access of the even column, SAE = 0, PCHB = 1):

| time in cycle | PCH | WE0 | SEL0 window (pattern) |
|---|---|---|---|
| 0.1 - 3.05 ns  | high (nMOS loads precharge to ~VDD-VTH, CN reset) | low | - |
| 3.05 - 5.5 ns  | low (BL and its data line DL equalize through the column mux) | low | - |
| 5.5 - 13.6 ns  | low | low | **P**: reads the precharge level Vpre |
| 13.7 - 14.7 ns | low | high (D0..D7 = 1, DB = 0: even-column BL written) | - |
| 14.7 - 16.2 ns | low | low (the written BL and DL settle) | - |
| 16.2 - 24.3 ns | low | low | **W**: reads the written level Vw = Vpre - alpha |

Reference patterns **R1, R2**: the same cycle with WE low (no write), the low-swing precharge-load supply VPCL
set to vr1 = VDD - 1.1 V and vr2 = VDD - 0.9 V, PCH high 0.1-1.55 ns and then falling **slowly, in 3 ns** (low at
4.55 ns), SEL window as in P. With VPCL well below VDD - VTH the load is a switch and puts the bitline at
the known VPCL; the slow edge returns most of the load's channel charge to VPCL instead of kicking the
floating line (what is left, 39-40 mV on the schematic tt 1.6 V, is nearly the same at vr1 and vr2: an
offset, which drops out; where it is not, 4.1).

### 2.0 Why these timings (fifth session; the fourth session's bench failed at 1.6 V)
The formula (2.2) is exact only if the line hands the bus its charge the same way in P, W, R1 and R2. The
fourth session's bench (T = 10 ns, 2 ns windows, P at 3.3 ns, W 0.25 ns after WE, R with a 1 ns PCH edge)
broke that in three ways, each seen in the bench's own prints:
1. **P window unsettled at 1.6 V.** At ~0.8 V the mux's nMOS is nearly off and its pMOS has Vsg ~ 0.8 V:
   Ron Cb reaches ~2 ns, so a 2 ns window moved only ~2/3 of the charge (counted charge per volt 53 fF in P
   against 77-82 fF in W, R1, R2, extracted tt 1.6 V). Windows are now 8 ns (> 4 Ron Cb); the bench prints
   cal_cb_pre (P) beside cal_cb (W): P now counts 93-125 % of W (table 4.0; the lowest, 93 %, at extracted
   ss 1.6 V, where the P window is still ~3 Ron Cb; there the error is 0.4-1.4 mV).
2. **The line was still moving when P opened.** CS = 0 ties BL0 through the column mux to DL0. PCH's falling
   edge kicks BL down but hardly DL, and the two equalize through the mux for ~1 ns (schematic tt 1.6 V:
   BL 0.800 V at 3.1 ns, 0.833 V at 3.3 ns, 0.842 V from 4 ns on). The P window at 3.3 ns sampled a
   two-node transient: another gain than the references. P now opens 2.45 ns after PCH fell (BL moves
   < 0.3 mV from the window's opening to WE, bench INFO line). After WE the written BL likewise rises as DL
   shares (extracted tt 1.6 V: 0.623 V 0.1 ns after WE fell, 0.632 V 1.5 ns later), so W opens 1.5 ns
   after WE fell, and the bitline's own alpha is taken at the settled level (just before the W window), not
   0.1 ns after WE (which counted ~9 mV of a transient the write has not finished).
3. **The references' kick depended on their level.** With a 1 ns PCH edge the floating line sat 43.4 mV
   below vr1 and 39.0 mV below vr2 (schematic tt 1.6 V): the span the formula takes as 0.2 V was 0.204 V, a
   2.2 % gain error (6 mV of a 0.28 V alpha). With the 3 ns edge: 40.4 / 38.6 mV.
The cost is a longer cycle (24.5 ns instead of 10 ns): T/R grows from 1 to 2.5 fF (G a little larger, the same
in every pattern) and the pad settles in 3-8 us instead of 1-3 us; see section 3 for the wait.
Options considered and not taken: references at the P level (VPCL near VDD - VTH makes the load a source
follower again: the line would not sit at VPCL, and no other tester-driven source reaches the floating
line); a SEL or PCH level above VDD (a tester could drive it, but the mux or the load would then not sample
as it does at the supply under test, and the gate oxide margin of the 1.8 V devices is small); forcing the pad
bus with a source-measure unit (another instrument than the one the plan is written for).

### 2.1 What the pad settles to (time dependence, charge sharing, leakage)
Per cycle, with the bitline at Vx just before the window, the pad at P:

    Cb (Vx - P) - c (P - V0)  =  T (P / R + I0)

* Cb (Vx - P): charge sharing of the line with the bus, complete only if the window is several Ron Cb long
  (2.0, item 1); Cb includes DL behind the column mux (2.0, item 2).
* c (P - V0): channel charge of the transmission gate, formed from the bus at turn-on, half returned at
  turn-off (c ~ 2-4 fF: 5 pMOS 0.8/0.15 + 1 nMOS).
* T (P/R + I0): what the probe (R = 10 MOhm) and the pad's own leakage (I0, ESD; ~0.2 nA at 27 C) take per cycle.
* Settling: the pad moves by Cb/(Cpad) of its error per cycle, tau = T Cpad/Cb = 24.5 ns x 10.2 pF / (30-88 fF)
  = **3-8 us** (bench figure cal_settle_tau). Wait >= 100 us (> 10 tau) after starting a pattern before reading.
* Ripple at the pad: Cb (Vx - P)/Cpad ~ 35 fF x 40 mV / 10 pF ~ 0.15 mV per cycle; average the meter.
* Leakage of the 16 deselected mux slices: ~0 with the low-swing lines near the bus level and the baseline
  column parked low (PCHB high, DX = DBX = WEX = 1); at 85 C a baseline line at VDD adds ~26 nA (10 % of the
  probe current) - calibrate at 27 C. Any leakage that is the same in P, W, R1, R2 drops out below.

Hence P = (Cb Vx + c V0 - T I0) / (Cb + c + T/R): a **linear map** Vx -> P with gain 1/G,
G = 1 + (c + T/R)/Cb = 1.05-1.10 (table 4.0), and an offset. Raw pad differences under-read alpha by 5-10 %.

### 2.2 Formula: from the four readings to alpha on the bitline
R1 and R2 put known levels (vr1, vr2) on the same floating line in the same window, so they measure the
map. With the readings P_pre (pattern P), P_w (W), P_r1, P_r2 (R1, R2), all at the same T and instrument:

    G      = (vr2 - vr1) / (P_r2 - P_r1)
    alpha  = (P_pre - P_w) * G
    Vpre   = vr1 + (P_pre - P_r1) * G ,   Vw = vr1 + (P_w - P_r1) * G

R, Cb, Cpad, c, V0 and I0 all drop out; no capacitance needs to be known. Assumptions: (1) the map is
linear over vr1..Vpre (to first order; its curvature, from the level-dependent channel charge of the mux, is
the largest error left, 4.1); (2) the line hands the bus its charge the same way in all four patterns: same Cb (WE is low
during every window, so CN is not attached; BL and DL have equalized before each window) and complete
settling within the window (2.0); (3) VPCL - i.e. the tester's supply - is the reference: measure VPCL at the
tile pin (force/sense); (4) the bitline reaches VPCL in the R precharge, and the kick of the slow PCH edge is
the same at vr1 and vr2 (the bench prints the line's level before the window); (5) alpha so defined is the
line once the write has settled with its data line, WE low again; with WE held through the word-line pulse
(operation) CN stays attached and the WE-fall kick is absent. Vpre and Vw carry the references' kick as an
offset (the line sits ~40 mV below VPCL in R1/R2), so they read ~30-40 mV high; alpha does not.

Columns: repeat with SEL<c> for each column c = 0..15 (WE0 for even, WE1 for odd columns; D<k> of its pair;
CS = 0 for even, CS = 1 for odd columns so the column under test carries its data line as in an access).
Both pads read at once: PAD_BLB gives the same for the BLB side (pattern with D = 0, DB = 1) as a cross-check.

## 3. Procedure per die
1. VDD = VDDA = VPCX = VDDAX = supply under test (1.8 V, then 1.6 V), 27 C. Probes (10 pF || 10 MOhm) on
   PAD_BL and PAD_BLB. All SEL low, SELB high except column c. CS/CSB select column c's half of the pair,
   SAE = 0, PCHB = 1, WEN = RD = 0. Pattern generator period 24.5 ns, edges as in the table of section 2.
2. Trim code T1 T0 = code (0..3).
3. Run R1 (VPCL = VDD - 1.1 V, PCH high 0.1-1.55 ns then a 3 ns falling ramp, WE low), wait 100 us, read
   P_r1 (average 1 ms). Run R2 (VPCL = VDD - 0.9 V), read P_r2.
4. VPCL = VDD, PCH high 0.1-3.05 ns (50 ps edges), WE0 13.7-14.7 ns. Run P (window 5.5-13.6 ns), read P_pre;
   run W (window 16.2-24.3 ns), read P_w.
5. alpha(code) = (P_pre - P_w) (vr2 - vr1)/(P_r2 - P_r1). Repeat 2-5 for each code, each supply (R1/R2 do
   not depend on the code: once per supply and column is enough).
6. Trim: pick the code whose alpha is closest to the target; store per die.

## 4. Expected readings

### 4.0 Fifth session: every code, tt/ss/ff, 1.6 and 1.8 V, schematic and extracted, 27 C
From `bench/calibration.spice` at commit a0f65b3 (the later commits change its comments only) (this bench; the tile of the fourth session, built fresh:
`tclsh tile/gen_tile_spice.tcl`, `tclsh tile/tile.tcl -size 16`, `tclsh scripts/signoff.tcl pex tile`), one
sweep-driver run per point (`tclsh scripts/sweep.tcl -bench bench/calibration.spice -corners C -vdd V -temps 27
-codes K -views W`), results collected into build/results/calibration.txt. Pad readings are what a 10 pF || 10 MOhm
meter shows on PAD_BL once settled. G = (vr2-vr1)/(P_r2-P_r1). alpha on bitline = the same cycle with the pad
disconnected: v(BL0) just before WE minus v(BL0) just before the W window (1.5 ns after WE fell). Cb W / P =
charge per volt the line gives the bus in W / in P (equal within a few % when both windows settle; the
schematic's line holds more charge per volt near Vpre, where the mux pMOS channels are more inverted).

Error |alpha inferred - alpha on bitline| (mV), limit 10:

| VDD | corner | view | code 0 | code 1 | code 2 | code 3 | worst |
|---|---|---|---|---|---|---|---|
| 1.6 | tt | sch | 1.1 | 1.4 | 2.0 | 2.7 | 2.7 |
| 1.6 | tt | ext | 1.7 | 1.8 | 1.3 | 0.9 | 1.8 |
| 1.6 | ss | sch | 3.9 | 4.0 | 3.9 | 3.7 | 4.0 |
| 1.6 | ss | ext | 0.4 | 0.4 | 0.8 | 1.4 | 1.4 |
| 1.6 | ff | sch | 4.8 | 4.2 | 3.9 | 3.8 | 4.8 |
| 1.6 | ff | ext | 2.2 | 2.0 | 1.7 | 1.5 | 2.2 |
| 1.8 | tt | sch | 6.1 | 6.1 | 6.5 | 6.9 | 6.9 |
| 1.8 | tt | ext | 1.0 | 1.0 | 0.1 | 0.3 | 1.0 |
| 1.8 | ss | sch | 3.1 | 2.8 | 2.1 | 1.0 | 3.1 |
| 1.8 | ss | ext | 4.2 | 4.8 | 6.0 | 6.4 | 6.4 |
| 1.8 | ff | sch | 5.0 | 3.9 | 2.9 | 2.1 | 5.0 |
| 1.8 | ff | ext | 1.9 | 1.6 | 1.5 | 1.2 | 1.9 |

All 48 points pass. Worst 6.9 mV (schematic tt 1.8 V code 3); extracted worst 6.4 mV (ss 1.8 V code 3). At
1.6 V, where the fourth session's bench failed (extracted tt 14.2 mV, schematic ss 16.0 mV at code 0), the worst
is now 4.8 mV (schematic ff, code 0) and 2.2 mV extracted (ff, code 0). Spec check of the `calibration` row on
these results: PASS, worst 6.86 mV, margin 3.14 mV. One run (extracted tt 1.6 V code 1) stalled in the
reference transient at 24.63 ns (the PCH edge of cycle 2) and was stopped after 13.5 min; it was rerun with
`-params tdw=1.45e-9` (T = 24.45 ns), which finished in 4.9 min; its row comes from that run.

Readings per point:

| corner | VDD | view | code | P_r1 (V) | P_r2 (V) | P_pre (V) | P_w (V) | G | alpha inferred (mV) | alpha on bitline (mV) | error (mV) | Cb W / P (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.6 | sch | 0 | 0.4238 | 0.6097 | 0.7719 | 0.5089 | 1.076 | 283.0 | 284.1 | 1.1 | 31.4 / 36.8 |
| tt | 1.6 | sch | 1 | 0.4238 | 0.6097 | 0.7717 | 0.4802 | 1.076 | 313.6 | 315.1 | 1.4 | 31.4 / 37.1 |
| tt | 1.6 | sch | 2 | 0.4238 | 0.6097 | 0.7716 | 0.4481 | 1.076 | 348.0 | 350.0 | 2.0 | 31.7 / 37.5 |
| tt | 1.6 | sch | 3 | 0.4238 | 0.6097 | 0.7716 | 0.4257 | 1.076 | 372.1 | 374.8 | 2.7 | 32.2 / 38.0 |
| tt | 1.6 | ext | 0 | 0.4719 | 0.6614 | 0.7924 | 0.6248 | 1.055 | 176.9 | 178.6 | 1.7 | 81.8 / 82.2 |
| tt | 1.6 | ext | 1 | 0.4722 | 0.6619 | 0.7919 | 0.6078 | 1.054 | 194.0 | 195.8 | 1.8 | 82.5 / 82.4 |
| tt | 1.6 | ext | 2 | 0.4721 | 0.6619 | 0.7913 | 0.5872 | 1.054 | 215.1 | 216.4 | 1.3 | 81.7 / 82.8 |
| tt | 1.6 | ext | 3 | 0.4721 | 0.6619 | 0.7909 | 0.5720 | 1.054 | 230.8 | 231.7 | 0.9 | 81.3 / 83.1 |
| ss | 1.6 | sch | 0 | 0.4241 | 0.6058 | 0.7271 | 0.4663 | 1.101 | 287.0 | 283.1 | 3.9 | 30.9 / 34.9 |
| ss | 1.6 | sch | 1 | 0.4241 | 0.6058 | 0.7274 | 0.4400 | 1.101 | 316.3 | 312.3 | 4.0 | 31.2 / 35.3 |
| ss | 1.6 | sch | 2 | 0.4241 | 0.6058 | 0.7277 | 0.4112 | 1.101 | 348.4 | 344.5 | 3.9 | 31.9 / 36.2 |
| ss | 1.6 | sch | 3 | 0.4241 | 0.6058 | 0.7278 | 0.3906 | 1.101 | 371.2 | 367.5 | 3.7 | 32.3 / 36.5 |
| ss | 1.6 | ext | 0 | 0.4728 | 0.6598 | 0.7480 | 0.5863 | 1.069 | 172.8 | 173.3 | 0.4 | 82.9 / 77.1 |
| ss | 1.6 | ext | 1 | 0.4729 | 0.6597 | 0.7474 | 0.5704 | 1.070 | 189.4 | 189.0 | 0.4 | 82.4 / 77.5 |
| ss | 1.6 | ext | 2 | 0.4728 | 0.6598 | 0.7467 | 0.5518 | 1.069 | 208.4 | 207.7 | 0.8 | 82.4 / 77.8 |
| ss | 1.6 | ext | 3 | 0.4729 | 0.6598 | 0.7464 | 0.5376 | 1.070 | 223.3 | 221.9 | 1.4 | 82.5 / 78.2 |
| ff | 1.6 | sch | 0 | 0.4248 | 0.6106 | 0.8128 | 0.5516 | 1.077 | 281.1 | 285.9 | 4.8 | 34.0 / 37.9 |
| ff | 1.6 | sch | 1 | 0.4248 | 0.6106 | 0.8123 | 0.5213 | 1.077 | 313.3 | 317.4 | 4.2 | 33.1 / 38.2 |
| ff | 1.6 | sch | 2 | 0.4248 | 0.6106 | 0.8119 | 0.4859 | 1.077 | 351.0 | 354.9 | 3.9 | 33.0 / 38.5 |
| ff | 1.6 | sch | 3 | 0.4248 | 0.6106 | 0.8118 | 0.4612 | 1.077 | 377.4 | 381.2 | 3.8 | 33.1 / 38.8 |
| ff | 1.6 | ext | 0 | 0.4712 | 0.6613 | 0.8405 | 0.6659 | 1.052 | 183.6 | 185.8 | 2.2 | 81.5 / 84.1 |
| ff | 1.6 | ext | 1 | 0.4712 | 0.6613 | 0.8399 | 0.6476 | 1.052 | 202.2 | 204.2 | 2.0 | 81.5 / 84.2 |
| ff | 1.6 | ext | 2 | 0.4712 | 0.6613 | 0.8392 | 0.6253 | 1.052 | 225.0 | 226.7 | 1.7 | 81.6 / 84.5 |
| ff | 1.6 | ext | 3 | 0.4712 | 0.6613 | 0.8388 | 0.6090 | 1.052 | 241.8 | 243.3 | 1.5 | 81.8 / 84.9 |
| tt | 1.8 | sch | 0 | 0.6080 | 0.7943 | 0.9424 | 0.6396 | 1.074 | 325.1 | 331.2 | 6.1 | 33.4 / 38.8 |
| tt | 1.8 | sch | 1 | 0.6080 | 0.7943 | 0.9418 | 0.6045 | 1.074 | 362.1 | 368.3 | 6.1 | 33.0 / 39.0 |
| tt | 1.8 | sch | 2 | 0.6080 | 0.7943 | 0.9414 | 0.5651 | 1.074 | 404.0 | 410.4 | 6.5 | 33.4 / 39.6 |
| tt | 1.8 | sch | 3 | 0.6080 | 0.7943 | 0.9411 | 0.5372 | 1.074 | 433.7 | 440.5 | 6.9 | 34.8 / 40.0 |
| tt | 1.8 | ext | 0 | 0.6640 | 0.8530 | 0.9767 | 0.7727 | 1.058 | 215.9 | 216.9 | 1.0 | 84.9 / 87.8 |
| tt | 1.8 | ext | 1 | 0.6640 | 0.8533 | 0.9762 | 0.7521 | 1.056 | 236.7 | 237.7 | 1.0 | 85.0 / 88.0 |
| tt | 1.8 | ext | 2 | 0.6640 | 0.8529 | 0.9755 | 0.7276 | 1.058 | 262.5 | 262.6 | 0.1 | 85.0 / 88.3 |
| tt | 1.8 | ext | 3 | 0.6640 | 0.8530 | 0.9752 | 0.7092 | 1.058 | 281.5 | 281.2 | 0.3 | 85.1 / 88.9 |
| ss | 1.8 | sch | 0 | 0.6054 | 0.7895 | 0.9039 | 0.5960 | 1.087 | 334.6 | 331.5 | 3.1 | 31.4 / 38.2 |
| ss | 1.8 | sch | 1 | 0.6054 | 0.7895 | 0.9037 | 0.5623 | 1.087 | 370.9 | 368.1 | 2.8 | 31.4 / 38.5 |
| ss | 1.8 | sch | 2 | 0.6054 | 0.7895 | 0.9036 | 0.5256 | 1.087 | 410.7 | 408.6 | 2.1 | 32.0 / 39.0 |
| ss | 1.8 | sch | 3 | 0.6054 | 0.7895 | 0.9035 | 0.4998 | 1.087 | 438.6 | 437.5 | 1.0 | 33.2 / 39.9 |
| ss | 1.8 | ext | 0 | 0.6649 | 0.8504 | 0.9313 | 0.7330 | 1.078 | 213.9 | 209.7 | 4.2 | 85.4 / 89.7 |
| ss | 1.8 | ext | 1 | 0.6649 | 0.8506 | 0.9308 | 0.7134 | 1.077 | 234.1 | 229.4 | 4.8 | 85.4 / 90.3 |
| ss | 1.8 | ext | 2 | 0.6649 | 0.8504 | 0.9302 | 0.6902 | 1.078 | 258.7 | 252.7 | 6.0 | 85.2 / 90.5 |
| ss | 1.8 | ext | 3 | 0.6649 | 0.8506 | 0.9297 | 0.6726 | 1.077 | 276.9 | 270.5 | 6.4 | 85.1 / 90.7 |
| ff | 1.8 | sch | 0 | 0.6099 | 0.7924 | 0.9800 | 0.6775 | 1.096 | 331.6 | 336.6 | 5.0 | 36.2 / 38.8 |
| ff | 1.8 | sch | 1 | 0.6099 | 0.7924 | 0.9797 | 0.6418 | 1.096 | 370.4 | 374.4 | 3.9 | 35.6 / 39.0 |
| ff | 1.8 | sch | 2 | 0.6099 | 0.7924 | 0.9796 | 0.6001 | 1.096 | 416.0 | 418.9 | 2.9 | 35.8 / 39.6 |
| ff | 1.8 | sch | 3 | 0.6099 | 0.7924 | 0.9796 | 0.5709 | 1.096 | 448.1 | 450.2 | 2.1 | 36.4 / 39.9 |
| ff | 1.8 | ext | 0 | 0.6626 | 0.8517 | 1.0209 | 0.8104 | 1.058 | 222.6 | 224.5 | 1.9 | 84.0 / 85.1 |
| ff | 1.8 | ext | 1 | 0.6626 | 0.8517 | 1.0203 | 0.7888 | 1.058 | 244.9 | 246.5 | 1.6 | 83.9 / 85.6 |
| ff | 1.8 | ext | 2 | 0.6626 | 0.8517 | 1.0195 | 0.7625 | 1.058 | 271.9 | 273.4 | 1.5 | 83.4 / 85.6 |
| ff | 1.8 | ext | 3 | 0.6626 | 0.8516 | 1.0190 | 0.7429 | 1.058 | 292.1 | 293.3 | 1.2 | 84.0 / 85.9 |

### 4.1 Residual error and its cause (fifth session)
What is left is a small curvature of the map from the line's level to the pad reading, which the two
references (at ~0.46 and ~0.66 V on the line at 1.6 V) extrapolate to Vpre (~0.77-0.89 V at 1.6 V, above what
the nMOS load can pass as a switch). Example, schematic ff 1.6 V code 0 (error 4.8 mV): line levels just before
the window (bench INFO lines) and readings are R1 0.4604 -> 0.4248, R2 0.6616 -> 0.6106, W 0.6002 -> 0.5516,
P 0.8854 -> 0.8128 V. The chord through R1, R2 (slope 0.9235) predicts W 2.3 mV and P 4.5 mV higher than
read. The loss per cycle other than the probe's T P/R, i.e. Cb (Vx - P) - T (P/R + I0), is about 0.03, 0.25, 0.30,
0.76 fC at R1, R2, W, P: it grows with the level like the channel charge of the mux's pMOS (five W 0.8 fingers,
Vsg = P, on only above |VTp|), which a fast SEL edge splits between the line and the bus. Second, the slow-edge
kick of R1/R2 still differs by 1-2 mV over the 0.2 V span (0.5-1 % of G) at most points. Both act on the
schematic more (Cb 31-40 fF) than on the extracted tile (Cb 77-91 fF, the wire and the data line dominate).
The extracted ss 1.8 V points (4.2-6.4 mV, inferred alpha too large) have another cause: the line sits 31 mV
below vr1 = 0.7 V but 37.5 mV below vr2 = 0.9 V (code 3: 0.6690 / 0.8625 V), so the reference span is
0.193 V, not 0.2 V; the load (gate at 1.8 V, source near 0.9 V) is no longer a hard switch at ss. Lowering
vr2 (e.g. VDD - 1.0 V) would cure that but extrapolate further to Vpre; not tried.
Not tried (no time left in the session): slow SEL/SELB edges (a tester's programmable slew, e.g. 2-3 ns),
which should hand the channel charge to the bus instead of the line at turn-off and so straighten the map.

### 4.2 Before the fix: fourth session, code 0 (T = 10 ns, 2 ns windows, P at 3.3 ns), 27 C
From the fourth session's bench (then bench/wip/calibration.spice; build/cal_c0.txt of that session's sweep), same tile. Limit 10 mV: met at 1.8 V (worst 8.6 mV,
schematic tt), not at 1.6 V (worst 16.0 mV, schematic ss; extracted tt 14.2 mV, ss 13.9 mV). At 1.6 V the P window
sits at ~0.75-0.80 V where the analog mux is weakest and the line does not settle in 2 ns (the counted charge per
volt in P is ~2/3 of that in W, R1, R2), so P and the references see different gains. Extracted ff 1.6 V did
not finish in 18 min (a stalled time step; the tile benches' 0.3 fF node shunt did not cure it here).

| corner | VDD | view | P_r1 (V) | P_r2 (V) | P_pre (V) | P_w (V) | G | alpha inferred (mV) | alpha on bitline (mV) | error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | sch | 0.6332 | 0.8260 | 0.9790 | 0.6684 | 1.037 | 322.1 | 330.7 | 8.6 |
| tt | 1.8 | ext | 0.6722 | 0.8623 | 0.9896 | 0.7812 | 1.052 | 219.3 | 223.6 | 4.4 |
| tt | 1.6 | sch | 0.4415 | 0.6361 | 0.7994 | 0.5334 | 1.027 | 273.4 | 283.6 | 10.3 |
| tt | 1.6 | ext | 0.4772 | 0.6697 | 0.7993 | 0.6324 | 1.039 | 173.4 | 187.6 | 14.2 |
| ss | 1.8 | sch | 0.6316 | 0.8255 | 0.9382 | 0.6242 | 1.031 | 323.8 | 330.9 | 7.1 |
| ss | 1.8 | ext | 0.6732 | 0.8539 | 0.9418 | 0.7408 | 1.107 | 222.5 | 217.3 | 5.2 |
| ss | 1.6 | sch | 0.4418 | 0.6347 | 0.7470 | 0.4897 | 1.037 | 266.9 | 282.9 | 16.0 |
| ss | 1.6 | ext | 0.4777 | 0.6630 | 0.7494 | 0.5933 | 1.080 | 168.5 | 182.4 | 13.9 |
| ff | 1.8 | sch | 0.6340 | 0.8225 | 1.0183 | 0.7074 | 1.061 | 329.8 | 334.5 | 4.6 |
| ff | 1.8 | ext | 0.6707 | 0.8634 | 1.0344 | 0.8200 | 1.038 | 222.6 | 229.1 | 6.6 |
| ff | 1.6 | sch | 0.4421 | 0.6354 | 0.8454 | 0.5772 | 1.035 | 277.6 | 284.7 | 7.1 |
| ff | 1.6 | ext | (did not finish in 18 min) | | | | | | |

## 5. How the bench simulates it (and what it does not)
* Whole tile with KLU, pins as of the RD change (`... WEN RD DLY0 ...`, RD = 0). The pad's 3-8 us settling x 4
  patterns cannot be simulated on the tile, so the bench finds the settled reading directly: the bus is forced
  at two levels 30 mV apart near the reading, the charge the line delivers per cycle Q(V) is counted, and the
  reading is where Q(V) = T I_load(V). This is exact for the average level (the 10 pF only sets the time to
  get there and a 0.15 mV ripple).
* Five transients, each from the operating point (fourth session): the reference (pad disconnected, 2 cycles,
  49 ns), then W, P, R1, R2 with 3 cycles each (73.8 ns) (settle at l1, count at l1, count at l2), the sources set with
  `alter` before each `tran`. The earlier single transient with `stop` / `alter` / `resume` stalled on the
  extracted tile at the first edge after a re-programming (ss 1.6 V: stuck at 30.13 ns for an hour).
* PAD_BLB is forced where its own probe would settle, the level of BLB: in W the keeper holds BLB near the
  precharge level. Forced at the written level (the earlier bench), BLB was dragged ~0.3 V down in every W
  window and its coupling to BL on the extracted tile (adjacent lines) pulled the W reading ~10 mV low; the
  schematic has no such coupling, which is why the error showed only on the extracted view.
* The charge is counted by an integrator in the bench (FQ: current of the forcing source into CQ = 100 fF),
  not by `meas integ i(vf1)`: after each source edge ngspice takes a first-order step, and the trapezoid sum
  of the saved currents then misses up to ~0.1 fC per cycle (2-3 mV of reading, 17 mV on P_pre at tt 1.8 V;
  with method=gear the same integral differed by 1.6 fC). The integrator uses the circuit's own formula.
  Remaining cycle-to-cycle noise of the counted charge: ~0.01-0.04 fC (reltol 1e-3 vs 1e-4). Tolerances are
  now those of the tile benches (reltol 2e-3, abstol 1e-10, vntol 1e-5, Gear, cshunt 0.3 fF): with reltol 1e-3 /
  abstol 1e-12 one extracted run did not finish in 60 min.
* I_load(V) comes from the kit's sky130_fd_io__top_analog_pad with the 10 pF || 10 MOhm load, DC-solved in a
  second small circuit ($outdir/padload.cir, now at the run's corner and temperature): g = 1.0013e-7 S,
  i0 = -0.16 nA at tt 27 C. With the kit pad in the same matrix as the tile, ngspice's KLU stalls at the first
  picoseconds (timestep ~1e-17 s); hence the two circuits.
* Cost (fifth session, this bench, T = 24.5 ns): wall time per run, measured with three runs side by side on three
  cores of this shared machine (load average ~7 on 8 cores; each point its own `sweep.tcl` call): schematic
  151-227 s (median 184 s, 24 runs), extracted 201-351 s (median 239 s, 24 runs; ss 1.6 V the slowest). The
  whole matrix (48 points) took 61 min on three cores. One extracted run out of 49 stalled (above). The
  fourth session's bench (T = 10 ns) took ~3 min per extracted run; the 24.5 ns cycle costs ~1.3x, not 2.5x
  (the steps are spent on the edges, not in the long flat windows).
  Each ngspice process holds ~2.5 GB: more than ~8 at once exhaust this 24 GB machine (the out-of-memory killer
  fired in the second session).
* Short CI form (proposal, not in the bench header: run_benches.tcl would otherwise run all four codes in the
  short profile too): `*@shortcodes 0` (code 0: the largest error at 1.6 V, 4.8 mV
  schematic ff; at 1.8 V code 0 is within 0.8 mV of the worst code at every corner but tt schematic, 6.1 vs 6.9
  mV). The short profile's groups for this row are tt 1.8 V, ss 1.6 V and ff 1.8 V at 27 C, two views: 6 runs,
  on 2 cores ~3 x max(sch, ext) ~ 3 x 4 min = ~12 min. `*@shortcodes 0 3` doubles that (~24 min). Either
  needs room in the 60 min CI budget (46 min measured without this bench, docs/ci_time.md); with no
  `*@shortcodes` line (as committed) the short profile runs all four codes: 24 runs, ~45-50 min on 2 cores.
* Timing parameters (`-params` of sweep.tcl): tw (window, 8 ns), tps (P window start, 5.5 ns), tdw (WE fall to
  W window, 1.5 ns); T = tps + 2 tw + tdw + 1.5 ns follows.
* Extracted view: the flat coupling-C tile netlist (tile.pexc.spice); see section 4 for its results. (The R+C
  tile netlist first tried joined VDDA and VSS through extresist's resistor network; README.md.)
* Not simulated: 85 C / -40 C, sf/fs, mismatch between columns, the tester's VPCL accuracy (an error dV in
  vr2-vr1 scales alpha by dV/0.2 V: 1 mV -> 0.5 %), the tester's edge placement (the plan needs ~0.1 ns, its
  windows are ns from every edge), the odd columns (CS = 1), BLB (D = 0).
