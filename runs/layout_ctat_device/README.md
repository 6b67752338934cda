# ctat_device layout

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| DRC errors | kit deck, one thread | 0 | 0 | pass |
| LVS | Magic and netgen, 32 fingers, two dummies dropped | match | match | pass |
| Extracted wiring capacitance | total | | 9.5 fF | |
| Area | | | 297 um2 | |
| CTAT voltage at 100 C, extracted | tt, 61.6 nA | 231.5 to 333.7 mV | 277.11 mV | pass |
| CTAT voltage at 100 C, extracted | ss_cold, 47.8 nA | 231.5 to 333.7 mV | 333.08 mV | pass |
| CTAT voltage at 100 C, extracted | ff_hot, 83.0 nA | 231.5 to 333.7 mV | 232.09 mV | pass |
| CTAT voltage at 100 C, schematic | tt, ss_cold, ff_hot | 231.5 to 333.7 mV | 277.11, 333.08, 232.08 mV | pass |

The 32 fingers of 10/0.13 um share one diffusion strip, contacted only at its ends (CTAT on the left, VSS on the right), so the inner nodes of the four groups and c1 to c3 are plain diffusion 0.25 um long. Poly bars above and below the strip join every gate, and the top bar is tied to the drain end on Metal1. Each end of the strip is closed by a dummy 10/0.13 um NMOS on its own diffusion with gate, drain and source on VSS, which LVS drops. A ring of ptap1 on VSS surrounds the device.

![layout](../../doc/plots/ctat_device_layout.png)

The layout draws 1.25 um2 and 10.25 um for each side of an inner node, where the schematic gives every finger 3.4 um2 and 20.68 um. The two netlists agree within 2 uV at 100 C, so the schematic was left as it is.

## Bias current

The bench `benches/ctat_device.sp` feeds the device from VDD with the current that the mirror bank gives the CTAT branch at 100 C in the whole circuit's schematic (corner parameter `ictat`). `bias_current.py` solves that operating point (80 C setting, hot-state nodeset, Newton with dynamic gmin stepping, no transient fallback) and reads the drain current of the first and the last finger:

| Corner | CTAT in the circuit | Current |
|---|---|---|
| tt | 277.15 mV | 61.6 nA |
| ss_cold | 333.06 mV | 47.8 nA |
| ff_hot | 232.10 mV | 83.0 nA |

The bench's schematic figures reproduce the circuit's CTAT voltages within 0.04 mV. Note that the current is about 24 % above the 49.7 nA that 40 nA at 27 C scaled by T/300 K would give, so the circuit's own figures are used.

## Bounds

`unit_count.py` gives the CTAT voltage at 100 C for stacks of other lengths at the same currents:

| Corner | 24 | 31 | 32 | 33 | 40 fingers |
|---|---|---|---|---|---|
| tt | 264.2 | 275.7 | 277.1 | 278.5 | 287.2 mV |
| ss_cold | 321.1 | 331.8 | 333.1 | 334.4 | 342.4 mV |
| ff_hot | 218.8 | 230.6 | 232.1 | 233.5 | 242.5 mV |

The row's bounds lie 0.6 mV beyond the schematic's ff_hot and ss_cold figures. One finger fewer fails at ff_hot and one more at ss_cold. A swapped gate or port moves the voltage by far more.

## Whole circuit with both drawn cells

On a copy of this tree whose `signoff/ortherm.toml` gives ctat_device and comparator_pair their layout keys, and whose nodeset names the CTAT device's inner nodes as the extracted netlist does (`xdut.xctat.xa_c1` in place of `xdut.xctat.xa.c1`, c1 to c3 unchanged), the whole circuit was run with both cells extracted and every other block as a schematic. The same benches ran on this tree for reference.

| Bench | Corner | Schematic | Both cells extracted |
|---|---|---|---|
| function, errors | tt | 0 | 0 |
| function, errors | ss_cold | | 0 |
| function, errors | ff_hot | 0 | 0 |
| power | tt | 0.612 uW (README) | 0.612 uW |
| trip points, 60, 80, 100, 120 C settings | tt | 60.125, 79.875, 99.875, 119.88 C | 60.125, 80.125, 99.875, 119.88 C |
| release points | tt | 51.375, 70.625, 89.875, 109.38 C | 51.375, 70.625, 89.875, 109.38 C |

The 80 C trip differs by one 0.25 C step. There the schematic's sweep left the cold branch 0.55 mV before TAP reached CTAT, the extracted one 0.05 mV before, and the other trips' crossings agree within 0.005 mV. The function bench at ff_hot needed the transient fallback at one point of its rising sweep with the extracted cells, where the schematic got through with gmin stepping, and at one point of the falling sweep in both. The trip, trim, mismatch, ramp, ramp120, startup, stability and brownout benches were not run with the drawn cells.

## Commands

From the root of the worktree, with `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`:

```
python3 runs/layout_ctat_device/bias_current.py RUN
python3 runs/layout_ctat_device/unit_count.py RUN
$PYTHON_EXE layout/ctat_device.py
signoff run signoff/ctat_device.toml -j 1 --out RUN
signoff sim signoff/ctat_device.toml ctat --corner C -j 1 --out RUN
signoff sim signoff/ctat_device.toml ctat --corner C --schematic -j 1 --out RUN
$PYTHON_EXE doc/plots/render_layout.py ctat_device
```

The whole-circuit figures come from `signoff sim signoff/ortherm.toml BENCH --corner C -j 1 --out RUN`, run in the copy and in this tree.

`signoff run` ends with `SIGNOFF PASS ctat_device` (drc, lvs, pex and the row at tt, ss_cold and ff_hot).
