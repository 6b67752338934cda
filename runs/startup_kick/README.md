# Kick candidates

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| kick leakage from PBIAS, chosen kick (f) | ff, bcs, 1.32 V, 125 C | 1 % of I0 (0.96 nA) | 0.00124 nA, 0.0013 % of 96.0 nA | pass |
| kick leakage from PBIAS, kick before (a) | ff, bcs, 1.32 V, 125 C | 1 % of I0 | 15.9 nA, 13.4 % of 118.6 nA | fail |
| kick on-current with PBIAS at VDD, chosen kick (f) | ss, wcs, 1.08 V, -40 C | core leaves the zero-current state | 20.7 uA, KICK falls at 1.24 us, I0 22.1 nA at 150 us | pass |

Each run holds six copies of the PTAT core (`ptat_pair`, `mirror_bank`, `ctat_device`, the tap string as a plain rhigh of its length), one for each kick candidate, behind the start-up's pull-up, sense device and inverters. A switch holds every PBIAS at VDD for the first microsecond, so the run starts in the zero-current state, and the kick's on-current is read at 0.9 us. I0 is the N1 copy of the diode current, and the leakage is the kick's drain current, both at 299 us.

| Candidate | Kick | On-current, ss -40 C 1.08 V | Leakage, ff 125 C 1.32 V | Share of I0 |
|---|---|---|---|---|
| a | lv 0.3/1, source on VSS (before) | 30.7 uA | 15.9 nA | 13.4 % |
| b | lv 0.15/10, source on VSS | 1.92 uA | 4.0 nA | 3.9 % |
| c | two lv 0.3/1 in series, source on VSS | 16.6 uA | 6.25 nA | 5.9 % |
| d | hv 0.3/0.45, source on VSS | 8.27 uA | 0.048 nA | 0.05 % |
| e | hv 0.3/1, source on VSS | 3.76 uA | 0.0046 nA | 0.005 % |
| f | lv 0.3/1, source on SENSEB | 20.7 uA | 0.0012 nA | 0.0013 % |

Candidate f is used in `circuit/startup.sp`. SENSEB is low while KICK is high, so the kick pulls PBIAS through XAN as before, and it is at VDD once the core runs, so the off gate sits about 0.85 V below PBIAS. It leaks least, keeps most of the on-current and adds no device, node or thick oxide to the core. The longer channel and the stack still leak several percent of I0, because the thin-oxide threshold falls with channel length. With every candidate KICK falls within 1 us of the release at all three corners, and I0 has its final value at 150 us.

## Running

From the root of the project:

```
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 python3 runs/startup_kick/run.py OUT [JOBS]
```

`run.py` makes a folder in OUT for each corner (tt at 1.2 V and 27 C, ss with wcs passives at 1.08 V and -40 C, ff with bcs passives at 1.32 V and 125 C), with the kit's `.spiceinit` and a `condition.inc` that holds the corner libraries, `vdd` and the temperature, and runs `kick_candidates.sp` there. It stops at the first run that fails, that needs ngspice's transient fallback or that misses a figure. `results.txt` holds what it printed.
