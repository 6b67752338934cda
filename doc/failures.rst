Design failures
===============

Each note gives what failed, why, and what was changed. The runs named are in ``runs/``.

CTAT voltage extrapolates to 0.6 V, not 0.9 V
---------------------------------------------

The plan asked for a CTAT device whose Vgs extrapolates to about 0.9 V at 0 K, for a trip slope near 2.4 mV/C. No thin-oxide NMOS geometry reaches it. The sweep in ``runs/ctat_vgs`` (PTAT bias of 40 nA at 27 C, tt, ss and ff) tops out at 0.65 V for tiny stacks of minimum-length fingers and 0.60 V for 40 um2 devices, because the threshold of the thin-oxide NMOS is low and only the halo implant of short fingers raises it.

The CTAT device is therefore 32 series fingers of 10/0.13 um (41.6 um2), whose Vgs extrapolates to 0.58 V at tt. The trip slope is about 1.55 mV/C at the 100 C setting, and the trim step (0.030 Rs) and the hysteresis segment (0.100 Rs) are scaled to it. The same sweep shows the CTAT voltage at 100 C moving by +67 and -59 mV from tt to ss and ff, which is about +-38 C of untrimmed trip error against the trim range of -24 to +21 C. This is expected to miss trimmed_trip at the slow and fast corners, and is recorded here before corners are worked on.

Degeneration voltage is not phi_t ln K
--------------------------------------

The plan takes the degeneration voltage of the PTAT pair as exactly phi_t ln K (53.8 mV at 27 C for K = 8). The operating-point check in ``runs/ptat_degeneration`` gives 62.2 mV at tt and 27 C, and 1.11 to 1.26 times phi_t ln K over the corners and -40 to 125 C. A first pair unit of 2/20 um (W/L of 0.1) gave 117 mV, because M1 sat in moderate inversion. The unit was changed to 22 series fingers of 6/0.3 um (W/L of 0.9), which brings M2 into weak inversion at every corner and keeps VGS of M1 at 4.3 phi_t at ff, 125 C. The remaining excess is taken as it is: the tap string lengths come from the simulated tap and CTAT voltages, not from the formula.

Start-up released the kick at femtoamperes
------------------------------------------

The first start-up compared a copy of the core current with the leakage of an off NMOS, and the second with a tenth of the CTAT current. Both let KICK fall as soon as any current flowed. At ss and -40 C the operating point then settled in a second, near-zero state (PBIAS at 1.05 V, VS at 0 mV) that is held by leakage and gmin, with KICK low. The start-up now compares the CTAT branch's current with an always-on pull-up of 20 series 0.15/10 um PMOS (about 30 nA), so KICK stays high until the core carries about a fifth of I0. The core converges to its running state at every corner and temperature in ``runs/ptat_degeneration``. The pull-up costs about 30 nA from VDD, against the plan's 5 nA budget for the start-up.

Whole-circuit operating point did not converge
----------------------------------------------

Every DC sweep of the whole circuit failed at its first point at -40 C. The kit's PSP model applies no Newton voltage limiting, so from the all-zero guess one step moves a node biased at nanoamperes by kilovolts (seen on a single mirror unit fed 30 nA at -40 C, which went to NaN in three iterations). The long stacks of the pair and the CTAT device converge only when every inner node starts near its value, dynamic and true gmin stepping and source stepping cross the folds of the hysteresis loop, the release filter's hold loop, the monitors' hysteresis and the level shifter's latch, and the transient operating point then stops with a timestep too small. Nodesets on a dozen nodes, rshunt, gmin, abstol and more stepping did not help. The benches now include ``benches/ortherm_nodeset.inc``, a nodeset on every node of the circuit in its cold state, written as a polynomial in VDD through the tt, ss and ff solutions at -40 C by ``scripts/make_nodeset.py``. The script must be rerun after any change to the netlist.

Supply ramps stopped with a timestep too small
----------------------------------------------

With gear integration and reltol 1e-4, six of the eight ramp runs at tt and the power run stopped with a timestep too small at N1, PBIAS or the level shifter's latch. A transient truncation tolerance of 1 (trtol, default 7) cleared all of them at tt, so every bench runs with ``method=gear reltol=1e-4 trtol=1``. rshunt of 1e12 cleared one case only and is not used.

Untrimmed trips sit 2 to 7 C below their settings
-------------------------------------------------

The tap lengths were placed from a sweep of the core with a plain resistor load and no comparator, so the whole circuit trips at 57.4, 77.9, 95.9 and 112.9 C at tt (trip bench, CI run). The 100 C trip still met its row, barely, and the trim search picked code +2. The taps are now placed from core sweeps with the tap string and its trim in place (``runs/tap_placement``), aimed 0.5 C below each setting because the whole circuit trips about 0.5 C above the core's crossing, and checked with the whole-circuit trip bench.

DC sweeps left the cold branch early and stopped at the trip point
-------------------------------------------------------------------

The fault run of the first CI stopped in its 60 C window, and the trip windows at ss_cold and ff_hot stopped in their first points. Sweeps of the 60 C window alone (tt, outside CI) showed two causes. The sixty 0.3/10 um devices of the level shifter's fail-safe leg stalled Newton steps of 0.25 C on the cold branch, so a sweep fell back to ngspice's homotopies up to 2.5 C before the trip and could land in the hot state early (trips between 56.5 and 59.0 C for one circuit, depending on the step and the iteration limit). The transient operating point that carries a sweep across the fold then stopped with a timestep too small at a pin node with no capacitance. The leg is now six 0.3/100 um devices with the same 600 um of gate, which tracks the cold branch to 59.0 C at steps of 0.25 C and halves the sweep time, and every bench adds 1 fF on every node (cshunt), which let the transient fallback finish in all six failing cases tried at ff_hot and tt. The trip windows were widened to 55 C below and 45 C above each setting, so that they hold the untrimmed trips of the slow and fast corners.

Note that the transient fallback returns its end point without a final Newton solve. The one sweep point that follows a fold can therefore be off by tens of millivolts on the string, but DISABLE is already at its final rail there, so the crossing is not moved.

Falling sweeps crawled through the release filter's hold
---------------------------------------------------------

