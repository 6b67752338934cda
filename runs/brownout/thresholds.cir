* ortherm supply thresholds in the whole circuit
* The deck sets vdd, vddio and the temperature. VDD falls from vdd to 0 V in 2 ms and
* rises back in 2 ms, then VDDIO falls from vddio to 1.8 V in 1 ms and rises back in 1 ms.
.include circuit/ptat_pair.sp
.include circuit/mirror_bank.sp
.include circuit/startup.sp
.include circuit/ctat_device.sp
.include circuit/tap_string.sp
.include circuit/comparator_pair.sp
.include circuit/vdd_monitor.sp
.include circuit/vddio_monitor.sp
.include circuit/release_filter.sp
.include circuit/level_shifter.sp
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15 rshunt=1e11 chgtol=1e-16
.param trip1=0 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
VDD vdd 0 pwl(0 {vdd} 10u {vdd} 2.01m 0 4.01m {vdd})
VDDIO vddio 0 pwl(0 {vddio} 4.1m {vddio} 5.1m 1.8 6.1m {vddio})
.include benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm
