* start-up
.subckt startup VDD VSS PBIAS CTAT KICK
* weak pull-up, 20 series 0.15u/10u, about 30 nA at 27 C
* Always on, so the dead state has no stable point.
XW1 SENSE VSS w1 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW2 w1 VSS w2 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW3 w2 VSS w3 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW4 w3 VSS w4 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW5 w4 VSS w5 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW6 w5 VSS w6 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW7 w6 VSS w7 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW8 w7 VSS w8 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW9 w8 VSS w9 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW10 w9 VSS w10 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW11 w10 VSS w11 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW12 w11 VSS w12 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW13 w12 VSS w13 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW14 w13 VSS w14 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW15 w14 VSS w15 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW16 w15 VSS w16 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW17 w16 VSS w17 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW18 w17 VSS w18 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW19 w18 VSS w19 VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XW20 w19 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* CTAT sense device, ten series fingers of the CTAT device's 10u/0.13u
* It copies 3.2 times the CTAT branch's current, as the single 1u/0.13u device
* before it did, so KICK still lets go at about a fifth of I0, but it tracks the
* CTAT device over corners and its offset sigma is about 1.4 mV. Its least
* running margin, at 1.32 V and -40 C, is about 19 mV (runs/crossings/startup).
XS1 SENSE CTAT s1 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS2 s1 CTAT s2 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS3 s2 CTAT s3 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS4 s3 CTAT s4 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS5 s4 CTAT s5 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS6 s5 CTAT s6 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS7 s6 CTAT s7 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS8 s7 CTAT s8 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS9 s8 CTAT s9 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XS10 s9 CTAT VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* two inverters, SENSE to KICK
XAP SENSEB SENSE VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XAN SENSEB SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBP KICK SENSEB VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBN KICK SENSEB VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* kick device, pulls PBIAS down while the core is dead
* Keep its source on SENSEB, not on VSS. SENSEB is low while KICK is high and at
* VDD once the core runs, so the off gate sits about 0.85 V below PBIAS. With its
* source on VSS it drew 16 nA from PBIAS at ff, 125 C (runs/startup_kick).
XK PBIAS KICK SENSEB VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ sinks about 20 uA through XAN at ss, -40 C, 1.08 V
.ends startup
