* precharge_pfull: full-swing baseline pMOS precharge of one column (clocked by PCHB, active low),
* pitch 2.88 um, same geometry as precharge_nload. XPU/XPUB pull BL/BLB to VDD, XEQ equalizes.
.subckt precharge_pfull PCHB BL BLB VDD
XPU  BL  PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XPUB BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15
XEQ  BL  PCHB BLB VDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.15
.ends precharge_pfull
