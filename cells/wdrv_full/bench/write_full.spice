* write_full: baseline full-swing write driver with the pMOS precharge, one column.
*@cells  precharge_pfull wdrv_full
*@figures precharge_level bl_written write_t10 blb_disturb
* Cycle: PCHB low 0.2..3.25 ns (bitlines to VDD); D=1, DB=0; WE pulse at 3.6 ns, width tpw.
* bl_written = v(BL) at the end of the WE pulse; write_t10 = WE rise (50 %) to BL at 10 % of VDD.
.param cbl=30f tpw=1n
.csparam tpw={tpw}
VDD vdd 0 {vdd}
VPCHB pchb 0 PULSE({vdd} 0 0.2n 50p 50p 3n 20n)
VWE we 0 PULSE(0 {vdd} 3.6n 50p 50p {tpw} 20n)
VD d 0 {vdd}
VDB db 0 0
XPC pchb bl blb vdd precharge_pfull
XWD bl blb d db we 0 wdrv_full
CBL bl 0 {cbl}
CBLB blb 0 {cbl}
.ic v(bl)=0 v(blb)=0
.control
set noaskquit
save v(bl) v(blb) v(we)
let tend = 3.6e-9 + tpw + 0.05e-9
let tstop = tend + 0.05e-9
tran 5p $&tstop uic
meas tran vpre find v(bl) at=3.2n
meas tran vbb0 find v(blb) at=3.55n
meas tran vb1 find v(bl) at=$&tend
meas tran vbb1 find v(blb) at=$&tend
let v10 = 0.1*vdd
let v50 = 0.5*vdd
meas tran twe when v(we)=v50 rise=1 td=3.5n
meas tran tbl when v(bl)=v10 fall=1 td=3.5n
let t10 = tbl - twe
let dist = abs(vbb0 - vbb1)
echo "RESULT precharge_level $&vpre"
echo "RESULT bl_written $&vb1"
echo "RESULT write_t10 $&t10"
echo "RESULT blb_disturb $&dist"
wrdata {$outdir}/write_wave.txt v(bl) v(blb)
.endc
