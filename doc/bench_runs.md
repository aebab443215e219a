# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-25 at 81534ec. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 13 s, 748 points | 16 s, 748 points | 15 s, 748 points | 17 s, 748 points | 214 s, 11968 points (16) |
| buffer | buffer_285 | 15 s, 793 points | 18 s, 793 points | 17 s, 793 points | 19 s, 793 points |  |
| buffer | buffer_bands | 23 s, 1476 points | 30 s, 1476 points | 33 s, 1476 points | 29 s, 1476 points | 398 s, 23616 points (16) |
| buffer | buffer_fine0 | 33 s, 1882 points | 32 s, 1882 points | 39 s, 1882 points | 40 s, 1882 points | 280 s, 17120 points (16) |
| dco | dco | 227 s, 9495 points | 299 s, 9419 points | 277 s, 9437 points | 284 s, 9421 points |  |
| dco | dco_dnl | 1 s, 64 points | 4 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 3 s, 1 points | 8 s, 1 points | 4 s, 1 points | 5 s, 1 points |  |
| divider | divider_2200 | 626 s, 34204 points | 678 s, 34204 points | 721 s, 34204 points | 833 s, 34204 points |  |
| divider | divider_2650 | 527 s, 28470 points | 534 s, 28470 points | 614 s, 28470 points | 690 s, 28470 points |  |
| divider | divider_3100 | 429 s, 24402 points | 432 s, 24402 points | 466 s, 24402 points | 508 s, 24402 points |  |
| divider | drive_bands | 27 s, 1476 points | 30 s, 1476 points | 40 s, 1476 points | 36 s, 1476 points |  |
| divider | drive_fine0 | 53 s, 2694 points | 57 s, 2694 points | 68 s, 2694 points | 72 s, 2694 points |  |
| frontend | divider_2200 | 281 s, 14574 points | 303 s, 14574 points | 324 s, 14574 points | 368 s, 14574 points |  |
| frontend | divider_2650 | 236 s, 12175 points | 252 s, 12175 points | 277 s, 12175 points | 305 s, 12175 points |  |
| frontend | divider_3100 | 196 s, 10472 points | 190 s, 10472 points | 217 s, 10472 points | 248 s, 10472 points |  |
| frontend | drive_bands | 26 s, 1476 points | 31 s, 1476 points | 35 s, 1476 points | 35 s, 1476 points |  |
| frontend | drive_fine0 | 51 s, 2694 points | 54 s, 2694 points | 66 s, 2694 points | 68 s, 2694 points |  |
| loop | bias | 0 s, 2 points | 1 s, 2 points | 1 s, 2 points | 1 s, 2 points |  |
| loop | blocks_dco | 78 s, 2776 points | 136 s, 2721 points | 102 s, 2798 points | 99 s, 2729 points |  |
| loop | blocks_dco_op | 5 s, 1 points | 8 s, 1 points | 4 s, 1 points | 5 s, 1 points |  |
| loop | fit470 |  | 44 s, 3857 points |  |  |  |
| loop | fit484 | 41 s, 3857 points |  |  |  |  |
| loop | fit511 | 43 s, 3857 points | 44 s, 3857 points |  | 57 s, 3857 points |  |
| loop | fit512 | 43 s, 3857 points | 39 s, 3857 points |  | 50 s, 3857 points |  |
| loop | fit534 |  | 44 s, 3857 points |  |  |  |
| loop | fit544 |  |  |  | 55 s, 3857 points |  |
| loop | fit548 | 41 s, 3857 points |  |  |  |  |
| loop | fit594 |  |  | 54 s, 3857 points |  |  |
| loop | fit608 |  |  |  | 50 s, 3857 points |  |
| loop | fit639 |  |  | 59 s, 3857 points |  |  |
| loop | fit640 |  |  | 49 s, 3857 points |  |  |
| loop | fit658 |  |  | 54 s, 3857 points |  |  |
| loop | lock_band | 43 s, 1351 points | 102 s, 1118 points | 65 s, 1660 points | 47 s, 1172 points |  |
| loop | lock_band_op | 4 s, 1 points | 9 s, 1 points | 3 s, 1 points | 6 s, 1 points |  |
| loop | path | 30 s, 255 points | 29 s, 255 points | 33 s, 255 points | 27 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 782 s, 82405 points | 716 s, 81060 points | 981 s, 84640 points | 889 s, 81327 points |  |
| loop | tdc | 82 s, 657 points | 108 s, 798 points | 88 s, 567 points | 101 s, 783 points |  |
| loop | tran | 1357 s, 11362 points | 1274 s, 11255 points | 1829 s, 11778 points | 1637 s, 11291 points |  |
| model | blocks_dco | 69 s, 2776 points | 129 s, 2721 points | 96 s, 2798 points | 93 s, 2729 points |  |
| model | blocks_dco_op | 4 s, 1 points | 7 s, 1 points | 3 s, 1 points | 6 s, 1 points |  |
| model | dco_dnl | 1 s, 64 points | 4 s, 64 points | 0 s, 64 points | 1 s, 64 points |  |
| model | isf | 86 s, 5719 points | 93 s, 5719 points | 102 s, 5719 points | 93 s, 5719 points |  |
| model | noise | 3 s, 117 points | 57 s, 117 points | 4 s, 117 points | 3 s, 117 points |  |
| model | noise_op | 7 s, 3 points | 11 s, 3 points | 11 s, 3 points | 16 s, 3 points |  |
| model | restart | 31 s, 890 points | 67 s, 890 points | 36 s, 890 points | 33 s, 890 points |  |
| model | restart_op | 4 s, 1 points | 9 s, 1 points | 3 s, 1 points | 6 s, 1 points |  |
| model | tdc | 76 s, 657 points | 100 s, 798 points | 82 s, 567 points | 99 s, 783 points |  |
| tdc | tdc | 89 s, 816 points | 109 s, 873 points | 97 s, 766 points | 101 s, 865 points |  |
