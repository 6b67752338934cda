* vddio_monitor bench circuit
* The deck sets vsup (VDD), vio (the corner's VDDIO), temp_c, i0_27 (core current at
* 27 C for the process) and the VDDIO waveform: mode 0 ramps VDDIO 0 to 3.6 V and back in
* 1.8 ms each way; mode 1 dips VDDIO from vio to level at 100 us and back 40 us later, each
* way at vio per edge.
.include ../../../circuit/vddio_monitor.sp
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15
.param mode=0 level=2.0 edge=10n
.param fall={edge*(vio - level)/vio}

* supplies, the monitor on its own VDD source so that its current is seen alone
.param a1={mode ? 100u : 1.8m} b1={mode ? vio : 3.6}
.param a2={mode ? 100u + fall : 2.0m} b2={mode ? level : 3.6}
.param a3={mode ? 140u + fall : 3.8m} b3={mode ? level : 0}
.param a4={mode ? 140u + 2*fall : 3.9m} b4={mode ? vio : 0}
VIO vddio 0 PWL(0 {mode ? vio : 0} {a1} {b1} {a2} {b2} {a3} {b3} {a4} {b4})
VDD vdd 0 {vsup}
VDDM vddm vdd 0
EH half 0 vdd 0 0.5

* PTAT core current into one mirror unit, with the gate load of the others on PBIAS
IB pbias 0 {i0_27*(temp_c + 273.15)/300.15}
XPB1 pb1 pbias vdd vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2 pb2 pbias pb1 vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB3 pbias pbias pb2 vdd sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CPB pbias vdd 1p

* monitor and a logic load
X1 vddio vddm 0 pbias ok vddio_monitor
XLP okb ok vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN okb ok 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
