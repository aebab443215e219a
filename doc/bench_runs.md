# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-24 at commit 0365c8c on an otherwise idle 8-core machine. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 25 s, 748 points | 29 s, 748 points | 30 s, 748 points | 33 s, 748 points | 428 s, 11968 points (16) |
| buffer | buffer_285 | 26 s, 793 points | 30 s, 793 points | 35 s, 793 points | 34 s, 793 points |  |
| buffer | buffer_bands | 53 s, 1476 points | 52 s, 1476 points | 59 s, 1476 points | 60 s, 1476 points | 788 s, 23616 points (16) |
| buffer | buffer_fine0 | 56 s, 1882 points | 61 s, 1882 points | 75 s, 1882 points | 78 s, 1882 points | 582 s, 17120 points (16) |
| dco | dco | 398 s, 9495 points | 540 s, 9419 points | 509 s, 9437 points | 508 s, 9421 points |  |
| dco | dco_dnl | 1 s, 64 points | 6 s, 64 points | 1 s, 64 points | 1 s, 64 points |  |
| dco | dco_op | 6 s, 1 points | 11 s, 1 points | 5 s, 1 points | 9 s, 1 points |  |
| divider | divider_2200 | 964 s, 34204 points | 996 s, 34204 points | 1096 s, 34204 points | 1235 s, 34204 points |  |
| divider | divider_2650 | 809 s, 28470 points | 822 s, 28470 points | 916 s, 28470 points | 1042 s, 28470 points |  |
| divider | divider_3100 | 628 s, 24402 points | 615 s, 24402 points | 735 s, 24402 points | 844 s, 24402 points |  |
| divider | drive_bands | 55 s, 1476 points | 65 s, 1476 points | 71 s, 1476 points | 64 s, 1476 points |  |
| divider | drive_fine0 | 90 s, 2694 points | 102 s, 2694 points | 114 s, 2694 points | 128 s, 2694 points |  |
| frontend | divider_2200 | 410 s, 14574 points | 431 s, 14574 points | 478 s, 14574 points | 545 s, 14574 points |  |
| frontend | divider_2650 | 359 s, 12175 points | 368 s, 12175 points | 396 s, 12175 points | 446 s, 12175 points |  |
| frontend | divider_3100 | 288 s, 10472 points | 289 s, 10472 points | 339 s, 10472 points | 397 s, 10472 points |  |
| frontend | drive_bands | 54 s, 1476 points | 64 s, 1476 points | 65 s, 1476 points | 67 s, 1476 points |  |
| frontend | drive_fine0 | 92 s, 2694 points | 102 s, 2694 points | 116 s, 2694 points | 117 s, 2694 points |  |
| loop | bias | 1 s, 2 points | 2 s, 2 points | 1 s, 2 points | 1 s, 2 points |  |
| loop | blocks_dco | 140 s, 2776 points | 276 s, 2721 points | 184 s, 2798 points | 174 s, 2729 points |  |
| loop | blocks_dco_op | 9 s, 1 points | 17 s, 1 points | 6 s, 1 points | 10 s, 1 points |  |
| loop | fit470 |  | 60 s, 3857 points |  |  |  |
| loop | fit484 | 64 s, 3857 points |  |  |  |  |
| loop | fit511 | 66 s, 3857 points | 69 s, 3857 points |  | 84 s, 3857 points |  |
| loop | fit512 | 62 s, 3857 points | 62 s, 3857 points |  | 79 s, 3857 points |  |
| loop | fit534 |  | 66 s, 3857 points |  |  |  |
| loop | fit544 |  |  |  | 84 s, 3857 points |  |
| loop | fit548 | 65 s, 3857 points |  |  |  |  |
| loop | fit594 |  |  | 80 s, 3857 points |  |  |
| loop | fit608 |  |  |  | 75 s, 3857 points |  |
| loop | fit639 |  |  | 87 s, 3857 points |  |  |
| loop | fit640 |  |  | 80 s, 3857 points |  |  |
| loop | fit658 |  |  | 84 s, 3857 points |  |  |
| loop | lock_band | 65 s, 1351 points | 165 s, 1118 points | 98 s, 1660 points | 74 s, 1172 points |  |
| loop | lock_band_op | 8 s, 1 points | 12 s, 1 points | 6 s, 1 points | 10 s, 1 points |  |
| loop | path | 43 s, 255 points | 40 s, 255 points | 41 s, 255 points | 40 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 1363 s, 82405 points | 1255 s, 81060 points | 1814 s, 84640 points | 1612 s, 81327 points |  |
| loop | tdc | 122 s, 657 points | 154 s, 798 points | 139 s, 567 points | 152 s, 783 points |  |
| loop | tran | 2086 s, 11362 points | 2001 s, 11255 points | 2817 s, 11778 points | 2539 s, 11291 points |  |
| model | blocks_dco | 109 s, 2776 points | 200 s, 2721 points | 157 s, 2798 points | 156 s, 2729 points |  |
| model | blocks_dco_op | 7 s, 1 points | 10 s, 1 points | 6 s, 1 points | 8 s, 1 points |  |
| model | isf | 154 s, 5719 points | 173 s, 5719 points | 195 s, 5719 points | 189 s, 5719 points |  |
| model | noise | 6 s, 117 points | 110 s, 117 points | 7 s, 117 points | 6 s, 117 points |  |
| model | noise_op | 18 s, 3 points | 26 s, 3 points | 34 s, 3 points | 33 s, 3 points |  |
| model | restart | 51 s, 890 points | 132 s, 890 points | 74 s, 890 points | 56 s, 890 points |  |
| model | restart_op | 8 s, 1 points | 16 s, 1 points | 7 s, 1 points | 12 s, 1 points |  |
| model | tdc | 112 s, 657 points | 159 s, 798 points | 140 s, 567 points | 160 s, 783 points |  |
| tdc | tdc | 142 s, 816 points | 162 s, 873 points | 150 s, 766 points | 160 s, 865 points |  |
