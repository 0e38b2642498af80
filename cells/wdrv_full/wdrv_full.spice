* wdrv_full: full-swing baseline write driver of one column (pitch 2.88 um): pulls the bitline chosen
* by D/DB to VSS while WE is high. XPD/XPDB select the bitline (gate D/DB), XWE is the common foot.
.subckt wdrv_full BL BLB D DB WE VSS
XPD  BL  D  X   VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XPDB BLB DB X   VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15
XWE  X   WE VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15
.ends wdrv_full
