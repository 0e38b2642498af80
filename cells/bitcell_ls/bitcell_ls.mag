magic
tech sky130A
magscale 1 2
timestamp 1797389369
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect -77 453 576 620
<< nmos >>
rect 127 162 157 362
rect 213 162 243 362
rect 333 162 363 362
rect 419 162 449 362
rect 140 28 380 58
<< pmos >>
rect 153 489 253 573
rect 320 489 420 573
<< ndiff >>
rect 70 208 127 362
rect 70 174 82 208
rect 116 174 127 208
rect 70 162 127 174
rect 157 350 213 362
rect 157 316 168 350
rect 202 316 213 350
rect 157 162 213 316
rect 243 162 333 362
rect 363 350 419 362
rect 363 316 374 350
rect 408 316 419 350
rect 363 162 419 316
rect 449 208 506 362
rect 449 174 460 208
rect 494 174 506 208
rect 449 162 506 174
rect 258 108 318 162
rect 140 58 380 108
rect 140 17 380 28
rect 140 -17 162 17
rect 196 -17 243 17
rect 277 -17 324 17
rect 358 -17 380 17
rect 140 -29 380 -17
<< pdiff >>
rect 96 548 153 573
rect 96 514 108 548
rect 142 514 153 548
rect 96 489 153 514
rect 253 548 320 573
rect 253 514 264 548
rect 298 514 320 548
rect 253 489 320 514
rect 420 548 477 573
rect 420 514 431 548
rect 465 514 477 548
rect 420 489 477 514
<< ndiffc >>
rect 82 174 116 208
rect 168 316 202 350
rect 374 316 408 350
rect 460 174 494 208
rect 162 -17 196 17
rect 243 -17 277 17
rect 324 -17 358 17
<< pdiffc >>
rect 108 514 142 548
rect 264 514 298 548
rect 431 514 465 548
<< psubdiff >>
rect 435 17 512 41
rect 435 -17 456 17
rect 490 -17 512 17
rect 435 -41 512 -17
<< nsubdiff >>
rect -41 637 41 661
rect -41 603 -17 637
rect 17 603 41 637
rect -41 579 41 603
<< psubdiffcont >>
rect 456 -17 490 17
<< nsubdiffcont >>
rect -17 603 17 637
<< poly >>
rect 153 573 253 599
rect 320 573 420 599
rect 153 463 253 489
rect 320 463 420 489
rect 213 450 253 463
rect -27 434 27 450
rect -27 400 -17 434
rect 17 420 27 434
rect 213 434 280 450
rect 17 400 157 420
rect -27 390 157 400
rect -27 384 27 390
rect 127 362 157 390
rect 213 400 236 434
rect 270 400 280 434
rect 213 384 280 400
rect 322 434 376 463
rect 322 400 332 434
rect 366 400 376 434
rect 549 434 603 450
rect 549 420 559 434
rect 322 384 376 400
rect 419 400 559 420
rect 593 400 603 434
rect 419 390 603 400
rect 213 362 243 384
rect 333 362 363 384
rect 419 362 449 390
rect 549 384 603 390
rect 127 136 157 162
rect 213 136 243 162
rect 333 136 363 162
rect 419 136 449 162
rect -27 91 27 107
rect -27 57 -17 91
rect 17 58 27 91
rect 17 57 140 58
rect -27 28 140 57
rect 380 28 406 58
<< polycont >>
rect -17 400 17 434
rect 236 400 270 434
rect 332 400 366 434
rect 559 400 593 434
rect -17 57 17 91
<< locali >>
rect -17 637 17 653
rect -17 587 17 603
rect 168 548 202 564
rect 92 514 108 548
rect 142 514 202 548
rect -17 434 17 450
rect -17 384 17 400
rect 168 434 202 514
rect 264 548 298 603
rect 264 498 298 514
rect 420 548 465 564
rect 420 514 431 548
rect 168 350 202 400
rect 236 434 270 450
rect 236 350 270 400
rect 332 434 366 450
rect 332 384 366 400
rect 420 350 465 514
rect 559 434 593 450
rect 559 384 593 400
rect 236 316 374 350
rect 408 316 465 350
rect 168 300 202 316
rect 66 174 82 208
rect 116 174 132 208
rect 444 174 460 208
rect 494 174 510 208
rect -17 91 17 107
rect -17 41 17 57
rect 456 17 490 33
rect 146 -17 162 17
rect 196 -17 243 17
rect 277 -17 324 17
rect 358 -17 374 17
rect 456 -33 490 -17
<< viali >>
rect -17 603 17 637
rect 264 603 298 637
rect -17 400 17 434
rect 168 400 202 434
rect 332 400 366 434
rect 559 400 593 434
rect 82 174 116 208
rect 460 174 494 208
rect -17 57 17 91
rect 162 -17 196 17
rect 243 -17 277 17
rect 324 -17 358 17
rect 456 -17 490 17
<< metal1 >>
rect 0 637 576 643
rect 17 603 264 637
rect 298 603 576 637
rect 0 597 576 603
rect -23 523 599 569
rect -23 434 23 523
rect -23 400 -17 434
rect 17 400 23 434
rect -23 388 23 400
rect 162 434 372 446
rect 162 400 168 434
rect 202 400 332 434
rect 366 400 372 434
rect 162 388 372 400
rect 553 434 599 523
rect 553 400 559 434
rect 593 400 599 434
rect 553 388 599 400
rect 66 217 126 231
rect 66 165 70 217
rect 122 165 126 217
rect 66 151 126 165
rect 450 217 510 231
rect 450 165 454 217
rect 506 165 510 217
rect 450 151 510 165
rect -23 91 576 97
rect -23 57 -17 91
rect 17 57 576 91
rect -23 51 576 57
rect 0 17 576 23
rect 0 -17 162 17
rect 196 -17 243 17
rect 277 -17 324 17
rect 358 -17 456 17
rect 490 -17 576 17
rect 0 -23 576 -17
<< via1 >>
rect 70 208 122 217
rect 70 174 82 208
rect 82 174 116 208
rect 116 174 122 208
rect 70 165 122 174
rect 454 208 506 217
rect 454 174 460 208
rect 460 174 494 208
rect 494 174 506 208
rect 454 165 506 174
<< metal2 >>
rect 66 217 126 620
rect 66 165 70 217
rect 122 165 126 217
rect 66 0 126 165
rect 450 217 510 620
rect 450 165 454 217
rect 506 165 510 217
rect 450 0 510 165
<< labels >>
rlabel metal2 66 0 126 620 0 BL
port 1 nsew signal default
rlabel metal2 450 0 510 620 0 BLB
port 2 nsew signal default
rlabel metal1 0 523 576 569 0 WL
port 3 nsew signal default
rlabel metal1 0 51 576 97 0 SW
port 4 nsew signal default
rlabel metal1 0 597 576 620 0 VDD
port 5 nsew power default
rlabel metal1 0 0 576 23 0 VSS
port 6 nsew ground default
rlabel locali 168 300 202 316 0 Q
rlabel locali 420 400 465 420 0 QB
rlabel ndiff 258 110 318 140 0 S
<< properties >>
string FIXED_BBOX 0 0 576 620
<< end >>
