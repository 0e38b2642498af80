# sense_latch: StrongARM latch sense amplifier (5.76 x 10.40 um = 59.9 um2)

nMOS input pair (W=2 L=0.5), tail 2 x W=1.5, cross-coupled nMOS W=2 / pMOS W=1, precharge pMOS W=0.6,
output inverters Q=inv(ON), QB=inv(OP). SAE=0: internal nodes at VDD, Q=QB=0. SAE=1: DL>DLB gives Q=1.
Q/QB are valid while SAE is high (no output SR latch: the data-out register must sample before SAE falls).
Inputs are gates only (no isolation needed); input common mode VDD-0.6 V (1.0 V at 1.6 V) works with the
nMOS pair at every corner.
Pins: DL/DLB met2 x=1.92/3.84 at the top edge (from colmux2), Q/QB met2 x=0.48/5.28 at the bottom, SAE
met1 rail (y 0.70-0.93), VDD/VSS rails; x=1.44/4.32 free of met2 for SW.

Figures: sa_delay (SAE 50 % to Q 50 %, dv=60 mV, 10 fF loads), sch / ext: ss 1.6 V 0.318 / 0.479 ns,
tt 1.8 V 0.191 / 0.288 ns, ff 1.8 V 0.169 / 0.254 ns; at dv=10 mV ss 1.6 V 0.42 / 0.64 ns.
Offset (offset_mc, 40-run fixed-seed mismatch MC, setseed 7, 9-step bisection, 0.4 mV resolution):
ss_mm 1.6 V: worst 22.1 mV (sch) / 21.3 mV (ext), sigma 9.7 / 6.5 mV; fs_mm 1.6 V: worst 21.3 / 18.9 mV.
sa_margin against a 60 mV read differential: >= 37.9 mV (sch), 38.7 mV (ext). Note colmux2 loses ~20 %
of the bitline differential at ss 1.6 V (colmux_read_loss), so the DL-side differential is ~48 mV for
60 mV on the bitlines: margin still ~26 mV.
Sign-off: DRC sense_latch_ctx (2 abutted) and sense_latch 0 errors drc(full); LVS unique match.
