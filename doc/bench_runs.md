# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-24 at commit 1b0da13 on an otherwise idle 8-core machine. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 14 s, 748 points | 18 s, 748 points | 16 s, 748 points | 18 s, 748 points | 208 s, 11968 points (16) |
| buffer | buffer_285 | 15 s, 793 points | 18 s, 793 points | 16 s, 793 points | 19 s, 793 points |  |
| buffer | buffer_bands | 26 s, 1476 points | 30 s, 1476 points | 33 s, 1476 points | 33 s, 1476 points | 384 s, 23616 points (16) |
| buffer | buffer_fine0 | 32 s, 1882 points | 36 s, 1882 points | 39 s, 1882 points | 43 s, 1882 points | 278 s, 17120 points (16) |
| dco | dco | 221 s, 9495 points | 311 s, 9419 points | 282 s, 9437 points | 273 s, 9421 points |  |
| dco | dco_dnl | 1 s, 64 points | 3 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 3 s, 1 points | 7 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| divider | divider_2200 | 485 s, 34204 points | 505 s, 34204 points | 562 s, 34204 points | 650 s, 34204 points |  |
| divider | divider_2650 | 407 s, 28470 points | 425 s, 28470 points | 475 s, 28470 points | 543 s, 28470 points |  |
| divider | divider_3100 | 325 s, 24402 points | 343 s, 24402 points | 370 s, 24402 points | 413 s, 24402 points |  |
| divider | drive_bands | 22 s, 1476 points | 27 s, 1476 points | 27 s, 1476 points | 26 s, 1476 points |  |
| divider | drive_fine0 | 36 s, 2694 points | 43 s, 2694 points | 49 s, 2694 points | 51 s, 2694 points |  |
| frontend | divider_2200 | 211 s, 14574 points | 224 s, 14574 points | 251 s, 14574 points | 294 s, 14574 points |  |
| frontend | divider_2650 | 177 s, 12175 points | 188 s, 12175 points | 210 s, 12175 points | 247 s, 12175 points |  |
| frontend | divider_3100 | 158 s, 10472 points | 165 s, 10472 points | 176 s, 10472 points | 201 s, 10472 points |  |
| frontend | drive_bands | 22 s, 1476 points | 25 s, 1476 points | 27 s, 1476 points | 27 s, 1476 points |  |
| frontend | drive_fine0 | 33 s, 2694 points | 45 s, 2694 points | 51 s, 2694 points | 52 s, 2694 points |  |
| loop | bias | 0 s, 2 points | 0 s, 2 points | 0 s, 2 points | 0 s, 2 points |  |
| loop | blocks_dco | 61 s, 2776 points | 100 s, 2721 points | 76 s, 2798 points | 67 s, 2729 points |  |
| loop | blocks_dco_op | 2 s, 1 points | 5 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| loop | fit468 |  | 19 s, 3857 points |  |  |  |
| loop | fit483 | 22 s, 3857 points |  |  |  |  |
| loop | fit511 | 20 s, 3857 points | 23 s, 3857 points |  | 26 s, 3857 points |  |
| loop | fit512 | 19 s, 3857 points | 22 s, 3857 points |  | 28 s, 3857 points |  |
| loop | fit532 |  | 21 s, 3857 points |  |  |  |
| loop | fit543 |  |  |  | 29 s, 3857 points |  |
| loop | fit547 | 23 s, 3857 points |  |  |  |  |
| loop | fit589 |  |  | 27 s, 3857 points |  |  |
| loop | fit607 |  |  |  | 29 s, 3857 points |  |
| loop | fit639 |  |  | 28 s, 3857 points |  |  |
| loop | fit640 |  |  | 28 s, 3857 points |  |  |
| loop | fit653 |  |  | 28 s, 3857 points |  |  |
| loop | lock_band | 30 s, 1351 points | 58 s, 1118 points | 42 s, 1660 points | 36 s, 1172 points |  |
| loop | lock_band_op | 3 s, 1 points | 7 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| loop | path | 22 s, 255 points | 21 s, 255 points | 22 s, 255 points | 18 s, 255 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | step | 422 s, 72838 points | 425 s, 75770 points | 662 s, 90605 points | 590 s, 85907 points |  |
| loop | tdc | 57 s, 657 points | 76 s, 798 points | 63 s, 567 points | 71 s, 783 points |  |
| loop | tran | 1064 s, 11385 points | 990 s, 11257 points | 1404 s, 11776 points | 1235 s, 11291 points |  |
| model | blocks_dco | 65 s, 2776 points | 107 s, 2721 points | 79 s, 2798 points | 76 s, 2729 points |  |
| model | blocks_dco_op | 3 s, 1 points | 6 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| model | isf | 69 s, 5719 points | 77 s, 5719 points | 84 s, 5719 points | 84 s, 5719 points |  |
| model | noise | 3 s, 117 points | 39 s, 117 points | 2 s, 117 points | 2 s, 117 points |  |
| model | noise_op | 8 s, 3 points | 7 s, 3 points | 9 s, 3 points | 12 s, 3 points |  |
| model | restart | 25 s, 890 points | 62 s, 890 points | 31 s, 890 points | 27 s, 890 points |  |
| model | restart_op | 3 s, 1 points | 7 s, 1 points | 3 s, 1 points | 6 s, 1 points |  |
| model | tdc | 58 s, 657 points | 78 s, 798 points | 64 s, 567 points | 76 s, 783 points |  |
| tdc | tdc | 72 s, 816 points | 86 s, 873 points | 83 s, 766 points | 84 s, 865 points |  |
