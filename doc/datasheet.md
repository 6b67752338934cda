# ortherm over-temperature detector

ortherm watches the die temperature of a motor-driver chip on IHP SG13G2 and asserts a 3.3 V DISABLE line when the die passes one of four trip points, 60, 80, 100 or 120 C, which you select with two pins. It runs from the 1.2 V core supply and the 3.3 V I/O supply, senses the die with MOS devices only and draws about 0.56 uW at 27 C.

A subthreshold PTAT current, set by a degenerated and cascoded sg13_lv pair, flows through a tapped rhigh string of the same resistor as the pair's degeneration. A comparator compares the selected tap with the Vgs of a diode-connected sg13_lv NMOS, which falls with temperature. When the tap passes the Vgs, the comparator opens a hysteresis segment at the bottom of the string and DISABLE is asserted. DISABLE is released again only after the die has cooled by the hysteresis, both supplies are above their monitors' thresholds, the core has started and a release filter has timed out. The output stage is a fail-safe sg13_hv level shifter whose weak leg holds DISABLE asserted unless the core drives a release.

Every figure below says where it comes from: the whole circuit on transistors (three core cells drawn and extracted, the other blocks from their schematics), the real-number model, or a record run in `runs/`. Whole-circuit figures are from the CI run of 2b37914 unless a run is named.

## Trip error budget

The trip error at each setting splits into the terms below, in C. Process, supply, comparator offset and curvature come from the real-number model with the parameters fitted at each corner (`runs/model`, model records on the committed parameter files); mismatch comes from the mismatch bench on transistors (30 samples at tt, untrimmed 100 C trip, CI run of 2b37914).

| Setting | Process, spread of the untrimmed trips over tt, ss_cold and ff_hot | Supply, 1.08 to 1.32 V, worst over codes and corners | Mismatch, 1 sigma | Comparator offset, 3 sigma (3 x 0.52 mV) | Curvature, left at tt with the 100 C code |
|---|---|---|---|---|---|
| 60 C | 71.3 | -1.10 | 1.97 | 0.97 | +0.34 |
| 80 C | 72.1 | -1.05 | 1.97 | 0.99 | +0.21 |
| 100 C | 72.2 | -1.06 | 1.97 | 1.01 | +0.24 |
| 120 C | 71.6 | -1.10 | 1.97 | 1.04 | -0.07 |

The process term is the largest by far. Most of it is the threshold shift of the CTAT device, about +40 C at ss_cold and -32 C at ff_hot against tt, and the trim must take it up. The trim spans about 44 C (codes -8 to +7 at the 100 C setting: 76.4 to 121.1 C at tt, `runs/datasheet`), so it takes up a part at tt within -24 to +21 C of the untrimmed trip, and mismatch and comparator offset with it, because you trim each die at 100 C. What stays after trim is the code's quantization, half a trim step (about 1.5 C) with the nearer code and up to one step (about 3 C) with the code that the trim procedure can store, plus the supply term and the curvature term. On transistors at tt the trim bench found code 0 and errors of -0.375 to +0.375 C over the four settings from 1.08 to 1.32 V. At ss_cold and ff_hot the process term exceeds the trim, and the best codes leave +14.9 to +18.1 C and -13.4 to -10.6 C (see What is not met).

## Trim procedure

The trim shifts every trip point together, by about 3 C a code at the 100 C setting, from code -8 (1000) to +7 (0111) in two's complement on TRIM3 to TRIM0. Part of the trim adds resistance below every tap and part lowers the PTAT current, so one code moves each setting in proportion to its absolute temperature and a code found at 100 C serves all four settings.

