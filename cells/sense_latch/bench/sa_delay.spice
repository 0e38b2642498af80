* sa_delay: resolve time of the sense latch from SAE rising (50 %) to the output (50 %).
*@cells  sense_latch
*@figures sa_delay sa_delay_small sa_delay_hicm
* Inputs held by ideal sources at a common mode vcm = VDD-0.88 V (0.72 V at 1.6 V: the low end of the
* data lines after the nMOS precharge and the PCH feedthrough) with a differential dv (+: DL high -> Q rises).
* sa_delay_hicm: the same at vcm = 1.2 V (the high end of the input range).
* sa_delay at dv = 60 mV (the read budget), sa_delay_small at dv = 10 mV.
* Q and QB carry 10 fF each (wire to the data-out latch). SAE edge 50 ps.
.param vcm={vdd-0.88} dv=0.06
VDD vdd 0 {vdd}
VSAE sae 0 PULSE(0 {vdd} 0.2n 50p 50p 2n 5n)
VDL dl 0 {vcm+dv/2}
VDLB dlb 0 {vcm-dv/2}
XSA dl dlb sae vdd q qb vdd 0 sense_latch
CQ q 0 10f
CQB qb 0 10f
.control
set noaskquit
let vh = vdd/2
let a = vdd - 0.88 + 0.005
let b = vdd - 0.88 - 0.005
tran 2p 1.5n
meas tran td trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh rise=1
echo "RESULT sa_delay $&td"
alter VDL dc = $&a
alter VDLB dc = $&b
tran 2p 1.5n
meas tran tds trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh rise=1
echo "RESULT sa_delay_small $&tds"
alter VDL dc = 1.23
alter VDLB dc = 1.17
tran 2p 1.5n
meas tran tdh trig v(sae) val=$&vh rise=1 targ v(q) val=$&vh rise=1
echo "RESULT sa_delay_hicm $&tdh"
.endc
