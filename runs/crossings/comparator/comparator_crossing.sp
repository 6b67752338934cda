* comparator testbench at a crossing
.control
set num_threads=1
set noaskquit

* operating condition from -D on the command line
if $?corner = 0
  set corner = tt
end
if $?passives = 0
  set passives = typ
end
if $?vdd = 0
  set vdd = 1.2
end
if $?celsius = 0
  set celsius = 27
end
set supply = $vdd
set temperature = $celsius
echo "=== comparator: mos_$corner, res_$passives, VDD $supply V, $temperature C"
echo ".lib cornerMOSlv.lib mos_$corner" > comparator_corner.inc
echo ".lib cornerRES.lib res_$passives" >> comparator_corner.inc
echo ".param vdd=$supply iscale=1" >> comparator_corner.inc

* core current at this condition, swept from 27 C so that every point starts from the last
source comparator_core.cir
if $temperature eq 27
  op
  let core = i(vn1)
else
  if $temperature lt 27
    dc temp 27 $temperature -1
  else
    dc temp 27 $temperature 1
  end
  let last = length(i(vn1)) - 1
  let core = i(vn1)[last]
end
let scale = core/(40n*($temperature + 273.15)/300.15)
let core_na = core*1e9
set scale = "$&scale"
echo "RESULT $temperature C core_i0_na=$&core_na iscale=$scale"
destroy all
remcirc

* comparator with the bias set to that current
echo ".lib cornerMOSlv.lib mos_$corner" > comparator_corner.inc
echo ".param vdd=$supply iscale=$scale" >> comparator_corner.inc
source comparator_testbench.cir
save v(hot) v(xdut.out2) v(xdut.out1) v(xdut.mirror) v(xdut.tail) i(vddc)
let half = $supply/2
set half = "$&half"
option temp=$temperature

* find the trip at each input common mode, coarse then fine
foreach common 0.15 0.3 0.45 0.55
  alter VINN dc = $common
  let low = $common - 0.03
  let high = $common + 0.03
  dc VCENTER $&low $&high 0.1m
  if length(v(hot)) lt 600
    echo "RESULT $temperature C inn=$common coarse sweep stopped early, no trip"
    destroy all
    continue
  end
  let below = mean(v(hot) lt $half)*length(v(hot))
  let last = length(v(hot)) - 1
  if (below lt 1) or (below gt last)
    echo "RESULT $temperature C inn=$common trip=none, HOT does not cross within 30 mV"
    destroy all
    continue
  end
  let low = low + (below - 0.5)*0.1m - 1m
  let high = low + 2m
  set low = "$&low"
  set high = "$&high"
  destroy all
  dc VCENTER $low $high 2u
  if length(v(hot)) lt 1000
    echo "RESULT $temperature C inn=$common fine sweep stopped early, no trip"
    destroy all
    continue
  end
  let below = mean(v(hot) lt $half)*length(v(hot))
  let last = length(v(hot)) - 1
  if (below lt 1) or (below gt last)
    echo "RESULT $temperature C inn=$common trip=none in the fine sweep"
    destroy all
    continue
  end
  let trip = $low + (below - 0.5)*2u
  let offset = (trip - $common)*1e3
  let narrow = mean(v(xdut.out2) gt 0.9*$supply)*length(v(xdut.out2))
  let wide = mean(v(xdut.out2) gt 0.1*$supply)*length(v(xdut.out2))
  let window = (wide - narrow)*2u*1e6
  set index = "$&below"
  let tailroom = $supply - v(xdut.tail)[$index]
  let pairroom = v(xdut.tail)[$index] - v(xdut.out1)[$index]
  let mirror = v(xdut.mirror)[$index]
  let hotlow = v(hot)[0]
  let hothigh = v(hot)[last]
  let peak = -vecmin(i(vddc))*1e9
  echo "RESULT $temperature C inn=$common offset_mv=$&offset out2_10_90_uv=$&window vdd-tail=$&tailroom tail-out1=$&pairroom mirror=$&mirror hot_low=$&hotlow hot_high=$&hothigh peak_icc_na=$&peak"
  if $common eq 0.3
    set center = "$&trip"
  end
  destroy all
end

* check polarity with the tap well below the CTAT voltage
foreach tap 0.15 0.25
  alter VINN dc = 0.45
  alter VCENTER dc = $tap
  op
  echo "RESULT $temperature C polarity inp=$tap inn=0.45 hot=$&v(hot), must be low"
  destroy all
end
alter VINN dc = 0.3

* step through the trip at INN 0.3 V, both overdrives
if $?center = 0
  echo "RESULT $temperature C no trip at INN 0.3 V, steps not run"
  quit
end
alter VCENTER dc = $center
foreach overdrive 5m 2.3m
  let first = -$overdrive
  let second = $overdrive
  alter @VSTEP[pulse] = [ $&first $&second 20u 10n 10n 150u 400u ]
  tran 20n 340u 0 50n
  * seed each measure with a marker so that a failed one prints none
  let rise = -1
  let fall = -1
  let ihot = 1
  let icold = 1
  meas tran rise when v(hot)=$half rise=1 from=20u
  meas tran fall when v(hot)=$half fall=1 from=170u
  meas tran ihot avg i(vddc) from=140u to=170u
  meas tran icold avg i(vddc) from=300u to=340u
  set risetext = none
  set falltext = none
  set hottext = none
  set coldtext = none
  if rise gt 0
    let rise = (rise - 20.005u)*1e6
    set risetext = "$&rise"
  end
  if fall gt 0
    let fall = (fall - 170.005u)*1e6
    set falltext = "$&fall"
  end
  if ihot lt 0
    let ihot = -ihot*1e9
    set hottext = "$&ihot"
  end
  if icold lt 0
    let icold = -icold*1e9
    set coldtext = "$&icold"
  end
  echo "RESULT $temperature C overdrive=$overdrive delay_rise_us=$risetext delay_fall_us=$falltext icc_hot_na=$hottext icc_cold_na=$coldtext"
  destroy all
end
.endc
.end
