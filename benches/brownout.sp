ortherm supply brown-out
* Each run drops one supply (dip=0 VDD, dip=1 VDDIO) four times from its corner value: VDD
* to 0.75, 0.55, 0.35 and 0 V, or VDDIO to 2.0, 1.4, 0.8 and 0 V. These lie below every
* falling threshold of the monitors. Each fall moves at the corner value per edge (edge=10 ns
* or 10 us, the time of a full swing), the supply stays down for 30 us, rises back at the
* corner value per 10 us, and falls again 160 us later, long enough for the core to restart
* and the release filter to run out. Fast rises are left to the ramp bench: a 10 ns VDDIO rise
* from 0 V on the 125 C die stopped ngspice with a timestep too small at xdut.xls.a with every
* option tried. The cold die (-40 C) uses the 120 C setting and must be released
* before each fall; the hot die (125 C) uses the 60 C setting and must stay asserted.
* scripts/brownout.py prints two figures from brownout.dat. DISABLE counts as asserted
* when it is above half of VDDIO while VDDIO is above 1.0 V, and nothing is judged while
* VDDIO is at or below 1.0 V. A supply is down while it is below 99 % of its corner value.
* assert_us: the longest time over all falls from the supply going down to DISABLE asserted
* or VDDIO at 1.0 V, whichever comes first. It is timed from the start of the fall, which is
* never later than the crossing of the monitor's threshold.
* unfiltered_releases: the number of releases (DISABLE going below half of VDDIO, or found
* below it when VDDIO rises through 1.0 V) after the first fall that come while a supply is
* down, less than 20 us after both supplies are back up (the shortest release time of the
* filter), or at any time on the hot die.
.param trip1=1 trip0=1 trim3=0 trim2=0 trim1=0 trim0=0
.param dip=0 edge=1e-8
.param lead=5u hold=30u wait=160u

* dip levels, fall and rise times
.param vdd1={dip == 0 ? 0.75 : vdd} vdd2={dip == 0 ? 0.55 : vdd}
.param vdd3={dip == 0 ? 0.35 : vdd} vdd4={dip == 0 ? 0 : vdd}
.param vio1={dip == 1 ? 2.0 : vddio} vio2={dip == 1 ? 1.4 : vddio}
.param vio3={dip == 1 ? 0.8 : vddio} vio4={dip == 1 ? 0 : vddio}
.param f1={edge*((vdd - vdd1)/vdd + (vddio - vio1)/vddio)}
.param f2={edge*((vdd - vdd2)/vdd + (vddio - vio2)/vddio)}
.param f3={edge*((vdd - vdd3)/vdd + (vddio - vio3)/vddio)}
.param f4={edge*((vdd - vdd4)/vdd + (vddio - vio4)/vddio)}
.param r1={f1*10u/edge} r2={f2*10u/edge} r3={f3*10u/edge} r4={f4*10u/edge}
.param t1={lead} t2={t1 + f1 + hold + r1 + wait} t3={t2 + f2 + hold + r2 + wait}
.param t4={t3 + f3 + hold + r3 + wait} stop={t4 + f4 + hold + r4 + wait}
.csparam stop={stop}

* supplies
VDD vdd 0 pwl(0 {vdd}
+ {t1} {vdd} {t1+f1} {vdd1} {t1+f1+hold} {vdd1} {t1+f1+hold+r1} {vdd}
+ {t2} {vdd} {t2+f2} {vdd2} {t2+f2+hold} {vdd2} {t2+f2+hold+r2} {vdd}
+ {t3} {vdd} {t3+f3} {vdd3} {t3+f3+hold} {vdd3} {t3+f3+hold+r3} {vdd}
+ {t4} {vdd} {t4+f4} {vdd4} {t4+f4+hold} {vdd4} {t4+f4+hold+r4} {vdd})
VDDIO vddio 0 pwl(0 {vddio}
+ {t1} {vddio} {t1+f1} {vio1} {t1+f1+hold} {vio1} {t1+f1+hold+r1} {vddio}
+ {t2} {vddio} {t2+f2} {vio2} {t2+f2+hold} {vio2} {t2+f2+hold+r2} {vddio}
+ {t3} {vddio} {t3+f3} {vio3} {t3+f3+hold} {vio3} {t3+f3+hold+r3} {vddio}
+ {t4} {vddio} {t4+f4} {vio4} {t4+f4+hold} {vio4} {t4+f4+hold+r4} {vddio})
.include benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm

* tighten the charge tolerance, shunt every node and keep steps under 0.2 us
* With the default charge tolerance (1e-14 C, more than a femtofarad node holds) 10 ns VDDIO
* falls, and slow VDD ramps at -40 C, stopped with a timestep too small at p_trip1 or
* xdut.xrel.o1 as DISABLE switched. 1e-16 C cleared those cases, where a tenfold reltol or
* trapezoidal integration cleared only some. The shunt is the ramp benches' own, for the
* nodes that a supply at 0 V leaves without a DC path. An absolute tolerance of 10 fA, as
* in the ramps, cleared a stop at p_trip1 on the way back from a 10 ns VDD dip to 0 V
* (ss_cold, 125 C).
.options rshunt=1e11 chgtol=1e-16 abstol=1e-14
* A relative tolerance of 1e-3 stopped three of the four runs at ss_cold and -40 C with a
* timestep too small at load_y; 3e-4 ran them, with the same worst assertion, 7.06 us, in
* about two thirds of the time of 1e-4.
.options reltol=3e-4

.control
set num_threads=1
save v(vdd) v(vddio) v(disable)

* pick the setting from the die temperature
if $temp > 50
  alterparam trip1=0
  alterparam trip0=0
  alterparam start_hot=1
  reset
end
tran 10n $&stop 0 0.2u
wrdata brownout.dat v(vdd) v(vddio) v(disable)
.endc
.end
