# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-25 at d10f6c7. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 29 s, 748 points | 32 s, 748 points | 33 s, 748 points | 29 s, 748 points | 354 s, 11968 points (16) |
| buffer | buffer_285 | 29 s, 793 points | 31 s, 793 points | 37 s, 793 points | 32 s, 793 points |  |
| buffer | buffer_bands | 53 s, 1476 points | 63 s, 1476 points | 68 s, 1476 points | 63 s, 1476 points | 703 s, 23616 points (16) |
| buffer | buffer_fine0 | 63 s, 1882 points | 76 s, 1882 points | 81 s, 1882 points | 71 s, 1882 points | 468 s, 17120 points (16) |
| dco | dco | 437 s, 9495 points | 594 s, 9419 points | 543 s, 9437 points | 538 s, 9421 points |  |
| dco | dco_dnl | 2 s, 64 points | 9 s, 64 points | 1 s, 64 points | 1 s, 64 points |  |
| dco | dco_op | 6 s, 1 points | 12 s, 1 points | 7 s, 1 points | 8 s, 1 points |  |
| divider | divider_2200 | 989 s, 34204 points | 1043 s, 34204 points | 1125 s, 34204 points | 1322 s, 34204 points |  |
| divider | divider_2650 | 834 s, 28470 points | 836 s, 28470 points | 948 s, 28470 points | 1072 s, 28470 points |  |
| divider | divider_3100 | 721 s, 24402 points | 689 s, 24402 points | 831 s, 24402 points | 955 s, 24402 points |  |
| divider | drive_bands | 55 s, 1476 points | 64 s, 1476 points | 72 s, 1476 points | 67 s, 1476 points |  |
| divider | drive_fine0 | 98 s, 2694 points | 117 s, 2694 points | 125 s, 2694 points | 138 s, 2694 points |  |
| frontend | divider_2200 | 433 s, 14574 points | 451 s, 14574 points | 490 s, 14574 points | 570 s, 14574 points |  |
| frontend | divider_2650 | 381 s, 12175 points | 378 s, 12175 points | 411 s, 12175 points | 472 s, 12175 points |  |
| frontend | divider_3100 | 311 s, 10472 points | 302 s, 10472 points | 352 s, 10472 points | 411 s, 10472 points |  |
| frontend | drive_bands | 55 s, 1476 points | 61 s, 1476 points | 70 s, 1476 points | 66 s, 1476 points |  |
| frontend | drive_fine0 | 101 s, 2694 points | 114 s, 2694 points | 124 s, 2694 points | 133 s, 2694 points |  |
| loop | bias | 1 s, 2 points | 1 s, 2 points | 1 s, 2 points | 1 s, 2 points |  |
| loop | blocks_dco | 146 s, 2776 points | 273 s, 2721 points | 180 s, 2798 points | 186 s, 2729 points |  |
| loop | blocks_dco_op | 8 s, 1 points | 13 s, 1 points | 6 s, 1 points | 12 s, 1 points |  |
| loop | fit470 |  | 65 s, 3857 points |  |  |  |
| loop | fit484 | 75 s, 3857 points |  |  |  |  |
| loop | fit511 | 67 s, 3857 points | 58 s, 3857 points |  | 74 s, 3857 points |  |
| loop | fit512 | 59 s, 3857 points | 63 s, 3857 points |  | 78 s, 3857 points |  |
| loop | fit534 |  | 58 s, 3857 points |  |  |  |
| loop | fit544 |  |  |  | 80 s, 3857 points |  |
| loop | fit548 | 63 s, 3857 points |  |  |  |  |
| loop | fit594 |  |  | 83 s, 3857 points |  |  |
| loop | fit608 |  |  |  | 76 s, 3857 points |  |
| loop | fit639 |  |  | 77 s, 3857 points |  |  |
| loop | fit640 |  |  | 84 s, 3857 points |  |  |
| loop | fit658 |  |  | 84 s, 3857 points |  |  |
| loop | lock_band | 73 s, 1351 points | 150 s, 1118 points | 97 s, 1660 points | 68 s, 1172 points |  |
| loop | lock_band_op | 8 s, 1 points | 10 s, 1 points | 5 s, 1 points | 9 s, 1 points |  |
| loop | path | 43 s, 255 points | 38 s, 255 points | 44 s, 255 points | 36 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 1394 s, 82405 points | 1357 s, 81060 points | 1953 s, 84640 points | 1758 s, 81327 points |  |
| loop | tdc | 129 s, 657 points | 159 s, 798 points | 140 s, 567 points | 166 s, 783 points |  |
| loop | tran | 2170 s, 11362 points | 2074 s, 11255 points | 2872 s, 11778 points | 2606 s, 11291 points |  |
| model | blocks_dco | 105 s, 2776 points | 197 s, 2721 points | 153 s, 2798 points | 151 s, 2729 points |  |
| model | blocks_dco_op | 6 s, 1 points | 8 s, 1 points | 4 s, 1 points | 8 s, 1 points |  |
| model | dco_dnl | 1 s, 64 points | 8 s, 64 points | 1 s, 64 points | 1 s, 64 points |  |
| model | isf | 141 s, 5719 points | 164 s, 5719 points | 182 s, 5719 points | 190 s, 5719 points |  |
| model | noise | 5 s, 117 points | 112 s, 117 points | 6 s, 117 points | 7 s, 117 points |  |
| model | noise_op | 14 s, 3 points | 28 s, 3 points | 24 s, 3 points | 44 s, 3 points |  |
| model | restart | 221 s, 3872 points | 329 s, 3872 points | 313 s, 3872 points | 287 s, 3872 points |  |
| model | restart_op | 9 s, 1 points | 17 s, 1 points | 6 s, 1 points | 12 s, 1 points |  |
| model | tdc | 117 s, 657 points | 160 s, 798 points | 128 s, 567 points | 152 s, 783 points |  |
| tdc | tdc | 108 s, 816 points | 148 s, 873 points | 135 s, 766 points | 138 s, 865 points |  |
