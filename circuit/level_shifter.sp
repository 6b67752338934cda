* level_shifter
.subckt level_shifter VDDIO VSS REL RELB DISABLE

* cross-coupled latch
XPA A B VDDIO VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so REL wins 16 to 1 at ss, -40 C, VDD 1.08 V, VDDIO 3.6 V
XPB B A VDDIO VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XPA
XNA A REL VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks well over 3x the leg and XPA from a 1.08 V gate
XNB B RELB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XNA

* fail-safe leg
* Keep the leg gates on VSS so that A rises with VDDIO whenever REL is low, even with VDD absent.
* The kit's hv PMOS model covers L up to 10 um, so the 600 um of gate that sets 20 to 100 nA is
* sixty 0.3/10 um devices in six sections, all in the n-well at VDDIO.
XLA A VSS l1 VDDIO level_shifter_leg
XLB l1 VSS l2 VDDIO level_shifter_leg
XLC l2 VSS l3 VDDIO level_shifter_leg
XLD l3 VSS l4 VDDIO level_shifter_leg
XLE l4 VSS l5 VDDIO level_shifter_leg
XLF l5 VSS VDDIO VDDIO level_shifter_leg

* skew for fast VDDIO edges
* With both pull-downs off, A must track a 10 ns VDDIO edge and B must stay low, so the latch
* powers up asserted before the PMOS devices conduct.
XCA VDDIO A cap_cmim w=7u l=7u $ about 75 fF against a few fF from A to VSS
XCB B VSS cap_cmim w=7u l=7u $ about 75 fF keeps B near VSS

* output buffer
XP1 AB A VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, light load on A
XN1 AB A VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, light load on A
XP2 DISABLE AB VDDIO VDDIO sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lifts 1 pF within tens of ns
XN2 DISABLE AB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ discharges 1 pF plus XCD within tens of ns

* hold DISABLE during fast VDDIO edges
* The output PMOS conducts only above about 0.8 V, so the MIM capacitor carries DISABLE with VDDIO
* until then.
XCD VDDIO DISABLE cap_cmim w=36.5u l=36.5u $ 2 pF, twice the 1 pF load

.ends level_shifter

* leg section, ten devices in series
.subckt level_shifter_leg D G S W
X1 D G c1 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longest and narrowest in the model's range
X2 c1 G c2 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X3 c2 G c3 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X4 c3 G c4 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X5 c4 G c5 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X6 c5 G c6 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X7 c6 G c7 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X8 c7 G c8 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X9 c8 G c9 W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
X10 c9 G S W sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as X1
.ends level_shifter_leg
