ptat_pair, PTAT loop closed by an ideal mirror
VDD vdd 0 {vdd}
VCAS vcas 0 0.6

* mirror
* N2 sits 0.45 V below VDD, as on the mirror's diode, and FMIR copies the
* current into N2 into N1.
VN2 vdd n2 0.45
FMIR 0 n1 VN2 1

* start-up current, swept down to zero
* Newton does not reach the running state from a nodeset at ss and -40 C, and
* the transient fallback then returns the zero-current state. Starting at
* 200 nA and stepping down keeps every point on the running branch.
ISTART 0 n1 0

* RB at VSS, with no trim below Rs
XDUT n1 n2 vcas 0 0 ptat_pair

* thermal voltage
BPHIT phit 0 V=1.380649e-23*(temper+273.15)/1.602176634e-19

.control
set num_threads=1
dc istart 200n 0 -10n

* read the last point, at zero start-up current
let last = length(v(n1)) - 1
let vrs_over_phit = v(xdut.s)[last] / v(phit)[last]
let i0_na = 1e9 * i(vn2)[last]
let vgs_m1_mv = 1e3 * v(n1)[last]
let vd2_mv = 1e3 * v(xdut.d2)[last]

* print figures only from a running loop
if i0_na > 1
  print vrs_over_phit i0_na vgs_m1_mv vd2_mv
else
  echo "loop did not start: I0 $&i0_na nA"
end
.endc
.end
