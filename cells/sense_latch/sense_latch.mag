magic
tech sky130A
magscale 1 2
timestamp 1797385776
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 1280 1152 2080
<< nmos >>
rect 112 890 142 990
rect 360 740 390 1140
rect 440 740 540 1140
rect 612 740 712 1140
rect 762 740 792 1140
rect 1010 890 1040 990
rect 510 270 540 570
rect 612 270 642 570
<< pmos >>
rect 360 1690 390 1810
rect 762 1690 792 1810
rect 112 1390 142 1590
rect 360 1390 390 1590
rect 762 1390 792 1590
rect 1010 1390 1040 1590
<< ndiff >>
rect 288 1127 360 1140
rect 288 1093 307 1127
rect 341 1093 360 1127
rect 288 1059 360 1093
rect 288 1025 307 1059
rect 341 1025 360 1059
rect 288 991 360 1025
rect 40 957 112 990
rect 40 923 59 957
rect 93 923 112 957
rect 40 890 112 923
rect 142 957 214 990
rect 142 923 161 957
rect 195 923 214 957
rect 142 890 214 923
rect 288 957 307 991
rect 341 957 360 991
rect 288 923 360 957
rect 288 889 307 923
rect 341 889 360 923
rect 288 855 360 889
rect 288 821 307 855
rect 341 821 360 855
rect 288 787 360 821
rect 288 753 307 787
rect 341 753 360 787
rect 288 740 360 753
rect 390 740 440 1140
rect 540 1127 612 1140
rect 540 1093 559 1127
rect 593 1093 612 1127
rect 540 1059 612 1093
rect 540 1025 559 1059
rect 593 1025 612 1059
rect 540 991 612 1025
rect 540 957 559 991
rect 593 957 612 991
rect 540 923 612 957
rect 540 889 559 923
rect 593 889 612 923
rect 540 855 612 889
rect 540 821 559 855
rect 593 821 612 855
rect 540 787 612 821
rect 540 753 559 787
rect 593 753 612 787
rect 540 740 612 753
rect 712 740 762 1140
rect 792 1127 864 1140
rect 792 1093 811 1127
rect 845 1093 864 1127
rect 792 1059 864 1093
rect 792 1025 811 1059
rect 845 1025 864 1059
rect 792 991 864 1025
rect 792 957 811 991
rect 845 957 864 991
rect 792 923 864 957
rect 792 889 811 923
rect 845 889 864 923
rect 938 957 1010 990
rect 938 923 957 957
rect 991 923 1010 957
rect 938 890 1010 923
rect 1040 957 1112 990
rect 1040 923 1059 957
rect 1093 923 1112 957
rect 1040 890 1112 923
rect 792 855 864 889
rect 792 821 811 855
rect 845 821 864 855
rect 792 787 864 821
rect 792 753 811 787
rect 845 753 864 787
rect 792 740 864 753
rect 438 539 510 570
rect 438 505 457 539
rect 491 505 510 539
rect 438 471 510 505
rect 438 437 457 471
rect 491 437 510 471
rect 438 403 510 437
rect 438 369 457 403
rect 491 369 510 403
rect 438 335 510 369
rect 438 301 457 335
rect 491 301 510 335
rect 438 270 510 301
rect 540 539 612 570
rect 540 505 559 539
rect 593 505 612 539
rect 540 471 612 505
rect 540 437 559 471
rect 593 437 612 471
rect 540 403 612 437
rect 540 369 559 403
rect 593 369 612 403
rect 540 335 612 369
rect 540 301 559 335
rect 593 301 612 335
rect 540 270 612 301
rect 642 539 714 570
rect 642 505 661 539
rect 695 505 714 539
rect 642 471 714 505
rect 642 437 661 471
rect 695 437 714 471
rect 642 403 714 437
rect 642 369 661 403
rect 695 369 714 403
rect 642 335 714 369
rect 642 301 661 335
rect 695 301 714 335
rect 642 270 714 301
<< pdiff >>
rect 288 1767 360 1810
rect 288 1733 307 1767
rect 341 1733 360 1767
rect 288 1690 360 1733
rect 390 1767 762 1810
rect 390 1733 559 1767
rect 593 1733 762 1767
rect 390 1690 762 1733
rect 792 1767 864 1810
rect 792 1733 811 1767
rect 845 1733 864 1767
rect 792 1690 864 1733
rect 40 1575 112 1590
rect 40 1541 59 1575
rect 93 1541 112 1575
rect 40 1507 112 1541
rect 40 1473 59 1507
rect 93 1473 112 1507
rect 40 1439 112 1473
rect 40 1405 59 1439
rect 93 1405 112 1439
rect 40 1390 112 1405
rect 142 1575 214 1590
rect 142 1541 161 1575
rect 195 1541 214 1575
rect 142 1507 214 1541
rect 142 1473 161 1507
rect 195 1473 214 1507
rect 142 1439 214 1473
rect 142 1405 161 1439
rect 195 1405 214 1439
rect 142 1390 214 1405
rect 288 1575 360 1590
rect 288 1541 307 1575
rect 341 1541 360 1575
rect 288 1507 360 1541
rect 288 1473 307 1507
rect 341 1473 360 1507
rect 288 1439 360 1473
rect 288 1405 307 1439
rect 341 1405 360 1439
rect 288 1390 360 1405
rect 390 1575 762 1590
rect 390 1541 559 1575
rect 593 1541 762 1575
rect 390 1507 762 1541
rect 390 1473 559 1507
rect 593 1473 762 1507
rect 390 1439 762 1473
rect 390 1405 559 1439
rect 593 1405 762 1439
rect 390 1390 762 1405
rect 792 1575 864 1590
rect 792 1541 811 1575
rect 845 1541 864 1575
rect 792 1507 864 1541
rect 792 1473 811 1507
rect 845 1473 864 1507
rect 792 1439 864 1473
rect 792 1405 811 1439
rect 845 1405 864 1439
rect 792 1390 864 1405
rect 938 1575 1010 1590
rect 938 1541 957 1575
rect 991 1541 1010 1575
rect 938 1507 1010 1541
rect 938 1473 957 1507
rect 991 1473 1010 1507
rect 938 1439 1010 1473
rect 938 1405 957 1439
rect 991 1405 1010 1439
rect 938 1390 1010 1405
rect 1040 1575 1112 1590
rect 1040 1541 1059 1575
rect 1093 1541 1112 1575
rect 1040 1507 1112 1541
rect 1040 1473 1059 1507
rect 1093 1473 1112 1507
rect 1040 1439 1112 1473
rect 1040 1405 1059 1439
rect 1093 1405 1112 1439
rect 1040 1390 1112 1405
<< ndiffc >>
rect 307 1093 341 1127
rect 307 1025 341 1059
rect 59 923 93 957
rect 161 923 195 957
rect 307 957 341 991
rect 307 889 341 923
rect 307 821 341 855
rect 307 753 341 787
rect 559 1093 593 1127
rect 559 1025 593 1059
rect 559 957 593 991
rect 559 889 593 923
rect 559 821 593 855
rect 559 753 593 787
rect 811 1093 845 1127
rect 811 1025 845 1059
rect 811 957 845 991
rect 811 889 845 923
rect 957 923 991 957
rect 1059 923 1093 957
rect 811 821 845 855
rect 811 753 845 787
rect 457 505 491 539
rect 457 437 491 471
rect 457 369 491 403
rect 457 301 491 335
rect 559 505 593 539
rect 559 437 593 471
rect 559 369 593 403
rect 559 301 593 335
rect 661 505 695 539
rect 661 437 695 471
rect 661 369 695 403
rect 661 301 695 335
<< pdiffc >>
rect 307 1733 341 1767
rect 559 1733 593 1767
rect 811 1733 845 1767
rect 59 1541 93 1575
rect 59 1473 93 1507
rect 59 1405 93 1439
rect 161 1541 195 1575
rect 161 1473 195 1507
rect 161 1405 195 1439
rect 307 1541 341 1575
rect 307 1473 341 1507
rect 307 1405 341 1439
rect 559 1541 593 1575
rect 559 1473 593 1507
rect 559 1405 593 1439
rect 811 1541 845 1575
rect 811 1473 845 1507
rect 811 1405 845 1439
rect 957 1541 991 1575
rect 957 1473 991 1507
rect 957 1405 991 1439
rect 1059 1541 1093 1575
rect 1059 1473 1093 1507
rect 1059 1405 1093 1439
<< psubdiff >>
rect 60 65 1092 82
rect 60 31 117 65
rect 151 31 185 65
rect 219 31 253 65
rect 287 31 321 65
rect 355 31 389 65
rect 423 31 457 65
rect 491 31 525 65
rect 559 31 593 65
rect 627 31 661 65
rect 695 31 729 65
rect 763 31 797 65
rect 831 31 865 65
rect 899 31 933 65
rect 967 31 1001 65
rect 1035 31 1092 65
rect 60 14 1092 31
<< nsubdiff >>
rect 60 2015 1092 2032
rect 60 1981 117 2015
rect 151 1981 185 2015
rect 219 1981 253 2015
rect 287 1981 321 2015
rect 355 1981 389 2015
rect 423 1981 457 2015
rect 491 1981 525 2015
rect 559 1981 593 2015
rect 627 1981 661 2015
rect 695 1981 729 2015
rect 763 1981 797 2015
rect 831 1981 865 2015
rect 899 1981 933 2015
rect 967 1981 1001 2015
rect 1035 1981 1092 2015
rect 60 1964 1092 1981
<< psubdiffcont >>
rect 117 31 151 65
rect 185 31 219 65
rect 253 31 287 65
rect 321 31 355 65
rect 389 31 423 65
rect 457 31 491 65
rect 525 31 559 65
rect 593 31 627 65
rect 661 31 695 65
rect 729 31 763 65
rect 797 31 831 65
rect 865 31 899 65
rect 933 31 967 65
rect 1001 31 1035 65
<< nsubdiffcont >>
rect 117 1981 151 2015
rect 185 1981 219 2015
rect 253 1981 287 2015
rect 321 1981 355 2015
rect 389 1981 423 2015
rect 457 1981 491 2015
rect 525 1981 559 2015
rect 593 1981 627 2015
rect 661 1981 695 2015
rect 729 1981 763 2015
rect 797 1981 831 2015
rect 865 1981 899 2015
rect 933 1981 967 2015
rect 1001 1981 1035 2015
<< poly >>
rect 360 1891 792 1904
rect 360 1857 443 1891
rect 477 1857 792 1891
rect 360 1844 792 1857
rect 360 1810 390 1844
rect 762 1810 792 1844
rect 360 1664 390 1690
rect 762 1664 792 1690
rect 112 1590 142 1616
rect 360 1590 390 1616
rect 762 1590 792 1616
rect 1010 1590 1040 1616
rect 112 1270 142 1390
rect 360 1270 390 1390
rect 762 1350 792 1390
rect 712 1337 792 1350
rect 712 1303 729 1337
rect 763 1303 792 1337
rect 712 1290 792 1303
rect 112 1257 210 1270
rect 112 1223 159 1257
rect 193 1223 210 1257
rect 112 1210 210 1223
rect 360 1257 440 1270
rect 360 1223 389 1257
rect 423 1223 440 1257
rect 360 1210 440 1223
rect 112 990 142 1210
rect 360 1140 390 1210
rect 440 1140 540 1166
rect 612 1140 712 1166
rect 762 1140 792 1290
rect 1010 1270 1040 1390
rect 942 1257 1040 1270
rect 942 1223 959 1257
rect 993 1223 1040 1257
rect 942 1210 1040 1223
rect 112 864 142 890
rect 1010 990 1040 1210
rect 1010 864 1040 890
rect 360 714 390 740
rect 440 714 540 740
rect 612 714 712 740
rect 762 714 792 740
rect 440 697 494 714
rect 440 663 450 697
rect 484 663 494 697
rect 440 645 494 663
rect 658 697 712 714
rect 658 663 668 697
rect 702 663 712 697
rect 658 645 712 663
rect 510 570 540 596
rect 612 570 642 596
rect 510 244 540 270
rect 612 244 642 270
rect 510 232 642 244
rect 510 198 559 232
rect 593 198 642 232
rect 510 188 642 198
<< polycont >>
rect 443 1857 477 1891
rect 729 1303 763 1337
rect 159 1223 193 1257
rect 389 1223 423 1257
rect 959 1223 993 1257
rect 450 663 484 697
rect 668 663 702 697
rect 559 198 593 232
<< locali >>
rect 101 1981 117 2015
rect 219 1981 253 2015
rect 355 1981 389 2015
rect 491 1981 525 2015
rect 627 1981 661 2015
rect 763 1981 797 2015
rect 899 1981 933 2015
rect 1035 1981 1051 2015
rect 59 1575 93 1591
rect 59 1507 93 1541
rect 59 1439 93 1473
rect 59 1017 93 1405
rect 161 1575 195 1981
rect 443 1891 477 1908
rect 443 1840 477 1857
rect 161 1507 195 1541
rect 161 1439 195 1473
rect 161 1389 195 1405
rect 307 1767 341 1783
rect 307 1575 341 1733
rect 307 1507 341 1541
rect 307 1439 341 1473
rect 307 1337 341 1405
rect 559 1767 593 1981
rect 559 1575 593 1733
rect 559 1507 593 1541
rect 559 1439 593 1473
rect 559 1389 593 1405
rect 811 1767 845 1783
rect 811 1575 845 1733
rect 811 1507 845 1541
rect 811 1439 845 1473
rect 159 1257 193 1274
rect 307 1257 341 1303
rect 729 1337 763 1354
rect 729 1286 763 1303
rect 193 1223 341 1257
rect 159 1206 193 1223
rect 59 957 93 983
rect 307 1127 341 1223
rect 389 1257 423 1274
rect 389 1206 423 1223
rect 811 1257 845 1405
rect 957 1575 991 1981
rect 957 1507 991 1541
rect 957 1439 991 1473
rect 957 1389 991 1405
rect 1059 1575 1093 1591
rect 1059 1507 1093 1541
rect 1059 1439 1093 1473
rect 959 1257 993 1274
rect 845 1223 959 1257
rect 307 1059 341 1093
rect 307 991 341 1025
rect 59 907 93 923
rect 161 957 195 973
rect 161 65 195 923
rect 307 923 341 957
rect 307 855 341 889
rect 307 787 341 821
rect 307 737 341 753
rect 559 1127 593 1143
rect 559 1059 593 1093
rect 559 991 593 1025
rect 559 923 593 957
rect 559 855 593 889
rect 559 787 593 821
rect 450 697 484 714
rect 450 646 484 663
rect 457 539 491 555
rect 457 471 491 505
rect 457 403 491 437
rect 457 335 491 369
rect 457 65 491 301
rect 559 539 593 753
rect 811 1127 845 1223
rect 959 1206 993 1223
rect 811 1059 845 1093
rect 811 991 845 1025
rect 1059 1017 1093 1405
rect 811 923 845 957
rect 811 855 845 889
rect 811 787 845 821
rect 811 737 845 753
rect 957 957 991 973
rect 668 697 702 714
rect 668 646 702 663
rect 559 471 593 505
rect 559 403 593 437
rect 559 335 593 369
rect 559 285 593 301
rect 661 539 695 555
rect 661 471 695 505
rect 661 403 695 437
rect 661 335 695 369
rect 559 232 593 249
rect 559 180 593 198
rect 661 65 695 301
rect 957 65 991 923
rect 1059 957 1093 983
rect 1059 907 1093 923
rect 101 31 117 65
rect 219 31 253 65
rect 355 31 389 65
rect 491 31 525 65
rect 627 31 661 65
rect 763 31 797 65
rect 899 31 933 65
rect 1035 31 1051 65
<< viali >>
rect 151 1981 185 2015
rect 287 1981 321 2015
rect 423 1981 457 2015
rect 559 1981 593 2015
rect 695 1981 729 2015
rect 831 1981 865 2015
rect 967 1981 1001 2015
rect 443 1857 477 1891
rect 307 1303 341 1337
rect 729 1303 763 1337
rect 59 983 93 1017
rect 389 1223 423 1257
rect 811 1223 845 1257
rect 450 663 484 697
rect 1059 983 1093 1017
rect 668 663 702 697
rect 559 146 593 180
rect 151 31 185 65
rect 287 31 321 65
rect 423 31 457 65
rect 559 31 593 65
rect 695 31 729 65
rect 831 31 865 65
rect 967 31 1001 65
<< metal1 >>
rect 0 2015 1152 2046
rect 0 1981 151 2015
rect 185 1981 287 2015
rect 321 1981 423 2015
rect 457 1981 559 2015
rect 593 1981 695 2015
rect 729 1981 831 2015
rect 865 1981 967 2015
rect 1001 1981 1152 2015
rect 0 1950 1152 1981
rect 160 1900 489 1906
rect 160 1848 166 1900
rect 218 1891 489 1900
rect 218 1857 443 1891
rect 477 1857 489 1891
rect 218 1848 489 1857
rect 160 1842 489 1848
rect 295 1337 775 1343
rect 295 1303 307 1337
rect 341 1303 729 1337
rect 763 1303 775 1337
rect 295 1297 775 1303
rect 377 1257 857 1263
rect 377 1223 389 1257
rect 423 1223 811 1257
rect 845 1223 857 1257
rect 377 1217 857 1223
rect 44 1026 128 1032
rect 44 1017 70 1026
rect 44 983 59 1017
rect 44 974 70 983
rect 122 974 128 1026
rect 44 968 128 974
rect 1024 1026 1108 1032
rect 1024 974 1030 1026
rect 1082 1017 1108 1026
rect 1093 983 1108 1017
rect 1082 974 1108 983
rect 1024 968 1108 974
rect 352 706 496 712
rect 352 654 358 706
rect 410 697 496 706
rect 410 663 450 697
rect 484 663 496 697
rect 410 654 496 663
rect 352 648 496 654
rect 656 706 800 712
rect 656 697 742 706
rect 656 663 668 697
rect 702 663 742 697
rect 656 654 742 663
rect 794 654 800 706
rect 656 648 800 654
rect 160 189 224 195
rect 160 186 166 189
rect 0 140 166 186
rect 160 137 166 140
rect 218 186 224 189
rect 218 180 1152 186
rect 218 146 559 180
rect 593 146 1152 180
rect 218 140 1152 146
rect 218 137 224 140
rect 160 131 224 137
rect 0 65 1152 96
rect 0 31 151 65
rect 185 31 287 65
rect 321 31 423 65
rect 457 31 559 65
rect 593 31 695 65
rect 729 31 831 65
rect 865 31 967 65
rect 1001 31 1152 65
rect 0 0 1152 31
<< via1 >>
rect 166 1848 218 1900
rect 70 1017 122 1026
rect 70 983 93 1017
rect 93 983 122 1017
rect 70 974 122 983
rect 1030 1017 1082 1026
rect 1030 983 1059 1017
rect 1059 983 1082 1017
rect 1030 974 1082 983
rect 358 654 410 706
rect 742 654 794 706
rect 166 137 218 189
<< metal2 >>
rect 160 1900 224 1906
rect 160 1848 166 1900
rect 218 1848 224 1900
rect 160 1842 224 1848
rect 64 1026 128 1032
rect 64 974 70 1026
rect 122 974 128 1026
rect 64 968 128 974
rect 66 0 126 968
rect 162 195 222 1842
rect 354 712 414 2080
rect 738 712 798 2080
rect 1024 1026 1088 1032
rect 1024 974 1030 1026
rect 1082 974 1088 1026
rect 1024 968 1088 974
rect 352 706 416 712
rect 352 654 358 706
rect 410 654 416 706
rect 352 648 416 654
rect 736 706 800 712
rect 736 654 742 706
rect 794 654 800 706
rect 736 648 800 654
rect 160 189 224 195
rect 160 137 166 189
rect 218 137 224 189
rect 160 131 224 137
rect 1026 0 1086 968
<< comment >>
rect 0 0 1152 2080
<< labels >>
rlabel metal2 354 2020 414 2080 0 DL
port 1 nsew
rlabel metal2 738 2020 798 2080 0 DLB
port 2 nsew
rlabel metal1 0 140 60 186 0 SAE
port 3 nsew
rlabel metal2 66 0 126 60 0 Q
port 4 nsew
rlabel metal2 1026 0 1086 60 0 QB
port 5 nsew
rlabel metal1 0 1950 60 2046 0 VDD
port 6 nsew
rlabel metal1 0 0 60 96 0 VSS
port 7 nsew
<< end >>