1. Hold VDD at 1.2 V and VDDIO at 3.3 V, and set TRIP1 TRIP0 to 10 (the 100 C setting).
2. Soak the die at 100 C until a reference sensor on the die reads 100 C within 0.5 C.
3. Apply code +7 and wait until DISABLE is released (at most 200 us after the supplies are up, and one release time after any code change). If DISABLE stays asserted, the die's trip at +7 lies below 100 C: keep +7 and note that the part is outside the trim range.
4. Step the code down by one, waiting 10 us after each step, until DISABLE asserts, and call that code c.
5. Soak at 101.5 C and apply c + 1 from a released state (code +7 first). If DISABLE asserts, store c + 1, otherwise store c. If DISABLE is still released at code -8 in step 4, every code's trip lies above 100 C: store -8 and note that the part is outside the trim range.

Note that a code step is a transient. While the tap settles after a step, DISABLE can assert before the code's static trip is reached, and the hysteresis then holds it, so steps 4 and 5 can store the code one step above the nearer one. The trim bench's trips are static, from DC sweeps, and do not show this. At tt code 0 trips at 100.1 C and code +1 at 103.1 C (`runs/datasheet`), so storing +1 costs 3 C there. The residual error at 100 C and 1.2 V is then up to about one step, 3 C, plus the soak's own error. The other settings and supplies add the supply and curvature terms of the budget. At tt the trim bench picked code 0 and found errors of -0.375 to +0.375 C over all four settings from 1.08 to 1.32 V. At the slow and fast corners the untrimmed trip lies further from its setting than the trim reaches, so the procedure ends at code -8 or +7 (see What is not met).

## Pins

| Pin | Domain | Function |
|---|---|---|
| VDD | core, 1.08 to 1.32 V | every block but the I/O domain |
| VDDIO | I/O, 3.0 to 3.6 V | level shifter, VDDIO monitor and DISABLE driver |
| VSS | ground | both domains |
| TRIP1, TRIP0 | VDD logic | 00 = 60 C, 01 = 80 C, 10 = 100 C, 11 = 120 C |
| TRIM3 to TRIM0 | VDD logic | two's complement trim code, -8 to +7, 0000 untrimmed, positive codes raise the trip |
| DISABLE | VDDIO logic | high above the trip point, while either supply is below its monitor's threshold, and until the detector is valid |

Drive the trip and trim pins from static VDD logic. The benches drive them through 10 kOhm with 1 pF on each pin.

## Operating conditions

| Parameter | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| VDDIO | 3.0 to 3.6 V |
| Die temperature | -40 to 125 C |
| Supply ramps | 10 ns to 100 us, either supply first |
| DISABLE load | one sg13_hv inverter (PMOS 1/0.45 um, NMOS 0.5/0.45 um) and 1 pF |

## Electrical characteristics

The table lists every row of the specification at each corner: tt (1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -40 C, slow passives) and ff_hot (ff, 1.32 V, 3.6 V, 125 C, fast passives). Trip benches sweep the die temperature themselves, so a corner's temperature applies to power, start-up and the ramps. Where a row gives a range, it is the least and greatest value over the row's cases at that corner. The three core cells are simulated as drawn and extracted in every row, and the other seven blocks from their schematics, which signoff's status words call "on the schematic".

<!-- begin generated: scripts/datasheet_tables.py -->
This table is generated by scripts/datasheet_tables.py from build/signoff/ortherm/spec/table.md and build/signoff/ortherm/spec/values.csv. Do not edit it by hand.

