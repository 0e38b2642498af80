* calibration: alpha calibration through the analog pad, the steps of docs/measurement_plan.md on the tile.
*@cells  tile
*@figures alpha_cal_err alpha_pad_reading alpha_bl alpha_inferred pad_pre pad_w pad_ref1 pad_ref2 cal_gain cal_cb cal_cb_pre cal_settle_tau
* Method (docs/measurement_plan.md): the written bitline floats, so it cannot be held for the pad. It is
* SAMPLED: the write cycle (T = 24.5 ns) repeats with PCH high 0.1-3.05 ns, then SEL0/SELB0 connect
* column 0 to the pad bus for tw = 8 ns once per cycle, either at tps = 5.5 ns, before WE (pattern P: reads
* the precharge level), or 1.5 ns after WE fell (pattern W: reads the written level); WE0 is high
* 13.7-14.7 ns (no word line: WEN = RD = 0). Timing parameters tw, tps, tdw below.
* Why tw = 8 ns (fifth session): at 1.6 V the P window sits at ~0.8 V where the transmission gate is weakest
* (nMOS near off, pMOS at Vsg ~ 0.8 V): tau = Ron Cb up to ~2 ns. With the earlier 2 ns window the line gave
* the bus only ~2/3 of its charge in P but all of it in W, R1, R2, so P saw another gain than the references
* (errors 14-16 mV). With tw = 8 ns every window settles (cal_cb_pre vs cal_cb tells).
* Per cycle the bitline (Cb) shares with the bus and the pad settles (in ~T*Cpad/Cb, 3-8 us) where the
* charge it gets per cycle equals T * I_load: P = (Vx + K)/G with G = 1 + T/(R Cb) + c/Cb (probe R and the
* mux channel charge c*P returned at turn-off) - a gain/offset error of 5-15 %, not usable raw.
* The sampler is calibrated in place by two REFERENCE patterns R1/R2: no write (WE low), VPCL (the
* low-swing precharge-load supply) at vr1 = VDD-1.1 V / vr2 = VDD-0.9 V: the load, now a switch, sets the
* bitline to ~vr; same window as P. Then (plan's formula)
*   alpha_inferred = (P_pre - P_w) * (vr2 - vr1) / (P_r2 - P_r1)       (R, Cb, Cpad, c, K drop out).
* Simulation shortcut (the full tile cannot run 4 x ~60 us): the pad settles where the charge the bitline
* delivers per cycle, Q(V), equals T * I_load(V). Q(V) = a + b V: the bus PAD_BL is FORCED at two levels
* near the expected reading; per pattern 3 cycles: one settling cycle at l1, Q counted over one cycle at
* l1 and one cycle at l2 = l1 + 30 mV; b ~ -Cb. I_load(V): the kit's sky130_fd_io__top_analog_pad
* (pad_core = bus) with 10 pF || 10 MOhm on its pad, DC-solved in a second circuit written to
* $outdir/padload.cir at the run's corner and temperature (the kit pad in the same matrix as the tile stalls
* KLU at the first ps). The 10 pF sets only the settling time, not the level.
* Five transients, each from the operating point: 2 cycles reference (every SEL low: pad disconnected), then
* 3 cycles for each of W, P, R1, R2 (sources re-programmed with alter before each run).
* Reference: alpha_bl = v(BL0) just before WE minus v(BL0) just before the W window opens (1.5 ns after WE
* fell: the written line has settled with its data line), 2nd cycle, pad disconnected.
* alpha_cal_err = |alpha_inferred - alpha_bl|; alpha_pad_reading = P_pre - P_w (raw pad difference);
* pad_pre, pad_w, pad_ref1, pad_ref2 = the readings; cal_cb / cal_cb_pre = charge per volt the line gives
* the bus in W / in P (equal when both windows settle).
* Column 0 (even: WE0, D0), all even columns written (D<k>=1, BL low), odd columns idle; baseline column
* parked low (PCHB high, DX=DBX=WEX=1) so its off slice leaks ~0. No .ic: the cells start from the
* operating point (word lines low, so the cells do not touch the bitlines beyond leakage).
* tw: sampling window (s); override with -params tw=...
* tps: P window start (PCH falls at 3.05 ns); tdw: WE fall to W window start
.param tw=8e-9 tps=5.5e-9 tdw=1.5e-9
.csparam tw=8e-9 tps=5.5e-9 tdw=1.5e-9
.param t0v={(code-(code>1.5 ? 2 : 0))>0.5 ? vdd : 0}
.param t1v={code>1.5 ? vdd : 0}
* tolerances of the tile benches, Gear, 0.3 fF per node (bench/gen_benches.tcl): with reltol 1e-3, abstol 1e-12
* the extracted tile did not finish one run in 60 min; with these it takes ~3-5 min
.options klu reltol=2e-3 abstol=1e-10 vntol=1e-5 method=gear cshunt=3e-16
VVDD vddp 0 {vdd}
VVDDA vdda 0 {vdd}
VVPCL vpcl 0 PULSE({vdd} {vdd} 1 50p 50p 1 2)
VVDDAX vddax 0 {vdd}
VVPCX vpcx 0 {vdd}
VT0 t0 0 {t0v}
VT1 t1 0 {t1v}
VHI hi 0 {vdd}
* cycle sources, re-programmed per pattern in .control
VPCH pch 0 PULSE(0 {vdd} 0.1n 50p 50p 2.9n {tps+2*tw+tdw+1.5n})
VWE we0 0 PULSE(0 {vdd} {tps+tw+0.2n} 50p 50p 0.9n {tps+2*tw+tdw+1.5n})
VSEL sel0 0 PULSE(0 0 {tps} 50p 50p {tw} {tps+2*tw+tdw+1.5n})
VSELB selb0 0 PULSE({vdd} {vdd} {tps} 50p 50p {tw} {tps+2*tw+tdw+1.5n})
* tile pins: A0-A3 WEN RD DLY0 DLY1 PCH PCHB WE0 WE1 T0 T1 CS CSB SAE D0-D7 DB0-DB7 Q0-Q7 QB0-QB7 DX DBX WEX
* QX QBX SEL0-SEL16 SELB0-SELB16 PAD_BL PAD_BLB VDD VSS VDDA VPCL VDDAX VPCX
XTILE 0 0 0 0 0 0 0 0 pch hi we0 0 t0 t1 0 hi 0
+ hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 hi hi hi qx qbx
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ selb0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ pad_bl pad_blb vddp 0 vdda vpcl vddax vpcx tile
* the pad buses are forced (shortcut above); PAD_BLB near its expected level (only BLB0 sees it)
VF1 pad_bl 0 PULSE(0.8 0.8 1 0.2n 0.2n 1 2)
VF2 pad_blb 0 PULSE(1.0 1.0 1 0.2n 0.2n 1 2)
* charge counter (bench only): v(nq) = charge delivered into PAD_BL / 100 fF, integrated by the simulator with
* the circuit's own integration formula (a trapezoid "meas integ" of i(vf1) is off by up to 0.1 fC per cycle
* after each breakpoint, where ngspice drops to first order: ~3 mV of pad reading)
FQ 0 nq vf1 1
CQ nq 0 100f
.ic v(nq)=0
.control
set noaskquit
* node names of column 0's bitlines in this view (the extracted tile names the net at the write driver)
set blnode = "xtile.bl0"
set blbnode = "xtile.blb0"
strstr isext "$outdir" "_ext_"
if $isext >= 0
  set blnode = "xtile.xwd0/bl"
  set blbnode = "xtile.xwd0/blb"
