# Start-up at the crossings

| Figure | Condition | Limit | Value | Verdict |
|---|---|---|---|---|
| KICK after its fall | 28 crossings | 0.1 VDD | at most 9.3 uV | met |
| Settling of VS within 2 % | 28 crossings | 150 us | 18.5 to 30.2 us | met |
| Kick leakage | 28 crossings | 1 % of I0 | at most 0.0026 % | met |
| Running margin, CTAT above the point where KICK rises again | 28 crossings | 11 mV | 18.8 mV at ff, 21.0 mV at tt and 22.0 mV at ss, each with wcs passives, 1.32 V and -40 C; 27.8 mV or more elsewhere | met |
| Zero-current margin, release point above the dead CTAT | 28 crossings | 11 mV | 85.1 mV at ff with wcs or bcs passives, 1.08 V, 125 C; 98.8 mV or more elsewhere | met |
| Sigma of either margin | 30 mismatch samples at each of the two crossings above | | 1.26 to 1.41 mV | |
| Least margin of the mismatch samples | the same | 11 mV | 16.3 mV running, 82.5 mV zero-current | met |
| Current into the CTAT port (sense gates) | 28 crossings | | at most 0.008 nA | |

The 28 crossings are every combination of tt, ss and ff with typical (tt only), wcs and bcs passives, VDD of 1.08 and 1.32 V, and -40 and 125 C. The margin limit lies above five times the largest sigma of the mismatch runs (7.0 mV), which is the plan's margin for the sense device.

The deck runs the start-up block of `circuit/startup.sp` on the PTAT core (`ptat_pair` with its cascode, `mirror_bank`, `ctat_device` and `tap_string` at the 60 C setting, code 0, cold). A switch holds PBIAS at VDD for the first microsecond, so the run starts in the zero-current state. The core has left it when KICK has fallen for good and VS, the degeneration voltage, has settled. KICK is checked from 2 us after its last fall to the end of the 300 us run, and settling counts from t = 0, so it includes the 1 us hold. The kick leakage is read from a 0 V source in series with the start-up's PBIAS port and from a replica start-up whose PBIAS and CTAT follow the core's, as `benches/startup.sp` prints it (`kick_leak_na`); the two agree.

The margins come from a second replica whose sense gate is driven from 0 to 0.5 V and back over 200 us. KICK falls at the release point on the way up and rises again on the way down, at the point where a running core would lose the start-up. The running margin is the core's CTAT voltage at 299 us above that second point, and the zero-current margin is the release point above the core's CTAT voltage during the hold, at 0.9 us. A mismatch run uses the kit's thin-oxide mismatch models (`mos_ff_mismatch`) with ngspice's seeds 1 to 30, so the core and both replicas draw their own devices.

The sense device is ten series fingers of 10/0.13 um. The previous single 1/0.13 um device gave, on this deck, a running margin of 2.05 mV at ss, wcs passives, 1.32 V and -40 C and 14.3 mV at 1.08 V, against a threshold sigma of about 10.8 mV for that device from the kit's mismatch parameter, and a zero-current margin of 83.0 mV at ff, wcs passives, 1.08 V and 125 C. A stack of five fingers, which copies twice the current, gave at least 40.9 mV running and 48.8 mV zero-current, but it let KICK go at a smaller share of I0 and was dropped (`doc/failures.rst`).

## Running

From the root of the project:

```
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 python3 runs/crossings/startup/run.py OUT [JOBS]
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 python3 runs/crossings/startup/run.py OUT [JOBS] --samples 30
```

`run.py` makes a folder in OUT for each case, with the kit's `.spiceinit` (and the seed, for a mismatch sample) and a `condition.inc` that holds the corner libraries, `vdd` and the temperature, and runs `startup_crossing.sp` there. A run that fails, needs ngspice's transient fallback or misses a figure is reported as failed, and the script exits 1 if any case fails or misses a limit. `results.txt` holds what both commands printed, with 3 and 2 runs at a time. The crossings took about 4 minutes and the mismatch runs 14 minutes, beside other work on the machine.
