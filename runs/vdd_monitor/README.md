# VDD monitor

## Results

Whole circuit, schematic, ngspice 45. Thresholds are the VDD at which VDD_OK crosses VDD/2 while VDD falls from the corner supply to 0 V in 2 ms and rises back in 2 ms (`thresholds.sp`, 60 C setting). The hot ramp is the 100 us VDD ramp with VDDIO already up, on a 125 C die at the 120 C setting and trim code +1 (`hot_ramp.sp`). "Before" is commit 5c2982e, "after" is the circuit with the ramp-current cancellation.

| Figure | Condition | Limit | Before | After | Verdict |
|---|---|---|---|---|---|
| rising threshold | ff, bcs, 125 C | below 1.08 V | 1.028 V | 1.030 V | met, 50 mV margin |
| rising threshold | tt, 125 C | about 1.0 V, see below | 0.968 V | 0.971 V | below 1.0 V, see below |
| VDD at which VDD_OK rises, 100 us ramp | tt, 125 C | rising threshold or above | 0.702 V | 1.097 V | met |
| VDD at which VDD_OK rises, 100 us ramp | ss, wcs, 125 C | as above | 0.839 V | after the ramp (1.08 V) | met |
| VDD at which VDD_OK rises, 100 us ramp | ff, bcs, 125 C | as above | 1.083 V | 1.148 V | met |
| VDD at which VDD_OK rises, 100 us ramp | tt, -40 C | as above | 1.017 V | 1.153 V | met |

| Corner | -D arguments | Falling, -40 C | Rising, -40 C | Falling, 125 C | Rising, 125 C |
|---|---|---|---|---|---|
| tt, 1.2 V | corner=tt res=typ vsup=1.2 vio=3.3 | 0.861 V | 0.901 V | 0.929 V | 0.971 V |
| ss, 1.08 V | corner=ss res=wcs vsup=1.08 vio=3.0 | 0.881 V | 0.927 V | 0.932 V | 0.976 V |
| ff, 1.32 V | corner=ff res=bcs vsup=1.32 vio=3.6 | 0.948 V | 0.985 V | 0.983 V | 1.030 V |

Before the change the same deck gave the same falling thresholds and rising thresholds within 4 mV of these. The rising threshold at ff and 125 C was already below 1.08 V on this circuit: the 1.120 V of `runs/brownout` was measured before the M2 cascode and the split trim were added. In every run VDD_OK stayed at least 64 mV below VDD/2 from its falling threshold down to 0.2 V and back.

On slow ramps (1 ms and 300 us, tt, 125 C, hot state) the comparator reads hot from a VDD of 0.61 V on, and the tap minus the CTAT voltage is 27.8 mV at 1.0 V, 29.4 mV at 1.1 V and 30.1 mV at 1.2 V. The tap therefore reads about 2.3 mV (1.5 C) low at 1.0 V, and the rising threshold of 0.971 V at tt and 125 C lies where that error is about 1.5 C. Raising it to 1.0 V would put the ff, 125 C threshold at about 1.06 V, so it was left where it is.

Whole-circuit benches on the new circuit, every operating point without the transient fallback:

| Row | Bench and corner | Limit | Value | Verdict |
|---|---|---|---|---|
| ramp_hot_120 | ramp120, tt (120 C setting, code +1, trip 122.88 C) | 0 | 0 false releases in 4 ramps | met |
| brownout_assert | brownout, ff_hot, 8 runs | 10 us | 5.996 us | met |
| brownout_release | brownout, ff_hot, 8 runs | 0 | 0 | met |
| power | power, ff_hot | 1.5 uW | 1.290 uW (VDD 901.5 nA, VDDIO 27.8 nA) | met |

The brown-out bench was not run at tt or ss_cold on this circuit.

```
signoff sim signoff/ortherm.toml ramp120 --corner tt -j 1 --out DIR
signoff sim signoff/ortherm.toml brownout --corner ff_hot -j 1 --out DIR
signoff sim signoff/ortherm.toml power --corner ff_hot -j 1 --out DIR
```

## Commands

Copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` into the root of the work tree and run from there, for example

```
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b -D corner=ff -D res=bcs -D vsup=1.32 -D vio=3.6 -D tc=125 runs/vdd_monitor/thresholds.sp
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b -D corner=tt -D res=typ -D vsup=1.2 -D vio=3.3 -D tc=-40 -D abstol=1e-14 runs/vdd_monitor/thresholds.sp
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b -D corner=tt -D tc=125 runs/vdd_monitor/hot_ramp.sp
```

The -40 C threshold runs need `-D abstol=1e-14`. Without it the rise stopped with a timestep too small at p_trip1 (tt) or DISABLE (ss) as VDD_OK switched. The -40 C figures above come from runs with it, the 125 C figures from runs without it. `hot_ramp.sp` also takes `order` (1: VDDIO first), `ramp`, `code` and `stop`, and writes `hot_ramp.dat` with the monitor's inner nodes.

## Block bench

tb_vdd_monitor.sp loads vdd_monitor_bench.cir at the corner given on the command line. It ramps
VDD from 0 to 1.32 V and back in 10 ms each way (thresholds, current at the corner supply), repeats
the ramp with no core current, then dips VDD from the corner supply to 0.75, 0.55 and 0.35 V and
back, with falls and rises that would take 10 ns or 10 us for the full swing. The deck writes
corner.cir (the kit's corner libraries and the parameters) into the folder and sources it.

Copy $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit into this folder, then run

  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b -D corner=tt -D res=typ -D vsup=1.2 -D tc=27 tb_vdd_monitor.sp
  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b -D corner=ss -D res=wcs -D vsup=1.08 -D tc=-40 tb_vdd_monitor.sp
  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b -D corner=ff -D res=bcs -D vsup=1.32 -D tc=125 tb_vdd_monitor.sp

corner picks the MOS library (and the core current, 40, 27 or 67.2 nA at 27 C, PTAT), res the
resistor and capacitor libraries, vsup the corner supply and tc the temperature.

The core current is sunk from PBIAS by an NMOS mirror on a supply of its own. The first bench
switched it off below 0.6 V and left PBIAS floating near VDD, a state in which every current in
the monitor stays in its ratio to I0 and so reads a healthy supply. The whole circuit never gets
there: as VDD falls, the core's pair keeps pulling the mirror gate down, and PBIAS ends near VSS,
where the stack current is cut by the supply and not by I0 (runs/brownout, PBIAS at most 68 mV at
VDD 0.45 V). With the first bench's model the monitor still lets VDD_OK rise again once the current
is cut, to 0.56 V at tt (0.59 V for the first cut), since no flag inside the block can tell a faded
I0 from a healthy one.

results.txt holds the figures of each corner and what ngspice printed. The crossing corners are
in runs/crossings/monitors.
