magic
tech sky130A
timestamp 1797431704
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use wdrv_alpha  wdrv_alpha_0
timestamp 1797431704
transform 1 0 0 0 1 0
box 0 0 288 1340
use wdrv_alpha  wdrv_alpha_1
timestamp 1797431704
transform 1 0 288 0 1 0
box 0 0 288 1340
<< end >>
