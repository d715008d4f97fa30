* CML divide by 2 and 4 with synchronous reset release
.subckt cml_div ckp ckn rst_n c2ip c2in c2qp c2qn c4ip c4in c4qp c4qn ib vcc vdd gnd

* bias
xmd ib ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; 100 uA reference, 2u per 100 uA below

* cka followers
* The clock pins hang 0.1 V below the follower emitters to give back the headroom that the
* latches' shifted data bases take from their clock pairs.
xqfp vcc ckp kep gnd npn13G2 Nx=1
xqfn vcc ckn ken gnd npn13G2 Nx=1
xrtp kep ksp gnd rppd w=1u l=0.7u ; 250 ohm, 0.1 V at 0.4 mA and about 20 ps with the clock pins
xrtn ken ksn gnd rppd w=1u l=0.7u
xrfp ksp gnd gnd rppd w=1u l=13u ; 0.4 mA at 1.5 V drives six clock pairs at 5 GHz
xrfn ksn gnd gnd rppd w=1u l=13u
ccw_ksp ksp gnd 16f ; 80 um to the six clock pairs
ccw_ksn ksn gnd 16f

* divide by 2
* 0.58 mA on 380 ohm for 220 mV into three demultiplexers and the second divider, which only
* take it on clock pairs. The tails run about 15% above the mirror ratio because their drains
* sit higher than the diode. At 300 mV the hold pairs fell to 0.37 V collector to emitter at
* ss_hot.
xl2m c2in c2ip ksn ksp c2qn c2qp ib vcc gnd cml_latch hbt_nx=1 tail_w=10u load_r=380
* Each load is split at 200 ohm from vcc. The reset path pulls only the tap, so its cascode
* keeps VBE less 0.12 V across it while reset is held.
xr2sp1 vcc t2p gnd rppd w=1u l=0.5u
xr2sp2 t2p c2ip gnd rppd w=1u l=0.43u ; 180 ohm
xr2sn1 vcc t2n gnd rppd w=1u l=0.5u ; tap unused, keeps the loads alike
xr2sn2 t2n c2in gnd rppd w=1u l=0.43u

* base shift of the divide-by-2 slave, 0.15 V as in cml_latch
xr2bsp c2qp b2sp gnd rppd w=0.5u l=12u
xr2bsn c2qn b2sn gnd rppd w=0.5u l=12u
xr2bgsp b2sp gnd gnd rhigh w=0.5u l=28u
xr2bgsn b2sn gnd gnd rhigh w=0.5u l=28u
xc2bsp c2qp b2sp cap_cmim w=3u l=3u
xc2bsn c2qn b2sn cap_cmim w=3u l=3u
xr2bhp c2ip b2hp gnd rppd w=0.5u l=12u
xr2bhn c2in b2hn gnd rppd w=0.5u l=12u
xr2bghp b2hp gnd gnd rhigh w=0.5u l=28u
xr2bghn b2hn gnd gnd rhigh w=0.5u l=28u
xc2bhp c2ip b2hp cap_cmim w=3u l=3u
xc2bhn c2in b2hn cap_cmim w=3u l=3u

xq2ssp c2in b2sn s2ds gnd npn13G2 Nx=1
xq2ssn c2ip b2sp s2ds gnd npn13G2 Nx=1
xq2shp c2in b2hp s2dh gnd npn13G2 Nx=1
xq2shn c2ip b2hn s2dh gnd npn13G2 Nx=1
xq2scp s2ds ksp s2t gnd npn13G2 Nx=1
xq2scn s2dh ksn s2t gnd npn13G2 Nx=1
xq2sr r2c rc s2t gnd npn13G2 Nx=1
xq2src t2p vcc r2c gnd npn13G2 Nx=1 ; on c2ip, xq2sr would see two VBE when off
xm2st s2t ib gnd gnd sg13_lv_nmos w=10u l=0.5u

