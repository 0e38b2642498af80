* colmux2: 2:1 column mux for one column pair (pitch 5.76 um).
* Transmission gates: CS=0 selects pair 0 (BL0,BLB0), CS=1 selects pair 1 (BL1,BLB1) onto (DL,DLB).
* Bitlines sit near VDD-VTH (1.0-1.3 V): an nMOS alone is near its body-biased threshold there
* (measured 5-110 MOhm, bench colmux_pass), so it cannot pass a read; the pMOS half
* (Vsg ~1.0-1.2 V, body-biased) carries the current: five W=0.8 fingers per pMOS (4.0 um),
* one W=0.8 nMOS (helps when the write driver pulls DL alpha lower).
.subckt colmux2 BL0 BLB0 BL1 BLB1 DL DLB CS CSB VDD VSS
XN0A BL0  CSB DL  VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XN0B BLB0 CSB DLB VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XN1A BL1  CS  DL  VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XN1B BLB1 CS  DLB VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
XP0A_0 BL0  CS  DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0A_1 BL0  CS  DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0A_2 BL0  CS  DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0A_3 BL0  CS  DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0A_4 BL0  CS  DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0B_0 BLB0 CS  DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0B_1 BLB0 CS  DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0B_2 BLB0 CS  DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0B_3 BLB0 CS  DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP0B_4 BLB0 CS  DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1A_0 BL1  CSB DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1A_1 BL1  CSB DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1A_2 BL1  CSB DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1A_3 BL1  CSB DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1A_4 BL1  CSB DL  VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1B_0 BLB1 CSB DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1B_1 BLB1 CSB DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1B_2 BLB1 CSB DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1B_3 BLB1 CSB DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
XP1B_4 BLB1 CSB DLB VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15
.ends colmux2
