* vddio_monitor testbench
.control
set num_threads=1

* corner from the command line, tt at 27 C by default
if $?corner = 0
  set corner = tt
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
set i0 = 40n
strcmp other $corner ss
if $other = 0
  set i0 = 27n
end
strcmp other $corner ff
if $other = 0
  set i0 = 67.2n
end

* load the bench at that corner
echo "* vddio_monitor at $corner, VDD $vsup V, VDDIO $vio V, $tc C" > corner.cir
echo ".lib cornerMOSlv.lib mos_$corner" >> corner.cir
echo ".lib cornerMOShv.lib mos_$corner" >> corner.cir
echo ".temp $tc" >> corner.cir
echo ".param vsup=$vsup vio=$vio temp_c=$tc i0_27=$i0" >> corner.cir
echo ".include vddio_monitor_bench.cir" >> corner.cir
echo ".end" >> corner.cir
source corner.cir
echo "vddio_monitor: $corner, VDD $vsup V, VDDIO $vio V, $tc C"

* ramp VDDIO up and down for the thresholds and currents
save v(vddio) v(ok) v(half) i(vio) i(vddm)
tran 1u 3.9m 0 1u
meas tran vth_rise find v(vddio) when v(ok)=v(half) rise=1
meas tran vth_fall find v(vddio) when v(ok)=v(half) fall=1
meas tran i_io find i(vio) when v(vddio)=$vio rise=1
meas tran i_dd find i(vddm) when v(vddio)=$vio rise=1
meas tran i_peak min i(vio)
let iddio_na = -i_io*1e9
let idd_na = -i_dd*1e9
let iddio_peak_na = -i_peak*1e9
print vth_rise vth_fall iddio_na idd_na iddio_peak_na

* dip VDDIO from the corner value
* Delays count from VDDIO leaving 99 % of its corner value; high_mv is the highest VDDIO_OK
* above VDD/2 from 0.5 us after it fell until VDDIO rises (negative: low throughout).
alterparam mode=1
let top = 0.99*$vio
set top = "$&top"
foreach edge 10n 10u
  foreach level 2.0 1.4
    alterparam edge=$edge
    alterparam level=$level
    reset
    save v(vddio) v(ok) v(half)
    tran 10n 300u 0 50n
    echo "vddio_monitor: dip to $level V, $edge full-swing edge"
    meas tran t_down when v(vddio)=$top fall=1
    meas tran t_ok when v(ok)=v(half) fall=1 from=99u
    meas tran t_back when v(vddio)=$top rise=1
    let from = t_ok + 0.5u
    let above = v(ok) - v(half)
    meas tran high max above from=$&from to=140u
    meas tran t_okr when v(ok)=v(half) rise=1 from=140u
    let dly_us = (t_ok - t_down)*1e6
    let high_mv = high*1e3
    let rec_us = (t_okr - t_back)*1e6
    print dly_us high_mv rec_us
  end
end
.endc
.end
