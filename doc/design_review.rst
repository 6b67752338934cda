Design review
=============

The plan of ortherm was reviewed before any circuit was designed, and a second set of cases was raised later against the same plan. The first whole circuit was then reviewed in turn (RV-1 to RV-9), and the drawn core after it (RV-10). Each finding below was worked through by hand at review time. The table gives the failing case, its severity, what the design does about it and the bench, row or run that covers it. Where a first-cut simulation has since shown more, the fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - A hysteresis switch that lowers the tap on HOT gives negative feedback, so the comparator chatters and the release lands on the trip.
     - blocks hysteresis
     - The hysteresis segment sits at the bottom of the string and is shorted while HOT is low, so the tap rises when HOT goes high.
     - trip bench, ``hysteresis_c`` for every setting (row hysteresis); function bench, one edge each way
   * - DR-2
     - With both pair devices on the substrate the degeneration voltage was taken as phi_t ln K, but the plan's ratios had used n phi_t ln K.
     - risks trimmed_trip, hysteresis
     - The operating-point check in ``runs/ptat_degeneration`` shows that neither holds exactly: 1.11 to 1.26 times phi_t ln K over corners and temperature. That check ran with the first start-up, whose kick leaked into PBIAS (RV-1), so the top of that range at ff and 125 C is mostly the leak, not the kit's models. Every tap, trim and hysteresis length is placed from a simulated sweep, not from the formula.
     - untrimmed_trip_100 at tt; ``runs/ptat_degeneration``
   * - DR-3
     - Nothing sensed the supplies, so DISABLE could release while a supply was below its minimum.
     - blocks ramp_false_release
     - vdd_monitor and vddio_monitor hold the release filter discharged until both supplies are good.
     - ramp bench, both temperatures, ramps and orders (rows ramp_false_release, ramp_valid)
   * - DR-4
     - The level shifter's pull-down margin was budgeted at VDDIO 3.0 V only.
     - minor
     - The REL pull-down sinks 16 times the leg plus the latch PMOS at ss, -40 C, VDD 1.08 V and VDDIO 3.6 V.
     - ``runs/level_shifter/ls_ratio.sp`` and ``ls_crossing.sp``
   * - DR-5
     - DISABLE could not follow a 10 ns VDDIO edge into 1 pF.
     - blocks ramp_false_release
     - A 2 pF MIM capacitor from VDDIO to DISABLE and 75 fF of skew on each latch node hold DISABLE near two thirds of VDDIO during the edge.
     - ramp bench, 10 ns ramps; ``runs/level_shifter``
   * - DR-6
     - The CTAT point implies an extrapolated Vgs at 0 K of about 0.9 V, which a long thin-oxide NMOS cannot reach.
     - blocks trimmed_trip
     - Confirmed. The sweep in ``runs/ctat_vgs`` found no thin-oxide geometry above 0.65 V, and none of 40 um2 above 0.60 V. The CTAT device uses 32 series fingers of 10/0.13 um (0.58 V at tt), so the trip slope is about 1.55 mV/C rather than 2.4 mV/C. The trim step and hysteresis lengths are scaled to that slope. The corner spread of the CTAT voltage (about +60 and -60 mV at 100 C) is far wider than the plan's budget and is the open risk for trimmed_trip.
     - trimmed_trip at every corner; ``runs/ctat_vgs``
   * - DR-7
     - The release filter was timed from PBIAS and not reset while the core started, so t_rel collapsed during start-up.
     - risks ramp_false_release
     - The filter is held discharged while HOT or KICK is high or either monitor is low.
     - startup bench ``cold_read_us`` (printed by every start-up run, see ``runs/bench_times.txt``); ramp bench hot case
   * - DR-8
     - Diode-connected devices can sit at VDS near phi_t when hot and fast, and a start-up that senses N1 cannot tell a running core from a dead one.
     - risks startup, trimmed_trip
     - The pair unit is 22 series fingers of 6/0.3 um, which keeps VGS of M1 at 4.3 phi_t at ff, 125 C; the CTAT device stays above 6 phi_t. The start-up senses the CTAT branch's mirrored current against an always-on weak pull-up, not the voltage on N1.
     - startup bench prints ``vgs_m1_v`` and ``vgs_ctat_v``; ``runs/ptat_degeneration``
   * - DR-9
     - The mismatch table understated the resistor ratio and the mirror terms.
     - minor
     - Every mirror unit is a stack of three 2/10 um devices, and each matched unit is its own instance.
     - mismatch bench, 30 samples (row mismatch_sigma)
   * - DR-10
     - The trimmed budget used the 100 C trim step at every setting.
     - minor
     - None needed in the circuit. The trim search checks all four settings at three supplies.
     - trim bench (row trimmed_trip)
   * - RC-1
     - On a hot die (125 C) at the 120 C setting trimmed to trip just below 125 C, the comparator's overdrive is about 2 mV, so it reads cold for tens of microseconds after the core starts. If the release filter's time runs out first, DISABLE releases on a hot die. The ramp bench's hot case used only the 60 C setting, which has about 175 mV of overdrive.
     - blocks ramp_false_release
     - The comparator's delay at 2.3 mV of overdrive is at most 8.6 us at tt and 11.6 us at ss, -40 C (``runs/comparator``), and the release filter's time is 20 to 85 us. The case is now a bench of its own: it searches the trim code whose 120 C trip lies highest below 125 C and runs both ramps in both orders on a 125 C die. With the first circuit, at tt (code +4, trip 122.9 C, about 3 mV of overdrive) DISABLE stayed asserted in all four ramps. The bench now runs at every corner (RV-8). One ramp at tt released DISABLE once the VDD monitor let VDD_OK rise at 0.70 V on a slow hot ramp; with the monitor repaired (``doc/failures.rst``) DISABLE stays asserted in every ramp at every corner, at a trip 0.4 C below the die at tt (ramp120 bench, drawn core extracted, CI run of cf0c8ee).
     - bench ramp120, the project's own row ramp_hot_120
   * - RV-1
     - The start-up's kick NMOS, with its gate at 0 V, leaked about 16 nA into PBIAS at ff, 125 C and 1.32 V, about 18 % of I0, which the mirrors copied into every branch, so the ff trips came 6 to 17 C early.
     - blocks trimmed_trip
     - The kick's source moved from VSS to SENSEB, which is at VDD once the core runs, so the off gate sits about 0.85 V below PBIAS. It leaks 0.0012 nA there and still sinks 20.7 uA at ss, -40 C and 1.08 V (``runs/startup_kick``). The core starts at every corner and crossing, -40 and 125 C.
     - startup bench ``kick_leak_na`` and row startup; ``runs/crossings/startup``
   * - RV-2
     - The trip moved by 1.7 to 3 C from 1.08 to 1.32 V at tt.
     - risks trimmed_trip
     - Three causes were found and fixed (``doc/failures.rst``): gate leakage of the thin-oxide tap and trim switches into the string, the drain voltage of M2, and the benches' own 100 GOhm shunt, which ngspice also puts on every MOS gate node and so loaded PBIAS through its 63 gates. The trim switches are thick-oxide NMOS, the tap-select gates are small, M2 has a cascode biased from a thick-oxide diode, and the benches shunt every node with 10 TOhm. The trip now moves by 0.5 C at every setting from 1.08 to 1.32 V at tt (trim bench, code 0, drawn core extracted, CI run of cf0c8ee).
     - trim bench, every setting at 1.08, 1.2 and 1.32 V (row trimmed_trip); ``runs/tap_placement``, ``runs/supply_sensitivity``
   * - RV-3
     - Every trim step sat below every tap, so one code moved the four settings by different amounts, and the step at 100 C was 2.6 C.
     - blocks trimmed_trip
     - The trim adds 11.63 um of string a step below every tap and 1.41 um a step below Rs, which scales every tap. The taps were placed again with the trim in place. The range is centred on the untrimmed trip at tt, which lies near the middle of the measured ss and ff spread.
     - trim bench ``trim_step_c`` and checks; ``runs/tap_placement``
   * - RV-4
     - VDD_OK reasserted on a falling supply, and a dip of either supply left DISABLE released for 16 to 26 us.
     - risks the fail-safe
     - The monitors' nodes that kept their charge are now discharged by the supply's own comparator, and REL's pull-up is limited to a copy of the core current (``doc/failures.rst``). The VDD monitor also cancels the rising supply's coupling into its sense node, which had let VDD_OK rise at 0.70 V on a 100 us ramp at 125 C; the rising threshold is 0.97 to 1.03 V at 125 C (``runs/vdd_monitor``).
     - brownout bench, the project's own rows brownout_assert and brownout_release; ramp120 bench; ``runs/brownout``, ``runs/vdd_monitor``
   * - RV-5
     - A rising sweep jumped to the hot state 7 C early with TAP - CTAT at -12.8 mV, and the figure was taken.
     - risks every trip row
     - Every trip and release is accepted only where TAP - CTAT at the last point before the jump lies within 1 mV of the comparator's switching point (0 V, or the sample's own release fold in the mismatch bench); the bench fails otherwise.
     - ``fold_crossing`` in ``scripts/ortherm_measure.py`` and its tests; trip, trim, mismatch and ramp120 benches
   * - RV-6
     - One nodeset polynomial through the three corners held another corner's state away from each corner's own supply, so the ss_cold trim checks at 1.32 V stopped, and the stability bench could take a loop gain around a transient end point.
     - risks trimmed_trip, stability
     - The nodeset holds a cold and a hot state for each corner at 1.08, 1.2 and 1.32 V, picked by the corner's VDDIO. The stability bench fails unless its operating point converged without the transient fallback.
     - ``scripts/make_nodeset.py``; trim bench at ss_cold; stability bench ``newton_op``
   * - RV-7
     - The fail-safe leg was six hv PMOS of 0.3/100 um, beyond the model's 10 um.
     - risks the ramp rows
     - Sixty 0.3/10 um devices in six sections, 28 to 83 nA over corners, -40 to 125 C and VDDIO 3.0 to 3.6 V (``runs/level_shifter``).
     - ramp bench; ``runs/level_shifter``
   * - RV-8
     - The hot ramp case could not be set up at ss_cold, and at ff_hot it tested a trip 32 C below the die.
     - risks ramp_hot_120
     - The bench takes the highest setting that any code brings below 125 C, at its highest such code, at every corner. A lower setting at a higher code can land up to one trim step closer to the die and is not searched.
     - bench ramp120, row ramp_hot_120
   * - RV-9
     - Records quoted figures that no run backed.
     - minor
     - ``runs/tap_placement`` now exists; the ss CTAT shift reads +67 mV; DR-2 names the kick leak; the Rs comment gives 906 squares; the unmet and open items stand in ``signoff/pending``.
     - this table, ``doc/failures.rst``
   * - RV-10
     - At ss, 1.32 V and -40 C the sense device barely out-sank its pull-up, so every release fired KICK again.
     - blocks ramp_valid
     - Ten series 10/0.13 um fingers: 18.8 mV least running margin, 1.4 mV sigma.
     - row ramp_valid_slow_top_supplies; ``runs/crossings/startup``
