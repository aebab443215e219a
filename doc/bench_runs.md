# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-23 at commit 7fe0ead on an otherwise idle 8-core machine. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 13 s, 748 points | 15 s, 748 points | 17 s, 748 points | 19 s, 748 points | 210 s, 11968 points (16) |
| buffer | buffer_285 | 14 s, 793 points | 19 s, 793 points | 17 s, 793 points | 19 s, 793 points |  |
| buffer | buffer_bands | 27 s, 1476 points | 27 s, 1476 points | 32 s, 1476 points | 29 s, 1476 points | 402 s, 23616 points (16) |
| buffer | buffer_fine0 | 29 s, 1882 points | 35 s, 1882 points | 39 s, 1882 points | 43 s, 1882 points | 278 s, 17120 points (16) |
| dco | dco | 210 s, 9495 points | 282 s, 9419 points | 256 s, 9437 points | 255 s, 9421 points |  |
| dco | dco_dnl | 0 s, 64 points | 3 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 4 s, 1 points | 7 s, 1 points | 4 s, 1 points | 4 s, 1 points |  |
| divider | divider_2200 | 463 s, 34204 points | 483 s, 34204 points | 540 s, 34204 points | 627 s, 34204 points |  |
| divider | divider_2650 | 400 s, 28470 points | 409 s, 28470 points | 455 s, 28470 points | 524 s, 28470 points |  |
| divider | divider_3100 | 314 s, 24402 points | 331 s, 24402 points | 354 s, 24402 points | 400 s, 24402 points |  |
| divider | drive_bands | 25 s, 1476 points | 21 s, 1476 points | 27 s, 1476 points | 26 s, 1476 points |  |
| divider | drive_fine0 | 34 s, 2694 points | 46 s, 2694 points | 45 s, 2694 points | 50 s, 2694 points |  |
| frontend | divider_2200 | 188 s, 14574 points | 203 s, 14574 points | 227 s, 14574 points | 272 s, 14574 points |  |
| frontend | divider_2650 | 161 s, 12175 points | 167 s, 12175 points | 189 s, 12175 points | 221 s, 12175 points |  |
| frontend | divider_3100 | 148 s, 10472 points | 162 s, 10472 points | 182 s, 10472 points | 210 s, 10472 points |  |
| frontend | drive_bands | 20 s, 1476 points | 26 s, 1476 points | 24 s, 1476 points | 29 s, 1476 points |  |
| frontend | drive_fine0 | 36 s, 2694 points | 43 s, 2694 points | 46 s, 2694 points | 45 s, 2694 points |  |
| loop | bias | 0 s, 1 points | 0 s, 1 points | 0 s, 1 points | 0 s, 1 points |  |
| loop | blocks_dco | 60 s, 2776 points | 82 s, 2721 points | 67 s, 2798 points | 58 s, 2729 points |  |
| loop | blocks_dco_op | 4 s, 1 points | 7 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| loop | lock_band | 25 s, 1351 points | 58 s, 1118 points | 42 s, 1660 points | 32 s, 1172 points |  |
| loop | lock_band_op | 2 s, 1 points | 5 s, 1 points | 2 s, 1 points | 3 s, 1 points |  |
| loop | path | 21 s, 255 points | 20 s, 255 points | 22 s, 255 points | 19 s, 255 points |  |
| loop | restart | 2 s, 1338 points | 1 s, 1284 points | 2 s, 1392 points | 1 s, 1341 points |  |
| loop | settle | 1678 s, 17185 points | 1241 s, 12663 points | 1766 s, 18260 points | 1402 s, 13999 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | tdc | 51 s, 657 points | 78 s, 798 points | 58 s, 567 points | 72 s, 783 points |  |
| loop | tran | 1146 s, 11385 points | 1107 s, 11257 points | 1589 s, 11776 points | 1355 s, 11291 points |  |
| model | blocks_dco | 58 s, 2776 points | 100 s, 2721 points | 74 s, 2798 points | 79 s, 2729 points |  |
| model | blocks_dco_op | 4 s, 1 points | 6 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| model | isf | 74 s, 5719 points | 73 s, 5719 points | 85 s, 5719 points | 82 s, 5719 points |  |
| model | noise | 2 s, 117 points | 33 s, 117 points | 2 s, 117 points | 2 s, 117 points |  |
| model | noise_op | 8 s, 3 points | 6 s, 3 points | 7 s, 3 points | 9 s, 3 points |  |
| model | restart | 23 s, 890 points | 48 s, 890 points | 27 s, 890 points | 23 s, 890 points |  |
| model | restart_op | 4 s, 1 points | 5 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| model | tdc | 59 s, 657 points | 75 s, 798 points | 65 s, 567 points | 74 s, 783 points |  |
| tdc | tdc | 71 s, 816 points | 84 s, 873 points | 80 s, 766 points | 82 s, 865 points |  |
