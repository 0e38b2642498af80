* precharge_nload: nMOS-load bitline precharge of one column (clocked by PCH/PCHB), pitch 2.88 um.
* XLD/XLDB: drain VDD, gate PCH, source BL/BLB -> precharge to VDD-VTH while PCH is high.
* XEQ/XEQP: CMOS equalizer between BL and BLB. The nMOS half (gate PCH) alone has no overdrive once
*   both lines are near VDD-VTH (its Vgs is then one threshold), so a read's or write's imbalance
*   survived a 3 ns precharge at ss 1.6 V (seen on the extracted tile); the pMOS half (gate PCHB,
*   Vsg ~ VDD-VTH) closes it. Low-VT: a standard pMOS (W 2, L 0.15) is itself off at ss -40 C 1.6 V and
*   left 100 mV of a 300 mV imbalance after 3 ns (bench precharge_level, eq_diff; lvt: below 0.1 mV).
*   Its n-well is tied to VDD (the precharge supply).
.subckt precharge_nload PCH PCHB BL BLB VDD VSS
XLD  VDD PCH BL  VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XLDB VDD PCH BLB VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XEQ  BL  PCH BLB VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15
XEQP BL  PCHB BLB VDD sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35
.ends precharge_nload
