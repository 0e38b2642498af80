magic
tech sky130A
magscale 1 2
timestamp 1797393315
<< checkpaint >>
rect -201260 -201260 201260 201260
<< nwell >>
rect -40 290 1640 618
<< nmos >>
rect 129 90 159 220
rect 273 90 303 220
rect 417 90 447 220
rect 561 90 591 220
rect 705 90 735 220
rect 849 90 879 220
rect 1137 90 1167 220
rect 1281 90 1311 220
<< pmos >>
rect 129 360 159 540
rect 273 360 303 540
rect 417 360 447 540
rect 561 360 591 540
rect 705 360 735 540
rect 849 360 879 540
rect 1137 360 1167 540
rect 1281 360 1311 540
<< ndiff >>
rect 43 206 129 220
rect 43 172 55 206
rect 89 172 129 206
rect 43 138 129 172
rect 43 104 55 138
rect 89 104 129 138
rect 43 90 129 104
rect 159 90 273 220
rect 303 90 417 220
rect 447 206 561 220
rect 447 172 487 206
rect 521 172 561 206
rect 447 138 561 172
rect 447 104 487 138
rect 521 104 561 138
rect 447 90 561 104
rect 591 90 705 220
rect 735 90 849 220
rect 879 206 965 220
rect 879 172 919 206
rect 953 172 965 206
rect 879 138 965 172
rect 879 104 919 138
rect 953 104 965 138
rect 879 90 965 104
rect 1051 206 1137 220
rect 1051 172 1063 206
rect 1097 172 1137 206
rect 1051 138 1137 172
rect 1051 104 1063 138
rect 1097 104 1137 138
rect 1051 90 1137 104
rect 1167 206 1281 220
rect 1167 172 1207 206
rect 1241 172 1281 206
rect 1167 138 1281 172
rect 1167 104 1207 138
rect 1241 104 1281 138
rect 1167 90 1281 104
rect 1311 206 1397 220
rect 1311 172 1351 206
rect 1385 172 1397 206
rect 1311 138 1397 172
rect 1311 104 1351 138
rect 1385 104 1397 138
rect 1311 90 1397 104
<< pdiff >>
rect 43 501 129 540
rect 43 467 55 501
rect 89 467 129 501
rect 43 433 129 467
rect 43 399 55 433
rect 89 399 129 433
rect 43 360 129 399
rect 159 501 273 540
rect 159 467 199 501
rect 233 467 273 501
rect 159 433 273 467
rect 159 399 199 433
rect 233 399 273 433
rect 159 360 273 399
rect 303 501 417 540
rect 303 467 343 501
rect 377 467 417 501
rect 303 433 417 467
rect 303 399 343 433
rect 377 399 417 433
rect 303 360 417 399
rect 447 501 561 540
rect 447 467 487 501
rect 521 467 561 501
rect 447 433 561 467
rect 447 399 487 433
rect 521 399 561 433
rect 447 360 561 399
rect 591 501 705 540
rect 591 467 631 501
rect 665 467 705 501
rect 591 433 705 467
rect 591 399 631 433
rect 665 399 705 433
rect 591 360 705 399
rect 735 501 849 540
rect 735 467 775 501
rect 809 467 849 501
rect 735 433 849 467
rect 735 399 775 433
rect 809 399 849 433
rect 735 360 849 399
rect 879 501 965 540
rect 879 467 919 501
rect 953 467 965 501
rect 879 433 965 467
rect 879 399 919 433
rect 953 399 965 433
rect 879 360 965 399
rect 1051 501 1137 540
rect 1051 467 1063 501
rect 1097 467 1137 501
rect 1051 433 1137 467
rect 1051 399 1063 433
rect 1097 399 1137 433
rect 1051 360 1137 399
rect 1167 501 1281 540
rect 1167 467 1207 501
rect 1241 467 1281 501
rect 1167 433 1281 467
rect 1167 399 1207 433
rect 1241 399 1281 433
rect 1167 360 1281 399
rect 1311 501 1397 540
rect 1311 467 1351 501
rect 1385 467 1397 501
rect 1311 433 1397 467
rect 1311 399 1351 433
rect 1385 399 1397 433
rect 1311 360 1397 399
<< ndiffc >>
rect 55 172 89 206
rect 55 104 89 138
rect 487 172 521 206
rect 487 104 521 138
rect 919 172 953 206
rect 919 104 953 138
rect 1063 172 1097 206
rect 1063 104 1097 138
rect 1207 172 1241 206
rect 1207 104 1241 138
rect 1351 172 1385 206
rect 1351 104 1385 138
<< pdiffc >>
rect 55 467 89 501
rect 55 399 89 433
rect 199 467 233 501
rect 199 399 233 433
rect 343 467 377 501
rect 343 399 377 433
rect 487 467 521 501
rect 487 399 521 433
rect 631 467 665 501
rect 631 399 665 433
rect 775 467 809 501
rect 775 399 809 433
rect 919 467 953 501
rect 919 399 953 433
rect 1063 467 1097 501
rect 1063 399 1097 433
rect 1207 467 1241 501
rect 1207 399 1241 433
rect 1351 467 1385 501
rect 1351 399 1385 433
<< psubdiff >>
rect 1466 137 1554 170
rect 1466 103 1493 137
rect 1527 103 1554 137
rect 1466 70 1554 103
<< nsubdiff >>
rect 1466 511 1554 530
rect 1466 477 1493 511
rect 1527 477 1554 511
rect 1466 443 1554 477
rect 1466 409 1493 443
rect 1527 409 1554 443
rect 1466 390 1554 409
<< psubdiffcont >>
rect 1493 103 1527 137
<< nsubdiffcont >>
rect 1493 477 1527 511
rect 1493 409 1527 443
<< poly >>
rect 129 540 159 566
rect 273 540 303 566
rect 417 540 447 566
rect 561 540 591 566
rect 705 540 735 566
rect 849 540 879 566
rect 1137 540 1167 566
rect 1281 540 1311 566
rect 129 323 159 360
rect 273 323 303 360
rect 417 323 447 360
rect 561 323 591 360
rect 705 323 735 360
rect 849 323 879 360
rect 1137 323 1167 360
rect 117 307 171 323
rect 117 273 127 307
rect 161 273 171 307
rect 117 257 171 273
rect 261 307 315 323
rect 261 273 271 307
rect 305 273 315 307
rect 261 257 315 273
rect 417 307 591 323
rect 417 273 487 307
rect 521 273 591 307
rect 417 257 591 273
rect 693 307 747 323
rect 693 273 703 307
rect 737 273 747 307
rect 693 257 747 273
rect 837 307 891 323
rect 837 273 847 307
rect 881 273 891 307
rect 837 257 891 273
rect 1125 307 1179 323
rect 1125 273 1135 307
rect 1169 305 1179 307
rect 1281 305 1311 360
rect 1169 275 1311 305
rect 1169 273 1179 275
rect 1125 257 1179 273
rect 129 220 159 257
rect 273 220 303 257
rect 417 220 447 257
rect 561 220 591 257
rect 705 220 735 257
rect 849 220 879 257
rect 1137 220 1167 257
rect 1281 220 1311 275
rect 129 64 159 90
rect 273 64 303 90
rect 417 64 447 90
rect 561 64 591 90
rect 705 64 735 90
rect 849 64 879 90
rect 1137 64 1167 90
rect 1281 64 1311 90
<< polycont >>
rect 127 273 161 307
rect 271 273 305 307
rect 487 273 521 307
rect 703 273 737 307
rect 847 273 881 307
rect 1135 273 1169 307
<< locali >>
rect 55 501 89 517
rect 55 433 89 453
rect 55 206 89 399
rect 199 501 233 601
rect 199 433 233 467
rect 199 383 233 399
rect 343 501 377 517
rect 343 433 377 453
rect 343 383 377 399
rect 487 501 521 601
rect 487 433 521 467
rect 487 383 521 399
rect 631 501 665 517
rect 631 433 665 453
rect 631 383 665 399
rect 775 501 809 601
rect 775 433 809 467
rect 775 383 809 399
rect 919 501 953 517
rect 919 433 953 453
rect 55 138 89 172
rect 55 88 89 104
rect 127 307 161 323
rect 127 123 161 273
rect 271 307 305 323
rect 271 213 305 273
rect 487 307 521 323
rect 487 257 521 273
rect 703 307 737 323
rect 487 206 521 222
rect 703 213 737 273
rect 847 307 881 363
rect 847 257 881 273
rect 919 307 953 399
rect 1063 501 1097 601
rect 1063 433 1097 467
rect 1063 383 1097 399
rect 1207 501 1241 517
rect 1207 433 1241 467
rect 1207 373 1241 399
rect 1351 501 1385 601
rect 1351 433 1385 467
rect 1351 383 1385 399
rect 1493 511 1527 601
rect 1493 443 1527 477
rect 1493 393 1527 409
rect 1135 307 1169 323
rect 919 273 1135 307
rect 919 206 953 273
rect 1135 257 1169 273
rect 487 138 521 172
rect 487 17 521 104
rect 919 138 953 172
rect 919 88 953 104
rect 1063 206 1097 222
rect 1063 138 1097 172
rect 1063 17 1097 104
rect 1207 206 1241 339
rect 1207 138 1241 172
rect 1207 88 1241 104
rect 1351 206 1385 222
rect 1351 138 1385 172
rect 1351 17 1385 104
rect 1493 137 1527 153
rect 1493 17 1527 103
<< viali >>
rect 199 601 233 635
rect 55 467 89 487
rect 55 453 89 467
rect 487 601 521 635
rect 343 467 377 487
rect 343 453 377 467
rect 775 601 809 635
rect 631 467 665 487
rect 631 453 665 467
rect 1063 601 1097 635
rect 919 467 953 487
rect 919 453 953 467
rect 847 363 881 397
rect 487 273 521 307
rect 271 179 305 213
rect 127 89 161 123
rect 1351 601 1385 635
rect 1493 601 1527 635
rect 1207 339 1241 373
rect 703 179 737 213
rect 487 -17 521 17
rect 1063 -17 1097 17
rect 1351 -17 1385 17
rect 1493 -17 1527 17
<< metal1 >>
rect 187 635 245 641
rect 187 618 199 635
rect 0 601 199 618
rect 233 618 245 635
rect 475 635 533 641
rect 475 618 487 635
rect 233 601 487 618
rect 521 618 533 635
rect 763 635 821 641
rect 763 618 775 635
rect 521 601 775 618
rect 809 618 821 635
rect 1051 635 1109 641
rect 1051 618 1063 635
rect 809 601 1063 618
rect 1097 618 1109 635
rect 1339 635 1397 641
rect 1339 618 1351 635
rect 1097 601 1351 618
rect 1385 618 1397 635
rect 1481 635 1539 641
rect 1481 618 1493 635
rect 1385 601 1493 618
rect 1527 618 1539 635
rect 1527 601 1600 618
rect 0 584 1600 601
rect 49 490 95 499
rect 184 496 248 502
rect 184 490 190 496
rect 49 487 190 490
rect 49 453 55 487
rect 89 453 190 487
rect 49 450 190 453
rect 49 441 95 450
rect 184 444 190 450
rect 242 490 248 496
rect 337 490 383 499
rect 242 487 383 490
rect 242 453 343 487
rect 377 453 383 487
rect 242 450 383 453
rect 242 444 248 450
rect 184 438 248 444
rect 337 441 383 450
rect 625 490 671 499
rect 913 490 959 499
rect 625 487 959 490
rect 625 453 631 487
rect 665 453 919 487
rect 953 453 959 487
rect 625 450 959 453
rect 625 441 671 450
rect 913 441 959 450
rect 841 400 887 409
rect 0 397 887 400
rect 0 363 847 397
rect 881 363 887 397
rect 0 360 887 363
rect 841 351 887 360
rect 1201 376 1247 385
rect 1201 373 1600 376
rect 1201 339 1207 373
rect 1241 339 1600 373
rect 1201 336 1600 339
rect 1201 327 1247 336
rect 481 310 527 319
rect 0 307 527 310
rect 0 273 487 307
rect 521 273 527 307
rect 0 270 527 273
rect 481 261 527 270
rect 265 216 311 225
rect 697 216 743 225
rect 0 213 743 216
rect 0 179 271 213
rect 305 179 703 213
rect 737 179 743 213
rect 0 176 743 179
rect 265 167 311 176
rect 697 167 743 176
rect 1528 136 1592 142
rect 121 126 167 135
rect 0 123 167 126
rect 0 89 127 123
rect 161 89 167 123
rect 0 86 167 89
rect 121 77 167 86
rect 1528 84 1534 136
rect 1586 130 1592 136
rect 1586 90 1600 130
rect 1586 84 1592 90
rect 1528 78 1592 84
rect 0 17 1600 34
rect 0 0 487 17
rect 475 -17 487 0
rect 521 0 1063 17
rect 521 -17 533 0
rect 475 -23 533 -17
rect 1051 -17 1063 0
rect 1097 0 1351 17
rect 1097 -17 1109 0
rect 1051 -23 1109 -17
rect 1339 -17 1351 0
rect 1385 0 1493 17
rect 1385 -17 1397 0
rect 1339 -23 1397 -17
rect 1481 -17 1493 0
rect 1527 0 1600 17
rect 1527 -17 1539 0
rect 1481 -23 1539 -17
<< via1 >>
rect 190 444 242 496
rect 1534 84 1586 136
<< metal2 >>
rect 184 500 248 502
rect 184 496 1560 500
rect 184 444 190 496
rect 242 470 1560 496
rect 242 444 1590 470
rect 184 440 1590 444
rect 184 438 248 440
rect 1530 142 1590 440
rect 1528 136 1592 142
rect 1528 84 1534 136
rect 1586 84 1592 136
rect 1528 78 1592 84
<< labels >>
flabel metal1 0 270 40 310 0 FreeSans 160 0 0 0 PA
port 1 nsew
flabel metal1 0 176 40 216 0 FreeSans 160 0 0 0 PB
port 2 nsew
flabel metal1 0 360 40 400 0 FreeSans 160 0 0 0 WLEN
port 3 nsew
flabel metal1 0 86 40 126 0 FreeSans 160 0 0 0 OPEN
port 4 nsew
flabel metal1 1560 336 1600 376 0 FreeSans 160 0 0 0 WL
port 5 nsew
flabel metal1 1560 90 1600 130 0 FreeSans 160 0 0 0 SW
port 6 nsew
flabel metal1 0 584 1600 618 0 FreeSans 160 0 0 0 VDD
port 7 nsew
flabel metal1 0 0 1600 34 0 FreeSans 160 0 0 0 VSS
port 8 nsew
<< end >>
