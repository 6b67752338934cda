* level shifter with its latch held

.include level_shifter_corner.inc
.include ../../circuit/level_shifter.sp
.options method=gear reltol=1e-4 cshunt=1e-15

* release pair at the start of a release, A and B held
VIO vddio 0 {vddio_final}
VREL rel 0 {vdd_final}
VRELB relb 0 0
X1 vddio 0 rel relb disable level_shifter
VA x1.a 0 0
VB x1.b 0 0
.end
