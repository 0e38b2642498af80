* mc_write: fixed-seed mismatch Monte Carlo (40 runs, seed 17) of the low-swing write at the lowest trim code
* (code 0, forced here) through the REAL column periphery, and of the half-selected (alpha = 0) column in the
* same draw. Run with a *_mm corner (passed by the driver).
*@cells  bitcell_ls precharge_nload wdrv_alpha
*@figures write_ok_mc write_margin_mc nowrite_alpha0_mc write_margin_mc_worst mc_fail_count
* Circuit and sequence as write_alpha.spice (c1 written, c2 half-selected: WE low, same D/DB, PCH, WL, SW).
* Each run: mc_source (new mismatch draw, repeatable with setseed), one transient (20 ps step).
* write_ok_mc = 1 only if c1 wrote AND c2 kept its data; write_margin_mc = QB-Q of c1 at 7.05 ns (just
* before the switch closes; > 0 = writes).
.param cbl=32f twl=3.0n tsw=3.8n twl0=4.3n ideal=0 nmc=40 seed=17
.csparam nmc={nmc}
.csparam seed={seed}
.param t1v=0 t0v=0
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
SID bid bl1 idc 0 swm_wr_ideal_mc
VIDC idc 0 PWL(0 0 3.3n 0 3.35n {ideal} {twl0+twl} {ideal} {twl0+twl+0.05n} 0)
.model swm_wr_ideal_mc sw vt=0.5 vh=0.01 ron=500 roff=1e12
* c2: half-selected column (WE low, same D/DB)
XPC2 pch pchb bl2 blb2 vdd 0 precharge_nload
XWD2 bl2 blb2 d db weoff t0 t1 pch vdd 0 wdrv_alpha
CBL2 bl2 0 {cbl}
CBLB2 blb2 0 {cbl}
X2 bl2 blb2 wl sw vdd 0 bitcell_ls
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0
.ic v(bl1)=0.6 v(blb1)=0.6 v(bl2)=0.6 v(blb2)=0.6
.control
set noaskquit
set sd = "$&seed"
let nm = nmc
set nmv = "$&nm"
setseed $sd
set worstw = 10
set nfail = 0
set run = 0
while $run < $nmv
  mc_source
  save v(x1.q) v(x1.qb) v(x2.q) v(x2.qb)
  tran 20p 10n
  meas tran q1 find v(x1.q) at=7.05n
  meas tran qb1 find v(x1.qb) at=7.05n
  let mw = qb1 - q1
  let qe = length(time)-1
  let ok = v(x1.q)[qe] lt v(x1.qb)[qe]
  let nw = v(x2.q)[qe] gt v(x2.qb)[qe]
  let both = ok*nw
  echo "RESULT write_ok_mc $&both"
  echo "RESULT nowrite_alpha0_mc $&nw"
  echo "RESULT write_margin_mc $&mw"
  let ww = mw
  if mw gt $worstw
    let ww = $worstw
  end
  set worstw = "$&ww"
  let nf = $nfail + (both lt 0.5)
  set nfail = "$&nf"
  let r1 = $run + 1
  set run = "$&r1"
end
echo "RESULT write_margin_mc_worst $worstw"
echo "RESULT mc_fail_count $nfail"
.endc
