magic
tech sky130A
timestamp 1797386810
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use amux_pad  amux_pad_0
timestamp 1797386810
transform 1 0 0 0 1 0
box 0 0 288 744
use amux_pad  amux_pad_1
timestamp 1797386810
transform 1 0 288 0 1 0
box 0 0 288 744
use amux_pad  amux_pad_2
timestamp 1797386810
transform 1 0 576 0 1 0
box 0 0 288 744
<< end >>
