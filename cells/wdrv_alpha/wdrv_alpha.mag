magic
tech sky130A
magscale 1 2
timestamp 1797431704
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nmos >>
rect 117 1660 147 1860
rect 429 1660 459 1860
rect 357 1280 387 1480
rect 95 520 215 920
rect 271 520 305 920
rect 361 520 431 920
rect 117 160 147 244
<< nmoslvt >>
rect 117 2210 147 2610
rect 224 2210 254 2610
rect 310 2210 340 2610
rect 418 2210 448 2610
<< ndiff >>
rect 60 2598 117 2610
rect 60 2222 72 2598
rect 106 2222 117 2598
rect 60 2210 117 2222
rect 147 2210 224 2610
rect 254 2598 310 2610
rect 254 2222 265 2598
rect 299 2222 310 2598
rect 254 2210 310 2222
rect 340 2210 418 2610
rect 448 2598 505 2610
rect 448 2222 459 2598
rect 493 2222 505 2598
rect 448 2210 505 2222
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
rect 38 908 95 920
rect 38 532 50 908
rect 84 532 95 908
rect 38 520 95 532
rect 215 908 271 920
rect 215 532 226 908
rect 260 532 271 908
rect 215 520 271 532
rect 305 908 361 920
rect 305 532 316 908
rect 350 532 361 908
rect 305 520 361 532
rect 431 908 488 920
rect 431 532 442 908
rect 476 532 488 908
rect 431 520 488 532
rect 60 232 117 244
rect 60 172 72 232
rect 106 172 117 232
rect 60 160 117 172
rect 147 232 264 244
rect 147 172 218 232
rect 252 172 264 232
rect 147 160 264 172
<< ndiffc >>
rect 72 2222 106 2598
rect 265 2222 299 2598
rect 459 2222 493 2598
rect 72 1672 106 1848
rect 271 1672 305 1848
rect 470 1672 504 1848
rect 312 1292 346 1468
rect 398 1292 432 1468
rect 50 532 84 908
rect 226 532 260 908
rect 316 532 350 908
rect 442 532 476 908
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
rect 117 2610 147 2636
rect 224 2610 254 2636
rect 310 2610 340 2636
rect 418 2610 448 2636
rect 117 2074 147 2210
rect 224 2162 254 2210
rect 310 2162 340 2210
rect 418 2162 448 2210
rect 224 2146 340 2162
rect 224 2112 265 2146
rect 299 2112 340 2146
rect 224 2096 340 2112
rect 406 2146 460 2162
rect 406 2112 416 2146
rect 450 2112 460 2146
rect 406 2096 460 2112
rect 105 2058 159 2074
rect 105 2024 115 2058
rect 149 2024 159 2058
rect 105 2008 159 2024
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
rect 349 1194 403 1210
rect 349 1160 359 1194
rect 393 1162 403 1194
rect 393 1160 431 1162
rect 349 1144 431 1160
rect 251 1108 305 1124
rect 251 1074 261 1108
rect 295 1074 305 1108
rect 251 1058 305 1074
rect 83 1008 137 1024
rect 83 974 93 1008
rect 127 976 137 1008
rect 127 974 215 976
rect 83 958 215 974
rect 95 920 215 958
rect 271 920 305 1058
rect 361 920 431 1144
rect 95 494 215 520
rect 271 494 305 520
rect 361 494 431 520
rect 105 332 159 348
rect 105 298 115 332
rect 149 298 159 332
rect 105 282 159 298
rect 117 244 147 282
rect 117 134 147 160
<< polycont >>
rect 265 2112 299 2146
rect 416 2112 450 2146
rect 115 2024 149 2058
rect 427 2004 461 2038
rect 115 1914 149 1948
rect 355 1534 389 1568
rect 359 1160 393 1194
rect 261 1074 295 1108
rect 93 974 127 1008
rect 115 298 149 332
<< locali >>
rect 72 2598 106 2614
rect 72 2206 106 2222
rect 265 2598 299 2614
rect 265 2206 299 2222
rect 459 2598 493 2614
rect 459 2206 493 2222
rect 265 2146 299 2162
rect 416 2146 450 2162
rect 265 2096 299 2112
rect 340 2112 416 2130
rect 340 2096 450 2112
rect 115 2058 149 2074
rect 115 1948 149 1964
rect 340 1948 374 2096
rect 427 2038 461 2054
rect 427 1988 461 2004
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
rect 432 1292 476 1300
rect 398 1266 476 1292
rect 359 1194 393 1210
rect 359 1144 393 1160
rect 261 1108 295 1124
rect 261 1058 295 1074
rect 93 1008 127 1024
rect 93 958 127 974
rect 50 908 84 924
rect 50 484 84 532
rect 226 908 260 924
rect 226 484 260 532
rect 316 908 350 924
rect 316 484 350 532
rect 442 908 476 1266
rect 442 484 476 532
rect 50 450 476 484
rect 115 332 149 348
rect 115 282 149 298
rect 72 232 106 248
rect 72 84 106 172
rect 218 232 252 450
rect 218 156 252 172
rect 64 50 80 84
rect 496 50 512 84
<< viali >>
rect 72 2280 106 2314
rect 265 2488 299 2522
rect 459 2280 493 2314
rect 265 2112 299 2146
rect 115 2024 149 2042
rect 115 2008 149 2024
rect 115 1914 149 1948
rect 427 2004 461 2038
rect 340 1914 374 1948
rect 72 1730 106 1764
rect 271 1730 305 1764
rect 470 1730 504 1764
rect 355 1534 389 1568
rect 312 1350 346 1384
rect 359 1160 393 1194
rect 261 1074 295 1108
rect 93 974 127 1008
rect 115 298 149 332
rect 100 50 134 84
rect 236 50 270 84
rect 372 50 406 84
<< metal1 >>
rect 362 2534 422 2546
rect 259 2532 422 2534
rect 259 2522 366 2532
rect 259 2488 265 2522
rect 299 2488 366 2522
rect 259 2480 366 2488
rect 418 2480 422 2532
rect 259 2476 422 2480
rect 362 2466 422 2476
rect 59 2323 119 2337
rect 59 2271 63 2323
rect 115 2271 119 2323
rect 59 2257 119 2271
rect 446 2323 506 2337
rect 446 2271 450 2323
rect 502 2271 506 2323
rect 446 2257 506 2271
rect 162 2158 222 2169
rect 162 2155 305 2158
rect 162 2103 166 2155
rect 218 2146 305 2155
rect 218 2112 265 2146
rect 299 2112 305 2146
rect 218 2103 305 2112
rect 162 2100 305 2103
rect 162 2089 222 2100
rect 109 2050 155 2054
rect 14 2042 562 2050
rect 14 2008 115 2042
rect 149 2038 562 2042
rect 149 2008 427 2038
rect 14 2004 427 2008
rect 461 2004 562 2038
rect 14 1992 562 2004
rect 14 1948 562 1960
rect 14 1914 115 1948
rect 149 1914 340 1948
rect 374 1914 562 1948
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
rect 162 1580 222 1591
rect 14 1577 562 1580
rect 14 1525 166 1577
rect 218 1568 562 1577
rect 218 1534 355 1568
rect 389 1534 562 1568
rect 218 1525 562 1534
rect 14 1522 562 1525
rect 162 1511 222 1522
rect 299 1393 359 1407
rect 299 1341 303 1393
rect 355 1341 359 1393
rect 299 1327 359 1341
rect 0 1194 576 1210
rect 0 1160 359 1194
rect 393 1160 576 1194
rect 0 1152 576 1160
rect 353 1148 399 1152
rect 0 1108 576 1120
rect 0 1074 261 1108
rect 295 1074 576 1108
rect 0 1062 576 1074
rect 356 1020 416 1031
rect 0 1017 576 1020
rect 0 1008 360 1017
rect 0 974 93 1008
rect 127 974 360 1008
rect 0 965 360 974
rect 412 965 576 1017
rect 0 962 576 965
rect 356 951 416 962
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
rect 366 2480 418 2532
rect 63 2314 115 2323
rect 63 2280 72 2314
rect 72 2280 106 2314
rect 106 2280 115 2314
rect 63 2271 115 2280
rect 450 2314 502 2323
rect 450 2280 459 2314
rect 459 2280 493 2314
rect 493 2280 502 2314
rect 450 2271 502 2280
rect 166 2103 218 2155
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
rect 166 1525 218 1577
rect 303 1384 355 1393
rect 303 1350 312 1384
rect 312 1350 346 1384
rect 346 1350 355 1384
rect 303 1341 355 1350
rect 360 965 412 1017
<< metal2 >>
rect 66 2337 126 2680
rect 362 2532 422 2546
rect 362 2480 366 2532
rect 418 2480 422 2532
rect 362 2466 422 2480
rect 59 2323 126 2337
rect 59 2271 63 2323
rect 115 2271 126 2323
rect 59 2257 126 2271
rect 66 1787 126 2257
rect 59 1773 126 1787
rect 59 1721 63 1773
rect 115 1721 126 1773
rect 59 1707 126 1721
rect 66 0 126 1707
rect 160 2155 224 2169
rect 160 2103 166 2155
rect 218 2103 224 2155
rect 160 1577 224 2103
rect 160 1525 166 1577
rect 218 1525 224 1577
rect 160 1511 224 1525
rect 258 1773 359 1787
rect 258 1721 262 1773
rect 314 1721 359 1773
rect 258 1393 359 1721
rect 258 1341 303 1393
rect 355 1341 359 1393
rect 258 1327 359 1341
rect 387 1031 418 2466
rect 450 2337 510 2680
rect 446 2323 510 2337
rect 446 2271 450 2323
rect 502 2271 510 2323
rect 446 2257 510 2271
rect 356 1017 418 1031
rect 356 965 360 1017
rect 412 965 418 1017
rect 356 951 418 965
rect 450 1787 510 2257
rect 450 1773 517 1787
rect 450 1721 461 1773
rect 513 1721 517 1773
rect 450 1707 517 1721
rect 450 0 510 1707
<< labels >>
rlabel metal2 66 0 126 2680 0 BL
port 1 nsew
rlabel metal2 450 0 510 2680 0 BLB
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
string FIXED_BBOX 0 0 576 2680
<< end >>
