* clkbuf: terminated clock input with an even path and a trimmed odd path
.subckt clkbuf ckp ckn ep en op on trim3 trim2 trim1 trim0 ib vcc vdd gnd

* input termination
xrtp ckp ct gnd rppd w=5u l=0.7u              ; 50 ohm a side
xrtn ckn ct gnd rppd w=5u l=0.7u              ; 50 ohm a side

* centre tap bias
xrct1 vcc ct gnd rppd w=1u l=15.1u            ; 4k over 6k, 0.60 vcc keeps the input pair out of saturation
xrct2 ct gnd gnd rppd w=1u l=22.8u            ; 6k
xcct ct gnd cap_cmim w=30u l=30u              ; 1.4 pF, 23 ohm at 5 GHz on the common mode

* tail bias
xmb ib ib sb gnd sg13_lv_nmos w=4u l=0.5u     ; 100 uA reference unit
xmbs sb vdd gnd gnd sg13_lv_nmos w=4u l=0.13u ; matches the series device below every unit

* input stage
xqi1 am ckp ei gnd npn13G2 Nx=2               ; 1 mA a device when switched
xqi2 ap ckn ei gnd npn13G2 Nx=2
xrli1 ti ap gnd rppd w=2u l=0.88u             ; 150 ohm, 300 mV swing at 2 mA
xrli2 ti am gnd rppd w=2u l=0.88u
xrci vcc ti gnd rppd w=2u l=2.03u             ; 300 ohm puts the delay stage bases below its collectors
xmti ei ib si gnd sg13_lv_nmos w=4u l=0.5u m=20   ; 2 mA tail
xmtis si vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=20
cw_ap ap gnd 12f
cw_am am gnd 12f

* even path delay stage
xqde1 dem ap ede gnd npn13G2 Nx=1
xqde2 dep am ede gnd npn13G2 Nx=1
xrlde1 tde dep gnd rppd w=1u l=0.88u          ; 300 ohm, 300 mV swing at 1 mA
xrlde2 tde dem gnd rppd w=1u l=0.88u
xrcde vcc tde gnd rppd w=1u l=1.65u           ; 500 ohm, 0.1 V above the input stage's common mode
xmtde ede ib sde gnd sg13_lv_nmos w=4u l=0.5u m=10   ; 1 mA tail
xmtdes sde vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=10
xcdep dep gnd cap_cmim w=5.25u l=5.25u        ; 42 fF sets the interpolation delay near 10 ps
xcdem dem gnd cap_cmim w=5.25u l=5.25u

* odd path delay stage
xqdo1 dom ap edo gnd npn13G2 Nx=1
xqdo2 dop am edo gnd npn13G2 Nx=1
xrldo1 tdo dop gnd rppd w=1u l=0.88u
xrldo2 tdo dom gnd rppd w=1u l=0.88u
xrcdo vcc tdo gnd rppd w=1u l=1.65u
xmtdo edo ib sdo gnd sg13_lv_nmos w=4u l=0.5u m=10
xmtdos sdo vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=10
xcdop dop gnd cap_cmim w=5.25u l=5.25u
xcdom dom gnd cap_cmim w=5.25u l=5.25u

* even interpolator, code tied to 8
xqef1 en ap fe gnd npn13G2 Nx=1
xqef2 ep am fe gnd npn13G2 Nx=1
xqes1 en dep se gnd npn13G2 Nx=1
xqes2 ep dem se gnd npn13G2 Nx=1
xrle1 vcc ep gnd rppd w=2u l=1.17u            ; 187 ohm, 320 mV swing at 1.7 mA
xrle2 vcc en gnd rppd w=2u l=1.17u

* even tails at code 8, one unit is 100 uA
xrkef fe rkef gnd rppd w=0.5u l=3.58u
xmkef rkef ib kef gnd sg13_lv_nmos w=4u l=0.5u      ; one unit keeps the pair biased at every code
xmkefs kef vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xrkes se rkes gnd rppd w=0.5u l=3.58u
xmkes rkes ib kes gnd sg13_lv_nmos w=4u l=0.5u
xmkess kes vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xme3 ce3 ib ne3 gnd sg13_lv_nmos w=4u l=0.5u m=8    ; code 8 steers only the MSB to the slow pair
xme3b ne3 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
xmes3 res3 vdd ce3 gnd sg13_lv_nmos w=4u l=0.13u m=8
xmef3 ref3 gnd ce3 gnd sg13_lv_nmos w=4u l=0.13u m=8
xres3 se res3 gnd rppd w=4u l=3.58u
xref3 fe ref3 gnd rppd w=4u l=3.58u
xme2 ce2 ib ne2 gnd sg13_lv_nmos w=4u l=0.5u m=4
xme2b ne2 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
xmes2 res2 gnd ce2 gnd sg13_lv_nmos w=4u l=0.13u m=4
xmef2 ref2 vdd ce2 gnd sg13_lv_nmos w=4u l=0.13u m=4
xres2 se res2 gnd rppd w=2u l=3.58u
xref2 fe ref2 gnd rppd w=2u l=3.58u
xme1 ce1 ib ne1 gnd sg13_lv_nmos w=4u l=0.5u m=2
xme1b ne1 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
xmes1 res1 gnd ce1 gnd sg13_lv_nmos w=4u l=0.13u m=2
xmef1 ref1 vdd ce1 gnd sg13_lv_nmos w=4u l=0.13u m=2
xres1 se res1 gnd rppd w=1u l=3.58u
xref1 fe ref1 gnd rppd w=1u l=3.58u
xme0 ce0 ib ne0 gnd sg13_lv_nmos w=4u l=0.5u
xme0b ne0 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xmes0 res0 gnd ce0 gnd sg13_lv_nmos w=4u l=0.13u
xmef0 ref0 vdd ce0 gnd sg13_lv_nmos w=4u l=0.13u
xres0 se res0 gnd rppd w=0.5u l=3.58u
xref0 fe ref0 gnd rppd w=0.5u l=3.58u

