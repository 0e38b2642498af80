* bitcell_ls_2x2: 2 rows x 2 columns of bitcell_ls (row 1 mirrored in y in the layout, same netlist).
* Per-row WL and SW (lead note: SW routed per row), per-column BL/BLB.
.subckt bitcell_ls_2x2 BL0 BLB0 BL1 BLB1 WL0 WL1 SW0 SW1 VDD VSS
X00 BL0 BLB0 WL0 SW0 VDD VSS bitcell_ls
X01 BL1 BLB1 WL0 SW0 VDD VSS bitcell_ls
X10 BL0 BLB0 WL1 SW1 VDD VSS bitcell_ls
X11 BL1 BLB1 WL1 SW1 VDD VSS bitcell_ls
.ends bitcell_ls_2x2
