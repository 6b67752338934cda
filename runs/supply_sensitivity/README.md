# Supply sensitivity of the trip

| Figure | Condition | Aim | Value | Verdict |
|---|---|---|---|---|
| Trip change, 1.08 to 1.32 V, trim bench | tt, code 0, rshunt 1e11 (as the benches run) | 1 C | -1.25 C at every setting | missed |
| Trip change, 1.08 to 1.32 V, trim bench | tt, code -1 (the search's pick), rshunt 1e13 | 1 C | -0.25, -0.5, -0.5, -0.75 C | met |
| Trip change, 1.08 to 1.32 V, trim-bench checks | tt, code 0, rshunt 1e13 | 1 C | -0.5, -0.75, -0.5, -0.75 C | met |
| TAP - CTAT change at 100 C, as trip | whole circuit, tt, 100 C setting, no rshunt | 1 C | -0.54 C | met |
| TAP - CTAT change at 100 C, as trip | the same with rshunt 1e11 and the 17 probe nodes | | -1.27 C | |
| Comparator offset change | tt, 100 C | | -32 uV (-0.02 C) | |
| Gate current into PBIAS, change, all blocks | tt, 100 C, no rshunt | | -8 pA of 0.57 nA | |
| Shunt current drawn from PBIAS, change | tt, 100 C, rshunt 1e11, 63 gates and PBIAS | | +154 pA (0.57 C) | |
| Core crossing change, 1.08 to 1.32 V | tt, code 0, plain mirrors, rshunt 1e11 | 1 C | -0.67 to -0.72 C | met in the core alone |
| Core crossing change, 1.08 to 1.32 V | tt, code 0, string copies cascoded, rshunt 1e11 | 1 C | -0.57 to -0.80 C | no gain |

## The shunt on every gate

Most of the whole circuit's supply sensitivity comes from the simulator, not from the circuit. Every bench runs with `rshunt=1e11`, and ngspice puts that 100 GOhm from every node to ground, the inner nodes of the PSP model included. Each MOS has one inner node at its gate voltage, so each device whose gate is on PBIAS draws V(PBIAS) / 100 GOhm from PBIAS through its gate terminal. A single 2/10 um PMOS at 100 C shows it: its gate lead carries -15.5 pA without the shunt and -2.7 pA with it, 12.8 pA apart, which is the shunt of the probe node and of one inner node at 0.64 V.

PBIAS carries 63 gates (18 in the mirror bank, 6 in the comparator, 18 in the VDD monitor, 6 in the VDDIO monitor, 15 in the release filter). With PBIAS about 0.44 V below VDD the shunts draw 0.41 nA at 1.08 V and 0.56 nA at 1.32 V, 0.7 to 0.9 % of I0, all of it through the PBIAS diode's share of the M2 current. Current drawn from PBIAS raises TAP - CTAT by 0.56 mV per 100 pA at 100 C, where the trip slope is 1.51 mV/C, so the 154 pA difference moves the trip by 0.57 C between the supplies. The same shunt was the fall of the mirror unit's gate current from 29 to 19 pA reported below: three inner nodes and the probe node each draw 2.4 pA more at 1.32 V.

Without the shunt the gate currents into PBIAS hardly move with VDD. The 63 gates inject 0.57 nA into PBIAS at 100 C and tt, and the sum changes by 8 pA between 1.08 and 1.32 V, 4.6 pA of it from the VDD monitor's current stack (XL1 to XL6, whose drain follows VDD) and 2.2 pA from the comparator's second-stage source (XS1 to XS3, drain on OUT2 at VDD). That is 0.03 C of trip. The comparator's own trip point moves by -32 uV (0.02 C). What is left, 0.54 C at the 100 C setting, is the core: I(M2) rises by 0.12 % and the copies' ratio to the PBIAS diode by 0.08 to 0.09 %.

So no circuit change is made here. A larger shunt, `rshunt=1e13` in `[spice]` of `signoff/ortherm.toml`, cuts the artificial load by a factor of 100. With it the trip bench converged at every corner with as many transient fallbacks as before (4 at ss_cold, 6 against 5 at tt), and at ff_hot it ran with 9 where the run with 1e11 stopped in the 80 C setting's falling sweep with a timestep too small, and the trip moved by at most 0.75 C from 1.08 to 1.32 V at tt, at code 0 as at the trim search's code -1. The shunt also raised the tap, so the untrimmed trips at tt rise by 1.5 to 2.5 C when it goes, and the trim search picks code -1 instead of 0. The tap lengths in `circuit/tap_string.sp` were placed with the shunt in place and should be placed again.

### Gate current into PBIAS by block

Whole circuit at tt and 100 C, 100 C setting, without rshunt, one operating point at each supply. Each block's PBIAS gate leads run through one 0 V source a device group in a copy of the netlists, the comparator's HOT is held low for the string and the release filter so that its offset can be swept, and the comparator's input is taken 5 mV below TAP, so that it reads cold. A positive current flows into PBIAS.

| Block | Devices | Group | 1.08 V (pA) | 1.32 V (pA) | Change (pA) |
|---|---|---|---|---|---|
| mirror_bank | 3 | diode XD | 54.3 | 54.3 | +0.1 |
| mirror_bank | 3 | copy into N1 | 53.7 | 53.3 | -0.4 |
| mirror_bank | 3 | copy into CTAT | 53.8 | 53.5 | -0.3 |
| mirror_bank | 6 | string copies XS1, XS2 | 107.8 | 107.2 | -0.6 |
| mirror_bank | 3 | cascode bias XB1-XB3 | 12.9 | 12.9 | -0.0 |
| startup | 1 | kick XK (drain) | -0.1 | -0.2 | -0.1 |
| vdd_monitor | 6 | stack limit XL1-XL6 | 31.2 | 26.6 | -4.6 |
| vdd_monitor | 6 | compare XM1-XM6 | 5.8 | 5.7 | -0.0 |
| vdd_monitor | 6 | flag XF1-XF6 | 10.5 | 10.5 | +0.0 |
| vddio_monitor | 3 | reference XPR1-XPR3 | 5.8 | 5.8 | -0.0 |
| vddio_monitor | 3 | load XPQ1-XPQ3 | 5.8 | 5.7 | -0.1 |
| release_filter | 6 | timer XC1-XC6 | 48.4 | 48.5 | +0.1 |
| release_filter | 6 | detector bias XB1-XB6 | 5.8 | 5.8 | -0.0 |
| release_filter | 3 | REL limit XU1-XU3 | 24.1 | 24.1 | -0.0 |
| comparator | 3 | tail XT1-XT3 | 54.1 | 53.8 | -0.2 |
| comparator | 3 | second stage XS1-XS3 | 94.8 | 92.6 | -2.2 |

Offset and injection, from the same runs:

```
tt_1080mv_100c: TAP - CTAT -4.378 mV, slope 1.508 mV/C, injection -0.561 mV per 100 pA into PBIAS, comparator trips at INP - INN +53.5 uV, I(M2) 60.999 nA
tt_1080mv_100c: diode 60.431 nA, copy to diode xn1 1.00242 xc 1.00209 xs1 1.00183
tt_1320mv_100c: TAP - CTAT -3.556 mV, slope 1.516 mV/C, injection -0.561 mV per 100 pA into PBIAS, comparator trips at INP - INN +21.4 uV, I(M2) 61.073 nA
tt_1320mv_100c: diode 60.513 nA, copy to diode xn1 1.00322 xc 1.00295 xs1 1.00275
change tt_1080mv_100c to tt_1320mv_100c: TAP - CTAT +0.822 mV (-0.54 C of trip), comparator offset -32.1 uV (-0.021 C of trip)
```

`pbias_load.py` builds the copies from `circuit/` and `build/extracted/` (run `make extract` first), walks each supply's operating point up from the -40 C nodeset in 0.5 C steps, and prints the table. Run it from the project's root with `python3 runs/supply_sensitivity/pbias_load.py OUTDIR --rshunt 0` (about a minute); `--rshunt 1e11` gives the benches' setting and removes the shunts' share from each row. The results are in `pbias_load_no_rshunt.txt` and `pbias_load_rshunt1e11.txt`.

`code_checks.py` repeats the trim bench's check sweeps at one code, from the header and netlist of a trim run: `python3 runs/supply_sensitivity/code_checks.py RUN/spec/trim/tt OUTDIR --code 0` (about a minute and a half, two sweeps at a time). With the header of the trim run at 1e11 it gives the bench's own figures again; both results are in `code_checks.txt`.

### Benches with the larger shunt

`signoff sim CONFIG BENCH --corner C -j 1 --out DIR` on this commit, CONFIG being `signoff/ortherm.toml` and a copy of it that differs only in `rshunt=1e13` (kept outside the tree). The circuit is the same in both columns.

| Figure | Row | rshunt 1e11 | rshunt 1e13 |
|---|---|---|---|
| trim, tt: code, step, span | -4 to 4 C trip error | 0, 3.25 C, 45.75 C | -1, 3 C, 45 C |
| trim, tt: trips at 1.08 / 1.2 / 1.32 V | | 61.1 / 60.6 / 59.9, 81.1 / 80.6 / 79.9, 101.1 / 100.6 / 99.9, 121.1 / 120.6 / 119.9 C (code 0) | 60.4 / 60.4 / 60.1, 80.1 / 79.9 / 79.6, 99.6 / 99.4 / 99.1, 119.4 / 119.1 / 118.6 C (code -1) |
| trim, tt: trip error | -4 to 4 C | -0.125 to 1.125 C, met | -1.375 to 0.375 C, met |
| trip, tt: trips | 100 C setting 95 to 105 C | 60.6, 80.6, 100.6, 120.6 C, met | 63.1, 82.9, 102.4, 122.1 C, met |
| trip, tt: releases, hysteresis | 5 to 15 C | 51.9, 71.4, 90.6, 109.9 C; 8.75 to 10.75 C | 54.4, 73.4, 92.6, 111.9 C; 8.75 to 10.25 C |
| trip, ss_cold: trips | -15 to 15 C error | 101.1, 121.6, 141.1, 158.9 C, missed (open) | 103.4, 123.6, 142.6, 160.1 C, missed (open) |
| trip, ss_cold: hysteresis | 5 to 15 C | 8.75 to 9.5 C | 8.75 to 9.25 C |
| trip, ff_hot | | stopped in the 80 C setting's falling sweep (timestep too small at 38.75 C) | trips 31.1, 50.1, 69.4, 88.9 C; releases 22.9, 41.1, 59.4, 78.1 C; hysteresis 8.25 to 10.75 C |
| power, ff_hot, 125 C | 1.5 uW (4 uW stretch) | 1.283 uW (VDD 896 nA, VDDIO 27.7 nA) | 1.220 uW (VDD 887 nA, VDDIO 13.7 nA) |
| stability, tt | -6 dB | -9.49 dB, Newton operating point | -9.45 dB, Newton operating point |
| startup, tt, -40 / 125 C | 150 us | 40.7 / 34.6 us | 40.9 / 34.9 us |

The shunts drew 14 nA from VDDIO at ff_hot, half of its current.

## Core alone

The whole circuit moved 1.0 to 1.25 C over the same range (trim bench, first CI run of this circuit). Both figures were taken with rshunt at 1e11.

`core_supply.py` runs the core (pair, mirrors, start-up, CTAT device and string, as `runs/tap_placement/core_sweep.py` does) at tt, 1.08 and 1.32 V, from 20 C to 170 C, once as drawn in `circuit/` and once with the two string copies behind 10/1 um PMOS cascodes biased 0.44 to 0.53 V below VDD. Run it from the project's root with `python3 runs/supply_sensitivity/core_supply.py`; it takes about a minute.

In both runs the tap at the 100 C setting rises by about 1.1 mV (0.4 %) at 100 C, the CTAT voltage by 0.14 mV and the voltage across Rs by 0.08 mV. With the copies' drain voltage held by the cascode the string current still rises by the same share, so the copies' output resistance is not the cause. The current ratio of every copy to the PBIAS diode moves instead. The gate current of each mirror unit into PBIAS seemed to fall from 29 to 19 pA between 1.08 and 1.32 V (one operating point at 100 C, zero-volt sources in the gate leads of the diode and three copies). That fall is the shunt described above, not gate current.

Output of the last run:

```
plain: change -0.72 -0.68 -0.67 -0.72 C (60, 80, 100, 120 C settings)
plain: xpair.s at 100 C 75.92 mV at 1.08 V, 76.01 mV at 1.32 V (+0.08 mV)
plain: ctat at 100 C 276.94 mV at 1.08 V, 277.09 mV at 1.32 V (+0.14 mV)
plain: xstr.tap100 at 100 C 275.96 mV at 1.08 V, 277.11 mV at 1.32 V (+1.15 mV)
cascode: change -0.58 -0.57 -0.61 -0.80 C (60, 80, 100, 120 C settings)
cascode: xpair.s at 100 C 75.92 mV at 1.08 V, 76.00 mV at 1.32 V (+0.08 mV)
cascode: ctat at 100 C 276.94 mV at 1.08 V, 277.08 mV at 1.32 V (+0.14 mV)
cascode: xstr.tap100 at 100 C 276.51 mV at 1.08 V, 277.62 mV at 1.32 V (+1.12 mV)
```