* odd interpolator
xqof1 on ap fo gnd npn13G2 Nx=1
xqof2 op am fo gnd npn13G2 Nx=1
xqos1 on dop so gnd npn13G2 Nx=1
xqos2 op dom so gnd npn13G2 Nx=1
xrlo1 vcc op gnd rppd w=2u l=1.17u
xrlo2 vcc on gnd rppd w=2u l=1.17u

* odd tails, bit b steers 2^b units between the pairs
* Each bit has one current device and a pair of switches above it, so that its drain sits one
* switch VGS below vdd whichever pair takes the current. With a switched device on each side,
* a device that turned off left its source node floating, its charge kicked the 2 pF ib line,
* and the delay took over 1 ns to settle after the step from code 7 to 8.
* Every branch reaches the emitters through 2k/2^b of rppd (0.2 V drop). Without it the
* drains of all 16 units load the emitters of a weak pair, and the steps near code 15 grew
* to 0.6 ps while the last one shrank.
xrkof fo rkof gnd rppd w=0.5u l=3.58u
xmkof rkof ib kof gnd sg13_lv_nmos w=4u l=0.5u      ; one unit keeps the pair biased at every code
xmkofs kof vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xrkos so rkos gnd rppd w=0.5u l=3.58u
xmkos rkos ib kos gnd sg13_lv_nmos w=4u l=0.5u
xmkoss kos vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xmo3 co3 ib no3 gnd sg13_lv_nmos w=4u l=0.5u m=8
xmo3b no3 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
xmos3 ros3 trimf3 co3 gnd sg13_lv_nmos w=4u l=0.13u m=8
xmof3 rof3 trim3b co3 gnd sg13_lv_nmos w=4u l=0.13u m=8
xros3 so ros3 gnd rppd w=4u l=3.58u
xrof3 fo rof3 gnd rppd w=4u l=3.58u
xmo2 co2 ib no2 gnd sg13_lv_nmos w=4u l=0.5u m=4
xmo2b no2 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
xmos2 ros2 trimf2 co2 gnd sg13_lv_nmos w=4u l=0.13u m=4
xmof2 rof2 trim2b co2 gnd sg13_lv_nmos w=4u l=0.13u m=4
xros2 so ros2 gnd rppd w=2u l=3.58u
xrof2 fo rof2 gnd rppd w=2u l=3.58u
xmo1 co1 ib no1 gnd sg13_lv_nmos w=4u l=0.5u m=2
xmo1b no1 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
xmos1 ros1 trimf1 co1 gnd sg13_lv_nmos w=4u l=0.13u m=2
xmof1 rof1 trim1b co1 gnd sg13_lv_nmos w=4u l=0.13u m=2
xros1 so ros1 gnd rppd w=1u l=3.58u
xrof1 fo rof1 gnd rppd w=1u l=3.58u
xmo0 co0 ib no0 gnd sg13_lv_nmos w=4u l=0.5u
xmo0b no0 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xmos0 ros0 trimf0 co0 gnd sg13_lv_nmos w=4u l=0.13u
xmof0 rof0 trim0b co0 gnd sg13_lv_nmos w=4u l=0.13u
xros0 so ros0 gnd rppd w=0.5u l=3.58u
xrof0 fo rof0 gnd rppd w=0.5u l=3.58u

* trim input filters
* Each code input reaches its switch gates through 4.2k/2^b of rppd. With the bench's 30 ps
* edges straight on the gates, a code change kicked the switch drains up to 1.43 V at ff_cold,
* and with half these values to 1.36 V. Twice these values left the switch sources creeping up
* for 400 ps after an edge.
xrtf3 trim3 trimf3 gnd rppd w=0.5u l=0.74u    ; 525 ohm
xrtf2 trim2 trimf2 gnd rppd w=0.5u l=1.75u    ; 1.05k
xrtf1 trim1 trimf1 gnd rppd w=0.5u l=3.77u    ; 2.1k
xrtf0 trim0 trimf0 gnd rppd w=0.5u l=7.8u     ; 4.2k

* trim inverters
* Each inverter is scaled with the switch gates it drives, and the three smaller ones get twice
* that. At one small size for all four, trim3b took about 0.5 ns to fall at ss_hot, and at half
* the present widths the switch sources pulled the outputs 70 mV below gnd while a code changed
* at ff_cold.
xpi3 trim3b trimf3 vdd vdd sg13_lv_pmos w=16u l=0.13u   ; eight switches
xni3 trim3b trimf3 gnd gnd sg13_lv_nmos w=8u l=0.13u
xpi2 trim2b trimf2 vdd vdd sg13_lv_pmos w=16u l=0.13u   ; four switches
xni2 trim2b trimf2 gnd gnd sg13_lv_nmos w=8u l=0.13u
xpi1 trim1b trimf1 vdd vdd sg13_lv_pmos w=8u l=0.13u    ; two switches
xni1 trim1b trimf1 gnd gnd sg13_lv_nmos w=4u l=0.13u
xpi0 trim0b trimf0 vdd vdd sg13_lv_pmos w=4u l=0.13u    ; one switch
xni0 trim0b trimf0 gnd gnd sg13_lv_nmos w=2u l=0.13u

.ends clkbuf
