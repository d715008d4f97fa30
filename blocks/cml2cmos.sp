* CML to CMOS converter
.subckt cml2cmos inp inn out ib vcc vdd gnd

* bias
xmbias ib ib gnd gnd sg13_lv_nmos w=16u l=1u ng=8 ; 100 uA at 0.41 to 0.50 V on ib
xmtail_cm tail_cm ib gnd gnd sg13_lv_nmos w=4u l=1u ng=2 ; 25 uA
xmtail_amp tail_amp ib gnd gnd sg13_lv_nmos w=16u l=1u ng=8 ; 100 uA, wide for headroom at ss_cold
xmtail_bmp tail_bmp ib gnd gnd sg13_lv_nmos w=16u l=1u ng=8 ; 100 uA

* followers
xqfp vcc inp ep gnd npn13G2 Nx=1 ; about 50 uA, Vce 0.8 to 1.0 V
xqfn vcc inn en gnd npn13G2 Nx=1

* level shift
xrsp ep xp gnd rppd w=0.5u l=24u ; 12.5 kohm drops about 0.65 V at tt
xrsn en xn gnd rppd w=0.5u l=24u
* The capacitors pass about nine tenths of an edge at once. With 40 fF only about half passed
* and the rest followed over some 0.6 ns, so an edge after a run of equal bits came up to 80 ps
* later than one after a single bit at 210 mV a side.
xcsp ep xp cap_cmim w=10u l=10u ; 150 fF against about 20 fF on xp
xcsn en xn cap_cmim w=10u l=10u
xmsp xp gsink gnd gnd sg13_lv_nmos w=4u l=0.5u ng=4 ; four times the loop diode
xmsn xn gsink gnd gnd sg13_lv_nmos w=4u l=0.5u ng=4

* reference at 0.75 vdd
xrref_top vdd vref gnd rhigh w=0.5u l=6u ; 18 kohm over 54 kohm, 17 uA
xrref_bot vref gnd gnd rhigh w=0.5u l=18.4u

* common-mode loop
* A high common mode on xp/xn steers more of tail_cm into dcm, which the two
* mirrors turn into more sink current, so the loop pulls xp/xn back down.
xmcm_p dcm xp tail_cm gnd sg13_lv_nmos w=1u l=0.5u
xmcm_n dcm xn tail_cm gnd sg13_lv_nmos w=1u l=0.5u
xmcm_ref vdd vref tail_cm gnd sg13_lv_nmos w=2u l=0.5u
xmcm_load dcm dcm vdd vdd sg13_lv_pmos w=4u l=0.5u ; wide so dcm stays near 0.65 V and the sense pair saturated
xmcm_mirror gsink dcm vdd vdd sg13_lv_pmos w=4u l=0.5u
xmcm_diode gsink gsink gnd gnd sg13_lv_nmos w=1u l=0.5u

* differential stages
xmamp_p da xp tail_amp gnd sg13_lv_nmos w=2.5u l=0.13u ; switches fully on 150 mV
xmamp_n db xn tail_amp gnd sg13_lv_nmos w=2.5u l=0.13u
xmamp_load da da vdd vdd sg13_lv_pmos w=2u l=0.13u
xmamp_mirror db da vdd vdd sg13_lv_pmos w=2u l=0.13u
xmbmp_n dc xn tail_bmp gnd sg13_lv_nmos w=2.5u l=0.13u
xmbmp_p dd xp tail_bmp gnd sg13_lv_nmos w=2.5u l=0.13u
xmbmp_load dc dc vdd vdd sg13_lv_pmos w=2u l=0.13u
xmbmp_mirror dd dc vdd vdd sg13_lv_pmos w=2u l=0.13u

* inverters and edge averaging
xminv1_n dbb db gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xminv1_p dbb db vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; trip point centres the duty cycle at tt
xminv2_n ddb dd gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xminv2_p ddb dd vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xmlatch1_n dbb ddb gnd gnd sg13_lv_nmos w=0.6u l=0.13u ; as strong as the inverters, or the averaging is lost
xmlatch1_p dbb ddb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmlatch2_n ddb dbb gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmlatch2_p ddb dbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* output driver and its twin
xmout_n out dbb gnd gnd sg13_lv_nmos w=2u l=0.13u ; 40 fF clock fan-out
xmout_p out dbb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmdummy_n dummy ddb gnd gnd sg13_lv_nmos w=2u l=0.13u ; loads ddb as out loads dbb
xmdummy_p dummy ddb vdd vdd sg13_lv_pmos w=4u l=0.13u

.ends cml2cmos
