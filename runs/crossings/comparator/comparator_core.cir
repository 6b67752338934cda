* PTAT core for the comparator's bias

.include comparator_corner.inc
.include ../../../circuit/ptat_pair.sp
.include ../../../circuit/mirror_bank.sp
.include ../../../circuit/startup.sp
.include ../../../circuit/ctat_device.sp
.options method=gear reltol=1e-4 cshunt=1e-15

* core with the tap string as a plain rhigh load of its length
VDD vdd 0 {vdd}
XPAIR n1 pbias 0 ptat_pair
XMIR vdd pbias n1m ctat top mirror_bank
VN1 n1m n1 0
XSTART vdd 0 pbias ctat kick startup
XCTAT ctat 0 ctat_device
XLOAD top 0 0 rhigh w=0.5u l=1014u
.end
