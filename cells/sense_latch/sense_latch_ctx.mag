magic
tech sky130A
timestamp 1797428016
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use sense_latch  sense_latch_0
timestamp 1797428016
transform 1 0 0 0 1 0
box 0 0 576 1240
use sense_latch  sense_latch_1
timestamp 1797428016
transform 1 0 576 0 1 0
box 0 0 576 1240
<< end >>
