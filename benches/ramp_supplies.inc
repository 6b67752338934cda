* ortherm supply ramps: both supplies, the harness and the circuit
* Shared by benches/ramp.sp and the hot ramps of scripts/ramp_hot_120.py. The
* deck sets ramp (the rise time, s), order (0: VDD first, 1: VDDIO first),
* vdd, vddio and the code bits. The first supply starts at 1 us, the second
* when the first is up.
.param tr={ramp} first=1u
.param vdd_start={order == 0 ? first : first + tr}
.param vddio_start={order == 0 ? first + tr : first}
VDD vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + tr} {vdd})
VDDIO vddio 0 pwl(0 0 {vddio_start} 0 {vddio_start + tr} {vddio})
.include benches/harness.sp

* 100 GOhm from every node to ground. While VDD is still 0 V the core's
* nodes have no other DC path, and a 10 ns VDDIO edge on a 125 C die then
* stopped the run with a timestep too small (ff at the 60 C setting with no
* shunt, tt at the 120 C setting with 1 TOhm; rshunt of 10 GOhm, cshunt of
* 10 fF or a smaller gmin did not clear both). It adds about 10 pA a node,
* a few nA in all, and pulls an undriven node towards ground no faster than
* 100 us. It loads PBIAS through every gate as well and lowers the trip by
* about 2 C against the other benches' 10 TOhm, so the hot ramp's code search
* sweeps with this same line (scripts/ramp_hot_120.py). The cold ramps of
* benches/ramp.sp go back to the configuration's 10 TOhm. The absolute
* tolerance of 10 fA clears a timestep too small at a pin node as VDD_OK
* switches at -40 C (ss_cold, 10 ns VDD-first ramp).
.options rshunt=1e11 abstol=1e-14
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm
