kick candidates
* condition.inc (written by run.py) holds the corner libraries, .param vdd and .temp.
.include condition.inc
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15
.include circuit/ptat_pair.sp
.include circuit/mirror_bank.sp
.include circuit/ctat_device.sp

* start-up without its kick, copied from circuit/startup.sp
.subckt startup_front VDD VSS CTAT SENSEB KICK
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
XS SENSE CTAT VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP SENSEB SENSE VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XAN SENSEB SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBP KICK SENSEB VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBN KICK SENSEB VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends startup_front

* kick candidates
* a: the present kick, one lv 0.3/1
.subckt kick_a PBIAS KICK SENSEB VSS
XK PBIAS KICK VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends
* b: one lv 0.15/10
.subckt kick_b PBIAS KICK SENSEB VSS
XK PBIAS KICK VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
* c: two lv 0.3/1 in series
.subckt kick_c PBIAS KICK SENSEB VSS
XK1 PBIAS KICK k1 VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XK2 k1 KICK VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends
* d: one hv 0.3/0.45
.subckt kick_d PBIAS KICK SENSEB VSS
XK PBIAS KICK VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
* e: one hv 0.3/1
.subckt kick_e PBIAS KICK SENSEB VSS
XK PBIAS KICK VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
* f: one lv 0.3/1 with its source on SENSEB, which is at VDD while KICK is low
.subckt kick_f PBIAS KICK SENSEB VSS
XK PBIAS KICK SENSEB VSS sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends

* PTAT core
.subckt core VDD PBIAS CTAT N1M N1
XPAIR N1 PBIAS 0 ptat_pair
XMIR VDD PBIAS N1M CTAT TOP mirror_bank
XCTAT CTAT 0 ctat_device
* tap string as a plain rhigh of its length, wiring as in circuit/ortherm.sp
XLOAD TOP 0 0 rhigh w=0.5u l=1014u
CWPBIAS PBIAS 0 60f
CWCTAT CTAT 0 20f
.ends core

VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* one core for each candidate, with ammeters on the N1 copy of I0 and on the kick's drain
XCA vdd pba cta nma na core
VI0A nma na 0
VKA pba kda 0
XFA vdd 0 cta sba kka startup_front
XKA kda kka sba 0 kick_a
XCB vdd pbb ctb nmb nb core
VI0B nmb nb 0
VKB pbb kdb 0
XFB vdd 0 ctb sbb kkb startup_front
XKB kdb kkb sbb 0 kick_b
XCC vdd pbc ctc nmc nc core
VI0C nmc nc 0
VKC pbc kdc 0
XFC vdd 0 ctc sbc kkc startup_front
XKC kdc kkc sbc 0 kick_c
XCD vdd pbd ctd nmd nd core
VI0D nmd nd 0
VKD pbd kdd 0
XFD vdd 0 ctd sbd kkd startup_front
XKD kdd kkd sbd 0 kick_d
XCE vdd pbe cte nme ne core
VI0E nme ne 0
VKE pbe kde 0
XFE vdd 0 cte sbe kke startup_front
XKE kde kke sbe 0 kick_e
XCF vdd pbf ctf nmf nf core
VI0F nmf nf 0
VKF pbf kdf 0
XFF vdd 0 ctf sbf kkf startup_front
XKF kdf kkf sbf 0 kick_f

* hold every PBIAS at VDD for the first microsecond
* The operating point is then the zero-current state, and the kick's on-current is read at 0.9 us.
VHOLD hold 0 pwl(0 1 1u 1 1.01u 0)
SA vdd pba hold 0 hold_switch
SB vdd pbb hold 0 hold_switch
SC vdd pbc hold 0 hold_switch
SD vdd pbd hold 0 hold_switch
SE vdd pbe hold 0 hold_switch
SF vdd pbf hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
set num_threads=1
save all
tran 0.1u 300u
foreach c a b c d e f
  meas tran on_$c find i(vk$c) at=0.9u
  meas tran fall_$c when v(kk$c)=v(half) fall=last
  meas tran i0_early_$c find i(vi0$c) at=150u
  meas tran i0_$c find i(vi0$c) at=299u
  meas tran leak_$c find i(vk$c) at=299u
  meas tran kick_end_v_$c find v(kk$c) at=299u
  let kick_on_ua_$c = on_$c * 1e6
  let kick_fall_us_$c = fall_$c * 1e6
  let i0_150us_na_$c = i0_early_$c * 1e9
  let i0_na_$c = i0_$c * 1e9
  let kick_leak_na_$c = leak_$c * 1e9
  let leak_share_pct_$c = 100 * leak_$c / i0_$c
  print kick_on_ua_$c kick_fall_us_$c i0_150us_na_$c i0_na_$c kick_leak_na_$c leak_share_pct_$c kick_end_v_$c
end
.endc
.end
