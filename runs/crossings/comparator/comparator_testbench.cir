* comparator testbench circuit

.include comparator_corner.inc
.include ../../comparator/comparator_bench.inc
.include ../../../circuit/comparator_pair.sp
.include ../../../circuit/comparator.sp
.end
