Model bench failures
====================

Each note gives what failed, why, and what was changed. The runs named are in ``runs/model_bench``, and the commands are those of its README.

Core alone crossed up to 2 C below the whole circuit
----------------------------------------------------

A core deck of the pair, mirror bank, start-up, CTAT device and tap string alone crosses TAP and CTAT 1.06 C (tt), 0.44 C (ss_cold) and 1.96 C (ff_hot) below the same core with the comparator, both monitors and the release filter on PBIAS, at the 100 C setting and code 0 (``pbias_loads.py``). Those blocks' gates draw about 0.3 nA from PBIAS at tt and 100 C (``runs/supply_sensitivity``), which the core alone does not see, and a model fitted to it would have missed model_agreement at tt and ff_hot. Every block deck of the bench therefore holds every block that PBIAS biases, with the comparator's inputs and HOT driven by sources. With them the core's crossing lies within 0.2 C of the whole circuit's trip at tt and ss_cold, and 0.35 to 0.6 C above it at ff_hot, which is not explained yet.

Block decks did not reach an operating point
--------------------------------------------

The first block deck of the model bench held the core with every block that PBIAS biases, a nodeset on seven core nodes, and the comparator's inputs at CTAT and 5 mV below it. Its first point at -40 C failed Newton, gmin stepping and source stepping at tt, and ngspice's transient fallback took about a minute for each sweep. The block decks now name their instances and nets as ``circuit/ortherm.sp`` does, so the whole circuit's nodeset (``benches/ortherm_nodeset.inc``) applies to every node of the blocks without the ``xdut.`` prefix. That nodeset, and then nodesets on every node outside the blocks too (supplies, ammeters, pins, comparator inputs), still failed, because the comparator's part of the nodeset is that of the whole circuit at -40 C, where TAP lies about 0.2 V below CTAT. With the comparator's positive input at TAP the operating point converged in under two seconds, and the block decks keep both nodesets.

Core sweeps stopped where the comparator switched
-------------------------------------------------

With the comparator reading TAP, a core sweep in steps of 2.5 C failed Newton at the comparator's switching point near 100 C and went to the transient fallback, as the whole circuit does at its fold. The comparator of the block decks now reads a copy of CTAT and that copy 0.2 V lower, so it stays cold over the whole sweep and its part of the nodeset still applies. Its switching point is measured on its own, by walking the operating point up in temperature to the core's crossing and then sweeping the input difference, which converges from the walk's last point.

String voltage is not quadratic over the whole range
----------------------------------------------------

The first fit took the string voltage per um across XRB at code -8 over -40 to 175 C. A quadratic left 3.5 % of error, because the core current rises faster than its quadratic above 140 C, and the worst tap residual was 17.6 mV, about 10 C of trip. The bench now fits only the points within 10 C of each sweep's own crossing of TAP and CTAT, where the comparator decides, and fits the string polynomial and the lengths together before scaling them back to the string voltage measured across XRB at 100 C. At tt the worst tap residual fell to 3.4 mV, and the model's crossings lie within 0.4 C of the core's at every setting and code but the 120 C setting at code +7 (141 C, 0.75 C).

At ss_cold the crossings reach 173 C, and the same fit left errors of up to 2.8 C there and -0.45 C at the 100 C setting. Sweeps that cross above 150 C, where the die never runs, are now left out of the fit. At ss_cold that brings every fitted crossing within 0.5 C of the core's and the 100 C setting to -0.15 C, and leaves the model's 120 C trip at code 0 (157 C) 1.8 C above the core's.

CTAT voltage moves with the proportional trim
---------------------------------------------

The proportional trim changes I0, so it moves the CTAT voltage as well as the tap, by 1.26 mV between code 0 and either end of the code at tt (``ctat_trim_shift_mv``). The model's CTAT voltage has no code, and with the taps fitted as they are the model's trip at codes -8 and +7 was off by up to 0.9 C. The bench now fits each tap against the CTAT voltage of the same sweep at code 0, so that D, and the trip of every code, stays right. PROP_TRIM then also carries the CTAT branch's share (0.0047 a step at tt against the 0.0032 of the netlist's lengths), and the fitted lengths differ from the drawn ones by the same share.

Monitor ramps and the power-up stopped with a timestep too small
----------------------------------------------------------------

At 125 C the monitor run stopped where VDD_OK falls, at node ``xpair.xm2e_c6`` with 4 us and 1 us steps and at ``xvm.top`` or ``xls.a`` with an added shunt of 100 GOhm. With a largest step of 0.5 us, as the whole circuit's threshold run in ``runs/brownout`` used, it finished in 103 s. The power-up run, which starts from zero with ``uic``, stopped at its first time point with no DC path on the core. It now carries the shunt and tolerance of the ramp and brown-out benches (``rshunt=1e11 abstol=1e-14``) and finishes.

Trip probe read a release before the supplies came up
-----------------------------------------------------

The first trip probe waited for DISABLE to read low before ramping the 60 C setting, and DISABLE is low while VDDIO is below 1.0 V, so it started at once and reported a trip at 0.01 C. The probe now waits for the start-up and release times of the parameter file after the supplies come up, and one step more after every change of setting, and the bench refuses a release that lies at or above its trip.

Supply current is not log-quadratic up to 175 C
-----------------------------------------------

At ff_hot the fit of the supply currents' logarithm over -40 to 175 C left errors of 35 % (VDD) and 135 % (VDDIO), because leakage takes over above 125 C. The currents are now fitted over the operating range, -40 to 125 C, where the worst error is 1.2 % at ff_hot.

VDD dip tripped the monitor above its threshold
-----------------------------------------------

At ff_hot DISABLE asserted 0.49 us before VDD fell through the falling threshold of the slow ramps, on a fall of 10 us from 1.32 to 0.6 V, so the first bench refused its negative detection time. The model has one detection time for both supplies, and the bench now takes the longer of the two (the VDDIO dip's 2.16 us at ff_hot) and refuses only a result that is not positive.
