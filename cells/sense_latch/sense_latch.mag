magic
tech sky130A
magscale 1 2
timestamp 1797428016
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 1000 1152 2480
<< nmos >>
rect 143 230 173 350
rect 245 230 315 350
rect 407 230 437 350
rect 509 230 539 350
rect 613 230 643 350
rect 715 230 745 350
rect 837 230 907 350
rect 979 230 1009 350
<< pmos >>
rect 306 1670 336 1910
rect 408 1670 438 1910
rect 510 1670 540 1910
rect 612 1670 642 1910
rect 714 1670 744 1910
rect 816 1670 846 1910
<< pmoslvt >>
rect 541 2100 611 2300
rect 103 1140 173 1440
rect 245 1140 315 1440
rect 407 1140 477 1440
rect 675 1140 745 1440
rect 837 1140 907 1440
rect 979 1140 1049 1440
<< nmoslvt >>
rect 143 466 173 866
rect 245 466 315 866
rect 407 466 437 866
rect 715 466 745 866
rect 837 466 907 866
rect 979 466 1009 866
<< ndiff >>
rect 45 853 143 866
rect 45 819 57 853
rect 91 819 143 853
rect 45 785 143 819
rect 45 751 57 785
rect 91 751 143 785
rect 45 717 143 751
rect 45 683 57 717
rect 91 683 143 717
rect 45 649 143 683
rect 45 615 57 649
rect 91 615 143 649
rect 45 581 143 615
rect 45 547 57 581
rect 91 547 143 581
rect 45 513 143 547
rect 45 479 57 513
rect 91 479 143 513
rect 45 466 143 479
rect 173 853 245 866
rect 173 819 192 853
rect 226 819 245 853
rect 173 785 245 819
rect 173 751 192 785
rect 226 751 245 785
rect 173 717 245 751
rect 173 683 192 717
rect 226 683 245 717
rect 173 649 245 683
rect 173 615 192 649
rect 226 615 245 649
rect 173 581 245 615
rect 173 547 192 581
rect 226 547 245 581
rect 173 513 245 547
rect 173 479 192 513
rect 226 479 245 513
rect 173 466 245 479
rect 315 853 407 866
rect 315 819 354 853
rect 388 819 407 853
rect 315 785 407 819
rect 315 751 354 785
rect 388 751 407 785
rect 315 717 407 751
rect 315 683 354 717
rect 388 683 407 717
rect 315 649 407 683
rect 315 615 354 649
rect 388 615 407 649
rect 315 581 407 615
rect 315 547 354 581
rect 388 547 407 581
rect 315 513 407 547
rect 315 479 354 513
rect 388 479 407 513
rect 315 466 407 479
rect 437 853 715 866
rect 437 819 559 853
rect 593 819 715 853
rect 437 785 715 819
rect 437 751 559 785
rect 593 751 715 785
rect 437 717 715 751
rect 437 683 559 717
rect 593 683 715 717
rect 437 649 715 683
rect 437 615 559 649
rect 593 615 715 649
rect 437 581 715 615
rect 437 547 559 581
rect 593 547 715 581
rect 437 513 715 547
rect 437 479 559 513
rect 593 479 715 513
rect 437 466 715 479
rect 745 853 837 866
rect 745 819 764 853
rect 798 819 837 853
rect 745 785 837 819
rect 745 751 764 785
rect 798 751 837 785
rect 745 717 837 751
rect 745 683 764 717
rect 798 683 837 717
rect 745 649 837 683
rect 745 615 764 649
rect 798 615 837 649
rect 745 581 837 615
rect 745 547 764 581
rect 798 547 837 581
rect 745 513 837 547
rect 745 479 764 513
rect 798 479 837 513
rect 745 466 837 479
rect 907 853 979 866
rect 907 819 926 853
rect 960 819 979 853
rect 907 785 979 819
rect 907 751 926 785
rect 960 751 979 785
rect 907 717 979 751
rect 907 683 926 717
rect 960 683 979 717
rect 907 649 979 683
rect 907 615 926 649
rect 960 615 979 649
rect 907 581 979 615
rect 907 547 926 581
rect 960 547 979 581
rect 907 513 979 547
rect 907 479 926 513
rect 960 479 979 513
rect 907 466 979 479
rect 1009 853 1107 866
rect 1009 819 1061 853
rect 1095 819 1107 853
rect 1009 785 1107 819
rect 1009 751 1061 785
rect 1095 751 1107 785
rect 1009 717 1107 751
rect 1009 683 1061 717
rect 1095 683 1107 717
rect 1009 649 1107 683
rect 1009 615 1061 649
rect 1095 615 1107 649
rect 1009 581 1107 615
rect 1009 547 1061 581
rect 1095 547 1107 581
rect 1009 513 1107 547
rect 1009 479 1061 513
rect 1095 479 1107 513
rect 1009 466 1107 479
rect 31 307 143 350
rect 31 273 50 307
rect 84 273 143 307
rect 31 230 143 273
rect 173 307 245 350
rect 173 273 192 307
rect 226 273 245 307
rect 173 230 245 273
rect 315 307 407 350
rect 315 273 354 307
rect 388 273 407 307
rect 315 230 407 273
rect 437 307 509 350
rect 437 273 456 307
rect 490 273 509 307
rect 437 230 509 273
rect 539 307 613 350
rect 539 273 559 307
rect 593 273 613 307
rect 539 230 613 273
rect 643 307 715 350
rect 643 273 662 307
rect 696 273 715 307
rect 643 230 715 273
rect 745 307 837 350
rect 745 273 764 307
rect 798 273 837 307
rect 745 230 837 273
rect 907 307 979 350
rect 907 273 926 307
rect 960 273 979 307
rect 907 230 979 273
rect 1009 307 1121 350
rect 1009 273 1068 307
rect 1102 273 1121 307
rect 1009 230 1121 273
<< pdiff >>
rect 324 2285 541 2300
rect 324 2251 367 2285
rect 401 2251 541 2285
rect 324 2217 541 2251
rect 324 2183 367 2217
rect 401 2183 541 2217
rect 324 2149 541 2183
rect 324 2115 367 2149
rect 401 2115 541 2149
rect 324 2100 541 2115
rect 611 2285 828 2300
rect 611 2251 751 2285
rect 785 2251 828 2285
rect 611 2217 828 2251
rect 611 2183 751 2217
rect 785 2183 828 2217
rect 611 2149 828 2183
rect 611 2115 751 2149
rect 785 2115 828 2149
rect 611 2100 828 2115
rect 234 1875 306 1910
rect 234 1841 253 1875
rect 287 1841 306 1875
rect 234 1807 306 1841
rect 234 1773 253 1807
rect 287 1773 306 1807
rect 234 1739 306 1773
rect 234 1705 253 1739
rect 287 1705 306 1739
rect 234 1670 306 1705
rect 336 1875 408 1910
rect 336 1841 355 1875
rect 389 1841 408 1875
rect 336 1807 408 1841
rect 336 1773 355 1807
rect 389 1773 408 1807
rect 336 1739 408 1773
rect 336 1705 355 1739
rect 389 1705 408 1739
rect 336 1670 408 1705
rect 438 1875 510 1910
rect 438 1841 457 1875
rect 491 1841 510 1875
rect 438 1807 510 1841
rect 438 1773 457 1807
rect 491 1773 510 1807
rect 438 1739 510 1773
rect 438 1705 457 1739
rect 491 1705 510 1739
rect 438 1670 510 1705
rect 540 1875 612 1910
rect 540 1841 559 1875
rect 593 1841 612 1875
rect 540 1807 612 1841
rect 540 1773 559 1807
rect 593 1773 612 1807
rect 540 1739 612 1773
rect 540 1705 559 1739
rect 593 1705 612 1739
rect 540 1670 612 1705
rect 642 1875 714 1910
rect 642 1841 661 1875
rect 695 1841 714 1875
rect 642 1807 714 1841
rect 642 1773 661 1807
rect 695 1773 714 1807
rect 642 1739 714 1773
rect 642 1705 661 1739
rect 695 1705 714 1739
rect 642 1670 714 1705
rect 744 1875 816 1910
rect 744 1841 763 1875
rect 797 1841 816 1875
rect 744 1807 816 1841
rect 744 1773 763 1807
rect 797 1773 816 1807
rect 744 1739 816 1773
rect 744 1705 763 1739
rect 797 1705 816 1739
rect 744 1670 816 1705
rect 846 1875 918 1910
rect 846 1841 865 1875
rect 899 1841 918 1875
rect 846 1807 918 1841
rect 846 1773 865 1807
rect 899 1773 918 1807
rect 846 1739 918 1773
rect 846 1705 865 1739
rect 899 1705 918 1739
rect 846 1670 918 1705
rect 45 1409 103 1440
rect 45 1375 57 1409
rect 91 1375 103 1409
rect 45 1341 103 1375
rect 45 1307 57 1341
rect 91 1307 103 1341
rect 45 1273 103 1307
rect 45 1239 57 1273
rect 91 1239 103 1273
rect 45 1205 103 1239
rect 45 1171 57 1205
rect 91 1171 103 1205
rect 45 1140 103 1171
rect 173 1409 245 1440
rect 173 1375 192 1409
rect 226 1375 245 1409
rect 173 1341 245 1375
rect 173 1307 192 1341
rect 226 1307 245 1341
rect 173 1273 245 1307
rect 173 1239 192 1273
rect 226 1239 245 1273
rect 173 1205 245 1239
rect 173 1171 192 1205
rect 226 1171 245 1205
rect 173 1140 245 1171
rect 315 1409 407 1440
rect 315 1375 354 1409
rect 388 1375 407 1409
rect 315 1341 407 1375
rect 315 1307 354 1341
rect 388 1307 407 1341
rect 315 1273 407 1307
rect 315 1239 354 1273
rect 388 1239 407 1273
rect 315 1205 407 1239
rect 315 1171 354 1205
rect 388 1171 407 1205
rect 315 1140 407 1171
rect 477 1409 549 1440
rect 477 1375 496 1409
rect 530 1375 549 1409
rect 477 1341 549 1375
rect 477 1307 496 1341
rect 530 1307 549 1341
rect 477 1273 549 1307
rect 477 1239 496 1273
rect 530 1239 549 1273
rect 477 1205 549 1239
rect 477 1171 496 1205
rect 530 1171 549 1205
rect 477 1140 549 1171
rect 603 1409 675 1440
rect 603 1375 622 1409
rect 656 1375 675 1409
rect 603 1341 675 1375
rect 603 1307 622 1341
rect 656 1307 675 1341
rect 603 1273 675 1307
rect 603 1239 622 1273
rect 656 1239 675 1273
rect 603 1205 675 1239
rect 603 1171 622 1205
rect 656 1171 675 1205
rect 603 1140 675 1171
rect 745 1409 837 1440
rect 745 1375 764 1409
rect 798 1375 837 1409
rect 745 1341 837 1375
rect 745 1307 764 1341
rect 798 1307 837 1341
rect 745 1273 837 1307
rect 745 1239 764 1273
rect 798 1239 837 1273
rect 745 1205 837 1239
rect 745 1171 764 1205
rect 798 1171 837 1205
rect 745 1140 837 1171
rect 907 1409 979 1440
rect 907 1375 926 1409
rect 960 1375 979 1409
rect 907 1341 979 1375
rect 907 1307 926 1341
rect 960 1307 979 1341
rect 907 1273 979 1307
rect 907 1239 926 1273
rect 960 1239 979 1273
rect 907 1205 979 1239
rect 907 1171 926 1205
rect 960 1171 979 1205
rect 907 1140 979 1171
rect 1049 1409 1107 1440
rect 1049 1375 1061 1409
rect 1095 1375 1107 1409
rect 1049 1341 1107 1375
rect 1049 1307 1061 1341
rect 1095 1307 1107 1341
rect 1049 1273 1107 1307
rect 1049 1239 1061 1273
rect 1095 1239 1107 1273
rect 1049 1205 1107 1239
rect 1049 1171 1061 1205
rect 1095 1171 1107 1205
rect 1049 1140 1107 1171
<< ndiffc >>
rect 57 819 91 853
rect 57 751 91 785
rect 57 683 91 717
rect 57 615 91 649
rect 57 547 91 581
rect 57 479 91 513
rect 192 819 226 853
rect 192 751 226 785
rect 192 683 226 717
rect 192 615 226 649
rect 192 547 226 581
rect 192 479 226 513
rect 354 819 388 853
rect 354 751 388 785
rect 354 683 388 717
rect 354 615 388 649
rect 354 547 388 581
rect 354 479 388 513
rect 559 819 593 853
rect 559 751 593 785
rect 559 683 593 717
rect 559 615 593 649
rect 559 547 593 581
rect 559 479 593 513
rect 764 819 798 853
rect 764 751 798 785
rect 764 683 798 717
rect 764 615 798 649
rect 764 547 798 581
rect 764 479 798 513
rect 926 819 960 853
rect 926 751 960 785
rect 926 683 960 717
rect 926 615 960 649
rect 926 547 960 581
rect 926 479 960 513
rect 1061 819 1095 853
rect 1061 751 1095 785
rect 1061 683 1095 717
rect 1061 615 1095 649
rect 1061 547 1095 581
rect 1061 479 1095 513
rect 50 273 84 307
rect 192 273 226 307
rect 354 273 388 307
rect 456 273 490 307
rect 559 273 593 307
rect 662 273 696 307
rect 764 273 798 307
rect 926 273 960 307
rect 1068 273 1102 307
<< pdiffc >>
rect 367 2251 401 2285
rect 367 2183 401 2217
rect 367 2115 401 2149
rect 751 2251 785 2285
rect 751 2183 785 2217
rect 751 2115 785 2149
rect 253 1841 287 1875
rect 253 1773 287 1807
rect 253 1705 287 1739
rect 355 1841 389 1875
rect 355 1773 389 1807
rect 355 1705 389 1739
rect 457 1841 491 1875
rect 457 1773 491 1807
rect 457 1705 491 1739
rect 559 1841 593 1875
rect 559 1773 593 1807
rect 559 1705 593 1739
rect 661 1841 695 1875
rect 661 1773 695 1807
rect 661 1705 695 1739
rect 763 1841 797 1875
rect 763 1773 797 1807
rect 763 1705 797 1739
rect 865 1841 899 1875
rect 865 1773 899 1807
rect 865 1705 899 1739
rect 57 1375 91 1409
rect 57 1307 91 1341
rect 57 1239 91 1273
rect 57 1171 91 1205
rect 192 1375 226 1409
rect 192 1307 226 1341
rect 192 1239 226 1273
rect 192 1171 226 1205
rect 354 1375 388 1409
rect 354 1307 388 1341
rect 354 1239 388 1273
rect 354 1171 388 1205
rect 496 1375 530 1409
rect 496 1307 530 1341
rect 496 1239 530 1273
rect 496 1171 530 1205
rect 622 1375 656 1409
rect 622 1307 656 1341
rect 622 1239 656 1273
rect 622 1171 656 1205
rect 764 1375 798 1409
rect 764 1307 798 1341
rect 764 1239 798 1273
rect 764 1171 798 1205
rect 926 1375 960 1409
rect 926 1307 960 1341
rect 926 1239 960 1273
rect 926 1171 960 1205
rect 1061 1375 1095 1409
rect 1061 1307 1095 1341
rect 1061 1239 1095 1273
rect 1061 1171 1095 1205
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
rect 541 2407 611 2425
rect 541 2373 559 2407
rect 593 2373 611 2407
rect 541 2300 611 2373
rect 541 2074 611 2100
rect 306 1910 336 1936
rect 408 1910 438 1936
rect 510 1910 540 1936
rect 612 1910 642 1936
rect 714 1910 744 1936
rect 816 1910 846 1936
rect 306 1565 336 1670
rect 408 1633 438 1670
rect 510 1633 540 1670
rect 612 1633 642 1670
rect 714 1633 744 1670
rect 408 1623 744 1633
rect 408 1589 559 1623
rect 593 1589 744 1623
rect 408 1579 744 1589
rect 816 1565 846 1670
rect 103 1555 173 1565
rect 103 1521 121 1555
rect 155 1521 173 1555
rect 103 1440 173 1521
rect 286 1555 356 1565
rect 286 1521 304 1555
rect 338 1521 356 1555
rect 286 1511 356 1521
rect 796 1555 866 1565
rect 796 1521 814 1555
rect 848 1521 866 1555
rect 796 1511 866 1521
rect 979 1555 1049 1565
rect 979 1521 997 1555
rect 1031 1521 1049 1555
rect 245 1440 315 1466
rect 407 1440 477 1466
rect 675 1440 745 1466
rect 837 1440 907 1466
rect 979 1440 1049 1521
rect 103 1114 173 1140
rect 245 1110 315 1140
rect 407 1110 477 1140
rect 245 1080 477 1110
rect 675 1110 745 1140
rect 837 1110 907 1140
rect 979 1114 1049 1140
rect 675 1080 907 1110
rect 245 949 315 1080
rect 245 915 263 949
rect 297 915 315 949
rect 143 866 173 892
rect 245 866 315 915
rect 837 1039 907 1080
rect 837 1005 855 1039
rect 889 1005 907 1039
rect 407 866 437 892
rect 715 866 745 892
rect 837 866 907 1005
rect 979 866 1009 892
rect 143 437 173 466
rect 123 427 193 437
rect 123 393 141 427
rect 175 393 193 427
rect 123 383 193 393
rect 143 350 173 383
rect 245 350 315 466
rect 407 350 437 466
rect 509 350 539 376
rect 613 350 643 376
rect 715 350 745 466
rect 837 350 907 466
rect 979 437 1009 466
rect 959 427 1029 437
rect 959 393 977 427
rect 1011 393 1029 427
rect 959 383 1029 393
rect 979 350 1009 383
rect 143 204 173 230
rect 245 204 315 230
rect 407 190 437 230
rect 509 190 539 230
rect 613 190 643 230
rect 715 190 745 230
rect 837 204 907 230
rect 979 204 1009 230
rect 407 180 745 190
rect 407 146 473 180
rect 507 146 745 180
rect 407 136 745 146
<< polycont >>
rect 559 2373 593 2407
rect 559 1589 593 1623
rect 121 1521 155 1555
rect 304 1521 338 1555
rect 814 1521 848 1555
rect 997 1521 1031 1555
rect 263 915 297 949
rect 855 1005 889 1039
rect 141 393 175 427
rect 977 393 1011 427
rect 473 146 507 180
<< locali >>
rect 559 2407 593 2423
rect 559 2357 593 2373
rect 367 2285 401 2301
rect 367 2217 401 2251
rect 367 2149 401 2183
rect 367 2099 401 2115
rect 751 2285 785 2301
rect 751 2217 785 2251
rect 751 2149 785 2183
rect 751 2099 785 2115
rect 101 1981 117 2015
rect 219 1981 253 2015
rect 253 1875 287 1891
rect 253 1807 287 1841
rect 253 1739 287 1773
rect 253 1623 287 1705
rect 355 1875 389 2015
rect 491 1981 525 2015
rect 627 1981 661 2015
rect 355 1807 389 1841
rect 355 1739 389 1773
rect 355 1689 389 1705
rect 457 1875 491 1891
rect 457 1807 491 1841
rect 457 1739 491 1773
rect 457 1689 491 1705
rect 559 1875 593 1981
rect 559 1807 593 1841
rect 559 1739 593 1773
rect 559 1689 593 1705
rect 661 1875 695 1891
rect 661 1807 695 1841
rect 661 1739 695 1773
rect 661 1689 695 1705
rect 763 1875 797 2015
rect 899 1981 933 2015
rect 1035 1981 1051 2015
rect 763 1807 797 1841
rect 763 1739 797 1773
rect 763 1689 797 1705
rect 865 1875 899 1891
rect 865 1807 899 1841
rect 865 1739 899 1773
rect 865 1623 899 1705
rect 253 1589 559 1623
rect 593 1589 943 1623
rect 105 1521 121 1555
rect 155 1521 175 1555
rect 209 1521 304 1555
rect 338 1521 814 1555
rect 848 1521 997 1555
rect 1031 1521 1047 1555
rect 57 1409 91 1425
rect 57 1341 91 1375
rect 57 1205 91 1239
rect 57 853 91 1171
rect 57 785 91 819
rect 57 717 91 751
rect 57 649 91 683
rect 57 581 91 615
rect 57 513 91 547
rect 57 463 91 479
rect 192 1409 226 1425
rect 192 1341 226 1375
rect 192 1273 226 1307
rect 192 1205 226 1239
rect 192 1039 226 1171
rect 354 1409 388 1425
rect 354 1341 388 1373
rect 354 1273 388 1307
rect 354 1205 388 1239
rect 354 1155 388 1171
rect 496 1409 530 1425
rect 496 1341 530 1375
rect 496 1273 530 1307
rect 496 1207 530 1239
rect 496 1155 530 1171
rect 622 1409 656 1425
rect 622 1341 656 1375
rect 622 1273 656 1307
rect 622 1207 656 1239
rect 622 1155 656 1171
rect 764 1409 798 1425
rect 764 1341 798 1373
rect 764 1273 798 1307
rect 764 1205 798 1239
rect 764 1155 798 1171
rect 926 1409 960 1425
rect 926 1341 960 1375
rect 926 1273 960 1307
rect 926 1205 960 1239
rect 192 853 226 1005
rect 855 1039 889 1055
rect 855 989 889 1005
rect 263 949 297 965
rect 926 949 960 1171
rect 263 899 297 915
rect 354 903 798 937
rect 192 785 226 819
rect 192 717 226 751
rect 192 649 226 683
rect 192 581 226 615
rect 192 513 226 547
rect 192 463 226 479
rect 354 853 388 903
rect 354 785 388 819
rect 354 717 388 751
rect 354 649 388 683
rect 354 581 388 615
rect 354 513 388 547
rect 354 463 388 479
rect 559 853 593 869
rect 559 785 593 819
rect 559 717 593 751
rect 559 581 593 615
rect 559 513 593 547
rect 559 463 593 479
rect 764 853 798 903
rect 764 785 798 819
rect 764 717 798 751
rect 764 649 798 683
rect 764 581 798 615
rect 764 513 798 547
rect 764 463 798 479
rect 926 853 960 915
rect 926 785 960 819
rect 926 717 960 751
rect 926 649 960 683
rect 926 581 960 615
rect 926 513 960 547
rect 926 463 960 479
rect 1061 1409 1095 1425
rect 1061 1341 1095 1375
rect 1061 1205 1095 1239
rect 1061 853 1095 1171
rect 1061 785 1095 819
rect 1061 717 1095 751
rect 1061 649 1095 683
rect 1061 581 1095 615
rect 1061 513 1095 547
rect 1061 463 1095 479
rect 105 393 141 427
rect 175 393 943 427
rect 1011 393 1047 427
rect 50 307 84 323
rect 50 137 84 273
rect 192 307 226 323
rect 192 257 226 273
rect 354 307 388 323
rect 50 103 151 137
rect 117 65 151 103
rect 354 65 388 273
rect 456 307 490 393
rect 456 257 490 273
rect 559 307 593 323
rect 457 146 473 180
rect 507 146 523 180
rect 559 65 593 273
rect 662 307 696 393
rect 662 257 696 273
rect 764 307 798 323
rect 764 65 798 273
rect 926 307 960 323
rect 926 257 960 273
rect 1068 307 1102 323
rect 1068 137 1102 273
rect 1001 103 1102 137
rect 1001 65 1035 103
rect 101 31 117 65
rect 219 31 253 65
rect 355 31 389 65
rect 491 31 525 65
rect 627 31 661 65
rect 763 31 797 65
rect 899 31 933 65
rect 1035 31 1051 65
<< viali >>
rect 559 2373 593 2407
rect 367 2183 401 2217
rect 751 2183 785 2217
rect 151 1981 185 2015
rect 287 1981 321 2015
rect 423 1981 457 2015
rect 559 1981 593 2015
rect 695 1981 729 2015
rect 457 1773 491 1807
rect 661 1773 695 1807
rect 831 1981 865 2015
rect 967 1981 1001 2015
rect 943 1589 977 1623
rect 175 1521 209 1555
rect 57 1273 91 1307
rect 354 1375 388 1407
rect 354 1373 388 1375
rect 496 1205 530 1207
rect 496 1173 530 1205
rect 622 1205 656 1207
rect 622 1173 656 1205
rect 764 1375 798 1407
rect 764 1373 798 1375
rect 192 1005 226 1039
rect 855 1005 889 1039
rect 263 915 297 949
rect 559 649 593 683
rect 926 915 960 949
rect 1061 1273 1095 1307
rect 943 393 977 427
rect 192 273 226 307
rect 473 146 507 180
rect 926 273 960 307
rect 151 31 185 65
rect 287 31 321 65
rect 423 31 457 65
rect 559 31 593 65
rect 695 31 729 65
rect 831 31 865 65
rect 967 31 1001 65
<< metal1 >>
rect 0 2407 1152 2420
rect 0 2373 559 2407
rect 593 2373 1152 2407
rect 0 2360 1152 2373
rect 352 2226 416 2232
rect 352 2174 358 2226
rect 410 2174 416 2226
rect 352 2168 416 2174
rect 736 2226 800 2232
rect 736 2174 742 2226
rect 794 2174 800 2226
rect 736 2168 800 2174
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
rect 445 1807 503 1813
rect 445 1773 457 1807
rect 491 1773 503 1807
rect 445 1767 503 1773
rect 649 1807 707 1813
rect 649 1773 661 1807
rect 695 1773 707 1807
rect 649 1767 707 1773
rect 160 1564 224 1570
rect 160 1512 166 1564
rect 218 1512 224 1564
rect 160 1506 224 1512
rect 451 1413 497 1767
rect 655 1413 701 1767
rect 928 1632 992 1638
rect 928 1580 934 1632
rect 986 1580 992 1632
rect 928 1574 992 1580
rect 342 1407 810 1413
rect 342 1373 354 1407
rect 388 1373 764 1407
rect 798 1373 810 1407
rect 342 1367 810 1373
rect 352 1316 416 1322
rect 352 1313 358 1316
rect 42 1307 358 1313
rect 42 1273 57 1307
rect 91 1273 358 1307
rect 42 1267 358 1273
rect 352 1264 358 1267
rect 410 1264 416 1316
rect 352 1258 416 1264
rect 736 1316 800 1322
rect 736 1264 742 1316
rect 794 1313 800 1316
rect 794 1307 1110 1313
rect 794 1273 1061 1307
rect 1095 1273 1110 1307
rect 794 1267 1110 1273
rect 794 1264 800 1267
rect 736 1258 800 1264
rect 64 1216 128 1222
rect 64 1164 70 1216
rect 122 1213 128 1216
rect 1024 1216 1088 1222
rect 1024 1213 1030 1216
rect 122 1207 545 1213
rect 122 1173 496 1207
rect 530 1173 545 1207
rect 122 1167 545 1173
rect 607 1207 1030 1213
rect 607 1173 622 1207
rect 656 1173 1030 1207
rect 607 1167 1030 1173
rect 122 1164 128 1167
rect 64 1158 128 1164
rect 1024 1164 1030 1167
rect 1082 1164 1088 1216
rect 1024 1158 1088 1164
rect 180 1039 901 1045
rect 180 1005 192 1039
rect 226 1005 855 1039
rect 889 1005 901 1039
rect 180 999 901 1005
rect 251 949 972 955
rect 251 915 263 949
rect 297 915 926 949
rect 960 915 972 949
rect 251 909 972 915
rect 544 692 608 698
rect 544 640 550 692
rect 602 640 608 692
rect 544 634 608 640
rect 928 436 992 442
rect 928 384 934 436
rect 986 384 992 436
rect 928 378 992 384
rect 64 316 128 322
rect 64 264 70 316
rect 122 313 128 316
rect 1024 316 1088 322
rect 1024 313 1030 316
rect 122 307 241 313
rect 122 273 192 307
rect 226 273 241 307
rect 122 267 241 273
rect 911 307 1030 313
rect 911 273 926 307
rect 960 273 1030 307
rect 911 267 1030 273
rect 122 264 128 267
rect 64 258 128 264
rect 1024 264 1030 267
rect 1082 264 1088 316
rect 1024 258 1088 264
rect 160 189 224 195
rect 160 186 166 189
rect 0 140 166 186
rect 160 137 166 140
rect 218 186 224 189
rect 218 180 1152 186
rect 218 146 473 180
rect 507 146 1152 180
rect 218 140 1152 146
rect 218 137 224 140
rect 160 131 224 137
rect 0 74 1152 96
rect 0 65 550 74
rect 602 65 1152 74
rect 0 31 151 65
rect 185 31 287 65
rect 321 31 423 65
rect 457 31 550 65
rect 602 31 695 65
rect 729 31 831 65
rect 865 31 967 65
rect 1001 31 1152 65
rect 0 22 550 31
rect 602 22 1152 31
rect 0 0 1152 22
<< via1 >>
rect 358 2217 410 2226
rect 358 2183 367 2217
rect 367 2183 401 2217
rect 401 2183 410 2217
rect 358 2174 410 2183
rect 742 2217 794 2226
rect 742 2183 751 2217
rect 751 2183 785 2217
rect 785 2183 794 2217
rect 742 2174 794 2183
rect 166 1555 218 1564
rect 166 1521 175 1555
rect 175 1521 209 1555
rect 209 1521 218 1555
rect 166 1512 218 1521
rect 934 1623 986 1632
rect 934 1589 943 1623
rect 943 1589 977 1623
rect 977 1589 986 1623
rect 934 1580 986 1589
rect 358 1264 410 1316
rect 742 1264 794 1316
rect 70 1164 122 1216
rect 1030 1164 1082 1216
rect 550 683 602 692
rect 550 649 559 683
rect 559 649 593 683
rect 593 649 602 683
rect 550 640 602 649
rect 934 427 986 436
rect 934 393 943 427
rect 943 393 977 427
rect 977 393 986 427
rect 934 384 986 393
rect 70 264 122 316
rect 1030 264 1082 316
rect 166 137 218 189
rect 550 65 602 74
rect 550 31 559 65
rect 559 31 593 65
rect 593 31 602 65
rect 550 22 602 31
<< metal2 >>
rect 354 2232 414 2480
rect 738 2232 798 2480
rect 352 2226 416 2232
rect 352 2174 358 2226
rect 410 2174 416 2226
rect 352 2168 416 2174
rect 736 2226 800 2232
rect 736 2174 742 2226
rect 794 2174 800 2226
rect 736 2168 800 2174
rect 160 1564 224 1570
rect 160 1512 166 1564
rect 218 1512 224 1564
rect 160 1506 224 1512
rect 64 1216 128 1222
rect 64 1164 70 1216
rect 122 1164 128 1216
rect 64 1158 128 1164
rect 66 322 126 1158
rect 64 316 128 322
rect 64 264 70 316
rect 122 264 128 316
rect 64 258 128 264
rect 66 0 126 258
rect 162 195 222 1506
rect 354 1322 414 2168
rect 738 1322 798 2168
rect 928 1632 992 1638
rect 928 1580 934 1632
rect 986 1580 992 1632
rect 928 1574 992 1580
rect 352 1316 416 1322
rect 352 1264 358 1316
rect 410 1264 416 1316
rect 352 1258 416 1264
rect 736 1316 800 1322
rect 736 1264 742 1316
rect 794 1264 800 1316
rect 736 1258 800 1264
rect 544 692 608 698
rect 544 640 550 692
rect 602 640 608 692
rect 544 634 608 640
rect 160 189 224 195
rect 160 137 166 189
rect 218 137 224 189
rect 160 131 224 137
rect 546 80 606 634
rect 930 442 990 1574
rect 1024 1216 1088 1222
rect 1024 1164 1030 1216
rect 1082 1164 1088 1216
rect 1024 1158 1088 1164
rect 928 436 992 442
rect 928 384 934 436
rect 986 384 992 436
rect 928 378 992 384
rect 1026 322 1086 1158
rect 1024 316 1088 322
rect 1024 264 1030 316
rect 1082 264 1088 316
rect 1024 258 1088 264
rect 544 74 608 80
rect 544 22 550 74
rect 602 22 608 74
rect 544 16 608 22
rect 1026 0 1086 258
<< comment >>
rect 0 0 1152 2480
<< labels >>
rlabel metal2 354 2420 414 2480 0 DL
port 1 nsew
rlabel metal2 738 2420 798 2480 0 DLB
port 2 nsew
rlabel metal1 0 140 60 186 0 SAE
port 3 nsew
rlabel metal1 0 2360 60 2420 0 PCHB
port 4 nsew
rlabel metal2 66 0 126 60 0 Q
port 5 nsew
rlabel metal2 1026 0 1086 60 0 QB
port 6 nsew
rlabel metal1 0 1950 60 2046 0 VDD
port 7 nsew
rlabel metal1 0 0 60 96 0 VSS
port 8 nsew
<< end >>