The CI run of the shortened level-shifter leg stopped the function bench at ss_cold, and the trip bench there, after 30 minutes, and the trim search at tt after 30 minutes in one check sweep at 1.08 V. Sweeps of the function bench's falling half alone (ss_cold, outside CI) showed two causes. The falling sweep started from the cold-state nodeset at 125 C, where Newton cannot reach the hot state, and ngspice's transient fallback returned the state at the end of its default 10 us. That is inside the release filter's hold, not a DC solution, so the next point failed again, and so on for every point: 25 points took 413 s and DISABLE still read asserted 10 C below the comparator's release. Even the exact hot solution as a nodeset failed when the pin and load nodes outside the circuit were left out; with every node it converges at once, even rounded to two digits. The nodeset now holds a hot state as well (``start_hot=1``, the 125 C end of a rising sweep at the 80 C setting), which a falling sweep selects, and every bench's transient fallback runs 300 us in 100 ns steps, three times the longest release time seen in the ramps, so the release filter's timer runs out and the point it returns is settled. Steps of 1 us stopped with a timestep too small at a pin node at ff_hot. With both changes the falling sweep of the 80 C setting at ss_cold needs one fallback, at the release, and the whole function bench takes 140 s at ss_cold (``runs/bench_times.txt``). The fallback setting stands once, in the ``[spice]`` section of ``signoff/ortherm.toml``, and in the ``.spiceinit`` that the command benches write.

Start-up bench began with a running core at -40 C
-------------------------------------------------

The start-up bench held PBIAS at VDD and N1 at 0 V with an ``.ic``. At tt and -40 C that operating point did not converge from the cold-state nodeset, and ngspice's transient fallback dropped the ``.ic`` and returned a running core with KICK low, so the bench reported that KICK never falls. The bench now holds PBIAS at VDD for the first microsecond with a switch of its own, outside the circuit, so that the operating point is the zero-current state whatever the nodeset. At tt and -40 C the core then leaves it and settles in 39.5 us, counted from t = 0 and so including the hold (``signoff sim signoff/ortherm.toml startup --corner tt --at temp=-40``).

Rising sweeps left their branch inside the hysteresis band
----------------------------------------------------------

With the pin and load nodes added to the nodeset, the trip bench at tt (``signoff sim signoff/ortherm.toml trip --corner tt``, before this fix) put the 60 C trip at 52.0 C and its hysteresis at 1 C. The rising sweep had no transient fallback at all: its first point, at 5 C, is not reachable by Newton from the -40 C nodeset, and the homotopy that found it landed on a cold state from which a later point jumped to the hot state 7 C early, with TAP - CTAT still at -12.8 mV. The cold branch does not end there: the solver left it inside the hysteresis band. Runs of that one rising window alone, outside CI, from the bench's own deck at tt: from 5 C it gave 52.0 C with every fallback setting and iteration limit tried, 58.5 C with the earlier nodeset and 59.0 C without the pin nodes, so the result hung on the first point. Started at -40 C, where the nodeset is the solution itself, it gave 59.0 C with both nodesets (0.25 C steps; 58.0 C with 0.5 C steps). Every rising sweep of the trip, mismatch and trim benches now starts at -40 C in 0.25 C steps, at the price of about 60 % more points.

Fast VDDIO edges on a hot die stopped the ramp runs
---------------------------------------------------

With VDDIO rising in 10 ns while VDD is still 0 V on a 125 C die, the ramp run at ff and the 60 C setting, and the new hot ramp at tt and the 120 C setting, stopped at the start of the edge with a timestep too small, at a node of the release filter or the level shifter. The core's nodes have no DC path while VDD is 0 V. Short runs of both cases to 20 us tried a shunt of 1 TOhm (cleared the first only), 10 GOhm, 10 fF of cshunt and a gmin of 1e-15 (each cleared one case at most) and 100 GOhm, which cleared both. Both ramp benches now put 100 GOhm from every node to ground, in the supply and circuit part that they share (``benches/ramp_supplies.inc``); it adds about 10 pA a node and pulls an undriven node towards ground no faster than 100 us. The other benches do not use it.

Trim checks off the corner's own supply start from another corner's state
-------------------------------------------------------------------------

The nodeset is one polynomial in VDD through the tt, ss and ff solutions, so it is exact only at each corner's own supply. At ss_cold the trim search's checks at 1.32 V start from what is in fact the ff state, the first point of the 60 C check fails and the transient fallback stops with a timestep too small at a pin node (``signoff sim signoff/ortherm.toml trim --corner ss_cold``, listed in ``runs/bench_times.txt``). The tt checks at 1.08 and 1.32 V ran. Not fixed yet: the next step is a nodeset solved at all three supplies of each corner, picked by the corner's VDDIO. The trimmed_trip row is open at ss_cold for the CTAT spread in any case.

Kick leaked into PBIAS at the fast corner
-----------------------------------------

The untrimmed trips at ff_hot sat 37 to 46 C below their settings, and the error grew with the setting. The start-up's kick, an sg13_lv_nmos of 0.3/1 um from PBIAS to VSS, leaked 15.9 nA with its gate at 0 V at ff, 125 C and 1.32 V, which is 13 % of the current in the PBIAS diode (``runs/startup_kick``). The mirrors copy that current, leakage included, into the tap string and the CTAT branch, so the tap rises and the trip comes early, and more so at the higher settings, whose trips are hotter. The same kick leaked 14.4 nA at ff, 125 C and 1.08 V (``runs/crossings/startup``) and 0.65 nA at ss_cold and 125 C.

The kick's source now goes to SENSEB in place of VSS. SENSEB is low while KICK is high, so the kick still pulls PBIAS down, through the first inverter's NMOS, and it is at VDD once the core runs, which puts the off gate about 0.85 V below PBIAS. Of the other candidates in ``runs/startup_kick``, a 0.15/10 um device and a stack of two 0.3/1 um devices still leak 4.0 and 6.3 nA at ff and 125 C, and sg13_hv_nmos kicks of 0.3/0.45 and 0.3/1 um leak 0.048 and 0.0046 nA with less on-current. The chosen kick leaks 0.0012 nA there and sinks 20.7 uA at ss, -40 C and 1.08 V. It adds no device or node, so the nodeset still applies. The other start-up device on a core node, the sense device, draws under 0.0001 nA from CTAT through its gate at every crossing.

The start-up bench prints the leakage as ``kick_leak_na``. It is read from a replica start-up in the bench whose PBIAS and CTAT follow the core's through voltage-controlled sources, because signoff renumbers the devices of the circuit. The block runs in ``runs/crossings/startup`` read it both from such a replica and from a 0 V source in the kick's drain, and the two agree.

