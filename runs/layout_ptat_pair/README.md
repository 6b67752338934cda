# Drawn PTAT pair

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| DRC violations | kit decks, main and maximal rule sets, density and antennas not run | 0 | 0 | pass |
| LVS | 200 devices (198 fingers, XC2, Rs) and 5 ports | match | match | pass |
| wiring capacitance, total | Magic, capacitance only | | 144.1 fF | |
| area | | | 2689.8 um2 | |
| vrs_over_phit, extracted | tt | 2.28 to 2.50 | 2.3943 | pass |
| vrs_over_phit, extracted | ss_cold | 2.28 to 2.50 | 2.3406 | pass |
| vrs_over_phit, extracted | ff_hot | 2.28 to 2.50 | 2.4464 | pass |
| vrs_over_phit, schematic | tt, ss_cold, ff_hot | 2.28 to 2.50 | 2.3944, 2.3407, 2.4469 | pass |
| I0, extracted (schematic) | tt, ss_cold, ff_hot | | 43.12 (43.29), 22.53 (22.60), 98.11 (98.63) nA | |
| VGS of M1, extracted (schematic) | tt, ss_cold, ff_hot | | 247.3 (247.4), 341.9 (342.0), 137.6 (137.8) mV | |
| D2, extracted (schematic) | tt, ss_cold, ff_hot | | 470.2 (470.1), 375.5 (375.4), 585.3 (585.1) mV | |

`signoff run signoff/ptat_pair.toml` ends in `SIGNOFF PASS`. The drawn cell follows the schematic within 0.03 % in the row's figure. I0 is 0.3 to 0.5 % lower, because each of the 18 segments of Rs has its own two contact heads, 160 Ohm each in the kit's model, which add 5.4 kOhm to the 1.0 to 1.6 MOhm of Rs.

## Layout

`layout/ptat_pair.py` writes `build/gds/ptat_pair.gds`, and `doc/plots/render_layout.py` draws `doc/plots/ptat_pair_layout.png`. Each ptat_unit is one diffusion strip of 6 um with 22 gates of 0.3 um, 0.18 um apart, and contacts at its two ends only. The nine units form a 3 x 3 array, all in one orientation, with M1 in the middle and M2A to M2H around it, so both devices share one centroid. Drains are on the left end of every strip and sources on the right. A poly bar above each strip joins its gates, and Metal1 joins the bars of a row.

D2 and S run in Metal2 over the strip ends of each column, with vias on the eight M2 units only, so the two lines pass over M1 without touching it. M1's drain is tied to its gate bar, and its source goes down to a VSS track under the middle row. N1 leaves the three gate rows in Metal2 at the top edge, and the three S lines join the top of Rs in Metal3.

A ring of dummies surrounds the array at the array's own spacing: two-finger dummies beside each row and at the corners, and fifteen-finger dummies above and below each column. Their fingers are contacted on both sides and every terminal is on VSS, so LVS drops them. A ring of substrate ties surrounds the dummies. Rs is 18 straight rhigh segments of 24.54 um beside the ring, in series through Metal1 at alternate ends. XC2 is one 10 um finger below the array with its own substrate tie, because two 5 um fingers held D2 15 mV lower than the schematic (`doc/failures.rst`).

Every inner node of the stacks carries a label with its schematic name (c1 next to the drain), so the extracted netlist names them `xm1_c1` to `xm2h_c21` and nodesets and probes can reach them. S and D2 are top-level nets, reached as `v(xdut.s)` and `v(xdut.d2)`.

## Bench and row

`benches/ptat_pair.sp` closes the PTAT loop with an ideal 1:1 mirror. N2 is held 0.45 V below VDD and an F element copies the current into N2 into N1. VCAS is 0.6 V and RB is at VSS. A start-up current into N1 is swept from 200 nA down to zero, and the figures are read at zero, because Newton does not reach the running state from a nodeset at ss_cold. The row `pair_degeneration` judges `vrs_over_phit`, the voltage across Rs over kT/q, from 2.28 to 2.50. In weak inversion it would be ln 8 (2.08), and the excess comes from M1's moderate inversion.

The bounds lie about 2 % outside the schematic's extremes. One unit fewer or more moves the figure by about -6 or +5 %, which fails the row at two corners each. `runs/layout_ptat_pair/variants.py` runs the same bench on faulty copies of the schematic (`results.txt`):

| Fault | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| none | 2.3944 | 2.3407 | 2.4469 | met |
| seven M2 units | 2.2408 | 2.1899 | 2.2945 | fails at tt, ss_cold |
| nine M2 units | 2.5299 | 2.4738 | 2.5815 | fails at tt, ff_hot |
| one M2 unit with its gate on VSS | 2.2409 | 2.1899 | 2.3024 | fails at tt, ss_cold |
| one M2 unit with its source on VSS | 10.95 | 10.76 | 10.31 | fails |
| M1's source on S | 16.69 | 17.14 | 15.66 | fails |
| N1 and N2 exchanged | 16.75 | 13.18 | 16.36 | fails |
| XC2's gate and drain exchanged | no running loop | no running loop | no running loop | fails |
| one M2 unit with drain and source exchanged | 2.3944 | 2.3407 | 2.4469 | met |
| Rs one segment short | 2.3978 | 2.3434 | 2.4508 | met |

The stack is symmetric, so an exchanged unit is no fault. The figure hardly depends on Rs, and LVS catches a wrong length (a drawn 414 um against 441.72 um failed LVS).

## Whole circuit with the drawn pair

These runs used a copy of the tree with a layout key for ptat_pair in `signoff/ortherm.toml` and the nodeset's pair nodes renamed to the extracted names (`xdut.xpair.xm1.c1` to `xdut.xpair.xm1_c1`, `xrs.dt` dropped). Without the renaming every bench stops with a `.nodeset` syntax error.

| Bench | Corner | Drawn pair | Schematic | Transient fallbacks, drawn (schematic) |
|---|---|---|---|---|
| power | tt | 0.611 uW | 0.612 uW | 0 (0) |
| function | ss_cold | 0 errors | 0 errors | 1 (1) |
| trip | tt | 60.625, 80.625, 100.62, 120.62 C | 60.125, 80.125, 100.12, 120.12 C | 6 (5) |
| trip, releases | tt | 51.875, 71.125, 90.625, 109.88 C | 51.375, 70.625, 89.875, 109.38 C | |

The trips move up by 0.5 C, the trip bench's step being 0.25 C, as I0 falls by 0.4 %. The schematic column is this commit's schematic, whose junction areas follow the layout. Nothing else of the whole circuit was run with the drawn pair.

## Commands

Run these from the worktree's root. The ngspice runs of `variants.py` need the kit's `.spiceinit`, which the script copies into each run folder.

```
PDK=ihp-sg13g2 $PYTHON_EXE layout/ptat_pair.py
$PYTHON_EXE doc/plots/render_layout.py ptat_pair
signoff run signoff/ptat_pair.toml -v
signoff sim signoff/ptat_pair.toml pair --corner C -j 1 --out DIR               # extracted, C = tt, ss_cold, ff_hot
signoff sim signoff/ptat_pair.toml pair --corner C --schematic -j 1 --out DIR   # schematic
python3 runs/layout_ptat_pair/variants.py DIR > runs/layout_ptat_pair/results.txt    # DIR holds the ngspice runs
signoff sim signoff/ortherm_drawn.toml BENCH --corner C -j 1 --out DIR          # whole circuit, in the copy described above
```
