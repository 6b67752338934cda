# Start-up at the crossings

| Condition | KICK after its fall (limit 0.1 VDD) | Settling of VS (limit 150 us) | VS at 300 us (limit 30 mV) | Kick leakage (limit 1 % of I0) | Verdict |
|---|---|---|---|---|---|
| ss, bcs passives, 1.08 V, -40 C | 0.07 uV | 20.3 us | 47.8 mV | 2.3e-6 nA of 37.3 nA | pass |
| ss, bcs passives, 1.08 V, 125 C | 0.84 uV | 17.1 us | 80.2 mV | 1.6e-4 nA of 91.9 nA | pass |
| ff, wcs passives, 1.32 V, -40 C | 0.72 uV | 28.3 us | 50.0 mV | 2.5e-4 nA of 23.4 nA | pass |
| ff, wcs passives, 1.32 V, 125 C | 9.3 uV | 22.0 us | 83.8 mV | 1.5e-3 nA of 57.7 nA | pass |
| ff, bcs passives, 1.08 V, 125 C | 7.4 uV | 17.2 us | 83.8 mV | 5.6e-4 nA of 95.5 nA | pass |
| ss, wcs passives, 1.32 V, -40 C | 0.11 uV | 27.1 us | 47.4 mV | 1.0e-5 nA of 22.2 nA | pass |

The deck runs the start-up block of `circuit/startup.sp` on the PTAT core (`ptat_pair`, `mirror_bank`, `ctat_device`, and the tap string as a plain rhigh of its length). A switch holds PBIAS at VDD for the first microsecond, so the run starts in the zero-current state. The core has left it when KICK has fallen for good, which needs the CTAT branch to out-sink the start-up's pull-up, and VS, the degeneration voltage, has settled at its running value. KICK is checked from 2 us after its last fall to the end of the 300 us run. Settling counts from t = 0, so it includes the 1 us hold.

The kick leakage is read twice: from a 0 V source in series with the start-up's PBIAS port, and from a replica start-up whose PBIAS and CTAT follow the core's through voltage-controlled sources, as `benches/startup.sp` prints it (`kick_leak_na`). The two agree to every printed digit. The current into the CTAT port, the gate of the sense device, is below 0.0001 nA everywhere.

With the kick of the previous commit (source on VSS), the same runs gave 16.2 nA (20.3 % of I0) at ff, wcs, 1.32 V, 125 C and 14.4 nA (12.5 %) at ff, bcs, 1.08 V, 125 C, and 0.63 nA at ss, bcs, 125 C.

## Running

From the root of the project:

```
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 python3 runs/crossings/startup/run.py OUT [JOBS]
```

`run.py` makes a folder in OUT for each condition, with the kit's `.spiceinit` and a `condition.inc` that holds the corner libraries, `vdd` and the temperature, runs `startup_crossing.sp` there and prints the table in `results.txt`. A run that fails, needs ngspice's transient fallback or misses a figure is reported as failed, and the script exits 1 if any condition fails.
