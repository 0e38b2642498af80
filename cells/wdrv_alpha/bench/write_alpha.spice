* write_alpha: alpha of the low-swing write driver per trim code, with the nMOS-load precharge.
*@cells  precharge_nload wdrv_alpha bitcell_ls
*@figures precharge_level alpha bl_written blb_disturb keeper_droop
* Cycle: PCH high 0.2..3.25 ns (precharge level read at 3.2 ns, as in precharge_level.spice);
* PCH low at 3.25 ns; D=1 (write BL low), DB=0; WE from 3.6 ns, width tpw = 4 ns (50 ps edges): WE spans the
* whole write window (charge sharing, then the WL pulse), because the keeper of the unwritten line (XKWB/XKD)
* is gated by WE. alpha = v(BL) at 3.55 ns (just before WE) - v(BL) at 4.5 ns (0.9 ns after WE rises; the
* charge sharing is over in 0.4 ns; a 0.4 ns WE gives the same alpha, see the README/report).
* One bitcell (holding Q=1, i.e. being written) sits on the column so that the unwritten line BLB sees the
* real charge sharing: SW opens at 4.1 ns, WL high 4.6..7.1 ns (2.5 ns). blb_disturb = |BLB change| from
* 3.55 to 4.5 ns (before WL); keeper_droop = v(BLB) at 4.55 ns - min v(BLB) over the WL pulse (V).
* Bitline load cbl per bitline: 32 fF, the written line of the extracted tile (16.5 fF of wire and coupling on
* XWD0/BL plus the junctions of 16 access devices, precharge, keeper, column mux and the selected data line;
* the tile gave alpha 0.13 V at code 0, ss 1.6 V 85 C with the old sink, as this bench does with cbl ~ 32 fF).
* Mechanism (hand analysis): charge sharing, alpha = Vpre*Cs/(Cs+cbl), Cs = channel capacitance of the
* code-selected charge-sink pull-downs XPD0..2 + CN parasitics; corner-robust (Cox geometry), scales
* with Vpre (about -20 % from 1.8 V to 1.6 V). Sized so code 0 >= 0.15 V at ss/fs 1.6 V with cbl = 32 fF.
* Planted fault: XPD0..2 at W = 0.42 -> alpha < 0.15 V at every code.
.param cbl=32f tpw=4n twl=2.5n
.csparam tpw={tpw}
.param t1v={code>1.5 ? vdd : 0}
.param t0v={(code-(code>1.5 ? 2 : 0))>0.5 ? vdd : 0}
VDD vdd 0 {vdd}
VPCH pch 0 PULSE(0 {vdd} 0.2n 50p 50p 3n 20n)
VPCHB pchb 0 PULSE({vdd} 0 0.2n 50p 50p 3n 20n)
VWE we 0 PULSE(0 {vdd} 3.6n 50p 50p {tpw} 20n)
VD d 0 {vdd}
VDB db 0 0
VT0 t0 0 {t0v}
VT1 t1 0 {t1v}
XPC pch pchb bl blb vdd 0 precharge_nload
XWD bl blb d db we t0 t1 pch vdd 0 wdrv_alpha
VWL wl 0 PWL(0 0 4.6n 0 4.7n {vdd} {4.6n+twl} {vdd} {4.7n+twl} 0)
VSW sw 0 PWL(0 {vdd} 4.1n {vdd} 4.2n 0 {4.9n+twl} 0 {5.0n+twl} {vdd})
X1 bl blb wl sw vdd 0 bitcell_ls
CBL bl 0 {cbl}
CBLB blb 0 {cbl}
.ic v(bl)=0.6 v(blb)=0.9 v(x1.q)={vdd} v(x1.qb)=0
.control
set noaskquit
save v(bl) v(blb) v(xwd.cn)
let tend = 4.5e-9
tran 5p 7.3n uic
meas tran vpre find v(bl) at=3.2n
meas tran vb0 find v(bl) at=3.55n
meas tran vbb0 find v(blb) at=3.55n
meas tran vb1 find v(bl) at=$&tend
meas tran vbb1 find v(blb) at=$&tend
let alpha = vb0 - vb1
let dist = abs(vbb0 - vbb1)
meas tran vbbw find v(blb) at=4.55n
meas tran vbbmin min v(blb) from=4.6n to=7.1n
let droop = vbbw - vbbmin
echo "RESULT precharge_level $&vpre"
echo "RESULT alpha $&alpha"
echo "RESULT bl_written $&vb1"
echo "RESULT blb_disturb $&dist"
echo "RESULT keeper_droop $&droop"
wrdata {$outdir}/write_wave.txt v(bl) v(blb)
.endc
