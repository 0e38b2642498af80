* ssw_delay: global source-switch timer (one per array), drawn on the row template of the decoder (height H).
* Junction areas (ad as pd ps) are the end-of-strip values W x 0.29 um, 2 (W + 0.29) um, so that the schematic
* view carries drain/source capacitance like the layout (LVS ignores them).
* WEN (write strobe, active high) raises OPEN at once (every selected row's SW falls through rowdec_slice);
* RD (read strobe, active high) raises WLEN directly and leaves OPEN low: a read word line with the switch closed.
* WLEN (word-line enable to the row decoder) rises a trimmed delay after WEN: OPEN discharges node X through a
* long-L nfet; D0 / D1 (active high) add MOS capacitors C1 / C2 to X through pfet switches
* (codes 0..3 = D1 D0 binary, about 0.5 / 0.65 / 0.85 / 1.05 ns at tt 1.8 V, both cells extracted). WLEN falls with WEN.
* WLEN = (WEN and DLY) or RD. OPEN = WEN or WLD, WLD = (WEN and DLY) delayed by one long-L inverter from WWB,
* so the switches close only after the write word line fell, and a read (RD) never opens them.
.subckt ssw_delay WEN RD D0 D1 OPEN WLEN VDD VSS
* NOR2(WEN, WLD) -> OPENB
XN1 OPENB WEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2 OPENB WLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 OPENB WEN N1 VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP2 N1 WLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* OPEN driver, four fingers (drives the OPEN inputs of 16 rows)
XN3 OPEN OPENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN4 OPEN OPENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN3B OPEN OPENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN4B OPEN OPENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP3 OPEN OPENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP4 OPEN OPENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP3B OPEN OPENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP4B OPEN OPENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* NAND2(WEN, DLY) -> WWB (write word-line request, active low; feeds the close-order guard only)
XN5 N2 WEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN6 WWB DLY N2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP5 WWB WEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP6 WWB DLY VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* AOI21 -> WLENB = not((WEN and DLY) or RD); the RD devices are split in two (one at each end of the strip)
XN21 WLENB RD VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN22 WLENB WEN N3 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN23 N3 DLY VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN24 WLENB RD VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP21 PM1 RD VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP22 WLENB WEN PM1 VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP23 WLENB DLY PM2 VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP24 PM2 RD VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* WLEN driver, four fingers (drives the WLEN inputs of 16 rows)
XN7 WLEN WLENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN8 WLEN WLENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN7B WLEN WLENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN8B WLEN WLENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP7 WLEN WLENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP8 WLEN WLENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP7B WLEN WLENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP8B WLEN WLENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* close-order guard: WLD = not WWB; the nfet is long (WLD falls slowly after a write: the switches close
* after the word line), the pfet short (WLD rises at once with the write word line)
XN9 WLD WWB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=3.0 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP9 WLD WWB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* trimmed stage: X falls through a starved (L 1.2) nfet when OPEN rises; DLY = not X
XN11 X OPEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=1.2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP11 X OPEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=1.2 ad=0.261 as=0.261 pd=2.38 ps=2.38
XN12 DLY X VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP12 DLY X VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* code inverters
XN13 D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP13 D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XN14 D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP14 D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* code switches (pfet, on when the code bit is high) and nfet gate capacitors
XP15 C1 D0B X VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP16 X D1B C2 VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XN15 VSS C1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=2.25 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN16 VSS C2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=8.1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* fixed capacitor on X (code-0 delay)
XN17 VSS X VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=1.2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends ssw_delay
