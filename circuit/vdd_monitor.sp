* core supply monitor
.subckt vdd_monitor VDD VSS PBIAS VDD_OK

* limit the stack current to about I0/7
XL1 L1 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2 L2 PBIAS L1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL3 L3 PBIAS L2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL4 L4 PBIAS L3 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL5 L5 PBIAS L4 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL6 TOP PBIAS L5 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set the threshold. The long PMOS diode runs near moderate inversion, where its voltage rises
* with temperature and offsets the falling NMOS diode voltage between ss_cold and ff_hot.
XP1 P1 SENSE TOP VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 P2 SENSE P1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 P3 SENSE P2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4 P4 SENSE P3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP5 P5 SENSE P4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP6 P6 SENSE P5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP7 P7 SENSE P6 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP8 P8 SENSE P7 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP9 P9 SENSE P8 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP10 P10 SENSE P9 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP11 P11 SENSE P10 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP12 P12 SENSE P11 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP13 P13 SENSE P12 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP14 P14 SENSE P13 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP15 P15 SENSE P14 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP16 P16 SENSE P15 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP17 P17 SENSE P16 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP18 P18 SENSE P17 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP19 P19 SENSE P18 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP20 P20 SENSE P19 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP21 P21 SENSE P20 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP22 P22 SENSE P21 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP23 P23 SENSE P22 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP24 SENSE SENSE P23 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ shortened to centre the rising threshold
XN1 SENSE SENSE N1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2 N1 SENSE VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* draw the rising supply's coupling back out of SENSE
* A rising VDD couples through the gates of XP1-XP24 into SENSE, about 1.7 nA on a 100 us ramp at
* tt and 125 C, and XS1-XS4 copied it as stack current. CMP then read a good supply from 0.45 V on
* while the core current was still low, BIASED was never reset, and VDD_OK rose at 0.70 V. XEC and
* XED copy the ramp's current and XEM sinks it from SENSE. A falling VDD turns both off, so falls
* keep their early reading.
XEC VDD EDGE cap_cmim w=8u l=8u $ 96 fF, two thirds of what cancels the coupling at tt, 125 C
XED EDGE EDGE VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ thick oxide, leaks nothing into SENSE
XEM SENSE EDGE VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ as XED; a thin-oxide 0.15/10 pair leaked enough at ff, 125 C to lift the rising threshold to 1.22 V

* add hysteresis by bypassing two stack devices while VDD_OK is high
XH TOP OKB P2 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* compare half the stack current with I0/23
XS1 CMP SENSE S1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS2 S1 SENSE S2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS3 S2 SENSE S3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS4 S3 SENSE VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM1 M1 PBIAS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2 M2 PBIAS M1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3 M3 PBIAS M2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4 M4 PBIAS M3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM5 M5 PBIAS M4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6 CMP PBIAS M5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flag the core current: I0/23 against the leakage of a chain like XS1-XS4. Without core
* current that chain leaks CMP low, so VDD_OK also waits for this flag. The capacitor keeps
* BIASED low through a 10 ns supply edge.
* BIASED is also discharged whenever CMP reads a weak supply, so the core current must set the
* flag again after every brown-out; held by leakage alone it would keep its charge through one.
XF1 F1 PBIAS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF2 F2 PBIAS F1 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF3 F3 PBIAS F2 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF4 F4 PBIAS F3 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF5 F5 PBIAS F4 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XF6 BIASED PBIAS F5 VDD sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XZ1 BIASED VSS Z1 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XZ2 Z1 VSS Z2 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XZ3 Z2 VSS Z3 VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XZ4 Z3 VSS VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCB BIASED VSS cap_cmim w=4u l=4u

* reset the flag while CMP is high
* Four minimum-length devices in series leak far below I0/23 with CMP at its 0.1 V low level
* (ff, 125 C), yet sink microamperes once CMP rises. Nothing pulls CMP up while BIASED is low,
* since with this reset it would hold both for good.
XR1 BIASED CMP R1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum length, least hot leakage
XR2 R1 CMP R2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XR1
XR3 R2 CMP R3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XR1
XR4 R3 CMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XR1

* buffer CMP
* The pull-down is gated by CMP alone. A pull-down limited by a copy of the stack current
* vanished when the supply fell well below the threshold, so CMPB kept its high level.
* Small gates keep the load and the coupling from VDD on CMP low.
XY1 CMPB CMP VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 um, small gate on CMP
XY2 CMPB CMP Y2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ five minimum devices in series leak little at a 0.1 V low level
XY3 Y2 CMP Y3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XY2
XY4 Y3 CMP Y4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XY2
XY5 Y4 CMP Y5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XY2
XY6 Y5 CMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XY2

* gate with the flag
XA1 OKB CMPB VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XA2 OKB BIASED VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XA3 OKB CMPB A3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XA4 A3 BIASED VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive the output
XO1 VDD_OK OKB VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XO2 VDD_OK OKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
