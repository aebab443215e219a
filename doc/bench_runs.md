# Cost of each simulator run

<!-- made by scripts/bench_cost.py -->
CPU seconds of user time and time points of each ngspice run, read from each bench's log in the clean-clone .ci/run of 2026-12-23 at commit 04cf091 on an otherwise idle 8-core machine. Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.

| Bench | Run | tt | ss_hot | ff_cold | ss_cold | Other runs |
|---|---|---:|---:|---:|---:|---:|
| buffer | buffer_240 | 15 s, 748 points | 18 s, 748 points | 18 s, 748 points | 21 s, 748 points | 189 s, 11968 points (16) |
| buffer | buffer_285 | 15 s, 793 points | 18 s, 793 points | 19 s, 793 points | 17 s, 793 points |  |
| buffer | buffer_bands | 24 s, 1476 points | 29 s, 1476 points | 32 s, 1476 points | 31 s, 1476 points | 373 s, 23616 points (16) |
| buffer | buffer_fine0 | 36 s, 1882 points | 34 s, 1882 points | 43 s, 1882 points | 45 s, 1882 points | 258 s, 17120 points (16) |
| dco | dco | 198 s, 9495 points | 284 s, 9419 points | 286 s, 9437 points | 273 s, 9421 points |  |
| dco | dco_dnl | 1 s, 64 points | 4 s, 64 points | 0 s, 64 points | 1 s, 64 points |  |
| dco | dco_op | 3 s, 1 points | 6 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| divider | divider_2200 | 494 s, 34204 points | 500 s, 34204 points | 556 s, 34204 points | 628 s, 34204 points |  |
| divider | divider_2650 | 430 s, 28470 points | 442 s, 28470 points | 470 s, 28470 points | 528 s, 28470 points |  |
| divider | divider_3100 | 284 s, 24402 points | 286 s, 24402 points | 313 s, 24402 points | 354 s, 24402 points |  |
| divider | drive_bands | 20 s, 1476 points | 20 s, 1476 points | 24 s, 1476 points | 26 s, 1476 points |  |
| divider | drive_fine0 | 44 s, 2694 points | 41 s, 2694 points | 54 s, 2694 points | 55 s, 2694 points |  |
| frontend | divider_2200 | 218 s, 14574 points | 223 s, 14574 points | 256 s, 14574 points | 302 s, 14574 points |  |
| frontend | divider_2650 | 174 s, 12175 points | 183 s, 12175 points | 212 s, 12175 points | 240 s, 12175 points |  |
| frontend | divider_3100 | 179 s, 10472 points | 177 s, 10472 points | 196 s, 10472 points | 206 s, 10472 points |  |
| frontend | drive_bands | 18 s, 1476 points | 21 s, 1476 points | 24 s, 1476 points | 25 s, 1476 points |  |
| frontend | drive_fine0 | 36 s, 2694 points | 43 s, 2694 points | 52 s, 2694 points | 56 s, 2694 points |  |
| loop | bias | 0 s, 1 points | 0 s, 1 points | 0 s, 1 points | 0 s, 1 points |  |
| loop | blocks_dco | 30 s, 1666 points | 58 s, 1617 points | 37 s, 1700 points | 33 s, 1625 points |  |
| loop | blocks_dco_op | 3 s, 1 points | 5 s, 1 points | 2 s, 1 points | 3 s, 1 points |  |
| loop | lock_band | 21 s, 1351 points | 50 s, 1118 points | 32 s, 1660 points | 24 s, 1172 points |  |
| loop | lock_band_op | 3 s, 1 points | 5 s, 1 points | 2 s, 1 points | 3 s, 1 points |  |
| loop | path | 20 s, 255 points | 18 s, 255 points | 20 s, 255 points | 17 s, 255 points |  |
| loop | restart | 2 s, 1340 points | 2 s, 1274 points | 2 s, 1394 points | 2 s, 1331 points |  |
| loop | settle | 1487 s, 17194 points | 1073 s, 12699 points | 1529 s, 18306 points | 1188 s, 13971 points |  |
| loop | start | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points | 0 s, 2373 points |  |
| loop | tdc | 53 s, 657 points | 66 s, 798 points | 55 s, 567 points | 62 s, 783 points |  |
| loop | tran | 970 s, 11370 points | 917 s, 11257 points | 1366 s, 11776 points | 1180 s, 11292 points |  |
| model | blocks_dco | 34 s, 1666 points | 66 s, 1617 points | 45 s, 1700 points | 41 s, 1625 points |  |
| model | blocks_dco_op | 3 s, 1 points | 5 s, 1 points | 3 s, 1 points | 4 s, 1 points |  |
| model | isf | 61 s, 5719 points | 57 s, 5719 points | 66 s, 5719 points | 72 s, 5719 points |  |
| model | noise | 2 s, 117 points | 48 s, 117 points | 3 s, 117 points | 2 s, 117 points |  |
| model | noise_op | 7 s, 3 points | 8 s, 3 points | 10 s, 3 points | 5 s, 3 points |  |
| model | tdc | 60 s, 657 points | 74 s, 798 points | 60 s, 567 points | 68 s, 783 points |  |
| tdc | tdc | 67 s, 816 points | 83 s, 873 points | 78 s, 766 points | 81 s, 865 points |  |
