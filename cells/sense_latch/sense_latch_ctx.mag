magic
tech sky130A
timestamp 1797483255
<< checkpaint >>
rect -1000630 -1000630 1000630 1000630
use sense_latch  sense_latch_0
timestamp 1797483255
transform 1 0 0 0 1 0
box 0 0 576 1380
use sense_latch  sense_latch_1
timestamp 1797483255
transform 1 0 576 0 1 0
box 0 0 576 1380
<< end >>
