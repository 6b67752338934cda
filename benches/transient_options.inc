* transient tolerance of the start-up bench
* The DC benches keep reltol=1e-4 from signoff/ortherm.toml, which the folds of their sweeps need.
* The start-up bench runs with ngspice's default of 1e-3. The supply ramps keep 1e-4: with 1e-3 they
* stopped with a timestep too small at a pin node as VDD_OK rose, at ss on a cold die at 1.32 V and on
* a hot die at the 100 C setting. The brown-out bench uses a tolerance of its own.
.options reltol=1e-3
