* rx_term: pads, ESD and the 100 ohm rsil termination
.subckt rx_term padp padn vcc gnd

* pads
* The kit's bondpad model is empty, so each pad is an explicit capacitor.
cpadp padp gnd 88f
cpadn padn gnd 88f

* 50 um from the pads to the termination and the CTLE
cw_padp padp gnd 10f
cw_padn padn gnd 10f

* ESD
* The upper diodes go to vcc, because the pads sit near 1.8 V and would forward-bias a diode to vdd.
xesdup vcc padp gnd diodevdd_2kv
xesddp vcc padp gnd diodevss_2kv
xesdun vcc padn gnd diodevdd_2kv
xesddn vcc padn gnd diodevss_2kv

* termination
xrtp padp tap gnd rsil w=4u l=27.6u ; 50 ohm, wide for matching
xrtn padn tap gnd rsil w=4u l=27.6u ; 50 ohm

* centre tap
xrtop vcc tap gnd rhigh w=1u l=2.9u ; tap at 0.725 vcc, 1.81 V at tt after the CTLE base current
xrbot tap gnd gnd rhigh w=1u l=8.2u ; 150 uA divider, same material so the ratio holds over corners
xctap tap gnd cap_cmim w=25u l=25u ; 0.95 pF, the tap is the common-mode return at high frequency
.ends rx_term
