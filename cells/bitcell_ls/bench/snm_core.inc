* snm_core.inc: the whole-cell static noise margin of bitcell_ls, shared by hold_snm.spice and read_snm.spice.
* The bench sets .param wlon (0 hold, 1 read) and, in a .control block before this include, the string
* variables snmfig, snmtied, snmfixerr, snmtwin and snmvbl (its figure names). Needs bitcell_ls_split (the bench's *@split
* line: scripts/sweep.tcl derives it from the cell netlist of the run's view, the schematic or the R+C extraction,
* or a planted FAULT_DIR copy) and precharge_nload (for the bitline level). Method, results and history: cells/bitcell_ls/README.md.
*
* The split cell is the whole cell (one shared source-switch node S, closed: SW = VDD) with the gates driven by
* Q moved to port QI and the gates driven by QB to port QBI. Inverter A: QBI -> Q; inverter B: QI -> QB.
* 1. Bitline level: column_precharge.inc (the column precharge_level.spice measures: precharge_nload on its
*    column load, 3.0 ns after PCH rises, same corner/supply/temperature/view); BL and BLB of every SNM instance
*    are then held at v(bl) and v(blb) of that run by ideal sources (probes of the bench, not part of the cell).
* 2. Butterfly (Seevinck, rotated axes u = (Q-QB)/sqrt2, v = (Q+QB)/sqrt2): curve 1 = inverter A (QBI set by a
*    B source on the axis u) with QI tied to Q through a source of value t; curve 2 = inverter B (QI set on u)
*    with QBI tied to QB through a source of value t. One DC sweep of u gives both curves at the same u; a lobe's
*    SNM is the largest v-distance between its curves / sqrt2 (the side of the largest square). Lobe 1 (u > 0)
*    holds Q = 1, lobe 2 (u < 0) Q = 0; each lobe has its own pair of instances (lobe 2's on the mirrored
*    axis, so the sweeps after the first cover u >= 0 only).
*    t = 0 (QI tied to Q and QBI to QB by 0 V sources) is the plain butterfly, printed as <snmfig>_tied. With the
*    shared S it is not the noise margin: the other inverter's input moves the S node, and a static noise n in
*    series with both inputs moves that input by n (the twin below). So each lobe's curves are taken again with
*    the ties at the noise the lobe tolerates (lobe 1: QI = Q - t, QBI = QB + t; lobe 2: QI = Q + t,
*    QBI = QB - t; t = that lobe's SNM of the previous sweep), nfix = 4 sweeps in all (a count; the change
*    per sweep shrinks 7- to 30-fold, alternating in sign: read ff 1.8 V 85 C ext -22.5, +3.1 mV); then the square's corners are the cell's own state at noise t and the figure is the
*    static noise margin of the whole cell. RESULT <snmfig> = min of the two lobes of the last sweep; the last
*    sweep's change is printed (<snmfig>_fixerr). For two independent inverters t changes nothing.
* 3. Twin (<snmfig>_twin): DC noise sources n in series with both inverter inputs, opposite sense, each lobe in
*    the polarity that destroys its state: lobe 1 (Q = 1) QI = Q - n, QBI = QB + n; lobe 2 (Q = 0) QI = Q + n,
*    QBI = QB - n. The flip voltage is bisected (nbis = 12 steps on [0, VDD/2], 0.2 mV at 1.8 V). Each trial is
*    one slow transient, no .nodeset and no DC state guess: n starts at -VDD (the cell then has one stable state,
*    the lobe's own, so the initial operating point is unique; checked), ramps to the trial value over tramp and
*    is held for thold; the state at the end (sign of Q - QB) says whether the cell flipped. A first trial at
*    VDD/2 must flip both lobes (else no twin result). The twin is the min of the two lobes' flip voltages.
*    Why a transient, and why 100 ns: the driver runs ngspice in HSPICE compatibility (ngbehavior=hsa), where
*    every point of a DC sweep is a fresh operating point (gmin stepping), so a DC sweep does not follow the
*    state and lands in either one once both exist (tried at sf 1.6 V -40 C read: 43 mV for 102 mV sch, 0.1 mV
*    for 75 mV ext; even without hsa a DC sweep of this cell jumped between the states at tt 1.8 V 27 C);
*    and near the flip voltage the
*    cell leaves its vanished state slowly: at sf 1.6 V -40 C extracted (read) the flip took 13, 21, 38 and
*    80 ns at 25, 10, 3 and 1 mV past it. With thold = 100 ns the twin reads at most about 1 mV high there.
* Butterfly and twin are one quantity for two independent inverters (checked with a second switch, S split in
* two, tt 1.8 V 27 C read sch: 182.16 vs 182.26 mV). On the whole cell the shared S couples them: with 0 V ties
* the other inverter's input is Q in the butterfly but Q - n in the twin, so they part where n is large (read at
* the CI points, 30 fF column: the tied butterfly 10-20 mV above the twin); with the ties at t (part 2) they agree
* within 0.3 mV over the sign-off coverage. See docs/snm_whole_cell.md.
.param nfix=4 nbis=12 tramp=10n thold=100n
.csparam nfixed={nfix} nbisect={nbis} ttwin={tramp+thold}
.include ../../precharge_nload/bench/column_precharge.inc
VDD vdd 0 {vdd}
VWL wl 0 {wlon*vdd}
VSW sw 0 {vdd}
VBLH blh 0 0
VBLBH blbh 0 0
* butterfly: lobe 1 = curves 1 and 2 of XC1, XC2 (ties VTC1, VTC2); lobe 2 = XC3, XC4 (VTC3, VTC4), on the
* mirrored axis (-u), so that u > 0 covers both lobes
VU u 0 0
XC1 blh blbh wl sw vdd 0 q1 qb1 qi1 qbi1 bitcell_ls_split
VTC1 qi1 q1 0
BU1 qbi1 0 V=v(q1)-1.41421356*v(u)
XC2 blh blbh wl sw vdd 0 q2 qb2 qi2 qbi2 bitcell_ls_split
VTC2 qbi2 qb2 0
BU2 qi2 0 V=v(qb2)+1.41421356*v(u)
XC3 blh blbh wl sw vdd 0 q5 qb5 qi5 qbi5 bitcell_ls_split
VTC3 qi5 q5 0
BU3 qbi5 0 V=v(q5)+1.41421356*v(u)
XC4 blh blbh wl sw vdd 0 q6 qb6 qi6 qbi6 bitcell_ls_split
VTC4 qbi6 qb6 0
BU4 qi6 0 V=v(qb6)-1.41421356*v(u)
* twin: n1 (lobe 1) and n2 (lobe 2) ramp from -VDD to the trial values VT1, VT2 (r: 0 -> 1 over tramp)
VR r 0 PWL(0 0 {tramp} 1)
VT1 t1 0 0
VT2 t2 0 0
BN1 n1 0 V=-{vdd}+(v(t1)+{vdd})*v(r)
BN2 n2 0 V=-{vdd}+(v(t2)+{vdd})*v(r)
XT1 blh blbh wl sw vdd 0 q3 qb3 qi3 qbi3 bitcell_ls_split
EQI3 qi3 q3 n1 0 -1
EQBI3 qbi3 qb3 n1 0 1
XT2 blh blbh wl sw vdd 0 q4 qb4 qi4 qbi4 bitcell_ls_split
EQI4 qi4 q4 n2 0 1
EQBI4 qbi4 qb4 n2 0 -1
.control
save v(bl) v(blb) v(u) v(q1) v(qbi1) v(qi2) v(qb2) v(q5) v(qbi5) v(qi6) v(qb6) v(q3) v(qb3) v(q4) v(qb4)
* 1. the bitline level
let tstop = tread + 50p
tran 5p $&tstop uic
meas tran vbl find v(bl) at=$&tread
meas tran vblb find v(blb) at=$&tread
alter VBLH dc = $&vbl
alter VBLBH dc = $&vblb
echo "RESULT $snmvbl $&vbl"
* 2. butterfly: sweep j = 0 with the ties at 0 V (the plain butterfly), then the ties at each lobe's last SNM
let vmax = vdd/1.41421356
let vmin = -vmax
set vm = "$&vmax"
set vn = "$&vmin"
set nf = "$&nfixed"
set t1 = 0
set t2 = 0
set fixerr = 0
set jj = 0
while $jj < $nf
  alter VTC1 dc = -$t1
  alter VTC2 dc = $t1
  alter VTC3 dc = $t2
  alter VTC4 dc = -$t2
  if $jj eq 0
    dc VU $vn $vm 0.002
  else
    dc VU 0 $vm 0.002
  end
  let d1 = (v(q1)+v(qbi1))/1.41421356 - (v(qi2)+v(qb2))/1.41421356
  let d2 = (v(q5)+v(qbi5))/1.41421356 - (v(qi6)+v(qb6))/1.41421356
  let inb1 = (v(qbi1) ge -0.001)*(v(qbi1) le vdd+0.001)*(v(qi2) ge -0.001)*(v(qi2) le vdd+0.001)
  let inb2 = (v(qbi5) ge -0.001)*(v(qbi5) le vdd+0.001)*(v(qi6) ge -0.001)*(v(qi6) le vdd+0.001)
  let lobe1 = vecmax(d1*(v(u) gt 0)*inb1)/1.41421356
  let lobe2 = vecmax(-d2*(v(u) gt 0)*inb2)/1.41421356
  let ch = abs(lobe1 - $t1)
  if abs(lobe2 - $t2) gt ch
    let ch = abs(lobe2 - $t2)
  end
  let snm = lobe1
  if lobe2 lt lobe1
    let snm = lobe2
  end
  echo "butterfly sweep $jj (ties $t1 / $t2 V): lobes Q=1 $&lobe1 V, Q=0 $&lobe2 V"
  if $jj eq 0
    echo "RESULT $snmtied $&snm"
    wrdata {$outdir}/butterfly.txt v(q1) v(qbi1) v(qi2) v(qb2)
  end
  set t1 = "$&lobe1"
  set t2 = "$&lobe2"
  set fixerr = "$&ch"
  set snmv = "$&snm"
  let j1 = $jj + 1
  set jj = "$&j1"
  destroy
