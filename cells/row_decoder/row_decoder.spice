* row_decoder.spice: the 16-row decoder (row_decoder) and its two leaf cells (rowdec_slice, rowdec_inv).
* Junction areas (ad as pd ps) = W x 0.29 um, 2 (W + 0.29) um (drain/source capacitance; LVS ignores them).
* row_decoder: 4-to-16 row decoder with per-row word line and source-switch line.
* A1A0 and A3A2 are predecoded by rowdec_slice cells (WLEN input tied high, OPEN tied low)
* into PA0..3 / PB0..3; row r = 4*j+k is rowdec_slice(PA_k, PB_j, WLEN, OPEN) -> WL<r>, SW<r>.
.subckt row_decoder A0 A1 A2 A3 WLEN OPEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SW10 SW11 SW12 SW13 SW14 SW15 VDD VSS
XI0 A0 A0B VDD VSS rowdec_inv
XI1 A1 A1B VDD VSS rowdec_inv
XI2 A2 A2B VDD VSS rowdec_inv
XI3 A3 A3B VDD VSS rowdec_inv
XPA0 A0B A1B VDD VSS PA0 SWPA0 VDD VSS rowdec_slice
XPB0 A2B A3B VDD VSS PB0 SWPB0 VDD VSS rowdec_slice
XPA1 A0 A1B VDD VSS PA1 SWPA1 VDD VSS rowdec_slice
XPB1 A2 A3B VDD VSS PB1 SWPB1 VDD VSS rowdec_slice
XPA2 A0B A1 VDD VSS PA2 SWPA2 VDD VSS rowdec_slice
XPB2 A2B A3 VDD VSS PB2 SWPB2 VDD VSS rowdec_slice
XPA3 A0 A1 VDD VSS PA3 SWPA3 VDD VSS rowdec_slice
XPB3 A2 A3 VDD VSS PB3 SWPB3 VDD VSS rowdec_slice
XR0 PA0 PB0 WLEN OPEN WL0 SW0 VDD VSS rowdec_slice
XR1 PA1 PB0 WLEN OPEN WL1 SW1 VDD VSS rowdec_slice
XR2 PA2 PB0 WLEN OPEN WL2 SW2 VDD VSS rowdec_slice
XR3 PA3 PB0 WLEN OPEN WL3 SW3 VDD VSS rowdec_slice
XR4 PA0 PB1 WLEN OPEN WL4 SW4 VDD VSS rowdec_slice
XR5 PA1 PB1 WLEN OPEN WL5 SW5 VDD VSS rowdec_slice
XR6 PA2 PB1 WLEN OPEN WL6 SW6 VDD VSS rowdec_slice
XR7 PA3 PB1 WLEN OPEN WL7 SW7 VDD VSS rowdec_slice
XR8 PA0 PB2 WLEN OPEN WL8 SW8 VDD VSS rowdec_slice
XR9 PA1 PB2 WLEN OPEN WL9 SW9 VDD VSS rowdec_slice
XR10 PA2 PB2 WLEN OPEN WL10 SW10 VDD VSS rowdec_slice
XR11 PA3 PB2 WLEN OPEN WL11 SW11 VDD VSS rowdec_slice
XR12 PA0 PB3 WLEN OPEN WL12 SW12 VDD VSS rowdec_slice
XR13 PA1 PB3 WLEN OPEN WL13 SW13 VDD VSS rowdec_slice
XR14 PA2 PB3 WLEN OPEN WL14 SW14 VDD VSS rowdec_slice
XR15 PA3 PB3 WLEN OPEN WL15 SW15 VDD VSS rowdec_slice
.ends row_decoder

* rowdec_slice: one decoder row, tiles at the 3.0 um bitcell row pitch (rows mirrored in y).
* Row selected when PA and PB (predecoded lines) are high:
*   WL = PA and PB and WLEN   (NAND3 + two-finger word-line driver)
*   SW = not(PA and PB and OPEN)  (NAND3 drives the row's source-switch line, active high = closed)
.subckt rowdec_slice PA PB WLEN OPEN WL SW VDD VSS
* SW NAND3: SW - OPEN - PB - PA - VSS
XN1 SW OPEN NS1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN2 NS1 PB NS2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN3 NS2 PA VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 SW OPEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP2 SW PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP3 SW PA VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* WL NAND3: VSS - PA - PB - WLEN - WLB
XN4 NW1 PA VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN5 NW2 PB NW1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN6 WLB WLEN NW2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP4 WLB PA VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP5 WLB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP6 WLB WLEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* word-line driver, two fingers
XN7 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XN8 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP7 WL WLB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XP8 WL WLB VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
.ends rowdec_slice

* rowdec_inv: address inverter of the row predecoder (same 3.0 um row pitch).
.subckt rowdec_inv A AB VDD VSS
XN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP1 AB A VDD VDD sky130_fd_pr__pfet_01v8 W=0.9 L=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
.ends rowdec_inv
