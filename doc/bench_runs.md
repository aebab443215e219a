# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-25 at 88ff585. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 12 s, 748 points | 11 s, 748 points | 13 s, 748 points | 12 s, 748 points | 170 s, 11968 points (16) |
| buffer | buffer_285 | 11 s, 793 points | 11 s, 793 points | 13 s, 793 points | 13 s, 793 points |  |
| buffer | buffer_bands | 24 s, 1476 points | 22 s, 1476 points | 30 s, 1476 points | 31 s, 1476 points | 316 s, 23616 points (16) |
| buffer | buffer_fine0 | 27 s, 1882 points | 28 s, 1882 points | 34 s, 1882 points | 36 s, 1882 points | 221 s, 17120 points (16) |
| dco | dco | 182 s, 9495 points | 237 s, 9419 points | 227 s, 9437 points | 256 s, 9421 points |  |
| dco | dco_dnl | 1 s, 64 points | 4 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 3 s, 1 points | 6 s, 1 points | 3 s, 1 points | 5 s, 1 points |  |
| divider | divider_2200 | 445 s, 34204 points | 480 s, 34204 points | 530 s, 34204 points | 624 s, 34204 points |  |
| divider | divider_2650 | 378 s, 28470 points | 388 s, 28470 points | 436 s, 28470 points | 505 s, 28470 points |  |
| divider | divider_3100 | 341 s, 24402 points | 326 s, 24402 points | 376 s, 24402 points | 408 s, 24402 points |  |
| divider | drive_bands | 20 s, 1476 points | 23 s, 1476 points | 26 s, 1476 points | 24 s, 1476 points |  |
| divider | drive_fine0 | 31 s, 2694 points | 36 s, 2694 points | 45 s, 2694 points | 46 s, 2694 points |  |
| frontend | divider_2200 | 201 s, 14574 points | 214 s, 14574 points | 235 s, 14574 points | 274 s, 14574 points |  |
| frontend | divider_2650 | 170 s, 12175 points | 175 s, 12175 points | 199 s, 12175 points | 224 s, 12175 points |  |
| frontend | divider_3100 | 138 s, 10472 points | 135 s, 10472 points | 156 s, 10472 points | 170 s, 10472 points |  |
| frontend | drive_bands | 21 s, 1476 points | 21 s, 1476 points | 24 s, 1476 points | 25 s, 1476 points |  |
| frontend | drive_fine0 | 33 s, 2694 points | 38 s, 2694 points | 41 s, 2694 points | 44 s, 2694 points |  |
| loop | bias | 0 s, 2 points | 1 s, 2 points | 0 s, 2 points | 0 s, 2 points |  |
| loop | blocks_dco | 50 s, 2776 points | 99 s, 2721 points | 69 s, 2798 points | 66 s, 2729 points |  |
| loop | blocks_dco_op | 3 s, 1 points | 7 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| loop | fit470 |  | 28 s, 3857 points |  |  |  |
| loop | fit484 | 29 s, 3857 points |  |  |  |  |
| loop | fit511 | 31 s, 3857 points | 31 s, 3857 points |  | 35 s, 3857 points |  |
| loop | fit512 | 28 s, 3857 points | 25 s, 3857 points |  | 37 s, 3857 points |  |
| loop | fit534 |  | 30 s, 3857 points |  |  |  |
| loop | fit544 |  |  |  | 36 s, 3857 points |  |
| loop | fit548 | 28 s, 3857 points |  |  |  |  |
| loop | fit594 |  |  | 37 s, 3857 points |  |  |
| loop | fit608 |  |  |  | 38 s, 3857 points |  |
| loop | fit639 |  |  | 41 s, 3857 points |  |  |
| loop | fit640 |  |  | 38 s, 3857 points |  |  |
| loop | fit658 |  |  | 37 s, 3857 points |  |  |
| loop | lock_band | 34 s, 1351 points | 74 s, 1118 points | 47 s, 1660 points | 35 s, 1172 points |  |
| loop | lock_band_op | 4 s, 1 points | 6 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| loop | path | 24 s, 255 points | 22 s, 255 points | 26 s, 255 points | 22 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 559 s, 82405 points | 525 s, 81060 points | 730 s, 84640 points | 668 s, 81327 points |  |
| loop | tdc | 60 s, 657 points | 88 s, 798 points | 68 s, 567 points | 79 s, 783 points |  |
| loop | tran | 1136 s, 11362 points | 1081 s, 11255 points | 1597 s, 11778 points | 1382 s, 11291 points |  |
| model | blocks_dco | 56 s, 2776 points | 95 s, 2721 points | 79 s, 2798 points | 75 s, 2729 points |  |
| model | blocks_dco_op | 4 s, 1 points | 6 s, 1 points | 2 s, 1 points | 5 s, 1 points |  |
| model | dco_dnl | 0 s, 64 points | 3 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| model | isf | 69 s, 5719 points | 79 s, 5719 points | 88 s, 5719 points | 86 s, 5719 points |  |
| model | noise | 3 s, 117 points | 56 s, 117 points | 3 s, 117 points | 3 s, 117 points |  |
| model | noise_op | 8 s, 3 points | 12 s, 3 points | 12 s, 3 points | 14 s, 3 points |  |
| model | restart | 111 s, 3872 points | 163 s, 3872 points | 156 s, 3872 points | 140 s, 3872 points |  |
| model | restart_op | 4 s, 1 points | 8 s, 1 points | 3 s, 1 points | 6 s, 1 points |  |
| model | tdc | 65 s, 657 points | 92 s, 798 points | 75 s, 567 points | 92 s, 783 points |  |
| tdc | tdc | 80 s, 816 points | 98 s, 873 points | 92 s, 766 points | 88 s, 865 points |  |
