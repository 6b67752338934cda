# Model records

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| Testbench checks | `model/tb_ortherm.sv`, fitted parameters at tt | every check passes | 62 of 62 | met |
| Untrimmed trips | tt, code 0, 1.2 V | | 60.28, 80.11, 100.14, 119.95 C | |
| Trip error at the best single code (0) | tt, four settings, 1.08 to 1.32 V | -4 to 4 C | -0.33 to +0.53 C | met |
| Trim step at the 100 C setting | tt, 1.2 V, codes -8 to +7 | 2 to 4 C | 2.89 to 3.03 C (span 44.29 C) | met |
| Trip change from 1.08 to 1.32 V | tt, every setting and code | 1 C (review) | -0.60 C at worst | met |
| Process spread at code 0 | tt, ss_cold, ff_hot | | not run | |

The figures come from the parameters that `scripts/model_bench.py` fitted at tt (`model/tt/ortherm_params.svh`, commit ffc2d89). The ss_cold and ff_hot files did not exist yet, so the process term and the other corners' tables are still to run.

## Error budget

Each column is one source of trip error, in C, at the given setting. The process term is the spread of the untrimmed trips over the three corners, which the trim must take up. The supply term is the largest change of the trip from 1.08 to 1.32 V over every code (and every corner run). The comparator offset term is three times the input pair's offset sigma of 0.52 mV (README, drawn comparator pair) divided by the slope of D at the trip at tt. The curvature term is the error left at tt and 1.2 V with the one code that suits the four settings best. The mismatch term is the sigma of the untrimmed 100 C trip from the mismatch bench (README, 30 samples), quoted for every setting and not recomputed.

| Setting | Process, spread of tt, ss_cold, ff_hot at code 0 | Supply, 1.08 to 1.32 V | Comparator offset, 3 x 0.52 mV | Curvature, tt at code 0 | Mismatch sigma (quoted) |
|---|---|---|---|---|---|
| 60 C | not run | -0.53 C (tt, code +6) | 0.97 C (slope 1.614 mV/C) | +0.28 C | 1.95 C |
| 80 C | not run | -0.55 C (tt, code +4) | 0.99 C (slope 1.577 mV/C) | +0.11 C | 1.95 C |
| 100 C | not run | -0.56 C (tt, code +6) | 1.02 C (slope 1.534 mV/C) | +0.14 C | 1.95 C |
| 120 C | not run | -0.60 C (tt, code +7) | 1.05 C (slope 1.486 mV/C) | -0.05 C | 1.95 C |

## Running the records

`sweep.sv` ramps the model's die through every trip, at every setting, code and supply (1.08, 1.2 and 1.32 V), in steps of 0.01 C every 100 ns. It takes the trip as the ramp temperature one comparator delay before DISABLE asserts, and the slope of D as the chord of the model's comparator input over the last 0.5 C below the trip. `records.py` compiles and runs it with Icarus for each corner, checks that every one of the 192 trips is there, and writes `results.txt`: each corner's summary, the budget, and the full table of trips and errors (trip minus setting). Trips outside -40 to 125 C are marked, because the fitted polynomials are extrapolated there.

From the root of the worktree, with the committed parameter files of all three corners:

```
python3 runs/model/records.py
```

You can give other parameter folders with `--params CORNER=FOLDER` (repeat it for each corner). With fewer than three corners the script stops, unless you add `--partial`, which leaves the process term out. The figures above were made with the fitted tt file in a folder of its own (`git show ffc2d89:model/tt/ortherm_params.svh > FOLDER/ortherm_params.svh`):

```
python3 runs/model/records.py --params tt=FOLDER --partial
iverilog -g2012 -I FOLDER -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv && vvp build/model/tb_ortherm > runs/model/testbench.txt
```

The sweep takes under a second a corner.
