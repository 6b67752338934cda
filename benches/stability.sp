ortherm PTAT loop gain, broken at PBIAS by Tian's method
.param trip1=0 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
VDD vdd 0 {vdd}
VDDIO vddio 0 {vddio}
.include benches/harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm_probe

* the top level of ortherm with the probe between N2 of the pair and PBIAS
* Node names follow circuit/ortherm.sp, so the harness's nodeset applies here too.
.subckt ortherm_probe VDD VDDIO VSS TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 DISABLE
XPAIR N1 N2 VCAS RB VSS ptat_pair
VPROBE PBIAS N2 dc 0 ac 1
IPROBE VSS N2 dc 0 ac 0
XMIR VDD VSS PBIAS N1 CTAT TOP VCAS mirror_bank
XSTART VDD VSS PBIAS CTAT KICK startup
XCTAT CTAT VSS ctat_device
XSTR VDD VSS TOP TAP RB TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 HOT HOTB tap_string
XCMP VDD VSS PBIAS TAP CTAT HOT HOTB comparator
XVM VDD VSS PBIAS VDD_OK vdd_monitor
XIOM VDDIO VDD VSS PBIAS VDDIO_OK vddio_monitor
XREL VDD VSS PBIAS HOT KICK VDD_OK VDDIO_OK REL RELB release_filter
XLS VDDIO VSS REL RELB DISABLE level_shifter
CWPBIAS PBIAS VSS 60f
CWTAP TAP VSS 20f
CWCTAT CTAT VSS 20f
CWTOP TOP VSS 15f
CWHOT HOT VSS 15f
CWHOTB HOTB VSS 15f
CWREL REL VSS 10f
CWRELB RELB VSS 10f
.ends ortherm_probe

.control
set num_threads=1

* start a hot die from the nodeset's hot state
* At ff_hot the die is above every trip, and once the start-up's sense device became a
* stack the operating point reached that state from the cold one only by the fallback.
if $temp > 50
  alterparam start_hot=1
  reset
end

* voltage injection, then current injection
op
ac dec 10 0.1 100meg
let vb = v(xdut.pbias)
alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.iprobe[acmag]=1
ac dec 10 0.1 100meg
let ib = i(v.xdut.vprobe)

* return ratio T = (1 - vb + ib)/(vb - ib)
let loop = (1 - ac1.vb + ib)/(ac1.vb - ib)
let gain_db = db(loop)
let loop_gain_peak_db = vecmax(gain_db)
let loop_gain_dc_db = gain_db[0]
print loop_gain_peak_db loop_gain_dc_db
.endc
.end
