* amux_pad: one slice (pitch 2.88 um) of the analog mux that brings a bitline pair to the pads.
* SEL=1 / SELB=0 connects BL to PAD_BL and BLB to PAD_BLB through transmission gates.
* At the bitline level (~VDD-VTH) the nMOS is nearly off; the pMOS (five W=0.8 fingers) carries it.
.subckt amux_pad BL BLB PAD_BL PAD_BLB SEL SELB VDD VSS
XNA BL  SEL  PAD_BL  VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XNB BLB SEL  PAD_BLB VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XPA_0 BL  SELB PAD_BL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPA_1 BL  SELB PAD_BL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPA_2 BL  SELB PAD_BL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPA_3 BL  SELB PAD_BL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPA_4 BL  SELB PAD_BL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPB_0 BLB SELB PAD_BLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPB_1 BLB SELB PAD_BLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPB_2 BLB SELB PAD_BLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPB_3 BLB SELB PAD_BLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XPB_4 BLB SELB PAD_BLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
.ends amux_pad
