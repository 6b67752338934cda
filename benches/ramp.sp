ortherm supply ramps
* The hot die (125 C) uses the 60 C setting, where asserted is always right.
* The cold die (-40 C) uses the 120 C setting, released once both supplies are up.
.param trip1=0 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/ramp_supplies.inc

.control
set num_threads=1
save v(vdd) v(vddio) v(disable)

* pick the setting from the die temperature
* A cold die runs with the configuration's 10 TOhm shunt, not the 100 GOhm that
* the hot edges need. The 100 GOhm on every gate moved the start-up's sense node
* by 15 mV at ss, 1.32 V, -40 C and hid a kick that fired on every release.
if $temp < 50
  alterparam trip1=1
  alterparam trip0=1
  reset
  option rshunt=1e13
end
tran 10n 600u 0 0.5u
wrdata ramp.dat v(vdd) v(vddio) v(disable)
.endc
.end
