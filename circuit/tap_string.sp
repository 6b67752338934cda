* tap string and trim
.subckt tap_string VDD VSS TOP TAP RB TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 HOT HOTB
* Every segment is rhigh 0.5 um wide like Rs, so each tap voltage is 2*I0 times
* a length ratio. Lengths come from core sweeps at tt and 1.2 V with the trim
* in place (runs/tap_placement), corrected by the offset between the core and
* the whole-circuit trip bench.

* hysteresis segment, shorted while HOT is low
XRH VSS H0 VSS rhigh w=0.5u l=45.5u
XSH VSS H0 HOTB VSS trim_switch

* additive trim, 7 - code steps below every tap
XR1 H0 T1 VSS rhigh w=0.5u l=11.63u
XR2 T1 T2 VSS rhigh w=0.5u l=23.26u
XR4 T2 T4 VSS rhigh w=0.5u l=46.52u
XR8 T4 T8 VSS rhigh w=0.5u l=93.04u
XS1 H0 T1 TRIM0 VSS trim_switch
XS2 T1 T2 TRIM1 VSS trim_switch
XS4 T2 T4 TRIM2 VSS trim_switch
XS8 T4 T8 TRIM3B VSS trim_switch

* proportional trim, code + 8 steps below Rs
* A longer Rs lowers I0, which scales every tap by the same factor. Together
* with the additive part this moves each trip in proportion to its absolute
* temperature, about 3 C a step at the 100 C setting.
XQ1 RB Q1 VSS rhigh w=0.5u l=1.41u
XQ2 Q1 Q2 VSS rhigh w=0.5u l=2.82u
XQ4 Q2 Q4 VSS rhigh w=0.5u l=5.64u
XQ8 Q4 VSS VSS rhigh w=0.5u l=11.28u
XP1 RB Q1 TRIM0B VSS trim_switch
XP2 Q1 Q2 TRIM1B VSS trim_switch
XP4 Q2 Q4 TRIM2B VSS trim_switch
XP8 Q4 VSS TRIM3 VSS trim_switch

* base and taps
XRB T8 TAP120 VSS rhigh w=0.5u l=661.53u
XR100 TAP120 TAP100 VSS rhigh w=0.5u l=88.95u
XR80 TAP100 TAP80 VSS rhigh w=0.5u l=95.84u
XR60 TAP80 TOP VSS rhigh w=0.5u l=103.07u

* tap select, TRIP0 then TRIP1
XG60 TOP M0 TRIP0B TRIP0 VDD VSS tap_switch
XG80 TAP80 M0 TRIP0 TRIP0B VDD VSS tap_switch
XG100 TAP100 M1 TRIP0B TRIP0 VDD VSS tap_switch
XG120 TAP120 M1 TRIP0 TRIP0B VDD VSS tap_switch
XGL M0 TAP TRIP1B TRIP1 VDD VSS tap_switch
XGH M1 TAP TRIP1 TRIP1B VDD VSS tap_switch

* pin inverters
XI0 TRIP0 TRIP0B VDD VSS tap_inverter
XI1 TRIP1 TRIP1B VDD VSS tap_inverter
XJ0 TRIM0 TRIM0B VDD VSS tap_inverter
XJ1 TRIM1 TRIM1B VDD VSS tap_inverter
XJ2 TRIM2 TRIM2B VDD VSS tap_inverter
XJ3 TRIM3 TRIM3B VDD VSS tap_inverter
.ends tap_string

* trim switch, on while EN is high
* Every trim and hysteresis node sits within 0.1 V of VSS, so a thick-oxide NMOS
* alone switches it. A thin-oxide gate at VDD leaked over 1 nA into the string.
.subckt trim_switch A B EN VSS
XN A EN B VSS sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ under 0.5 kOhm, a tenth of the smallest step below Rs
.ends trim_switch

* tap select gate, on while EN is high
* It carries no DC current, so it is kept small: its gate leakage, injected
* into a tap, moved the trip with VDD.
.subckt tap_switch A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XP A ENB B VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends tap_switch

* pin inverter
.subckt tap_inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends tap_inverter
