# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-26 at e6a3d95. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 11 s, 748 points | 12 s, 748 points | 13 s, 748 points | 14 s, 748 points | 189 s, 11968 points (16) |
| buffer | buffer_285 | 18 s, 793 points | 14 s, 793 points | 13 s, 793 points | 14 s, 793 points |  |
| buffer | buffer_bands | 24 s, 1476 points | 22 s, 1476 points | 24 s, 1476 points | 24 s, 1476 points | 330 s, 23616 points (16) |
| buffer | buffer_fine0 | 24 s, 1882 points | 32 s, 1882 points | 36 s, 1882 points | 34 s, 1882 points | 237 s, 17120 points (16) |
| dco | dco | 198 s, 9495 points | 248 s, 9419 points | 242 s, 9437 points | 240 s, 9421 points |  |
| dco | dco_dnl | 0 s, 64 points | 3 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 4 s, 1 points | 7 s, 1 points | 4 s, 1 points | 4 s, 1 points |  |
| divider | divider_2200 | 453 s, 34204 points | 476 s, 34204 points | 519 s, 34204 points | 601 s, 34204 points |  |
| divider | divider_2650 | 378 s, 28470 points | 385 s, 28470 points | 442 s, 28470 points | 496 s, 28470 points |  |
| divider | divider_3100 | 329 s, 24402 points | 327 s, 24402 points | 375 s, 24402 points | 437 s, 24402 points |  |
| divider | drive_bands | 20 s, 1476 points | 22 s, 1476 points | 25 s, 1476 points | 23 s, 1476 points |  |
| divider | drive_fine0 | 31 s, 2694 points | 34 s, 2694 points | 40 s, 2694 points | 44 s, 2694 points |  |
| frontend | divider_2200 | 194 s, 14574 points | 203 s, 14574 points | 226 s, 14574 points | 264 s, 14574 points |  |
| frontend | divider_2650 | 165 s, 12175 points | 167 s, 12175 points | 191 s, 12175 points | 217 s, 12175 points |  |
| frontend | divider_3100 | 142 s, 10472 points | 140 s, 10472 points | 166 s, 10472 points | 190 s, 10472 points |  |
| frontend | drive_bands | 21 s, 1476 points | 23 s, 1476 points | 27 s, 1476 points | 23 s, 1476 points |  |
| frontend | drive_fine0 | 35 s, 2694 points | 35 s, 2694 points | 40 s, 2694 points | 45 s, 2694 points |  |
| loop | bias | 0 s, 2 points | 1 s, 2 points | 0 s, 2 points | 1 s, 2 points |  |
| loop | blocks_dco | 54 s, 2776 points | 94 s, 2721 points | 65 s, 2798 points | 64 s, 2729 points |  |
| loop | blocks_dco_op | 3 s, 1 points | 7 s, 1 points | 3 s, 1 points | 5 s, 1 points |  |
| loop | fit470 |  | 27 s, 3857 points |  |  |  |
| loop | fit484 | 27 s, 3857 points |  |  |  |  |
| loop | fit511 | 28 s, 3857 points | 28 s, 3857 points |  | 32 s, 3857 points |  |
| loop | fit512 | 28 s, 3857 points | 25 s, 3857 points |  | 34 s, 3857 points |  |
| loop | fit534 |  | 26 s, 3857 points |  |  |  |
| loop | fit544 |  |  |  | 32 s, 3857 points |  |
| loop | fit548 | 28 s, 3857 points |  |  |  |  |
| loop | fit594 |  |  | 34 s, 3857 points |  |  |
| loop | fit608 |  |  |  | 32 s, 3857 points |  |
| loop | fit639 |  |  | 34 s, 3857 points |  |  |
| loop | fit640 |  |  | 35 s, 3857 points |  |  |
| loop | fit658 |  |  | 36 s, 3857 points |  |  |
| loop | lock_band | 29 s, 1351 points | 65 s, 1118 points | 46 s, 1660 points | 33 s, 1172 points |  |
| loop | lock_band_op | 3 s, 1 points | 6 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| loop | path | 23 s, 255 points | 23 s, 255 points | 23 s, 255 points | 21 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 578 s, 82405 points | 542 s, 81060 points | 749 s, 84640 points | 674 s, 81327 points |  |
| loop | tdc | 62 s, 657 points | 82 s, 798 points | 68 s, 567 points | 77 s, 783 points |  |
| loop | tran | 1170 s, 11362 points | 1129 s, 11255 points | 1600 s, 11778 points | 1448 s, 11291 points |  |
| model | blocks_dco | 59 s, 2776 points | 109 s, 2721 points | 79 s, 2798 points | 74 s, 2729 points |  |
| model | blocks_dco_op | 3 s, 1 points | 6 s, 1 points | 2 s, 1 points | 5 s, 1 points |  |
| model | dco_dnl | 1 s, 64 points | 4 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| model | isf | 61 s, 5719 points | 75 s, 5719 points | 78 s, 5719 points | 82 s, 5719 points |  |
| model | noise | 4 s, 117 points | 52 s, 117 points | 3 s, 117 points | 4 s, 117 points |  |
| model | noise_op | 7 s, 3 points | 9 s, 3 points | 9 s, 3 points | 14 s, 3 points |  |
| model | restart | 102 s, 3872 points | 159 s, 3872 points | 123 s, 3872 points | 115 s, 3872 points |  |
| model | restart_op | 5 s, 1 points | 7 s, 1 points | 3 s, 1 points | 5 s, 1 points |  |
| model | tdc | 70 s, 657 points | 91 s, 798 points | 73 s, 567 points | 89 s, 783 points |  |
| tdc | tdc | 72 s, 816 points | 93 s, 873 points | 96 s, 766 points | 91 s, 865 points |  |
