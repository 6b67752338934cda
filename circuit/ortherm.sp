* ortherm top
.subckt ortherm VDD VDDIO VSS TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 DISABLE

* PTAT core
XPAIR N1 PBIAS VCAS RB VSS ptat_pair
XMIR VDD VSS PBIAS N1 CTAT TOP VCAS mirror_bank
XSTART VDD VSS PBIAS CTAT KICK startup

* CTAT branch and tap string
XCTAT CTAT VSS ctat_device
XSTR VDD VSS TOP TAP RB TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 HOT HOTB tap_string

* comparator
XCMP VDD VSS PBIAS TAP CTAT HOT HOTB comparator

* supply monitors
XVM VDD VSS PBIAS VDD_OK vdd_monitor
XIOM VDDIO VDD VSS PBIAS VDDIO_OK vddio_monitor

* release filter and level shifter
XREL VDD VSS PBIAS HOT KICK VDD_OK VDDIO_OK REL RELB release_filter
XLS VDDIO VSS REL RELB DISABLE level_shifter

* estimated wire loads
* PBIAS runs to six blocks; the others cross the core once.
CWPBIAS PBIAS VSS 60f
CWTAP TAP VSS 20f
CWCTAT CTAT VSS 20f
CWTOP TOP VSS 15f
CWHOT HOT VSS 15f
CWHOTB HOTB VSS 15f
CWREL REL VSS 10f
CWRELB RELB VSS 10f
.ends ortherm
