* vdd_monitor bench circuit
* The deck sets vsup, temp_c, i0_27 (core current at 27 C for the process), bias (0 or 1)
* and the supply waveform: mode 0 ramps VDD 0 to 1.32 V and back in 10 ms each way, then
* to vsup; mode 1 dips VDD from vsup to level at 20 us and back 40 us later, each way at
* vsup per edge.
.include ../../circuit/vdd_monitor.sp
* rshunt gives floating nodes a DC path; without it ngspice stops on a too-small timestep
.options method=gear reltol=1e-4 abstol=1e-14 trtol=1 cshunt=1e-15 rshunt=1e14
.param mode=0 bias=1 level=0.75 edge=10n
.param fall={edge*(vsup - level)/vsup}

* supply
.param a1={mode ? 20u : 10m} b1={mode ? vsup : 1.32}
.param a2={mode ? 20u + fall : 20m} b2={mode ? level : 0}
.param a3={mode ? 60u + fall : 20.1m} b3={mode ? level : vsup}
.param a4={mode ? 60u + 2*fall : 21m} b4={vsup}
VDD vdd 0 PWL(0 {mode ? vsup : 0} {a1} {b1} {a2} {b2} {a3} {b3} {a4} {b4})
EB vddb 0 vdd 0 1
EH half 0 vdd 0 0.5

* core current
* The PTAT current is sunk from PBIAS by an NMOS mirror on a supply of its own, as the
* core's pair does: at low VDD it pulls PBIAS towards VSS rather than letting it float.
VREF ref 0 1.2
IREF ref nb {bias*i0_27*(temp_c + 273.15)/300.15}
XNB nb nb 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS pbias nb 0 0 sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror diode and its gate load
CPB pbias vddb 1p
RPB pbias vddb 1T
XU1 pbias pbias u1 vddb sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU2 u1 pbias u2 vddb sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3 u2 pbias vddb vddb sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* monitor and the release filter's input
XM vdd 0 pbias vdd_ok vdd_monitor
CL vdd_ok 0 2f
