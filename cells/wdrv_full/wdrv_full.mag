magic
tech sky130A
magscale 1 2
timestamp 1797386972
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nmos >>
rect 117 630 147 870
rect 429 630 459 870
rect 117 160 147 440
<< ndiff >>
rect 60 858 117 870
rect 60 642 72 858
rect 106 642 117 858
rect 60 630 117 642
rect 147 858 429 870
rect 147 642 271 858
rect 305 642 429 858
rect 147 630 429 642
rect 459 858 516 870
rect 459 642 470 858
rect 504 642 516 858
rect 459 630 516 642
rect 60 428 117 440
rect 60 172 72 428
rect 106 172 117 428
rect 60 160 117 172
rect 147 428 317 440
rect 147 172 271 428
rect 305 172 317 428
rect 147 160 317 172
<< ndiffc >>
rect 72 642 106 858
rect 271 642 305 858
rect 470 642 504 858
rect 72 172 106 428
rect 271 172 305 428
<< psubdiff >>
rect 56 84 520 96
rect 56 50 80 84
rect 496 50 520 84
rect 56 38 520 50
<< psubdiffcont >>
rect 80 50 496 84
<< poly >>
rect 417 1048 471 1064
rect 417 1014 427 1048
rect 461 1014 471 1048
rect 417 998 471 1014
rect 105 958 159 974
rect 105 924 115 958
rect 149 924 159 958
rect 105 908 159 924
rect 117 870 147 908
rect 429 870 459 998
rect 117 604 147 630
rect 429 604 459 630
rect 105 528 159 544
rect 105 494 115 528
rect 149 494 159 528
rect 105 478 159 494
rect 117 440 147 478
rect 117 134 147 160
<< polycont >>
rect 427 1014 461 1048
rect 115 924 149 958
rect 115 494 149 528
<< locali >>
rect 427 1048 461 1064
rect 427 998 461 1014
rect 115 958 149 974
rect 115 908 149 924
rect 72 858 106 874
rect 72 626 106 642
rect 271 858 305 874
rect 271 626 305 642
rect 470 858 504 874
rect 470 626 504 642
rect 115 528 149 544
rect 115 478 149 494
rect 72 428 106 444
rect 72 84 106 172
rect 271 428 305 444
rect 271 156 305 172
rect 64 50 80 84
rect 496 50 512 84
<< viali >>
rect 427 1014 461 1048
rect 115 924 149 958
rect 72 730 106 764
rect 271 730 305 764
rect 470 730 504 764
rect 115 494 149 528
rect 271 280 305 314
rect 100 50 134 84
rect 236 50 270 84
rect 372 50 406 84
<< metal1 >>
rect 14 1048 562 1060
rect 14 1014 427 1048
rect 461 1014 562 1048
rect 14 1002 562 1014
rect 14 958 562 970
rect 14 924 115 958
rect 149 924 562 958
rect 14 912 562 924
rect 59 773 119 787
rect 59 721 63 773
rect 115 721 119 773
rect 59 707 119 721
rect 258 773 318 787
rect 258 721 262 773
rect 314 721 318 773
rect 258 707 318 721
rect 457 773 517 787
rect 457 721 461 773
rect 513 721 517 773
rect 457 707 517 721
rect 14 528 562 540
rect 14 494 115 528
rect 149 494 562 528
rect 14 482 562 494
rect 258 323 318 337
rect 258 271 262 323
rect 314 271 318 323
rect 258 257 318 271
rect 0 84 576 98
rect 0 50 100 84
rect 134 50 236 84
rect 270 50 372 84
rect 406 50 576 84
rect 0 38 576 50
<< via1 >>
rect 63 764 115 773
rect 63 730 72 764
rect 72 730 106 764
rect 106 730 115 764
rect 63 721 115 730
rect 262 764 314 773
rect 262 730 271 764
rect 271 730 305 764
rect 305 730 314 764
rect 262 721 314 730
rect 461 764 513 773
rect 461 730 470 764
rect 470 730 504 764
rect 504 730 513 764
rect 461 721 513 730
rect 262 314 314 323
rect 262 280 271 314
rect 271 280 305 314
rect 305 280 314 314
rect 262 271 314 280
<< metal2 >>
rect 66 787 126 1090
rect 59 773 126 787
rect 59 721 63 773
rect 115 721 126 773
rect 59 707 126 721
rect 66 0 126 707
rect 258 773 318 796
rect 258 721 262 773
rect 314 721 318 773
rect 258 323 318 721
rect 258 271 262 323
rect 314 271 318 323
rect 258 257 318 271
rect 450 787 510 1090
rect 450 773 517 787
rect 450 721 461 773
rect 513 721 517 773
rect 450 707 517 721
rect 450 0 510 707
<< labels >>
rlabel metal2 66 0 126 1090 0 BL
port 1 nsew
rlabel metal2 450 0 510 1090 0 BLB
port 2 nsew
rlabel metal1 14 912 562 970 0 D
port 3 nsew
rlabel metal1 14 1002 562 1060 0 DB
port 4 nsew
rlabel metal1 14 482 562 540 0 WE
port 5 nsew
rlabel metal1 0 38 576 98 0 VSS
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 576 1090
<< end >>
