ortherm CTAT branch current at one temperature
* corner libraries come from corner.inc, written by bias_current.py
.include corner.inc
.param trip1=0 trip0=1 trim3=0 trim2=0 trim1=0 trim0=0
.param start_hot=1
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15 rshunt=1e11 chgtol=1e-16
.temp {temp}
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
.include ROOT/circuit/ptat_pair.sp
.include ROOT/circuit/mirror_bank.sp
.include ROOT/circuit/startup.sp
.include ROOT/circuit/ctat_device.sp
.include ROOT/circuit/tap_string.sp
.include ROOT/circuit/comparator_pair.sp
.include ROOT/circuit/vdd_monitor.sp
.include ROOT/circuit/vddio_monitor.sp
.include ROOT/circuit/release_filter.sp
.include ROOT/circuit/level_shifter.sp
.include ROOT/benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm

.control
set num_threads=1
op
print v(xdut.ctat) @n.xdut.xctat.xa.x1.nsg13_lv_nmos[ids] @n.xdut.xctat.xd.x8.nsg13_lv_nmos[ids]
.endc
.end
