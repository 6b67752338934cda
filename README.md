# ortherm

ortherm is an over-temperature detector for a motor-driver chip on IHP SG13G2. It runs from the 1.2 V core supply, senses the die with MOS devices only, and asserts a fail-safe 3.3 V DISABLE line when the die passes one of four pin-selected trip points (60, 80, 100 or 120 C). A subthreshold PTAT current, set by a degenerated and cascoded sg13_lv pair, flows through a tapped rhigh string made of the same resistor as the degeneration resistor, and a two-stage comparator compares the selected tap with the Vgs of a diode-connected sg13_lv NMOS. The trim adds resistance below every tap and to the degeneration resistor, so one code moves each trip in proportion to its absolute temperature. The comparator's output opens a hysteresis segment at the bottom of the string, a release filter holds DISABLE asserted until the supplies and the core are valid, and again after either supply dips below its monitor's threshold, and an sg13_hv level shifter drives DISABLE. It is meant to draw under 1.5 uW from both supplies.

The datasheet, `doc/datasheet.md`, is the user guide: the trip error budget, the trim procedure, pins, operating conditions and the electrical characteristics at every corner. `model/ortherm.sv` is a real-number SystemVerilog model of the whole IP, whose parameters are fitted at each corner from block simulations. There is no logic to synthesise, because trip and trim are pins, so the project has no OpenROAD flow.

```
              VDD                                                     VDDIO
               |                                                        |
   +-----------+-----------+                                  +--------+--------+
   | mirror_bank (PBIAS)   |-----> startup (KICK)             | vddio_monitor   |
   |  N1   CTAT   STRING   |-----> vdd_monitor (VDD_OK)       |  (VDDIO_OK)     |
   +---+-----+------+------+                                  +--------+--------+
       |     |      |                                                  |
  ptat_pair  |   tap_string --TAP--> comparator --HOT--> release_filter --REL/RELB--> level_shifter --> DISABLE
  (M1, M2,   |   (taps, trim,  ^    (comparator_pair)  |   (t_rel, MIM)                (sg13_hv latch)
   Rs)       |    hysteresis)  |                       |
         ctat_device --CTAT----+        HOT opens the hysteresis segment
                                  TRIP1 TRIP0 TRIM3..TRIM0 select the tap
```

## Results