The after figures below come from ``signoff sim signoff/ortherm.toml BENCH --corner C -j 1`` on this commit. The before figures are those of ``runs/bench_times.txt``, with the ff_hot trips reproduced on the previous commit, and the before leakage is the new bench's figure on the previous circuit.

========================================= ============================== ==============================
Figure                                    Before                         After
========================================= ============================== ==============================
``kick_leak_na``, ff_hot, 125 C           15.9                           0.0012
trips, tt (60, 80, 100, 120 C)            58.9, 77.9, 95.9, 112.9 C      59.6, 80.6, 100.6, 119.4 C
releases, tt                              50.9, 69.1, 87.1, 103.9 C      51.9, 71.4, 90.9, 109.6 C
trips, ff_hot                             22.6, 39.4, 58.1, 74.4 C       25.1, 44.1, 64.1, 83.6 C
releases, ff_hot                          15.4, 32.6, 49.6, 65.6 C       16.9, 35.1, 54.1, 72.9 C
trips, ss_cold                            98.4, 117.6, 134.1, 147.1 C    101.1, 120.1, 136.1, 149.6 C
releases, ss_cold                         91.4, 110.1, 126.6, 140.4 C    92.4, 111.6, 129.1, 143.6 C
hysteresis, every corner                  6.75 to 9 C                    6 to 10.75 C
start-up settling, -40 and 125 C, tt      39.5, 32.4 us                  39.2, 33.9 us
start-up settling, ss_cold                45.3, 38.1 us                  44.7, 38.0 us
start-up settling, ff_hot                 33.3, 24.8 us                  33.1, 28.8 us
ramp at ss_cold, 8 cases                  0 false releases, 91.3 us      0 false releases, 90.2 us
========================================= ============================== ==============================

The ff_hot trip error is now -34.9 to -36.4 C at every setting, in place of -37.4 to -45.6 C. The ss_cold trips rose by 2 to 3 C as well, because the old kick also leaked at ss above 100 C, so the spread between the two corners narrowed at the 80, 100 and 120 C settings only, from 78.3, 76.0 and 72.8 C to 76.0, 72.0 and 66.0 C, and stayed at 76 C at the 60 C setting. The CTAT corner spread remains, and trimmed_trip stays open at both corners.

The old kick leaked at tt as well (3.5 nA at 125 C), so the tt trips rose by 0.75 to 6.5 C and now lie within 0.7 C of every setting. This moves the tt figures on which the trim search's code +2, the tap placement note above and ``signoff/pending`` rest, and the trim and ramp120 benches need a new run.

A trip run at ff_hot with the nodeset regenerated for the new circuit (``python3 scripts/make_nodeset.py``, not committed) gave the same figures within 0.5 C, with the 60 C trip at 24.6 C, the 120 C trip at 83.4 C and the 60 C release at 16.6 C. Note that at -40 C the start-up bench's held operating point converges only through ngspice's transient fallback, before this change as after it. With PBIAS held at VDD the fallback can only return the zero-current state, and the traces start there (VS at 0.3 mV at most, KICK high).

Fail-safe leg outside the model's range
---------------------------------------

The six 0.3/100 um devices of the level shifter's fail-safe leg were ten times longer than the kit's hv PMOS model covers. The model card (``sg13g2_moshv_parm.lib``, valid range L = 0.40 to 10 um and W = 0.30 to 10 um for the PMOS) and the PCell limits (``pmosHV_maxL`` of 10 um) agree. The leg is now sixty 0.3/10 um devices in six sections of ten, in the n-well at VDDIO, with the section ends on the nodes l1 to l5 that the nodeset already names. It carries 28 to 83 nA over the corners, -40 to 125 C and VDDIO 3.0 to 3.6 V (``runs/level_shifter``).

A leg of fewer devices needs less gate overdrive for the same current, and its current then follows VDDIO and the threshold by far more than the factor of five between 20 and 100 nA allows (estimated by hand, not simulated). Arrangements that put fewer bulk connections on VDDIO were tried in the whole circuit (function bench, outside CI) and gained little. Six sections of thirteen devices, each section in an n-well of its own tied to its top node, took 85, 70 and 102 s at tt, ss_cold and ff_hot against 98, 78 and 106 s for the one well, at the price of eighteen more devices and six n-wells. The first section in the VDDIO well and the others in their own wells took 226 s at tt with four transient fallbacks instead of two. With every n-well on its device's own source about eighty devices are needed, the function bench took 126 s at tt, and a stack of them alone reached no operating point at -40 C without the transient fallback.

With the present nodeset, which has no entries for the sections' inner nodes, the function bench takes 89, 80 and 105 s at tt, ss_cold and ff_hot against 57 to 61, 73 and 78 to 84 s for the earlier leg, with the same two fallbacks each. The ramp bench at ff_hot stops in one of its eight cases (VDD first, 100 us ramps, -40 C) with a timestep too small at p_trip1 at 178.7 us, while VDDIO_OK rises. The earlier leg runs that case. With the nodeset rerun by ``scripts/make_nodeset.py`` for the new leg, the same circuit runs it, and the time steps of the two runs already differ in the ninth digit at 19 us, so the stop comes from a fragile edge of the VDDIO monitor that a small change can expose. With that nodeset all eight ramp cases run at every corner (0 false releases, valid within 91.3 us), and the function bench gives 0 errors in 76, 63 and 156 s, the last with three fallbacks.

Supply monitors kept a good reading through a brown-out
-------------------------------------------------------

A dip of VDD or VDDIO below its monitor's threshold on a running detector left DISABLE released for 16 to 26 us, and the first VDD monitor bench showed VDD_OK high again from 0.59 V down to 0.33 V on a falling ramp. In every case a node kept its charge once the current that should have moved it had gone.

In the VDD monitor, the buffer after the comparator was pulled down through a copy of the stack current, which vanishes when VDD falls well below the threshold. After a 10 ns dip of VDD to 0.6 or 0.4 V (tt, -40 C, first runs of ``benches/brownout.sp``) the buffer kept its high level, VDD_OK stayed high for the whole dip and the release filter drove REL at the dipped supply; DISABLE was asserted only because the level shifter's fail-safe leg beat REL at that level. The flag for the core current (BIASED) had no pull-down but the leakage of an off chain, so once set it stayed set through any brown-out. In the VDDIO monitor, the sense node at the foot of the diode stack is discharged by the sink alone once VDDIO falls (about 5 nA at tt and 2.3 nA at ss_cold), and it carried 24 um2 of comparator gate, so VDDIO_OK fell 21 us (tt) to 25 us (ss_cold) after the start of a 10 ns fall of VDDIO to 2.0 V.

