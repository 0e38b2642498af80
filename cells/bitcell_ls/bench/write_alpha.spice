* write_alpha: low-swing write of bitcell_ls through the REAL column periphery (precharge_nload + wdrv_alpha
* with its keeper), at the trim code, plus the half-selected and already-written cases, plus (separately) the
* smallest writing alpha with an ideal bitline drive.
*@cells  bitcell_ls precharge_nload wdrv_alpha
*@figures precharge_level alpha_col write_ok write_margin nowrite_alpha0 nowrite_hs_d1 nowrite_hs_d0 nowrite_same alpha_min_write
* Four columns in one transient, sharing PCH, WL, SW (per row) and D/DB (D is shared by a column pair):
*   c1 written:          WE high, D=1 (BL lowered by alpha(code)), cell starts Q=1 -> must end Q=0
*   c2 half-selected:    WE low,  D=1, cell Q=1 (the other mux half of the same row) -> must keep Q=1
*   c3 half-selected:    WE low,  D=1, cell Q=0 (the other data polarity)            -> must keep Q=0
*   c4 already written:  WE high, D=1, cell Q=0 -> must keep Q=0
* Each column: bitline load cbl = 32 fF per bitline (the written line of the extracted tile, see wdrv_alpha/bench/write_alpha.spice).
* Sequence (ns): PCH high 0.2-3.25 (precharge); PCH falls; 3.3 D/DB and WE rise (WE stays high to the end
* of the WL pulse: the keeper holds the unwritten line); 3.8 SW falls (switch opens); 4.3 WL rises for
* twl = 2.5 ns; WL falls at 6.8; 7.1 SW rises (cell regenerates); WE/D fall at 7.0; Q/QB read at 10 ns.
* T1 T0 = binary trim code. Figures: write_ok (c1 wrote), write_margin = QB-Q of c1 at 7.05 ns (just before
* the switch closes, > 0 = writes), nowrite_alpha0 = 1 if c2, c3 and c4 all kept their data (each also printed),
* alpha_col = the alpha the driver made on c1's BL (v(BL) at 3.25 ns - at 3.8 ns).
* alpha_min_write (characterization, not a spec row; code-0 run only): bisection of the BL drop that writes c1 when BL is forced
* (ideal source, 500 ohm) to v(BL at 3.25 ns) - alpha from 3.3 ns to the end of WL, keeper and driver as in use.
.param cbl=32f twl=3.0n tsw=3.8n twl0=4.3n aid=0 ideal=0
.param t1v={code>1.5 ? vdd : 0}
.param t0v={(code-(code>1.5 ? 2 : 0))>0.5 ? vdd : 0}
.param tend={twl0+twl+0.1n}
VDD vdd 0 {vdd}
VPCH pch 0 PWL(0 0 0.2n 0 0.25n {vdd} 3.2n {vdd} 3.25n 0)
VPCHB pchb 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 3.2n 0 3.25n {vdd})
VWE we 0 PWL(0 0 3.3n 0 3.35n {vdd} {tend+0.1n} {vdd} {tend+0.15n} 0)
VD d 0 PWL(0 0 3.3n 0 3.35n {vdd} {tend+0.1n} {vdd} {tend+0.15n} 0)
VDB db 0 0
VWEOFF weoff 0 0
VT0 t0 0 {t0v}
VT1 t1 0 {t1v}
VWL wl 0 PWL(0 0 {twl0} 0 {twl0+0.1n} {vdd} {twl0+twl} {vdd} {twl0+twl+0.1n} 0)
VSW sw 0 PWL(0 {vdd} {tsw} {vdd} {tsw+0.1n} 0 {tend+0.2n} 0 {tend+0.3n} {vdd})
* c1: written column
XPC1 pch pchb bl1 blb1 vdd 0 precharge_nload
XWD1 bl1 blb1 d db we t0 t1 pch vdd 0 wdrv_alpha
CBL1 bl1 0 {cbl}
CBLB1 blb1 0 {cbl}
X1 bl1 blb1 wl sw vdd 0 bitcell_ls
* ideal drive of c1's BL (only for the alpha_min characterization, ideal=1)
VIDL bid 0 1.0
SID bid bl1 idc 0 swm_wr_ideal
VIDC idc 0 PWL(0 0 3.3n 0 3.35n {ideal} {twl0+twl} {ideal} {twl0+twl+0.05n} 0)
.model swm_wr_ideal sw vt=0.5 vh=0.01 ron=500 roff=1e12
* c2, c3: half-selected columns (WE low, same D/DB)
XPC2 pch pchb bl2 blb2 vdd 0 precharge_nload
XWD2 bl2 blb2 d db weoff t0 t1 pch vdd 0 wdrv_alpha
CBL2 bl2 0 {cbl}
CBLB2 blb2 0 {cbl}
X2 bl2 blb2 wl sw vdd 0 bitcell_ls
XPC3 pch pchb bl3 blb3 vdd 0 precharge_nload
XWD3 bl3 blb3 d db weoff t0 t1 pch vdd 0 wdrv_alpha
CBL3 bl3 0 {cbl}
CBLB3 blb3 0 {cbl}
X3 bl3 blb3 wl sw vdd 0 bitcell_ls
* c4: written column whose cell already holds the data
XPC4 pch pchb bl4 blb4 vdd 0 precharge_nload
XWD4 bl4 blb4 d db we t0 t1 pch vdd 0 wdrv_alpha
CBL4 bl4 0 {cbl}
CBLB4 blb4 0 {cbl}
X4 bl4 blb4 wl sw vdd 0 bitcell_ls
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd}
.ic v(bl1)=0.6 v(blb1)=0.6 v(bl2)=0.6 v(blb2)=0.6 v(bl3)=0.6 v(blb3)=0.6 v(bl4)=0.6 v(blb4)=0.6
.control
set noaskquit
save v(bl1) v(blb1) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb)
tran 10p 10n
let ie = length(time)-1
meas tran vpre find v(bl1) at=3.25n
meas tran vbw find v(bl1) at=3.8n
meas tran q1m find v(x1.q) at=7.05n
meas tran qb1m find v(x1.qb) at=7.05n
let alc = vpre - vbw
let marg = qb1m - q1m
let ok = v(x1.q)[ie] lt v(x1.qb)[ie]
let n2 = v(x2.q)[ie] gt v(x2.qb)[ie]
let n3 = v(x3.q)[ie] lt v(x3.qb)[ie]
let n4 = v(x4.q)[ie] lt v(x4.qb)[ie]
let nw = n2*n3*n4
echo "RESULT precharge_level $&vpre"
echo "RESULT alpha_col $&alc"
echo "RESULT write_ok $&ok"
echo "RESULT write_margin $&marg"
echo "RESULT nowrite_alpha0 $&nw"
echo "RESULT nowrite_hs_d1 $&n2"
echo "RESULT nowrite_hs_d0 $&n3"
echo "RESULT nowrite_same $&n4"
* bisection of the smallest writing BL drop with an ideal drive, [0, 0.4] V, 7 steps (3 mV); the forced line does
* not depend on the trim code, so it runs in the code-0 run only (7 more transients: most of a run's time)
if code = 0
set vp = "$&vpre"
set lo = 0
set hi = 0.4
set n = 0
while $n < 7
  let m = ($lo+$hi)/2
  set mid = "$&m"
  let vset = $vp - $mid
  set vs = "$&vset"
  alterparam ideal = 1
  reset
  alter VIDL dc = $vs
  save v(x1.q) v(x1.qb)
  tran 20p 9n
  let qe = length(time)-1
  let dqm = v(x1.q)[qe] - v(x1.qb)[qe]
  if dqm lt 0
    set hi = $mid
  else
    set lo = $mid
  end
  let nn = $n + 1
  set n = "$&nn"
end
echo "RESULT alpha_min_write $hi"
end
.endc