Whole circuit with the three drawn cells extracted (capacitance only) and every other block from its schematic, with junction areas and the estimated loads of the routes between blocks. Every figure comes from the last `.ci/run` on a clean clone (commit 2b37914), except where the run column names `runs/`. The model rows compare the real-number model, with its parameters fitted from block simulations at that corner, with the whole circuit. It is not a sign-off.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function errors, 80 C setting, -40 to 125 C and back | 0 | 0 | 0 | 0 | function |
| untrimmed trip points, settings 60, 80, 100, 120 C | 100 C at tt: 95 to 105 | 59.9, 79.9, 100.1, 120.1 C | 100.1, 120.6, 140.4, 158.4 C | 28.1, 47.4, 67.1, 86.6 C | trip |
| release points | | 51.4, 70.6, 90.4, 109.6 C | 91.4, 111.4, 131.1, 149.4 C | 19.9, 38.4, 57.1, 76.1 C | trip |
| hysteresis, every setting | 5 to 15 C | 8.5 to 10.5 C | 8.75 to 9.25 C | 8.25 to 10.5 C | trip |
| trim error, four settings, 1.08 to 1.32 V | -4 to 4 C | -0.375 to +0.375 C at code 0 | +14.9 to +18.1 C at code -8 (missed) | -13.4 to -10.6 C at code +7 (missed) | trim |
| trip change from 1.08 to 1.32 V at the trim code | 1 C (review) | -0.5 ± 0.5 C at every setting (each trip from sweeps in 0.25 C steps) | | | trim |
| the same, model, worst over the four settings at the trim code | 1 C (review) | -0.56 C | -1.10 C | -1.01 C | model records (`runs/model`) |
| trim span from code -8 to +7 at the 100 C setting, mean step | 45 C, 3 C | 44.75 C, 2.98 C (0.25 C resolution) | 41.25 C, 2.75 C | 43.75 C, 2.92 C | trim |
| mismatch sigma of the untrimmed 100 C trip | 3 C | 1.97 C (30 samples) | | | mismatch |
| total power, 27 C | 1.5 uW | 0.565 uW (VDD 316 nA, VDDIO 56.0 nA) | | 1.22 uW at 125 C (stretch, 4 uW) | power |
| false releases, -40 and 125 C, 10 ns and 100 us ramps, both orders | 0 | 0 of 8 | 0 of 8 | 0 of 8 | ramp |
| DISABLE valid after both supplies reach their minimum | 200 us | 77.8 us | 119.1 us | 109.8 us | ramp |
| false releases on a 125 C die, highest setting and code below 125 C | 0 | 0 of 4 (120 C, code +2, trip 124.6 C) | 0 of 4 (100 C, code -5, trip 123.9 C) | 0 of 4 (120 C, code +7, trip 107.1 C) | ramp120 |
| brown-out: DISABLE asserted after a supply falls, worst of 4 dips | 10 us | 6.42 us | 7.06 us | 6.02 us | brownout |
| brown-out: releases not through the release filter | 0 | 0 | 0 | 0 | brownout |
| start-up settling, -40 and 125 C | 150 us | 41.0, 34.9 us | 47.6, 40.2 us | 35.1, 29.8 us | startup |
| PTAT loop gain, peak (Tian's method at PBIAS), Newton operating point | -6 dB | -9.45 dB | -9.50 dB | -9.62 dB | stability |
| model trip minus transistor trip, 100 C setting, 1.2 V | -1 to 1 C | +0.115 C | +0.155 C | +0.205 C | model |
| the same at the 60, 80 and 120 C settings | | +0.455, +0.335, -0.195 C | +0.455, -0.035, +1.745 C | +0.385, +0.355, +0.395 C | model |
| model hysteresis, 100 C setting (the project's own row, tt) | 5 to 15 C | 9.64 C | 9.57 C | 9.47 C | model |
| model testbench, tt parameters | every check | 62 of 62 | | | `make testbench` |

The untrimmed trips move by about +40 C at ss_cold and -33 C at ff_hot, beyond the 45 C trim, so trimmed_trip stays open at both corners after three recorded attempts. The model's 120 C trip at ss_cold, 158 C, lies above the range its fit covers. The model puts the trip's change from 1.08 to 1.32 V at the trim code above the review's 1 C at ss_cold and ff_hot, and the datasheet's budget quotes its worst over every code and corner, -1.05 to -1.10 C. The open items are listed in `signoff/pending`; `doc/failures.rst` explains the design failures met so far and `doc/design_review.rst` the review findings. `make test` took 1651 s (27.5 minutes) on 8 cores in that run: 1465 s for the spec check of `signoff/ortherm.toml` and 145 s for its two faults. The next run, of be9f3a4 with the same benches, gave the same figures in 1917 s (32 minutes) on a machine that ran every bench 15 to 25 % slower (`runs/bench_times.txt`).

### Drawn core

The PTAT pair with Rs and the M2 cascode, the CTAT device and the comparator's input pair are drawn by `layout/*.py` with the kit's PCells and hand-drawn series stacks, and the whole-circuit benches simulate them as extracted by `signoff` (capacitance only). Each has a configuration of its own in `signoff/`, with one row on that cell; the figures are from `signoff run` on the extracted cell (`runs/layout_*`).

| Cell | Area | Wiring | DRC, LVS | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| ptat_pair | 2690 um2 | 144 fF | 0 errors, match (200 devices) | voltage across Rs over kT/q, 2.28 to 2.50 | 2.394 | 2.341 | 2.446 |
| ctat_device | 297 um2 | 9.5 fF | 0 errors, match (32 fingers) | CTAT voltage at 100 C at the circuit's bias, 231.5 to 333.7 mV | 277.11 mV | 333.08 mV | 232.09 mV |
| comparator_pair | 815 um2 | 60 fF | 0 errors, match (10 devices) | offset sigma, 30 samples, 1 mV | 0.521 mV | 0.521 mV | 0.522 mV |

The pair is a 3 x 3 common-centroid array with M1 at the centre, a ring of dummies and a substrate tie ring; Rs is eighteen straight segments beside it. The comparator pair is one row, dummy ABBA BAAB dummy, in one n-well. `make rules` finds no violation of LU.b or the wide-metal spacing in any of them. The plots are in `doc/plots`.

### Supply monitors

DISABLE is asserted within 10 us of a fall of either supply to 0.75 V (VDD) or 2.0 V (VDDIO) and below, and is released again only through the release filter (brownout bench). The monitors' thresholds, from the model bench's block simulations of the monitors biased by the core on 0.4 ms ramps at each corner's supplies and temperature (`runs/model_bench`, drawn core extracted), are:

| Corner | VDD falling / rising | VDDIO falling / rising |
|---|---|---|
| tt, 27 C | 0.877 / 0.931 V | 2.479 / 2.590 V |
| ss_cold, -40 C | 0.870 / 0.931 V | 2.546 / 2.626 V |
| ff_hot, 125 C | 0.970 / 1.022 V | 2.563 / 2.725 V |

On a 100 us VDD ramp on a 125 C die VDD_OK rises at or above the rising threshold (1.10 V at tt, 1.15 V at ff, `runs/vdd_monitor`, schematic).

## Set-up and use

ortherm needs the machine's tools: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), Icarus Verilog (13 is on the machine's PATH), Python 3 with pytest and matplotlib, GNU make, and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

```
make typical    # simulate the whole circuit at tt: four trip points, hysteresis, power
make test       # the unit tests, the model's testbench, the layout rules, then signoff run on every configuration in signoff/
```

`make bench BENCH=trip CORNER=ss_cold` runs one bench at one corner. `make layout` draws the three core cells into `build/gds` with KLayout's Python module and the kit's PCells (`$PYTHON_EXE`), `make rules` checks them for the latch-up tie distance (LU.b) and the wide-metal spacing, and `make test` runs both before the sign-off. After any change to the netlist or a drawn cell, run `make nodeset` to solve the benches' starting states again; it simulates the drawn cells as `signoff extract` writes them. `make testbench` runs the model's self-checking Icarus testbench at tt, `make model-params` fits the model's parameters at every corner into `model/CORNER/ortherm_params.svh` (generated, committed), and `make datasheet` writes the datasheet's characteristics table and plots from the last sign-off run and the records in `runs/datasheet`. `.ci/run` installs pytest and matplotlib (and Icarus Verilog where it is missing) and calls `make test`.

## Pins

| Pin | Domain | Function |
|---|---|---|
| VDD | core, 1.08 to 1.32 V | every block but the I/O domain |
| VDDIO | I/O, 3.0 to 3.6 V | level shifter, VDDIO monitor and DISABLE driver |
| VSS | ground | both domains |
| TRIP1, TRIP0 | VDD logic | 00 = 60 C, 01 = 80 C, 10 = 100 C, 11 = 120 C |
| TRIM3 to TRIM0 | VDD logic | two's complement steps of about 3 C at the 100 C setting, 0000 untrimmed, positive codes raise the trip |
| DISABLE | VDDIO logic | high above the trip point, while either supply is below its minimum, and until the detector is valid |

## Repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the top level `ortherm.sp` |
| layout/ | the klayout.db scripts of the drawn cells, their shared kit module and the tie-distance and wide-metal check |
| benches/ | the ngspice decks that `signoff` runs, and their shared harness |
| signoff/ | `ortherm.toml`, the locked limits, one configuration for each drawn cell, and `pending`, the list of what is not met or not built yet |
| model/ | the real-number SystemVerilog model, its self-checking testbench, the model bench's trip probe and the fitted parameters of each corner |
| scripts/ | measurement, trim-search, model-bench and datasheet code, tested by `tests/` |
| runs/ | recorded characterisation runs with the commands that made them |
| doc/ | the datasheet, design review, design failures and the plots (`scripts/datasheet_plots.py`, `scripts/render_layout.py`) |
