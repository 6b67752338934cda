* ortherm VDD monitor thresholds
.control
set num_threads=1

* corner from the command line, tt at 27 C by default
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
  set tc = 27
end

* load the circuit at that corner
echo "* ortherm at $corner, res $res, VDD $vsup V, VDDIO $vio V, $tc C" > runs/vdd_monitor/corner.cir
echo ".lib cornerMOSlv.lib mos_$corner" >> runs/vdd_monitor/corner.cir
echo ".lib cornerMOShv.lib mos_$corner" >> runs/vdd_monitor/corner.cir
echo ".lib cornerRES.lib res_$res" >> runs/vdd_monitor/corner.cir
echo ".lib cornerCAP.lib cap_$res" >> runs/vdd_monitor/corner.cir
echo ".temp $tc" >> runs/vdd_monitor/corner.cir
echo ".param vdd=$vsup vddio=$vio" >> runs/vdd_monitor/corner.cir
* add abstol when given; it clears a timestep failure of the -40 C rises
if $?abstol
  echo ".options abstol=$abstol" >> runs/vdd_monitor/corner.cir
end
echo ".include runs/brownout/thresholds.cir" >> runs/vdd_monitor/corner.cir
echo ".end" >> runs/vdd_monitor/corner.cir
source runs/vdd_monitor/corner.cir
echo "thresholds: $corner, res $res, VDD $vsup V, VDDIO $vio V, $tc C"

* start a hot die from the hot state of the nodeset
if $tc > 50
  alterparam start_hot=1
  reset
end

* ramp VDD down and up once
save v(vdd) v(vddio) v(xdut.vdd_ok) v(xdut.vddio_ok) v(xdut.pbias)
tran 10n 4.02m 0 0.5u
let half = v(vdd)/2
let okd = v(xdut.vdd_ok) - half
meas tran t_dn when okd=0 fall=1 from=10u to=2.01m
meas tran t_up when okd=0 rise=1 from=2.01m to=4.01m
meas tran vdd_fall find v(vdd) at=t_dn
meas tran vdd_rise find v(vdd) at=t_up

* check VDD_OK between the threshold and 0.2 V, and PBIAS as VDD runs out
meas tran t_low when v(vdd)=0.2 fall=1
meas tran t_back when v(vdd)=0.2 rise=1
let fall_from = t_dn + 20u
let rise_to = t_up - 20u
meas tran high_fall max okd from=$&fall_from to=$&t_low
meas tran high_rise max okd from=$&t_back to=$&rise_to
let fall_high_mv = high_fall*1e3
let rise_high_mv = high_rise*1e3
meas tran t_045 when v(vdd)=0.45 fall=1
meas tran t_030 when v(vdd)=0.3 fall=1
meas tran pbias_045 find v(xdut.pbias) at=t_045
meas tran pbias_030 find v(xdut.pbias) at=t_030
print fall_high_mv rise_high_mv pbias_045 pbias_030
.endc
.end