end
* the run's corner, from the run folder name (<corner>_<vdd>_<temp>_<view>_c<code>), for the pad models
set corner = tt
foreach cc tt ss ff sf fs
  strstr cpos "$outdir" "/{$cc}_"
  if $cpos >= 0
    set corner = $cc
  end
end
save v($blnode) v($blbnode) v(nq)
* cycle: P window from tps, WE from tps + tw + 0.2 ns (0.9 ns flat, low again 1.0 ns later), W window
* from WE low + tdw, T = tps + 2 tw + tdw + 1.5 ns (0.2 ns after the W window closes); defaults: T = 24.5 ns,
* P 5.5-13.6 ns, WE 13.7-14.7 ns, W 16.2-24.3 ns.
* Why the windows open late: CS = 0 ties BL0 through the column mux to its sense latch's data line DL0.
* PCH's falling edge kicks BL down but not DL; the two equalize through the mux over ~1 ns (schematic tt
* 1.6 V: BL 0.800 V at 3.1 ns, 0.833 at 3.3 ns, 0.842 at 4 ns). After WE the written BL rises again as DL
* shares (extracted tt 1.6 V: 0.623 V 0.1 ns after WE fell, 0.632 V 1.5 ns after). A window that opens in
* such a transient sees another effective capacitance than the references; the earlier P window (3.3 ns)
* did. alpha_bl is taken at the settled levels: BL just before WE minus BL just before the W window.
let tpv = tps + 2 * tw + tdw + 1.5e-9
let twev = tps + tw + 0.2e-9
let tswv = twev + 1.0e-9 + tdw
let tspv = tps
set tsp = "$&tspv"
set tp = "$&tpv"
let t2v = 2 * tpv
let t2bv = 2 * tpv + 0.2e-9
let t3v = 3 * tpv + 0.2e-9
let tendv = 3 * tpv + 0.3e-9
set t2 = "$&t2v"
set t2b = "$&t2bv"
set t3 = "$&t3v"
set tend = "$&tendv"
set tw_s = "$&tw"
set twe = "$&twev"
set tsw = "$&tswv"
let vr1 = vdd - 1.1
let vr2 = vdd - 0.9
set vr1_s = "$&vr1"
set vr2_s = "$&vr2"
set vdd_s = "$&vdd"
* ---- reference: 2 cycles, pad disconnected (every SEL low); alpha on the bitline itself, 2nd cycle
let trefv = 2 * tpv
let tprev = tpv + twev - 0.05e-9
let twrv = tpv + tswv - 0.05e-9
let tp1v = tpv + tspv - 0.05e-9
let tp2v = tpv + tspv + 1e-9
let tw2v = tpv + twev + 1.1e-9
set tp1 = "$&tp1v"
set tp2 = "$&tp2v"
set tw2 = "$&tw2v"
set tref = "$&trefv"
set tpre = "$&tprev"
set twr = "$&twrv"
tran 20p $tref 0 200p
meas tran vpre_bl find v($blnode) at=$tpre
meas tran vw_bl find v($blnode) at=$twr
meas tran vblb_w find v($blbnode) at=$twr
let abl = vpre_bl - vw_bl
set abl_s = "$&abl"
set vpre_s = "$&vpre_bl"
set vw_s = "$&vw_bl"
set vblbw_s = "$&vblb_w"
echo "INFO ref vpre $&vpre_bl vw $&vw_bl blb_after_we $&vblb_w alpha $&abl"
* how the line moves between the windows' openings and WE (the column mux ties it to the data line DL)
meas tran bl_p1 find v($blnode) at=$tp1
meas tran bl_p2 find v($blnode) at=$tp2
meas tran bl_w2 find v($blnode) at=$tw2
echo "INFO ref bl at P window open $&bl_p1, +1 ns $&bl_p2, before WE $&vpre_bl; 0.1 ns after WE fell $&bl_w2, at W window open $&vw_bl"
* ---- sampled patterns, pad connected tw per cycle: 1 W (window after WE), 2 P (before WE), 3 R1 and
* 4 R2 (no write, VPCL = vr1 / vr2: the load passes a known level to the bitline). In R1/R2 PCH is high
* 0.1-1.55 ns and falls in 3 ns (to 0 at 4.55 ns, 0.95 ns before the window): the load's channel charge
* flows back to VPCL while it still conducts. With the earlier 1 ns edge the line sat 43 / 39 mV below
* vr1 / vr2 (schematic tt 1.6 V): a kick that depends on the level is a gain error of the references
* (2.2 %, 6 mV of alpha); with 3 ns 40 / 39 mV.
* PAD_BLB is forced where its own probe would settle: the level of BLB (in W the keeper holds BLB near the
* precharge level). Forced at the written level instead, BLB fell ~0.3 V in every W window and its coupling
* to BL (extracted: adjacent lines) pulled the W reading ~10 mV low.
* One transient of 3 cycles per pattern, sources set before it (alter, then a fresh tran - no
* stop/resume: on the extracted tile a resumed run after re-programmed sources stalled at the next
* edge): cycle 0-T settles with the bus at l1, Q1 = charge over T..2T (bus at l1), the bus steps to
* l2 = l1 + 30 mV at 2T (0.2 ns ramp, SEL off), Q2 = charge over 2T+0.2n..3T+0.2n.
* the forced levels sit near the expected reading (gain gk and offset ro seen in the fifth session's runs),
* so the fitted Q(V) is not extrapolated far
set gk = 0.92
set ro = 0.036
if $isext >= 0
  set gk = 0.98
  set ro = 0.02
end
foreach run 1 2 3 4
  if $run = 1
    set ts = $tsw
    set gx = "$gk * $vw_s"
    set bx = "$gk * $vblbw_s"
    set wev = $vdd_s
    set vpcl = $vdd_s
    set pchw = 2.9n
    set pchf = 50p
  end
  if $run = 2
    set ts = $tsp
    set gx = "$gk * $vpre_s"
    set bx = "$gk * $vpre_s"
  end
  if $run = 3
    set gx = "$gk * $vr1_s - $ro"
    set bx = "$gk * $vr1_s - $ro"
    set wev = 0
    set vpcl = $vr1_s
    set pchw = 1.4n
    set pchf = 3n
  end
  if $run = 4
    set gx = "$gk * $vr2_s - $ro"
    set bx = "$gk * $vr2_s - $ro"
    set vpcl = $vr2_s
  end
  let l1 = $gx - 0.015
  let l2 = l1 + 0.03
  let vblbg = $bx
  set l1_s = "$&l1"
  set l2_s = "$&l2"
  set vblbg_s = "$&vblbg"
  alter @vvpcl[pulse] = [ $vpcl $vpcl 1 50p 50p 1 2 ]
  alter @vpch[pulse] = [ 0 $vdd_s 0.1n 50p $pchf $pchw $tp ]
  alter @vwe[pulse] = [ 0 $wev $twe 50p 50p 0.9n $tp ]
  alter @vsel[pulse] = [ 0 $vdd_s $ts 50p 50p $tw_s $tp ]
  alter @vselb[pulse] = [ $vdd_s 0 $ts 50p 50p $tw_s $tp ]
  alter @vf1[pulse] = [ $l1_s $l2_s $t2 0.2n 0.2n 1 2 ]
  alter @vf2[pulse] = [ $vblbg_s $vblbg_s 1 0.2n 0.2n 1 2 ]
  tran 20p $tend 0 200p
  meas tran n1a find v(nq) at=$tp
  meas tran n1b find v(nq) at=$t2
  meas tran n2a find v(nq) at=$t2b
  meas tran n2b find v(nq) at=$t3
  let q1 = (n1b - n1a) * 100e-15
  let q2 = (n2b - n2a) * 100e-15
  let qb = (q2 - q1) / ($l2_s - $l1_s)
  let qav = q1 - qb * $l1_s
  set qa$run = "$&qav"
  set qb$run = "$&qb"
  let tbw = $tp + $ts - 0.05e-9
  meas tran vbw find v($blnode) at=$&tbw
  set vbw$run = "$&vbw"
  echo "INFO run $run level $l1_s q $&q1 $&q2 slope $&qb bl_before_window $&vbw"
end
* ---- the pad side: kit analog pad + 10 pF || 10 MOhm, DC current drawn from the bus at 0.6 and 1.2 V
echo "* padload: kit analog pad with the instrument load, bus side forced" > padload.cir
echo ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner" >> padload.cir
echo ".include \$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice" >> padload.cir
echo ".temp $&tempc" >> padload.cir
echo "VVDD vddp 0 $&vdd" >> padload.cir
echo "VIO vio 0 3.3" >> padload.cir
echo "VBUS bus 0 0.6" >> padload.cir
echo "XPAD1 0 0 pad1 bus vddp vddp vio vio vio 0 0 0 0 vio sky130_fd_io__top_analog_pad" >> padload.cir
echo "CP1 pad1 0 10p" >> padload.cir
echo "RP1 pad1 0 10meg" >> padload.cir
echo ".end" >> padload.cir
* relative: the run folder is the working folder, and ngspice lowercases the paths of echo redirection and source (a checkout
* path with capitals, e.g. a mktemp folder, was not found)
source padload.cir
dc vbus 0.6 1.2 0.6
let il = -i(vbus)
let gl = (il[1] - il[0]) / 0.6
let i0 = il[0] - gl * 0.6
echo "INFO pad load ($corner) g $&gl S  i0 $&i0 A"
* ---- steady pad readings: qa + qb V = T (i0 + gl V)  ->  V = (qa - T i0) / (T gl - qb)
let pw = ($qa1 - $tp * i0) / ($tp * gl - $qb1)
let pp = ($qa2 - $tp * i0) / ($tp * gl - $qb2)
let pr1 = ($qa3 - $tp * i0) / ($tp * gl - $qb3)
let pr2 = ($qa4 - $tp * i0) / ($tp * gl - $qb4)
* ---- the plan's formula: the two reference readings map pad volts to bitline volts (gain, offset)
let gain = ($vr2_s - $vr1_s) / (pr2 - pr1)
let ainf = (pp - pw) * gain
let vpre_inf = $vr1_s + (pp - pr1) * gain
let vw_inf = $vr1_s + (pw - pr1) * gain
let araw = pp - pw
let err = abs(ainf - $abl_s)
let cbe = -1 * $qb1
let cbp = -1 * $qb2
let tset = $tp * 10.2e-12 / cbe
echo "RESULT alpha_cal_err $&err"
echo "RESULT alpha_pad_reading $&araw"
echo "RESULT alpha_bl $abl_s"
echo "RESULT alpha_inferred $&ainf"
echo "RESULT pad_pre $&pp"
echo "RESULT pad_w $&pw"
echo "RESULT pad_ref1 $&pr1"
echo "RESULT pad_ref2 $&pr2"
echo "RESULT cal_gain $&gain"
echo "RESULT cal_cb $&cbe"
echo "RESULT cal_cb_pre $&cbp"
echo "RESULT cal_settle_tau $&tset"
echo "INFO vref $vr1_s $vr2_s; bitline before window in R1 R2: $vbw3 $vbw4"
echo "INFO inferred vpre $&vpre_inf (bitline $vpre_s) vw $&vw_inf (bitline $vw_s)"
.endc
