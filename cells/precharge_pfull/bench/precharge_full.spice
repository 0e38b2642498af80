* precharge_full: baseline pMOS precharge of one column (full swing), same cycle as precharge_level.
*@cells  precharge_pfull
*@figures precharge_level precharge_err precharge_eq_diff precharge_t50mv
* Clocked by PCHB (active low), like the nMOS-load version. Bitlines start from a full-swing write
* state (BL at 0 V, BLB at VDD); PCHB falls at 0.2 ns (50 ps edge) and stays low for 3 ns.
* Level read at t = 3.2 ns (end of the 3 ns phase); prediction = VDD; err = |VDD - level|.
* precharge_t50mv: time from PCHB falling to BL within 50 mV of VDD.
.param cbl=30f
VDD vdd 0 {vdd}
VPCHB pchb 0 PULSE({vdd} 0 0.2n 50p 50p 3n 20n)
XPC pchb bl blb vdd precharge_pfull
CBL bl 0 {cbl}
CBLB blb 0 {cbl}
.ic v(bl)=0 v(blb)={vdd}
.control
set noaskquit
save v(bl) v(blb)
tran 5p 3.25n uic
meas tran lvl find v(bl) at=3.2n
meas tran lvlb find v(blb) at=3.2n
let vt = vdd - 0.05
meas tran t50 when v(bl)=vt rise=1
let err = abs(vdd - lvl)
let eqd = abs(lvl - lvlb)
let tp = t50 - 0.225e-9
echo "RESULT precharge_level $&lvl"
echo "RESULT precharge_err $&err"
echo "RESULT precharge_eq_diff $&eqd"
echo "RESULT precharge_t50mv $&tp"
.endc
