# comparator_pair layout

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| DRC errors | kit deck, one thread | 0 | 0 | pass |
| LVS | Magic and netgen, 10 devices with both dummies | match | match | pass |
| Extracted wiring capacitance | total | | 60.1 fF | |
| Area | | | 815 um2 | |
| Offset sigma, extracted | tt, 30 samples | 1 mV | 0.521 mV | pass |
| Offset sigma, extracted | ss_cold, 30 samples | 1 mV | 0.521 mV | pass |
| Offset sigma, extracted | ff_hot, 30 samples | 1 mV | 0.522 mV | pass |
| Offset sigma, schematic | tt, ss_cold, ff_hot, 30 samples | 1 mV | 0.364, 0.365, 0.364 mV | pass |
| Offset sigma, extracted / schematic | tt, 300 samples | 1 mV | 0.497 / 0.486 mV | pass |

The eight 2.5/4 um PMOS devices sit in one row in the order ABBA BAAB, so both sides share the centroid, and each side has two devices with the drain on the left and two with the drain on the right. The off dummies (gate on VDD, drain and source on S) close the row at both ends. A 1 um ntap1 at each end and one between the two halves tie the n-well to S, because the P+ diffusion must lie within 20 um of a well tie (LU.a). Gates are contacted above the row and run on Metal2 buses (G1, G2, VDD), drains and source below (D1, D2, S). A ring of ptap1 surrounds the well. The cell has no VSS port, so the ring is left unlabelled and the extracted netlist ties the substrate to ground.

![layout](../../doc/plots/comparator_pair_layout.png)

The bench `benches/comparator_pair.sp` feeds the tail with 40 nA from VDD, holds both drains at 0.3 V and G1 at 0.45 V, sweeps G2 from 0.40 to 0.50 V in 50 uV steps and prints the G2 at equal drain currents less 0.45 V as `offset_mv`. The 30-sample figures of schematic and layout differ by more than the devices do, because the extracted netlist lists the devices in another order and so each sample draws other values for each device. With 300 samples the two agree within 3 %.

The row judges the spread only. A swapped gate between the sides moves the mean offset, which a sigma does not show, but LVS catches it.

The whole circuit was also run with both drawn cells extracted, see `runs/layout_ctat_device/README.md`.

## Commands

From the root of the worktree, with `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`:

```
$PYTHON_EXE layout/comparator_pair.py
signoff run signoff/comparator_pair.toml -j 1 --out RUN
signoff sim signoff/comparator_pair.toml pair --corner C -j 1 --out RUN
signoff sim signoff/comparator_pair.toml pair --corner C --schematic -j 1 --out RUN
signoff sim signoff/comparator_pair.toml pair --corner tt --samples 300 -j 1 --out RUN
$PYTHON_EXE doc/plots/render_layout.py comparator_pair
```

`signoff run` ends with `SIGNOFF PASS comparator_pair` (drc, lvs, pex and spec at tt, ss_cold and ff_hot).
