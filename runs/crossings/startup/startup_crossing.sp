start-up at the crossings
* condition.inc (written by run.py) holds the corner libraries, .param vdd and .temp.
.include condition.inc
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15
.include circuit/ptat_pair.sp
.include circuit/mirror_bank.sp
.include circuit/ctat_device.sp
.include circuit/startup.sp

VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* core, with ammeters on the N1 copy of I0 and on the start-up's PBIAS and CTAT ports
XPAIR n1 pbias 0 ptat_pair
XMIR vdd pbias n1m ctat top mirror_bank
VI0 n1m n1 0
XCTAT ctat 0 ctat_device
XSTART vdd 0 pbias_port ctat_port kick startup
VKICK pbias pbias_port 0
VSENSE ctat ctat_port 0

* tap string as a plain rhigh of its length, wiring as in circuit/ortherm.sp
XLOAD top 0 0 rhigh w=0.5u l=1014u
CWPBIAS pbias 0 60f
CWCTAT ctat 0 20f

* replica as in benches/startup.sp, to check its figure against VKICK
XREP vdd 0 rep_pbias rep_ctat rep_kick startup
EREPBIAS rep_pbias 0 pbias 0 1
EREPCTAT rep_ctat 0 ctat 0 1

* dead core until 1 us
* The switch holds PBIAS at VDD, so the operating point is the zero-current state,
* and the kick's on-current is read at 0.9 us.
VHOLD hold 0 pwl(0 1 1u 1 1.01u 0)
SHOLD vdd pbias hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
save v(xpair.s) v(kick) v(half) i(vi0) i(vkick) i(vsense) i(erepbias)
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
print kick_on_ua kick_fall_us settle_us i0_na vs_mv kick_leak_na kick_leak_replica_na ctat_port_na leak_share_pct
.endc
.end
