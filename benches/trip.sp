ortherm trip points, untrimmed, every setting
.param trip1=0 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
.include benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm

.control
set num_threads=1
save v(disable) v(xdut.tap) v(xdut.ctat)

* rising for the trip, falling for the release, 0.25 C steps
* Each rising sweep starts at -40 C, where the cold-state nodeset is the
* solution itself. A sweep begun higher had to find its first point through
* ngspice's homotopies, and once jumped to the hot state 7 C early with TAP -
* CTAT still at -12.8 mV, so the measurement accepts a trip only at the
* comparator's fold. It runs to 45 C above its setting, and the falling sweep
* from there, from the hot state, to 55 C below it.
alterparam trip1=0
alterparam trip0=0
alterparam start_hot=0
reset
dc temp -40 105 0.25
wrdata trip60_up.dat v(disable) v(xdut.tap) v(xdut.ctat)
alterparam start_hot=1
reset
dc temp 105 5 -0.25
wrdata trip60_down.dat v(disable) v(xdut.tap) v(xdut.ctat)

alterparam trip1=0
alterparam trip0=1
alterparam start_hot=0
reset
dc temp -40 125 0.25
wrdata trip80_up.dat v(disable) v(xdut.tap) v(xdut.ctat)
alterparam start_hot=1
reset
dc temp 125 25 -0.25
wrdata trip80_down.dat v(disable) v(xdut.tap) v(xdut.ctat)

alterparam trip1=1
alterparam trip0=0
alterparam start_hot=0
reset
dc temp -40 145 0.25
wrdata trip100_up.dat v(disable) v(xdut.tap) v(xdut.ctat)
alterparam start_hot=1
reset
dc temp 145 45 -0.25
wrdata trip100_down.dat v(disable) v(xdut.tap) v(xdut.ctat)

alterparam trip1=1
alterparam trip0=1
alterparam start_hot=0
reset
dc temp -40 165 0.25
wrdata trip120_up.dat v(disable) v(xdut.tap) v(xdut.ctat)
alterparam start_hot=1
reset
dc temp 165 65 -0.25
wrdata trip120_down.dat v(disable) v(xdut.tap) v(xdut.ctat)
.endc
.end
