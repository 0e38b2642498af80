magic
tech sky130A
timestamp 1797408948
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use precharge_nload  precharge_nload_0
timestamp 1797408948
transform 1 0 0 0 1 0
box 0 0 288 792
use precharge_nload  precharge_nload_1
timestamp 1797408948
transform 1 0 288 0 1 0
box 0 0 288 792
<< end >>
