# Model bench

| Figure | Condition | Limit | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|
| trip_difference_c, model minus transistors | 100 C setting, code 0, 1.2 V | -1 to 1 C | +0.025 C | -0.105 C | +0.185 C | met |
| trip60, trip80, trip120 difference | code 0, 1.2 V | | +0.395, +0.235, -0.185 C | +0.545, -0.035, +1.785 C | +0.375, +0.335, +0.375 C | |
| model_trip100_c, transistor_trip100_c | code 0, 1.2 V | | 100.15, 100.125 C | 139.77, 139.875 C | 67.81, 67.625 C | |
| hysteresis_c of the model | 100 C setting | | 9.56 C | 9.50 C | 9.44 C | |
| tap_fit_mv, worst tap residual | within 10 C of each fitted crossing | | 3.37 mV | 3.17 mV | 1.03 mV | |
| ctat_fit_mv, worst CTAT residual | fit window | | 0.094 mV | 0.065 mV | 0.029 mV | |
| core_crossing_error_c, model minus core | fitted sweeps, every setting, code and h | | +0.75 C | -0.48 C | +0.29 C | |
| fit window, fitted sweeps | | | 21.5 to 151.5 C, 24 | 59.9 to 159.4 C, 20 | -8.4 to 119.7 C, 24 | |
| comparator switching point, delay rising / falling | 5 mV overdrive | | +0.028 mV, 2.83 / 4.15 us | +0.381 mV, 3.10 / 4.56 us | -0.172 mV, 2.40 / 3.42 us | |
| DIFF_PER_VDD | 100 C setting crossing | | 3.50 mV/V | 7.40 mV/V | 5.63 mV/V | |
| VDD monitor, rising / falling | 0.4 ms ramps, corner temperature | | 0.931 / 0.877 V | 0.931 / 0.870 V | 1.022 / 0.970 V | |
| VDDIO monitor, rising / falling | 0.4 ms ramps, corner temperature | | 2.590 / 2.479 V | 2.626 / 2.546 V | 2.725 / 2.563 V | |
| start-up, release time | power-up, HOT cleared at 100 us | | 35.3, 46.5 us | 48.1, 80.3 us | 12.7, 23.4 us | |
| detection, VDD / VDDIO dip | 10 us fall, from the falling threshold | | 0.08 / 2.88 us | 3.21 / 3.48 us | -0.49 / 2.16 us | |
| supply current at 27 C, VDD / VDDIO | corner supplies, released | | 316.5 / 56.0 nA | 234.6 / 41.0 nA | 448.2 / 74.4 nA | |
| current fit, worst error | -40 to 125 C | | 0.77 / 0.38 % | 0.28 / 0.23 % | 1.18 / 0.76 % | |
| bench run time | one thread, CPU (wall) | 4 min aimed at | 255 s (255 s) | 326 s (333 s) | 479 s (485 s) | missed |
| bench run time, block runs side by side | CPU (wall), commit of the parallel bench | | | | 483 s (122 s) | |

The table above is from the bench as first committed. To keep CI within its time, the core sweeps now step 5 C instead of 2.5 C and take the hysteresis state at code 0 alone (18 sweeps instead of 26). One run of that bench at the three corners side by side (`signoff sim signoff/ortherm.toml model -j 3`, 3.1 minutes, 1155 s of CPU in all) gave trip_difference_c of +0.115, +0.155 and +0.205 C, hysteresis_c of 9.64, 9.57 and 9.47 C and tap_fit_mv of 2.73, 1.92 and 0.75 mV at tt, ss_cold and ff_hot. The figures of the last CI run are in the project README.

The model bench fits the parameters of the real-number model (`model/ortherm.sv`) from block simulations at one corner, writes them as `ortherm_params.svh`, runs the model in Icarus with them, and compares the model's trip with the whole circuit's on transistors. Every figure above comes from one run of the bench at each corner, on the bench of commit 2c9abe8 and the model of commit d1e238b, with the three drawn cells extracted. The files `model_tt.log`, `model_ss_cold.log` and `model_ff_hot.log` hold everything each run printed, including the current of every block at -40, 27 and 125 C.

## Running it

The runs were made with

```
signoff sim signoff/zz_fit.toml model --corner tt -j 1 --out DIR
signoff sim signoff/zz_fit.toml model --corner ss_cold -j 1 --out DIR
signoff sim signoff/zz_fit.toml model --corner ff_hot -j 1 --out DIR
```

