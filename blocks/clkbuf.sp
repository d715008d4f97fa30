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
xmbs sb vdd gnd gnd sg13_lv_nmos w=4u l=0.13u ; matches the trim switches below every unit

* input stage
xqi1 am ckp ei gnd npn13G2 Nx=2               ; 1 mA a device when switched
xqi2 ap ckn ei gnd npn13G2 Nx=2
xrli1 ti ap gnd rppd w=2u l=0.88u             ; 150 ohm, 300 mV swing at 2 mA
xrli2 ti am gnd rppd w=2u l=0.88u
xrci vcc ti gnd rppd w=2u l=2.03u             ; 300 ohm puts the delay stage bases below its collectors
xmti ei ib si gnd sg13_lv_nmos w=4u l=0.5u m=20   ; 2 mA tail
xmtis si vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=20

* start-up path
* Until the centre tap has charged, the clock inputs sit too low for the input pair to take its
* tail current, so ap and am rose to vcc and drove the delay stages 0.65 V into saturation. This
* transistor takes the tail from ti instead while both inputs are below 0.5 vcc, and stays off
* about 0.24 V below the clock's crossing once the tap has settled.
xqstart ti vstart ei gnd npn13G2 Nx=2          ; the input pair's size, for the whole 2 mA tail
xrst1 vcc vstart gnd rppd w=1u l=19u          ; 5k over 5k, 0.5 vcc
xrst2 vstart gnd gnd rppd w=1u l=19u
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
xrce vcc te gnd rppd w=4u l=0.88u             ; 75 ohm drops 0.13 V, so an interpolator transistor that is off stays under 1.6 V Vce
xrle1 te ep gnd rppd w=2u l=1.17u             ; 187 ohm, 320 mV swing at 1.7 mA
xrle2 te en gnd rppd w=2u l=1.17u

* even tails at code 8, one unit is 100 uA
xrkef fe rkef gnd rppd w=0.5u l=3.58u
xmkef rkef ib kef gnd sg13_lv_nmos w=4u l=0.5u      ; one unit keeps the pair biased at every code
xmkefs kef vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xrkes se rkes gnd rppd w=0.5u l=3.58u
xmkes rkes ib kes gnd sg13_lv_nmos w=4u l=0.5u
xmkess kes vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xres3 se res3 gnd rppd w=4u l=3.58u
xmes3 res3 ib nes3 gnd sg13_lv_nmos w=4u l=0.5u m=8    ; code 8 ties only the MSB to the slow pair
xmes3s nes3 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
xref3 fe ref3 gnd rppd w=4u l=3.58u
xmef3 ref3 ib nef3 gnd sg13_lv_nmos w=4u l=0.5u m=8
xmef3s nef3 gnd gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
xres2 se res2 gnd rppd w=2u l=3.58u
xmes2 res2 ib nes2 gnd sg13_lv_nmos w=4u l=0.5u m=4
xmes2s nes2 gnd gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
xref2 fe ref2 gnd rppd w=2u l=3.58u
xmef2 ref2 ib nef2 gnd sg13_lv_nmos w=4u l=0.5u m=4
xmef2s nef2 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
xres1 se res1 gnd rppd w=1u l=3.58u
xmes1 res1 ib nes1 gnd sg13_lv_nmos w=4u l=0.5u m=2
xmes1s nes1 gnd gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
xref1 fe ref1 gnd rppd w=1u l=3.58u
xmef1 ref1 ib nef1 gnd sg13_lv_nmos w=4u l=0.5u m=2
xmef1s nef1 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
xres0 se res0 gnd rppd w=0.5u l=3.58u
xmes0 res0 ib nes0 gnd sg13_lv_nmos w=4u l=0.5u
xmes0s nes0 gnd gnd gnd sg13_lv_nmos w=4u l=0.13u
xref0 fe ref0 gnd rppd w=0.5u l=3.58u
xmef0 ref0 ib nef0 gnd sg13_lv_nmos w=4u l=0.5u
xmef0s nef0 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u

* odd interpolator
xqof1 on ap fo gnd npn13G2 Nx=1
xqof2 op am fo gnd npn13G2 Nx=1
xqos1 on dop so gnd npn13G2 Nx=1
xqos2 op dom so gnd npn13G2 Nx=1
xrco vcc to gnd rppd w=4u l=0.88u
xrlo1 to op gnd rppd w=2u l=1.17u
xrlo2 to on gnd rppd w=2u l=1.17u

* odd tails, bit b steers 2^b units
* Each switch sits under its current device, so a device that is off keeps its drain on the
* pair's emitters instead of floating up toward the bases.
* Every branch reaches the emitters through 2k/2^b of rppd (0.2 V drop). Without it the
* drains of all 16 units load the emitters of a weak pair, and the steps near code 15 grew
* to 0.6 ps while the last one shrank.
xrkof fo rkof gnd rppd w=0.5u l=3.58u
xmkof rkof ib kof gnd sg13_lv_nmos w=4u l=0.5u      ; one unit keeps the pair biased at every code
xmkofs kof vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xrkos so rkos gnd rppd w=0.5u l=3.58u
xmkos rkos ib kos gnd sg13_lv_nmos w=4u l=0.5u
xmkoss kos vdd gnd gnd sg13_lv_nmos w=4u l=0.13u
xros3 so ros3 gnd rppd w=4u l=3.58u
xmos3 ros3 ib nos3 gnd sg13_lv_nmos w=4u l=0.5u m=8
xmos3s nos3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
xrof3 fo rof3 gnd rppd w=4u l=3.58u
xmof3 rof3 ib nof3 gnd sg13_lv_nmos w=4u l=0.5u m=8
xmof3s nof3 trim3b gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
xros2 so ros2 gnd rppd w=2u l=3.58u
xmos2 ros2 ib nos2 gnd sg13_lv_nmos w=4u l=0.5u m=4
xmos2s nos2 trim2 gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
xrof2 fo rof2 gnd rppd w=2u l=3.58u
xmof2 rof2 ib nof2 gnd sg13_lv_nmos w=4u l=0.5u m=4
xmof2s nof2 trim2b gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
xros1 so ros1 gnd rppd w=1u l=3.58u
xmos1 ros1 ib nos1 gnd sg13_lv_nmos w=4u l=0.5u m=2
xmos1s nos1 trim1 gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
xrof1 fo rof1 gnd rppd w=1u l=3.58u
xmof1 rof1 ib nof1 gnd sg13_lv_nmos w=4u l=0.5u m=2
xmof1s nof1 trim1b gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
xros0 so ros0 gnd rppd w=0.5u l=3.58u
xmos0 ros0 ib nos0 gnd sg13_lv_nmos w=4u l=0.5u
xmos0s nos0 trim0 gnd gnd sg13_lv_nmos w=4u l=0.13u
xrof0 fo rof0 gnd rppd w=0.5u l=3.58u
xmof0 rof0 ib nof0 gnd sg13_lv_nmos w=4u l=0.5u
xmof0s nof0 trim0b gnd gnd sg13_lv_nmos w=4u l=0.13u

* trim inverters
xpi3 trim3b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni3 trim3b trim3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xpi2 trim2b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni2 trim2b trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xpi1 trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni1 trim1b trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xpi0 trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni0 trim0b trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u

.ends clkbuf
