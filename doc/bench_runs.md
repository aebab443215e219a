# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in clean-clone .ci/run of 2026-12-23 at commit 8536cee on an otherwise idle 8-core machine. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 12 s, 748 points | 16 s, 748 points | 15 s, 748 points | 16 s, 748 points | 187 s, 11968 points (16) |
| buffer | buffer_285 | 13 s, 793 points | 18 s, 793 points | 16 s, 793 points | 15 s, 793 points |  |
| buffer | buffer_bands | 26 s, 1476 points | 28 s, 1476 points | 30 s, 1476 points | 29 s, 1476 points | 343 s, 23616 points (16) |
| buffer | buffer_fine0 | 27 s, 1882 points | 34 s, 1882 points | 39 s, 1882 points | 43 s, 1882 points | 252 s, 17120 points (16) |
| dco | dco | 221 s, 9495 points | 296 s, 9419 points | 277 s, 9437 points | 274 s, 9421 points |  |
| dco | dco_dnl | 1 s, 64 points | 3 s, 64 points | 0 s, 64 points | 0 s, 64 points |  |
| dco | dco_op | 4 s, 1 points | 7 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| divider | divider_2200 | 470 s, 34204 points | 487 s, 34204 points | 532 s, 34204 points | 602 s, 34204 points |  |
| divider | divider_2650 | 402 s, 28470 points | 413 s, 28470 points | 454 s, 28470 points | 522 s, 28470 points |  |
| divider | divider_3100 | 276 s, 24402 points | 282 s, 24402 points | 307 s, 24402 points | 348 s, 24402 points |  |
| divider | drive_bands | 25 s, 1476 points | 27 s, 1476 points | 29 s, 1476 points | 29 s, 1476 points |  |
| divider | drive_fine0 | 36 s, 2694 points | 39 s, 2694 points | 47 s, 2694 points | 46 s, 2694 points |  |
| frontend | divider_2200 | 216 s, 14574 points | 224 s, 14574 points | 246 s, 14574 points | 295 s, 14574 points |  |
| frontend | divider_2650 | 186 s, 12175 points | 192 s, 12175 points | 208 s, 12175 points | 250 s, 12175 points |  |
| frontend | divider_3100 | 145 s, 10472 points | 153 s, 10472 points | 170 s, 10472 points | 181 s, 10472 points |  |
| frontend | drive_bands | 24 s, 1476 points | 26 s, 1476 points | 28 s, 1476 points | 28 s, 1476 points |  |
| frontend | drive_fine0 | 35 s, 2694 points | 40 s, 2694 points | 45 s, 2694 points | 52 s, 2694 points |  |
| loop | bias | 0 s, 1 points | 0 s, 1 points | 0 s, 1 points | 0 s, 1 points |  |
| loop | blocks_dco | 53 s, 2776 points | 82 s, 2721 points | 63 s, 2798 points | 60 s, 2729 points |  |
| loop | blocks_dco_op | 3 s, 1 points | 5 s, 1 points | 2 s, 1 points | 3 s, 1 points |  |
| loop | lock_band | 23 s, 1351 points | 48 s, 1118 points | 40 s, 1660 points | 27 s, 1172 points |  |
| loop | lock_band_op | 2 s, 1 points | 6 s, 1 points | 2 s, 1 points | 3 s, 1 points |  |
| loop | path | 19 s, 255 points | 19 s, 255 points | 19 s, 255 points | 17 s, 255 points |  |
| loop | restart | 1 s, 1338 points | 2 s, 1284 points | 1 s, 1392 points | 1 s, 1341 points |  |
| loop | settle | 1504 s, 17185 points | 1145 s, 12663 points | 1560 s, 18260 points | 1270 s, 13999 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | tdc | 54 s, 657 points | 73 s, 798 points | 59 s, 567 points | 72 s, 783 points |  |
| loop | tran | 1040 s, 11385 points | 973 s, 11257 points | 1354 s, 11776 points | 1218 s, 11291 points |  |
| model | blocks_dco | 46 s, 2776 points | 80 s, 2721 points | 67 s, 2798 points | 62 s, 2729 points |  |
| model | blocks_dco_op | 2 s, 1 points | 4 s, 1 points | 2 s, 1 points | 3 s, 1 points |  |
| model | isf | 55 s, 5719 points | 58 s, 5719 points | 65 s, 5719 points | 69 s, 5719 points |  |
| model | noise | 2 s, 117 points | 32 s, 117 points | 2 s, 117 points | 2 s, 117 points |  |
| model | noise_op | 6 s, 3 points | 7 s, 3 points | 7 s, 3 points | 9 s, 3 points |  |
| model | restart | 20 s, 890 points | 51 s, 890 points | 27 s, 890 points | 21 s, 890 points |  |
| model | restart_op | 3 s, 1 points | 5 s, 1 points | 2 s, 1 points | 4 s, 1 points |  |
| model | tdc | 55 s, 657 points | 73 s, 798 points | 58 s, 567 points | 71 s, 783 points |  |
| tdc | tdc | 70 s, 816 points | 76 s, 873 points | 71 s, 766 points | 74 s, 865 points |  |