where `signoff/zz_fit.toml` is `signoff/ortherm.toml` with the bench's `[[bench]]` entry added, and `model/ortherm.sv` was copied from the model's branch. Once the entry is in `signoff/ortherm.toml`, use that file instead. Run `make layout` first. The bench writes its parameter file into its run folder (`DIR/spec/model/CORNER/ortherm_params.svh`), and `model/tt`, `model/ss_cold` and `model/ff_hot` hold copies of the three files from these runs. `python3 scripts/model_bench.py --params-only` stops after writing the file, and `--model FILE` runs the probe on another model source.

The run times were taken with `/usr/bin/time` on a machine shared with other simulations. At tt they split into about 45 s of core sweeps, 16 s for the comparator, 58 s of monitor ramps, 78 s of power-up and dips and 53 s for the four whole-circuit sweeps. At ff_hot the core sweeps take 188 s, because their points above 120 C need gmin stepping.

## What it simulates

| Run | Blocks | Analysis |
|---|---|---|
| core | core, tap string, comparator, both monitors, release filter | 26 DC sweeps, -40 to 175 C in 2.5 C steps: every setting at codes -8, 0 and +7 with h = 0 and 1 at 1.2 V, and the 100 C setting at code 0 at 1.08 and 1.32 V |
| comparator_dc, comparator_tran | the same | switching point at the core's 100 C crossing, then 5 mV steps either side of it |
| currents | every block | one DC sweep at the corner's supplies, 100 C setting, code 0, released |
| monitors | every block but the level shifter | VDD from the corner value to 0.8 V and back, then VDDIO to 2.2 V and back, 0.4 ms each, at the corner temperature |
| timing | every block | power-up from 0 V, HOT held until 100 us, a 10 us VDDIO dip to 2.0 V at 250 us and a 10 us VDD dip to 0.6 V at 440 us |
| whole_60 to whole_120 | whole circuit (`scripts/trim_search.py`) | rising 0.25 C sweeps from -40 C at 1.2 V and code 0, accepted at the comparator's fold |

The comparator's inputs come from sources (a copy of CTAT and that copy plus an offset), and its HOT output drives only its wire and hysteresis-switch load, so its loop is open. The release filter's HOT input and the string's HOT and HOTB are driven by sources. Every block that PBIAS biases stays in the block decks, because their gate current loads PBIAS. `pbias_loads.py` shows what happens without them. It sweeps the core at code 0 with and without the comparator, monitors and release filter:

| Corner | Core crossing without the loads minus with them, 60 / 80 / 100 / 120 C settings |
|---|---|
| tt | -1.12, -1.10, -1.06, -0.99 C |
| ss_cold | -0.56, -0.51, -0.44, -0.35 C |
| ff_hot | -1.87, -1.93, -1.96, -1.94 C |

With the loads the core crosses within 0.2 C of the whole circuit's trip at tt and ss_cold, and 0.35 to 0.6 C above it at ff_hot. Run it from the root of the work tree with `SIGNOFF_VDDIO=3.3 python3 runs/model_bench/pbias_loads.py RUN OUT`, RUN being a bench run folder with its `header.spice` and `cells.spice`, and the corner's VDDIO, which picks the nodeset's corner. Its outputs are in `pbias_loads_*.txt`.

## Limits of the fit

The tap and CTAT equations are fitted only within 10 C of each sweep's own crossing, and sweeps that cross above 150 C are left out, because the string voltage bends away from a quadratic at the hot end. At ss_cold this leaves out the 120 C setting at code 0 (157 C) and codes +7 of the two highest settings, so the model's 120 C trip there is extrapolated and lies 1.8 C above the transistors'. Each tap is fitted against the CTAT voltage at code 0, because the proportional trim also moves the CTAT voltage by 1.2 to 1.3 mV at the ends of the code (`ctat_trim_shift_mv`). PROP_TRIM and LEN_TRIM therefore describe the trip's trim, not the netlist's lengths alone. The currents are fitted from -40 to 125 C, and the model's current above 125 C is an extrapolation.

## What was not run

The bench was not run through `signoff run`, since its entry is not in `signoff/ortherm.toml` yet, and it was run once at each corner, not under a fault.
