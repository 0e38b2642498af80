* bitcell_ls: low-swing 7T SRAM cell = 6T cell + one nMOS switch XSW in the common source S of the
* two pull-downs. SW high = switch closed (ordinary 6T); SW low = S floats (write of a small alpha).
* Internal nodes: Q (BL side), QB (BLB side), S (pull-down common source); the SNM benches drive Q/QB of
* real instances by name (x1.q), so the layout labels these nets Q, QB, S. Sizes: see README.md.
* pMOS body = VDD, nMOS body = VSS (taps are outside the cell).
.subckt bitcell_ls BL BLB WL SW VDD VSS
XPUL Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XPUR QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XPDL Q  QB S   VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XPDR QB Q  S   VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XAXL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XAXR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XSW  S   SW VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
.ends bitcell_ls