| Parameter | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed 100 C trip point at typical and 1.2 V | at least 95, at most 105 | C | 100.125 |  |  | schematic | met on the schematic |
| Trip error of all four settings with the 1.2 V, 100 C trim code, 1.08 to 1.32 V | at least -4, at most 4 | C | -0.375 to 0.375 | 14.875 to 18.125 | -13.375 to -10.625 | schematic | missed on the schematic |
| Mismatch sigma of the untrimmed 100 C trip point | at most 3 | C | 1.96859 |  |  | schematic | met on the schematic |
| Hysteresis at every setting | at least 5, at most 15 | C | 8.5 to 10.5 | 8.75 to 9.25 | 8.25 to 10.5 | schematic | met on the schematic |
| Total power from VDD and VDDIO at 27 C | at most 1.5 | uW | 0.564582 |  |  | schematic | met on the schematic |
| False releases of DISABLE during 10 ns and 100 us ramps, either order | at most 0 | count | 0 | 0 | 0 | schematic | met on the schematic |
| DISABLE valid after both supplies reach their minimum | at most 200 | us | 0 to 77.8854 | 0 to 119.173 | 0 to 109.946 | schematic | met on the schematic |
| PTAT core leaves the zero-current state and settles within 2 % | at most 150 | us | 34.9418 to 40.9668 | 40.2454 to 47.5503 | 29.8125 to 35.1318 | schematic | met on the schematic |
| Peak loop gain of the self-biased PTAT loop at its operating point | at most -6 | dB | -9.45307 | -9.50129 | -9.62497 | schematic | met on the schematic |
| DISABLE released cold, asserted hot, one clean edge each way, full swing, at typical | at most 0 | count | 0 |  |  | schematic | met on the schematic |
| DISABLE released cold, asserted hot, one clean edge each way, full swing | at most 0 | count | 0 | 0 | 0 | schematic | met on the schematic |
| Model trip point minus transistor trip point, every setting | at least -1, at most 1 | C | 0.115 | 0.155 | 0.205 | schematic | met on the schematic |
| Untrimmed trip error of all four settings | at least -15, at most 15 | C | -0.125 to 0.125 | 38.375 to 40.625 | -33.375 to -31.875 | schematic | missed on the schematic (stretch) |
| Total power at the fast corner and 125 C | at most 4 | uW |  |  | 1.22001 | schematic | met on the schematic (stretch) |
| False releases of DISABLE during 10 ns and 100 us ramps, either order, on a 125 C die at the 120 C setting trimmed to its highest trip below 125 C | at most 0 | count | 0 | 0 | 0 | schematic | met on the schematic |
| Hysteresis of the real-number model at the 100 C setting, with parameters from block simulations | at least 5, at most 15 | C | 9.64 |  |  | schematic | met on the schematic |
| Longest time from a supply falling below 99 % of its corner value to DISABLE asserted, or VDDIO at 1.0 V, over four dips | at most 10 | us | 0 to 6.42441 | 0 to 7.06083 | 0 to 6.02258 | schematic | met on the schematic |
| Releases of DISABLE while a supply is down, within 20 us of both supplies being back up, or on a 125 C die | at most 0 | count | 0 | 0 | 0 | schematic | met on the schematic |
<!-- end generated -->

## Supply monitors and brown-out

Each supply has a monitor with hysteresis. While either supply is below its monitor's falling threshold, DISABLE is asserted, and it is released again only through the release filter once both supplies are above their rising thresholds. The thresholds below are from the model bench's block simulations of the monitors biased by the core, on 0.4 ms ramps at each corner's supplies and temperature (`runs/model_bench`).

| Corner | VDD falling / rising | VDDIO falling / rising |
|---|---|---|
| tt, 27 C | 0.877 / 0.931 V | 2.479 / 2.590 V |
| ss_cold, -40 C | 0.870 / 0.931 V | 2.546 / 2.626 V |
| ff_hot, 125 C | 0.970 / 1.022 V | 2.563 / 2.725 V |

The brown-out behaviour is specified for dips of VDD to 0.75, 0.55, 0.35 and 0 V and of VDDIO to 2.0, 1.4, 0.8 and 0 V from the corner's supply, with 10 ns and 10 us edges, on -40 C and 125 C dies at every corner (brown-out bench). DISABLE is asserted within 10 us of the supply leaving its corner value (worst 7.06 us, ss_cold), or VDDIO has fallen below 1.0 V, where DISABLE can no longer be driven. After the supply is back, DISABLE is released only through the release filter, never while a supply is down and never on a 125 C die. Nothing is claimed for dips that stay above these levels but below the falling threshold.

## Power-up and release

