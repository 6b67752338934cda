* vddio_monitor
.subckt vddio_monitor VDDIO VDD VSS PBIAS VDDIO_OK

* reference from the core mirror
XPR1 pr1 PBIAS VDD VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ eighth-width unit, near 0.16 I0 from narrow-width effect
XPR2 pr2 PBIAS pr1 VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ eighth-width unit, near 0.16 I0 from narrow-width effect
XPR3 nref PBIAS pr2 VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ eighth-width unit, near 0.16 I0 from narrow-width effect

* sink mirror
* The mirror is sg13_hv because a long sg13_lv NMOS leaks more than its nanoamp share at
* ff, 125 C with zero gate drive. The sink drains also face VDDIO when VDD is absent.
XNR1 nref nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit, a quarter of the reference
XNR2 nref nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit
XNR3 nref nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit
XNR4 nref nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit
XNS1 sense nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit, three keep VDDIO under 20 nA at ff, 125 C
XNS2 sense nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit
XNS3 sense nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit
XNS4 hyst nref VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sink unit, added while VDDIO is low
XNH sense low hyst VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch, size uncritical

* sense stack from VDDIO
* Two diodes of six long sg13_hv PMOS each, every diode in its own well. At a few nA of
* PTAT current the rising overdrive offsets the falling threshold, so the drop moves by
* only tens of mV from -40 to 125 C.
XD1A u1 mid VDDIO VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long for a flat drop
XD1B u2 mid u1 VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD1C u3 mid u2 VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD1D u4 mid u3 VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD1E u5 mid u4 VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD1F mid mid u5 VDDIO sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD2A w1 sense mid mid sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD2B w2 sense w1 mid sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD2C w3 sense w2 mid sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD2D w4 sense w3 mid sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD2E w5 sense w4 mid sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A
XD2F sense sense w5 mid sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XD1A

* comparator into the core domain
* The sense node reaches only sg13_hv gates and drains. The drain of XNQA stays below VDD.
* When VDDIO falls, the diodes cut off and only the sink discharges the sense node, so its
* capacitance sets how fast VDDIO_OK falls. The chain therefore uses the narrowest device at the
* same W/L, a quarter of the gate area of 0.3/10 um devices.
XNQA low sense q1 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight long in series trip near 0.8 V with a flat drift
XNQB q1 sense q2 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XNQC q2 sense q3 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XNQD q3 sense q4 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XNQE q4 sense q5 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XNQF q5 sense q6 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XNQG q6 sense q7 VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XNQH q7 sense VSS VSS sg13_hv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XNQA
XPQ1 pq1 PBIAS VDD VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ eighth-width unit, near 0.16 I0 load
XPQ2 pq2 PBIAS pq1 VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ eighth-width unit, near 0.16 I0 load
XPQ3 low PBIAS pq2 VDD sg13_lv_pmos w=0.25u l=10u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ eighth-width unit, near 0.16 I0 load

* output inverter
XPO VDDIO_OK low VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, leaks 0.6 nA at ff, 125 C against 5 nA at 0.13 um
XNO VDDIO_OK low VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum length leaks least here

.ends vddio_monitor
