* ctle: degenerated HBT pair with a 3-bit switched emitter capacitor
.subckt ctle inp inn outp outn ctle2 ctle1 ctle0 ib vcc vdd gnd

* input pair
xq1 outn inp ep gnd npn13G2 Nx=2 ; 2.2 mA a side, small base capacitance
xq2 outp inn en gnd npn13G2 Nx=2

* loads
* The common resistor drops 0.18 V on both sides. A static input turns one side nearly off, and its
* collector would otherwise rise to vcc and take the Vce of that transistor above 1.6 V.
xrcommon vcc load_top gnd rppd w=10u l=1.28u ; 40 ohm carries both sides, 4.4 mA
xrlp load_top outp gnd rppd w=4u l=1.28u ; 100 ohm, DC gain about 0.47, output common mode near vcc - 0.40 V
xrln load_top outn gnd rppd w=4u l=1.28u

* degeneration
xrdeg ep en gnd rppd w=2u l=2.65u ; 380 ohm keeps 800 mVppd linear on 2.2 mA
cw_ep ep gnd 10f
cw_en en gnd 10f

* switched peaking capacitors
* Each emitter has its own capacitor to a switch on gnd, because a switch between the
* emitters (near 0.93 V) would get too little gate drive from vdd. Differentially each
* pair acts as half of one capacitor between the emitters.
xc2p ep s2p cap_cmim w=16.2u l=16.2u ; 400 fF
xc2n en s2n cap_cmim w=16.2u l=16.2u
xs2p s2p ctle2 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8 ; 16 ohm, a fifth of the capacitor's reactance at 5 GHz
xs2n s2n ctle2 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xc1p ep s1p cap_cmim w=11.4u l=11.4u ; 200 fF
xc1n en s1n cap_cmim w=11.4u l=11.4u
xs1p s1p ctle1 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4 ; scaled with its capacitor
xs1n s1n ctle1 gnd gnd sg13_lv_nmos w=20u l=0.13u ng=4
xc0p ep s0p cap_cmim w=8u l=8u ; 100 fF
xc0n en s0n cap_cmim w=8u l=8u
xs0p s0p ctle0 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 ; scaled with its capacitor
xs0n s0n ctle0 gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2

* tail mirror
* The tails are cascoded, because their drains on the emitters move with the data and the plain
* mirror's current followed them. The resistor lifts the cascode gates above the mirror gate, so
* the mirror drains sit near 0.27 V in the reference and in both tails alike.
xrcascode ib mirror_gate gnd rppd w=0.5u l=3.6u ; 2 kohm, 0.2 V at 100 uA
xmbc mirror_gate ib mirror_drain gnd sg13_lv_nmos w=3u l=0.5u ; same density as the tail cascodes
xmb mirror_drain mirror_gate gnd gnd sg13_lv_nmos w=6u l=0.5u ; 100 uA
xmcp ep ib tail_p gnd sg13_lv_nmos w=66u l=0.5u ng=6 ; narrow, because its drain capacitance on the emitter sets the peaking at code 0
xmcn en ib tail_n gnd sg13_lv_nmos w=66u l=0.5u ng=6
xmtp tail_p mirror_gate gnd gnd sg13_lv_nmos w=117u l=0.5u ng=12 ; 2.2 mA
xmtn tail_n mirror_gate gnd gnd sg13_lv_nmos w=117u l=0.5u ng=12
.ends ctle
