magic
tech sky130A
magscale 1 2
timestamp 1797386810
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 510 576 1488
<< nmos >>
rect 64 232 224 262
rect 352 232 512 262
<< pmos >>
rect 64 1190 224 1220
rect 352 1190 512 1220
rect 64 1088 224 1118
rect 352 1088 512 1118
rect 64 986 224 1016
rect 352 986 512 1016
rect 64 884 224 914
rect 352 884 512 914
rect 64 782 224 812
rect 352 782 512 812
<< ndiff >>
rect 64 315 224 334
rect 64 281 93 315
rect 127 281 161 315
rect 195 281 224 315
rect 64 262 224 281
rect 352 315 512 334
rect 352 281 381 315
rect 415 281 449 315
rect 483 281 512 315
rect 64 213 224 232
rect 352 262 512 281
rect 64 179 93 213
rect 127 179 161 213
rect 195 179 224 213
rect 64 160 224 179
rect 352 213 512 232
rect 352 179 381 213
rect 415 179 449 213
rect 483 179 512 213
rect 352 160 512 179
<< pdiff >>
rect 64 1273 224 1292
rect 64 1239 93 1273
rect 127 1239 161 1273
rect 195 1239 224 1273
rect 64 1220 224 1239
rect 352 1273 512 1292
rect 352 1239 381 1273
rect 415 1239 449 1273
rect 483 1239 512 1273
rect 352 1220 512 1239
rect 64 1171 224 1190
rect 64 1137 93 1171
rect 127 1137 161 1171
rect 195 1137 224 1171
rect 64 1118 224 1137
rect 352 1171 512 1190
rect 352 1137 381 1171
rect 415 1137 449 1171
rect 483 1137 512 1171
rect 352 1118 512 1137
rect 64 1069 224 1088
rect 64 1035 93 1069
rect 127 1035 161 1069
rect 195 1035 224 1069
rect 64 1016 224 1035
rect 352 1069 512 1088
rect 352 1035 381 1069
rect 415 1035 449 1069
rect 483 1035 512 1069
rect 352 1016 512 1035
rect 64 967 224 986
rect 64 933 93 967
rect 127 933 161 967
rect 195 933 224 967
rect 64 914 224 933
rect 352 967 512 986
rect 352 933 381 967
rect 415 933 449 967
rect 483 933 512 967
rect 352 914 512 933
rect 64 865 224 884
rect 64 831 93 865
rect 127 831 161 865
rect 195 831 224 865
rect 64 812 224 831
rect 352 865 512 884
rect 352 831 381 865
rect 415 831 449 865
rect 483 831 512 865
rect 64 763 224 782
rect 352 812 512 831
rect 64 729 93 763
rect 127 729 161 763
rect 195 729 224 763
rect 64 710 224 729
rect 352 763 512 782
rect 352 729 381 763
rect 415 729 449 763
rect 483 729 512 763
rect 352 710 512 729
<< ndiffc >>
rect 93 281 127 315
rect 161 281 195 315
rect 381 281 415 315
rect 449 281 483 315
rect 93 179 127 213
rect 161 179 195 213
rect 381 179 415 213
rect 449 179 483 213
<< pdiffc >>
rect 93 1239 127 1273
rect 161 1239 195 1273
rect 381 1239 415 1273
rect 449 1239 483 1273
rect 93 1137 127 1171
rect 161 1137 195 1171
rect 381 1137 415 1171
rect 449 1137 483 1171
rect 93 1035 127 1069
rect 161 1035 195 1069
rect 381 1035 415 1069
rect 449 1035 483 1069
rect 93 933 127 967
rect 161 933 195 967
rect 381 933 415 967
rect 449 933 483 967
rect 93 831 127 865
rect 161 831 195 865
rect 381 831 415 865
rect 449 831 483 865
rect 93 729 127 763
rect 161 729 195 763
rect 381 729 415 763
rect 449 729 483 763
<< psubdiff >>
rect 60 65 516 82
rect 60 31 101 65
rect 135 31 169 65
rect 203 31 237 65
rect 271 31 305 65
rect 339 31 373 65
rect 407 31 441 65
rect 475 31 516 65
rect 60 14 516 31
<< nsubdiff >>
rect 60 1433 516 1450
rect 60 1399 101 1433
rect 135 1399 169 1433
rect 203 1399 237 1433
rect 271 1399 305 1433
rect 339 1399 373 1433
rect 407 1399 441 1433
rect 475 1399 516 1433
rect 60 1382 516 1399
<< psubdiffcont >>
rect 101 31 135 65
rect 169 31 203 65
rect 237 31 271 65
rect 305 31 339 65
rect 373 31 407 65
rect 441 31 475 65
<< nsubdiffcont >>
rect 101 1399 135 1433
rect 169 1399 203 1433
rect 237 1399 271 1433
rect 305 1399 339 1433
rect 373 1399 407 1433
rect 441 1399 475 1433
<< poly >>
rect 38 1190 64 1220
rect 224 1190 352 1220
rect 512 1190 538 1220
rect 273 1118 303 1190
rect 38 1088 64 1118
rect 224 1088 352 1118
rect 512 1088 538 1118
rect 273 1016 303 1088
rect 38 986 64 1016
rect 224 986 352 1016
rect 512 986 538 1016
rect 273 914 303 986
rect 38 884 64 914
rect 224 884 352 914
rect 512 884 538 914
rect 273 824 303 884
rect 253 814 323 824
rect 253 812 271 814
rect 38 782 64 812
rect 224 782 271 812
rect 253 780 271 782
rect 305 812 323 814
rect 305 782 352 812
rect 512 782 538 812
rect 305 780 323 782
rect 253 770 323 780
rect 253 264 323 274
rect 253 262 271 264
rect 38 232 64 262
rect 224 232 271 262
rect 253 230 271 232
rect 305 262 323 264
rect 305 232 352 262
rect 512 232 538 262
rect 305 230 323 232
rect 253 220 323 230
<< polycont >>
rect 271 780 305 814
rect 271 230 305 264
<< locali >>
rect 85 1399 101 1433
rect 203 1399 237 1433
rect 339 1399 373 1433
rect 475 1399 491 1433
rect 77 1239 79 1273
rect 127 1239 161 1273
rect 195 1239 211 1273
rect 365 1239 381 1273
rect 415 1239 449 1273
rect 497 1239 499 1273
rect 77 1137 93 1171
rect 127 1137 161 1171
rect 209 1137 211 1171
rect 365 1137 367 1171
rect 415 1137 449 1171
rect 483 1137 499 1171
rect 77 1035 79 1069
rect 127 1035 161 1069
rect 195 1035 211 1069
rect 365 1035 381 1069
rect 415 1035 449 1069
rect 497 1035 499 1069
rect 77 933 93 967
rect 127 933 161 967
rect 209 933 211 967
rect 365 933 367 967
rect 415 933 449 967
rect 483 933 499 967
rect 77 831 79 865
rect 127 831 161 865
rect 195 831 211 865
rect 365 831 381 865
rect 415 831 449 865
rect 497 831 499 865
rect 255 780 271 814
rect 305 780 321 814
rect 77 729 93 763
rect 127 487 161 763
rect 209 729 211 763
rect 271 661 305 780
rect 365 729 367 763
rect 77 281 93 315
rect 127 281 161 453
rect 415 573 449 763
rect 483 729 499 763
rect 195 281 211 315
rect 271 264 305 363
rect 365 281 381 315
rect 415 281 449 539
rect 483 281 499 315
rect 255 230 271 264
rect 305 230 321 264
rect 77 179 93 213
rect 195 179 211 213
rect 365 179 381 213
rect 483 179 499 213
rect 85 31 101 65
rect 203 31 237 65
rect 339 31 373 65
rect 475 31 491 65
<< viali >>
rect 135 1399 169 1433
rect 271 1399 305 1433
rect 407 1399 441 1433
rect 79 1239 93 1273
rect 93 1239 113 1273
rect 463 1239 483 1273
rect 483 1239 497 1273
rect 175 1137 195 1171
rect 195 1137 209 1171
rect 367 1137 381 1171
rect 381 1137 401 1171
rect 79 1035 93 1069
rect 93 1035 113 1069
rect 463 1035 483 1069
rect 483 1035 497 1069
rect 175 933 195 967
rect 195 933 209 967
rect 367 933 381 967
rect 381 933 401 967
rect 79 831 93 865
rect 93 831 113 865
rect 463 831 483 865
rect 483 831 497 865
rect 175 729 195 763
rect 195 729 209 763
rect 367 729 381 763
rect 381 729 401 763
rect 271 627 305 661
rect 127 453 161 487
rect 415 539 449 573
rect 271 363 305 397
rect 127 179 161 213
rect 415 179 449 213
rect 135 31 169 65
rect 271 31 305 65
rect 407 31 441 65
<< metal1 >>
rect 0 1433 576 1472
rect 0 1399 135 1433
rect 169 1399 271 1433
rect 305 1399 407 1433
rect 441 1399 576 1433
rect 0 1376 576 1399
rect 64 1282 128 1288
rect 64 1230 70 1282
rect 122 1230 128 1282
rect 64 1224 128 1230
rect 448 1282 512 1288
rect 448 1230 454 1282
rect 506 1230 512 1282
rect 448 1224 512 1230
rect 169 1171 215 1183
rect 169 1137 175 1171
rect 209 1137 215 1171
rect 64 1078 128 1084
rect 64 1026 70 1078
rect 122 1026 128 1078
rect 64 1020 128 1026
rect 169 967 215 1137
rect 169 933 175 967
rect 209 933 215 967
rect 64 874 128 880
rect 64 822 70 874
rect 122 822 128 874
rect 64 816 128 822
rect 169 763 215 933
rect 169 729 175 763
rect 209 729 215 763
rect 169 717 215 729
rect 361 1171 407 1183
rect 361 1137 367 1171
rect 401 1137 407 1171
rect 361 967 407 1137
rect 448 1078 512 1084
rect 448 1026 454 1078
rect 506 1026 512 1078
rect 448 1020 512 1026
rect 361 933 367 967
rect 401 933 407 967
rect 361 763 407 933
rect 448 874 512 880
rect 448 822 454 874
rect 506 822 512 874
rect 448 816 512 822
rect 361 729 367 763
rect 401 729 407 763
rect 361 717 407 729
rect 256 670 416 676
rect 256 661 358 670
rect 256 627 271 661
rect 305 627 358 661
rect 256 618 358 627
rect 410 618 416 670
rect 256 612 416 618
rect 0 573 576 579
rect 0 539 415 573
rect 449 539 576 573
rect 0 533 576 539
rect 0 487 576 493
rect 0 453 127 487
rect 161 453 576 487
rect 0 447 576 453
rect 160 406 320 412
rect 160 354 166 406
rect 218 397 320 406
rect 218 363 271 397
rect 305 363 320 397
rect 218 354 320 363
rect 160 348 320 354
rect 64 222 176 228
rect 64 170 70 222
rect 122 213 176 222
rect 122 179 127 213
rect 161 179 176 213
rect 122 170 176 179
rect 64 164 176 170
rect 400 222 512 228
rect 400 213 454 222
rect 400 179 415 213
rect 449 179 454 213
rect 400 170 454 179
rect 506 170 512 222
rect 400 164 512 170
rect 0 65 576 96
rect 0 31 135 65
rect 169 31 271 65
rect 305 31 407 65
rect 441 31 576 65
rect 0 0 576 31
<< via1 >>
rect 70 1273 122 1282
rect 70 1239 79 1273
rect 79 1239 113 1273
rect 113 1239 122 1273
rect 70 1230 122 1239
rect 454 1273 506 1282
rect 454 1239 463 1273
rect 463 1239 497 1273
rect 497 1239 506 1273
rect 454 1230 506 1239
rect 70 1069 122 1078
rect 70 1035 79 1069
rect 79 1035 113 1069
rect 113 1035 122 1069
rect 70 1026 122 1035
rect 70 865 122 874
rect 70 831 79 865
rect 79 831 113 865
rect 113 831 122 865
rect 70 822 122 831
rect 454 1069 506 1078
rect 454 1035 463 1069
rect 463 1035 497 1069
rect 497 1035 506 1069
rect 454 1026 506 1035
rect 454 865 506 874
rect 454 831 463 865
rect 463 831 497 865
rect 497 831 506 865
rect 454 822 506 831
rect 358 618 410 670
rect 166 354 218 406
rect 70 170 122 222
rect 454 170 506 222
<< metal2 >>
rect 66 1288 126 1488
rect 64 1282 128 1288
rect 64 1230 70 1282
rect 122 1230 128 1282
rect 64 1224 128 1230
rect 66 1084 126 1224
rect 64 1078 128 1084
rect 64 1026 70 1078
rect 122 1026 128 1078
rect 64 1020 128 1026
rect 66 880 126 1020
rect 64 874 128 880
rect 64 822 70 874
rect 122 822 128 874
rect 64 816 128 822
rect 66 228 126 816
rect 162 412 222 1488
rect 354 676 414 1488
rect 450 1288 510 1488
rect 448 1282 512 1288
rect 448 1230 454 1282
rect 506 1230 512 1282
rect 448 1224 512 1230
rect 450 1084 510 1224
rect 448 1078 512 1084
rect 448 1026 454 1078
rect 506 1026 512 1078
rect 448 1020 512 1026
rect 450 880 510 1020
rect 448 874 512 880
rect 448 822 454 874
rect 506 822 512 874
rect 448 816 512 822
rect 352 670 416 676
rect 352 618 358 670
rect 410 618 416 670
rect 352 612 416 618
rect 160 406 224 412
rect 160 354 166 406
rect 218 354 224 406
rect 160 348 224 354
rect 64 222 128 228
rect 64 170 70 222
rect 122 170 128 222
rect 64 164 128 170
rect 66 0 126 164
rect 162 0 222 348
rect 354 0 414 612
rect 450 228 510 816
rect 448 222 512 228
rect 448 170 454 222
rect 506 170 512 222
rect 448 164 512 170
rect 450 0 510 164
<< comment >>
rect 0 0 576 1488
<< labels >>
rlabel metal2 66 1428 126 1488 0 BL
port 1 nsew
rlabel metal2 450 1428 510 1488 0 BLB
port 2 nsew
rlabel metal1 0 447 60 493 0 PAD_BL
port 3 nsew
rlabel metal1 0 533 60 579 0 PAD_BLB
port 4 nsew
rlabel metal2 162 0 222 60 0 SEL
port 5 nsew
rlabel metal2 354 0 414 60 0 SELB
port 6 nsew
rlabel metal1 0 1376 60 1472 0 VDD
port 7 nsew
rlabel metal1 0 0 60 96 0 VSS
port 8 nsew
<< end >>
