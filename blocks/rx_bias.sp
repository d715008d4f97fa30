* rx_bias: the 100 uA reference mirrored into every block's ib pin
.subckt rx_bias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_clkbuf ib_clkswap ib_diva ib_divb
+ ib_dmxa ib_dmxb ib_dmxe ib_cvt0 ib_cvt1 ib_cvt2 ib_cvt3 ib_cvt4 ib_cvt5 ib_cvt6 ib_cvt7 ib_cvt8
+ ib_cvt9 ib_cvt10 vdd gnd

* reference
xmnref iref iref gnd gnd sg13_lv_nmos w=10u l=2u ng=2 ; 100 uA near 0.56 V, long for matching
xmnmir pref iref gnd gnd sg13_lv_nmos w=10u l=2u ng=2
xmpref pref pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ; 0.15 V overdrive leaves the outputs 0.35 V of headroom

* outputs
xmpctle ib_ctle pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdfea ib_dfea pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdfeb ib_dfeb pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmperra ib_erra pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmperrb ib_errb pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpclkbuf ib_clkbuf pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpclkswap ib_clkswap pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdiva ib_diva pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdivb ib_divb pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdmxa ib_dmxa pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdmxb ib_dmxb pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpdmxe ib_dmxe pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt0 ib_cvt0 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt1 ib_cvt1 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt2 ib_cvt2 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt3 ib_cvt3 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt4 ib_cvt4 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt5 ib_cvt5 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt6 ib_cvt6 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt7 ib_cvt7 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt8 ib_cvt8 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt9 ib_cvt9 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8
xmpcvt10 ib_cvt10 pref vdd vdd sg13_lv_pmos w=48u l=2u ng=8

* gate line
* We decouple the gate line to vdd so that the 23 outputs follow supply steps together.
cw_pref pref gnd 40f
xcpref vdd pref cap_cmim w=20u l=20u ; 0.6 pF
.ends rx_bias
