* colmux_pass: what the 2:1 column mux passes at the bitline level (VDD-VTH region).
*@cells  colmux2
*@figures colmux_ron colmux_ron_nonly colmux_read_loss colmux_write_t5mv colmux_desel_disturb
* vbl = bitline level (nMOS-load precharge, ~VDD-0.6 V; raise it with -params vbl=... for ff).
* A) DC on-resistance BL0 -> DL at vbl (10 mV across), of the cell (transmission gate) and of a
*    bench-owned nMOS alone of the same size (XNREF, gate at VDD) for the nMOS-only question.
* B) read: bitlines float at vbl (30 fF), a 3 uA cell-like sink on BL0 for 2 ns (~120 mV);
*    DL/DLB carry 20 fF (latch inputs + write driver); read_loss = BL differential minus DL
*    differential at the end of the 2 ns; desel_disturb = largest move of the other pair.
* C) write: DL steps from vbl to vbl-0.15 V (lowest alpha) at 0.2 ns (ideal source, 50 ps);
*    write_t5mv = time from the step until BL0 (30 fF) is within 5 mV of DL.
.param vbl={vdd-0.6} cbl=30f cdl=20f
.csparam vbl={vdd-0.6}
VDD vdd 0 {vdd}
* A
VA1 a_bl0 0 {vbl+0.01}
VA2 a_dl 0 {vbl}
VA3 a_x 0 {vbl}
XA a_bl0 a_x a_x a_x a_dl a_x 0 vdd vdd 0 colmux2
VA4 a_dln 0 {vbl}
VA5 a_bln 0 {vbl+0.01}
XNREF a_bln vdd a_dln 0 sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
* B
XB bl0 blb0 bl1 blb1 dl dlb 0 vdd vdd 0 colmux2
CB0 bl0 0 {cbl}
CB1 blb0 0 {cbl}
CB2 bl1 0 {cbl}
CB3 blb1 0 {cbl}
CB4 dl 0 {cdl}
CB5 dlb 0 {cdl}
IRD bl0 0 PULSE(0 3u 0.2n 20p 20p 2n 10n)
* C
XC cbl0 cblb0 cbl1 cblb1 cdl cdlb 0 vdd vdd 0 colmux2
VC1 cdl 0 PWL(0 {vbl} 0.2n {vbl} 0.25n {vbl-0.15})
VC2 cdlb 0 {vbl}
CC0 cbl0 0 {cbl}
CC1 cbl1 0 {cbl}
CC2 cblb0 0 {cbl}
CC3 cblb1 0 {cbl}
.ic v(bl0)={vbl} v(blb0)={vbl} v(bl1)={vbl} v(blb1)={vbl} v(dl)={vbl} v(dlb)={vbl}
+ v(cbl0)={vbl} v(cbl1)={vbl} v(cblb0)={vbl} v(cblb1)={vbl}
.control
set noaskquit
op
let ron = 0.01 / abs(i(va2))
let ronn = 0.01 / abs(i(va4))
echo "RESULT colmux_ron $&ron"
echo "RESULT colmux_ron_nonly $&ronn"
tran 2p 4n
let dbv = v(blb0)-v(bl0)
let ddv = v(dlb)-v(dl)
let dwv = v(cbl0)-v(cdl)
meas tran dbl find dbv at=2.2n
meas tran ddl find ddv at=2.2n
meas tran b1max max v(bl1) from=0 to=2.2n
meas tran b1min min v(bl1) from=0 to=2.2n
meas tran tw when dwv=0.005 fall=1
let loss = dbl - ddl
let vb = $&vbl
let dist = max(abs(b1max - vb), abs(b1min - vb))
let tws = tw - 0.2e-9
echo "RESULT colmux_read_loss $&loss"
echo "RESULT colmux_write_t5mv $&tws"
echo "RESULT colmux_desel_disturb $&dist"
echo "INFO bl_diff $&dbl dl_diff $&ddl"
.endc
