# Model records

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| Testbench checks | `model/tb_ortherm.sv`, stand-in parameters at tt | every check passes | 62 of 62 | met |
| Trip error at the best single code (+0) | tt, four settings, 1.08 to 1.32 V | -4 to 4 C | -0.34 to +0.37 C | met |
| Trim step at the 100 C setting | tt, 1.2 V, codes -8 to +7 | 2 to 4 C | 2.89 to 3.21 C (span 45.58 C) | met |
| Trip change from 1.08 to 1.32 V | tt, every setting and code | 1 C (review) | -0.53 C at worst | met |
| Process spread at code 0 | tt, ss_cold, ff_hot | | not run | |

Every figure here comes from a hand-set stand-in for `model/tt/ortherm_params.svh` (its first line says so in `results.txt`), written before `scripts/model_bench.py` had generated the fitted files. They show that the sweep and the budget work, not what the circuit does. Rerun the records once the three fitted files are committed.

## Error budget

Each column is one source of trip error, in C, at the given setting. The process term is the spread of the untrimmed trips over the three corners, which the trim must take up. The supply term is the largest change of the trip from 1.08 to 1.32 V over every code (and every corner run). The comparator offset term is three times the input pair's offset sigma of 0.52 mV (README, drawn comparator pair) divided by the slope of D at the trip at tt. The curvature term is the error left at tt and 1.2 V with the one code that suits the four settings best. The mismatch term is the sigma of the untrimmed 100 C trip from the mismatch bench (README, 30 samples), quoted for every setting and not recomputed.

| Setting | Process, spread of tt, ss_cold, ff_hot at code 0 | Supply, 1.08 to 1.32 V | Comparator offset, 3 x 0.52 mV | Curvature, tt at code +0 | Mismatch sigma (quoted) |
|---|---|---|---|---|---|
| 60 C | not run (needs all three corners) | -0.47 C (tt, code +7) | 0.93 C (slope 1.686 mV/C) | -0.09 C | 1.95 C |
| 80 C | not run (needs all three corners) | -0.49 C (tt, code +7) | 0.96 C (slope 1.618 mV/C) | -0.10 C | 1.95 C |
| 100 C | not run (needs all three corners) | -0.52 C (tt, code +7) | 1.00 C (slope 1.554 mV/C) | +0.10 C | 1.95 C |
| 120 C | not run (needs all three corners) | -0.53 C (tt, code +4) | 1.04 C (slope 1.495 mV/C) | +0.11 C | 1.95 C |

## Running the records

`sweep.sv` ramps the model's die through every trip, at every setting, code and supply (1.08, 1.2 and 1.32 V), in steps of 0.01 C every 100 ns. It takes the trip as the ramp temperature one comparator delay before DISABLE asserts, and the slope of D as the chord of the model's comparator input over the last 0.5 C below the trip. `records.py` compiles and runs it with Icarus for each corner, checks that every one of the 192 trips is there, and writes `results.txt`: each corner's summary, the budget, and the full table of trips and errors (trip minus setting). Trips outside -40 to 125 C are marked, because the fitted polynomials are extrapolated there.

From the root of the worktree, with the committed parameter files of all three corners:

```
python3 runs/model/records.py
```

You can give other parameter folders with `--params CORNER=FOLDER` (repeat it for each corner). With fewer than three corners the script stops, unless you add `--partial`, which leaves the process term out. The figures above were made with

```
python3 runs/model/records.py --params tt=<stand-in folder> --partial
```

and the testbench figure with

```
iverilog -g2012 -I <stand-in folder> -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv && vvp build/model/tb_ortherm > runs/model/testbench.txt
```

The sweep takes under a second a corner.
