* snm_core.inc: the whole-cell static noise margin of bitcell_ls, shared by hold_snm.spice and read_snm.spice.
* The bench sets .param wlon (0 hold, 1 read) and, in a .control block before this include, the string
* variables snmfig, snmtwin and snmvbl (its three figure names). Needs bitcell_ls_split (the bench's *@split
* line: scripts/sweep.tcl derives it from the cell netlist of the run's view, the schematic or the R+C extraction,
* or a planted FAULT_DIR copy) and precharge_nload (for the bitline level). Method, results and history: cells/bitcell_ls/README.md.
*
* The split cell is the whole cell (one shared source-switch node S, closed: SW = VDD) with the gates driven by
* Q moved to port QI and the gates driven by QB to port QBI. Inverter A: QBI -> Q; inverter B: QI -> QB.
* 1. Bitline level: column_precharge.inc (the column precharge_level.spice measures: precharge_nload on its
*    column load, 3.0 ns after PCH rises, same corner/supply/temperature/view); BL and BLB of every SNM instance
*    are then held at v(bl) and v(blb) of that run by ideal sources (probes of the bench, not part of the cell).
* 2. Butterfly (Seevinck, rotated axes u = (Q-QB)/sqrt2, v = (Q+QB)/sqrt2): curve 1 = inverter A with QI tied to
*    Q (0 V source), QBI set by a B source on the rotated axis u; curve 2 = inverter B with QBI tied to QB, QI set
*    on u. One DC sweep of u gives both curves at the same u; each lobe's SNM is the largest v-distance between the
*    curves over that lobe / sqrt2 (the side of the largest square), lobe 1 (u > 0) holds Q = 1, lobe 2 Q = 0.
*    RESULT <snmfig> = min of the two lobes.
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
* two, tt 1.8 V 27 C read sch: 182.16 vs 182.26 mV). On the whole cell the shared S couples them: the other
* inverter's input is Q (tied) in the butterfly but Q - n in the twin, so they part where n is large (read at
* the CI points: twin 10-20 mV below the butterfly); see docs/snm_whole_cell.md.
.param nbis=12 tramp=10n thold=100n
.csparam nbisect={nbis} ttwin={tramp+thold}
.include ../../precharge_nload/bench/column_precharge.inc
VDD vdd 0 {vdd}
VWL wl 0 {wlon*vdd}
VSW sw 0 {vdd}
VBLH blh 0 0
VBLBH blbh 0 0
* butterfly: curve 1 (inverter A), curve 2 (inverter B)
VU u 0 0
XB1 blh blbh wl sw vdd 0 q1 qb1 qi1 qbi1 bitcell_ls_split
VTIE1 qi1 q1 0
BU1 qbi1 0 V=v(q1)-1.41421356*v(u)
XB2 blh blbh wl sw vdd 0 q2 qb2 qi2 qbi2 bitcell_ls_split
VTIE2 qbi2 qb2 0
BU2 qi2 0 V=v(qb2)+1.41421356*v(u)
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
save v(bl) v(blb) v(u) v(q1) v(qbi1) v(qi2) v(qb2) v(q3) v(qb3) v(q4) v(qb4)
* 1. the bitline level
let tstop = tread + 50p
tran 5p $&tstop uic
meas tran vbl find v(bl) at=$&tread
meas tran vblb find v(blb) at=$&tread
alter VBLH dc = $&vbl
alter VBLBH dc = $&vblb
echo "RESULT $snmvbl $&vbl"
* 2. butterfly
let vmax = vdd/1.41421356
let vmin = -vmax
set vm = "$&vmax"
set vn = "$&vmin"
dc VU $vn $vm 0.002
let v1 = (v(q1)+v(qbi1))/1.41421356
let v2 = (v(qi2)+v(qb2))/1.41421356
let d = v1 - v2
let inb = (v(qbi1) ge -0.001)*(v(qbi1) le vdd+0.001)*(v(qi2) ge -0.001)*(v(qi2) le vdd+0.001)
let pos = (v(u) gt 0)*inb
let neg = (v(u) lt 0)*inb
let lobe1 = vecmax(d*pos)/1.41421356
let lobe2 = vecmax(-d*neg)/1.41421356
let snm = lobe1
if lobe2 lt lobe1
  let snm = lobe2
end
echo "butterfly lobes: Q=1 $&lobe1 V, Q=0 $&lobe2 V"
echo "RESULT $snmfig $&snm"
wrdata {$outdir}/butterfly.txt v(q1) v(qbi1) v(qi2) v(qb2)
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
