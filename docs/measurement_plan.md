# Measurement plan: bitline levels and alpha through the analog pads

Owner: calibration helper (issue 7). Bench: `bench/wip/calibration.spice` (not yet in CI) (whole tile, schematic or extracted view,
plus the kit's `sky130_fd_io__top_analog_pad` and a 10 pF || 10 MOhm instrument). Plot: `tclsh scripts/plots.tcl`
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

The write cycle is repeated with period T = 10 ns; once per cycle SEL<c>/SELB<c> connect column c to the
PAD_BL / PAD_BLB buses for 2 ns. The bitline (Cb, 30-40 fF incl. the mux slice) then shares charge with the
bus once per cycle; after some microseconds the pad stops moving. **Assumption:** SEL<c>/SELB<c>, PCH, WE0/1,
D<k>/DB<k>, VPCL are driven by the tester (they are tile pins; the test chip must bring them out).

Cycle (all patterns, T = 10 ns, edges 50 ps; WEN and RD (read strobe) low, so no word line rises and no cell is
disturbed):

| time in cycle | PCH | WE0 | SEL0 window (pattern) |
|---|---|---|---|
| 0.1 - 3.05 ns | high (nMOS loads precharge to ~VDD-VTH, CN reset) | low | - |
| 3.3 - 5.3 ns  | low | low | **P**: reads the precharge level Vpre |
| 5.5 - 6.45 ns | low | high (D0..D7 = 1, DB = 0: even-column BL written) | - |
| 6.7 - 8.7 ns  | low | low | **W**: reads the written level Vw = Vpre - alpha |
| 8.7 - 10 ns   | low | low | - |

Reference patterns **R1, R2**: the same cycle, WE low (no write), the low-swing precharge-load supply VPCL set
to vr1 = VDD - 1.1 V and vr2 = VDD - 0.9 V, PCH falling edge slowed to 1 ns (ending at 3.05 ns), SEL window
as in P. With VPCL well below VDD - VTH the load is a switch and puts the bitline at the known VPCL; the slow
edge returns its channel charge to VPCL instead of kicking the floating line.

### 2.1 What the pad settles to (time dependence, charge sharing, leakage)
Per cycle, with the bitline at Vx just before the window, the pad at P:

    Cb (Vx - P) - c (P - V0)  =  T (P / R + I0)

* Cb (Vx - P): charge sharing of the line with the bus. The window is 2 ns: the mux is weakest at 1.6 V near
  0.6-0.8 V (Ron up to ~10 k, Ron Cb ~ 0.35 ns); a 0.8 ns window left the line unsettled and gave 18-28 mV
  calibration error at tt 1.6 V (first version of the bench).
* c (P - V0): channel charge of the transmission gate, formed from the bus at turn-on, half returned at
  turn-off (c ~ 2-4 fF: 5 pMOS 0.8/0.15 + 1 nMOS).
* T (P/R + I0): what the probe (R = 10 MOhm) and the pad's own leakage (I0, ESD; ~0.2 nA at 27 C) take per cycle.
* Settling: the pad moves by Cb/(Cpad) of its error per cycle, tau = T Cpad/Cb ~ 10 ns x 10.2 pF / 35 fF
  ~ **3 us** (bench figure cal_settle_tau). Wait >= 30 us (10 tau) after starting a pattern before reading.
* Ripple at the pad: Cb (Vx - P)/Cpad ~ 35 fF x 40 mV / 10 pF ~ 0.15 mV per cycle; average the meter.
* Leakage of the 16 deselected mux slices: ~0 with the low-swing lines near the bus level and the baseline
  column parked low (PCHB high, DX = DBX = WEX = 1); at 85 C a baseline line at VDD adds ~26 nA (10 % of the
  probe current) - calibrate at 27 C. Any leakage that is the same in P, W, R1, R2 drops out below.

Hence P = (Cb Vx + c V0 - T I0) / (Cb + c + T/R): a **linear map** Vx -> P with gain 1/G,
G = 1 + (c + T/R)/Cb ~ 1.06-1.12, and an offset. Raw pad differences under-read alpha by 6-12 %.

### 2.2 Formula: from the four readings to alpha on the bitline
R1 and R2 put known levels (vr1, vr2) on the same floating line in the same window, so they measure the
map. With the readings P_pre (pattern P), P_w (W), P_r1, P_r2 (R1, R2), all at the same T and instrument:

    G      = (vr2 - vr1) / (P_r2 - P_r1)
    alpha  = (P_pre - P_w) * G
    Vpre   = vr1 + (P_pre - P_r1) * G ,   Vw = vr1 + (P_w - P_r1) * G

R, Cb, Cpad, c, V0 and I0 all drop out; no capacitance needs to be known. Assumptions: (1) the map is
linear over vr1..Vpre (the TG channel charge is linear in P to first order; the reference span is kept near
the readings); (2) the line sees the same Cb in all four patterns (WE is low during every window, so CN is
not attached); (3) VPCL - i.e. the tester's supply - is the reference: measure VPCL at the tile pin (force/sense);
(4) the bitline reaches VPCL in the 3 ns R precharge (the bench prints the line's level before the window);
(5) alpha so defined is the line after WE fell, as in cells/wdrv_alpha/bench/write_alpha.spice; with WE held
through the word-line pulse (operation) the WE-fall kick is absent.

Columns: repeat with SEL<c> for each column c = 0..15 (WE0 for even, WE1 for odd columns; D<k> of its pair).
Both pads read at once: PAD_BLB gives the same for the BLB side (pattern with D = 0, DB = 1) as a cross-check.

## 3. Procedure per die
1. VDD = VDDA = VPCX = VDDAX = supply under test (1.8 V, then 1.6 V), 27 C. Probes (10 pF || 10 MOhm) on
   PAD_BL and PAD_BLB. All SEL low, SELB high except column c.
2. Trim code T1 T0 = code (0..3).
3. Run R1 (VPCL = VDD - 1.1 V), wait 30 us, read P_r1 (average 1 ms). Run R2 (VPCL = VDD - 0.9 V), read P_r2.
4. VPCL = VDD. Run P, read P_pre; run W, read P_w.
5. alpha(code) = (P_pre - P_w) (vr2 - vr1)/(P_r2 - P_r1). Repeat 2-5 for each code, each supply.
6. Trim: pick the code whose alpha is closest to the target; store per die.

## 4. Expected readings

### 4.0 Fourth session: code 0, the tile with data-line equalizers and lvt keepers, schematic and extracted, 27 C
From `bench/wip/calibration.spice` (build/cal_c0.txt of the session's sweep). Limit 10 mV: met at 1.8 V (worst 8.6 mV,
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

### 4.1 Second session (schematic, earlier tile and bench; kept for the trend over codes)
Schematic view of the whole tile, 27 C.
From `bench/calibration.spice` (sweep results, e.g. build/dev_cal/cal_ss16.txt; per run the ngspice.log under
build/sweep/calibration/). Pad readings are what a 10 pF || 10 MOhm meter shows on PAD_BL once settled
(T = 10 ns; R1/R2 at VPCL = VDD-1.1 / VDD-0.9 V, P and W at VPCL = VDD). G = (vr2-vr1)/(P_r2-P_r1). alpha on
bitline = the same cycles with the pad disconnected (v(BL0) before WE minus after WE fell).

| corner | VDD | code | P_r1 (V) | P_r2 (V) | P_pre (V) | P_w (V) | P_pre-P_w (mV) | G | alpha inferred (mV) | alpha on bitline (mV) | error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 0 | 0.6291 | 0.8224 | 0.9749 | 0.7693 | 205.5 | 1.035 | 212.7 | 213.2 | 0.6 |
| tt | 1.8 | 1 | (run lost: out of memory on the shared machine) | | | | | | | 262.9 | |
| tt | 1.8 | 2 | (run lost: out of memory on the shared machine) | | | | | | | 331.4 | |
| tt | 1.8 | 3 | 0.6291 | 0.8224 | 0.9723 | 0.6090 | 363.3 | 1.035 | 375.9 | 370.7 | 5.2 |
| tt | 1.6 | 0 | 0.4380 | 0.6327 | 0.7967 | 0.6188 | 177.9 | 1.027 | 182.7 | 184.6 | 1.9 |
| tt | 1.6 | 1 | 0.4380 | 0.6327 | 0.7955 | 0.5748 | 220.7 | 1.027 | 226.6 | 226.3 | 0.4 |
| tt | 1.6 | 2 | 0.4380 | 0.6327 | 0.7945 | 0.5151 | 279.3 | 1.027 | 286.8 | 283.9 | 3.0 |
| tt | 1.6 | 3 | 0.4380 | 0.6327 | 0.7940 | 0.4818 | 312.2 | 1.027 | 320.6 | 316.7 | 3.9 |
| ss | 1.6 | 0 | 0.4384 | 0.6314 | 0.7448 | 0.5690 | 175.8 | 1.036 | 182.2 | 187.7 | 5.5 |
| ss | 1.6 | 1 | 0.4384 | 0.6314 | 0.7440 | 0.5269 | 217.2 | 1.036 | 225.0 | 228.4 | 3.4 |
| ss | 1.6 | 2 | 0.4384 | 0.6314 | 0.7433 | 0.4716 | 271.8 | 1.036 | 281.6 | 282.9 | 1.3 |
| ss | 1.6 | 3 | 0.4384 | 0.6314 | 0.7431 | 0.4410 | 302.1 | 1.036 | 313.0 | 313.4 | 0.4 |
| ff | 1.8 | 0 | 0.6301 | 0.8188 | 1.0145 | 0.8091 | 205.4 | 1.060 | 217.7 | 214.3 | 3.4 |
| ff | 1.8 | 3 | 0.6301 | 0.8188 | 1.0117 | 0.6474 | 364.3 | 1.060 | 386.1 | 376.6 | 9.4 |

Not yet simulated with this version of the bench: ss 1.8 V, ff 1.6 V, ff 1.8 V codes 1-2, tt 1.8 V codes 1-2 (see the report of issue 7).
Worst error so far 9.4 mV (ff 1.8 V, code 3; limit 10 mV), then 5.5 mV (ss 1.6 V, code 0). The raw pad
difference under-reads alpha by 3-6 % (G = 1.03-1.06);
the first version of the bench reported 6-12 % (G = 1.05-1.11) because its charge integral was wrong (see 5).

### 4.2 Residual error and its cause
The bitline in R1/R2 does not sit exactly at VPCL when the window opens: the falling PCH edge kicks it
~48 mV low (0.652 V for vr1 = 0.7 V at tt 1.8 V; the bench prints the level). The kick is nearly the same at
vr1 and vr2, so it cancels in G except for its difference over the 0.2 V span. Second, the precharge has a
memory of ~4 % of the level the line starts from, and P and W start from different levels (the bus level
after the window), so the Vpre seen in pattern P differs by 1-2 mV from the Vpre of the write seen on the
isolated line. The remaining 0-9.4 mV (largest at ff 1.8 V, code 3, where alpha is largest) are these two effects plus ~+-1 mV of simulation noise (below).

## 5. How the bench simulates it (and what it does not)
* Whole tile with KLU, pins as of the RD change (`... WEN RD DLY0 ...`, RD = 0). The pad's 3 us settling x 4
  patterns cannot be simulated on the tile, so the bench finds the settled reading directly: the bus is forced
  at two levels 30 mV apart near the reading, the charge the line delivers per cycle Q(V) is counted, and the
  reading is where Q(V) = T I_load(V). This is exact for the average level (the 10 pF only sets the time to
  get there and a 0.15 mV ripple).
* Five transients, each from the operating point (fourth session): the reference (pad disconnected, 2 cycles,
  20 ns), then W, P, R1, R2 with 3 cycles each (settle at l1, count at l1, count at l2), the sources set with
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
  now those of the tile benches (reltol 2e-3, abstol 1e-10, vntol 1e-5, Gear, cshunt 0.1 fF): with reltol 1e-3 /
  abstol 1e-12 one extracted run did not finish in 60 min; now one takes ~3 min.
* I_load(V) comes from the kit's sky130_fd_io__top_analog_pad with the 10 pF || 10 MOhm load, DC-solved in a
  second small circuit ($outdir/padload.cir, now at the run's corner and temperature): g = 1.0013e-7 S,
  i0 = -0.16 nA at tt 27 C. With the kit pad in the same matrix as the tile, ngspice's KLU stalls at the first
  picoseconds (timestep ~1e-17 s); hence the two circuits.
* Cost: about 17 s of netlist expansion (the kit's model library), ~5 s operating point, the rest transient;
  70-80 s per run with two runs side by side on this (shared) machine, ~2 min alone under load. Each ngspice
  process holds ~2.5 GB: more than ~8 at once exhaust this 24 GB machine (the out-of-memory killer fired).
* Extracted view: the flat coupling-C tile netlist (tile.pexc.spice); see section 4 for its results. (The R+C
  tile netlist first tried joined VDDA and VSS through extresist's resistor network; README.md.)
* Not simulated: 85 C / -40 C, sf/fs, mismatch between columns, the tester's VPCL accuracy (an error dV in
  vr2-vr1 scales alpha by dV/0.2 V: 1 mV -> 0.5 %).
