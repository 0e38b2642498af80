magic
tech sky130A
magscale 1 2
timestamp 1797483255
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 1280 1152 2760
<< nmos >>
rect 143 510 173 630
rect 245 510 315 630
rect 407 510 437 630
rect 509 510 539 630
rect 613 510 643 630
rect 715 510 745 630
rect 837 510 907 630
rect 979 510 1009 630
rect 516 110 546 194
<< pmos >>
rect 306 1950 336 2190
rect 408 1950 438 2190
rect 510 1950 540 2190
rect 612 1950 642 2190
rect 714 1950 744 2190
rect 816 1950 846 2190
<< pmoslvt >>
rect 399 2380 469 2580
rect 541 2380 611 2580
rect 683 2380 753 2580
rect 103 1420 173 1720
rect 245 1420 315 1720
rect 407 1420 477 1720
rect 675 1420 745 1720
rect 837 1420 907 1720
rect 979 1420 1049 1720
<< nmoslvt >>
rect 143 746 173 1146
rect 245 746 315 1146
rect 407 746 437 1146
rect 715 746 745 1146
rect 837 746 907 1146
rect 979 746 1009 1146
<< ndiff >>
rect 45 1133 143 1146
rect 45 1099 57 1133
rect 91 1099 143 1133
rect 45 1065 143 1099
rect 45 1031 57 1065
rect 91 1031 143 1065
rect 45 997 143 1031
rect 45 963 57 997
rect 91 963 143 997
rect 45 929 143 963
rect 45 895 57 929
rect 91 895 143 929
rect 45 861 143 895
rect 45 827 57 861
rect 91 827 143 861
rect 45 793 143 827
rect 45 759 57 793
rect 91 759 143 793
rect 45 746 143 759
rect 173 1133 245 1146
rect 173 1099 192 1133
rect 226 1099 245 1133
rect 173 1065 245 1099
rect 173 1031 192 1065
rect 226 1031 245 1065
rect 173 997 245 1031
rect 173 963 192 997
rect 226 963 245 997
rect 173 929 245 963
rect 173 895 192 929
rect 226 895 245 929
rect 173 861 245 895
rect 173 827 192 861
rect 226 827 245 861
rect 173 793 245 827
rect 173 759 192 793
rect 226 759 245 793
rect 173 746 245 759
rect 315 1133 407 1146
rect 315 1099 354 1133
rect 388 1099 407 1133
rect 315 1065 407 1099
rect 315 1031 354 1065
rect 388 1031 407 1065
rect 315 997 407 1031
rect 315 963 354 997
rect 388 963 407 997
rect 315 929 407 963
rect 315 895 354 929
rect 388 895 407 929
rect 315 861 407 895
rect 315 827 354 861
rect 388 827 407 861
rect 315 793 407 827
rect 315 759 354 793
rect 388 759 407 793
rect 315 746 407 759
rect 437 1133 715 1146
rect 437 1099 559 1133
rect 593 1099 715 1133
rect 437 1065 715 1099
rect 437 1031 559 1065
rect 593 1031 715 1065
rect 437 997 715 1031
rect 437 963 559 997
rect 593 963 715 997
rect 437 929 715 963
rect 437 895 559 929
rect 593 895 715 929
rect 437 861 715 895
rect 437 827 559 861
rect 593 827 715 861
rect 437 793 715 827
rect 437 759 559 793
rect 593 759 715 793
rect 437 746 715 759
rect 745 1133 837 1146
rect 745 1099 764 1133
rect 798 1099 837 1133
rect 745 1065 837 1099
rect 745 1031 764 1065
rect 798 1031 837 1065
rect 745 997 837 1031
rect 745 963 764 997
rect 798 963 837 997
rect 745 929 837 963
rect 745 895 764 929
rect 798 895 837 929
rect 745 861 837 895
rect 745 827 764 861
rect 798 827 837 861
rect 745 793 837 827
rect 745 759 764 793
rect 798 759 837 793
rect 745 746 837 759
rect 907 1133 979 1146
rect 907 1099 926 1133
rect 960 1099 979 1133
rect 907 1065 979 1099
rect 907 1031 926 1065
rect 960 1031 979 1065
rect 907 997 979 1031
rect 907 963 926 997
rect 960 963 979 997
rect 907 929 979 963
rect 907 895 926 929
rect 960 895 979 929
rect 907 861 979 895
rect 907 827 926 861
rect 960 827 979 861
rect 907 793 979 827
rect 907 759 926 793
rect 960 759 979 793
rect 907 746 979 759
rect 1009 1133 1107 1146
rect 1009 1099 1061 1133
rect 1095 1099 1107 1133
rect 1009 1065 1107 1099
rect 1009 1031 1061 1065
rect 1095 1031 1107 1065
rect 1009 997 1107 1031
rect 1009 963 1061 997
rect 1095 963 1107 997
rect 1009 929 1107 963
rect 1009 895 1061 929
rect 1095 895 1107 929
rect 1009 861 1107 895
rect 1009 827 1061 861
rect 1095 827 1107 861
rect 1009 793 1107 827
rect 1009 759 1061 793
rect 1095 759 1107 793
rect 1009 746 1107 759
rect 31 587 143 630
rect 31 553 50 587
rect 84 553 143 587
rect 31 510 143 553
rect 173 587 245 630
rect 173 553 192 587
rect 226 553 245 587
rect 173 510 245 553
rect 315 587 407 630
rect 315 553 354 587
rect 388 553 407 587
rect 315 510 407 553
rect 437 587 509 630
rect 437 553 456 587
rect 490 553 509 587
rect 437 510 509 553
rect 539 587 613 630
rect 539 553 559 587
rect 593 553 613 587
rect 539 510 613 553
rect 643 587 715 630
rect 643 553 662 587
rect 696 553 715 587
rect 643 510 715 553
rect 745 587 837 630
rect 745 553 764 587
rect 798 553 837 587
rect 745 510 837 553
rect 907 587 979 630
rect 907 553 926 587
rect 960 553 979 587
rect 907 510 979 553
rect 1009 587 1121 630
rect 1009 553 1068 587
rect 1102 553 1121 587
rect 1009 510 1121 553
rect 444 169 516 194
rect 444 135 463 169
rect 497 135 516 169
rect 444 110 516 135
rect 546 169 618 194
rect 546 135 565 169
rect 599 135 618 169
rect 546 110 618 135
<< pdiff >>
rect 327 2565 399 2580
rect 327 2531 346 2565
rect 380 2531 399 2565
rect 327 2497 399 2531
rect 327 2463 346 2497
rect 380 2463 399 2497
rect 327 2429 399 2463
rect 327 2395 346 2429
rect 380 2395 399 2429
rect 327 2380 399 2395
rect 469 2565 541 2580
rect 469 2531 488 2565
rect 522 2531 541 2565
rect 469 2497 541 2531
rect 469 2463 488 2497
rect 522 2463 541 2497
rect 469 2429 541 2463
rect 469 2395 488 2429
rect 522 2395 541 2429
rect 469 2380 541 2395
rect 611 2565 683 2580
rect 611 2531 630 2565
rect 664 2531 683 2565
rect 611 2497 683 2531
rect 611 2463 630 2497
rect 664 2463 683 2497
rect 611 2429 683 2463
rect 611 2395 630 2429
rect 664 2395 683 2429
rect 611 2380 683 2395
rect 753 2565 825 2580
rect 753 2531 772 2565
rect 806 2531 825 2565
rect 753 2497 825 2531
rect 753 2463 772 2497
rect 806 2463 825 2497
rect 753 2429 825 2463
rect 753 2395 772 2429
rect 806 2395 825 2429
rect 753 2380 825 2395
rect 234 2155 306 2190
rect 234 2121 253 2155
rect 287 2121 306 2155
rect 234 2087 306 2121
rect 234 2053 253 2087
rect 287 2053 306 2087
rect 234 2019 306 2053
rect 234 1985 253 2019
rect 287 1985 306 2019
rect 234 1950 306 1985
rect 336 2155 408 2190
rect 336 2121 355 2155
rect 389 2121 408 2155
rect 336 2087 408 2121
rect 336 2053 355 2087
rect 389 2053 408 2087
rect 336 2019 408 2053
rect 336 1985 355 2019
rect 389 1985 408 2019
rect 336 1950 408 1985
rect 438 2155 510 2190
rect 438 2121 457 2155
rect 491 2121 510 2155
rect 438 2087 510 2121
rect 438 2053 457 2087
rect 491 2053 510 2087
rect 438 2019 510 2053
rect 438 1985 457 2019
rect 491 1985 510 2019
rect 438 1950 510 1985
rect 540 2155 612 2190
rect 540 2121 559 2155
rect 593 2121 612 2155
rect 540 2087 612 2121
rect 540 2053 559 2087
rect 593 2053 612 2087
rect 540 2019 612 2053
rect 540 1985 559 2019
rect 593 1985 612 2019
rect 540 1950 612 1985
rect 642 2155 714 2190
rect 642 2121 661 2155
rect 695 2121 714 2155
rect 642 2087 714 2121
rect 642 2053 661 2087
rect 695 2053 714 2087
rect 642 2019 714 2053
rect 642 1985 661 2019
rect 695 1985 714 2019
rect 642 1950 714 1985
rect 744 2155 816 2190
rect 744 2121 763 2155
rect 797 2121 816 2155
rect 744 2087 816 2121
rect 744 2053 763 2087
rect 797 2053 816 2087
rect 744 2019 816 2053
rect 744 1985 763 2019
rect 797 1985 816 2019
rect 744 1950 816 1985
rect 846 2155 918 2190
rect 846 2121 865 2155
rect 899 2121 918 2155
rect 846 2087 918 2121
rect 846 2053 865 2087
rect 899 2053 918 2087
rect 846 2019 918 2053
rect 846 1985 865 2019
rect 899 1985 918 2019
rect 846 1950 918 1985
rect 45 1689 103 1720
rect 45 1655 57 1689
rect 91 1655 103 1689
rect 45 1621 103 1655
rect 45 1587 57 1621
rect 91 1587 103 1621
rect 45 1553 103 1587
rect 45 1519 57 1553
rect 91 1519 103 1553
rect 45 1485 103 1519
rect 45 1451 57 1485
rect 91 1451 103 1485
rect 45 1420 103 1451
rect 173 1689 245 1720
rect 173 1655 192 1689
rect 226 1655 245 1689
rect 173 1621 245 1655
rect 173 1587 192 1621
rect 226 1587 245 1621
rect 173 1553 245 1587
rect 173 1519 192 1553
rect 226 1519 245 1553
rect 173 1485 245 1519
rect 173 1451 192 1485
rect 226 1451 245 1485
rect 173 1420 245 1451
rect 315 1689 407 1720
rect 315 1655 354 1689
rect 388 1655 407 1689
rect 315 1621 407 1655
rect 315 1587 354 1621
rect 388 1587 407 1621
rect 315 1553 407 1587
rect 315 1519 354 1553
rect 388 1519 407 1553
rect 315 1485 407 1519
rect 315 1451 354 1485
rect 388 1451 407 1485
rect 315 1420 407 1451
rect 477 1689 549 1720
rect 477 1655 496 1689
rect 530 1655 549 1689
rect 477 1621 549 1655
rect 477 1587 496 1621
rect 530 1587 549 1621
rect 477 1553 549 1587
rect 477 1519 496 1553
rect 530 1519 549 1553
rect 477 1485 549 1519
rect 477 1451 496 1485
rect 530 1451 549 1485
rect 477 1420 549 1451
rect 603 1689 675 1720
rect 603 1655 622 1689
rect 656 1655 675 1689
rect 603 1621 675 1655
rect 603 1587 622 1621
rect 656 1587 675 1621
rect 603 1553 675 1587
rect 603 1519 622 1553
rect 656 1519 675 1553
rect 603 1485 675 1519
rect 603 1451 622 1485
rect 656 1451 675 1485
rect 603 1420 675 1451
rect 745 1689 837 1720
rect 745 1655 764 1689
rect 798 1655 837 1689
rect 745 1621 837 1655
rect 745 1587 764 1621
rect 798 1587 837 1621
rect 745 1553 837 1587
rect 745 1519 764 1553
rect 798 1519 837 1553
rect 745 1485 837 1519
rect 745 1451 764 1485
rect 798 1451 837 1485
rect 745 1420 837 1451
rect 907 1689 979 1720
rect 907 1655 926 1689
rect 960 1655 979 1689
rect 907 1621 979 1655
rect 907 1587 926 1621
rect 960 1587 979 1621
rect 907 1553 979 1587
rect 907 1519 926 1553
rect 960 1519 979 1553
rect 907 1485 979 1519
rect 907 1451 926 1485
rect 960 1451 979 1485
rect 907 1420 979 1451
rect 1049 1689 1107 1720
rect 1049 1655 1061 1689
rect 1095 1655 1107 1689
rect 1049 1621 1107 1655
rect 1049 1587 1061 1621
rect 1095 1587 1107 1621
rect 1049 1553 1107 1587
rect 1049 1519 1061 1553
rect 1095 1519 1107 1553
rect 1049 1485 1107 1519
rect 1049 1451 1061 1485
rect 1095 1451 1107 1485
rect 1049 1420 1107 1451
<< ndiffc >>
rect 57 1099 91 1133
rect 57 1031 91 1065
rect 57 963 91 997
rect 57 895 91 929
rect 57 827 91 861
rect 57 759 91 793
rect 192 1099 226 1133
rect 192 1031 226 1065
rect 192 963 226 997
rect 192 895 226 929
rect 192 827 226 861
rect 192 759 226 793
rect 354 1099 388 1133
rect 354 1031 388 1065
rect 354 963 388 997
rect 354 895 388 929
rect 354 827 388 861
rect 354 759 388 793
rect 559 1099 593 1133
rect 559 1031 593 1065
rect 559 963 593 997
rect 559 895 593 929
rect 559 827 593 861
rect 559 759 593 793
rect 764 1099 798 1133
rect 764 1031 798 1065
rect 764 963 798 997
rect 764 895 798 929
rect 764 827 798 861
rect 764 759 798 793
rect 926 1099 960 1133
rect 926 1031 960 1065
rect 926 963 960 997
rect 926 895 960 929
rect 926 827 960 861
rect 926 759 960 793
rect 1061 1099 1095 1133
rect 1061 1031 1095 1065
rect 1061 963 1095 997
rect 1061 895 1095 929
rect 1061 827 1095 861
rect 1061 759 1095 793
rect 50 553 84 587
rect 192 553 226 587
rect 354 553 388 587
rect 456 553 490 587
rect 559 553 593 587
rect 662 553 696 587
rect 764 553 798 587
rect 926 553 960 587
rect 1068 553 1102 587
rect 463 135 497 169
rect 565 135 599 169
<< pdiffc >>
rect 346 2531 380 2565
rect 346 2463 380 2497
rect 346 2395 380 2429
rect 488 2531 522 2565
rect 488 2463 522 2497
rect 488 2395 522 2429
rect 630 2531 664 2565
rect 630 2463 664 2497
rect 630 2395 664 2429
rect 772 2531 806 2565
rect 772 2463 806 2497
rect 772 2395 806 2429
rect 253 2121 287 2155
rect 253 2053 287 2087
rect 253 1985 287 2019
rect 355 2121 389 2155
rect 355 2053 389 2087
rect 355 1985 389 2019
rect 457 2121 491 2155
rect 457 2053 491 2087
rect 457 1985 491 2019
rect 559 2121 593 2155
rect 559 2053 593 2087
rect 559 1985 593 2019
rect 661 2121 695 2155
rect 661 2053 695 2087
rect 661 1985 695 2019
rect 763 2121 797 2155
rect 763 2053 797 2087
rect 763 1985 797 2019
rect 865 2121 899 2155
rect 865 2053 899 2087
rect 865 1985 899 2019
rect 57 1655 91 1689
rect 57 1587 91 1621
rect 57 1519 91 1553
rect 57 1451 91 1485
rect 192 1655 226 1689
rect 192 1587 226 1621
rect 192 1519 226 1553
rect 192 1451 226 1485
rect 354 1655 388 1689
rect 354 1587 388 1621
rect 354 1519 388 1553
rect 354 1451 388 1485
rect 496 1655 530 1689
rect 496 1587 530 1621
rect 496 1519 530 1553
rect 496 1451 530 1485
rect 622 1655 656 1689
rect 622 1587 656 1621
rect 622 1519 656 1553
rect 622 1451 656 1485
rect 764 1655 798 1689
rect 764 1587 798 1621
rect 764 1519 798 1553
rect 764 1451 798 1485
rect 926 1655 960 1689
rect 926 1587 960 1621
rect 926 1519 960 1553
rect 926 1451 960 1485
rect 1061 1655 1095 1689
rect 1061 1587 1095 1621
rect 1061 1519 1095 1553
rect 1061 1451 1095 1485
<< psubdiff >>
rect 60 345 1092 362
rect 60 311 117 345
rect 151 311 185 345
rect 219 311 253 345
rect 287 311 321 345
rect 355 311 389 345
rect 423 311 457 345
rect 491 311 525 345
rect 559 311 593 345
rect 627 311 661 345
rect 695 311 729 345
rect 763 311 797 345
rect 831 311 865 345
rect 899 311 933 345
rect 967 311 1001 345
rect 1035 311 1092 345
rect 60 294 1092 311
<< nsubdiff >>
rect 60 2295 1092 2312
rect 60 2261 117 2295
rect 151 2261 185 2295
rect 219 2261 253 2295
rect 287 2261 321 2295
rect 355 2261 389 2295
rect 423 2261 457 2295
rect 491 2261 525 2295
rect 559 2261 593 2295
rect 627 2261 661 2295
rect 695 2261 729 2295
rect 763 2261 797 2295
rect 831 2261 865 2295
rect 899 2261 933 2295
rect 967 2261 1001 2295
rect 1035 2261 1092 2295
rect 60 2244 1092 2261
<< psubdiffcont >>
rect 117 311 151 345
rect 185 311 219 345
rect 253 311 287 345
rect 321 311 355 345
rect 389 311 423 345
rect 457 311 491 345
rect 525 311 559 345
rect 593 311 627 345
rect 661 311 695 345
rect 729 311 763 345
rect 797 311 831 345
rect 865 311 899 345
rect 933 311 967 345
rect 1001 311 1035 345
<< nsubdiffcont >>
rect 117 2261 151 2295
rect 185 2261 219 2295
rect 253 2261 287 2295
rect 321 2261 355 2295
rect 389 2261 423 2295
rect 457 2261 491 2295
rect 525 2261 559 2295
rect 593 2261 627 2295
rect 661 2261 695 2295
rect 729 2261 763 2295
rect 797 2261 831 2295
rect 865 2261 899 2295
rect 933 2261 967 2295
rect 1001 2261 1035 2295
<< poly >>
rect 549 2700 603 2705
rect 399 2687 753 2700
rect 399 2653 559 2687
rect 593 2653 753 2687
rect 399 2640 753 2653
rect 399 2580 469 2640
rect 541 2580 611 2640
rect 683 2580 753 2640
rect 399 2354 469 2380
rect 541 2354 611 2380
rect 683 2354 753 2380
rect 306 2190 336 2216
rect 408 2190 438 2216
rect 510 2190 540 2216
rect 612 2190 642 2216
rect 714 2190 744 2216
rect 816 2190 846 2216
rect 306 1845 336 1950
rect 408 1913 438 1950
rect 510 1913 540 1950
rect 612 1913 642 1950
rect 714 1913 744 1950
rect 408 1903 744 1913
rect 408 1869 559 1903
rect 593 1869 744 1903
rect 408 1859 744 1869
rect 816 1845 846 1950
rect 103 1835 173 1845
rect 103 1801 121 1835
rect 155 1801 173 1835
rect 103 1720 173 1801
rect 286 1835 356 1845
rect 286 1801 304 1835
rect 338 1801 356 1835
rect 286 1791 356 1801
rect 796 1835 866 1845
rect 796 1801 814 1835
rect 848 1801 866 1835
rect 796 1791 866 1801
rect 979 1835 1049 1845
rect 979 1801 997 1835
rect 1031 1801 1049 1835
rect 245 1720 315 1746
rect 407 1720 477 1746
rect 675 1720 745 1746
rect 837 1720 907 1746
rect 979 1720 1049 1801
rect 103 1394 173 1420
rect 245 1390 315 1420
rect 407 1390 477 1420
rect 245 1360 477 1390
rect 675 1390 745 1420
rect 837 1390 907 1420
rect 979 1394 1049 1420
rect 675 1360 907 1390
rect 245 1229 315 1360
rect 245 1195 263 1229
rect 297 1195 315 1229
rect 143 1146 173 1172
rect 245 1146 315 1195
rect 837 1319 907 1360
rect 837 1285 855 1319
rect 889 1285 907 1319
rect 407 1146 437 1172
rect 715 1146 745 1172
rect 837 1146 907 1285
rect 979 1146 1009 1172
rect 143 717 173 746
rect 123 707 193 717
rect 123 673 141 707
rect 175 673 193 707
rect 123 663 193 673
rect 143 630 173 663
rect 245 630 315 746
rect 407 630 437 746
rect 509 630 539 656
rect 613 630 643 656
rect 715 630 745 746
rect 837 630 907 746
rect 979 717 1009 746
rect 959 707 1029 717
rect 959 673 977 707
rect 1011 673 1029 707
rect 959 663 1029 673
rect 979 630 1009 663
rect 143 484 173 510
rect 245 484 315 510
rect 407 470 437 510
rect 509 470 539 510
rect 613 470 643 510
rect 715 470 745 510
rect 837 484 907 510
rect 979 484 1009 510
rect 407 460 745 470
rect 407 426 473 460
rect 507 426 745 460
rect 407 416 745 426
rect 516 194 546 220
rect 516 77 546 110
rect 496 67 566 77
rect 496 33 514 67
rect 548 33 566 67
rect 496 23 566 33
<< polycont >>
rect 559 2653 593 2687
rect 559 1869 593 1903
rect 121 1801 155 1835
rect 304 1801 338 1835
rect 814 1801 848 1835
rect 997 1801 1031 1835
rect 263 1195 297 1229
rect 855 1285 889 1319
rect 141 673 175 707
rect 977 673 1011 707
rect 473 426 507 460
rect 514 33 548 67
<< locali >>
rect 559 2687 593 2703
rect 559 2637 593 2653
rect 346 2565 380 2581
rect 346 2497 380 2531
rect 346 2441 380 2463
rect 346 2379 380 2395
rect 488 2565 522 2581
rect 488 2497 522 2519
rect 488 2429 522 2463
rect 488 2379 522 2395
rect 630 2565 664 2581
rect 630 2497 664 2531
rect 630 2441 664 2463
rect 630 2379 664 2395
rect 772 2565 806 2581
rect 772 2497 806 2519
rect 772 2429 806 2463
rect 772 2379 806 2395
rect 101 2261 117 2295
rect 219 2261 253 2295
rect 253 2155 287 2171
rect 253 2087 287 2121
rect 253 2019 287 2053
rect 253 1903 287 1985
rect 355 2155 389 2295
rect 491 2261 525 2295
rect 627 2261 661 2295
rect 355 2087 389 2121
rect 355 2019 389 2053
rect 355 1969 389 1985
rect 457 2155 491 2171
rect 457 2087 491 2121
rect 457 2019 491 2053
rect 457 1969 491 1985
rect 559 2155 593 2261
rect 559 2087 593 2121
rect 559 2019 593 2053
rect 559 1969 593 1985
rect 661 2155 695 2171
rect 661 2087 695 2121
rect 661 2019 695 2053
rect 661 1969 695 1985
rect 763 2155 797 2295
rect 899 2261 933 2295
rect 1035 2261 1051 2295
rect 763 2087 797 2121
rect 763 2019 797 2053
rect 763 1969 797 1985
rect 865 2155 899 2171
rect 865 2087 899 2121
rect 865 2019 899 2053
rect 865 1903 899 1985
rect 253 1869 559 1903
rect 593 1869 943 1903
rect 105 1801 121 1835
rect 155 1801 175 1835
rect 209 1801 304 1835
rect 338 1801 814 1835
rect 848 1801 997 1835
rect 1031 1801 1047 1835
rect 57 1689 91 1705
rect 57 1621 91 1655
rect 57 1485 91 1519
rect 57 1133 91 1451
rect 57 1065 91 1099
rect 57 997 91 1031
rect 57 929 91 963
rect 57 861 91 895
rect 57 793 91 827
rect 57 743 91 759
rect 192 1689 226 1705
rect 192 1621 226 1655
rect 192 1553 226 1587
rect 192 1485 226 1519
rect 192 1319 226 1451
rect 354 1689 388 1705
rect 354 1621 388 1653
rect 354 1553 388 1587
rect 354 1485 388 1519
rect 354 1435 388 1451
rect 496 1689 530 1705
rect 496 1621 530 1655
rect 496 1553 530 1587
rect 496 1487 530 1519
rect 496 1435 530 1451
rect 622 1689 656 1705
rect 622 1621 656 1655
rect 622 1553 656 1587
rect 622 1487 656 1519
rect 622 1435 656 1451
rect 764 1689 798 1705
rect 764 1621 798 1653
rect 764 1553 798 1587
rect 764 1485 798 1519
rect 764 1435 798 1451
rect 926 1689 960 1705
rect 926 1621 960 1655
rect 926 1553 960 1587
rect 926 1485 960 1519
rect 192 1133 226 1285
rect 855 1319 889 1335
rect 855 1269 889 1285
rect 263 1229 297 1245
rect 926 1229 960 1451
rect 263 1179 297 1195
rect 354 1183 798 1217
rect 192 1065 226 1099
rect 192 997 226 1031
rect 192 929 226 963
rect 192 861 226 895
rect 192 793 226 827
rect 192 743 226 759
rect 354 1133 388 1183
rect 354 1065 388 1099
rect 354 997 388 1031
rect 354 929 388 963
rect 354 861 388 895
rect 354 793 388 827
rect 354 743 388 759
rect 559 1133 593 1149
rect 559 1065 593 1099
rect 559 997 593 1031
rect 559 861 593 895
rect 559 793 593 827
rect 559 743 593 759
rect 764 1133 798 1183
rect 764 1065 798 1099
rect 764 997 798 1031
rect 764 929 798 963
rect 764 861 798 895
rect 764 793 798 827
rect 764 743 798 759
rect 926 1133 960 1195
rect 926 1065 960 1099
rect 926 997 960 1031
rect 926 929 960 963
rect 926 861 960 895
rect 926 793 960 827
rect 926 743 960 759
rect 1061 1689 1095 1705
rect 1061 1621 1095 1655
rect 1061 1485 1095 1519
rect 1061 1133 1095 1451
rect 1061 1065 1095 1099
rect 1061 997 1095 1031
rect 1061 929 1095 963
rect 1061 861 1095 895
rect 1061 793 1095 827
rect 1061 743 1095 759
rect 105 673 141 707
rect 175 673 943 707
rect 1011 673 1047 707
rect 50 587 84 603
rect 50 417 84 553
rect 192 587 226 603
rect 192 537 226 553
rect 354 587 388 603
rect 50 383 151 417
rect 117 345 151 383
rect 354 345 388 553
rect 456 587 490 673
rect 456 537 490 553
rect 559 587 593 603
rect 457 426 473 460
rect 507 426 523 460
rect 559 345 593 553
rect 662 587 696 673
rect 662 537 696 553
rect 764 587 798 603
rect 764 345 798 553
rect 926 587 960 603
rect 926 537 960 553
rect 1068 587 1102 603
rect 1068 417 1102 553
rect 1001 383 1102 417
rect 1001 345 1035 383
rect 101 311 117 345
rect 219 311 253 345
rect 355 311 389 345
rect 491 311 525 345
rect 627 311 661 345
rect 763 311 797 345
rect 899 311 933 345
rect 1035 311 1051 345
rect 463 169 497 185
rect 463 119 497 135
rect 565 169 599 311
rect 565 119 599 135
rect 498 33 514 67
rect 548 33 943 67
<< viali >>
rect 559 2653 593 2687
rect 346 2429 380 2441
rect 346 2407 380 2429
rect 488 2531 522 2553
rect 488 2519 522 2531
rect 630 2429 664 2441
rect 630 2407 664 2429
rect 772 2531 806 2553
rect 772 2519 806 2531
rect 151 2261 185 2295
rect 287 2261 321 2295
rect 423 2261 457 2295
rect 559 2261 593 2295
rect 695 2261 729 2295
rect 457 2053 491 2087
rect 661 2053 695 2087
rect 831 2261 865 2295
rect 967 2261 1001 2295
rect 943 1869 977 1903
rect 175 1801 209 1835
rect 57 1553 91 1587
rect 354 1655 388 1687
rect 354 1653 388 1655
rect 496 1485 530 1487
rect 496 1453 530 1485
rect 622 1485 656 1487
rect 622 1453 656 1485
rect 764 1655 798 1687
rect 764 1653 798 1655
rect 192 1285 226 1319
rect 855 1285 889 1319
rect 263 1195 297 1229
rect 559 929 593 963
rect 926 1195 960 1229
rect 1061 1553 1095 1587
rect 943 673 977 707
rect 192 553 226 587
rect 473 426 507 460
rect 926 553 960 587
rect 151 311 185 345
rect 287 311 321 345
rect 423 311 457 345
rect 559 311 593 345
rect 695 311 729 345
rect 831 311 865 345
rect 967 311 1001 345
rect 463 135 497 169
rect 943 33 977 67
<< metal1 >>
rect 0 2687 1152 2700
rect 0 2653 559 2687
rect 593 2653 1152 2687
rect 0 2640 1152 2653
rect 736 2562 800 2568
rect 736 2559 742 2562
rect 473 2553 742 2559
rect 794 2559 800 2562
rect 794 2553 821 2559
rect 473 2519 488 2553
rect 522 2519 742 2553
rect 806 2519 821 2553
rect 473 2513 742 2519
rect 736 2510 742 2513
rect 794 2513 821 2519
rect 794 2510 800 2513
rect 736 2504 800 2510
rect 352 2450 416 2456
rect 352 2447 358 2450
rect 331 2441 358 2447
rect 410 2447 416 2450
rect 410 2441 679 2447
rect 331 2407 346 2441
rect 410 2407 630 2441
rect 664 2407 679 2441
rect 331 2401 358 2407
rect 352 2398 358 2401
rect 410 2401 679 2407
rect 410 2398 416 2401
rect 352 2392 416 2398
rect 0 2295 1152 2326
rect 0 2261 151 2295
rect 185 2261 287 2295
rect 321 2261 423 2295
rect 457 2261 559 2295
rect 593 2261 695 2295
rect 729 2261 831 2295
rect 865 2261 967 2295
rect 1001 2261 1152 2295
rect 0 2230 1152 2261
rect 445 2087 503 2093
rect 445 2053 457 2087
rect 491 2053 503 2087
rect 445 2047 503 2053
rect 649 2087 707 2093
rect 649 2053 661 2087
rect 695 2053 707 2087
rect 649 2047 707 2053
rect 160 1844 224 1850
rect 160 1792 166 1844
rect 218 1792 224 1844
rect 160 1786 224 1792
rect 451 1702 497 2047
rect 448 1696 512 1702
rect 448 1693 454 1696
rect 342 1687 454 1693
rect 342 1653 354 1687
rect 388 1653 454 1687
rect 342 1647 454 1653
rect 448 1644 454 1647
rect 506 1693 512 1696
rect 655 1693 701 2047
rect 928 1912 992 1918
rect 928 1860 934 1912
rect 986 1860 992 1912
rect 928 1854 992 1860
rect 506 1687 810 1693
rect 506 1653 764 1687
rect 798 1653 810 1687
rect 506 1647 810 1653
rect 506 1644 512 1647
rect 448 1638 512 1644
rect 352 1596 416 1602
rect 352 1593 358 1596
rect 42 1587 358 1593
rect 42 1553 57 1587
rect 91 1553 358 1587
rect 42 1547 358 1553
rect 352 1544 358 1547
rect 410 1544 416 1596
rect 352 1538 416 1544
rect 736 1596 800 1602
rect 736 1544 742 1596
rect 794 1593 800 1596
rect 794 1587 1110 1593
rect 794 1553 1061 1587
rect 1095 1553 1110 1587
rect 794 1547 1110 1553
rect 794 1544 800 1547
rect 736 1538 800 1544
rect 64 1496 128 1502
rect 64 1444 70 1496
rect 122 1493 128 1496
rect 1024 1496 1088 1502
rect 1024 1493 1030 1496
rect 122 1487 545 1493
rect 122 1453 496 1487
rect 530 1453 545 1487
rect 122 1447 545 1453
rect 607 1487 1030 1493
rect 607 1453 622 1487
rect 656 1453 1030 1487
rect 607 1447 1030 1453
rect 122 1444 128 1447
rect 64 1438 128 1444
rect 1024 1444 1030 1447
rect 1082 1444 1088 1496
rect 1024 1438 1088 1444
rect 180 1319 901 1325
rect 180 1285 192 1319
rect 226 1285 855 1319
rect 889 1285 901 1319
rect 180 1279 901 1285
rect 251 1229 972 1235
rect 251 1195 263 1229
rect 297 1195 926 1229
rect 960 1195 972 1229
rect 251 1189 972 1195
rect 544 972 608 978
rect 544 920 550 972
rect 602 920 608 972
rect 544 914 608 920
rect 928 716 992 722
rect 928 664 934 716
rect 986 664 992 716
rect 928 658 992 664
rect 64 596 128 602
rect 64 544 70 596
rect 122 593 128 596
rect 1024 596 1088 602
rect 1024 593 1030 596
rect 122 587 241 593
rect 122 553 192 587
rect 226 553 241 587
rect 122 547 241 553
rect 911 587 1030 593
rect 911 553 926 587
rect 960 553 1030 587
rect 911 547 1030 553
rect 122 544 128 547
rect 64 538 128 544
rect 1024 544 1030 547
rect 1082 544 1088 596
rect 1024 538 1088 544
rect 160 469 224 475
rect 160 466 166 469
rect 0 420 166 466
rect 160 417 166 420
rect 218 466 224 469
rect 218 460 1152 466
rect 218 426 473 460
rect 507 426 1152 460
rect 218 420 1152 426
rect 218 417 224 420
rect 160 411 224 417
rect 0 354 1152 376
rect 0 345 550 354
rect 602 345 1152 354
rect 0 311 151 345
rect 185 311 287 345
rect 321 311 423 345
rect 457 311 550 345
rect 602 311 695 345
rect 729 311 831 345
rect 865 311 967 345
rect 1001 311 1152 345
rect 0 302 550 311
rect 602 302 1152 311
rect 0 280 1152 302
rect 448 178 512 184
rect 448 126 454 178
rect 506 126 512 178
rect 448 120 512 126
rect 928 76 992 82
rect 928 24 934 76
rect 986 24 992 76
rect 928 18 992 24
<< via1 >>
rect 742 2553 794 2562
rect 742 2519 772 2553
rect 772 2519 794 2553
rect 742 2510 794 2519
rect 358 2441 410 2450
rect 358 2407 380 2441
rect 380 2407 410 2441
rect 358 2398 410 2407
rect 166 1835 218 1844
rect 166 1801 175 1835
rect 175 1801 209 1835
rect 209 1801 218 1835
rect 166 1792 218 1801
rect 454 1644 506 1696
rect 934 1903 986 1912
rect 934 1869 943 1903
rect 943 1869 977 1903
rect 977 1869 986 1903
rect 934 1860 986 1869
rect 358 1544 410 1596
rect 742 1544 794 1596
rect 70 1444 122 1496
rect 1030 1444 1082 1496
rect 550 963 602 972
rect 550 929 559 963
rect 559 929 593 963
rect 593 929 602 963
rect 550 920 602 929
rect 934 707 986 716
rect 934 673 943 707
rect 943 673 977 707
rect 977 673 986 707
rect 934 664 986 673
rect 70 544 122 596
rect 1030 544 1082 596
rect 166 417 218 469
rect 550 345 602 354
rect 550 311 559 345
rect 559 311 593 345
rect 593 311 602 345
rect 550 302 602 311
rect 454 169 506 178
rect 454 135 463 169
rect 463 135 497 169
rect 497 135 506 169
rect 454 126 506 135
rect 934 67 986 76
rect 934 33 943 67
rect 943 33 977 67
rect 977 33 986 67
rect 934 24 986 33
<< metal2 >>
rect 354 2456 414 2760
rect 738 2568 798 2760
rect 736 2562 800 2568
rect 736 2510 742 2562
rect 794 2510 800 2562
rect 736 2504 800 2510
rect 352 2450 416 2456
rect 352 2398 358 2450
rect 410 2398 416 2450
rect 352 2392 416 2398
rect 160 1844 224 1850
rect 160 1792 166 1844
rect 218 1792 224 1844
rect 160 1786 224 1792
rect 64 1496 128 1502
rect 64 1444 70 1496
rect 122 1444 128 1496
rect 64 1438 128 1444
rect 66 602 126 1438
rect 64 596 128 602
rect 64 544 70 596
rect 122 544 128 596
rect 64 538 128 544
rect 66 0 126 538
rect 162 475 222 1786
rect 354 1602 414 2392
rect 448 1696 512 1702
rect 448 1644 454 1696
rect 506 1644 512 1696
rect 448 1638 512 1644
rect 352 1596 416 1602
rect 352 1544 358 1596
rect 410 1544 416 1596
rect 352 1538 416 1544
rect 160 469 224 475
rect 160 417 166 469
rect 218 417 224 469
rect 160 411 224 417
rect 450 184 510 1638
rect 738 1602 798 2504
rect 928 1912 992 1918
rect 928 1860 934 1912
rect 986 1860 992 1912
rect 928 1854 992 1860
rect 736 1596 800 1602
rect 736 1544 742 1596
rect 794 1544 800 1596
rect 736 1538 800 1544
rect 544 972 608 978
rect 544 920 550 972
rect 602 920 608 972
rect 544 914 608 920
rect 546 360 606 914
rect 930 722 990 1854
rect 1024 1496 1088 1502
rect 1024 1444 1030 1496
rect 1082 1444 1088 1496
rect 1024 1438 1088 1444
rect 928 716 992 722
rect 928 664 934 716
rect 986 664 992 716
rect 928 658 992 664
rect 544 354 608 360
rect 544 302 550 354
rect 602 302 608 354
rect 544 296 608 302
rect 448 178 512 184
rect 448 126 454 178
rect 506 126 512 178
rect 448 120 512 126
rect 930 82 990 658
rect 1026 602 1086 1438
rect 1024 596 1088 602
rect 1024 544 1030 596
rect 1082 544 1088 596
rect 1024 538 1088 544
rect 928 76 992 82
rect 928 24 934 76
rect 986 24 992 76
rect 928 18 992 24
rect 1026 0 1086 538
<< comment >>
rect 0 0 1152 2760
<< labels >>
rlabel metal2 354 2700 414 2760 0 DL
port 1 nsew
rlabel metal2 738 2700 798 2760 0 DLB
port 2 nsew
rlabel metal1 0 420 60 466 0 SAE
port 3 nsew
rlabel metal1 0 2640 60 2700 0 PCHB
port 4 nsew
rlabel metal2 66 0 126 60 0 Q
port 5 nsew
rlabel metal2 1026 0 1086 60 0 QB
port 6 nsew
rlabel metal1 0 2230 60 2326 0 VDD
port 7 nsew
rlabel metal1 0 280 60 376 0 VSS
port 8 nsew
<< properties >>
string FIXED_BBOX 0 0 1152 2760
<< end >>
