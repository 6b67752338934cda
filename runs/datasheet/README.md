# Datasheet record runs

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| Trip, codes -8 to +7 | tt, 100 C setting, 1.2 V | | 76.375 to 121.125 C | |
| Trip, codes -8 to +7 | ss_cold, 100 C setting, 1.2 V | | 116.875 to 158.125 C | |
| Trip, codes -8 to +7 | ff_hot, 100 C setting, 1.2 V | | 44.625 to 88.375 C | |
| Trim span, mean step | tt | 45 C, 3 C | 44.75 C, 2.983 C | |
| Trim span, mean step | ss_cold | 45 C, 3 C | 41.25 C, 2.75 C | |
| Trim span, mean step | ff_hot | 45 C, 3 C | 43.75 C, 2.917 C | |
| Step between neighbouring codes | tt, ss_cold, ff_hot | | 2.75 to 3.25, 2.5 to 3.0, 2.75 to 3.0 C | |
| Trip error of the code nearest 100 C | tt | -4 to 4 C | +0.125 C (code 0) | met |
| Trip error of the code nearest 100 C | ss_cold | -4 to 4 C | +16.875 C (code -8) | missed |
| Trip error of the code nearest 100 C | ff_hot | -4 to 4 C | -11.625 C (code +7) | missed |
| I(VDD), cold state, -40 to 125 C | tt, 1.2 V, 3.3 V | | 235.5 to 512.3 nA | |
| I(VDDIO), cold state, -40 to 125 C | tt, 1.2 V, 3.3 V | | 67.8 to 46.3 nA | |
| I(VDD), cold state, -40 to 125 C | ss_cold, 1.08 V, 3.0 V | | 168.2 to 370.7 nA | |
| I(VDDIO), cold state, -40 to 125 C | ss_cold, 1.08 V, 3.0 V | | 49.7 to 33.9 nA | |
| I(VDD), cold state, -40 to 105 C | ff_hot, 1.32 V, 3.6 V | | 336.8 to 712.3 nA | |
| I(VDDIO), cold state, -40 to 105 C | ff_hot, 1.32 V, 3.6 V | | 89.3 to 63.9 nA | |
| Power from the cold-state currents, highest | ff_hot, 105 C | | 1.17 uW | |
| I(VDD), I(VDDIO) by DC sweep against the power bench | tt, 27 C, 100 C setting, code 0 | 316 nA, 56.0 nA | 316.45 nA, 56.01 nA (0.5646 uW) | agrees |

The trip figures are at the corner's models, temperature sweep and VDDIO, with VDD at 1.2 V at every corner. The supply currents are at each corner's own VDD and VDDIO. Both come from the whole circuit with the three drawn cells extracted, as `signoff` supplies it for `signoff/ortherm.toml` on commit 8dcb2f9. Every figure was run in full at all three corners.

## Trip against trim code

Each code is one rising DC sweep of the die temperature from -40 C to 175 C in 0.25 C steps at the 100 C setting, made by `sweep` of `scripts/trim_search.py`, which accepts a trip only at the comparator's fold. `trip_by_code.csv` holds the trip and the error against 100 C for every code, and the number of transient fallbacks in the sweep's log. There were none at tt and ss_cold. Six of the sixteen sweeps at ff_hot (codes -8, -7, -5, -2, 0 and +3) had one each. The log does not say which point it was, so `record.py collect` checks that TAP - CTAT is straight along the whole cold branch of every sweep (largest second difference 0.095, 0.030 and 0.119 mV at tt, ss_cold and ff_hot, against 1 mV for a point off its branch). The fallback is therefore the first point past the fold, where DISABLE is already at its rail, as in the trip bench.

No code brings the 100 C trip within 4 C of its setting at ss_cold or ff_hot, which is the open trimmed_trip row (`doc/failures.rst`).

## Supply current

The whole circuit is swept from -40 C to 125 C in 5 C steps from its cold-state nodeset, at the 120 C setting with code +7 so that DISABLE stays released as long as it can. `supply_current.csv` holds I(VDD) and I(VDDIO) at every point where DISABLE is below a tenth of VDDIO, and DISABLE itself. At tt and ss_cold the cold state holds to 125 C, and at ff_hot it ends at 105 C, because the detector trips between 105 and 110 C there. A cold-state point counts only from a sweep without transient fallbacks, so at ff_hot the sweep was run again to 105 C, where it had none. Note that I(VDD) at ff_hot rises by 39 nA over the last 5 C before the trip.

To cross-check the DC sweep against the power bench, the tt sweep's deck was run once at 27 C with the power bench's pins (100 C setting, code 0). It gives the power bench's currents within 0.5 nA.

## How to repeat the runs

Draw the core cells once with `make layout`. Copy `signoff/ortherm.toml` to `signoff/zz_sheet.toml`, which must not be committed, and add two command benches to the copy:

```
[[bench]]
name = "trim_codes"
command = "python3 runs/datasheet/record.py trim_codes"
cell = ["ptat_pair", "mirror_bank", "startup", "ctat_device", "tap_string", "comparator_pair",
        "vdd_monitor", "vddio_monitor", "release_filter", "level_shifter"]
minutes = 30

[[bench]]
name = "supply_current"
command = "python3 runs/datasheet/record.py supply_current"
cell = ["ptat_pair", "mirror_bank", "startup", "ctat_device", "tap_string", "comparator_pair",
        "vdd_monitor", "vddio_monitor", "release_filter", "level_shifter"]
minutes = 20
```

Then run every bench at every corner, each into a folder of its own, because `signoff sim` clears the spec folder under `--out`, and collect the CSV files (RUNS is any folder of your own):

```
for corner in tt ss_cold ff_hot; do
  signoff sim signoff/zz_sheet.toml trim_codes --corner $corner -j 1 --out RUNS/trim_codes_$corner
  signoff sim signoff/zz_sheet.toml supply_current --corner $corner -j 1 --out RUNS/supply_current_$corner
done
python3 runs/datasheet/record.py collect RUNS
```

A trim run took 5.5 to 11 minutes a corner on the shared machine, and a current run a few seconds. The 27 C cross-check was the tt current deck with the pins and the sweep changed:

```
sed -e 's/trip1=1 trip0=1 trim3=0 trim2=1 trim1=1 trim0=1/trip1=1 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0/' \
    -e 's/^dc temp .*/dc temp 27 27 1/' -e 's/^wrdata current.dat/print/' \
    RUNS/supply_current_tt/spec/supply_current/tt/current.sp > check27.sp
ngspice -b check27.sp
```

run beside a copy of that run's `.spiceinit`. It printed `ivdd = 3.164451e-07` and `ivddio = 5.601306e-08`.

The datasheet's plots `trip_error_by_code.png` and `supply_current.png` are drawn from these two CSV files by `scripts/datasheet_plots.py`.
