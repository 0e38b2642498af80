magic
tech sky130A
timestamp 1797386972
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use wdrv_full  wdrv_full_0
timestamp 1797386972
transform 1 0 0 0 1 0
box 0 0 288 545
use wdrv_full  wdrv_full_1
timestamp 1797386972
transform 1 0 288 0 1 0
box 0 0 288 545
<< end >>