The buffer is now pulled down by five minimum-length NMOS gated by CMP alone, below a 1 um PMOS, so little gate hangs on CMP. BIASED is discharged by four minimum-length NMOS in series whenever CMP reads a weak supply, and must be set again by the core current after every brown-out. The PMOS that held CMP high while BIASED was low was removed, because with the reset it would have held both for good. The last stack device is 1 um long instead of 10 um, which puts the rising threshold back within 8 mV of the first cut. The VDDIO monitor's comparator is eight 0.15/5 um devices, the same W/L with a quarter of the gate, and VDDIO_OK now falls within 3.4 to 5.8 us of the start of the same fall. A fourth sink unit, tried as well, sped the fall up by another third but raised the rising threshold in the whole circuit at ff_hot from 3.01 to 3.04 V, above the lowest VDDIO, and was dropped; without it the threshold there is 2.90 V.

The first whole-circuit runs of the fix then released DISABLE for 1.5 us at ss_cold and -40 C, on the way back from a 10 ns dip of VDD to 0.35 V. At 0.35 V and -40 C no gate of the core domain switches within the dip, so VDD_OK and REL kept their released state, and on the way back REL followed VDD and flipped the level shifter at 0.74 V, while the core was still restarting and the monitor read the supply again only at 0.85 V. The pull-up of REL now draws its current from a PBIAS copy (about I0/3.5), so REL rises with the core current rather than with VDD; in the same run REL reached 0.41 V by the time VDD_OK fell. It adds about 1.6 us to the release at ss_cold and -40 C.

The VDD monitor's block bench now sinks the core current from PBIAS through an NMOS mirror. The first bench switched the current off below 0.6 V and left PBIAS floating near VDD, a state in which every current of the monitor keeps its ratio to I0 and so reads a healthy supply. In the whole circuit PBIAS follows VDD down and is within 70 mV of VSS at VDD 0.45 V at every corner (``runs/brownout``), where the supply, not I0, cuts the stack current. With the first bench's model the new monitor still lets VDD_OK rise again, to 0.56 V at tt, because no flag inside the block can tell a faded I0 from a healthy one. The runs are in ``runs/vdd_monitor``, ``runs/crossings/monitors`` and ``runs/brownout``.

The brown-out bench itself needed a charge tolerance of 1e-16 C: with the default, 10 ns VDDIO falls and slow VDD ramps at -40 C stopped with a timestep too small as DISABLE switched. A 10 ns VDDIO rise from 0 V on the 125 C die stopped whatever the option, so the bench brings every supply back at its slow slope and leaves fast rises to the ramp bench. In an earlier version of the bench with fast rises, such a rise after a 10 ns fall to 0 V (tt, -40 C) found DISABLE coupled to -0.17 V by the fall; it followed VDDIO at just under half of it and read released for about a nanosecond as VDDIO passed 1.0 V.

Trip moved with VDD through gate leakage into the tap string
------------------------------------------------------------

The 60 C setting's trip moved by 3 C between 1.08 and 1.32 V at tt, and a core sweep of the first string put 1.9 C of it in the core and the string alone. Fed from an ideal current source at 27 C, the string's top rose by 0.42 % from 1.2 to 1.32 V, and VDD supplied 0.5 to 1.7 nA that had nowhere to go but the string: the thin-oxide NMOS of the tap-select and trim transmission gates, with their gates at VDD, tunnel into the tap nodes, and the current flows down the string. The trim and hysteresis switches, whose nodes all sit within 0.1 V of VSS, are now thick-oxide NMOS alone, and the tap-select gates, which carry no DC current, are 0.3/0.5 um in place of 2/0.5 um. The string's top then moves by 0.014 % over the same supplies.

The rest came from I0 itself, which rose by 0.4 % from 1.08 to 1.32 V. With an ideal bias on a cascode in the M2 drains that fell to 0.14 %, while a self-cascode in every mirror unit gained only 0.05 % and was not kept. M2 now has a cascode whose gate comes from a quarter-unit copy into a thick-oxide diode, which holds the M2 drains at 0.43 to 0.45 V at every corner, supply and temperature. In the core sweeps of ``runs/tap_placement`` each setting's crossing now moves by 0.7 C from 1.08 to 1.32 V at tt.

Every DC sweep point fell back to the transient operating point
----------------------------------------------------------------

With the M2 cascode, the new trim and the new level-shifter leg in place, every point of a whole-circuit DC temperature sweep at ss and 1.08 V failed Newton, with a singular matrix at the level shifter's node B, and went to ngspice's transient fallback, so a 166-point sweep took over ten minutes. Core-only sweeps of the same circuit also stopped at -34 C at ff without a larger DC iteration limit. 100 GOhm from every node to ground (rshunt, as the ramp benches had used) cleared it: a 5-point sweep needed the fallback only for its first point, whose nodeset did not yet hold the new nodes, and a full 166-point sweep ran with that one fallback. Every bench now runs with ``rshunt=1e11`` from the ``[spice]`` section of ``signoff/ortherm.toml``. The shunt adds about 10 pA a node to the supply currents.

Additive-only trim missed its step and its proportions
------------------------------------------------------

All sixteen trim steps sat below every tap, so one code added the same resistance to every setting. A trip of a PTAT tap against a CTAT voltage moves by T times the relative change of the trip slope, so the same resistance moves each setting's trip roughly with the square of its absolute temperature, while a shift of the CTAT threshold, which the trim must cancel, moves it with the absolute temperature. The step at the 100 C setting was 2.6 C, not 3 C. The trim now has two parts: 11.63 um of string a step below every tap, and 1.41 um a step added below Rs, which lowers I0 and so scales every tap by the same factor. The two lengths were fitted to core sweeps at codes -8 and +7 for steps of 3 C times T over 373 K at each setting. In the core sweeps of ``runs/tap_placement`` the span from code -8 to +7 at tt and 1.2 V is 40.3, 43.0, 45.2 and 46.1 C at the 60, 80, 100 and 120 C settings.

Untrimmed corner spread, second and third attempts
--------------------------------------------------

