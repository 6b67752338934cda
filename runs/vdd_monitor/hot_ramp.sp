* ortherm supply ramp, VDD monitor nodes
.control
set num_threads=1

* corner from the command line, tt at 125 C by default
if $?corner = 0
  set corner = tt
end
if $?res = 0
  set res = typ
end
if $?vsup = 0
  set vsup = 1.2
end
if $?vio = 0
  set vio = 3.3
end
if $?tc = 0
  set tc = 125
end
if $?order = 0
  set order = 1
end
if $?ramp = 0
  set ramp = 100u
end
if $?code = 0
  set code = 1
end
if $?stop = 0
  set stop = 300u
end

* load the circuit at that corner, 120 C setting at the given trim code
echo "* ortherm hot ramp at $corner, res $res, VDD $vsup V, VDDIO $vio V, $tc C" > runs/vdd_monitor/corner.cir
echo ".lib cornerMOSlv.lib mos_$corner" >> runs/vdd_monitor/corner.cir
echo ".lib cornerMOShv.lib mos_$corner" >> runs/vdd_monitor/corner.cir
echo ".lib cornerRES.lib res_$res" >> runs/vdd_monitor/corner.cir
echo ".lib cornerCAP.lib cap_$res" >> runs/vdd_monitor/corner.cir
echo ".temp $tc" >> runs/vdd_monitor/corner.cir
echo ".include circuit/ptat_pair.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/mirror_bank.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/startup.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/ctat_device.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/tap_string.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/comparator_pair.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/vdd_monitor.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/vddio_monitor.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/release_filter.sp" >> runs/vdd_monitor/corner.cir
echo ".include circuit/level_shifter.sp" >> runs/vdd_monitor/corner.cir
echo ".options method=gear reltol=1e-4 trtol=1 cshunt=1e-15 rshunt=1e11 chgtol=1e-16" >> runs/vdd_monitor/corner.cir
echo ".param vdd=$vsup vddio=$vio ramp=$ramp order=$order" >> runs/vdd_monitor/corner.cir
echo ".param trip1=1 trip0=1" >> runs/vdd_monitor/corner.cir
echo ".param code=$code" >> runs/vdd_monitor/corner.cir
echo ".param trim3={code < 0 ? 1 : 0} trim2={floor((code + 16)/4) % 2} trim1={floor((code + 16)/2) % 2} trim0={(code + 16) % 2}" >> runs/vdd_monitor/corner.cir
echo ".include benches/ramp_supplies.inc" >> runs/vdd_monitor/corner.cir
echo ".end" >> runs/vdd_monitor/corner.cir
source runs/vdd_monitor/corner.cir

* ramp the supplies and keep the monitor nodes
save v(vdd) v(vddio) v(disable) v(xdut.vdd_ok) v(xdut.vddio_ok) v(xdut.pbias) v(xdut.tap) v(xdut.ctat) v(xdut.hot) v(xdut.kick) v(xdut.rel) v(xdut.top)
save v(xdut.xvm.cmp) v(xdut.xvm.cmpb) v(xdut.xvm.biased) v(xdut.xvm.okb) v(xdut.xvm.sense) v(xdut.xvm.top) v(xdut.xrel.ramp) v(xdut.xrel.hold) v(xdut.xcmp.out2)
tran 10n $stop 0 0.5u
wrdata runs/vdd_monitor/hot_ramp.dat v(vdd) v(vddio) v(disable) v(xdut.vdd_ok) v(xdut.vddio_ok) v(xdut.pbias) v(xdut.tap) v(xdut.ctat) v(xdut.hot) v(xdut.kick) v(xdut.rel) v(xdut.top) v(xdut.xvm.cmp) v(xdut.xvm.cmpb) v(xdut.xvm.biased) v(xdut.xvm.okb) v(xdut.xvm.sense) v(xdut.xvm.top) v(xdut.xrel.ramp) v(xdut.xrel.hold) v(xdut.xcmp.out2)
.endc
.end
