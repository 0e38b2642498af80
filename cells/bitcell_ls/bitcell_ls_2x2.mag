magic
tech sky130A
magscale 1 2
timestamp 1797389369
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< metal1 >>
rect 40 1143 80 1189
rect 40 671 80 717
rect 40 600 80 640
rect 40 523 80 569
rect 40 51 80 97
rect 40 -20 80 20
<< metal2 >>
rect 66 0 126 40
rect 450 0 510 40
rect 642 0 702 40
rect 1026 0 1086 40
use bitcell_ls  bitcell_ls_0
timestamp 1797389369
transform 1 0 0 0 1 0
box -77 -41 603 661
use bitcell_ls  bitcell_ls_1
timestamp 1797389369
transform 1 0 576 0 1 0
box -77 -41 603 661
use bitcell_ls  bitcell_ls_2
timestamp 1797389369
transform 1 0 0 0 -1 1240
box -77 -41 603 661
use bitcell_ls  bitcell_ls_3
timestamp 1797389369
transform 1 0 576 0 -1 1240
box -77 -41 603 661
use bitcell_tap  bitcell_tap_0
timestamp 1797389369
transform 1 0 -240 0 1 0
box 0 -29 240 649
use bitcell_tap  bitcell_tap_1
timestamp 1797389369
transform 1 0 -240 0 -1 1240
box 0 -29 240 649
<< labels >>
rlabel metal2 66 0 126 40 0 BL0
port 1 nsew signal default
rlabel metal2 450 0 510 40 0 BLB0
port 2 nsew signal default
rlabel metal2 642 0 702 40 0 BL1
port 3 nsew signal default
rlabel metal2 1026 0 1086 40 0 BLB1
port 4 nsew signal default
rlabel metal1 40 523 80 569 0 WL0
port 5 nsew signal default
rlabel metal1 40 671 80 717 0 WL1
port 6 nsew signal default
rlabel metal1 40 51 80 97 0 SW0
port 7 nsew signal default
rlabel metal1 40 1143 80 1189 0 SW1
port 8 nsew signal default
rlabel metal1 40 600 80 640 0 VDD
port 9 nsew power default
rlabel metal1 40 -20 80 20 0 VSS
port 10 nsew ground default
<< end >>