The first attempt was the choice of the CTAT device (above). The second was the kick repair (above): at ff_hot it moved the trips from -37.4 to -45.6 C to -34.9 to -36.4 C of their settings, and at ss_cold it raised them by 2 to 3 C, so the spread between the two corners narrowed at three settings only.

The third aimed at the pair's operating point. Its degeneration voltage is 1.10 times phi_t ln 8 at ss and 1.17 times at ff at 125 C, so a pair deeper in weak inversion should have cut about 5 C of the spread at each corner. The pair unit was widened from 22 fingers of 6/0.3 um to 22 fingers of 12/0.3 um, with the tap string of that time (placed about 1 C lower than now), and measured with the trip bench at both corners (``signoff sim signoff/ortherm.toml trip --corner C`` on a copy of the tree, not committed):

================= ============================== ==============================
Pair unit          ss_cold trip error, C           ff_hot trip error, C
================= ============================== ==============================
22 x 6/0.3 um      +39.4, +39.9, +38.9, +35.4      -33.4, -33.9, -34.1, -34.1
22 x 12/0.3 um     +40.9, +40.6, +38.6, +33.4      -31.4, -31.9, -32.6, -33.4
================= ============================== ==============================

The spread between the corners at the 100 C setting fell only from 73.0 to 71.2 C, and VGS of M1 fell to 93 mV (2.7 phi_t) at ff and 125 C in the core sweeps, under the 4 phi_t that the plan asks for, so the wider pair was not kept. Core sweeps of two other changes showed no gain either: a CTAT device of 8 fingers in place of 32 (a quarter of the current density) made the error relative to absolute temperature larger at ss, and a long-channel device (2 x 1/10 um) changed the CTAT slope itself from 0.25 to 1.15 mV/C over the corners.

The spread is the CTAT threshold's corner shift, about 10 % of absolute temperature (``runs/ctat_vgs``), against a trim range of 45 C. After three recorded attempts trimmed_trip stays open at ss_cold and ff_hot with the figures in ``signoff/pending``.

Transient steps collapsed at a pin node
---------------------------------------

The first CI run of the circuit above lost four runs to a timestep too small: a 10 ns VDD-first ramp at ss_cold and -40 C and a 10 ns VDD dip at ff_hot and -40 C, at the pin node p_trip1, and the transient fallbacks at the fold of a trim check at ff_hot (p_trip1) and of mismatch sample 11 (N1). Reruns of each deck outside CI showed that a DC iteration limit of 300 (itl2, then in the options to help core-only sweeps) caused the two fallback failures, which ran without it, and that a pin node holding only its 1 fF of cshunt caused the ramp and dip failures, which ran with 100 fF on each pin or with chgtol=1e-16. The benches now run without the larger itl2 and with chgtol=1e-16. The second CI run still lost two runs the same way at p_trip1 (a 100 us VDDIO-first ramp and a 10 us VDD dip, both at ss_cold and -40 C); both ran with 1 pF on each pin, or with trtol=7, or with abstol=1e-14. The harness now loads each pin with 1 pF of pad, wiring and protection.

Hot ramp released DISABLE at the 120 C setting at tt
----------------------------------------------------

With the trip trimmed to 122.9 C (code +1) on a 125 C die, the 100 us ramp with VDDIO first released DISABLE from 187 to 196 us, while VDD rose through 1.04 to 1.14 V (ramp120 bench, first CI run). A rerun that saved the inner nodes showed two causes. VDD_OK went high at a VDD of 0.70 V, far below its rising threshold of 0.99 V, so the release filter's timer ran while VDD was still low, and below about 1.1 V the tap reads some millivolts low, so the comparator read cold with only 2 C of overdrive until VDD passed 1.14 V. Neither is fixed yet, and ramp_hot_120 stays open in ``signoff/pending``. The ramp bench's hot case, at the 60 C setting, does not see it because its comparator reads hot at any supply.

Comparator pair's first drawing failed DRC
------------------------------------------

The first layout of the comparator pair placed ten PMOS PCells in a row at a 5.2 um pitch with an n-tap at each end, and the kit's deck found 13 pSD.b and 4 LU.a errors (``signoff run signoff/comparator_pair.toml --only drc,lvs``). Each PCell draws its own pSD 0.18 um beyond its diffusion, which left gaps of 0.16 um between neighbours against the 0.31 um minimum, and the ptap1 strips of the substrate ring left the same kind of gap at its corners. The row is 54 um long, so the middle devices were more than 20 um from either n-tap. One pSD now covers each half row, the ring's corners are filled with pSD, and a third n-tap between the two halves ties the well, with the same neighbour on either side so the centroid stays shared. The next run had no DRC errors, and LVS matched in both.

Pair bench settled in the zero-current state at ss_cold
-------------------------------------------------------

The first bench of the drawn pair closed the loop with an ideal mirror and started its operating point from a nodeset on N1 and S. At ss_cold (-40 C) Newton failed from that start, and so did gmin and source stepping, so ngspice's transient fallback returned the zero-current state: I0 of 0.13 nA and 0.004 phi_t across Rs (``signoff sim signoff/ptat_pair.toml pair --corner ss_cold --schematic`` on the first bench). The nodeset leaves the 189 inner nodes of the stacks at 0 V, and the kit's PSP model applies no Newton voltage limiting. The bench now injects a start-up current into N1 and sweeps it from 200 nA down to zero in 10 nA steps, so that each point starts from the one before, and takes its figures at zero start-up current. With any start-up current above zero the running state is the only solution, because eight units give a loop gain above one at low current. The sweep needs no transient fallback at any corner.

Extracted pair lost the nodeset's node names
--------------------------------------------

With the drawn pair in the whole circuit (a copy of ``signoff/ortherm.toml`` with a layout key for ptat_pair, outside CI), the power bench at tt stopped at once with a ``.nodeset`` syntax error on ``v(xdut.xpair.xm1.c1)``. The extracted netlist is flat, so that node is ``xm1_c1`` there, and the node ``dt`` of the single schematic Rs is gone. The inner nodes of the eight M2 units, which are symmetric, were even named by their position (``net_26_36_7_2``). The layout now labels every inner diffusion node with its schematic name, so the extracted netlist names all 189 of them ``xm1_c1`` to ``xm2h_c21``. With the nodeset's names changed to that form and the ``xrs.dt`` entry dropped, in a copy of the tree, the power bench at tt gave 0.611 uW against 0.612 uW for the schematic, and the function bench at ss_cold gave 0 errors with the same single transient fallback as the schematic. The project's nodeset still carries the schematic's names, so it must be regenerated before ``signoff/ortherm.toml`` takes the layout.