At power-up DISABLE is asserted as soon as VDDIO can drive it, in either supply order. The PTAT core leaves its zero-current state and settles within 2 % in 29.8 to 47.6 us (start-up bench, -40 and 125 C, every corner), and DISABLE is valid at most 133.7 us after both supplies have reached their minimum (ramp bench, 10 ns and 100 us ramps, either order, at the three corners and at ss with slow passives, VDD 1.32 V, VDDIO 3.6 V and -40 C, where the worst case lies; row ramp_valid_slow_top_supplies, from the `signoff sim` run that `doc/failures.rst` gives). No ramp released DISABLE falsely.

DISABLE is released a release time after the comparator reads cold with both supplies good and the core started: 46.5 us at tt, 80.3 us at ss_cold and 23.4 us at ff_hot (model bench, block simulation of the release filter). Any new hot reading or supply fall during that time restarts it. The comparator switches 2.4 to 4.6 us after its input passes the switching point by 5 mV.

## Model

`model/ortherm.sv` is a real-number SystemVerilog model of the whole IP with the same pins, VDD, VDDIO and the die temperature as real inputs. It computes the tap and CTAT voltages from fitted polynomials in temperature, the trim's additive and proportional parts, the comparator with its offset, delay and hysteresis segment, the supply monitors' thresholds, the start-up and release times, and the current drawn from each supply. Its parameters are fitted at each corner from block simulations by `scripts/model_bench.py` and kept in `model/CORNER/ortherm_params.svh`. The model's 100 C trip at 1.2 V lies +0.115, +0.155 and +0.205 C from the whole circuit's on transistors at tt, ss_cold and ff_hot (model bench, model_agreement, CI run of 2b37914). At the other settings the differences are -0.195 to +0.455 C, except the 120 C setting at ss_cold (+1.745 C), whose trip, 158 C, lies above the range the fit covers. Its fitted hysteresis at the 100 C setting is 9.47 to 9.64 C. `model/tb_ortherm.sv` checks the model at tt: each setting's trip and release on a slow ramp, every trim step, brown-outs, power-up in both orders and that DISABLE is never unknown (`make testbench`).

## What is not met

| Item | Best figure | Reason |
|---|---|---|
| Trimmed trip within 4 C at ss_cold and ff_hot | +14.9 to +18.1 C (code -8), -13.4 to -10.6 C (code +7) | the untrimmed trips move by about +40 and -32 C, beyond the trim's span of about 44 C; three recorded design attempts did not close it (`doc/failures.rst`) |
| Untrimmed trip within 15 C at every corner (stretch) | +40.6 C at ss_cold, -33.4 C at ff_hot | the same threshold shift |
| Release time at the crossings | 17.7 us at 125 C, 1.08 V, fast passives; 102 us at ss, slow passives, 1.32 V, -40 C | the filter's current follows I0, outside the planned 20 to 85 us (`runs/crossings/release_filter`); at the slow crossing the row ramp_valid_slow_top_supplies judges the valid time of DISABLE against the specification's 200 us, and it holds |
| VGS of M1 at ff, slow passives, 125 C | 113 mV (3.3 phi_t) | under the planned 4 phi_t of subthreshold margin (`runs/tap_placement`) |
| Trip change from 1.08 to 1.32 V at the trim code within the design review's 1 C | -1.10 C at ss_cold, -1.01 C at ff_hot (model records, `runs/model`) | no row of the specification judges it alone; the budget's supply term carries it |

`signoff/pending` lists each of these with its run.

## Plots

![Trip and release points against setting](plots/trip_release_by_setting.png)

![Trip error against trim code at the 100 C setting](plots/trip_error_by_code.png)

![DISABLE during a power-up ramp](plots/disable_power_up.png)

![DISABLE during a brown-out](plots/disable_brownout.png)

![Supply current against temperature](plots/supply_current.png)

The drawn core cells are shown in `plots/ptat_pair_layout.png`, `plots/ctat_device_layout.png` and `plots/comparator_pair_layout.png`.
