# Supply sensitivity of the core

| Figure | Condition | Aim | Value | Verdict |
|---|---|---|---|---|
| Core crossing change, 1.08 to 1.32 V | tt, code 0, plain mirrors | 1 C | -0.67 to -0.72 C | met in the core alone |
| Core crossing change, 1.08 to 1.32 V | tt, code 0, string copies cascoded | 1 C | -0.57 to -0.80 C | no gain |
| Gate current of one mirror unit into PBIAS | tt, 100 C | | 29 pA at 1.08 V, 19 pA at 1.32 V | |

The whole circuit moves 1.0 to 1.25 C over the same range (trim bench, first CI run of this circuit), so the blocks outside the core add 0.3 to 0.5 C.

`core_supply.py` runs the core (pair, mirrors, start-up, CTAT device and string, as `runs/tap_placement/core_sweep.py` does) at tt, 1.08 and 1.32 V, from 20 C to 170 C, once as drawn in `circuit/` and once with the two string copies behind 10/1 um PMOS cascodes biased 0.44 to 0.53 V below VDD. Run it from the project's root with `python3 runs/supply_sensitivity/core_supply.py`; it takes about a minute.

In both runs the tap at the 100 C setting rises by about 1.1 mV (0.4 %) at 100 C, the CTAT voltage by 0.14 mV and the voltage across Rs by 0.08 mV. With the copies' drain voltage held by the cascode the string current still rises by the same share, so the copies' output resistance is not the cause. The current ratio of every copy to the PBIAS diode moves instead. The gate current of each mirror unit flows into PBIAS and falls from 29 to 19 pA between 1.08 and 1.32 V (one operating point at 100 C, zero-volt sources in the gate leads of the diode and three copies), so the diode carries a supply-dependent share of the core current. That accounts for about 0.1 % in the core alone. Every block outside the core hangs more gate on PBIAS, which fits the larger change of the whole circuit. A gate buffer for PBIAS, or thick-oxide copies where no matching is needed, would address it; neither is built.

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