Two-finger cascode moved the M2 drains
--------------------------------------

XC2 was first drawn as two 5 um fingers on either side of N2, which LVS merges into the schematic's single 10 um device. The extracted pair then held D2 15 mV lower than the schematic at tt (455.3 against 470.1 mV in the pair bench), because the PSP model gives a 5 um finger another threshold than a 10 um one. XC2 is now drawn as one 10 um finger, as in the schematic, and D2 agrees within 0.2 mV.

Cascode bias copied into every mirror unit
------------------------------------------

When the M2 cascode was added, its bias branch (three 0.5/10 um PMOS into a thick-oxide diode) was pasted into the mirror unit's subcircuit as well as into the mirror bank. In the unit its nodes PBIAS, VCAS and VSS were local nets, so each of the five units carried four devices whose gates and bottom node floated, twenty in all, and the nodeset named their nodes (``xdut.xmir.xd.pbias`` and the like). They drew no current that the benches saw, because nothing tied the local VSS, but they were no part of the design. They were found while reading the netlists for the drawn pair, and are removed. The nodeset was solved again (``make nodeset``) for the new netlist together with the extracted cells.

The nodeset generator now includes the drawn cells' extracted netlists, so its node names follow the extracted form (``xdut.xctat.xa_c1``). Note that ngspice 45 stops with a ``.nodeset`` syntax error on a node that does not exist, rather than ignoring it, so any netlist change that removes a named node needs ``make nodeset``, whose first pass was started here from a nodeset with the renamed entries and without the removed ones.

VDD monitor read a good supply early on a fast hot ramp
-------------------------------------------------------

On a 100 us VDD ramp with VDDIO up and a 125 C die, VDD_OK rose at 0.70 V at tt and 0.84 V at ss (``runs/vdd_monitor/hot_ramp.sp``), against rising thresholds of 0.97 V on a 2 ms ramp. A 300 us ramp gave 1.005 V. Currents probed on a copy of the monitor showed the cause. The rising supply couples through the gate capacitance of the 24-device PMOS stack into SENSE, about 1.7 nA at tt and 125 C, while the stack itself passed 0.02 nA, and XS1-XS4 copied that current as if the stack carried it. The core current still lagged the ramp, so the PBIAS copy that pulls CMP up was weaker, and CMP read a good supply from 0.45 V on. CMP never went high, the flag BIASED was never reset, and it was set by the partly running core at 0.70 V. A debug capacitor that drew the coupling back out of SENSE moved the rise to 1.19 V, and no other change did.

A 96 fF MIM capacitor from VDD into a thick-oxide NMOS diode now copies the ramp's current, and a matching NMOS sinks it from SENSE. A falling VDD turns both off, so falls keep the early reading that the coupling gives them. VDD_OK now rises at 1.10 V (tt), 1.15 V (ff) and after the ramp (ss) on the same ramp, and the 2 ms thresholds moved by 4 mV at most. A thin-oxide 0.15/10 um pair leaked enough at ff and 125 C to raise the rising threshold to 1.22 V, and two such devices in series still gave 1.12 V. Moving the stack's gates off SENSE onto a biased node of their own also cured the rise, but then a falling VDD pulled that node down and VDD_OK stayed high for 29 us through a 10 ns dip to 0.55 V at tt and -40 C, so it was not kept.

With the fix the -40 C threshold runs (tt and ss) stopped with a timestep too small at p_trip1 or DISABLE as VDD_OK switched on the 2 ms rise, and ran with abstol=1e-14. The ramp120 bench at tt now gives 0 false releases.

Trip moved with VDD through the simulator's shunt on every gate
---------------------------------------------------------------

At tt and code 0 the trim bench moved every setting's trip by -1.25 C from 1.08 to 1.32 V, against a review limit of 1 C, while the core alone had moved by about 0.7 C. Zero-volt sources in the PBIAS leads of every block (``runs/supply_sensitivity``, whole circuit at tt and 100 C) first showed a gate current that changed by 2.4 pA a device between the supplies, the same in every block whatever its size. That was not gate current. ngspice's ``rshunt`` also loads the PSP model's inner nodes, one of which sits at the gate voltage, so every one of the 63 gates on PBIAS drew V(PBIAS) / 100 GOhm from it, 0.41 nA in all at 1.08 V and 0.56 nA at 1.32 V. The PBIAS diode lost that share of the M2 current to the shunts, and the 154 pA difference moved the trip by 0.57 C. Without the shunt the gate currents into PBIAS change by 8 pA in total (0.03 C), the comparator's trip point by 32 uV (0.02 C), and the whole circuit's TAP - CTAT at 100 C moves by 0.54 C of trip, which is the core's own share.

No circuit change is made. The benches should run with ``rshunt=1e13``, which cuts the artificial load by a factor of 100. With it the trips at tt moved by 0.5 to 0.75 C from 1.08 to 1.32 V at code 0 and by 0.25 to 0.75 C at code -1, the trim search's pick, and the trip bench ran at all three corners, at ff_hot too, where the run with ``rshunt=1e11`` stopped in a falling sweep with a timestep too small. The power at ff_hot fell from 1.28 to 1.22 uW, because the shunts themselves drew 14 nA from VDDIO. Note that the shunt had raised the tap: without it the untrimmed trips at tt rise by 1.5 to 2.5 C, so the taps, which were placed with the shunt in place, should be placed again. The benches now run with ``rshunt=1e13`` (``[spice]`` in ``signoff/ortherm.toml`` and ``scripts/make_nodeset.py``), and the taps were placed again from core sweeps with the offsets of the whole-circuit trip bench with the drawn core extracted (``runs/tap_placement``). The trip bench at tt then gave 59.875, 79.875, 100.125 and 120.125 C, and the trim bench at tt moved every setting by 0.5 C from 1.08 to 1.32 V at code 0. The ramp and brown-out benches keep 100 GOhm, which their 10 ns edges need, so the hot ramp's code search sweeps with that shunt too.

Mismatch samples stalled at -40 C
---------------------------------

