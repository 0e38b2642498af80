magic
tech sky130A
magscale 1 2
timestamp 1797398084
<< checkpaint >>
rect -201260 -201260 201260 201260
<< nwell >>
rect -40 290 8664 618
<< nmos >>
rect 257 90 287 220
rect 401 90 431 220
rect 545 90 575 220
rect 689 90 719 220
rect 833 90 863 220
rect 977 90 1007 220
rect 1121 90 1151 220
rect 1265 90 1295 220
rect 1553 90 2153 220
rect 2555 90 2585 220
rect 2699 90 2729 220
rect 2843 90 2873 220
rect 2987 90 3017 220
rect 3275 90 3305 220
rect 3419 90 3449 220
rect 3563 90 3593 220
rect 3707 90 3737 220
rect 4139 90 4379 220
rect 4637 90 4667 220
rect 4781 90 4811 220
rect 5069 90 5099 220
rect 5789 90 6029 220
rect 6143 90 6593 220
rect 6707 90 8327 220
<< pmos >>
rect 257 360 287 540
rect 401 360 431 540
rect 545 360 575 540
rect 689 360 719 540
rect 833 360 863 540
rect 977 360 1007 540
rect 1121 360 1151 540
rect 1265 360 1295 540
rect 2267 360 2297 540
rect 2555 360 2585 540
rect 2699 360 2729 540
rect 2843 360 2873 540
rect 2987 360 3017 540
rect 3275 360 3305 540
rect 3419 360 3449 540
rect 3563 360 3593 540
rect 3707 360 3737 540
rect 4139 360 4379 540
rect 4637 360 4667 540
rect 4781 360 4811 540
rect 5069 360 5099 540
rect 5357 360 5387 540
rect 5501 360 5531 540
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
rect 2153 206 2239 220
rect 2153 172 2193 206
rect 2227 172 2239 206
rect 2153 138 2239 172
rect 2153 104 2193 138
rect 2227 104 2239 138
rect 2153 90 2239 104
rect 2469 206 2555 220
rect 2469 172 2481 206
rect 2515 172 2555 206
rect 2469 138 2555 172
rect 2469 104 2481 138
rect 2515 104 2555 138
rect 2469 90 2555 104
rect 2585 206 2699 220
rect 2585 172 2625 206
rect 2659 172 2699 206
rect 2585 138 2699 172
rect 2585 104 2625 138
rect 2659 104 2699 138
rect 2585 90 2699 104
rect 2729 90 2843 220
rect 2873 206 2987 220
rect 2873 172 2913 206
rect 2947 172 2987 206
rect 2873 138 2987 172
rect 2873 104 2913 138
rect 2947 104 2987 138
rect 2873 90 2987 104
rect 3017 206 3103 220
rect 3017 172 3057 206
rect 3091 172 3103 206
rect 3017 138 3103 172
rect 3017 104 3057 138
rect 3091 104 3103 138
rect 3017 90 3103 104
rect 3189 206 3275 220
rect 3189 172 3201 206
rect 3235 172 3275 206
rect 3189 138 3275 172
rect 3189 104 3201 138
rect 3235 104 3275 138
rect 3189 90 3275 104
rect 3305 206 3419 220
rect 3305 172 3345 206
rect 3379 172 3419 206
rect 3305 138 3419 172
rect 3305 104 3345 138
rect 3379 104 3419 138
rect 3305 90 3419 104
rect 3449 206 3563 220
rect 3449 172 3489 206
rect 3523 172 3563 206
rect 3449 138 3563 172
rect 3449 104 3489 138
rect 3523 104 3563 138
rect 3449 90 3563 104
rect 3593 206 3707 220
rect 3593 172 3633 206
rect 3667 172 3707 206
rect 3593 138 3707 172
rect 3593 104 3633 138
rect 3667 104 3707 138
rect 3593 90 3707 104
rect 3737 206 3823 220
rect 3737 172 3777 206
rect 3811 172 3823 206
rect 3737 138 3823 172
rect 4053 206 4139 220
rect 4053 172 4065 206
rect 4099 172 4139 206
rect 3737 104 3777 138
rect 3811 104 3823 138
rect 3737 90 3823 104
rect 4053 138 4139 172
rect 4053 104 4065 138
rect 4099 104 4139 138
rect 4053 90 4139 104
rect 4379 206 4465 220
rect 4379 172 4419 206
rect 4453 172 4465 206
rect 4379 138 4465 172
rect 4379 104 4419 138
rect 4453 104 4465 138
rect 4379 90 4465 104
rect 4551 206 4637 220
rect 4551 172 4563 206
rect 4597 172 4637 206
rect 4551 138 4637 172
rect 4551 104 4563 138
rect 4597 104 4637 138
rect 4551 90 4637 104
rect 4667 206 4781 220
rect 4667 172 4707 206
rect 4741 172 4781 206
rect 4667 138 4781 172
rect 4667 104 4707 138
rect 4741 104 4781 138
rect 4667 90 4781 104
rect 4811 206 4897 220
rect 4811 172 4851 206
rect 4885 172 4897 206
rect 4811 138 4897 172
rect 4811 104 4851 138
rect 4885 104 4897 138
rect 4811 90 4897 104
rect 4983 206 5069 220
rect 4983 172 4995 206
rect 5029 172 5069 206
rect 4983 138 5069 172
rect 4983 104 4995 138
rect 5029 104 5069 138
rect 4983 90 5069 104
rect 5099 206 5185 220
rect 5099 172 5139 206
rect 5173 172 5185 206
rect 5099 138 5185 172
rect 5099 104 5139 138
rect 5173 104 5185 138
rect 5099 90 5185 104
rect 5703 206 5789 220
rect 5703 172 5715 206
rect 5749 172 5789 206
rect 5703 138 5789 172
rect 5703 104 5715 138
rect 5749 104 5789 138
rect 5703 90 5789 104
rect 6029 206 6143 220
rect 6029 172 6069 206
rect 6103 172 6143 206
rect 6029 138 6143 172
rect 6029 104 6069 138
rect 6103 104 6143 138
rect 6029 90 6143 104
rect 6593 206 6707 220
rect 6593 172 6633 206
rect 6667 172 6707 206
rect 6593 138 6707 172
rect 6593 104 6633 138
rect 6667 104 6707 138
rect 6593 90 6707 104
rect 8327 206 8413 220
rect 8327 172 8367 206
rect 8401 172 8413 206
rect 8327 138 8413 172
rect 8327 104 8367 138
rect 8401 104 8413 138
rect 8327 90 8413 104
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
rect 2181 501 2267 540
rect 2181 467 2193 501
rect 2227 467 2267 501
rect 2181 433 2267 467
rect 2181 399 2193 433
rect 2227 399 2267 433
rect 2181 360 2267 399
rect 2297 501 2383 540
rect 2297 467 2337 501
rect 2371 467 2383 501
rect 2297 433 2383 467
rect 2297 399 2337 433
rect 2371 399 2383 433
rect 2297 360 2383 399
rect 2469 501 2555 540
rect 2469 467 2481 501
rect 2515 467 2555 501
rect 2469 433 2555 467
rect 2469 399 2481 433
rect 2515 399 2555 433
rect 2469 360 2555 399
rect 2585 360 2699 540
rect 2729 501 2843 540
rect 2729 467 2769 501
rect 2803 467 2843 501
rect 2729 433 2843 467
rect 2729 399 2769 433
rect 2803 399 2843 433
rect 2729 360 2843 399
rect 2873 360 2987 540
rect 3017 501 3103 540
rect 3017 467 3057 501
rect 3091 467 3103 501
rect 3017 433 3103 467
rect 3017 399 3057 433
rect 3091 399 3103 433
rect 3017 360 3103 399
rect 3189 501 3275 540
rect 3189 467 3201 501
rect 3235 467 3275 501
rect 3189 433 3275 467
rect 3189 399 3201 433
rect 3235 399 3275 433
rect 3189 360 3275 399
rect 3305 501 3419 540
rect 3305 467 3345 501
rect 3379 467 3419 501
rect 3305 433 3419 467
rect 3305 399 3345 433
rect 3379 399 3419 433
rect 3305 360 3419 399
rect 3449 501 3563 540
rect 3449 467 3489 501
rect 3523 467 3563 501
rect 3449 433 3563 467
rect 3449 399 3489 433
rect 3523 399 3563 433
rect 3449 360 3563 399
rect 3593 501 3707 540
rect 3593 467 3633 501
rect 3667 467 3707 501
rect 3593 433 3707 467
rect 3593 399 3633 433
rect 3667 399 3707 433
rect 3593 360 3707 399
rect 3737 501 3823 540
rect 3737 467 3777 501
rect 3811 467 3823 501
rect 3737 433 3823 467
rect 3737 399 3777 433
rect 3811 399 3823 433
rect 3737 360 3823 399
rect 4053 501 4139 540
rect 4053 467 4065 501
rect 4099 467 4139 501
rect 4053 433 4139 467
rect 4053 399 4065 433
rect 4099 399 4139 433
rect 4053 360 4139 399
rect 4379 501 4465 540
rect 4379 467 4419 501
rect 4453 467 4465 501
rect 4379 433 4465 467
rect 4379 399 4419 433
rect 4453 399 4465 433
rect 4379 360 4465 399
rect 4551 501 4637 540
rect 4551 467 4563 501
rect 4597 467 4637 501
rect 4551 433 4637 467
rect 4551 399 4563 433
rect 4597 399 4637 433
rect 4551 360 4637 399
rect 4667 501 4781 540
rect 4667 467 4707 501
rect 4741 467 4781 501
rect 4667 433 4781 467
rect 4667 399 4707 433
rect 4741 399 4781 433
rect 4667 360 4781 399
rect 4811 501 4897 540
rect 4811 467 4851 501
rect 4885 467 4897 501
rect 4811 433 4897 467
rect 4811 399 4851 433
rect 4885 399 4897 433
rect 4811 360 4897 399
rect 4983 501 5069 540
rect 4983 467 4995 501
rect 5029 467 5069 501
rect 4983 433 5069 467
rect 4983 399 4995 433
rect 5029 399 5069 433
rect 4983 360 5069 399
rect 5099 501 5185 540
rect 5099 467 5139 501
rect 5173 467 5185 501
rect 5099 433 5185 467
rect 5099 399 5139 433
rect 5173 399 5185 433
rect 5099 360 5185 399
rect 5271 501 5357 540
rect 5271 467 5283 501
rect 5317 467 5357 501
rect 5271 433 5357 467
rect 5271 399 5283 433
rect 5317 399 5357 433
rect 5271 360 5357 399
rect 5387 501 5501 540
rect 5387 467 5427 501
rect 5461 467 5501 501
rect 5387 433 5501 467
rect 5387 399 5427 433
rect 5461 399 5501 433
rect 5387 360 5501 399
rect 5531 501 5617 540
rect 5531 467 5571 501
rect 5605 467 5617 501
rect 5531 433 5617 467
rect 5531 399 5571 433
rect 5605 399 5617 433
rect 5531 360 5617 399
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
rect 2193 172 2227 206
rect 2193 104 2227 138
rect 2481 172 2515 206
rect 2481 104 2515 138
rect 2625 172 2659 206
rect 2625 104 2659 138
rect 2913 172 2947 206
rect 2913 104 2947 138
rect 3057 172 3091 206
rect 3057 104 3091 138
rect 3201 172 3235 206
rect 3201 104 3235 138
rect 3345 172 3379 206
rect 3345 104 3379 138
rect 3489 172 3523 206
rect 3489 104 3523 138
rect 3633 172 3667 206
rect 3633 104 3667 138
rect 3777 172 3811 206
rect 4065 172 4099 206
rect 3777 104 3811 138
rect 4065 104 4099 138
rect 4419 172 4453 206
rect 4419 104 4453 138
rect 4563 172 4597 206
rect 4563 104 4597 138
rect 4707 172 4741 206
rect 4707 104 4741 138
rect 4851 172 4885 206
rect 4851 104 4885 138
rect 4995 172 5029 206
rect 4995 104 5029 138
rect 5139 172 5173 206
rect 5139 104 5173 138
rect 5715 172 5749 206
rect 5715 104 5749 138
rect 6069 172 6103 206
rect 6069 104 6103 138
rect 6633 172 6667 206
rect 6633 104 6667 138
rect 8367 172 8401 206
rect 8367 104 8401 138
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
rect 2193 467 2227 501
rect 2193 399 2227 433
rect 2337 467 2371 501
rect 2337 399 2371 433
rect 2481 467 2515 501
rect 2481 399 2515 433
rect 2769 467 2803 501
rect 2769 399 2803 433
rect 3057 467 3091 501
rect 3057 399 3091 433
rect 3201 467 3235 501
rect 3201 399 3235 433
rect 3345 467 3379 501
rect 3345 399 3379 433
rect 3489 467 3523 501
rect 3489 399 3523 433
rect 3633 467 3667 501
rect 3633 399 3667 433
rect 3777 467 3811 501
rect 3777 399 3811 433
rect 4065 467 4099 501
rect 4065 399 4099 433
rect 4419 467 4453 501
rect 4419 399 4453 433
rect 4563 467 4597 501
rect 4563 399 4597 433
rect 4707 467 4741 501
rect 4707 399 4741 433
rect 4851 467 4885 501
rect 4851 399 4885 433
rect 4995 467 5029 501
rect 4995 399 5029 433
rect 5139 467 5173 501
rect 5139 399 5173 433
rect 5283 467 5317 501
rect 5283 399 5317 433
rect 5427 467 5461 501
rect 5427 399 5461 433
rect 5571 467 5605 501
rect 5571 399 5605 433
<< psubdiff >>
rect 26 137 114 170
rect 26 103 53 137
rect 87 103 114 137
rect 26 70 114 103
rect 3894 137 3982 170
rect 3894 103 3921 137
rect 3955 103 3982 137
rect 3894 70 3982 103
rect 8510 137 8598 170
rect 8510 103 8537 137
rect 8571 103 8598 137
rect 8510 70 8598 103
<< nsubdiff >>
rect 26 511 114 530
rect 26 477 53 511
rect 87 477 114 511
rect 26 443 114 477
rect 26 409 53 443
rect 87 409 114 443
rect 26 390 114 409
rect 3894 511 3982 530
rect 3894 477 3921 511
rect 3955 477 3982 511
rect 3894 443 3982 477
rect 3894 409 3921 443
rect 3955 409 3982 443
rect 3894 390 3982 409
rect 8510 511 8598 530
rect 8510 477 8537 511
rect 8571 477 8598 511
rect 8510 443 8598 477
rect 8510 409 8537 443
rect 8571 409 8598 443
rect 8510 390 8598 409
<< psubdiffcont >>
rect 53 103 87 137
rect 3921 103 3955 137
rect 8537 103 8571 137
<< nsubdiffcont >>
rect 53 477 87 511
rect 53 409 87 443
rect 3921 477 3955 511
rect 3921 409 3955 443
rect 8537 477 8571 511
rect 8537 409 8571 443
<< poly >>
rect 257 540 287 566
rect 401 540 431 566
rect 545 540 575 566
rect 689 540 719 566
rect 833 540 863 566
rect 977 540 1007 566
rect 1121 540 1151 566
rect 1265 540 1295 566
rect 2267 540 2297 566
rect 2555 540 2585 566
rect 2699 540 2729 566
rect 2843 540 2873 566
rect 2987 540 3017 566
rect 3275 540 3305 566
rect 3419 540 3449 566
rect 3563 540 3593 566
rect 3707 540 3737 566
rect 4139 540 4379 566
rect 4637 540 4667 566
rect 4781 540 4811 566
rect 5069 540 5099 566
rect 5357 540 5387 566
rect 5501 540 5531 566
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
rect 2267 323 2297 360
rect 2555 323 2585 360
rect 2699 323 2729 360
rect 2843 323 2873 360
rect 2987 323 3017 360
rect 3275 323 3305 360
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
rect 1553 307 2153 323
rect 1553 273 1836 307
rect 1870 273 2153 307
rect 1121 220 1151 257
rect 1265 220 1295 257
rect 1553 220 2153 273
rect 2255 307 2309 323
rect 2255 273 2265 307
rect 2299 273 2309 307
rect 2255 257 2309 273
rect 2543 307 2597 323
rect 2543 273 2553 307
rect 2587 273 2597 307
rect 2543 257 2597 273
rect 2687 307 2741 323
rect 2687 273 2697 307
rect 2731 273 2741 307
rect 2687 257 2741 273
rect 2831 307 2885 323
rect 2831 273 2841 307
rect 2875 273 2885 307
rect 2831 257 2885 273
rect 2975 307 3029 323
rect 2975 273 2985 307
rect 3019 273 3029 307
rect 2975 257 3029 273
rect 3263 307 3317 323
rect 3263 273 3273 307
rect 3307 305 3317 307
rect 3419 305 3449 360
rect 3563 305 3593 360
rect 3707 305 3737 360
rect 3307 275 3737 305
rect 3307 273 3317 275
rect 3263 257 3317 273
rect 2555 220 2585 257
rect 2699 220 2729 257
rect 2843 220 2873 257
rect 2987 220 3017 257
rect 3275 220 3305 257
rect 3419 220 3449 275
rect 3563 220 3593 275
rect 3707 220 3737 275
rect 4139 307 4379 360
rect 4637 323 4667 360
rect 4781 323 4811 360
rect 5069 323 5099 360
rect 5357 323 5387 360
rect 5501 323 5531 360
rect 4139 273 4242 307
rect 4276 273 4379 307
rect 4139 220 4379 273
rect 4625 307 4679 323
rect 4625 273 4635 307
rect 4669 273 4679 307
rect 4625 257 4679 273
rect 4769 307 4823 323
rect 4769 273 4779 307
rect 4813 273 4823 307
rect 4769 257 4823 273
rect 5057 307 5111 323
rect 5057 273 5067 307
rect 5101 273 5111 307
rect 5057 257 5111 273
rect 5345 307 5399 323
rect 5345 273 5355 307
rect 5389 273 5399 307
rect 5345 257 5399 273
rect 5489 307 5543 323
rect 5489 273 5499 307
rect 5533 273 5543 307
rect 5489 257 5543 273
rect 5789 307 6029 323
rect 5789 273 5892 307
rect 5926 273 6029 307
rect 4637 220 4667 257
rect 4781 220 4811 257
rect 5069 220 5099 257
rect 5789 220 6029 273
rect 6143 307 6593 323
rect 6143 273 6351 307
rect 6385 273 6593 307
rect 6143 220 6593 273
rect 6707 307 8327 323
rect 6707 273 7500 307
rect 7534 273 8327 307
rect 6707 220 8327 273
rect 257 64 287 90
rect 401 64 431 90
rect 545 64 575 90
rect 689 64 719 90
rect 833 64 863 90
rect 977 64 1007 90
rect 1121 64 1151 90
rect 1265 64 1295 90
rect 1553 64 2153 90
rect 2555 64 2585 90
rect 2699 64 2729 90
rect 2843 64 2873 90
rect 2987 64 3017 90
rect 3275 64 3305 90
rect 3419 64 3449 90
rect 3563 64 3593 90
rect 3707 64 3737 90
rect 4139 64 4379 90
rect 4637 64 4667 90
rect 4781 64 4811 90
rect 5069 64 5099 90
rect 5789 64 6029 90
rect 6143 64 6593 90
rect 6707 64 8327 90
<< polycont >>
rect 255 273 289 307
rect 399 273 433 307
rect 543 273 577 307
rect 1119 273 1153 307
rect 1263 273 1297 307
rect 1836 273 1870 307
rect 2265 273 2299 307
rect 2553 273 2587 307
rect 2697 273 2731 307
rect 2841 273 2875 307
rect 2985 273 3019 307
rect 3273 273 3307 307
rect 4242 273 4276 307
rect 4635 273 4669 307
rect 4779 273 4813 307
rect 5067 273 5101 307
rect 5355 273 5389 307
rect 5499 273 5533 307
rect 5892 273 5926 307
rect 6351 273 6385 307
rect 7500 273 7534 307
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
rect 2193 501 2227 601
rect 2193 433 2227 467
rect 2193 383 2227 399
rect 2337 501 2371 517
rect 2337 433 2371 467
rect 1263 307 1297 363
rect 1836 307 1870 323
rect 903 138 937 172
rect 903 88 937 104
rect 1047 206 1081 222
rect 1047 138 1081 172
rect 1047 17 1081 104
rect 1119 123 1153 273
rect 1263 257 1297 273
rect 1335 206 1369 273
rect 1836 257 1870 273
rect 2265 307 2299 323
rect 2265 257 2299 273
rect 1335 138 1369 172
rect 1335 88 1369 104
rect 1479 206 1513 222
rect 1479 138 1513 172
rect 1479 17 1513 104
rect 2193 213 2227 222
rect 2337 213 2371 399
rect 2481 501 2515 601
rect 2481 433 2515 467
rect 2481 383 2515 399
rect 2769 501 2803 517
rect 2769 433 2803 467
rect 2553 307 2587 323
rect 2697 307 2731 323
rect 2481 206 2515 222
rect 2193 138 2227 172
rect 2193 88 2227 104
rect 2553 213 2587 273
rect 2625 206 2659 273
rect 2481 138 2515 172
rect 2481 17 2515 104
rect 2625 138 2659 172
rect 2625 88 2659 104
rect 2769 307 2803 399
rect 3057 501 3091 601
rect 3057 433 3091 467
rect 3057 383 3091 399
rect 3201 501 3235 601
rect 3201 433 3235 467
rect 3201 383 3235 399
rect 3345 501 3379 517
rect 3345 433 3379 467
rect 2841 307 2875 363
rect 2697 123 2731 273
rect 2841 257 2875 273
rect 2985 307 3019 323
rect 3273 307 3307 323
rect 2913 206 2947 222
rect 2985 213 3019 273
rect 3057 206 3091 273
rect 3273 257 3307 273
rect 2913 138 2947 172
rect 2913 17 2947 104
rect 3057 138 3091 172
rect 3057 88 3091 104
rect 3201 206 3235 222
rect 3201 138 3235 172
rect 3201 17 3235 104
rect 3345 206 3379 399
rect 3489 501 3523 601
rect 3489 433 3523 467
rect 3489 383 3523 399
rect 3633 501 3667 517
rect 3633 433 3667 467
rect 3345 138 3379 172
rect 3345 88 3379 89
rect 3489 206 3523 222
rect 3489 138 3523 172
rect 3489 17 3523 104
rect 3633 206 3667 399
rect 3777 501 3811 601
rect 3777 433 3811 467
rect 3777 383 3811 399
rect 3921 511 3955 601
rect 3921 443 3955 477
rect 3921 393 3955 409
rect 4065 501 4099 601
rect 4419 501 4453 517
rect 4065 433 4099 467
rect 4065 383 4099 399
rect 4242 307 4276 453
rect 4242 257 4276 273
rect 4419 433 4453 453
rect 3633 138 3667 172
rect 3633 88 3667 89
rect 3777 206 3811 222
rect 3777 138 3811 172
rect 4065 206 4099 222
rect 3777 17 3811 104
rect 3921 137 3955 153
rect 3921 17 3955 103
rect 4065 138 4099 172
rect 4065 17 4099 104
rect 4419 206 4453 399
rect 4419 138 4453 172
rect 4419 88 4453 104
rect 4563 501 4597 517
rect 4707 501 4741 601
rect 4563 433 4597 467
rect 4563 397 4597 399
rect 4563 206 4597 363
rect 4635 307 4669 453
rect 4707 433 4741 467
rect 4707 383 4741 399
rect 4851 501 4885 517
rect 4851 433 4885 467
rect 4851 397 4885 399
rect 4635 257 4669 273
rect 4779 307 4813 323
rect 4779 257 4813 273
rect 4563 138 4597 172
rect 4563 88 4597 104
rect 4707 206 4741 222
rect 4707 138 4741 172
rect 4707 17 4741 104
rect 4851 206 4885 363
rect 4851 138 4885 172
rect 4851 88 4885 104
rect 4995 501 5029 517
rect 4995 433 5029 467
rect 4995 213 5029 399
rect 5139 501 5173 601
rect 5139 433 5173 467
rect 5139 383 5173 399
rect 5283 501 5317 517
rect 5283 433 5317 467
rect 5067 307 5101 323
rect 5283 307 5317 399
rect 5427 501 5461 517
rect 5427 433 5461 453
rect 5427 383 5461 399
rect 5571 501 5605 517
rect 8537 511 8571 601
rect 5571 433 5605 467
rect 5355 307 5389 363
rect 5067 257 5101 273
rect 5355 257 5389 273
rect 5499 307 5533 323
rect 4995 138 5029 172
rect 4995 88 5029 104
rect 5139 206 5173 222
rect 5499 213 5533 273
rect 5139 138 5173 172
rect 5139 17 5173 104
rect 5571 123 5605 399
rect 5892 307 5926 453
rect 8537 443 8571 477
rect 8537 393 8571 409
rect 5892 257 5926 273
rect 6351 307 6385 323
rect 6351 257 6385 273
rect 7500 307 7534 323
rect 5715 206 5749 222
rect 5715 138 5749 172
rect 5715 17 5749 104
rect 6069 206 6103 222
rect 6069 138 6103 172
rect 6069 17 6103 104
rect 6633 206 6667 222
rect 6633 138 6667 172
rect 6633 17 6667 104
rect 7500 123 7534 273
rect 8367 206 8401 222
rect 8367 138 8401 172
rect 8367 17 8401 104
rect 8537 137 8571 153
rect 8537 17 8571 103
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
rect 2193 601 2227 635
rect 2481 601 2515 635
rect 759 -17 793 17
rect 1335 273 1369 307
rect 1119 89 1153 123
rect 1836 273 1870 307
rect 2265 273 2299 307
rect 1047 -17 1081 17
rect 2193 206 2227 213
rect 2193 179 2227 206
rect 3057 601 3091 635
rect 2337 179 2371 213
rect 2553 179 2587 213
rect 2625 273 2659 307
rect 1479 -17 1513 17
rect 2769 273 2803 307
rect 2841 363 2875 397
rect 3201 601 3235 635
rect 3489 601 3523 635
rect 2697 89 2731 123
rect 2985 179 3019 213
rect 3057 273 3091 307
rect 3273 273 3307 307
rect 2481 -17 2515 17
rect 2913 -17 2947 17
rect 3777 601 3811 635
rect 3345 104 3379 123
rect 3345 89 3379 104
rect 3201 -17 3235 17
rect 3921 601 3955 635
rect 4065 601 4099 635
rect 4707 601 4741 635
rect 4242 453 4276 487
rect 4419 467 4453 487
rect 4419 453 4453 467
rect 3633 104 3667 123
rect 3633 89 3667 104
rect 3489 -17 3523 17
rect 3777 -17 3811 17
rect 3921 -17 3955 17
rect 5139 601 5173 635
rect 4563 363 4597 397
rect 4635 453 4669 487
rect 4851 363 4885 397
rect 4779 273 4813 307
rect 4065 -17 4099 17
rect 8537 601 8571 635
rect 5067 273 5101 307
rect 5427 467 5461 487
rect 5427 453 5461 467
rect 5283 273 5317 307
rect 5355 363 5389 397
rect 4995 206 5029 213
rect 4995 179 5029 206
rect 5499 179 5533 213
rect 4707 -17 4741 17
rect 5892 453 5926 487
rect 6351 273 6385 307
rect 5571 89 5605 123
rect 5139 -17 5173 17
rect 5715 -17 5749 17
rect 6069 -17 6103 17
rect 7500 89 7534 123
rect 6633 -17 6667 17
rect 8367 -17 8401 17
rect 8537 -17 8571 17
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
rect 2181 635 2239 641
rect 2181 618 2193 635
rect 1369 601 2193 618
rect 2227 618 2239 635
rect 2469 635 2527 641
rect 2469 618 2481 635
rect 2227 601 2481 618
rect 2515 618 2527 635
rect 3045 635 3103 641
rect 3045 618 3057 635
rect 2515 601 3057 618
rect 3091 618 3103 635
rect 3189 635 3247 641
rect 3189 618 3201 635
rect 3091 601 3201 618
rect 3235 618 3247 635
rect 3477 635 3535 641
rect 3477 618 3489 635
rect 3235 601 3489 618
rect 3523 618 3535 635
rect 3765 635 3823 641
rect 3765 618 3777 635
rect 3523 601 3777 618
rect 3811 618 3823 635
rect 3909 635 3967 641
rect 3909 618 3921 635
rect 3811 601 3921 618
rect 3955 618 3967 635
rect 4053 635 4111 641
rect 4053 618 4065 635
rect 3955 601 4065 618
rect 4099 618 4111 635
rect 4695 635 4753 641
rect 4695 618 4707 635
rect 4099 601 4707 618
rect 4741 618 4753 635
rect 5127 635 5185 641
rect 5127 618 5139 635
rect 4741 601 5139 618
rect 5173 618 5185 635
rect 8525 635 8583 641
rect 8525 618 8537 635
rect 5173 601 8537 618
rect 8571 618 8583 635
rect 8571 601 8624 618
rect 0 584 8624 601
rect 609 490 655 499
rect 897 490 943 499
rect 4236 490 4282 499
rect 609 487 4282 490
rect 609 453 615 487
rect 649 453 903 487
rect 937 453 4242 487
rect 4276 453 4282 487
rect 609 450 4282 453
rect 609 441 655 450
rect 897 441 943 450
rect 4236 441 4282 450
rect 4413 490 4459 499
rect 4629 490 4675 499
rect 5421 490 5467 499
rect 5886 490 5932 499
rect 4413 487 5932 490
rect 4413 453 4419 487
rect 4453 453 4635 487
rect 4669 453 5427 487
rect 5461 453 5892 487
rect 5926 453 5932 487
rect 4413 450 5932 453
rect 4413 441 4459 450
rect 4629 441 4675 450
rect 5421 441 5467 450
rect 5886 441 5932 450
rect 1257 400 1303 409
rect 2835 400 2881 409
rect 4557 400 4603 409
rect 1257 397 4603 400
rect 1257 363 1263 397
rect 1297 363 2841 397
rect 2875 363 4563 397
rect 4597 363 4603 397
rect 1257 360 4603 363
rect 1257 351 1303 360
rect 2835 351 2881 360
rect 4557 351 4603 360
rect 4845 400 4891 409
rect 5349 400 5395 409
rect 4845 397 5395 400
rect 4845 363 4851 397
rect 4885 363 5355 397
rect 5389 363 5395 397
rect 4845 360 5395 363
rect 4845 351 4891 360
rect 5349 351 5395 360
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
rect 1830 310 1876 319
rect 2259 310 2305 319
rect 1185 307 2305 310
rect 1185 273 1191 307
rect 1225 273 1335 307
rect 1369 273 1836 307
rect 1870 273 2265 307
rect 2299 273 2305 307
rect 1185 270 2305 273
rect 1185 261 1231 270
rect 1329 261 1375 270
rect 1830 261 1876 270
rect 2259 261 2305 270
rect 2619 310 2665 319
rect 2763 310 2809 319
rect 3051 310 3097 319
rect 3267 310 3313 319
rect 4773 310 4819 319
rect 5061 310 5107 319
rect 5277 310 5323 319
rect 6345 310 6391 319
rect 2619 307 3313 310
rect 2619 273 2625 307
rect 2659 273 2769 307
rect 2803 273 3057 307
rect 3091 273 3273 307
rect 3307 273 3313 307
rect 2619 270 3313 273
rect 4756 307 4836 310
rect 4756 273 4779 307
rect 4813 273 4836 307
rect 4756 270 4836 273
rect 5044 307 5124 310
rect 5044 273 5067 307
rect 5101 273 5124 307
rect 5044 270 5124 273
rect 5277 307 6391 310
rect 5277 273 5283 307
rect 5317 273 6351 307
rect 6385 273 6391 307
rect 5277 270 6391 273
rect 2619 261 2665 270
rect 2763 261 2809 270
rect 3051 261 3097 270
rect 3267 261 3313 270
rect 4773 261 4819 270
rect 5061 261 5107 270
rect 5277 261 5323 270
rect 6345 261 6391 270
rect 393 216 439 225
rect 2187 216 2233 225
rect 2331 216 2377 225
rect 393 213 2377 216
rect 393 179 399 213
rect 433 179 2193 213
rect 2227 179 2337 213
rect 2371 179 2377 213
rect 393 176 2377 179
rect 393 167 439 176
rect 2187 167 2233 176
rect 2331 167 2377 176
rect 2547 216 2593 225
rect 2979 216 3025 225
rect 2547 213 3025 216
rect 2547 179 2553 213
rect 2587 179 2985 213
rect 3019 179 3025 213
rect 2547 176 3025 179
rect 2547 167 2593 176
rect 2979 167 3025 176
rect 4989 216 5035 225
rect 5493 216 5539 225
rect 4989 213 5539 216
rect 4989 179 4995 213
rect 5029 179 5499 213
rect 5533 179 5539 213
rect 4989 176 5539 179
rect 4989 167 5035 176
rect 5493 167 5539 176
rect 249 126 295 135
rect 1113 126 1159 135
rect 2691 126 2737 135
rect 249 123 2737 126
rect 249 89 255 123
rect 289 89 1119 123
rect 1153 89 2697 123
rect 2731 89 2737 123
rect 249 86 2737 89
rect 249 77 295 86
rect 1113 77 1159 86
rect 2691 77 2737 86
rect 3339 126 3385 135
rect 3627 126 3673 135
rect 3339 123 3673 126
rect 3339 89 3345 123
rect 3379 89 3633 123
rect 3667 89 3673 123
rect 3339 86 3673 89
rect 3339 77 3385 86
rect 3627 77 3673 86
rect 5565 126 5611 135
rect 7494 126 7540 135
rect 5565 123 7540 126
rect 5565 89 5571 123
rect 5605 89 7500 123
rect 7534 89 7540 123
rect 5565 86 7540 89
rect 5565 77 5611 86
rect 7494 77 7540 86
rect 0 17 8624 34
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
rect 1513 0 2481 17
rect 1513 -17 1525 0
rect 1467 -23 1525 -17
rect 2469 -17 2481 0
rect 2515 0 2913 17
rect 2515 -17 2527 0
rect 2469 -23 2527 -17
rect 2901 -17 2913 0
rect 2947 0 3201 17
rect 2947 -17 2959 0
rect 2901 -23 2959 -17
rect 3189 -17 3201 0
rect 3235 0 3489 17
rect 3235 -17 3247 0
rect 3189 -23 3247 -17
rect 3477 -17 3489 0
rect 3523 0 3777 17
rect 3523 -17 3535 0
rect 3477 -23 3535 -17
rect 3765 -17 3777 0
rect 3811 0 3921 17
rect 3811 -17 3823 0
rect 3765 -23 3823 -17
rect 3909 -17 3921 0
rect 3955 0 4065 17
rect 3955 -17 3967 0
rect 3909 -23 3967 -17
rect 4053 -17 4065 0
rect 4099 0 4707 17
rect 4099 -17 4111 0
rect 4053 -23 4111 -17
rect 4695 -17 4707 0
rect 4741 0 5139 17
rect 4741 -17 4753 0
rect 4695 -23 4753 -17
rect 5127 -17 5139 0
rect 5173 0 5715 17
rect 5173 -17 5185 0
rect 5127 -23 5185 -17
rect 5703 -17 5715 0
rect 5749 0 6069 17
rect 5749 -17 5761 0
rect 5703 -23 5761 -17
rect 6057 -17 6069 0
rect 6103 0 6633 17
rect 6103 -17 6115 0
rect 6057 -23 6115 -17
rect 6621 -17 6633 0
rect 6667 0 8367 17
rect 6667 -17 6679 0
rect 6621 -23 6679 -17
rect 8355 -17 8367 0
rect 8401 0 8537 17
rect 8401 -17 8413 0
rect 8355 -23 8413 -17
rect 8525 -17 8537 0
rect 8571 0 8624 17
rect 8571 -17 8583 0
rect 8525 -23 8583 -17
<< labels >>
flabel metal1 252 86 292 126 0 FreeSans 160 0 0 0 WEN
port 1 nsew
flabel metal1 2550 176 2590 216 0 FreeSans 160 0 0 0 RD
port 2 nsew
flabel metal1 4756 270 4776 310 0 FreeSans 160 0 0 0 D0
port 3 nsew
flabel metal1 5044 270 5064 310 0 FreeSans 160 0 0 0 D1
port 4 nsew
flabel metal1 612 450 652 490 0 FreeSans 160 0 0 0 OPEN
port 5 nsew
flabel metal1 3342 86 3382 126 0 FreeSans 160 0 0 0 WLEN
port 6 nsew
flabel metal1 0 584 8624 618 0 FreeSans 160 0 0 0 VDD
port 7 nsew
flabel metal1 0 0 8624 34 0 FreeSans 160 0 0 0 VSS
port 8 nsew
<< end >>
