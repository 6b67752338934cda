* level shifter testbench
.control
set num_threads=1

* operating condition from -D on the command line, tt at 27 C by default
if $?corner = 0
  set corner = tt
end
if $?passives = 0
  set passives = typ
end
if $?vdd = 0
  set vdd = 1.2
end
if $?vddio = 0
  set vddio = 3.3
end
if $?celsius = 0
  set celsius = 27
end
echo "level_shifter: mos_$corner, cap_$passives, VDD $vdd V, VDDIO $vddio V, $celsius C"
let half = $vdd/2
set half_dd = "$&half"
let half = $vddio/2
set half_io = "$&half"

* write the condition for both circuits
echo ".lib cornerMOShv.lib mos_$corner" > level_shifter_corner.inc
echo ".lib cornerCAP.lib cap_$passives" >> level_shifter_corner.inc
echo ".param vdd_final=$vdd vddio_final=$vddio" >> level_shifter_corner.inc
echo ".temp $celsius" >> level_shifter_corner.inc

* leg current with A at VSS, at this VDDIO and at both ends of its range
source level_shifter_latch.cir
op
let leg_na = abs(@n.x1.xla.x1.nsg13_hv_pmos[ids])*1e9
print leg_na
alter VIO dc = 3.0
op
let leg_3v0_na = abs(@n.x1.xla.x1.nsg13_hv_pmos[ids])*1e9
print leg_3v0_na
alter VIO dc = 3.6
op
let leg_3v6_na = abs(@n.x1.xla.x1.nsg13_hv_pmos[ids])*1e9
print leg_3v6_na
alter VIO dc = $vddio

* REL pull-down against the leg and XPA, A at mid-rail and B still low
alter VA dc = $half_io
op
let pulldown_ua = @n.x1.xna.nsg13_hv_nmos[ids]*1e6
let latch_ua = abs(@n.x1.xpa.nsg13_hv_pmos[ids])*1e6
let leg_mid_ua = abs(@n.x1.xla.x1.nsg13_hv_pmos[ids])*1e6
let pulldown_margin = pulldown_ua/(latch_ua + leg_mid_ua)
print pulldown_ua latch_ua leg_mid_ua pulldown_margin
remcirc

* toggle REL and RELB with both supplies up
source level_shifter_testbench.cir
alterparam vio0=$vddio
reset
save vddio vdd rel relb disable i(vio)
tran 5n 100u
meas tran t_release trig v(rel) val=$half_dd rise=1 targ v(disable) val=$half_io fall=1
meas tran t_assert trig v(relb) val=$half_dd rise=1 targ v(disable) val=$half_io rise=1
meas tran i_asserted avg i(vio) from=10u to=19u
meas tran i_released avg i(vio) from=50u to=59u
meas tran released_v max v(disable) from=50u to=59u
meas tran asserted_v min v(disable) from=90u to=99u
let release_ns = t_release*1e9
let assert_ns = t_assert*1e9
let iddio_asserted_na = -i_asserted*1e9
let iddio_released_na = -i_released*1e9
print release_ns assert_ns iddio_asserted_na iddio_released_na released_v asserted_v

* drop VDD in 10 ns while released, so that only the leg lifts A
alterparam vdd1=0
alterparam tdd=20u
alterparam relon=5u
alterparam reloff=1
reset
save vddio vdd disable
tran 5n 40u
meas tran t_loss trig v(vdd) val=$half_dd fall=1 targ v(disable) val=$half_io rise=1
let assert_on_vdd_loss_us = t_loss*1e6
print assert_on_vdd_loss_us

* ramp VDDIO with VDD absent
alterparam vdd0=0
alterparam vdd1=0
alterparam relon=1
alterparam reloff=2
alterparam vio0=0
foreach rise 10n 100u
  echo "level_shifter: VDDIO ramp of $rise with VDD at 0"
  alterparam trio=$rise
  reset
  save vddio disable i(vio)
  let tstop = 2*$rise + 5u
  let tmax = $rise/10
  if tmax > 20n
    let tmax = 20n
  end
  set tstop = "$&tstop"
  set tmax = "$&tmax"
  tran $tmax $tstop 0 $tmax
  let above = v(vddio) gt 1.0
  let margin = vecmin((v(disable) - 0.5*v(vddio))*above + 10*(1 - above))
  echo "vddio_ramp_{$rise}_margin_v = $&margin"
end

* VDDIO current with VDD absent, after the slow ramp
meas tran i_nocore avg i(vio) from=160u to=$tstop
let iddio_nocore_na = -i_nocore*1e9
print iddio_nocore_na

* ramp VDD after VDDIO, REL low and RELB high
* VDDIO comes up first from zero because an operating point with VDDIO up and VDD absent
* leaves B floating, so it can settle anywhere.
alterparam trio=10u
alterparam vdd1=$vdd
alterparam tdd=30u
foreach rise 10n 100u
  echo "level_shifter: VDD ramp of $rise after VDDIO"
  alterparam trdd=$rise
  reset
  save vddio vdd disable
  let tstop = 30u + 2*$rise + 5u
  let tmax = $rise/10
  if tmax > 20n
    let tmax = 20n
  end
  set tstop = "$&tstop"
  set tmax = "$&tmax"
  tran $tmax $tstop 0 $tmax
  let lowest = -1
  meas tran lowest min v(disable) from=20u to=$tstop
  if lowest ge 0
    echo "vdd_ramp_{$rise}_disable_min_v = $&lowest"
  else
    echo "level_shifter: the minimum of DISABLE failed"
  end
end
.endc
.end
