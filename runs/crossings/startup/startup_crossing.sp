start-up at the crossings
* condition.inc (written by run.py) holds the corner libraries, .param vdd and .temp.
.include condition.inc
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15
.include circuit/ptat_pair.sp
.include circuit/mirror_bank.sp
.include circuit/ctat_device.sp
.include circuit/tap_string.sp
.include circuit/startup.sp

VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* core, with ammeters on the N1 copy of I0 and on the start-up's PBIAS and CTAT ports
XPAIR n1 pbias vcas rb 0 ptat_pair
XMIR vdd 0 pbias n1m ctat top vcas mirror_bank
VI0 n1m n1 0
XCTAT ctat 0 ctat_device
XSTART vdd 0 pbias_port ctat_port kick startup
VKICK pbias pbias_port 0
VSENSE ctat ctat_port 0

* tap string at the 60 C setting and code 0, cold, wiring as in circuit/ortherm.sp
VT1 t1 0 0
VT0 t0 0 0
VM3 m3 0 0
VM2 m2 0 0
VM1 m1 0 0
VM0 m0 0 0
VHOT hot 0 0
VHOTB hotb 0 {vdd}
XSTR vdd 0 top tap rb t1 t0 m3 m2 m1 m0 hot hotb tap_string
CWPBIAS pbias 0 60f
CWCTAT ctat 0 20f
CWTOP top 0 15f

* replica as in benches/startup.sp, to check its figure against VKICK
XREP vdd 0 rep_pbias rep_ctat rep_kick startup
EREPBIAS rep_pbias 0 pbias 0 1
EREPCTAT rep_ctat 0 ctat 0 1

* sense replica
* Its sense gate rises from 0 to 0.5 V and falls back, so KICK falls at the
* release point and rises again where a running core would lose the start-up.
VGATE gate 0 pwl(0 0 100u 0.5 200u 0)
XSWEEP vdd 0 sweep_pbias gate sweep_kick startup
ESWEEPBIAS sweep_pbias 0 pbias 0 1

* dead core until 1 us
* The switch holds PBIAS at VDD, so the operating point is the zero-current state,
* and the kick's on-current and the dead CTAT voltage are read at 0.9 us.
VHOLD hold 0 pwl(0 1 1u 1 1.01u 0)
SHOLD vdd pbias hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
save v(xpair.s) v(kick) v(half) v(ctat) v(gate) v(sweep_kick) i(vi0) i(vkick) i(vsense) i(erepbias)
tran 0.1u 300u

* kick on-current, then its last fall and the highest KICK after it
meas tran kick_on find i(vkick) at=0.9u
meas tran kick_fall when v(kick)=v(half) fall=last
let kick_on_ua = kick_on * 1e6
let kick_fall_us = kick_fall * 1e6
let quiet_from = kick_fall + 2e-6
meas tran kick_high_after_v max v(kick) from=$&quiet_from to=300u

* settling of VS within 2 % of its value at 300 us
let vs = v(xpair.s)
let vs_error = abs(vs / vs[length(vs) - 1] - 1)
meas tran settle when vs_error=0.02 cross=last
let settle_us = settle * 1e6

* running state and leakage at the end
meas tran i0 find i(vi0) at=299u
meas tran vs_end find v(xpair.s) at=299u
meas tran leak find i(vkick) at=299u
meas tran leak_replica find i(erepbias) at=299u
meas tran ctat_port find i(vsense) at=299u
let i0_na = i0 * 1e9
let vs_mv = vs_end * 1e3
let kick_leak_na = leak * 1e9
let kick_leak_replica_na = -leak_replica * 1e9
let ctat_port_na = ctat_port * 1e9
let leak_share_pct = 100 * leak / i0

* sense margins: running CTAT above the point where KICK rises again, and the
* release point above the dead CTAT
meas tran ctat_dead find v(ctat) at=0.9u
meas tran ctat_run find v(ctat) at=299u
meas tran release find v(gate) when v(sweep_kick)=v(half) fall=1
meas tran lost find v(gate) when v(sweep_kick)=v(half) rise=1 td=100u
let ctat_dead_mv = ctat_dead * 1e3
let ctat_run_mv = ctat_run * 1e3
let release_mv = release * 1e3
let lost_mv = lost * 1e3
let run_margin_mv = (ctat_run - lost) * 1e3
let dead_margin_mv = (release - ctat_dead) * 1e3
print kick_on_ua kick_fall_us settle_us i0_na vs_mv kick_leak_na kick_leak_replica_na ctat_port_na leak_share_pct
print ctat_dead_mv ctat_run_mv release_mv lost_mv run_margin_mv dead_margin_mv
.endc
.end
