ortherm untrimmed 100 C trip and release points
.param trip1=1 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
.include benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm

.control
set num_threads=1
save v(disable) v(xdut.tap) v(xdut.ctat)

* rise from 75 C, below the release point, where the cold state is the only one
* Two samples found no operating point at -40 C from the nodeset, and each point
* of their sweep then fell back on a transient, for over 30 minutes. The lowest
* release of the 30 samples lay at 85.9 C (CI run of e143e68).
dc temp 75 125 0.25
wrdata trip100_up.dat v(disable) v(xdut.tap) v(xdut.ctat)

* fall from the hot state at 125 C for this sample's own switching point
* The fall stops 20 C below the sample's trip, beyond the largest hysteresis
* that the specification allows, as the trip bench's falling sweeps do.
meas dc rise_c when v(disable)=1.5 rise=1
let fall_stop_c = rise_c - 20
alterparam start_hot=1
reset
dc temp 125 $&fall_stop_c -0.25
wrdata trip100_down.dat v(disable) v(xdut.tap) v(xdut.ctat)
.endc
.end
