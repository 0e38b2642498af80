* precharge_nload: nMOS-load bitline precharge of one column (clocked by PCH), pitch 2.88 um.
* XLD/XLDB: drain VDD, gate PCH, source BL/BLB -> precharge to VDD-VTH while PCH is high.
* XEQ: equalizer between BL and BLB, gate PCH.
.subckt precharge_nload PCH BL BLB VDD VSS
XLD  VDD PCH BL  VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XLDB VDD PCH BLB VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XEQ  BL  PCH BLB VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15
.ends precharge_nload