With the drawn core extracted, two mismatch samples at tt (seeds 10 and 19) found no operating point at -40 C from the nodeset, and every point of their rising sweep then went to the transient fallback, so each ran past signoff's 30-minute limit (first CI run with the drawn core). A sweep of the same sample from 60 C converged by Newton at its first point in about a second. The mismatch bench now rises from 60 C, below every sample's release point, where the cold state is the only one; all 30 samples ran in 7 minutes (sigma 1.95 C).

Ramp stopped at a pin node at ss_cold and -40 C
-----------------------------------------------

In the same CI run the 10 ns VDD-first ramp at ss_cold and -40 C stopped with a timestep too small at p_trip1 at 40.6 us, as VDD_OK switched. An absolute current tolerance of 10 fA (``abstol=1e-14``) in the ramps' options, which the VDD monitor's own threshold runs at -40 C had needed too, clears it: the case gives 0 false releases and DISABLE valid at 119.1 us. The brown-out bench stopped the same way at p_trip1 on the way back from a 10 ns VDD dip to 0 V at ss_cold and 125 C, and the same tolerance cleared it; all 24 brown-out runs then met both rows (worst assertion 7.06 us).

CI ran past its 30 minutes
--------------------------

The whole ``.ci/run`` took 35 to 38 minutes on 8 cores. Its spec check was bound by CPU at about 29 minutes (``runs/bench_times.txt``), and the swapped-tap fault added the trip bench at tt once more, alone, for 7.7 minutes. Each falling sweep of the trip bench fell back on ngspice's transient operating point two or three times near its release (the point before the fold, the jump, and once more far below), each a 300 us transient in 100 ns steps of about a minute, and the four falling sweeps ran one after another.

The fallback now runs in 300 ns steps, which took half the time with the same release point at tt (60 C setting: 101 s against 214 s for the whole falling sweep) and the same trips at ss_cold and ff_hot to within one 0.25 C step. Coarser steps than that stopped at ff_hot before, and a 30 us fallback left its point unsettled, so the next points fell back as well. The trip bench is a command bench now (``scripts/trip_bench.py``) that runs the four settings' sweeps side by side and stops each falling sweep 20 C below its own trip, beyond the largest hysteresis the specification allows, instead of 55 C below the setting, where the 60 C sweep fell back once more near 15 C. The ramp and start-up benches take ngspice's default transient tolerance (``benches/transient_options.inc``): a 10 ns VDD dip to 0 V at -40 C asserted DISABLE after 2.0929 us against 2.0928 us with the DC benches' 1e-4, with 60 % of the time points. In the first CI run with these changes the brown-out bench stopped with a timestep too small at load_y in three of its four ss_cold runs at -40 C with 1e-3, so it runs with 3e-4, which ran all four with the same worst assertion (7.06 us). The start-up bench's operating point at tt and -40 C falls back on a transient, which stopped in 300 ns steps, so that bench keeps 100 ns steps.

The KLU solver was tried as well. It took a fifth less time on a rising sweep with the same trip, but it called the matrix singular at a tap-select gate far below the release, and the transient fallback there stopped with a timestep too small (function bench at ss_cold, -33 C; the 60 C falling sweep at tt, 15.25 C). Sparse 1.3 stays.

With the model bench added, CI took 1786 s and then 1847 s (29.8 and 30.8 minutes), the spec check about 25 minutes of it and the two faults about 4. The mismatch sweeps now run from 75 C and fall only to 20 C below each sample's trip, the hot ramps run side by side, the model bench's core sweeps step 5 C and take the hysteresis state at code 0 alone (18 sweeps instead of 26, ``runs/model_bench``), the start-up bench runs with the default truncation tolerance, and the model's own hysteresis row is judged at tt, where the half-length fault is caught (4.88 C against 5 C), while the model bench still prints it at every corner. Three further cuts were tried and dropped: a 100 us transient fallback left the jump point of 2 of 30 mismatch samples unsettled (switching point -19.6 mV), and the default truncation tolerance (trtol=7) stopped the 10 ns ramp at ss_cold and -40 C at p_trip1 and two VDDIO brown-outs at ss_cold and -40 C at p_trip0 and p_trip1.

Trim range misses the 100 C setting at the slow and fast corners
-----------------------------------------------------------------

The datasheet's sweep of every trim code at the 100 C setting and 1.2 V (``runs/datasheet``, ``trip_by_code.csv``) shows that no code brings the trip within 4 C of 100 C at ss_cold or ff_hot. At ss_cold the trip runs from 116.875 C at code -8 to 158.125 C at code +7, and at ff_hot from 44.625 C to 88.375 C. The trim span is 41.25 and 43.75 C, close to the 44.75 C at tt, so the steps are not at fault. The untrimmed trip moves by about +40 and -32 C at these corners, which is the CTAT shift of the thin-oxide NMOS that ``doc/failures.rst`` explains, and that is beyond the -24 to +21 C of trim. Nothing is changed here, and trimmed_trip stays open in ``signoff/pending``.

A side effect limits the datasheet's supply-current plot. At ff_hot the highest setting with code +7 trips between 105 and 110 C in this 5 C sweep (107.1 C in the ramp120 bench), so the cold state, and with it the plotted current, ends at 105 C there (``supply_current.csv``).

Power-up checks saw releases that the model never made
------------------------------------------------------

The first run of ``model/tb_ortherm.sv`` on the stand-in parameters failed all four power-up checks: the cold cases reported a first release 55 and 145 us early, and the hot cases a release on a hot die. The testbench's level-shifter watch woke on the change of VDDIO through 1.0 V and read DISABLE before the model's level shifter had followed VDDIO in the same time step, so it took the old 0 for a release. The watch now waits 1 ps before it reads DISABLE, and all four checks pass with the first release at the expected time to within 1 ns (``iverilog -g2012 -I <params> -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv && vvp build/model/tb_ortherm``).

Real inputs set at time 0 raise no event in Icarus
--------------------------------------------------

In a trial before the model was written, a testbench variable declared as ``real a = 1.2`` and wired to a real input port never woke an ``always @(A)`` block in the module, so a monitor written that way would miss a supply that starts at its nominal value and hold DISABLE in its power-up state. The model therefore computes every threshold flag in ``always_comb``, which Icarus runs once at time 0 after every other process has started to wait, and the real quantities with continuous assignments. The stateful blocks wait only on those flags.

Icarus 12 refuses return in a task
----------------------------------

