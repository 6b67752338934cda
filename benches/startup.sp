ortherm start-up from the zero-current state, 60 C setting
.param trip1=0 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
.include benches/harness.sp
.include benches/transient_options.inc
* The default truncation tolerance halves the run time with the same settling (40.97, 47.55
* and 35.13 us at -40 C) where the ramps and brown-outs need trtol=1.
.options trtol=7
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm

* dead core until 1 us
* A bench switch holds PBIAS at VDD, so the operating point is the
* zero-current state whatever the nodeset, and then lets go. (An .ic on PBIAS
* alone fails the operating point at tt and -40 C, and ngspice's transient
* fallback drops the .ic and starts the core.) settle_us counts from t = 0, so
* it includes the 1 us hold.
VHOLD hold 0 pwl(0 1 1u 1 1.01u 0)
SHOLD vdd xdut.pbias hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* kick leakage replica
* Signoff renumbers the circuit's devices, so the kick is measured in a second
* start-up whose PBIAS and CTAT follow the core's. The current of EREPBIAS is then
* the kick's drain current alone, and the replica's KICK follows the core's,
* because SENSE depends on CTAT only.
XREP vdd 0 rep_pbias rep_ctat rep_kick startup
EREPBIAS rep_pbias 0 xdut.pbias 0 1
EREPCTAT rep_ctat 0 xdut.ctat 0 1

.control
set num_threads=1
* The operating point falls back on a transient at tt and -40 C, and that transient stopped
* with a timestep too small in the 300 ns steps of the other benches.
optran 1 1 1 100n 300u 0
save v(xdut.xpair.s) v(xdut.kick) v(xdut.hot) v(xdut.n1) v(xdut.ctat) i(erepbias)
tran 0.1u 300u
wrdata startup.dat v(xdut.xpair.s) v(xdut.kick) v(xdut.hot)

* VGS of M1 and of the CTAT device at the end of the run
meas tran vgs_m1_v find v(xdut.n1) at=299u
meas tran vgs_ctat_v find v(xdut.ctat) at=299u

* current that the off kick draws from PBIAS
let kick_leak_trace = -1e9 * i(erepbias)
meas tran kick_leak_na find kick_leak_trace at=299u
.endc
.end
