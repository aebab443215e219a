# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-24 at commit 4bc05d7 on an otherwise idle 8-core machine. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 14 s, 748 points | 17 s, 748 points | 15 s, 748 points | 16 s, 748 points | 206 s, 11968 points (16) |
| buffer | buffer_285 | 14 s, 793 points | 16 s, 793 points | 14 s, 793 points | 18 s, 793 points |  |
| buffer | buffer_bands | 27 s, 1476 points | 28 s, 1476 points | 31 s, 1476 points | 32 s, 1476 points | 375 s, 23616 points (16) |
| buffer | buffer_fine0 | 28 s, 1882 points | 38 s, 1882 points | 39 s, 1882 points | 39 s, 1882 points | 276 s, 17120 points (16) |
| dco | dco | 218 s, 9495 points | 296 s, 9419 points | 277 s, 9437 points | 270 s, 9421 points |  |
| dco | dco_dnl | 0 s, 64 points | 3 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 4 s, 1 points | 6 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| divider | divider_2200 | 465 s, 34204 points | 487 s, 34204 points | 547 s, 34204 points | 634 s, 34204 points |  |
| divider | divider_2650 | 394 s, 28470 points | 409 s, 28470 points | 449 s, 28470 points | 528 s, 28470 points |  |
| divider | divider_3100 | 329 s, 24402 points | 341 s, 24402 points | 378 s, 24402 points | 415 s, 24402 points |  |
| divider | drive_bands | 24 s, 1476 points | 28 s, 1476 points | 31 s, 1476 points | 33 s, 1476 points |  |
| divider | drive_fine0 | 42 s, 2694 points | 44 s, 2694 points | 48 s, 2694 points | 51 s, 2694 points |  |
| frontend | divider_2200 | 206 s, 14574 points | 216 s, 14574 points | 240 s, 14574 points | 283 s, 14574 points |  |
| frontend | divider_2650 | 175 s, 12175 points | 180 s, 12175 points | 196 s, 12175 points | 234 s, 12175 points |  |
| frontend | divider_3100 | 143 s, 10472 points | 159 s, 10472 points | 172 s, 10472 points | 200 s, 10472 points |  |
| frontend | drive_bands | 26 s, 1476 points | 29 s, 1476 points | 32 s, 1476 points | 31 s, 1476 points |  |
| frontend | drive_fine0 | 42 s, 2694 points | 42 s, 2694 points | 52 s, 2694 points | 56 s, 2694 points |  |
| loop | bias | 0 s, 2 points | 1 s, 2 points | 0 s, 2 points | 0 s, 2 points |  |
| loop | blocks_dco | 66 s, 2776 points | 105 s, 2721 points | 80 s, 2798 points | 71 s, 2729 points |  |
| loop | blocks_dco_op | 4 s, 1 points | 6 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| loop | fit468 |  | 24 s, 3857 points |  |  |  |
| loop | fit483 | 21 s, 3857 points |  |  |  |  |
| loop | fit511 | 20 s, 3857 points | 24 s, 3857 points |  | 30 s, 3857 points |  |
| loop | fit512 | 18 s, 3857 points | 22 s, 3857 points |  | 27 s, 3857 points |  |
| loop | fit532 |  | 24 s, 3857 points |  |  |  |
| loop | fit543 |  |  |  | 28 s, 3857 points |  |
| loop | fit547 | 21 s, 3857 points |  |  |  |  |
| loop | fit589 |  |  | 25 s, 3857 points |  |  |
| loop | fit607 |  |  |  | 29 s, 3857 points |  |
| loop | fit639 |  |  | 30 s, 3857 points |  |  |
| loop | fit640 |  |  | 30 s, 3857 points |  |  |
| loop | fit653 |  |  | 30 s, 3857 points |  |  |
| loop | lock_band | 26 s, 1351 points | 67 s, 1118 points | 43 s, 1660 points | 36 s, 1172 points |  |
| loop | lock_band_op | 3 s, 1 points | 6 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| loop | path | 21 s, 255 points | 20 s, 255 points | 24 s, 255 points | 20 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 425 s, 72838 points | 413 s, 75770 points | 638 s, 90605 points | 560 s, 85907 points |  |
| loop | tdc | 60 s, 657 points | 76 s, 798 points | 64 s, 567 points | 72 s, 783 points |  |
| loop | tran | 1022 s, 11385 points | 963 s, 11257 points | 1358 s, 11776 points | 1230 s, 11291 points |  |
| model | blocks_dco | 61 s, 2776 points | 97 s, 2721 points | 77 s, 2798 points | 75 s, 2729 points |  |
| model | blocks_dco_op | 3 s, 1 points | 7 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| model | isf | 69 s, 5719 points | 81 s, 5719 points | 91 s, 5719 points | 96 s, 5719 points |  |
| model | noise | 2 s, 117 points | 46 s, 117 points | 3 s, 117 points | 3 s, 117 points |  |
| model | noise_op | 10 s, 3 points | 9 s, 3 points | 10 s, 3 points | 13 s, 3 points |  |
| model | restart | 28 s, 890 points | 63 s, 890 points | 35 s, 890 points | 31 s, 890 points |  |
| model | restart_op | 4 s, 1 points | 7 s, 1 points | 3 s, 1 points | 6 s, 1 points |  |
| model | tdc | 59 s, 657 points | 81 s, 798 points | 66 s, 567 points | 76 s, 783 points |  |
| tdc | tdc | 72 s, 816 points | 86 s, 873 points | 78 s, 766 points | 82 s, 865 points |  |
