magic
tech sky130A
magscale 1 2
timestamp 1797388766
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nmos >>
rect 117 1660 147 1860
rect 429 1660 459 1860
rect 357 1280 387 1480
rect 117 630 147 920
rect 203 630 241 920
rect 297 630 387 920
rect 117 160 147 244
<< ndiff >>
rect 60 1848 117 1860
rect 60 1672 72 1848
rect 106 1672 117 1848
rect 60 1660 117 1672
rect 147 1848 429 1860
rect 147 1672 271 1848
rect 305 1672 429 1848
rect 147 1660 429 1672
rect 459 1848 516 1860
rect 459 1672 470 1848
rect 504 1672 516 1848
rect 459 1660 516 1672
rect 300 1468 357 1480
rect 300 1292 312 1468
rect 346 1292 357 1468
rect 300 1280 357 1292
rect 387 1468 444 1480
rect 387 1292 398 1468
rect 432 1292 444 1468
rect 387 1280 444 1292
rect 60 908 117 920
rect 60 642 72 908
rect 106 642 117 908
rect 60 630 117 642
rect 147 908 203 920
rect 147 642 158 908
rect 192 642 203 908
rect 147 630 203 642
rect 241 908 297 920
rect 241 642 252 908
rect 286 642 297 908
rect 241 630 297 642
rect 387 908 444 920
rect 387 642 398 908
rect 432 642 444 908
rect 387 630 444 642
rect 60 232 117 244
rect 60 172 72 232
rect 106 172 117 232
rect 60 160 117 172
rect 147 232 264 244
rect 147 172 218 232
rect 252 172 264 232
rect 147 160 264 172
<< ndiffc >>
rect 72 1672 106 1848
rect 271 1672 305 1848
rect 470 1672 504 1848
rect 312 1292 346 1468
rect 398 1292 432 1468
rect 72 642 106 908
rect 158 642 192 908
rect 252 642 286 908
rect 398 642 432 908
rect 72 172 106 232
rect 218 172 252 232
<< psubdiff >>
rect 56 84 520 96
rect 56 50 80 84
rect 496 50 520 84
rect 56 38 520 50
<< psubdiffcont >>
rect 80 50 496 84
<< poly >>
rect 417 2038 471 2054
rect 417 2004 427 2038
rect 461 2004 471 2038
rect 417 1988 471 2004
rect 105 1948 159 1964
rect 105 1914 115 1948
rect 149 1914 159 1948
rect 105 1898 159 1914
rect 117 1860 147 1898
rect 429 1860 459 1988
rect 117 1634 147 1660
rect 429 1634 459 1660
rect 345 1568 399 1584
rect 345 1534 355 1568
rect 389 1534 399 1568
rect 345 1518 399 1534
rect 357 1480 387 1518
rect 357 1254 387 1280
rect 285 1198 339 1214
rect 285 1164 295 1198
rect 329 1166 339 1198
rect 329 1164 387 1166
rect 285 1148 387 1164
rect 191 1108 245 1124
rect 191 1074 201 1108
rect 235 1074 245 1108
rect 191 1058 245 1074
rect 105 1008 159 1024
rect 105 974 115 1008
rect 149 974 159 1008
rect 105 958 159 974
rect 117 920 147 958
rect 203 920 241 1058
rect 297 920 387 1148
rect 117 604 147 630
rect 203 604 241 630
rect 297 604 387 630
rect 105 332 159 348
rect 105 298 115 332
rect 149 298 159 332
rect 105 282 159 298
rect 117 244 147 282
rect 117 134 147 160
<< polycont >>
rect 427 2004 461 2038
rect 115 1914 149 1948
rect 355 1534 389 1568
rect 295 1164 329 1198
rect 201 1074 235 1108
rect 115 974 149 1008
rect 115 298 149 332
<< locali >>
rect 427 2038 461 2054
rect 427 1988 461 2004
rect 115 1948 149 1964
rect 115 1898 149 1914
rect 72 1848 106 1864
rect 72 1656 106 1672
rect 271 1848 305 1864
rect 271 1656 305 1672
rect 470 1848 504 1864
rect 470 1656 504 1672
rect 355 1568 389 1584
rect 355 1518 389 1534
rect 312 1468 346 1484
rect 312 1276 346 1292
rect 398 1468 432 1484
rect 295 1198 329 1214
rect 295 1148 329 1164
rect 201 1108 235 1124
rect 201 1058 235 1074
rect 115 1008 149 1024
rect 115 958 149 974
rect 72 908 106 924
rect 72 484 106 642
rect 158 908 192 924
rect 158 484 192 642
rect 252 908 286 924
rect 252 484 286 642
rect 398 908 432 1292
rect 398 484 432 642
rect 72 450 432 484
rect 115 332 149 348
rect 115 282 149 298
rect 72 232 106 248
rect 72 84 106 172
rect 218 232 252 450
rect 218 156 252 172
rect 64 50 80 84
rect 496 50 512 84
<< viali >>
rect 427 2004 461 2038
rect 115 1914 149 1948
rect 72 1730 106 1764
rect 271 1730 305 1764
rect 470 1730 504 1764
rect 355 1534 389 1568
rect 312 1350 346 1384
rect 295 1164 329 1198
rect 201 1074 235 1108
rect 115 974 149 1008
rect 115 298 149 332
rect 100 50 134 84
rect 236 50 270 84
rect 372 50 406 84
<< metal1 >>
rect 14 2038 562 2050
rect 14 2004 427 2038
rect 461 2004 562 2038
rect 14 1992 562 2004
rect 14 1948 562 1960
rect 14 1914 115 1948
rect 149 1914 562 1948
rect 14 1902 562 1914
rect 59 1773 119 1787
rect 59 1721 63 1773
rect 115 1721 119 1773
rect 59 1707 119 1721
rect 258 1773 318 1787
rect 258 1721 262 1773
rect 314 1721 318 1773
rect 258 1707 318 1721
rect 457 1773 517 1787
rect 457 1721 461 1773
rect 513 1721 517 1773
rect 457 1707 517 1721
rect 14 1568 562 1580
rect 14 1534 355 1568
rect 389 1534 562 1568
rect 14 1522 562 1534
rect 299 1393 359 1407
rect 299 1341 303 1393
rect 355 1341 359 1393
rect 299 1327 359 1341
rect 0 1198 576 1210
rect 0 1164 295 1198
rect 329 1164 576 1198
rect 0 1152 576 1164
rect 0 1108 576 1120
rect 0 1074 201 1108
rect 235 1074 576 1108
rect 0 1062 576 1074
rect 0 1008 576 1020
rect 0 974 115 1008
rect 149 974 576 1008
rect 0 962 576 974
rect 0 332 576 344
rect 0 298 115 332
rect 149 298 576 332
rect 0 286 576 298
rect 0 84 576 98
rect 0 50 100 84
rect 134 50 236 84
rect 270 50 372 84
rect 406 50 576 84
rect 0 38 576 50
<< via1 >>
rect 63 1764 115 1773
rect 63 1730 72 1764
rect 72 1730 106 1764
rect 106 1730 115 1764
rect 63 1721 115 1730
rect 262 1764 314 1773
rect 262 1730 271 1764
rect 271 1730 305 1764
rect 305 1730 314 1764
rect 262 1721 314 1730
rect 461 1764 513 1773
rect 461 1730 470 1764
rect 470 1730 504 1764
rect 504 1730 513 1764
rect 461 1721 513 1730
rect 303 1384 355 1393
rect 303 1350 312 1384
rect 312 1350 346 1384
rect 346 1350 355 1384
rect 303 1341 355 1350
<< metal2 >>
rect 66 1787 126 2080
rect 450 1787 510 2080
rect 59 1773 126 1787
rect 59 1721 63 1773
rect 115 1721 126 1773
rect 59 1707 126 1721
rect 66 0 126 1707
rect 258 1773 359 1787
rect 258 1721 262 1773
rect 314 1721 359 1773
rect 258 1393 359 1721
rect 258 1341 303 1393
rect 355 1341 359 1393
rect 258 1327 359 1341
rect 450 1773 517 1787
rect 450 1721 461 1773
rect 513 1721 517 1773
rect 450 1707 517 1721
rect 450 0 510 1707
<< labels >>
rlabel metal2 66 0 126 2080 0 BL
port 1 nsew
rlabel metal2 450 0 510 2080 0 BLB
port 2 nsew
rlabel metal1 14 1902 562 1960 0 D
port 3 nsew
rlabel metal1 14 1992 562 2050 0 DB
port 4 nsew
rlabel metal1 14 1522 562 1580 0 WE
port 5 nsew
rlabel metal1 0 1062 576 1120 0 T0
port 6 nsew
rlabel metal1 0 1152 576 1210 0 T1
port 7 nsew
rlabel metal1 0 286 576 344 0 PCH
port 8 nsew
rlabel metal1 0 962 576 1020 0 VDD
port 9 nsew
rlabel metal1 0 38 576 98 0 VSS
port 10 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 4160
<< end >>
