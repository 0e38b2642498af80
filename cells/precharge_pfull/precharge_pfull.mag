magic
tech sky130A
magscale 1 2
timestamp 1797408640
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 0 576 1584
<< pmos >>
rect 273 532 303 812
rect 117 160 147 400
rect 429 160 459 400
<< pdiff >>
rect 60 800 273 812
rect 60 544 72 800
rect 106 544 273 800
rect 60 532 273 544
rect 303 800 516 812
rect 303 544 470 800
rect 504 544 516 800
rect 303 532 516 544
rect 60 388 117 400
rect 60 172 72 388
rect 106 172 117 388
rect 60 160 117 172
rect 147 388 429 400
rect 147 172 271 388
rect 305 172 429 388
rect 147 160 429 172
rect 459 388 516 400
rect 459 172 470 388
rect 504 172 516 388
rect 459 160 516 172
<< pdiffc >>
rect 72 544 106 800
rect 470 544 504 800
rect 72 172 106 388
rect 271 172 305 388
rect 470 172 504 388
<< nsubdiff >>
rect 56 84 520 96
rect 56 50 80 84
rect 496 50 520 84
rect 56 38 520 50
<< nsubdiffcont >>
rect 80 50 496 84
<< poly >>
rect 273 812 303 838
rect 170 492 224 498
rect 273 492 303 532
rect 117 482 459 492
rect 117 448 180 482
rect 214 448 459 482
rect 117 426 459 448
rect 117 400 147 426
rect 429 400 459 426
rect 117 134 147 160
rect 429 134 459 160
<< polycont >>
rect 180 448 214 482
<< locali >>
rect 72 800 106 816
rect 72 388 106 544
rect 470 800 504 816
rect 180 482 214 498
rect 180 432 214 448
rect 72 156 106 172
rect 271 388 305 404
rect 271 84 305 172
rect 470 388 504 544
rect 470 156 504 172
rect 64 50 80 84
rect 496 50 512 84
<< viali >>
rect 72 650 106 684
rect 470 650 504 684
rect 180 448 214 482
rect 100 50 134 84
rect 236 50 270 84
rect 372 50 406 84
<< metal1 >>
rect 59 693 119 707
rect 59 641 63 693
rect 115 641 119 693
rect 59 627 119 641
rect 457 693 517 707
rect 457 641 461 693
rect 513 641 517 693
rect 457 627 517 641
rect 0 482 576 494
rect 0 448 180 482
rect 214 448 576 482
rect 0 436 576 448
rect 0 84 576 98
rect 0 50 100 84
rect 134 50 236 84
rect 270 50 372 84
rect 406 50 576 84
rect 0 38 576 50
<< via1 >>
rect 63 684 115 693
rect 63 650 72 684
rect 72 650 106 684
rect 106 650 115 684
rect 63 641 115 650
rect 461 684 513 693
rect 461 650 470 684
rect 470 650 504 684
rect 504 650 513 684
rect 461 641 513 650
<< metal2 >>
rect 66 707 126 1584
rect 59 693 126 707
rect 59 641 63 693
rect 115 641 126 693
rect 59 627 126 641
rect 66 0 126 627
rect 450 707 510 1584
rect 450 693 517 707
rect 450 641 461 693
rect 513 641 517 693
rect 450 627 517 641
rect 450 0 510 627
<< labels >>
rlabel metal1 0 38 576 98 0 VDD
port 4 nsew
rlabel metal1 0 436 576 494 0 PCHB
port 1 nsew
rlabel metal2 66 0 126 1584 0 BL
port 2 nsew
rlabel metal2 450 0 510 1584 0 BLB
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 576 1584
<< end >>
