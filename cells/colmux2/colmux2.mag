magic
tech sky130A
magscale 1 2
timestamp 1797386030
<< checkpaint >>
rect -2001260 -2001260 2001260 2001260
<< nwell >>
rect 0 510 1152 1488
<< nmos >>
rect 64 232 224 262
rect 352 232 512 262
rect 640 232 800 262
rect 928 232 1088 262
<< pmos >>
rect 64 1190 224 1220
rect 352 1190 512 1220
rect 640 1190 800 1220
rect 928 1190 1088 1220
rect 64 1088 224 1118
rect 352 1088 512 1118
rect 640 1088 800 1118
rect 928 1088 1088 1118
rect 64 986 224 1016
rect 352 986 512 1016
rect 640 986 800 1016
rect 928 986 1088 1016
rect 64 884 224 914
rect 352 884 512 914
rect 640 884 800 914
rect 928 884 1088 914
rect 64 782 224 812
rect 352 782 512 812
rect 640 782 800 812
rect 928 782 1088 812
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
rect 640 315 800 334
rect 640 281 669 315
rect 703 281 737 315
rect 771 281 800 315
rect 640 262 800 281
rect 928 315 1088 334
rect 928 281 957 315
rect 991 281 1025 315
rect 1059 281 1088 315
rect 64 179 93 213
rect 127 179 161 213
rect 195 179 224 213
rect 64 160 224 179
rect 352 213 512 232
rect 352 179 381 213
rect 415 179 449 213
rect 483 179 512 213
rect 352 160 512 179
rect 640 213 800 232
rect 928 262 1088 281
rect 640 179 669 213
rect 703 179 737 213
rect 771 179 800 213
rect 640 160 800 179
rect 928 213 1088 232
rect 928 179 957 213
rect 991 179 1025 213
rect 1059 179 1088 213
rect 928 160 1088 179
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
rect 640 1273 800 1292
rect 640 1239 669 1273
rect 703 1239 737 1273
rect 771 1239 800 1273
rect 640 1220 800 1239
rect 928 1273 1088 1292
rect 928 1239 957 1273
rect 991 1239 1025 1273
rect 1059 1239 1088 1273
rect 928 1220 1088 1239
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
rect 640 1171 800 1190
rect 640 1137 669 1171
rect 703 1137 737 1171
rect 771 1137 800 1171
rect 640 1118 800 1137
rect 928 1171 1088 1190
rect 928 1137 957 1171
rect 991 1137 1025 1171
rect 1059 1137 1088 1171
rect 928 1118 1088 1137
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
rect 640 1069 800 1088
rect 640 1035 669 1069
rect 703 1035 737 1069
rect 771 1035 800 1069
rect 640 1016 800 1035
rect 928 1069 1088 1088
rect 928 1035 957 1069
rect 991 1035 1025 1069
rect 1059 1035 1088 1069
rect 928 1016 1088 1035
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
rect 640 967 800 986
rect 640 933 669 967
rect 703 933 737 967
rect 771 933 800 967
rect 640 914 800 933
rect 928 967 1088 986
rect 928 933 957 967
rect 991 933 1025 967
rect 1059 933 1088 967
rect 928 914 1088 933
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
rect 640 865 800 884
rect 640 831 669 865
rect 703 831 737 865
rect 771 831 800 865
rect 640 812 800 831
rect 928 865 1088 884
rect 928 831 957 865
rect 991 831 1025 865
rect 1059 831 1088 865
rect 64 729 93 763
rect 127 729 161 763
rect 195 729 224 763
rect 64 710 224 729
rect 352 763 512 782
rect 352 729 381 763
rect 415 729 449 763
rect 483 729 512 763
rect 352 710 512 729
rect 640 763 800 782
rect 928 812 1088 831
rect 640 729 669 763
rect 703 729 737 763
rect 771 729 800 763
rect 640 710 800 729
rect 928 763 1088 782
rect 928 729 957 763
rect 991 729 1025 763
rect 1059 729 1088 763
rect 928 710 1088 729
<< ndiffc >>
rect 93 281 127 315
rect 161 281 195 315
rect 381 281 415 315
rect 449 281 483 315
rect 669 281 703 315
rect 737 281 771 315
rect 957 281 991 315
rect 1025 281 1059 315
rect 93 179 127 213
rect 161 179 195 213
rect 381 179 415 213
rect 449 179 483 213
rect 669 179 703 213
rect 737 179 771 213
rect 957 179 991 213
rect 1025 179 1059 213
<< pdiffc >>
rect 93 1239 127 1273
rect 161 1239 195 1273
rect 381 1239 415 1273
rect 449 1239 483 1273
rect 669 1239 703 1273
rect 737 1239 771 1273
rect 957 1239 991 1273
rect 1025 1239 1059 1273
rect 93 1137 127 1171
rect 161 1137 195 1171
rect 381 1137 415 1171
rect 449 1137 483 1171
rect 669 1137 703 1171
rect 737 1137 771 1171
rect 957 1137 991 1171
rect 1025 1137 1059 1171
rect 93 1035 127 1069
rect 161 1035 195 1069
rect 381 1035 415 1069
rect 449 1035 483 1069
rect 669 1035 703 1069
rect 737 1035 771 1069
rect 957 1035 991 1069
rect 1025 1035 1059 1069
rect 93 933 127 967
rect 161 933 195 967
rect 381 933 415 967
rect 449 933 483 967
rect 669 933 703 967
rect 737 933 771 967
rect 957 933 991 967
rect 1025 933 1059 967
rect 93 831 127 865
rect 161 831 195 865
rect 381 831 415 865
rect 449 831 483 865
rect 669 831 703 865
rect 737 831 771 865
rect 957 831 991 865
rect 1025 831 1059 865
rect 93 729 127 763
rect 161 729 195 763
rect 381 729 415 763
rect 449 729 483 763
rect 669 729 703 763
rect 737 729 771 763
rect 957 729 991 763
rect 1025 729 1059 763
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
rect 60 1433 1092 1450
rect 60 1399 117 1433
rect 151 1399 185 1433
rect 219 1399 253 1433
rect 287 1399 321 1433
rect 355 1399 389 1433
rect 423 1399 457 1433
rect 491 1399 525 1433
rect 559 1399 593 1433
rect 627 1399 661 1433
rect 695 1399 729 1433
rect 763 1399 797 1433
rect 831 1399 865 1433
rect 899 1399 933 1433
rect 967 1399 1001 1433
rect 1035 1399 1092 1433
rect 60 1382 1092 1399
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
rect 117 1399 151 1433
rect 185 1399 219 1433
rect 253 1399 287 1433
rect 321 1399 355 1433
rect 389 1399 423 1433
rect 457 1399 491 1433
rect 525 1399 559 1433
rect 593 1399 627 1433
rect 661 1399 695 1433
rect 729 1399 763 1433
rect 797 1399 831 1433
rect 865 1399 899 1433
rect 933 1399 967 1433
rect 1001 1399 1035 1433
<< poly >>
rect 38 1190 64 1220
rect 224 1190 352 1220
rect 512 1190 538 1220
rect 614 1190 640 1220
rect 800 1190 928 1220
rect 1088 1190 1114 1220
rect 273 1118 303 1190
rect 849 1118 879 1190
rect 38 1088 64 1118
rect 224 1088 352 1118
rect 512 1088 538 1118
rect 614 1088 640 1118
rect 800 1088 928 1118
rect 1088 1088 1114 1118
rect 273 1016 303 1088
rect 849 1016 879 1088
rect 38 986 64 1016
rect 224 986 352 1016
rect 512 986 538 1016
rect 614 986 640 1016
rect 800 986 928 1016
rect 1088 986 1114 1016
rect 273 914 303 986
rect 849 914 879 986
rect 38 884 64 914
rect 224 884 352 914
rect 512 884 538 914
rect 614 884 640 914
rect 800 884 928 914
rect 1088 884 1114 914
rect 273 824 303 884
rect 253 814 323 824
rect 253 812 271 814
rect 38 782 64 812
rect 224 782 271 812
rect 253 780 271 782
rect 305 812 323 814
rect 849 824 879 884
rect 829 814 899 824
rect 829 812 847 814
rect 305 782 352 812
rect 512 782 538 812
rect 614 782 640 812
rect 800 782 847 812
rect 305 780 323 782
rect 253 770 323 780
rect 829 780 847 782
rect 881 812 899 814
rect 881 782 928 812
rect 1088 782 1114 812
rect 881 780 899 782
rect 829 770 899 780
rect 253 264 323 274
rect 253 262 271 264
rect 38 232 64 262
rect 224 232 271 262
rect 253 230 271 232
rect 305 262 323 264
rect 829 264 899 274
rect 829 262 847 264
rect 305 232 352 262
rect 512 232 538 262
rect 614 232 640 262
rect 800 232 847 262
rect 305 230 323 232
rect 253 220 323 230
rect 829 230 847 232
rect 881 262 899 264
rect 881 232 928 262
rect 1088 232 1114 262
rect 881 230 899 232
rect 829 220 899 230
<< polycont >>
rect 271 780 305 814
rect 847 780 881 814
rect 271 230 305 264
rect 847 230 881 264
<< locali >>
rect 101 1399 117 1433
rect 219 1399 253 1433
rect 355 1399 389 1433
rect 491 1399 525 1433
rect 627 1399 661 1433
rect 763 1399 797 1433
rect 899 1399 933 1433
rect 1035 1399 1051 1433
rect 77 1239 79 1273
rect 127 1239 161 1273
rect 195 1239 211 1273
rect 365 1239 381 1273
rect 415 1239 449 1273
rect 497 1239 499 1273
rect 653 1239 655 1273
rect 703 1239 737 1273
rect 771 1239 787 1273
rect 941 1239 957 1273
rect 991 1239 1025 1273
rect 1073 1239 1075 1273
rect 77 1137 93 1171
rect 127 1137 161 1171
rect 209 1137 211 1171
rect 365 1137 367 1171
rect 415 1137 449 1171
rect 483 1137 499 1171
rect 653 1137 669 1171
rect 703 1137 737 1171
rect 785 1137 787 1171
rect 941 1137 943 1171
rect 991 1137 1025 1171
rect 1059 1137 1075 1171
rect 77 1035 79 1069
rect 127 1035 161 1069
rect 195 1035 211 1069
rect 365 1035 381 1069
rect 415 1035 449 1069
rect 497 1035 499 1069
rect 653 1035 655 1069
rect 703 1035 737 1069
rect 771 1035 787 1069
rect 941 1035 957 1069
rect 991 1035 1025 1069
rect 1073 1035 1075 1069
rect 77 933 93 967
rect 127 933 161 967
rect 209 933 211 967
rect 365 933 367 967
rect 415 933 449 967
rect 483 933 499 967
rect 653 933 669 967
rect 703 933 737 967
rect 785 933 787 967
rect 941 933 943 967
rect 991 933 1025 967
rect 1059 933 1075 967
rect 77 831 79 865
rect 127 831 161 865
rect 195 831 211 865
rect 365 831 381 865
rect 415 831 449 865
rect 497 831 499 865
rect 653 831 655 865
rect 703 831 737 865
rect 771 831 787 865
rect 941 831 957 865
rect 991 831 1025 865
rect 1073 831 1075 865
rect 255 780 271 814
rect 305 780 321 814
rect 831 780 847 814
rect 881 780 897 814
rect 77 729 93 763
rect 127 407 161 763
rect 209 729 211 763
rect 271 677 305 780
rect 365 729 367 763
rect 77 281 93 315
rect 127 281 161 373
rect 195 281 211 315
rect 271 264 305 553
rect 415 497 449 763
rect 483 729 499 763
rect 653 729 669 763
rect 365 281 381 315
rect 415 281 449 463
rect 703 407 737 763
rect 785 729 787 763
rect 779 496 813 643
rect 847 587 881 780
rect 941 729 943 763
rect 991 497 1025 763
rect 1059 729 1075 763
rect 779 462 881 496
rect 483 281 499 315
rect 653 281 669 315
rect 703 281 737 373
rect 771 281 787 315
rect 847 264 881 462
rect 941 281 957 315
rect 991 281 1025 463
rect 1059 281 1075 315
rect 255 230 271 264
rect 305 230 321 264
rect 831 230 847 264
rect 881 230 897 264
rect 77 179 93 213
rect 195 179 211 213
rect 365 179 381 213
rect 483 179 499 213
rect 653 179 669 213
rect 771 179 787 213
rect 941 179 957 213
rect 1059 179 1075 213
rect 101 31 117 65
rect 219 31 253 65
rect 355 31 389 65
rect 491 31 525 65
rect 627 31 661 65
rect 763 31 797 65
rect 899 31 933 65
rect 1035 31 1051 65
<< viali >>
rect 151 1399 185 1433
rect 287 1399 321 1433
rect 423 1399 457 1433
rect 559 1399 593 1433
rect 695 1399 729 1433
rect 831 1399 865 1433
rect 967 1399 1001 1433
rect 79 1239 93 1273
rect 93 1239 113 1273
rect 463 1239 483 1273
rect 483 1239 497 1273
rect 655 1239 669 1273
rect 669 1239 689 1273
rect 1039 1239 1059 1273
rect 1059 1239 1073 1273
rect 175 1137 195 1171
rect 195 1137 209 1171
rect 367 1137 381 1171
rect 381 1137 401 1171
rect 751 1137 771 1171
rect 771 1137 785 1171
rect 943 1137 957 1171
rect 957 1137 977 1171
rect 79 1035 93 1069
rect 93 1035 113 1069
rect 463 1035 483 1069
rect 483 1035 497 1069
rect 655 1035 669 1069
rect 669 1035 689 1069
rect 1039 1035 1059 1069
rect 1059 1035 1073 1069
rect 175 933 195 967
rect 195 933 209 967
rect 367 933 381 967
rect 381 933 401 967
rect 751 933 771 967
rect 771 933 785 967
rect 943 933 957 967
rect 957 933 977 967
rect 79 831 93 865
rect 93 831 113 865
rect 463 831 483 865
rect 483 831 497 865
rect 655 831 669 865
rect 669 831 689 865
rect 1039 831 1059 865
rect 1059 831 1073 865
rect 175 729 195 763
rect 195 729 209 763
rect 367 729 381 763
rect 381 729 401 763
rect 271 643 305 677
rect 127 373 161 407
rect 271 553 305 587
rect 415 463 449 497
rect 751 729 771 763
rect 771 729 785 763
rect 779 643 813 677
rect 943 729 957 763
rect 957 729 977 763
rect 847 553 881 587
rect 703 373 737 407
rect 991 463 1025 497
rect 127 179 161 213
rect 415 179 449 213
rect 703 179 737 213
rect 991 179 1025 213
rect 151 31 185 65
rect 287 31 321 65
rect 423 31 457 65
rect 559 31 593 65
rect 695 31 729 65
rect 831 31 865 65
rect 967 31 1001 65
<< metal1 >>
rect 0 1433 1152 1472
rect 0 1399 151 1433
rect 185 1399 287 1433
rect 321 1399 423 1433
rect 457 1399 559 1433
rect 593 1399 695 1433
rect 729 1399 831 1433
rect 865 1399 967 1433
rect 1001 1399 1152 1433
rect 0 1376 1152 1399
rect 64 1282 128 1288
rect 64 1230 70 1282
rect 122 1230 128 1282
rect 64 1224 128 1230
rect 448 1282 512 1288
rect 448 1230 454 1282
rect 506 1230 512 1282
rect 448 1224 512 1230
rect 640 1282 704 1288
rect 640 1230 646 1282
rect 698 1230 704 1282
rect 640 1224 704 1230
rect 1024 1282 1088 1288
rect 1024 1230 1030 1282
rect 1082 1230 1088 1282
rect 1024 1224 1088 1230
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
rect 745 1171 791 1183
rect 745 1137 751 1171
rect 785 1137 791 1171
rect 448 1078 512 1084
rect 448 1026 454 1078
rect 506 1026 512 1078
rect 448 1020 512 1026
rect 640 1078 704 1084
rect 640 1026 646 1078
rect 698 1026 704 1078
rect 640 1020 704 1026
rect 361 933 367 967
rect 401 933 407 967
rect 361 763 407 933
rect 745 967 791 1137
rect 745 933 751 967
rect 785 933 791 967
rect 448 874 512 880
rect 448 822 454 874
rect 506 822 512 874
rect 448 816 512 822
rect 640 874 704 880
rect 640 822 646 874
rect 698 822 704 874
rect 640 816 704 822
rect 361 729 367 763
rect 401 729 407 763
rect 361 717 407 729
rect 745 763 791 933
rect 745 729 751 763
rect 785 729 791 763
rect 745 717 791 729
rect 937 1171 983 1183
rect 937 1137 943 1171
rect 977 1137 983 1171
rect 937 967 983 1137
rect 1024 1078 1088 1084
rect 1024 1026 1030 1078
rect 1082 1026 1088 1078
rect 1024 1020 1088 1026
rect 937 933 943 967
rect 977 933 983 967
rect 937 763 983 933
rect 1024 874 1088 880
rect 1024 822 1030 874
rect 1082 822 1088 874
rect 1024 816 1088 822
rect 937 729 943 763
rect 977 729 983 763
rect 937 717 983 729
rect 0 677 1152 683
rect 0 643 271 677
rect 305 643 779 677
rect 813 643 1152 677
rect 0 637 1152 643
rect 0 587 1152 593
rect 0 553 271 587
rect 305 553 847 587
rect 881 553 1152 587
rect 0 547 1152 553
rect 736 506 800 512
rect 736 503 742 506
rect 402 497 742 503
rect 402 463 415 497
rect 449 463 742 497
rect 402 457 742 463
rect 736 454 742 457
rect 794 503 800 506
rect 794 497 1038 503
rect 794 463 991 497
rect 1025 463 1038 497
rect 794 457 1038 463
rect 794 454 800 457
rect 736 448 800 454
rect 352 416 416 422
rect 352 413 358 416
rect 114 407 358 413
rect 114 373 127 407
rect 161 373 358 407
rect 114 367 358 373
rect 352 364 358 367
rect 410 413 416 416
rect 410 407 750 413
rect 410 373 703 407
rect 737 373 750 407
rect 410 367 750 373
rect 410 364 416 367
rect 352 358 416 364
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
rect 640 222 752 228
rect 640 170 646 222
rect 698 213 752 222
rect 698 179 703 213
rect 737 179 752 213
rect 698 170 752 179
rect 640 164 752 170
rect 976 222 1088 228
rect 976 213 1030 222
rect 976 179 991 213
rect 1025 179 1030 213
rect 976 170 1030 179
rect 1082 170 1088 222
rect 976 164 1088 170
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
rect 646 1273 698 1282
rect 646 1239 655 1273
rect 655 1239 689 1273
rect 689 1239 698 1273
rect 646 1230 698 1239
rect 1030 1273 1082 1282
rect 1030 1239 1039 1273
rect 1039 1239 1073 1273
rect 1073 1239 1082 1273
rect 1030 1230 1082 1239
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
rect 646 1069 698 1078
rect 646 1035 655 1069
rect 655 1035 689 1069
rect 689 1035 698 1069
rect 646 1026 698 1035
rect 454 865 506 874
rect 454 831 463 865
rect 463 831 497 865
rect 497 831 506 865
rect 454 822 506 831
rect 646 865 698 874
rect 646 831 655 865
rect 655 831 689 865
rect 689 831 698 865
rect 646 822 698 831
rect 1030 1069 1082 1078
rect 1030 1035 1039 1069
rect 1039 1035 1073 1069
rect 1073 1035 1082 1069
rect 1030 1026 1082 1035
rect 1030 865 1082 874
rect 1030 831 1039 865
rect 1039 831 1073 865
rect 1073 831 1082 865
rect 1030 822 1082 831
rect 742 454 794 506
rect 358 364 410 416
rect 70 170 122 222
rect 454 170 506 222
rect 646 170 698 222
rect 1030 170 1082 222
<< metal2 >>
rect 66 1288 126 1488
rect 450 1288 510 1488
rect 642 1288 702 1488
rect 1026 1288 1086 1488
rect 64 1282 128 1288
rect 64 1230 70 1282
rect 122 1230 128 1282
rect 64 1224 128 1230
rect 448 1282 512 1288
rect 448 1230 454 1282
rect 506 1230 512 1282
rect 448 1224 512 1230
rect 640 1282 704 1288
rect 640 1230 646 1282
rect 698 1230 704 1282
rect 640 1224 704 1230
rect 1024 1282 1088 1288
rect 1024 1230 1030 1282
rect 1082 1230 1088 1282
rect 1024 1224 1088 1230
rect 66 1084 126 1224
rect 450 1084 510 1224
rect 642 1084 702 1224
rect 1026 1084 1086 1224
rect 64 1078 128 1084
rect 64 1026 70 1078
rect 122 1026 128 1078
rect 64 1020 128 1026
rect 448 1078 512 1084
rect 448 1026 454 1078
rect 506 1026 512 1078
rect 448 1020 512 1026
rect 640 1078 704 1084
rect 640 1026 646 1078
rect 698 1026 704 1078
rect 640 1020 704 1026
rect 1024 1078 1088 1084
rect 1024 1026 1030 1078
rect 1082 1026 1088 1078
rect 1024 1020 1088 1026
rect 66 880 126 1020
rect 450 880 510 1020
rect 642 880 702 1020
rect 1026 880 1086 1020
rect 64 874 128 880
rect 64 822 70 874
rect 122 822 128 874
rect 64 816 128 822
rect 448 874 512 880
rect 448 822 454 874
rect 506 822 512 874
rect 448 816 512 822
rect 640 874 704 880
rect 640 822 646 874
rect 698 822 704 874
rect 640 816 704 822
rect 1024 874 1088 880
rect 1024 822 1030 874
rect 1082 822 1088 874
rect 1024 816 1088 822
rect 66 228 126 816
rect 352 416 416 422
rect 352 364 358 416
rect 410 364 416 416
rect 352 358 416 364
rect 64 222 128 228
rect 64 170 70 222
rect 122 170 128 222
rect 64 164 128 170
rect 354 0 414 358
rect 450 228 510 816
rect 642 228 702 816
rect 736 506 800 512
rect 736 454 742 506
rect 794 454 800 506
rect 736 448 800 454
rect 448 222 512 228
rect 448 170 454 222
rect 506 170 512 222
rect 448 164 512 170
rect 640 222 704 228
rect 640 170 646 222
rect 698 170 704 222
rect 640 164 704 170
rect 738 0 798 448
rect 1026 228 1086 816
rect 1024 222 1088 228
rect 1024 170 1030 222
rect 1082 170 1088 222
rect 1024 164 1088 170
<< comment >>
rect 0 0 1152 1488
<< labels >>
rlabel metal2 66 1428 126 1488 0 BL0
port 1 nsew
rlabel metal2 450 1428 510 1488 0 BLB0
port 2 nsew
rlabel metal2 642 1428 702 1488 0 BL1
port 3 nsew
rlabel metal2 1026 1428 1086 1488 0 BLB1
port 4 nsew
rlabel metal2 354 0 414 60 0 DL
port 5 nsew
rlabel metal2 738 0 798 60 0 DLB
port 6 nsew
rlabel metal1 0 637 60 683 0 CS
port 7 nsew
rlabel metal1 0 547 60 593 0 CSB
port 8 nsew
rlabel metal1 0 1376 60 1472 0 VDD
port 9 nsew
rlabel metal1 0 0 60 96 0 VSS
port 10 nsew
<< end >>
