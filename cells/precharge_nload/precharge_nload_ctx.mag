magic
tech sky130A
timestamp 1797386891
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use precharge_nload  precharge_nload_0
timestamp 1797386891
transform 1 0 0 0 1 0
box 0 0 288 432
use precharge_nload  precharge_nload_1
timestamp 1797386891
transform 1 0 288 0 1 0
box 0 0 288 432
<< end >>