end
echo "RESULT $snmfig $snmv"
echo "RESULT $snmfixerr $fixerr"
* 3. twin: bisection of the flip voltage of each lobe, one slow transient per step (string variables only: each
* analysis makes a new current plot). Step k = -1 is the check at VDD/2.
let half = vdd/2
set lo1 = 0
set lo2 = 0
set hi1 = "$&half"
set hi2 = "$&half"
set twinok = 1
set kk = -1
set nb = "$&nbisect"
set ttw = "$&ttwin"
while $kk < $nb
  set m1 = $hi1
  set m2 = $hi2
  if $kk ge 0
    let mm1 = ($lo1+$hi1)/2
    let mm2 = ($lo2+$hi2)/2
    set m1 = "$&mm1"
    set m2 = "$&mm2"
  end
  alter VT1 dc = $m1
  alter VT2 dc = $m2
  tran 100p $ttw 0 500p
  let e = length(v(q3)) - 1
  let s1 = v(q3)[0] - v(qb3)[0]
  let s2 = v(q4)[0] - v(qb4)[0]
  let f1 = v(q3)[e] - v(qb3)[e]
  let f2 = v(q4)[e] - v(qb4)[e]
  if s1 le 0
    set twinok = 0
    echo "twin: lobe 1 did not start in Q = 1 (Q - QB = $&s1 V)"
  end
  if s2 ge 0
    set twinok = 0
    echo "twin: lobe 2 did not start in Q = 0 (Q - QB = $&s2 V)"
  end
  if $kk lt 0
    if f1 gt 0
      set twinok = 0
      echo "twin: lobe 1 kept its state at n = VDD/2"
    end
    if f2 lt 0
      set twinok = 0
      echo "twin: lobe 2 kept its state at n = VDD/2"
    end
  else
    if f1 lt 0
      set hi1 = $m1
    else
      set lo1 = $m1
    end
    if f2 gt 0
      set hi2 = $m2
    else
      set lo2 = $m2
    end
  end
  let k1 = $kk + 1
  set kk = "$&k1"
  destroy
end
let tw1 = ($lo1+$hi1)/2
let tw2 = ($lo2+$hi2)/2
let tw = tw1
if tw2 lt tw1
  let tw = tw2
end
echo "twin lobes: Q=1 $&tw1 V, Q=0 $&tw2 V"
if $twinok eq 1
  echo "RESULT $snmtwin $&tw"
end
.endc
