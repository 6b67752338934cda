# Model records

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| Testbench checks | `model/tb_ortherm.sv`, tt parameters | every check passes | 62 of 62 | met |
| Testbench checks | the same with the ss_cold and with the ff_hot parameters | every check passes | 62 of 62, 62 of 62 | met |
| Untrimmed trips, 60, 80, 100, 120 C settings | tt, code 0, 1.2 V | 100 C: 95 to 105 C | 60.28, 80.11, 100.14, 119.95 C | met |
| Untrimmed trips | ss_cold, code 0, 1.2 V | | 100.42, 120.33, 139.78, 159.17 C | |
| Untrimmed trips | ff_hot, code 0, 1.2 V | | 28.99, 48.21, 67.80, 87.50 C | |
| Trip error at the best single code | tt, code 0, four settings, 1.08 to 1.32 V | -4 to 4 C | -0.33 to +0.53 C | met |
| Trip error at the best single code | ss_cold, code -8, the same | -4 to 4 C | +14.87 to +18.74 C | missed |
| Trip error at the best single code | ff_hot, code +7, the same | -4 to 4 C | -13.13 to -9.58 C | missed |
| Trim step at the 100 C setting, codes -8 to +7 | tt, 1.2 V | 2 to 4 C | 2.89 to 3.03 C (span 44.29 C) | met |
| Trim step at the 100 C setting | ss_cold, ff_hot, 1.2 V | 2 to 4 C | 2.84 to 2.92 C (43.03 C), 2.80 to 3.05 C (43.77 C) | met |
| Trip change from 1.08 to 1.32 V, worst of every setting and code | tt | 1 C (review) | -0.60 C | met |
| Trip change from 1.08 to 1.32 V | ss_cold, ff_hot | | -1.09 C, -1.02 C | |

The parameters are those that `scripts/model_bench.py` fitted at the three corners (`model/CORNER/ortherm_params.svh`, commit 86bf281). The untrimmed trips lie within 0.4 C of the whole-circuit trip bench at tt and within 0.9 C at ss_cold and ff_hot (project README), and the trimmed errors at ss_cold and ff_hot miss as they do in the circuit, because the untrimmed trips move by about +40 and -32 C, beyond a trim span of about 44 C.

## Error budget

Each column is one source of trip error, in C, at the given setting. The process term is the spread of the untrimmed trips over the three corners, which the trim must take up. The supply term is the largest change of the trip from 1.08 to 1.32 V over every code and every corner. The comparator offset term is three times the input pair's offset sigma of 0.52 mV (README, drawn comparator pair) divided by the slope of D at the trip at tt. The curvature term is the error left at tt and 1.2 V with the one code that suits the four settings best. The mismatch term is the sigma of the untrimmed 100 C trip from the mismatch bench (README, 30 samples), quoted for every setting and not recomputed.

| Setting | Process, spread of tt, ss_cold, ff_hot at code 0 | Supply, 1.08 to 1.32 V | Comparator offset, 3 x 0.52 mV | Curvature, tt at code 0 | Mismatch sigma (quoted) |
|---|---|---|---|---|---|
| 60 C | 71.43 C (ss_cold 100.42 C, ff_hot 28.99 C) | -1.05 C (ss_cold, code -7) | 0.97 C (slope 1.614 mV/C) | +0.28 C | 1.95 C |
| 80 C | 72.12 C (ss_cold 120.33 C, ff_hot 48.21 C) | -1.03 C (ss_cold, code +4) | 0.99 C (slope 1.577 mV/C) | +0.11 C | 1.95 C |
| 100 C | 71.97 C (ss_cold 139.78 C, ff_hot 67.80 C) | -1.05 C (ss_cold, code +7) | 1.02 C (slope 1.534 mV/C) | +0.14 C | 1.95 C |
| 120 C | 71.67 C (ss_cold 159.17 C, ff_hot 87.50 C) | -1.09 C (ss_cold, code +7) | 1.05 C (slope 1.486 mV/C) | -0.05 C | 1.95 C |

A 3-sigma mismatch term would be 5.85 C. The process term is taken up by the trim only within its span, so at the slow and fast corners the trimmed trip keeps the error given in the table above.

## Running the records

`sweep.sv` ramps the model's die through every trip, at every setting, code and supply (1.08, 1.2 and 1.32 V), in steps of 0.01 C every 100 ns. It takes the trip as the ramp temperature one comparator delay before DISABLE asserts, and the slope of D as the chord of the model's comparator input over the last 0.5 C below the trip. `records.py` compiles and runs it with Icarus for each corner, checks that every one of the 192 trips is there, and writes `results.txt`: each corner's summary, the budget, and the full table of trips and errors (trip minus setting). Trips outside -40 to 125 C are marked, because the fitted polynomials are extrapolated there.

From the root of the worktree, with the committed parameter files of all three corners:

```
python3 runs/model/records.py
```

You can give other parameter folders with `--params CORNER=FOLDER` (repeat it for each corner). With fewer than three corners the script stops, unless you add `--partial`, which leaves the process term out. The figures above were made before the parameter files reached this branch, with each corner's file of commit 86bf281 in a folder of its own (`git show 86bf281:model/CORNER/ortherm_params.svh > FIT/CORNER/ortherm_params.svh`):

```
python3 runs/model/records.py --params tt=FIT/tt --params ss_cold=FIT/ss_cold --params ff_hot=FIT/ff_hot
iverilog -g2012 -I FIT/tt -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv && vvp build/model/tb_ortherm > runs/model/testbench.txt
```

The ss_cold and ff_hot testbench runs are the same command with `-I FIT/ss_cold` and `-I FIT/ff_hot`, and their output is not kept.

The sweep takes under a second a corner.