* c2q followers
* The second divider runs from c2q rather than c2i. Its edges then stay more than 100 ps away
* from the changes of the first demultiplexer stage in both demultiplexers, which change on
* the rising edge of their own 2.5 GHz clock.
* With 400 ohm taps the xl4m clock pairs fell to 0.494 V at 105 C with bcs passives and 2.375 V.
xqgp vcc c2qp gep gnd npn13G2 Nx=1
xqgn vcc c2qn gen gnd npn13G2 Nx=1
xrtgp gep gsp gnd rppd w=1u l=1.9u ; 560 ohm, 0.14 V at 0.25 mA for the xl4m clock pairs
xrtgn gen gsn gnd rppd w=1u l=1.9u
xrgp gsp gnd gnd rppd w=1u l=21.4u ; 0.25 mA, two clock pairs at 2.5 GHz
xrgn gsn gnd gnd rppd w=1u l=21.4u

* divide by 4
* 0.35 mA on 850 ohm for 300 mV into three clock pins and a converter. The converters need
* the full swing, so the bases hang 0.2 V lower instead.
xl4m c4in c4ip gsn gsp c4qn c4qp ib vcc gnd cml_latch hbt_nx=1 tail_w=6u load_r=850 input_shift_l=16u hold_shift_l=18u
xr4sp1 vcc t4p gnd rppd w=1u l=1.085u ; 350 ohm to the reset tap
xr4sp2 t4p c4ip gnd rppd w=1u l=1.67u
xr4sn1 vcc t4n gnd rppd w=1u l=1.085u
xr4sn2 t4n c4in gnd rppd w=1u l=1.67u

* base shift of the divide-by-4 slave, 0.2 V as in xl4m
xr4bsp c4qp b4sp gnd rppd w=0.5u l=16u
xr4bsn c4qn b4sn gnd rppd w=0.5u l=16u
xr4bgsp b4sp gnd gnd rhigh w=0.5u l=28u
xr4bgsn b4sn gnd gnd rhigh w=0.5u l=28u
xc4bsp c4qp b4sp cap_cmim w=3u l=3u
xc4bsn c4qn b4sn cap_cmim w=3u l=3u
xr4bhp c4ip b4hp gnd rppd w=0.5u l=18u
xr4bhn c4in b4hn gnd rppd w=0.5u l=18u
xr4bghp b4hp gnd gnd rhigh w=0.5u l=28u
xr4bghn b4hn gnd gnd rhigh w=0.5u l=28u
xc4bhp c4ip b4hp cap_cmim w=3u l=3u
xc4bhn c4in b4hn cap_cmim w=3u l=3u

xq4ssp c4in b4sn s4ds gnd npn13G2 Nx=1
xq4ssn c4ip b4sp s4ds gnd npn13G2 Nx=1
xq4shp c4in b4hp s4dh gnd npn13G2 Nx=1
xq4shn c4ip b4hn s4dh gnd npn13G2 Nx=1
xq4scp s4ds gsp s4t gnd npn13G2 Nx=1
xq4scn s4dh gsn s4t gnd npn13G2 Nx=1
xq4sr r4c rc s4t gnd npn13G2 Nx=1
xq4src t4p vcc r4c gnd npn13G2 Nx=1
xm4st s4t ib gnd gnd sg13_lv_nmos w=6u l=0.5u

