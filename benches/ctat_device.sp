ctat device voltage at 100 C
VDD vdd 0 {vdd}
IBIAS vdd ctat {ictat}
XDUT ctat 0 ctat_device

.control
set num_threads=1
save v(ctat)
op
let vgs_100_mv = v(ctat) * 1000
print vgs_100_mv
.endc
.end