The machine has Icarus 12 in ``/usr/bin`` beside Icarus 13 in ``/usr/local/bin``. With ``/usr/bin`` first on PATH the testbench did not compile ("Cannot return from tasks"). The tasks now end by structured conditions, and the testbench and its pytest pass under both versions.

Trips read one step below their crossing with the fitted delay
--------------------------------------------------------------

With the fitted parameters at tt the testbench put the 80 C trip at 80.096 C against an expected crossing of 80.106 C, one 0.01 C step below the first step that can read hot. The fitted comparator delay (4.154110418 us) is not a whole number of picoseconds, so the model's delay is rounded to 4154.110 ns and the edge less the exact delay fell 0.4 ps before the step that caused it, which the floor then put in the step before. The testbench now rounds the decision time to the nearest step, as the records' sweep already did, and every trip lies 0 to 0.01 C above its crossing (``vvp build/model/tb_ortherm`` built with ``-I`` on the fitted tt file).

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

Start-up fired again on every release at ss, 1.32 V and -40 C
-------------------------------------------------------------

Supply ramps of the whole circuit at ss with slow passives, VDD 1.32 V, VDDIO 3.6 V and -40 C released DISABLE about 100 us after the supplies were up and asserted it again about 1 us later, every 104 us to the end of the run. On the 10 ns VDD-first ramp it was released at 124.9, 229.2 and 333.5 us and asserted again at 126.0, 230.3 and 334.6 us, so it was never valid. In the running state the sense device, one 1/0.13 um NMOS, barely out-sank the always-on pull-up, whose current grows with VDD and at cold. SENSE sat at 0.55 V inside the first inverter's transition, 2.05 mV of sense gate voltage from the point where KICK fires again, against a threshold sigma of about 10.8 mV for that device (``runs/crossings/startup``). The release filter's timeout coupled into PBIAS and lowered CTAT by about 1 mV, KICK fired, reset the filter and pulled the core off its operating point, and the core settled again over the next 100 us. The locked ramp rows missed it, because the slow corner runs at 1.08 V, where the margin was 14.3 mV. The ramp bench's 100 GOhm shunt on every node held SENSE 15 mV lower and hid it at this crossing as well.

The sense device was first made five series fingers of the CTAT device's 10/0.13 um, which copy 6.4 times the CTAT branch's current. Over 28 crossings that left at least 40.9 mV of running margin and 48.8 mV in the zero-current state, with a sigma of 2.1 mV in 30 mismatch samples. The whole-circuit sign-off run then failed ramp_hot_120 at ss_cold. With twice the current the stack let KICK go at a smaller share of I0, so on a 100 us VDDIO-first ramp the core crawled up from a low current for about 70 us after VDD reached 1.08 V. The release filter timed out while the tap was still below the CTAT voltage, and DISABLE was released for 2 us on a 125 C die at the 100 C setting trimmed to 123.9 C. That CI run also took 3858 s against 1651 s before: the cold ramps ran at a tighter tolerance, and the DC sweeps needed more transient fallbacks (two mismatch samples at tt had 1 and 2 with the single device, 2 and 4 with the stack).

The sense device is now ten series fingers of 10/0.13 um. They copy 3.2 times the CTAT branch's current, as the single device did, so KICK lets go at the same share of I0, and on the failing ramp the core was up by 180 us, as with the single device, and DISABLE stayed asserted. The stack's offset sigma is 1.26 to 1.41 mV in 30 mismatch samples, against about 10.8 mV for the single device. Over 28 crossings the least running margin is 18.8 mV (ff, slow passives, 1.32 V, -40 C; 22.0 mV at ss there) and the least zero-current margin 85.1 mV (ff, 1.08 V, 125 C). A sink of 1 to 4 um beside the single device, switched in by SENSEB, was swept before the stacks. It raised the running margin, but it is on at power-up as well, while SENSE starts low, and at ff, 125 C and 1.08 V a 2 um sink held a dead core with KICK low once its gate sat 30 mV above the dead CTAT voltage, and a 4 um sink held it with no offset at all.

The cold ramps now run with the configuration's 10 TOhm shunt, and every supply ramp with the configuration's relative tolerance of 1e-4 in place of 1e-3. With 1e-3, three of the four ramps at this crossing stopped with a timestep too small at a pin node as VDD_OK rose, a shunt of 1 TOhm still left one of them stopped, and the hot ramp at ss_cold and the 100 C setting stopped the same way on the ten-finger stack. The project's row ramp_valid_slow_top_supplies holds the ramps at this crossing. On the previous start-up its four ramps gave valid times of 415.6 to 599.0 us, DISABLE not valid by the end of any run; on the ten-finger stack they give 98.9 to 133.7 us (``signoff sim signoff/ortherm.toml ramp --corner ss_cold --at vdd=1.32 --at vddio=3.6 --at temp=-40 --at ramp=1e-8,1e-4 --at order=0,1``).

The first stack's nodes needed a new nodeset, and the second, plain pass of ``make nodeset`` then stopped at ss, 1.2 V with an end of the hot sweep that was not the hot state. The script looked for ngspice's transient fallback in the standard output, where ngspice does not write it, and its line ``optran 1 1 1 100n 0 0`` was refused, which left ngspice's default 10 us fallback on, so the plain pass had never refused a fallback. It now reads both streams, requires the cold operating points to converge without the fallback, and gives the hot sweep the 300 us fallback of the first pass, because only the fallback carries a sweep across the comparator's fold. The plain pass then solved all eighteen states.

With the five-finger stack's netlist and nodeset two benches lost Newton's operating points that they had reached before by chance, and both changes stay with the ten-finger stack. The stability bench at ff_hot solves its operating point at 125 C, above every trip, and reached the hot state from the nodeset's cold state only through the transient fallback, which the bench refuses. It now starts a die above 50 C from the nodeset's hot state and converges at once (-9.62 dB). The model bench's core sweeps at ff_hot ran to 175 C and crossed a fold where leakage pulls down the VDD monitor's core-current flag, above 160 C at 1.2 V and above 140 C at 1.08 V. Three sweeps at code -8 fell back there; the same sweeps of the previous circuit crossed it by Newton, and so did one of them on this circuit with the previous nodeset. A larger DC iteration limit (100 to 300) did not clear the fold, and with an end at 155 C the ten-finger stack's sweep at 1.08 V still met it. No ff crossing lies above 115 C, so the ff core sweeps now end at 130 C.
