magic
tech sky130A
timestamp 1797386030
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use colmux2  colmux2_0
timestamp 1797386030
transform 1 0 0 0 1 0
box 0 0 576 744
use colmux2  colmux2_1
timestamp 1797386030
transform 1 0 576 0 1 0
box 0 0 576 744
<< end >>
