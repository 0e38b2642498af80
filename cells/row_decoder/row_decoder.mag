magic
tech sky130A
magscale 1 2
timestamp 1797393315
<< checkpaint >>
rect -201260 -201260 201260 201260
<< metal1 >>
rect -280 9914 5640 9922
rect -280 9862 -246 9914
rect -194 9862 5640 9914
rect -280 9854 5640 9862
rect 3888 9808 3952 9814
rect 3888 9756 3894 9808
rect 3946 9802 3952 9808
rect 3946 9762 4040 9802
rect 3946 9756 3952 9762
rect 5580 9758 5640 9798
rect 3888 9750 3952 9756
rect 3168 9718 3232 9724
rect 3168 9666 3174 9718
rect 3226 9712 3232 9718
rect 3226 9672 4040 9712
rect 3226 9666 3232 9672
rect 3168 9660 3232 9666
rect 3648 9624 3712 9630
rect 3648 9572 3654 9624
rect 3706 9618 3712 9624
rect 3706 9578 4040 9618
rect 3706 9572 3712 9578
rect 3648 9566 3712 9572
rect 3768 9534 3832 9540
rect 3768 9482 3774 9534
rect 3826 9528 3832 9534
rect 3826 9488 4040 9528
rect 5580 9512 5640 9552
rect 3826 9482 3832 9488
rect 3768 9476 3832 9482
rect -280 9296 5640 9304
rect -280 9244 -126 9296
rect -74 9244 5640 9296
rect -280 9236 5640 9244
rect 3768 9058 3832 9064
rect 3768 9006 3774 9058
rect 3826 9052 3832 9058
rect 3826 9012 4040 9052
rect 3826 9006 3832 9012
rect 3768 9000 3832 9006
rect 5580 8988 5640 9028
rect 3528 8968 3592 8974
rect 3528 8916 3534 8968
rect 3586 8962 3592 8968
rect 3586 8922 4040 8962
rect 3586 8916 3592 8922
rect 3528 8910 3592 8916
rect 3168 8874 3232 8880
rect 3168 8822 3174 8874
rect 3226 8868 3232 8874
rect 3226 8828 4040 8868
rect 3226 8822 3232 8828
rect 3168 8816 3232 8822
rect 3888 8784 3952 8790
rect 3888 8732 3894 8784
rect 3946 8778 3952 8784
rect 3946 8738 4040 8778
rect 5580 8742 5640 8782
rect 3946 8732 3952 8738
rect 3888 8726 3952 8732
rect -280 8678 5640 8686
rect -280 8626 -246 8678
rect -194 8626 5640 8678
rect -280 8618 5640 8626
rect 3888 8572 3952 8578
rect 3888 8520 3894 8572
rect 3946 8566 3952 8572
rect 3946 8526 4040 8566
rect 3946 8520 3952 8526
rect 5580 8522 5640 8562
rect 3888 8514 3952 8520
rect 3168 8482 3232 8488
rect 3168 8430 3174 8482
rect 3226 8476 3232 8482
rect 3226 8436 4040 8476
rect 3226 8430 3232 8436
rect 3168 8424 3232 8430
rect 3408 8388 3472 8394
rect 3408 8336 3414 8388
rect 3466 8382 3472 8388
rect 3466 8342 4040 8382
rect 3466 8336 3472 8342
rect 3408 8330 3472 8336
rect 3768 8298 3832 8304
rect 3768 8246 3774 8298
rect 3826 8292 3832 8298
rect 3826 8252 4040 8292
rect 5580 8276 5640 8316
rect 3826 8246 3832 8252
rect 3768 8240 3832 8246
rect -280 8060 5640 8068
rect -280 8008 -126 8060
rect -74 8008 5640 8060
rect -280 8000 5640 8008
rect 3768 7822 3832 7828
rect 3768 7770 3774 7822
rect 3826 7816 3832 7822
rect 3826 7776 4040 7816
rect 3826 7770 3832 7776
rect 3768 7764 3832 7770
rect 5580 7752 5640 7792
rect 3288 7732 3352 7738
rect 3288 7680 3294 7732
rect 3346 7726 3352 7732
rect 3346 7686 4040 7726
rect 3346 7680 3352 7686
rect 3288 7674 3352 7680
rect 3168 7638 3232 7644
rect 3168 7586 3174 7638
rect 3226 7632 3232 7638
rect 3226 7592 4040 7632
rect 3226 7586 3232 7592
rect 3168 7580 3232 7586
rect 3888 7548 3952 7554
rect 3888 7496 3894 7548
rect 3946 7542 3952 7548
rect 3946 7502 4040 7542
rect 5580 7506 5640 7546
rect 3946 7496 3952 7502
rect 3888 7490 3952 7496
rect -280 7442 5640 7450
rect -280 7390 -246 7442
rect -194 7390 5640 7442
rect -280 7382 5640 7390
rect 3888 7336 3952 7342
rect 3888 7284 3894 7336
rect 3946 7330 3952 7336
rect 3946 7290 4040 7330
rect 3946 7284 3952 7290
rect 5580 7286 5640 7326
rect 3888 7278 3952 7284
rect 908 7246 972 7252
rect 908 7194 914 7246
rect 966 7240 972 7246
rect 3048 7246 3112 7252
rect 966 7200 1120 7240
rect 966 7194 972 7200
rect 908 7188 972 7194
rect 3048 7194 3054 7246
rect 3106 7240 3112 7246
rect 3106 7200 4040 7240
rect 3106 7194 3112 7200
rect 3048 7188 3112 7194
rect 428 7152 492 7158
rect 428 7100 434 7152
rect 486 7146 492 7152
rect 3648 7152 3712 7158
rect 486 7106 1120 7146
rect 486 7100 492 7106
rect 428 7094 492 7100
rect 3648 7100 3654 7152
rect 3706 7146 3712 7152
rect 3706 7106 4040 7146
rect 3706 7100 3712 7106
rect 3648 7094 3712 7100
rect 3768 7062 3832 7068
rect 3768 7010 3774 7062
rect 3826 7056 3832 7062
rect 3826 7016 4040 7056
rect 5580 7040 5640 7080
rect 3826 7010 3832 7016
rect 3768 7004 3832 7010
rect -280 6824 5640 6832
rect -280 6772 -126 6824
rect -74 6772 5640 6824
rect -280 6764 5640 6772
rect 3768 6586 3832 6592
rect 3768 6534 3774 6586
rect 3826 6580 3832 6586
rect 3826 6540 4040 6580
rect 3826 6534 3832 6540
rect 3768 6528 3832 6534
rect 5580 6516 5640 6556
rect 308 6496 372 6502
rect 308 6444 314 6496
rect 366 6490 372 6496
rect 3528 6496 3592 6502
rect 366 6450 1120 6490
rect 366 6444 372 6450
rect 308 6438 372 6444
rect 3528 6444 3534 6496
rect 3586 6490 3592 6496
rect 3586 6450 4040 6490
rect 3586 6444 3592 6450
rect 3528 6438 3592 6444
rect 788 6402 852 6408
rect 788 6350 794 6402
rect 846 6396 852 6402
rect 3048 6402 3112 6408
rect 846 6356 1120 6396
rect 846 6350 852 6356
rect 788 6344 852 6350
rect 3048 6350 3054 6402
rect 3106 6396 3112 6402
rect 3106 6356 4040 6396
rect 3106 6350 3112 6356
rect 3048 6344 3112 6350
rect 3888 6312 3952 6318
rect 3888 6260 3894 6312
rect 3946 6306 3952 6312
rect 3946 6266 4040 6306
rect 5580 6270 5640 6310
rect 3946 6260 3952 6266
rect 3888 6254 3952 6260
rect -280 6206 5640 6214
rect -280 6154 -246 6206
rect -194 6154 5640 6206
rect -280 6146 5640 6154
rect 3888 6100 3952 6106
rect 3888 6048 3894 6100
rect 3946 6094 3952 6100
rect 3946 6054 4040 6094
rect 3946 6048 3952 6054
rect 5580 6050 5640 6090
rect 3888 6042 3952 6048
rect 668 6010 732 6016
rect 668 5958 674 6010
rect 726 6004 732 6010
rect 3048 6010 3112 6016
rect 726 5964 1120 6004
rect 726 5958 732 5964
rect 668 5952 732 5958
rect 3048 5958 3054 6010
rect 3106 6004 3112 6010
rect 3106 5964 4040 6004
rect 3106 5958 3112 5964
rect 3048 5952 3112 5958
rect 188 5916 252 5922
rect 188 5864 194 5916
rect 246 5910 252 5916
rect 3408 5916 3472 5922
rect 246 5870 1120 5910
rect 246 5864 252 5870
rect 188 5858 252 5864
rect 3408 5864 3414 5916
rect 3466 5910 3472 5916
rect 3466 5870 4040 5910
rect 3466 5864 3472 5870
rect 3408 5858 3472 5864
rect 3768 5826 3832 5832
rect 3768 5774 3774 5826
rect 3826 5820 3832 5826
rect 3826 5780 4040 5820
rect 5580 5804 5640 5844
rect 3826 5774 3832 5780
rect 3768 5768 3832 5774
rect -280 5588 5640 5596
rect -280 5536 -126 5588
rect -74 5536 5640 5588
rect -280 5528 5640 5536
rect 3768 5350 3832 5356
rect 3768 5298 3774 5350
rect 3826 5344 3832 5350
rect 3826 5304 4040 5344
rect 3826 5298 3832 5304
rect 3768 5292 3832 5298
rect 5580 5280 5640 5320
rect 68 5260 132 5266
rect 68 5208 74 5260
rect 126 5254 132 5260
rect 3288 5260 3352 5266
rect 126 5214 1120 5254
rect 126 5208 132 5214
rect 68 5202 132 5208
rect 3288 5208 3294 5260
rect 3346 5254 3352 5260
rect 3346 5214 4040 5254
rect 3346 5208 3352 5214
rect 3288 5202 3352 5208
rect 548 5166 612 5172
rect 548 5114 554 5166
rect 606 5160 612 5166
rect 3048 5166 3112 5172
rect 606 5120 1120 5160
rect 606 5114 612 5120
rect 548 5108 612 5114
rect 3048 5114 3054 5166
rect 3106 5160 3112 5166
rect 3106 5120 4040 5160
rect 3106 5114 3112 5120
rect 3048 5108 3112 5114
rect 3888 5076 3952 5082
rect 3888 5024 3894 5076
rect 3946 5070 3952 5076
rect 3946 5030 4040 5070
rect 5580 5034 5640 5074
rect 3946 5024 3952 5030
rect 3888 5018 3952 5024
rect -280 4970 5640 4978
rect -280 4918 -246 4970
rect -194 4918 5640 4970
rect -280 4910 5640 4918
rect 1050 4858 1090 4910
rect 3888 4864 3952 4870
rect 1050 4818 1120 4858
rect 3888 4812 3894 4864
rect 3946 4858 3952 4864
rect 3946 4818 4040 4858
rect 3946 4812 3952 4818
rect 5580 4814 5640 4854
rect 3888 4806 3952 4812
rect 428 4774 492 4780
rect 428 4722 434 4774
rect 486 4768 492 4774
rect 2928 4774 2992 4780
rect 486 4728 1120 4768
rect 486 4722 492 4728
rect 428 4716 492 4722
rect 2928 4722 2934 4774
rect 2986 4768 2992 4774
rect 2986 4728 4040 4768
rect 2986 4722 2992 4728
rect 2928 4716 2992 4722
rect 308 4680 372 4686
rect 308 4628 314 4680
rect 366 4674 372 4680
rect 3648 4680 3712 4686
rect 366 4634 1120 4674
rect 366 4628 372 4634
rect 308 4622 372 4628
rect 3648 4628 3654 4680
rect 3706 4674 3712 4680
rect 3706 4634 4040 4674
rect 3706 4628 3712 4634
rect 3648 4622 3712 4628
rect 3168 4614 3232 4620
rect 3168 4608 3174 4614
rect 1050 4544 1120 4584
rect 2720 4568 3174 4608
rect 3168 4562 3174 4568
rect 3226 4562 3232 4614
rect 3168 4556 3232 4562
rect 3768 4590 3832 4596
rect 1050 4360 1090 4544
rect 3768 4538 3774 4590
rect 3826 4584 3832 4590
rect 3826 4544 4040 4584
rect 5580 4568 5640 4608
rect 3826 4538 3832 4544
rect 3768 4532 3832 4538
rect -280 4352 5640 4360
rect -280 4300 -126 4352
rect -74 4300 5640 4352
rect -280 4292 5640 4300
rect 1050 4108 1090 4292
rect 3768 4114 3832 4120
rect 1050 4068 1120 4108
rect 3048 4090 3112 4096
rect 3048 4084 3054 4090
rect 2720 4044 3054 4084
rect 3048 4038 3054 4044
rect 3106 4038 3112 4090
rect 3768 4062 3774 4114
rect 3826 4108 3832 4114
rect 3826 4068 4040 4108
rect 3826 4062 3832 4068
rect 3768 4056 3832 4062
rect 5580 4044 5640 4084
rect 3048 4032 3112 4038
rect 788 4024 852 4030
rect 788 3972 794 4024
rect 846 4018 852 4024
rect 3528 4024 3592 4030
rect 846 3978 1120 4018
rect 846 3972 852 3978
rect 788 3966 852 3972
rect 3528 3972 3534 4024
rect 3586 4018 3592 4024
rect 3586 3978 4040 4018
rect 3586 3972 3592 3978
rect 3528 3966 3592 3972
rect 428 3930 492 3936
rect 428 3878 434 3930
rect 486 3924 492 3930
rect 2928 3930 2992 3936
rect 486 3884 1120 3924
rect 486 3878 492 3884
rect 428 3872 492 3878
rect 2928 3878 2934 3930
rect 2986 3924 2992 3930
rect 2986 3884 4040 3924
rect 2986 3878 2992 3884
rect 2928 3872 2992 3878
rect 3888 3840 3952 3846
rect 1050 3794 1120 3834
rect 1050 3742 1090 3794
rect 3888 3788 3894 3840
rect 3946 3834 3952 3840
rect 3946 3794 4040 3834
rect 5580 3798 5640 3838
rect 3946 3788 3952 3794
rect 3888 3782 3952 3788
rect -280 3734 5640 3742
rect -280 3682 -246 3734
rect -194 3682 5640 3734
rect -280 3674 5640 3682
rect 1050 3622 1090 3674
rect 3888 3628 3952 3634
rect 1050 3582 1120 3622
rect 3888 3576 3894 3628
rect 3946 3622 3952 3628
rect 3946 3582 4040 3622
rect 3946 3576 3952 3582
rect 5580 3578 5640 3618
rect 3888 3570 3952 3576
rect 908 3538 972 3544
rect 908 3486 914 3538
rect 966 3532 972 3538
rect 2928 3538 2992 3544
rect 966 3492 1120 3532
rect 966 3486 972 3492
rect 908 3480 972 3486
rect 2928 3486 2934 3538
rect 2986 3532 2992 3538
rect 2986 3492 4040 3532
rect 2986 3486 2992 3492
rect 2928 3480 2992 3486
rect 308 3444 372 3450
rect 308 3392 314 3444
rect 366 3438 372 3444
rect 3408 3444 3472 3450
rect 366 3398 1120 3438
rect 366 3392 372 3398
rect 308 3386 372 3392
rect 3408 3392 3414 3444
rect 3466 3438 3472 3444
rect 3466 3398 4040 3438
rect 3466 3392 3472 3398
rect 3408 3386 3472 3392
rect 2928 3378 2992 3384
rect 2928 3372 2934 3378
rect 1050 3308 1120 3348
rect 2720 3332 2934 3372
rect 2928 3326 2934 3332
rect 2986 3326 2992 3378
rect 2928 3320 2992 3326
rect 3768 3354 3832 3360
rect 1050 3124 1090 3308
rect 3768 3302 3774 3354
rect 3826 3348 3832 3354
rect 3826 3308 4040 3348
rect 5580 3332 5640 3372
rect 3826 3302 3832 3308
rect 3768 3296 3832 3302
rect -280 3116 5640 3124
rect -280 3064 -126 3116
rect -74 3064 5640 3116
rect -280 3056 5640 3064
rect 1050 2872 1090 3056
rect 3768 2878 3832 2884
rect 1050 2832 1120 2872
rect 2808 2854 2872 2860
rect 2808 2848 2814 2854
rect 2720 2808 2814 2848
rect 2808 2802 2814 2808
rect 2866 2802 2872 2854
rect 3768 2826 3774 2878
rect 3826 2872 3832 2878
rect 3826 2832 4040 2872
rect 3826 2826 3832 2832
rect 3768 2820 3832 2826
rect 5580 2808 5640 2848
rect 2808 2796 2872 2802
rect 788 2788 852 2794
rect 788 2736 794 2788
rect 846 2782 852 2788
rect 3288 2788 3352 2794
rect 846 2742 1120 2782
rect 846 2736 852 2742
rect 788 2730 852 2736
rect 3288 2736 3294 2788
rect 3346 2782 3352 2788
rect 3346 2742 4040 2782
rect 3346 2736 3352 2742
rect 3288 2730 3352 2736
rect 908 2694 972 2700
rect 908 2642 914 2694
rect 966 2688 972 2694
rect 2928 2694 2992 2700
rect 966 2648 1120 2688
rect 966 2642 972 2648
rect 908 2636 972 2642
rect 2928 2642 2934 2694
rect 2986 2688 2992 2694
rect 2986 2648 4040 2688
rect 2986 2642 2992 2648
rect 2928 2636 2992 2642
rect 3888 2604 3952 2610
rect 1050 2558 1120 2598
rect 1050 2506 1090 2558
rect 3888 2552 3894 2604
rect 3946 2598 3952 2604
rect 3946 2558 4040 2598
rect 5580 2562 5640 2602
rect 3946 2552 3952 2558
rect 3888 2546 3952 2552
rect -280 2498 5640 2506
rect -280 2446 -246 2498
rect -194 2446 5640 2498
rect -280 2438 5640 2446
rect 1050 2386 1090 2438
rect 3888 2392 3952 2398
rect 1050 2346 1120 2386
rect 3888 2340 3894 2392
rect 3946 2386 3952 2392
rect 3946 2346 4040 2386
rect 3946 2340 3952 2346
rect 5580 2342 5640 2382
rect 3888 2334 3952 2340
rect 188 2302 252 2308
rect 188 2250 194 2302
rect 246 2296 252 2302
rect 2808 2302 2872 2308
rect 246 2256 1120 2296
rect 246 2250 252 2256
rect 188 2244 252 2250
rect 2808 2250 2814 2302
rect 2866 2296 2872 2302
rect 2866 2256 4040 2296
rect 2866 2250 2872 2256
rect 2808 2244 2872 2250
rect 68 2208 132 2214
rect 68 2156 74 2208
rect 126 2202 132 2208
rect 3648 2208 3712 2214
rect 126 2162 1120 2202
rect 126 2156 132 2162
rect 68 2150 132 2156
rect 3648 2156 3654 2208
rect 3706 2202 3712 2208
rect 3706 2162 4040 2202
rect 3706 2156 3712 2162
rect 3648 2142 3712 2156
rect 3648 2136 3654 2142
rect 1050 2072 1120 2112
rect 2720 2096 3654 2136
rect 3648 2090 3654 2096
rect 3706 2090 3712 2142
rect 3648 2084 3712 2090
rect 3768 2118 3832 2124
rect 1050 1888 1090 2072
rect 3768 2066 3774 2118
rect 3826 2112 3832 2118
rect 3826 2072 4040 2112
rect 5580 2096 5640 2136
rect 3826 2066 3832 2072
rect 3768 2060 3832 2066
rect -280 1880 5640 1888
rect -280 1828 -126 1880
rect -74 1828 5640 1880
rect -280 1820 5640 1828
rect 1050 1636 1090 1820
rect 3768 1642 3832 1648
rect 1050 1596 1120 1636
rect 3528 1618 3592 1624
rect 3528 1612 3534 1618
rect 2720 1572 3534 1612
rect 3528 1566 3534 1572
rect 3586 1566 3592 1618
rect 3768 1590 3774 1642
rect 3826 1636 3832 1642
rect 3826 1596 4040 1636
rect 3826 1590 3832 1596
rect 3768 1584 3832 1590
rect 5580 1572 5640 1612
rect 548 1552 612 1558
rect 548 1500 554 1552
rect 606 1546 612 1552
rect 3528 1552 3592 1566
rect 606 1506 1120 1546
rect 606 1500 612 1506
rect 548 1494 612 1500
rect 3528 1500 3534 1552
rect 3586 1546 3592 1552
rect 3586 1506 4040 1546
rect 3586 1500 3592 1506
rect 3528 1494 3592 1500
rect 188 1458 252 1464
rect 188 1406 194 1458
rect 246 1452 252 1458
rect 2808 1458 2872 1464
rect 246 1412 1120 1452
rect 246 1406 252 1412
rect 188 1400 252 1406
rect 2808 1406 2814 1458
rect 2866 1452 2872 1458
rect 2866 1412 4040 1452
rect 2866 1406 2872 1412
rect 2808 1400 2872 1406
rect 3888 1368 3952 1374
rect 1050 1322 1120 1362
rect 1050 1270 1090 1322
rect 3888 1316 3894 1368
rect 3946 1362 3952 1368
rect 3946 1322 4040 1362
rect 5580 1326 5640 1366
rect 3946 1316 3952 1322
rect 3888 1310 3952 1316
rect -280 1262 5640 1270
rect -280 1210 -246 1262
rect -194 1210 5640 1262
rect -280 1202 5640 1210
rect 1050 1150 1090 1202
rect 3888 1156 3952 1162
rect 1050 1110 1120 1150
rect 3888 1104 3894 1156
rect 3946 1150 3952 1156
rect 3946 1110 4040 1150
rect 3946 1104 3952 1110
rect 5580 1106 5640 1146
rect 3888 1098 3952 1104
rect 668 1066 732 1072
rect 668 1014 674 1066
rect 726 1060 732 1066
rect 2808 1066 2872 1072
rect 726 1020 1120 1060
rect 726 1014 732 1020
rect 668 1008 732 1014
rect 2808 1014 2814 1066
rect 2866 1060 2872 1066
rect 2866 1020 4040 1060
rect 2866 1014 2872 1020
rect 2808 1008 2872 1014
rect 68 972 132 978
rect 68 920 74 972
rect 126 966 132 972
rect 3408 972 3472 978
rect 126 926 1120 966
rect 126 920 132 926
rect 68 914 132 920
rect 3408 920 3414 972
rect 3466 966 3472 972
rect 3466 926 4040 966
rect 3466 920 3472 926
rect 3408 906 3472 920
rect 3408 900 3414 906
rect 1050 836 1120 876
rect 2720 860 3414 900
rect 3408 854 3414 860
rect 3466 854 3472 906
rect 3408 848 3472 854
rect 3768 882 3832 888
rect 1050 652 1090 836
rect 3768 830 3774 882
rect 3826 876 3832 882
rect 3826 836 4040 876
rect 5580 860 5640 900
rect 3826 830 3832 836
rect 3768 824 3832 830
rect -280 644 5640 652
rect -280 592 -126 644
rect -74 592 5640 644
rect -280 584 5640 592
rect 1050 400 1090 584
rect 3768 406 3832 412
rect 1050 360 1120 400
rect 3288 382 3352 388
rect 3288 376 3294 382
rect 2720 336 3294 376
rect 3288 330 3294 336
rect 3346 330 3352 382
rect 3768 354 3774 406
rect 3826 400 3832 406
rect 3826 360 4040 400
rect 3826 354 3832 360
rect 3768 348 3832 354
rect 5580 336 5640 376
rect 548 316 612 322
rect 548 264 554 316
rect 606 310 612 316
rect 3288 316 3352 330
rect 606 270 1120 310
rect 606 264 612 270
rect 548 258 612 264
rect 3288 264 3294 316
rect 3346 310 3352 316
rect 3346 270 4040 310
rect 3346 264 3352 270
rect 3288 258 3352 264
rect 668 222 732 228
rect 668 170 674 222
rect 726 216 732 222
rect 2808 222 2872 228
rect 726 176 1120 216
rect 726 170 732 176
rect 668 164 732 170
rect 2808 170 2814 222
rect 2866 216 2872 222
rect 2866 176 4040 216
rect 2866 170 2872 176
rect 2808 164 2872 170
rect 3888 132 3952 138
rect 1050 86 1120 126
rect 1050 34 1090 86
rect 3888 80 3894 132
rect 3946 126 3952 132
rect 3946 86 4040 126
rect 5580 90 5640 130
rect 3946 80 3952 86
rect 3888 74 3952 80
rect -280 26 5640 34
rect -280 -26 -246 26
rect -194 -26 5640 26
rect -280 -34 5640 -26
<< via1 >>
rect -246 9862 -194 9914
rect 3894 9756 3946 9808
rect 3174 9666 3226 9718
rect 3654 9572 3706 9624
rect 3774 9482 3826 9534
rect -126 9244 -74 9296
rect 3774 9006 3826 9058
rect 3534 8916 3586 8968
rect 3174 8822 3226 8874
rect 3894 8732 3946 8784
rect -246 8626 -194 8678
rect 3894 8520 3946 8572
rect 3174 8430 3226 8482
rect 3414 8336 3466 8388
rect 3774 8246 3826 8298
rect -126 8008 -74 8060
rect 3774 7770 3826 7822
rect 3294 7680 3346 7732
rect 3174 7586 3226 7638
rect 3894 7496 3946 7548
rect -246 7390 -194 7442
rect 3894 7284 3946 7336
rect 914 7194 966 7246
rect 3054 7194 3106 7246
rect 434 7100 486 7152
rect 3654 7100 3706 7152
rect 3774 7010 3826 7062
rect -126 6772 -74 6824
rect 3774 6534 3826 6586
rect 314 6444 366 6496
rect 3534 6444 3586 6496
rect 794 6350 846 6402
rect 3054 6350 3106 6402
rect 3894 6260 3946 6312
rect -246 6154 -194 6206
rect 3894 6048 3946 6100
rect 674 5958 726 6010
rect 3054 5958 3106 6010
rect 194 5864 246 5916
rect 3414 5864 3466 5916
rect 3774 5774 3826 5826
rect -126 5536 -74 5588
rect 3774 5298 3826 5350
rect 74 5208 126 5260
rect 3294 5208 3346 5260
rect 554 5114 606 5166
rect 3054 5114 3106 5166
rect 3894 5024 3946 5076
rect -246 4918 -194 4970
rect 3894 4812 3946 4864
rect 434 4722 486 4774
rect 2934 4722 2986 4774
rect 314 4628 366 4680
rect 3654 4628 3706 4680
rect 3174 4562 3226 4614
rect 3774 4538 3826 4590
rect -126 4300 -74 4352
rect 3054 4038 3106 4090
rect 3774 4062 3826 4114
rect 794 3972 846 4024
rect 3534 3972 3586 4024
rect 434 3878 486 3930
rect 2934 3878 2986 3930
rect 3894 3788 3946 3840
rect -246 3682 -194 3734
rect 3894 3576 3946 3628
rect 914 3486 966 3538
rect 2934 3486 2986 3538
rect 314 3392 366 3444
rect 3414 3392 3466 3444
rect 2934 3326 2986 3378
rect 3774 3302 3826 3354
rect -126 3064 -74 3116
rect 2814 2802 2866 2854
rect 3774 2826 3826 2878
rect 794 2736 846 2788
rect 3294 2736 3346 2788
rect 914 2642 966 2694
rect 2934 2642 2986 2694
rect 3894 2552 3946 2604
rect -246 2446 -194 2498
rect 3894 2340 3946 2392
rect 194 2250 246 2302
rect 2814 2250 2866 2302
rect 74 2156 126 2208
rect 3654 2156 3706 2208
rect 3654 2090 3706 2142
rect 3774 2066 3826 2118
rect -126 1828 -74 1880
rect 3534 1566 3586 1618
rect 3774 1590 3826 1642
rect 554 1500 606 1552
rect 3534 1500 3586 1552
rect 194 1406 246 1458
rect 2814 1406 2866 1458
rect 3894 1316 3946 1368
rect -246 1210 -194 1262
rect 3894 1104 3946 1156
rect 674 1014 726 1066
rect 2814 1014 2866 1066
rect 74 920 126 972
rect 3414 920 3466 972
rect 3414 854 3466 906
rect 3774 830 3826 882
rect -126 592 -74 644
rect 3294 330 3346 382
rect 3774 354 3826 406
rect 554 264 606 316
rect 3294 264 3346 316
rect 674 170 726 222
rect 2814 170 2866 222
rect 3894 80 3946 132
rect -246 -26 -194 26
<< metal2 >>
rect -252 9914 -188 9920
rect -252 9862 -246 9914
rect -194 9862 -188 9914
rect -252 9856 -188 9862
rect -250 8684 -190 9856
rect -130 9302 -70 9888
rect -132 9296 -68 9302
rect -132 9244 -126 9296
rect -74 9244 -68 9296
rect -132 9238 -68 9244
rect -252 8678 -188 8684
rect -252 8626 -246 8678
rect -194 8626 -188 8678
rect -252 8620 -188 8626
rect -250 7448 -190 8620
rect -130 8066 -70 9238
rect -132 8060 -68 8066
rect -132 8008 -126 8060
rect -74 8008 -68 8060
rect -132 8002 -68 8008
rect -252 7442 -188 7448
rect -252 7390 -246 7442
rect -194 7390 -188 7442
rect -252 7384 -188 7390
rect -250 6212 -190 7384
rect -130 6830 -70 8002
rect -132 6824 -68 6830
rect -132 6772 -126 6824
rect -74 6772 -68 6824
rect -132 6766 -68 6772
rect -252 6206 -188 6212
rect -252 6154 -246 6206
rect -194 6154 -188 6206
rect -252 6148 -188 6154
rect -250 4976 -190 6148
rect -130 5594 -70 6766
rect -132 5588 -68 5594
rect -132 5536 -126 5588
rect -74 5536 -68 5588
rect -132 5530 -68 5536
rect -252 4970 -188 4976
rect -252 4918 -246 4970
rect -194 4918 -188 4970
rect -252 4912 -188 4918
rect -250 3740 -190 4912
rect -130 4358 -70 5530
rect 70 5266 130 9888
rect 190 5922 250 9888
rect 310 6502 370 9888
rect 430 7158 490 9888
rect 428 7152 492 7158
rect 428 7100 434 7152
rect 486 7100 492 7152
rect 428 7094 492 7100
rect 308 6496 372 6502
rect 308 6444 314 6496
rect 366 6444 372 6496
rect 308 6438 372 6444
rect 188 5916 252 5922
rect 188 5864 194 5916
rect 246 5864 252 5916
rect 188 5858 252 5864
rect 68 5260 132 5266
rect 68 5208 74 5260
rect 126 5208 132 5260
rect 68 5202 132 5208
rect -132 4352 -68 4358
rect -132 4300 -126 4352
rect -74 4300 -68 4352
rect -132 4294 -68 4300
rect -252 3734 -188 3740
rect -252 3682 -246 3734
rect -194 3682 -188 3734
rect -252 3676 -188 3682
rect -250 2504 -190 3676
rect -130 3122 -70 4294
rect -132 3116 -68 3122
rect -132 3064 -126 3116
rect -74 3064 -68 3116
rect -132 3058 -68 3064
rect -252 2498 -188 2504
rect -252 2446 -246 2498
rect -194 2446 -188 2498
rect -252 2440 -188 2446
rect -250 1268 -190 2440
rect -130 1886 -70 3058
rect 70 2214 130 5202
rect 190 2308 250 5858
rect 310 4686 370 6438
rect 430 4780 490 7094
rect 550 5172 610 9888
rect 670 6016 730 9888
rect 790 6408 850 9888
rect 910 7252 970 9888
rect 908 7246 972 7252
rect 908 7194 914 7246
rect 966 7194 972 7246
rect 908 7188 972 7194
rect 788 6402 852 6408
rect 788 6350 794 6402
rect 846 6350 852 6402
rect 788 6344 852 6350
rect 668 6010 732 6016
rect 668 5958 674 6010
rect 726 5958 732 6010
rect 668 5952 732 5958
rect 548 5166 612 5172
rect 548 5114 554 5166
rect 606 5114 612 5166
rect 548 5108 612 5114
rect 428 4774 492 4780
rect 428 4722 434 4774
rect 486 4722 492 4774
rect 428 4716 492 4722
rect 308 4680 372 4686
rect 308 4628 314 4680
rect 366 4628 372 4680
rect 308 4622 372 4628
rect 310 3450 370 4622
rect 430 3936 490 4716
rect 428 3930 492 3936
rect 428 3878 434 3930
rect 486 3878 492 3930
rect 428 3872 492 3878
rect 308 3444 372 3450
rect 308 3392 314 3444
rect 366 3392 372 3444
rect 308 3386 372 3392
rect 188 2302 252 2308
rect 188 2250 194 2302
rect 246 2250 252 2302
rect 188 2244 252 2250
rect 68 2208 132 2214
rect 68 2156 74 2208
rect 126 2156 132 2208
rect 68 2150 132 2156
rect -132 1880 -68 1886
rect -132 1828 -126 1880
rect -74 1828 -68 1880
rect -132 1822 -68 1828
rect -252 1262 -188 1268
rect -252 1210 -246 1262
rect -194 1210 -188 1262
rect -252 1204 -188 1210
rect -250 32 -190 1204
rect -130 650 -70 1822
rect 70 978 130 2150
rect 190 1464 250 2244
rect 188 1458 252 1464
rect 188 1406 194 1458
rect 246 1406 252 1458
rect 188 1400 252 1406
rect 68 972 132 978
rect 68 920 74 972
rect 126 920 132 972
rect 68 914 132 920
rect -132 644 -68 650
rect -132 592 -126 644
rect -74 592 -68 644
rect -132 586 -68 592
rect -252 26 -188 32
rect -252 -26 -246 26
rect -194 -26 -188 26
rect -252 -32 -188 -26
rect -250 -40 -190 -32
rect -130 -40 -70 586
rect 70 -120 130 914
rect 190 -120 250 1400
rect 310 -120 370 3386
rect 430 -120 490 3872
rect 550 1558 610 5108
rect 548 1552 612 1558
rect 548 1500 554 1552
rect 606 1500 612 1552
rect 548 1494 612 1500
rect 550 322 610 1494
rect 670 1072 730 5952
rect 790 4030 850 6344
rect 788 4024 852 4030
rect 788 3972 794 4024
rect 846 3972 852 4024
rect 788 3966 852 3972
rect 790 2794 850 3966
rect 910 3544 970 7188
rect 908 3538 972 3544
rect 908 3486 914 3538
rect 966 3486 972 3538
rect 908 3480 972 3486
rect 788 2788 852 2794
rect 788 2736 794 2788
rect 846 2736 852 2788
rect 788 2730 852 2736
rect 668 1066 732 1072
rect 668 1014 674 1066
rect 726 1014 732 1066
rect 668 1008 732 1014
rect 548 316 612 322
rect 548 264 554 316
rect 606 264 612 316
rect 548 258 612 264
rect 550 -120 610 258
rect 670 228 730 1008
rect 668 222 732 228
rect 668 170 674 222
rect 726 170 732 222
rect 668 164 732 170
rect 670 -120 730 164
rect 790 -120 850 2730
rect 910 2700 970 3480
rect 2810 2860 2870 9888
rect 2930 4780 2990 9888
rect 3050 7252 3110 9888
rect 3170 9724 3230 9888
rect 3168 9718 3232 9724
rect 3168 9666 3174 9718
rect 3226 9666 3232 9718
rect 3168 9660 3232 9666
rect 3170 8880 3230 9660
rect 3168 8874 3232 8880
rect 3168 8822 3174 8874
rect 3226 8822 3232 8874
rect 3168 8816 3232 8822
rect 3170 8488 3230 8816
rect 3168 8482 3232 8488
rect 3168 8430 3174 8482
rect 3226 8430 3232 8482
rect 3168 8424 3232 8430
rect 3170 7644 3230 8424
rect 3290 7738 3350 9888
rect 3410 8394 3470 9888
rect 3530 8974 3590 9888
rect 3650 9630 3710 9888
rect 3648 9624 3712 9630
rect 3648 9572 3654 9624
rect 3706 9572 3712 9624
rect 3648 9566 3712 9572
rect 3528 8968 3592 8974
rect 3528 8916 3534 8968
rect 3586 8916 3592 8968
rect 3528 8910 3592 8916
rect 3408 8388 3472 8394
rect 3408 8336 3414 8388
rect 3466 8336 3472 8388
rect 3408 8330 3472 8336
rect 3288 7732 3352 7738
rect 3288 7680 3294 7732
rect 3346 7680 3352 7732
rect 3288 7674 3352 7680
rect 3168 7638 3232 7644
rect 3168 7586 3174 7638
rect 3226 7586 3232 7638
rect 3168 7580 3232 7586
rect 3048 7246 3112 7252
rect 3048 7194 3054 7246
rect 3106 7194 3112 7246
rect 3048 7188 3112 7194
rect 3050 6408 3110 7188
rect 3048 6402 3112 6408
rect 3048 6350 3054 6402
rect 3106 6350 3112 6402
rect 3048 6344 3112 6350
rect 3050 6016 3110 6344
rect 3048 6010 3112 6016
rect 3048 5958 3054 6010
rect 3106 5958 3112 6010
rect 3048 5952 3112 5958
rect 3050 5172 3110 5952
rect 3048 5166 3112 5172
rect 3048 5114 3054 5166
rect 3106 5114 3112 5166
rect 3048 5108 3112 5114
rect 2928 4774 2992 4780
rect 2928 4722 2934 4774
rect 2986 4722 2992 4774
rect 2928 4716 2992 4722
rect 2930 3936 2990 4716
rect 3050 4096 3110 5108
rect 3170 4620 3230 7580
rect 3290 5266 3350 7674
rect 3410 5922 3470 8330
rect 3530 6502 3590 8910
rect 3650 7158 3710 9566
rect 3770 9540 3830 9888
rect 3890 9814 3950 9888
rect 3888 9808 3952 9814
rect 3888 9756 3894 9808
rect 3946 9756 3952 9808
rect 3888 9750 3952 9756
rect 3768 9534 3832 9540
rect 3768 9482 3774 9534
rect 3826 9482 3832 9534
rect 3768 9476 3832 9482
rect 3770 9064 3830 9476
rect 3768 9058 3832 9064
rect 3768 9006 3774 9058
rect 3826 9006 3832 9058
rect 3768 9000 3832 9006
rect 3770 8304 3830 9000
rect 3890 8790 3950 9750
rect 3888 8784 3952 8790
rect 3888 8732 3894 8784
rect 3946 8732 3952 8784
rect 3888 8726 3952 8732
rect 3890 8578 3950 8726
rect 3888 8572 3952 8578
rect 3888 8520 3894 8572
rect 3946 8520 3952 8572
rect 3888 8514 3952 8520
rect 3768 8298 3832 8304
rect 3768 8246 3774 8298
rect 3826 8246 3832 8298
rect 3768 8240 3832 8246
rect 3770 7828 3830 8240
rect 3768 7822 3832 7828
rect 3768 7770 3774 7822
rect 3826 7770 3832 7822
rect 3768 7764 3832 7770
rect 3648 7152 3712 7158
rect 3648 7100 3654 7152
rect 3706 7100 3712 7152
rect 3648 7094 3712 7100
rect 3528 6496 3592 6502
rect 3528 6444 3534 6496
rect 3586 6444 3592 6496
rect 3528 6438 3592 6444
rect 3408 5916 3472 5922
rect 3408 5864 3414 5916
rect 3466 5864 3472 5916
rect 3408 5858 3472 5864
rect 3288 5260 3352 5266
rect 3288 5208 3294 5260
rect 3346 5208 3352 5260
rect 3288 5202 3352 5208
rect 3168 4614 3232 4620
rect 3168 4562 3174 4614
rect 3226 4562 3232 4614
rect 3168 4556 3232 4562
rect 3048 4090 3112 4096
rect 3048 4038 3054 4090
rect 3106 4038 3112 4090
rect 3048 4032 3112 4038
rect 2928 3930 2992 3936
rect 2928 3878 2934 3930
rect 2986 3878 2992 3930
rect 2928 3872 2992 3878
rect 2930 3544 2990 3872
rect 2928 3538 2992 3544
rect 2928 3486 2934 3538
rect 2986 3486 2992 3538
rect 2928 3480 2992 3486
rect 2930 3384 2990 3480
rect 2928 3378 2992 3384
rect 2928 3326 2934 3378
rect 2986 3326 2992 3378
rect 2928 3320 2992 3326
rect 2808 2854 2872 2860
rect 2808 2802 2814 2854
rect 2866 2802 2872 2854
rect 2808 2796 2872 2802
rect 908 2694 972 2700
rect 908 2642 914 2694
rect 966 2642 972 2694
rect 908 2636 972 2642
rect 910 -120 970 2636
rect 2810 2308 2870 2796
rect 2930 2700 2990 3320
rect 2928 2694 2992 2700
rect 2928 2642 2934 2694
rect 2986 2642 2992 2694
rect 2928 2636 2992 2642
rect 2808 2302 2872 2308
rect 2808 2250 2814 2302
rect 2866 2250 2872 2302
rect 2808 2244 2872 2250
rect 2810 1464 2870 2244
rect 2808 1458 2872 1464
rect 2808 1406 2814 1458
rect 2866 1406 2872 1458
rect 2808 1400 2872 1406
rect 2810 1072 2870 1400
rect 2808 1066 2872 1072
rect 2808 1014 2814 1066
rect 2866 1014 2872 1066
rect 2808 1008 2872 1014
rect 2810 228 2870 1008
rect 2808 222 2872 228
rect 2808 170 2814 222
rect 2866 170 2872 222
rect 2808 164 2872 170
rect 2810 -120 2870 164
rect 2930 -120 2990 2636
rect 3050 -120 3110 4032
rect 3170 -120 3230 4556
rect 3290 2794 3350 5202
rect 3410 3450 3470 5858
rect 3530 4030 3590 6438
rect 3650 4686 3710 7094
rect 3770 7068 3830 7764
rect 3890 7554 3950 8514
rect 3888 7548 3952 7554
rect 3888 7496 3894 7548
rect 3946 7496 3952 7548
rect 3888 7490 3952 7496
rect 3890 7342 3950 7490
rect 3888 7336 3952 7342
rect 3888 7284 3894 7336
rect 3946 7284 3952 7336
rect 3888 7278 3952 7284
rect 3768 7062 3832 7068
rect 3768 7010 3774 7062
rect 3826 7010 3832 7062
rect 3768 7004 3832 7010
rect 3770 6592 3830 7004
rect 3768 6586 3832 6592
rect 3768 6534 3774 6586
rect 3826 6534 3832 6586
rect 3768 6528 3832 6534
rect 3770 5832 3830 6528
rect 3890 6318 3950 7278
rect 3888 6312 3952 6318
rect 3888 6260 3894 6312
rect 3946 6260 3952 6312
rect 3888 6254 3952 6260
rect 3890 6106 3950 6254
rect 3888 6100 3952 6106
rect 3888 6048 3894 6100
rect 3946 6048 3952 6100
rect 3888 6042 3952 6048
rect 3768 5826 3832 5832
rect 3768 5774 3774 5826
rect 3826 5774 3832 5826
rect 3768 5768 3832 5774
rect 3770 5356 3830 5768
rect 3768 5350 3832 5356
rect 3768 5298 3774 5350
rect 3826 5298 3832 5350
rect 3768 5292 3832 5298
rect 3648 4680 3712 4686
rect 3648 4628 3654 4680
rect 3706 4628 3712 4680
rect 3648 4622 3712 4628
rect 3528 4024 3592 4030
rect 3528 3972 3534 4024
rect 3586 3972 3592 4024
rect 3528 3966 3592 3972
rect 3408 3444 3472 3450
rect 3408 3392 3414 3444
rect 3466 3392 3472 3444
rect 3408 3386 3472 3392
rect 3288 2788 3352 2794
rect 3288 2736 3294 2788
rect 3346 2736 3352 2788
rect 3288 2730 3352 2736
rect 3290 388 3350 2730
rect 3410 978 3470 3386
rect 3530 1624 3590 3966
rect 3650 2214 3710 4622
rect 3770 4596 3830 5292
rect 3890 5082 3950 6042
rect 3888 5076 3952 5082
rect 3888 5024 3894 5076
rect 3946 5024 3952 5076
rect 3888 5018 3952 5024
rect 3890 4870 3950 5018
rect 3888 4864 3952 4870
rect 3888 4812 3894 4864
rect 3946 4812 3952 4864
rect 3888 4806 3952 4812
rect 3768 4590 3832 4596
rect 3768 4538 3774 4590
rect 3826 4538 3832 4590
rect 3768 4532 3832 4538
rect 3770 4120 3830 4532
rect 3768 4114 3832 4120
rect 3768 4062 3774 4114
rect 3826 4062 3832 4114
rect 3768 4056 3832 4062
rect 3770 3360 3830 4056
rect 3890 3846 3950 4806
rect 3888 3840 3952 3846
rect 3888 3788 3894 3840
rect 3946 3788 3952 3840
rect 3888 3782 3952 3788
rect 3890 3634 3950 3782
rect 3888 3628 3952 3634
rect 3888 3576 3894 3628
rect 3946 3576 3952 3628
rect 3888 3570 3952 3576
rect 3768 3354 3832 3360
rect 3768 3302 3774 3354
rect 3826 3302 3832 3354
rect 3768 3296 3832 3302
rect 3770 2884 3830 3296
rect 3768 2878 3832 2884
rect 3768 2826 3774 2878
rect 3826 2826 3832 2878
rect 3768 2820 3832 2826
rect 3648 2208 3712 2214
rect 3648 2156 3654 2208
rect 3706 2156 3712 2208
rect 3648 2142 3712 2156
rect 3648 2090 3654 2142
rect 3706 2090 3712 2142
rect 3770 2124 3830 2820
rect 3890 2610 3950 3570
rect 3888 2604 3952 2610
rect 3888 2552 3894 2604
rect 3946 2552 3952 2604
rect 3888 2546 3952 2552
rect 3890 2398 3950 2546
rect 3888 2392 3952 2398
rect 3888 2340 3894 2392
rect 3946 2340 3952 2392
rect 3888 2334 3952 2340
rect 3648 2084 3712 2090
rect 3768 2118 3832 2124
rect 3528 1618 3592 1624
rect 3528 1566 3534 1618
rect 3586 1566 3592 1618
rect 3528 1552 3592 1566
rect 3528 1500 3534 1552
rect 3586 1500 3592 1552
rect 3528 1494 3592 1500
rect 3408 972 3472 978
rect 3408 920 3414 972
rect 3466 920 3472 972
rect 3408 906 3472 920
rect 3408 854 3414 906
rect 3466 854 3472 906
rect 3408 848 3472 854
rect 3288 382 3352 388
rect 3288 330 3294 382
rect 3346 330 3352 382
rect 3288 316 3352 330
rect 3288 264 3294 316
rect 3346 264 3352 316
rect 3288 258 3352 264
rect 3290 -120 3350 258
rect 3410 -120 3470 848
rect 3530 -120 3590 1494
rect 3650 -120 3710 2084
rect 3768 2066 3774 2118
rect 3826 2066 3832 2118
rect 3768 2060 3832 2066
rect 3770 1648 3830 2060
rect 3768 1642 3832 1648
rect 3768 1590 3774 1642
rect 3826 1590 3832 1642
rect 3768 1584 3832 1590
rect 3770 888 3830 1584
rect 3890 1374 3950 2334
rect 3888 1368 3952 1374
rect 3888 1316 3894 1368
rect 3946 1316 3952 1368
rect 3888 1310 3952 1316
rect 3890 1162 3950 1310
rect 3888 1156 3952 1162
rect 3888 1104 3894 1156
rect 3946 1104 3952 1156
rect 3888 1098 3952 1104
rect 3768 882 3832 888
rect 3768 830 3774 882
rect 3826 830 3832 882
rect 3768 824 3832 830
rect 3770 412 3830 824
rect 3768 406 3832 412
rect 3768 354 3774 406
rect 3826 354 3832 406
rect 3768 348 3832 354
rect 3770 -120 3830 348
rect 3890 138 3950 1098
rect 3888 132 3952 138
rect 3888 80 3894 132
rect 3946 80 3952 132
rect 3888 74 3952 80
rect 3890 -120 3950 74
use rowdec_inv  rowdec_inv_0
timestamp 1797393315
transform -1 0 1560 0 1 4944
box -40 -23 480 641
use rowdec_inv  rowdec_inv_1
timestamp 1797393315
transform -1 0 1560 0 -1 6180
box -40 -23 480 641
use rowdec_inv  rowdec_inv_2
timestamp 1797393315
transform -1 0 1560 0 1 6180
box -40 -23 480 641
use rowdec_inv  rowdec_inv_3
timestamp 1797393315
transform -1 0 1560 0 -1 7416
box -40 -23 480 641
use rowdec_slice  rowdec_slice_0
timestamp 1797393315
transform 1 0 1120 0 1 0
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_1
timestamp 1797393315
transform 1 0 1120 0 1 2472
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_2
timestamp 1797393315
transform 1 0 1120 0 -1 1236
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_3
timestamp 1797393315
transform 1 0 1120 0 -1 3708
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_4
timestamp 1797393315
transform 1 0 1120 0 1 1236
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_5
timestamp 1797393315
transform 1 0 1120 0 1 3708
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_6
timestamp 1797393315
transform 1 0 1120 0 -1 2472
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_7
timestamp 1797393315
transform 1 0 1120 0 -1 4944
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_8
timestamp 1797393315
transform 1 0 4040 0 1 0
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_9
timestamp 1797393315
transform 1 0 4040 0 -1 1236
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_10
timestamp 1797393315
transform 1 0 4040 0 1 1236
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_11
timestamp 1797393315
transform 1 0 4040 0 -1 2472
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_12
timestamp 1797393315
transform 1 0 4040 0 1 2472
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_13
timestamp 1797393315
transform 1 0 4040 0 -1 3708
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_14
timestamp 1797393315
transform 1 0 4040 0 1 3708
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_15
timestamp 1797393315
transform 1 0 4040 0 -1 4944
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_16
timestamp 1797393315
transform 1 0 4040 0 1 4944
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_17
timestamp 1797393315
transform 1 0 4040 0 -1 6180
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_18
timestamp 1797393315
transform 1 0 4040 0 1 6180
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_19
timestamp 1797393315
transform 1 0 4040 0 -1 7416
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_20
timestamp 1797393315
transform 1 0 4040 0 1 7416
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_21
timestamp 1797393315
transform 1 0 4040 0 -1 8652
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_22
timestamp 1797393315
transform 1 0 4040 0 1 8652
box -40 -23 1640 641
use rowdec_slice  rowdec_slice_23
timestamp 1797393315
transform 1 0 4040 0 -1 9888
box -40 -23 1640 641
<< labels >>
flabel metal2 70 -120 130 -60 0 FreeSans 160 0 0 0 A0
port 1 nsew
flabel metal2 190 -120 250 -60 0 FreeSans 160 0 0 0 A1
port 2 nsew
flabel metal2 310 -120 370 -60 0 FreeSans 160 0 0 0 A2
port 3 nsew
flabel metal2 430 -120 490 -60 0 FreeSans 160 0 0 0 A3
port 4 nsew
flabel metal2 3770 -120 3830 -60 0 FreeSans 160 0 0 0 WLEN
port 5 nsew
flabel metal2 3890 -120 3950 -60 0 FreeSans 160 0 0 0 OPEN
port 6 nsew
flabel metal1 5580 336 5640 376 0 FreeSans 160 0 0 0 WL0
port 7 nsew
flabel metal1 5580 860 5640 900 0 FreeSans 160 0 0 0 WL1
port 8 nsew
flabel metal1 5580 1572 5640 1612 0 FreeSans 160 0 0 0 WL2
port 9 nsew
flabel metal1 5580 2096 5640 2136 0 FreeSans 160 0 0 0 WL3
port 10 nsew
flabel metal1 5580 2808 5640 2848 0 FreeSans 160 0 0 0 WL4
port 11 nsew
flabel metal1 5580 3332 5640 3372 0 FreeSans 160 0 0 0 WL5
port 12 nsew
flabel metal1 5580 4044 5640 4084 0 FreeSans 160 0 0 0 WL6
port 13 nsew
flabel metal1 5580 4568 5640 4608 0 FreeSans 160 0 0 0 WL7
port 14 nsew
flabel metal1 5580 5280 5640 5320 0 FreeSans 160 0 0 0 WL8
port 15 nsew
flabel metal1 5580 5804 5640 5844 0 FreeSans 160 0 0 0 WL9
port 16 nsew
flabel metal1 5580 6516 5640 6556 0 FreeSans 160 0 0 0 WL10
port 17 nsew
flabel metal1 5580 7040 5640 7080 0 FreeSans 160 0 0 0 WL11
port 18 nsew
flabel metal1 5580 7752 5640 7792 0 FreeSans 160 0 0 0 WL12
port 19 nsew
flabel metal1 5580 8276 5640 8316 0 FreeSans 160 0 0 0 WL13
port 20 nsew
flabel metal1 5580 8988 5640 9028 0 FreeSans 160 0 0 0 WL14
port 21 nsew
flabel metal1 5580 9512 5640 9552 0 FreeSans 160 0 0 0 WL15
port 22 nsew
flabel metal1 5580 90 5640 130 0 FreeSans 160 0 0 0 SW0
port 23 nsew
flabel metal1 5580 1106 5640 1146 0 FreeSans 160 0 0 0 SW1
port 24 nsew
flabel metal1 5580 1326 5640 1366 0 FreeSans 160 0 0 0 SW2
port 25 nsew
flabel metal1 5580 2342 5640 2382 0 FreeSans 160 0 0 0 SW3
port 26 nsew
flabel metal1 5580 2562 5640 2602 0 FreeSans 160 0 0 0 SW4
port 27 nsew
flabel metal1 5580 3578 5640 3618 0 FreeSans 160 0 0 0 SW5
port 28 nsew
flabel metal1 5580 3798 5640 3838 0 FreeSans 160 0 0 0 SW6
port 29 nsew
flabel metal1 5580 4814 5640 4854 0 FreeSans 160 0 0 0 SW7
port 30 nsew
flabel metal1 5580 5034 5640 5074 0 FreeSans 160 0 0 0 SW8
port 31 nsew
flabel metal1 5580 6050 5640 6090 0 FreeSans 160 0 0 0 SW9
port 32 nsew
flabel metal1 5580 6270 5640 6310 0 FreeSans 160 0 0 0 SW10
port 33 nsew
flabel metal1 5580 7286 5640 7326 0 FreeSans 160 0 0 0 SW11
port 34 nsew
flabel metal1 5580 7506 5640 7546 0 FreeSans 160 0 0 0 SW12
port 35 nsew
flabel metal1 5580 8522 5640 8562 0 FreeSans 160 0 0 0 SW13
port 36 nsew
flabel metal1 5580 8742 5640 8782 0 FreeSans 160 0 0 0 SW14
port 37 nsew
flabel metal1 5580 9758 5640 9798 0 FreeSans 160 0 0 0 SW15
port 38 nsew
flabel metal1 -280 584 5640 652 0 FreeSans 160 0 0 0 VDD
port 39 nsew
flabel metal1 -280 -34 5640 34 0 FreeSans 160 0 0 0 VSS
port 40 nsew
<< end >>
