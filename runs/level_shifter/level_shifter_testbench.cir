* level shifter testbench circuit

.include level_shifter_corner.inc
.include ../../circuit/level_shifter.sp
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15

* supplies and release, reshaped with alterparam between runs
.param vio0=0 vio1=vddio_final tio=1u trio=10n
.param vdd0=vdd_final vdd1=vdd_final tdd=1u trdd=10n
.param relon=20u reloff=60u
VIO vddio 0 PWL(0 {vio0} {tio} {vio0} {tio+trio} {vio1})
VDD vdd 0 PWL(0 {vdd0} {tdd} {vdd0} {tdd+trdd} {vdd1})
VSEL sel 0 PWL(0 0 {relon} 0 {relon+10n} 1 {reloff} 1 {reloff+10n} 0)

* release pair from the core, driven through 10 kOhm
BREL relsrc 0 V=v(vdd)*v(sel)
BRELB relbsrc 0 V=v(vdd)*(1-v(sel))
RREL relsrc rel 10k
RRELB relbsrc relb 10k

* device under test and its load
X1 vddio 0 rel relb disable level_shifter
XLP loadout disable vddio vddio sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLN loadout disable 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CLOAD disable 0 1p
.end
