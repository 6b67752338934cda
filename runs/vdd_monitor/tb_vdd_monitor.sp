* vdd_monitor testbench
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
echo "* vdd_monitor at $corner, res $res, $vsup V, $tc C" > corner.cir
echo ".lib cornerMOSlv.lib mos_$corner" >> corner.cir
echo ".lib cornerRES.lib res_$res" >> corner.cir
echo ".lib cornerCAP.lib cap_$res" >> corner.cir
echo ".temp $tc" >> corner.cir
echo ".param vsup=$vsup temp_c=$tc i0_27=$i0" >> corner.cir
echo ".include vdd_monitor_bench.cir" >> corner.cir
echo ".end" >> corner.cir
source corner.cir
echo "vdd_monitor: $corner, res $res, VDD $vsup V, $tc C"

* ramp VDD up and down for the thresholds
save v(vdd) v(vdd_ok) v(half) i(vdd)
tran 2u 21m 0 4u
meas tran t_up when v(vdd_ok)=v(half) rise=1 from=3m to=10m
meas tran t_dn when v(vdd_ok)=v(half) fall=1 from=10m to=17m
meas tran vth_up find v(vdd) at=t_up
meas tran vth_dn find v(vdd) at=t_dn
let below = t_up - 0.2m
let after = t_dn + 0.2m
meas tran ok_below max v(vdd_ok) from=0 to=$&below
meas tran ok_after max v(vdd_ok) from=$&after to=20m
meas tran i_ok avg i(vdd) from=20.6m to=21m
let i_ok_na = -i_ok*1e9
print vth_up vth_dn ok_below ok_after i_ok_na

* repeat the ramp with no core current at all
alterparam bias=0
reset
save v(vdd_ok)
tran 2u 21m 0 4u
meas tran ok_nobias max v(vdd_ok) from=0 to=21m
print ok_nobias

* dip VDD from the corner supply
* Delays count from VDD leaving 99 % of its corner value; high_mv is the highest VDD_OK above
* VDD/2 from 0.5 us after it fell until VDD rises (negative: low throughout).
alterparam bias=1
alterparam mode=1
let top = 0.99*$vsup
set top = "$&top"
foreach edge 10n 10u
  foreach level 0.75 0.55 0.35
    alterparam edge=$edge
    alterparam level=$level
    reset
    save v(vdd) v(vdd_ok) v(half)
    tran 10n 200u 0 50n
    echo "vdd_monitor: dip to $level V, $edge full-swing edge"
    meas tran t_down when v(vdd)=$top fall=1
    meas tran t_ok when v(vdd_ok)=v(half) fall=1
    meas tran t_back when v(vdd)=$top rise=1
    let from = t_ok + 0.5u
    let above = v(vdd_ok) - v(half)
    meas tran high max above from=$&from to=60u
    meas tran t_okr when v(vdd_ok)=v(half) rise=1 from=60u
    let dly_us = (t_ok - t_down)*1e6
    let high_mv = high*1e3
    let rec_us = (t_okr - t_back)*1e6
    print dly_us high_mv rec_us
  end
end
.endc
.end
