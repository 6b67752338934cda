# Model records

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| Testbench checks | `model/tb_ortherm.sv`, tt parameters | every check passes | 62 of 62 | met |
| Testbench checks | the same with the ss_cold and with the ff_hot parameters | every check passes | 62 of 62, 62 of 62 | met |
| Untrimmed trips, 60, 80, 100, 120 C settings | tt, code 0, 1.2 V | 100 C: 95 to 105 C | 60.34, 80.21, 100.24, 119.93 C | met |
| Untrimmed trips | ss_cold, code 0, 1.2 V | | 100.33, 120.35, 140.04, 159.12 C | |
| Untrimmed trips | ff_hot, code 0, 1.2 V | | 29.00, 48.22, 67.82, 87.53 C | |
| Trip error at the best single code | tt, code 0, four settings, 1.08 to 1.32 V | -4 to 4 C | -0.36 to +0.59 C | met |
| Trip error at the best single code | ss_cold, code -8, the same | -4 to 4 C | +14.70 to +18.53 C | missed |
| Trip error at the best single code | ff_hot, code +7, the same | -4 to 4 C | -13.10 to -9.62 C | missed |
| Trim step at the 100 C setting, codes -8 to +7 | tt, 1.2 V | 2 to 4 C | 2.89 to 2.99 C (span 44.01 C) | met |
| Trim step at the 100 C setting | ss_cold, ff_hot, 1.2 V | 2 to 4 C | 2.85 to 2.97 C (43.42 C), 2.81 to 3.04 C (43.76 C) | met |
| Trip change from 1.08 to 1.32 V, worst of every setting and code | tt | 1 C (review) | -0.57 C | met |
| Trip change from 1.08 to 1.32 V | ss_cold, ff_hot | | -1.10 C, -1.01 C | |

The parameters are those that `scripts/model_bench.py` fitted at the three corners with its core sweeps in 5 C steps (`model/CORNER/ortherm_params.svh`, written by `make model-params`). The untrimmed trips lie within 0.46 C of the whole circuit's at 1.2 V at every setting and corner but the 120 C setting at ss_cold (+1.75 C), by the model bench of the CI run of 2b37914, and the trimmed errors at ss_cold and ff_hot miss as they do in the circuit, because the untrimmed trips move by about +40 and -32 C, beyond a trim span of about 44 C. The testbench figures are from `make testbench` and from the same commands with `-I model/ss_cold` and `-I model/ff_hot`.

## Error budget

Each column is one source of trip error, in C, at the given setting. The process term is the spread of the untrimmed trips over the three corners, which the trim must take up. The supply term is the largest change of the trip from 1.08 to 1.32 V over every code and every corner. The comparator offset term is three times the input pair's offset sigma of 0.52 mV (README, drawn comparator pair) divided by the slope of D at the trip at tt. The curvature term is the error left at tt and 1.2 V with the one code that suits the four settings best. The mismatch term is the sigma of the untrimmed 100 C trip from the mismatch bench (README, 30 samples, CI run of 2b37914), quoted for every setting and not recomputed.

| Setting | Process, spread of tt, ss_cold, ff_hot at code 0 | Supply, 1.08 to 1.32 V | Comparator offset, 3 x 0.52 mV | Curvature, tt at code 0 | Mismatch sigma (quoted) |
|---|---|---|---|---|---|
| 60 C | 71.33 C (ss_cold 100.33 C, ff_hot 29.00 C) | -1.10 C (ss_cold, code -8) | 0.97 C (slope 1.609 mV/C) | +0.34 C | 1.97 C |
| 80 C | 72.13 C (ss_cold 120.35 C, ff_hot 48.22 C) | -1.05 C (ss_cold, code -8) | 0.99 C (slope 1.580 mV/C) | +0.21 C | 1.97 C |
| 100 C | 72.22 C (ss_cold 140.04 C, ff_hot 67.82 C) | -1.06 C (ss_cold, code +7) | 1.01 C (slope 1.542 mV/C) | +0.24 C | 1.97 C |
| 120 C | 71.59 C (ss_cold 159.12 C, ff_hot 87.53 C) | -1.10 C (ss_cold, code +7) | 1.04 C (slope 1.498 mV/C) | -0.07 C | 1.97 C |

A 3-sigma mismatch term would be 5.91 C. The process term is taken up by the trim only within its span, so at the slow and fast corners the trimmed trip keeps the error given in the table above.

## Running the records

`sweep.sv` ramps the model's die through every trip, at every setting, code and supply (1.08, 1.2 and 1.32 V), in steps of 0.01 C every 100 ns. It takes the trip as the ramp temperature one comparator delay before DISABLE asserts, and the slope of D as the chord of the model's comparator input over the last 0.5 C below the trip. `records.py` compiles and runs it with Icarus for each corner, checks that every one of the 192 trips is there, and writes `results.txt`: each corner's summary, the budget, and the full table of trips and errors (trip minus setting). Trips outside -40 to 125 C are marked, because the fitted polynomials are extrapolated there.

From the root of the worktree, with the committed parameter files of all three corners:

```
python3 runs/model/records.py
```

You can give other parameter folders with `--params CORNER=FOLDER` (repeat it for each corner). With fewer than three corners the script stops, unless you add `--partial`, which leaves the process term out. The figures above come from the committed parameter files, and `testbench.txt` from

```
iverilog -g2012 -I model/tt -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv && vvp build/model/tb_ortherm > runs/model/testbench.txt
```

The ss_cold and ff_hot testbench runs are the same command with `-I model/ss_cold` and `-I model/ff_hot`, and their output is not kept.

The sweep takes under a second a corner.
