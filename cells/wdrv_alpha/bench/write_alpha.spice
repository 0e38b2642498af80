* write_alpha: alpha of the low-swing write driver per trim code, with the nMOS-load precharge.
*@cells  precharge_nload wdrv_alpha
*@figures precharge_level alpha bl_written blb_disturb
*@codes 0 1 2 3
* Cycle: PCH high 0.2..3.25 ns (precharge level read at 3.2 ns, as in precharge_level.spice);
* PCH low at 3.25 ns; D=1 (write BL low), DB=0; WE pulse at 3.6 ns, width tpw (50 ps edges).
* alpha = v(BL) at 3.55 ns (just before WE) - v(BL) at 3.6 ns + tpw + 0.5 ns (BL floats after WE).
* Bitline load cbl per bitline (the 16-cell column + wire, until an extracted column exists).
* Mechanism (hand analysis): charge sharing, alpha = Vpre*Cs/(Cs+cbl), Cs = channel capacitance of the
* code-selected charge-sink pull-downs XPD0..2 + CN parasitics; corner-robust (Cox geometry), scales
* with Vpre (about -20 % from 1.8 V to 1.6 V). Sized so code 0 >= 0.15 V at ss/fs 1.6 V with cbl = 18 fF (20 fF with the precharge and driver junctions);
* alpha depends on cbl: 18 fF is the column estimate (16 junctions of W=1.0 access, 50 um met2, mux, amux).
* WE pulse tpw = 0.4 ns: the transfer is complete (a 3 ns pulse gives the same alpha within 2 mV).
* Planted fault: XPD0..2 at W = 0.42 -> alpha < 0.15 V at every code.
.param cbl=18f tpw=0.4n
.csparam tpw={tpw}
.param t1v={code>1.5 ? vdd : 0}
.param t0v={(code-(code>1.5 ? 2 : 0))>0.5 ? vdd : 0}
VDD vdd 0 {vdd}
VPCH pch 0 PULSE(0 {vdd} 0.2n 50p 50p 3n 20n)
VWE we 0 PULSE(0 {vdd} 3.6n 50p 50p {tpw} 20n)
VD d 0 {vdd}
VDB db 0 0
VT0 t0 0 {t0v}
VT1 t1 0 {t1v}
XPC pch bl blb vdd 0 precharge_nload
XWD bl blb d db we t0 t1 pch vdd 0 wdrv_alpha
CBL bl 0 {cbl}
CBLB blb 0 {cbl}
.ic v(bl)=0.6 v(blb)=0.9
.control
set noaskquit
save v(bl) v(blb) v(xwd.cn)
let tend = 3.6e-9 + tpw + 0.5e-9
let tstop = tend + 0.05e-9
tran 5p $&tstop uic
meas tran vpre find v(bl) at=3.2n
meas tran vb0 find v(bl) at=3.55n
meas tran vbb0 find v(blb) at=3.55n
meas tran vb1 find v(bl) at=$&tend
meas tran vbb1 find v(blb) at=$&tend
let alpha = vb0 - vb1
let dist = abs(vbb0 - vbb1)
echo "RESULT precharge_level $&vpre"
echo "RESULT alpha $&alpha"
echo "RESULT bl_written $&vb1"
echo "RESULT blb_disturb $&dist"
.endc
