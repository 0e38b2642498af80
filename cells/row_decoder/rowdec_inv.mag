magic
tech sky130A
magscale 1 2
timestamp 1797393315
<< checkpaint >>
rect -201260 -201260 201260 201260
<< nwell >>
rect -40 290 480 618
<< nmos >>
rect 129 90 159 220
<< pmos >>
rect 129 360 159 540
<< ndiff >>
rect 43 206 129 220
rect 43 172 55 206
rect 89 172 129 206
rect 43 138 129 172
rect 43 104 55 138
rect 89 104 129 138
rect 43 90 129 104
rect 159 206 245 220
rect 159 172 199 206
rect 233 172 245 206
rect 159 138 245 172
rect 159 104 199 138
rect 233 104 245 138
rect 159 90 245 104
<< pdiff >>
rect 43 501 129 540
rect 43 467 55 501
rect 89 467 129 501
rect 43 433 129 467
rect 43 399 55 433
rect 89 399 129 433
rect 43 360 129 399
rect 159 501 245 540
rect 159 467 199 501
rect 233 467 245 501
rect 159 433 245 467
rect 159 399 199 433
rect 233 399 245 433
rect 159 360 245 399
<< ndiffc >>
rect 55 172 89 206
rect 55 104 89 138
rect 199 172 233 206
rect 199 104 233 138
<< pdiffc >>
rect 55 467 89 501
rect 55 399 89 433
rect 199 467 233 501
rect 199 399 233 433
<< psubdiff >>
rect 306 137 394 170
rect 306 103 333 137
rect 367 103 394 137
rect 306 70 394 103
<< nsubdiff >>
rect 306 511 394 530
rect 306 477 333 511
rect 367 477 394 511
rect 306 443 394 477
rect 306 409 333 443
rect 367 409 394 443
rect 306 390 394 409
<< psubdiffcont >>
rect 333 103 367 137
<< nsubdiffcont >>
rect 333 477 367 511
rect 333 409 367 443
<< poly >>
rect 129 540 159 566
rect 129 323 159 360
rect 117 307 171 323
rect 117 273 127 307
rect 161 273 171 307
rect 117 257 171 273
rect 129 220 159 257
rect 129 64 159 90
<< polycont >>
rect 127 273 161 307
<< locali >>
rect 55 501 89 517
rect 55 433 89 467
rect 55 213 89 399
rect 199 501 233 601
rect 199 433 233 467
rect 199 383 233 399
rect 333 511 367 601
rect 333 443 367 477
rect 333 393 367 409
rect 127 307 161 323
rect 127 257 161 273
rect 55 138 89 172
rect 55 88 89 104
rect 199 206 233 222
rect 199 138 233 172
rect 199 17 233 104
rect 333 137 367 153
rect 333 17 367 103
<< viali >>
rect 199 601 233 635
rect 333 601 367 635
rect 127 273 161 307
rect 55 206 89 213
rect 55 179 89 206
rect 199 -17 233 17
rect 333 -17 367 17
<< metal1 >>
rect 187 635 245 641
rect 187 618 199 635
rect 0 601 199 618
rect 233 618 245 635
rect 321 635 379 641
rect 321 618 333 635
rect 233 601 333 618
rect 367 618 379 635
rect 367 601 440 618
rect 0 584 440 601
rect 121 310 167 319
rect 121 307 440 310
rect 121 273 127 307
rect 161 273 440 307
rect 121 270 440 273
rect 121 261 167 270
rect 49 216 95 225
rect 49 213 440 216
rect 49 179 55 213
rect 89 179 440 213
rect 49 176 440 179
rect 49 167 95 176
rect 0 17 440 34
rect 0 0 199 17
rect 187 -17 199 0
rect 233 0 333 17
rect 233 -17 245 0
rect 187 -23 245 -17
rect 321 -17 333 0
rect 367 0 440 17
rect 367 -17 379 0
rect 321 -23 379 -17
<< labels >>
flabel metal1 400 270 440 310 0 FreeSans 160 0 0 0 A
port 1 nsew
flabel metal1 400 176 440 216 0 FreeSans 160 0 0 0 AB
port 2 nsew
flabel metal1 0 584 440 618 0 FreeSans 160 0 0 0 VDD
port 3 nsew
flabel metal1 0 0 440 34 0 FreeSans 160 0 0 0 VSS
port 4 nsew
<< end >>
