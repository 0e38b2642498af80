magic
tech sky130A
magscale 1 2
timestamp 1797389369
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 453 240 620
<< psubdiff >>
rect 36 17 118 29
rect 36 -17 60 17
rect 94 -17 118 17
rect 36 -29 118 -17
<< nsubdiff >>
rect 36 637 118 649
rect 36 603 60 637
rect 94 603 118 637
rect 36 591 118 603
<< psubdiffcont >>
rect 60 -17 94 17
<< nsubdiffcont >>
rect 60 603 94 637
<< locali >>
rect 44 603 60 637
rect 94 603 110 637
rect 44 -17 60 17
rect 94 -17 110 17
<< viali >>
rect 60 603 94 637
rect 60 -17 94 17
<< metal1 >>
rect 0 637 240 643
rect 0 603 60 637
rect 94 603 240 637
rect 0 597 240 603
rect 0 523 240 569
rect 0 51 240 97
rect 0 17 240 23
rect 0 -17 60 17
rect 94 -17 240 17
rect 0 -23 240 -17
<< labels >>
rlabel metal1 0 597 240 620 0 VDD
port 1 nsew power default
rlabel metal1 0 0 240 23 0 VSS
port 2 nsew ground default
<< properties >>
string FIXED_BBOX 0 0 240 620
<< end >>
