* transient tolerance of the ramp and start-up benches
* The DC benches keep reltol=1e-4 from signoff/ortherm.toml, which the folds of their sweeps need.
* A transient is run with ngspice's default of 1e-3: a 10 ns VDD dip to 0 V on a -40 C die at tt
* asserted DISABLE after 2.0929 us against 2.0928 us with 1e-4, with 60 % of the time points. The
* brown-out bench and the cold ramps stopped with it and use tolerances of their own.
.options reltol=1e-3
