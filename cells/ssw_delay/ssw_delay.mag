magic
tech sky130A
magscale 1 2
timestamp 1797393317
<< checkpaint >>
rect -201260 -201260 201260 201260
<< nwell >>
rect -40 290 7450 618
<< nmos >>
rect 257 90 287 220
rect 401 90 431 220
rect 545 90 575 220
rect 689 90 719 220
rect 833 90 863 220
rect 977 90 1007 220
rect 1121 90 1151 220
rect 1265 90 1295 220
rect 1553 90 1583 220
rect 1697 90 1727 220
rect 1841 90 1871 220
rect 1985 90 2015 220
rect 2129 90 2269 220
rect 2671 90 2811 220
rect 2925 90 3165 220
rect 3423 90 3453 220
rect 3567 90 3597 220
rect 3855 90 3885 220
rect 4575 90 4815 220
rect 4929 90 5379 220
rect 5493 90 7113 220
<< pmos >>
rect 257 360 287 540
rect 401 360 431 540
rect 545 360 575 540
rect 689 360 719 540
rect 833 360 863 540
rect 977 360 1007 540
rect 1121 360 1151 540
rect 1265 360 1295 540
rect 1553 360 1583 540
rect 1697 360 1727 540
rect 1841 360 1871 540
rect 1985 360 2015 540
rect 2129 360 2269 540
rect 2671 360 2811 540
rect 2925 360 3165 540
rect 3423 360 3453 540
rect 3567 360 3597 540
rect 3855 360 3885 540
rect 4143 360 4173 540
rect 4287 360 4317 540
<< ndiff >>
rect 171 206 257 220
rect 171 172 183 206
rect 217 172 257 206
rect 171 138 257 172
rect 171 104 183 138
rect 217 104 257 138
rect 171 90 257 104
rect 287 206 401 220
rect 287 172 327 206
rect 361 172 401 206
rect 287 138 401 172
rect 287 104 327 138
rect 361 104 401 138
rect 287 90 401 104
rect 431 206 545 220
rect 431 172 471 206
rect 505 172 545 206
rect 431 138 545 172
rect 431 104 471 138
rect 505 104 545 138
rect 431 90 545 104
rect 575 206 689 220
rect 575 172 615 206
rect 649 172 689 206
rect 575 138 689 172
rect 575 104 615 138
rect 649 104 689 138
rect 575 90 689 104
rect 719 206 833 220
rect 719 172 759 206
rect 793 172 833 206
rect 719 138 833 172
rect 719 104 759 138
rect 793 104 833 138
rect 719 90 833 104
rect 863 206 977 220
rect 863 172 903 206
rect 937 172 977 206
rect 863 138 977 172
rect 863 104 903 138
rect 937 104 977 138
rect 863 90 977 104
rect 1007 206 1121 220
rect 1007 172 1047 206
rect 1081 172 1121 206
rect 1007 138 1121 172
rect 1007 104 1047 138
rect 1081 104 1121 138
rect 1007 90 1121 104
rect 1151 90 1265 220
rect 1295 206 1381 220
rect 1295 172 1335 206
rect 1369 172 1381 206
rect 1295 138 1381 172
rect 1295 104 1335 138
rect 1369 104 1381 138
rect 1295 90 1381 104
rect 1467 206 1553 220
rect 1467 172 1479 206
rect 1513 172 1553 206
rect 1467 138 1553 172
rect 1467 104 1479 138
rect 1513 104 1553 138
rect 1467 90 1553 104
rect 1583 206 1697 220
rect 1583 172 1623 206
rect 1657 172 1697 206
rect 1583 138 1697 172
rect 1583 104 1623 138
rect 1657 104 1697 138
rect 1583 90 1697 104
rect 1727 206 1841 220
rect 1727 172 1767 206
rect 1801 172 1841 206
rect 1727 138 1841 172
rect 1727 104 1767 138
rect 1801 104 1841 138
rect 1727 90 1841 104
rect 1871 206 1985 220
rect 1871 172 1911 206
rect 1945 172 1985 206
rect 1871 138 1985 172
rect 1871 104 1911 138
rect 1945 104 1985 138
rect 1871 90 1985 104
rect 2015 206 2129 220
rect 2015 172 2055 206
rect 2089 172 2129 206
rect 2015 138 2129 172
rect 2015 104 2055 138
rect 2089 104 2129 138
rect 2015 90 2129 104
rect 2269 206 2355 220
rect 2269 172 2309 206
rect 2343 172 2355 206
rect 2269 138 2355 172
rect 2585 206 2671 220
rect 2585 172 2597 206
rect 2631 172 2671 206
rect 2269 104 2309 138
rect 2343 104 2355 138
rect 2269 90 2355 104
rect 2585 138 2671 172
rect 2585 104 2597 138
rect 2631 104 2671 138
rect 2585 90 2671 104
rect 2811 206 2925 220
rect 2811 172 2851 206
rect 2885 172 2925 206
rect 2811 138 2925 172
rect 2811 104 2851 138
rect 2885 104 2925 138
rect 2811 90 2925 104
rect 3165 206 3251 220
rect 3165 172 3205 206
rect 3239 172 3251 206
rect 3165 138 3251 172
rect 3165 104 3205 138
rect 3239 104 3251 138
rect 3165 90 3251 104
rect 3337 206 3423 220
rect 3337 172 3349 206
rect 3383 172 3423 206
rect 3337 138 3423 172
rect 3337 104 3349 138
rect 3383 104 3423 138
rect 3337 90 3423 104
rect 3453 206 3567 220
rect 3453 172 3493 206
rect 3527 172 3567 206
rect 3453 138 3567 172
rect 3453 104 3493 138
rect 3527 104 3567 138
rect 3453 90 3567 104
rect 3597 206 3683 220
rect 3597 172 3637 206
rect 3671 172 3683 206
rect 3597 138 3683 172
rect 3597 104 3637 138
rect 3671 104 3683 138
rect 3597 90 3683 104
rect 3769 206 3855 220
rect 3769 172 3781 206
rect 3815 172 3855 206
rect 3769 138 3855 172
rect 3769 104 3781 138
rect 3815 104 3855 138
rect 3769 90 3855 104
rect 3885 206 3971 220
rect 3885 172 3925 206
rect 3959 172 3971 206
rect 3885 138 3971 172
rect 3885 104 3925 138
rect 3959 104 3971 138
rect 3885 90 3971 104
rect 4489 206 4575 220
rect 4489 172 4501 206
rect 4535 172 4575 206
rect 4489 138 4575 172
rect 4489 104 4501 138
rect 4535 104 4575 138
rect 4489 90 4575 104
rect 4815 206 4929 220
rect 4815 172 4855 206
rect 4889 172 4929 206
rect 4815 138 4929 172
rect 4815 104 4855 138
rect 4889 104 4929 138
rect 4815 90 4929 104
rect 5379 206 5493 220
rect 5379 172 5419 206
rect 5453 172 5493 206
rect 5379 138 5493 172
rect 5379 104 5419 138
rect 5453 104 5493 138
rect 5379 90 5493 104
rect 7113 206 7199 220
rect 7113 172 7153 206
rect 7187 172 7199 206
rect 7113 138 7199 172
rect 7113 104 7153 138
rect 7187 104 7199 138
rect 7113 90 7199 104
<< pdiff >>
rect 171 501 257 540
rect 171 467 183 501
rect 217 467 257 501
rect 171 433 257 467
rect 171 399 183 433
rect 217 399 257 433
rect 171 360 257 399
rect 287 360 401 540
rect 431 501 545 540
rect 431 467 471 501
rect 505 467 545 501
rect 431 433 545 467
rect 431 399 471 433
rect 505 399 545 433
rect 431 360 545 399
rect 575 501 689 540
rect 575 467 615 501
rect 649 467 689 501
rect 575 433 689 467
rect 575 399 615 433
rect 649 399 689 433
rect 575 360 689 399
rect 719 501 833 540
rect 719 467 759 501
rect 793 467 833 501
rect 719 433 833 467
rect 719 399 759 433
rect 793 399 833 433
rect 719 360 833 399
rect 863 501 977 540
rect 863 467 903 501
rect 937 467 977 501
rect 863 433 977 467
rect 863 399 903 433
rect 937 399 977 433
rect 863 360 977 399
rect 1007 501 1121 540
rect 1007 467 1047 501
rect 1081 467 1121 501
rect 1007 433 1121 467
rect 1007 399 1047 433
rect 1081 399 1121 433
rect 1007 360 1121 399
rect 1151 501 1265 540
rect 1151 467 1191 501
rect 1225 467 1265 501
rect 1151 433 1265 467
rect 1151 399 1191 433
rect 1225 399 1265 433
rect 1151 360 1265 399
rect 1295 501 1381 540
rect 1295 467 1335 501
rect 1369 467 1381 501
rect 1295 433 1381 467
rect 1295 399 1335 433
rect 1369 399 1381 433
rect 1295 360 1381 399
rect 1467 501 1553 540
rect 1467 467 1479 501
rect 1513 467 1553 501
rect 1467 433 1553 467
rect 1467 399 1479 433
rect 1513 399 1553 433
rect 1467 360 1553 399
rect 1583 501 1697 540
rect 1583 467 1623 501
rect 1657 467 1697 501
rect 1583 433 1697 467
rect 1583 399 1623 433
rect 1657 399 1697 433
rect 1583 360 1697 399
rect 1727 501 1841 540
rect 1727 467 1767 501
rect 1801 467 1841 501
rect 1727 433 1841 467
rect 1727 399 1767 433
rect 1801 399 1841 433
rect 1727 360 1841 399
rect 1871 501 1985 540
rect 1871 467 1911 501
rect 1945 467 1985 501
rect 1871 433 1985 467
rect 1871 399 1911 433
rect 1945 399 1985 433
rect 1871 360 1985 399
rect 2015 501 2129 540
rect 2015 467 2055 501
rect 2089 467 2129 501
rect 2015 433 2129 467
rect 2015 399 2055 433
rect 2089 399 2129 433
rect 2015 360 2129 399
rect 2269 501 2355 540
rect 2269 467 2309 501
rect 2343 467 2355 501
rect 2269 433 2355 467
rect 2269 399 2309 433
rect 2343 399 2355 433
rect 2269 360 2355 399
rect 2585 501 2671 540
rect 2585 467 2597 501
rect 2631 467 2671 501
rect 2585 433 2671 467
rect 2585 399 2597 433
rect 2631 399 2671 433
rect 2585 360 2671 399
rect 2811 501 2925 540
rect 2811 467 2851 501
rect 2885 467 2925 501
rect 2811 433 2925 467
rect 2811 399 2851 433
rect 2885 399 2925 433
rect 2811 360 2925 399
rect 3165 501 3251 540
rect 3165 467 3205 501
rect 3239 467 3251 501
rect 3165 433 3251 467
rect 3165 399 3205 433
rect 3239 399 3251 433
rect 3165 360 3251 399
rect 3337 501 3423 540
rect 3337 467 3349 501
rect 3383 467 3423 501
rect 3337 433 3423 467
rect 3337 399 3349 433
rect 3383 399 3423 433
rect 3337 360 3423 399
rect 3453 501 3567 540
rect 3453 467 3493 501
rect 3527 467 3567 501
rect 3453 433 3567 467
rect 3453 399 3493 433
rect 3527 399 3567 433
rect 3453 360 3567 399
rect 3597 501 3683 540
rect 3597 467 3637 501
rect 3671 467 3683 501
rect 3597 433 3683 467
rect 3597 399 3637 433
rect 3671 399 3683 433
rect 3597 360 3683 399
rect 3769 501 3855 540
rect 3769 467 3781 501
rect 3815 467 3855 501
rect 3769 433 3855 467
rect 3769 399 3781 433
rect 3815 399 3855 433
rect 3769 360 3855 399
rect 3885 501 3971 540
rect 3885 467 3925 501
rect 3959 467 3971 501
rect 3885 433 3971 467
rect 3885 399 3925 433
rect 3959 399 3971 433
rect 3885 360 3971 399
rect 4057 501 4143 540
rect 4057 467 4069 501
rect 4103 467 4143 501
rect 4057 433 4143 467
rect 4057 399 4069 433
rect 4103 399 4143 433
rect 4057 360 4143 399
rect 4173 501 4287 540
rect 4173 467 4213 501
rect 4247 467 4287 501
rect 4173 433 4287 467
rect 4173 399 4213 433
rect 4247 399 4287 433
rect 4173 360 4287 399
rect 4317 501 4403 540
rect 4317 467 4357 501
rect 4391 467 4403 501
rect 4317 433 4403 467
rect 4317 399 4357 433
rect 4391 399 4403 433
rect 4317 360 4403 399
<< ndiffc >>
rect 183 172 217 206
rect 183 104 217 138
rect 327 172 361 206
rect 327 104 361 138
rect 471 172 505 206
rect 471 104 505 138
rect 615 172 649 206
rect 615 104 649 138
rect 759 172 793 206
rect 759 104 793 138
rect 903 172 937 206
rect 903 104 937 138
rect 1047 172 1081 206
rect 1047 104 1081 138
rect 1335 172 1369 206
rect 1335 104 1369 138
rect 1479 172 1513 206
rect 1479 104 1513 138
rect 1623 172 1657 206
rect 1623 104 1657 138
rect 1767 172 1801 206
rect 1767 104 1801 138
rect 1911 172 1945 206
rect 1911 104 1945 138
rect 2055 172 2089 206
rect 2055 104 2089 138
rect 2309 172 2343 206
rect 2597 172 2631 206
rect 2309 104 2343 138
rect 2597 104 2631 138
rect 2851 172 2885 206
rect 2851 104 2885 138
rect 3205 172 3239 206
rect 3205 104 3239 138
rect 3349 172 3383 206
rect 3349 104 3383 138
rect 3493 172 3527 206
rect 3493 104 3527 138
rect 3637 172 3671 206
rect 3637 104 3671 138
rect 3781 172 3815 206
rect 3781 104 3815 138
rect 3925 172 3959 206
rect 3925 104 3959 138
rect 4501 172 4535 206
rect 4501 104 4535 138
rect 4855 172 4889 206
rect 4855 104 4889 138
rect 5419 172 5453 206
rect 5419 104 5453 138
rect 7153 172 7187 206
rect 7153 104 7187 138
<< pdiffc >>
rect 183 467 217 501
rect 183 399 217 433
rect 471 467 505 501
rect 471 399 505 433
rect 615 467 649 501
rect 615 399 649 433
rect 759 467 793 501
rect 759 399 793 433
rect 903 467 937 501
rect 903 399 937 433
rect 1047 467 1081 501
rect 1047 399 1081 433
rect 1191 467 1225 501
rect 1191 399 1225 433
rect 1335 467 1369 501
rect 1335 399 1369 433
rect 1479 467 1513 501
rect 1479 399 1513 433
rect 1623 467 1657 501
rect 1623 399 1657 433
rect 1767 467 1801 501
rect 1767 399 1801 433
rect 1911 467 1945 501
rect 1911 399 1945 433
rect 2055 467 2089 501
rect 2055 399 2089 433
rect 2309 467 2343 501
rect 2309 399 2343 433
rect 2597 467 2631 501
rect 2597 399 2631 433
rect 2851 467 2885 501
rect 2851 399 2885 433
rect 3205 467 3239 501
rect 3205 399 3239 433
rect 3349 467 3383 501
rect 3349 399 3383 433
rect 3493 467 3527 501
rect 3493 399 3527 433
rect 3637 467 3671 501
rect 3637 399 3671 433
rect 3781 467 3815 501
rect 3781 399 3815 433
rect 3925 467 3959 501
rect 3925 399 3959 433
rect 4069 467 4103 501
rect 4069 399 4103 433
rect 4213 467 4247 501
rect 4213 399 4247 433
rect 4357 467 4391 501
rect 4357 399 4391 433
<< psubdiff >>
rect 26 137 114 170
rect 26 103 53 137
rect 87 103 114 137
rect 26 70 114 103
rect 2426 137 2514 170
rect 2426 103 2453 137
rect 2487 103 2514 137
rect 2426 70 2514 103
rect 7296 137 7384 170
rect 7296 103 7323 137
rect 7357 103 7384 137
rect 7296 70 7384 103
<< nsubdiff >>
rect 26 511 114 530
rect 26 477 53 511
rect 87 477 114 511
rect 26 443 114 477
rect 26 409 53 443
rect 87 409 114 443
rect 26 390 114 409
rect 2426 511 2514 530
rect 2426 477 2453 511
rect 2487 477 2514 511
rect 2426 443 2514 477
rect 2426 409 2453 443
rect 2487 409 2514 443
rect 2426 390 2514 409
rect 7296 511 7384 530
rect 7296 477 7323 511
rect 7357 477 7384 511
rect 7296 443 7384 477
rect 7296 409 7323 443
rect 7357 409 7384 443
rect 7296 390 7384 409
<< psubdiffcont >>
rect 53 103 87 137
rect 2453 103 2487 137
rect 7323 103 7357 137
<< nsubdiffcont >>
rect 53 477 87 511
rect 53 409 87 443
rect 2453 477 2487 511
rect 2453 409 2487 443
rect 7323 477 7357 511
rect 7323 409 7357 443
<< poly >>
rect 257 540 287 566
rect 401 540 431 566
rect 545 540 575 566
rect 689 540 719 566
rect 833 540 863 566
rect 977 540 1007 566
rect 1121 540 1151 566
rect 1265 540 1295 566
rect 1553 540 1583 566
rect 1697 540 1727 566
rect 1841 540 1871 566
rect 1985 540 2015 566
rect 2129 540 2269 566
rect 2671 540 2811 566
rect 2925 540 3165 566
rect 3423 540 3453 566
rect 3567 540 3597 566
rect 3855 540 3885 566
rect 4143 540 4173 566
rect 4287 540 4317 566
rect 257 323 287 360
rect 401 323 431 360
rect 545 323 575 360
rect 245 307 299 323
rect 245 273 255 307
rect 289 273 299 307
rect 245 257 299 273
rect 389 307 443 323
rect 389 273 399 307
rect 433 273 443 307
rect 389 257 443 273
rect 533 307 587 323
rect 533 273 543 307
rect 577 305 587 307
rect 689 305 719 360
rect 833 305 863 360
rect 977 305 1007 360
rect 1121 323 1151 360
rect 1265 323 1295 360
rect 1553 323 1583 360
rect 577 275 1007 305
rect 577 273 587 275
rect 533 257 587 273
rect 257 220 287 257
rect 401 220 431 257
rect 545 220 575 257
rect 689 220 719 275
rect 833 220 863 275
rect 977 220 1007 275
rect 1109 307 1163 323
rect 1109 273 1119 307
rect 1153 273 1163 307
rect 1109 257 1163 273
rect 1253 307 1307 323
rect 1253 273 1263 307
rect 1297 273 1307 307
rect 1253 257 1307 273
rect 1541 307 1595 323
rect 1541 273 1551 307
rect 1585 305 1595 307
rect 1697 305 1727 360
rect 1841 305 1871 360
rect 1985 305 2015 360
rect 1585 275 2015 305
rect 1585 273 1595 275
rect 1541 257 1595 273
rect 1121 220 1151 257
rect 1265 220 1295 257
rect 1553 220 1583 257
rect 1697 220 1727 275
rect 1841 220 1871 275
rect 1985 220 2015 275
rect 2129 307 2269 360
rect 2129 273 2182 307
rect 2216 273 2269 307
rect 2129 220 2269 273
rect 2671 307 2811 360
rect 2671 273 2724 307
rect 2758 273 2811 307
rect 2671 220 2811 273
rect 2925 307 3165 360
rect 3423 323 3453 360
rect 3567 323 3597 360
rect 3855 323 3885 360
rect 4143 323 4173 360
rect 4287 323 4317 360
rect 2925 273 3028 307
rect 3062 273 3165 307
rect 2925 220 3165 273
rect 3411 307 3465 323
rect 3411 273 3421 307
rect 3455 273 3465 307
rect 3411 257 3465 273
rect 3555 307 3609 323
rect 3555 273 3565 307
rect 3599 273 3609 307
rect 3555 257 3609 273
rect 3843 307 3897 323
rect 3843 273 3853 307
rect 3887 273 3897 307
rect 3843 257 3897 273
rect 4131 307 4185 323
rect 4131 273 4141 307
rect 4175 273 4185 307
rect 4131 257 4185 273
rect 4275 307 4329 323
rect 4275 273 4285 307
rect 4319 273 4329 307
rect 4275 257 4329 273
rect 4575 307 4815 323
rect 4575 273 4678 307
rect 4712 273 4815 307
rect 3423 220 3453 257
rect 3567 220 3597 257
rect 3855 220 3885 257
rect 4575 220 4815 273
rect 4929 307 5379 323
rect 4929 273 5137 307
rect 5171 273 5379 307
rect 4929 220 5379 273
rect 5493 307 7113 323
rect 5493 273 6286 307
rect 6320 273 7113 307
rect 5493 220 7113 273
rect 257 64 287 90
rect 401 64 431 90
rect 545 64 575 90
rect 689 64 719 90
rect 833 64 863 90
rect 977 64 1007 90
rect 1121 64 1151 90
rect 1265 64 1295 90
rect 1553 64 1583 90
rect 1697 64 1727 90
rect 1841 64 1871 90
rect 1985 64 2015 90
rect 2129 64 2269 90
rect 2671 64 2811 90
rect 2925 64 3165 90
rect 3423 64 3453 90
rect 3567 64 3597 90
rect 3855 64 3885 90
rect 4575 64 4815 90
rect 4929 64 5379 90
rect 5493 64 7113 90
<< polycont >>
rect 255 273 289 307
rect 399 273 433 307
rect 543 273 577 307
rect 1119 273 1153 307
rect 1263 273 1297 307
rect 1551 273 1585 307
rect 2182 273 2216 307
rect 2724 273 2758 307
rect 3028 273 3062 307
rect 3421 273 3455 307
rect 3565 273 3599 307
rect 3853 273 3887 307
rect 4141 273 4175 307
rect 4285 273 4319 307
rect 4678 273 4712 307
rect 5137 273 5171 307
rect 6286 273 6320 307
<< locali >>
rect 53 511 87 601
rect 53 443 87 477
rect 53 393 87 409
rect 183 501 217 517
rect 183 433 217 467
rect 183 307 217 399
rect 471 501 505 601
rect 471 433 505 467
rect 471 383 505 399
rect 615 501 649 517
rect 615 433 649 453
rect 255 307 289 323
rect 399 307 433 323
rect 183 206 217 222
rect 53 137 87 153
rect 53 17 87 103
rect 183 138 217 172
rect 183 17 217 104
rect 255 123 289 273
rect 327 206 361 273
rect 399 213 433 273
rect 543 307 577 323
rect 543 257 577 273
rect 471 206 505 222
rect 327 138 361 172
rect 327 88 361 104
rect 471 138 505 172
rect 471 17 505 104
rect 615 206 649 399
rect 759 501 793 601
rect 759 433 793 467
rect 759 383 793 399
rect 903 501 937 517
rect 903 433 937 453
rect 615 138 649 172
rect 615 88 649 104
rect 759 206 793 222
rect 759 138 793 172
rect 759 17 793 104
rect 903 206 937 399
rect 1047 501 1081 601
rect 1047 433 1081 467
rect 1047 383 1081 399
rect 1191 501 1225 517
rect 1191 433 1225 467
rect 1119 307 1153 323
rect 1191 307 1225 399
rect 1335 501 1369 601
rect 1335 433 1369 467
rect 1335 383 1369 399
rect 1479 501 1513 601
rect 1479 433 1513 467
rect 1479 383 1513 399
rect 1623 501 1657 517
rect 1623 433 1657 467
rect 1263 307 1297 363
rect 1551 307 1585 323
rect 903 138 937 172
rect 903 88 937 104
rect 1047 206 1081 222
rect 1047 138 1081 172
rect 1047 17 1081 104
rect 1119 123 1153 273
rect 1263 257 1297 273
rect 1335 206 1369 273
rect 1551 257 1585 273
rect 1335 138 1369 172
rect 1335 88 1369 104
rect 1479 206 1513 222
rect 1479 138 1513 172
rect 1479 17 1513 104
rect 1623 206 1657 399
rect 1767 501 1801 601
rect 1767 433 1801 467
rect 1767 383 1801 399
rect 1911 501 1945 517
rect 1911 433 1945 467
rect 1623 138 1657 172
rect 1623 88 1657 89
rect 1767 206 1801 222
rect 1767 138 1801 172
rect 1767 17 1801 104
rect 1911 206 1945 399
rect 2055 501 2089 601
rect 2055 433 2089 467
rect 2055 383 2089 399
rect 2309 501 2343 517
rect 2309 433 2343 467
rect 2182 307 2216 323
rect 1911 138 1945 172
rect 1911 88 1945 89
rect 2055 206 2089 222
rect 2055 138 2089 172
rect 2055 17 2089 104
rect 2182 123 2216 273
rect 2309 307 2343 399
rect 2453 511 2487 601
rect 2453 443 2487 477
rect 2453 393 2487 409
rect 2597 501 2631 517
rect 2597 433 2631 467
rect 2309 206 2343 273
rect 2309 138 2343 172
rect 2597 213 2631 399
rect 2851 501 2885 601
rect 3205 501 3239 517
rect 2851 433 2885 467
rect 2851 383 2885 399
rect 2724 307 2758 323
rect 2724 257 2758 273
rect 3028 307 3062 453
rect 3028 257 3062 273
rect 3205 433 3239 453
rect 2309 88 2343 104
rect 2453 137 2487 153
rect 2453 17 2487 103
rect 2597 138 2631 172
rect 2597 88 2631 104
rect 2851 206 2885 222
rect 2851 138 2885 172
rect 2851 17 2885 104
rect 3205 206 3239 399
rect 3205 138 3239 172
rect 3205 88 3239 104
rect 3349 501 3383 517
rect 3493 501 3527 601
rect 3349 433 3383 467
rect 3349 397 3383 399
rect 3349 206 3383 363
rect 3421 307 3455 453
rect 3493 433 3527 467
rect 3493 383 3527 399
rect 3637 501 3671 517
rect 3637 433 3671 467
rect 3637 397 3671 399
rect 3421 257 3455 273
rect 3565 307 3599 323
rect 3565 257 3599 273
rect 3349 138 3383 172
rect 3349 88 3383 104
rect 3493 206 3527 222
rect 3493 138 3527 172
rect 3493 17 3527 104
rect 3637 206 3671 363
rect 3637 138 3671 172
rect 3637 88 3671 104
rect 3781 501 3815 517
rect 3781 433 3815 467
rect 3781 213 3815 399
rect 3925 501 3959 601
rect 3925 433 3959 467
rect 3925 383 3959 399
rect 4069 501 4103 517
rect 4069 433 4103 467
rect 3853 307 3887 323
rect 4069 307 4103 399
rect 4213 501 4247 517
rect 4213 433 4247 453
rect 4213 383 4247 399
rect 4357 501 4391 517
rect 7323 511 7357 601
rect 4357 433 4391 467
rect 4141 307 4175 363
rect 3853 257 3887 273
rect 4141 257 4175 273
rect 4285 307 4319 323
rect 3781 138 3815 172
rect 3781 88 3815 104
rect 3925 206 3959 222
rect 4285 213 4319 273
rect 3925 138 3959 172
rect 3925 17 3959 104
rect 4357 123 4391 399
rect 4678 307 4712 453
rect 7323 443 7357 477
rect 7323 393 7357 409
rect 4678 257 4712 273
rect 5137 307 5171 323
rect 5137 257 5171 273
rect 6286 307 6320 323
rect 4501 206 4535 222
rect 4501 138 4535 172
rect 4501 17 4535 104
rect 4855 206 4889 222
rect 4855 138 4889 172
rect 4855 17 4889 104
rect 5419 206 5453 222
rect 5419 138 5453 172
rect 5419 17 5453 104
rect 6286 123 6320 273
rect 7153 206 7187 222
rect 7153 138 7187 172
rect 7153 17 7187 104
rect 7323 137 7357 153
rect 7323 17 7357 103
<< viali >>
rect 53 601 87 635
rect 471 601 505 635
rect 759 601 793 635
rect 615 467 649 487
rect 615 453 649 467
rect 183 273 217 307
rect 53 -17 87 17
rect 255 89 289 123
rect 327 273 361 307
rect 543 273 577 307
rect 399 179 433 213
rect 183 -17 217 17
rect 1047 601 1081 635
rect 903 467 937 487
rect 903 453 937 467
rect 471 -17 505 17
rect 1335 601 1369 635
rect 1191 273 1225 307
rect 1263 363 1297 397
rect 1479 601 1513 635
rect 1767 601 1801 635
rect 759 -17 793 17
rect 1335 273 1369 307
rect 1119 89 1153 123
rect 1551 273 1585 307
rect 1047 -17 1081 17
rect 2055 601 2089 635
rect 1623 104 1657 123
rect 1623 89 1657 104
rect 1479 -17 1513 17
rect 2453 601 2487 635
rect 1911 104 1945 123
rect 1911 89 1945 104
rect 1767 -17 1801 17
rect 2182 89 2216 123
rect 2851 601 2885 635
rect 2309 273 2343 307
rect 3493 601 3527 635
rect 3028 453 3062 487
rect 2724 273 2758 307
rect 3205 467 3239 487
rect 3205 453 3239 467
rect 2597 206 2631 213
rect 2597 179 2631 206
rect 2055 -17 2089 17
rect 2453 -17 2487 17
rect 3925 601 3959 635
rect 3349 363 3383 397
rect 3421 453 3455 487
rect 3637 363 3671 397
rect 3565 273 3599 307
rect 2851 -17 2885 17
rect 7323 601 7357 635
rect 3853 273 3887 307
rect 4213 467 4247 487
rect 4213 453 4247 467
rect 4069 273 4103 307
rect 4141 363 4175 397
rect 3781 206 3815 213
rect 3781 179 3815 206
rect 4285 179 4319 213
rect 3493 -17 3527 17
rect 4678 453 4712 487
rect 5137 273 5171 307
rect 4357 89 4391 123
rect 3925 -17 3959 17
rect 4501 -17 4535 17
rect 4855 -17 4889 17
rect 6286 89 6320 123
rect 5419 -17 5453 17
rect 7153 -17 7187 17
rect 7323 -17 7357 17
<< metal1 >>
rect 41 635 99 641
rect 41 618 53 635
rect 0 601 53 618
rect 87 618 99 635
rect 459 635 517 641
rect 459 618 471 635
rect 87 601 471 618
rect 505 618 517 635
rect 747 635 805 641
rect 747 618 759 635
rect 505 601 759 618
rect 793 618 805 635
rect 1035 635 1093 641
rect 1035 618 1047 635
rect 793 601 1047 618
rect 1081 618 1093 635
rect 1323 635 1381 641
rect 1323 618 1335 635
rect 1081 601 1335 618
rect 1369 618 1381 635
rect 1467 635 1525 641
rect 1467 618 1479 635
rect 1369 601 1479 618
rect 1513 618 1525 635
rect 1755 635 1813 641
rect 1755 618 1767 635
rect 1513 601 1767 618
rect 1801 618 1813 635
rect 2043 635 2101 641
rect 2043 618 2055 635
rect 1801 601 2055 618
rect 2089 618 2101 635
rect 2441 635 2499 641
rect 2441 618 2453 635
rect 2089 601 2453 618
rect 2487 618 2499 635
rect 2839 635 2897 641
rect 2839 618 2851 635
rect 2487 601 2851 618
rect 2885 618 2897 635
rect 3481 635 3539 641
rect 3481 618 3493 635
rect 2885 601 3493 618
rect 3527 618 3539 635
rect 3913 635 3971 641
rect 3913 618 3925 635
rect 3527 601 3925 618
rect 3959 618 3971 635
rect 7311 635 7369 641
rect 7311 618 7323 635
rect 3959 601 7323 618
rect 7357 618 7369 635
rect 7357 601 7410 618
rect 0 584 7410 601
rect 609 490 655 499
rect 897 490 943 499
rect 3022 490 3068 499
rect 609 487 3068 490
rect 609 453 615 487
rect 649 453 903 487
rect 937 453 3028 487
rect 3062 453 3068 487
rect 609 450 3068 453
rect 609 441 655 450
rect 897 441 943 450
rect 3022 441 3068 450
rect 3199 490 3245 499
rect 3415 490 3461 499
rect 4207 490 4253 499
rect 4672 490 4718 499
rect 3199 487 4718 490
rect 3199 453 3205 487
rect 3239 453 3421 487
rect 3455 453 4213 487
rect 4247 453 4678 487
rect 4712 453 4718 487
rect 3199 450 4718 453
rect 3199 441 3245 450
rect 3415 441 3461 450
rect 4207 441 4253 450
rect 4672 441 4718 450
rect 1257 400 1303 409
rect 3343 400 3389 409
rect 1257 397 3389 400
rect 1257 363 1263 397
rect 1297 363 3349 397
rect 3383 363 3389 397
rect 1257 360 3389 363
rect 1257 351 1303 360
rect 3343 351 3389 360
rect 3631 400 3677 409
rect 4135 400 4181 409
rect 3631 397 4181 400
rect 3631 363 3637 397
rect 3671 363 4141 397
rect 4175 363 4181 397
rect 3631 360 4181 363
rect 3631 351 3677 360
rect 4135 351 4181 360
rect 177 310 223 319
rect 321 310 367 319
rect 537 310 583 319
rect 177 307 583 310
rect 177 273 183 307
rect 217 273 327 307
rect 361 273 543 307
rect 577 273 583 307
rect 177 270 583 273
rect 177 261 223 270
rect 321 261 367 270
rect 537 261 583 270
rect 1185 310 1231 319
rect 1329 310 1375 319
rect 1545 310 1591 319
rect 1185 307 1591 310
rect 1185 273 1191 307
rect 1225 273 1335 307
rect 1369 273 1551 307
rect 1585 273 1591 307
rect 1185 270 1591 273
rect 1185 261 1231 270
rect 1329 261 1375 270
rect 1545 261 1591 270
rect 2303 310 2349 319
rect 2718 310 2764 319
rect 3559 310 3605 319
rect 3847 310 3893 319
rect 4063 310 4109 319
rect 5131 310 5177 319
rect 2303 307 2764 310
rect 2303 273 2309 307
rect 2343 273 2724 307
rect 2758 273 2764 307
rect 2303 270 2764 273
rect 3542 307 3622 310
rect 3542 273 3565 307
rect 3599 273 3622 307
rect 3542 270 3622 273
rect 3830 307 3910 310
rect 3830 273 3853 307
rect 3887 273 3910 307
rect 3830 270 3910 273
rect 4063 307 5177 310
rect 4063 273 4069 307
rect 4103 273 5137 307
rect 5171 273 5177 307
rect 4063 270 5177 273
rect 2303 261 2349 270
rect 2718 261 2764 270
rect 3559 261 3605 270
rect 3847 261 3893 270
rect 4063 261 4109 270
rect 5131 261 5177 270
rect 393 216 439 225
rect 2591 216 2637 225
rect 393 213 2637 216
rect 393 179 399 213
rect 433 179 2597 213
rect 2631 179 2637 213
rect 393 176 2637 179
rect 393 167 439 176
rect 2591 167 2637 176
rect 3775 216 3821 225
rect 4279 216 4325 225
rect 3775 213 4325 216
rect 3775 179 3781 213
rect 3815 179 4285 213
rect 4319 179 4325 213
rect 3775 176 4325 179
rect 3775 167 3821 176
rect 4279 167 4325 176
rect 249 126 295 135
rect 1113 126 1159 135
rect 249 123 1159 126
rect 249 89 255 123
rect 289 89 1119 123
rect 1153 89 1159 123
rect 249 86 1159 89
rect 249 77 295 86
rect 1113 77 1159 86
rect 1617 126 1663 135
rect 1905 126 1951 135
rect 2176 126 2222 135
rect 1617 123 2222 126
rect 1617 89 1623 123
rect 1657 89 1911 123
rect 1945 89 2182 123
rect 2216 89 2222 123
rect 1617 86 2222 89
rect 1617 77 1663 86
rect 1905 77 1951 86
rect 2176 77 2222 86
rect 4351 126 4397 135
rect 6280 126 6326 135
rect 4351 123 6326 126
rect 4351 89 4357 123
rect 4391 89 6286 123
rect 6320 89 6326 123
rect 4351 86 6326 89
rect 4351 77 4397 86
rect 6280 77 6326 86
rect 0 17 7410 34
rect 0 0 53 17
rect 41 -17 53 0
rect 87 0 183 17
rect 87 -17 99 0
rect 41 -23 99 -17
rect 171 -17 183 0
rect 217 0 471 17
rect 217 -17 229 0
rect 171 -23 229 -17
rect 459 -17 471 0
rect 505 0 759 17
rect 505 -17 517 0
rect 459 -23 517 -17
rect 747 -17 759 0
rect 793 0 1047 17
rect 793 -17 805 0
rect 747 -23 805 -17
rect 1035 -17 1047 0
rect 1081 0 1479 17
rect 1081 -17 1093 0
rect 1035 -23 1093 -17
rect 1467 -17 1479 0
rect 1513 0 1767 17
rect 1513 -17 1525 0
rect 1467 -23 1525 -17
rect 1755 -17 1767 0
rect 1801 0 2055 17
rect 1801 -17 1813 0
rect 1755 -23 1813 -17
rect 2043 -17 2055 0
rect 2089 0 2453 17
rect 2089 -17 2101 0
rect 2043 -23 2101 -17
rect 2441 -17 2453 0
rect 2487 0 2851 17
rect 2487 -17 2499 0
rect 2441 -23 2499 -17
rect 2839 -17 2851 0
rect 2885 0 3493 17
rect 2885 -17 2897 0
rect 2839 -23 2897 -17
rect 3481 -17 3493 0
rect 3527 0 3925 17
rect 3527 -17 3539 0
rect 3481 -23 3539 -17
rect 3913 -17 3925 0
rect 3959 0 4501 17
rect 3959 -17 3971 0
rect 3913 -23 3971 -17
rect 4489 -17 4501 0
rect 4535 0 4855 17
rect 4535 -17 4547 0
rect 4489 -23 4547 -17
rect 4843 -17 4855 0
rect 4889 0 5419 17
rect 4889 -17 4901 0
rect 4843 -23 4901 -17
rect 5407 -17 5419 0
rect 5453 0 7153 17
rect 5453 -17 5465 0
rect 5407 -23 5465 -17
rect 7141 -17 7153 0
rect 7187 0 7323 17
rect 7187 -17 7199 0
rect 7141 -23 7199 -17
rect 7311 -17 7323 0
rect 7357 0 7410 17
rect 7357 -17 7369 0
rect 7311 -23 7369 -17
<< labels >>
flabel metal1 252 86 292 126 0 FreeSans 160 0 0 0 WEN
port 1 nsew
flabel metal1 3542 270 3562 310 0 FreeSans 160 0 0 0 D0
port 2 nsew
flabel metal1 3830 270 3850 310 0 FreeSans 160 0 0 0 D1
port 3 nsew
flabel metal1 612 450 652 490 0 FreeSans 160 0 0 0 OPEN
port 4 nsew
flabel metal1 1620 86 1660 126 0 FreeSans 160 0 0 0 WLEN
port 5 nsew
flabel metal1 0 584 7410 618 0 FreeSans 160 0 0 0 VDD
port 6 nsew
flabel metal1 0 0 7410 34 0 FreeSans 160 0 0 0 VSS
port 7 nsew
<< end >>