* reset level shift
* A switch drain must stay below 1.32 V hot while an off cascode stays within 1.6 V of vcc
* cold, which leaves about 0.3 V for the cascode emitters over all corners. The cascode bases
* therefore sit one diode above a tap at two thirds of vcc less a VBE. The diode cancels the
* cascode VBE, so the emitters follow the tap, which moves with temperature by only a third of
* a VBE. Both cascodes keep a 10 uA bleed, because a floating emitter was pulled down to 0.7 V
* by the off switch and kicked by the reset edges.
xmip rstb rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u ; rstb switches rcn, so its edge sets the reset latency
xmin rstb rst_n gnd gnd sg13_lv_nmos w=2u l=0.13u
xcrstb rstb gnd cap_cmim w=3.7u l=3.7u ; 20 fF damps the Miller bump of a fast rst_n edge
xrbt vcc vb gnd rppd w=0.5u l=21.7u ; 11.3 kohm, 50 uA through the diode
xqb vb vb vbe gnd npn13G2 Nx=1
xrbb vbe gnd gnd rppd w=0.5u l=43.9u ; 22.7 kohm
xcb vb gnd cap_cmim w=8u l=8u ; 0.1 pF holds vb against the switch edges
xrcp vcc rcp gnd rppd w=1u l=7.5u ; 2 kohm, 200 mV at 0.1 mA for the retiming latches
xrcn vcc rcn gnd rppd w=1u l=7.5u
xqcp rcp vb cep gnd npn13G2 Nx=1
xqcn rcn vb cen gnd npn13G2 Nx=1
xccep cep gnd cap_cmim w=5.8u l=5.8u ; 50 fF against the switch gate kick
xccen cen gnd cap_cmim w=5.8u l=5.8u
xmsp cep rst_n cs gnd sg13_lv_nmos w=2u l=0.13u
xmsn cen rstb cs gnd sg13_lv_nmos w=2u l=0.13u
xmcs cs ib gnd gnd sg13_lv_nmos w=2u l=0.5u ; 0.1 mA
xmbp cep ib gnd gnd sg13_lv_nmos w=0.2u l=0.5u ; 10 uA bleed
xmbn cen ib gnd gnd sg13_lv_nmos w=0.2u l=0.5u

* reset retiming on the falling edge of cka
* 0.23 mA on 870 ohm for 200 mV, each stage only has to settle within one cka period. At 300 mV
* their sample pairs fell to 0.46 V at ss_hot.
* rst_n comes at any phase, so the first latch must resolve an input that changes at its clock
* edge. Its base shifts therefore carry 150 fF, which passes a step at the dividers' DC ratio.
* With 14 fF a hold pair still saw the old state for some 150 ps, a late input left the first
* latch near zero for a whole cycle, and the reset reached the slaves one cycle late at ss_hot.
xlr1m rcp rcn ksp ksn r1mp r1mn ib vcc gnd cml_latch hbt_nx=1 tail_w=4u load_r=870 shift_cap_w=10u
xlr1s r1mp r1mn ksn ksp r1p r1n ib vcc gnd cml_latch hbt_nx=1 tail_w=4u load_r=870 shift_cap_w=10u
xlr2m r1p r1n ksp ksn r2mp r2mn ib vcc gnd cml_latch hbt_nx=1 tail_w=4u load_r=870 shift_cap_w=10u
xlr2s r2mp r2mn ksn ksp rsp rsn ib vcc gnd cml_latch hbt_nx=1 tail_w=4u load_r=870 shift_cap_w=10u

* reset level for the slaves
* rc must sit 150 mV above the tapped clock high (1.56 V) while reset is asserted and 150 mV
* below the clock common mode (1.41 V) once released, which a CML swing cannot give, so a
* driver on shifted levels pulls a resistive divider from 1.72 V down to 1.25 V.
* The driver bases sit on taps 0.3 V down the follower pull-downs. From the follower outputs
* the pulling device saturated at ss_hot (Vce 0.28 V, Vbc +0.5 V), and the transient stopped.
xqdp vcc rsp dsp gnd npn13G2 Nx=1
xqdn vcc rsn dsn gnd npn13G2 Nx=1
xrdp dsp tsp gnd rppd w=0.5u l=5.6u ; 3 kohm, 0.3 V at 0.1 mA
xrdn dsn tsn gnd rppd w=0.5u l=5.6u
xrdpg tsp gnd gnd rppd w=0.5u l=23.3u ; 12.3 kohm, 0.1 mA in all
xrdng tsn gnd gnd rppd w=0.5u l=23.3u
xqd1 rc tsn de gnd npn13G2 Nx=1
xqd2 dd tsp de gnd npn13G2 Nx=1
xqdd vcc vcc dd gnd npn13G2 Nx=1 ; diode keeps xqd2 below 1.4 V when it is off
xmde de ib gnd gnd sg13_lv_nmos w=6.4u l=0.5u ; 0.32 mA moves rc by 0.47 V
xrct vcc rc gnd rppd w=1u l=8u ; 2.13 kohm
xrcg rc gnd gnd rppd w=1u l=17.9u ; 4.67 kohm, 1.72 V unloaded
ccw_rc rc gnd 12f ; 60 um to both slaves

.ends cml_div
