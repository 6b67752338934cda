* pmos mirror bank
.subckt mirror_bank VDD VSS PBIAS N1 CTAT STRING VCAS
* diode on N2, the PBIAS node
XD PBIAS PBIAS VDD mirror_bank_unit
* copy into N1
XN1 N1 PBIAS VDD mirror_bank_unit
* copy into the CTAT device
XC CTAT PBIAS VDD mirror_bank_unit
* two copies into the tap string
XS1 STRING PBIAS VDD mirror_bank_unit
XS2 STRING PBIAS VDD mirror_bank_unit

* cascode bias, a quarter unit into a thick-oxide diode
* VCAS and the cascode's VGS track each other, so the M2 drains stay near
* 0.44 V from ss, -40 C to ff, 165 C.
XB1 b1 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2 b2 PBIAS b1 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 VCAS PBIAS b2 VDD sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4 VCAS VCAS VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ 0.43 to 0.67 V over corners and temperature
.ends mirror_bank

* mirror unit, three 2u/10u in series
* The stack gives 30 um of channel (beyond the model's 10 um) for gm/Id near 15 /V
* at 40 nA, and the output resistance that the string's 0.5 V swing needs.
.subckt mirror_bank_unit D G VDD
XA D G c1 VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB c1 G c2 VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC c2 G VDD VDD sg13_lv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends mirror_bank_unit
