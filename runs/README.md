# Recorded runs

Each folder holds a run that is too long or too special for CI, the command that made it and what it printed. Block benches need the kit's `.spiceinit` beside the deck (copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`) and `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`.

| Folder | What it shows | Command |
|---|---|---|
| ctat_vgs | Vgs(T) of CTAT candidates at a PTAT bias of 40 nA (27 C), tt, ss and ff | `python3 runs/ctat_vgs/sweep.py > runs/ctat_vgs/results.txt` |
| ptat_degeneration | operating point of the first PTAT core (before the kick repair and the M2 cascode): degeneration voltage against phi_t ln 8, VGS of M1 and of the CTAT device, KICK | `python3 runs/ptat_degeneration/check.py > runs/ptat_degeneration/results.txt` |
| comparator | first-cut comparator: offset, transfer, delay at 5 and 2.3 mV, current, 100-sample mismatch | see `runs/comparator/README.txt` |
| level_shifter | fail-safe leg current at every corner and -40 and 125 C, pull-down ratio, edges, VDD loss, 10 ns and 100 us supply ramps | see `runs/level_shifter/README.txt` |
| vddio_monitor | first-cut VDDIO monitor, before the brown-out repair: thresholds and currents at the three corners | see `runs/vddio_monitor/README.txt` |
| vdd_monitor | VDD monitor: thresholds, currents, dips and ramps at the three corners and the crossings | see `runs/vdd_monitor/README.txt` |
| release_filter | first-cut release filter, before the brown-out repair: t_rel, reset by a HOT pulse, currents, supply ramps | see `runs/release_filter/README.txt` |
| startup_kick | kick candidates: leakage at ff, 125 C and pull-down at ss, -40 C | see `runs/startup_kick/README.md` |
| layout_comparator_pair | drawn comparator pair: DRC, LVS, offset sigma on the extracted cell and the schematic | see `runs/layout_comparator_pair/README.md` |
| layout_ctat_device | drawn CTAT device: DRC, LVS, CTAT voltage at 100 C on the extracted cell and the schematic, its bias current in the whole circuit, finger count against voltage | see `runs/layout_ctat_device/README.md` |
| tap_placement | core sweeps: tap lengths, trim steps, supply change, corner crossings, the core at the crossings | `python3 runs/tap_placement/core_sweep.py > runs/tap_placement/results.txt` |
| brownout | brown-out bench at the three corners, both monitors' thresholds in the whole circuit | see `runs/brownout/README.txt` |
| crossings | every block but the release filter at the specification's crossings | see `runs/crossings/README.txt` |
| layout_ptat_pair | drawn PTAT pair: DRC, LVS, wiring capacitance, the pair row on the extracted cell and the schematic, the pair bench on faulty schematics, whole-circuit runs with the drawn pair | see `runs/layout_ptat_pair/README.md` |
| supply_sensitivity | trip change from 1.08 to 1.32 V: core sweeps, PBIAS gate current of every block, comparator offset, the benches' shunt on the models' gate nodes, trim checks at one code | see `runs/supply_sensitivity/README.md` |
| bench_times.txt | run time and main figures of every bench at every corner, whole circuit, schematic | `signoff sim signoff/ortherm.toml BENCH --corner CORNER`, see the file |
| datasheet | trip against trim code at the 100 C setting at every corner, cold-state supply currents against temperature | see `runs/datasheet/README.md` |
