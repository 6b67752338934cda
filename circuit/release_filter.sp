* release filter
.subckt release_filter VDD VSS PBIAS HOT KICK VDD_OK VDDIO_OK REL RELB

* charge the timer with about I0/7 (a unit at quarter width and twice the length)
XC1 C1 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2 C2 PBIAS C1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC3 C3 PBIAS C2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4 C4 PBIAS C3 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC5 C5 PBIAS C4 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC6 RAMP PBIAS C5 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set t_rel, about 47 us at tt together with the detector gate
XCT RAMP VSS cap_cmim w=11.5u l=11.5u

* reset the timer; stacked minimum-length NMOS keep the hot leakage far below the charge current
XS1 RAMP HOLD S1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 S1 HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* combine HOT, KICK, VDD_OK and VDDIO_OK into HOLD; minimum-length NMOS leak least when hot
XG1 G1 HOT VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2 COOL KICK G1 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG3 COOL HOT VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG4 COOL KICK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG5 LOW VDD_OK VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG6 LOW VDDIO_OK VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG7 LOW VDD_OK G7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG8 G7 VDDIO_OK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG9 GOOD LOW VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG10 GOOD LOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG11 HOLD COOL VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG12 HOLD GOOD VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG13 HOLD COOL G13 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XG14 G13 GOOD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bias the detector sink with about I0/23
XB1 B1 PBIAS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2 B2 PBIAS B1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB3 B3 PBIAS B2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB4 B4 PBIAS B3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB5 B5 PBIAS B4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB6 NB PBIAS B5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB7 NB NB B7 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB8 B7 NB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* detect the ramp about one PMOS VSG below VDD; small gate area next to the timing capacitor
XD1 D1 RAMP VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2 DET RAMP D1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3 DET NB D3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XD4 D3 NB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull the ramp to VDD once released; long enough to lose against the reset switch
XL RAMP RELB VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* limit the current that lifts REL to about I0/3.5
* REL then rises with the core current, not with VDD. A supply coming back from a dip too deep
* for the logic to act finds REL still driven high; with the limit it cannot lift REL before
* the core runs and the monitor has read the supply again.
XU1 U1 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the timer chain, twice its current
XU2 U2 PBIAS U1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XU1
XU3 LIM PBIAS U2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XU1

* drive the outputs. HOLD forces REL low directly, because a fast reset of the ramp couples
* through the detector gate and would otherwise glitch REL high.
XO1 O1 HOLD LIM VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO2 REL DET O1 VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO3 REL DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO4 REL HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO5 RELB REL VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XO6 RELB REL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
