# Release filter at the crossings

| Figure | Condition | Plan | Value | Verdict |
|---|---|---|---|---|
| release time t_rel | ss with bcs passives, 1.08 V, 125 C | 20 to 85 us | 18.1 us | missed |
| release time t_rel | ff with bcs passives, 1.08 V, 125 C | 20 to 85 us | 17.7 us | missed |
| release time t_rel | ss with wcs passives, 1.32 V, -40 C | 20 to 85 us | 102 us | missed |
| release time t_rel | other three crossings | 20 to 85 us | 39.4 to 78.8 us | met |
| static current, DISABLE held | ff with bcs passives, 1.08 V, 125 C | 15 nA | 37.5 nA | missed (38.4 nA at ff_hot already, runs/release_filter) |
| REL held low during HOT, reset by a 5 us HOT pulse | every crossing | | REL under 0.12 mV while HOT is high; reset seen wherever t_rel exceeds the 20 us before the pulse | met |

The bench is the release filter's corner bench (runs/release_filter) with its bias taken from the PTAT pair itself: the pair's loop is closed by an ideal mirror at each crossing, and the loop's current feeds the one mirror unit on PBIAS. I0 is 22.6 to 98.6 nA over the crossings, a ratio of 4.4, and t_rel follows it, so a range of 4.25 between 20 and 85 us cannot hold at every crossing while the timer runs on a copy of I0. None of the specification's rows is judged here. The short times at 125 C leave less margin for the hot ramp at the 120 C setting, whose comparator reads cold for some microseconds at low VDD (ramp120 bench).

Run from the project's root:

    python3 runs/crossings/release_filter/run_crossings.py

It writes its decks into runs/crossings/release_filter/work (not committed) and prints the table below. Negative REL fall times mean REL crossed half the supply before the HOT input did, through the 10 kOhm source.

```
crossing | I0 nA | t_rel us | REL fall ns | reset us | I released nA | I held nA | REL high V | REL max in pulse V | REL max held V | notes
ss, bcs passives, 1.08 V, -40 C | 38.2 | 39.4 | 2.27 | 39.3 | 1.3 | 8.05 | 1.08 | 0.000902 | 1.18e-05 | ran
ss, bcs passives, 1.08 V, 125 C | 94.1 | 18.1 | 1.82 | -6.88 | 3.65 | 20.3 | 1.08 | 1.1 | 0.000111 | ran
ff, wcs passives, 1.32 V, -40 C | 23.9 | 78.8 | 0.18 | 79.1 | 2.43 | 10.3 | 1.32 | 0.00102 | 4.12e-06 | ran
ff, wcs passives, 1.32 V, 125 C | 58.9 | 40.7 | -0.196 | 40.8 | 19.2 | 31 | 1.3 | 0.000929 | 9.51e-06 | ran
ff, low supply, 1.08 V, 125 C | 98.6 | 17.7 | 0.351 | -7.29 | 19.5 | 37.5 | 1.07 | 1.08 | 2.04e-05 | ran
ss, high supply, 1.32 V, -40 C | 22.6 | 102 | 1.16 | 102 | 0.74 | 4.81 | 1.32 | 0.00105 | 4.51e-06 | ran
```
