* amux_pad_meas: the bitline-to-pad analog mux (17 slices = 16 low-swing columns + 1 baseline column).
*@cells  amux_pad
*@figures amux_ron amux_leak amux_leak_lo amux_leak_hi amux_settle amux_pad_err amux_bl_droop
* vbl = bitline level under test (nMOS-load precharge level, ~VDD-0.6 V).
* Pads: two sky130_fd_io__top_analog_pad from the kit (pad_core = PAD_BL / PAD_BLB bus), each with an
* instrument load of 10 pF || 10 MOhm on its pad node. Pad supplies: vddio=vdda=vswitch=3.3 V,
* vccd=vcchib=VDD, all grounds 0.
* A) amux_ron: one selected slice, 10 mV across BL -> PAD_BL with both at vbl (DC).
* B) amux_leak: 16 deselected slices onto a bus held at vbl; their bitlines at 0 V (amux_leak_lo,
*    a full-swing baseline bitline written low) and at VDD (amux_leak_hi, baseline precharged);
*    amux_leak = the larger magnitude. Run it at ff 85 C for the sign-off figure.
* C) amux_settle: the selected bitline (30 fF) is HELD by its nMOS precharge load (gate = drain = VDD,
*    W=1.2 L=0.15, the precharge_nload device size) - the measurement condition of the plan -
*    the 16 other columns sit at vbl (ideal), the pad starts at 0 V; SEL rises at 10 ns.
*    amux_settle = time from SEL until |v(pad) - v(bl)| stays below 5 mV.
*    amux_pad_err = v(pad) - v(bl) at 40 us (reading error against the held bitline);
*    blref = an identical held bitline with no mux and no pad (what the
*    bitline would be unloaded); amux_bl_droop = v(blref) - v(bl) at 40 us.
.param vbl={vdd-0.6} cbl=30f
.csparam vbl={vdd-0.6}
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
VDD vdd 0 {vdd}
VIO vio 0 3.3
* A
VA1 a_bl 0 {vbl+0.01}
VA2 a_pad 0 {vbl}
XA a_bl a_pad a_pad a_pad vdd 0 vdd 0 amux_pad
* B
VBLO b_lo 0 0
VBHI b_hi 0 {vdd}
VBB1 b_bus1 0 {vbl}
VBB2 b_bus2 0 {vbl}
XBL0 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH0 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL1 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH1 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL2 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH2 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL3 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH3 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL4 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH4 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL5 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH5 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL6 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH6 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL7 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH7 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL8 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH8 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL9 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH9 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL10 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH10 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL11 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH11 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL12 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH12 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL13 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH13 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL14 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH14 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
XBL15 b_lo b_lo b_bus1 b_bus1 0 vdd vdd 0 amux_pad
XBH15 b_hi b_hi b_bus2 b_bus2 0 vdd vdd 0 amux_pad
* C
VSEL sel 0 PULSE(0 {vdd} 10n 1n 1n 100u 200u)
VSELB selb 0 PULSE({vdd} 0 10n 1n 1n 100u 200u)
VOFF c_off 0 {vbl}
XCSEL bl blb pbl pblb sel selb vdd 0 amux_pad
XLD1 vdd vdd bl 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XLD2 vdd vdd blb 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
CBL bl 0 {cbl}
CBLB blb 0 {cbl}
XLDR vdd vdd blref 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
CBLR blref 0 {cbl}
XC0 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC1 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC2 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC3 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC4 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC5 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC6 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC7 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC8 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC9 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC10 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC11 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC12 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC13 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC14 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XC15 c_off c_off pbl pblb 0 vdd vdd 0 amux_pad
XPAD1 0 0 pad1 pbl vdd vdd vio vio vio 0 0 0 0 vio sky130_fd_io__top_analog_pad
XPAD2 0 0 pad2 pblb vdd vdd vio vio vio 0 0 0 0 vio sky130_fd_io__top_analog_pad
CP1 pad1 0 10p
RP1 pad1 0 10meg
CP2 pad2 0 10p
RP2 pad2 0 10meg
.ic v(pad1)=0 v(pad2)=0 v(pbl)=0 v(pblb)=0
.control
set noaskquit
op
let ron = 0.01 / abs(i(va2))
let llo = abs(i(vbb1))
let lhi = abs(i(vbb2))
let lk = max(llo, lhi)
echo "RESULT amux_ron $&ron"
echo "RESULT amux_leak $&lk"
echo "RESULT amux_leak_lo $&llo"
echo "RESULT amux_leak_hi $&lhi"
tran 10n 40u 0 100n
let dv = abs(v(pad1) - v(bl))
meas tran tset when dv=0.005 cross=last
meas tran vp find v(pad1) at=40u
meas tran vr find v(blref) at=40u
meas tran vb find v(bl) at=40u
let st = tset - 10e-9
let perr = vp - vb
let droop = vr - vb
echo "RESULT amux_settle $&st"
echo "RESULT amux_pad_err $&perr"
echo "RESULT amux_bl_droop $&droop"
echo "INFO pad $&vp bl $&vb blref $&vr"
.endc
