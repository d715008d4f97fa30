* dfe_half, extracted by Magic (cut down by hand for the finger merge test)
.subckt cut a b g s vcc gnd
X0 a g gnd gnd sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 gnd g a gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 a g gnd gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 b g gnd gnd sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 b g gnd gnd sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X5 vcc a s gnd npn13g2 nx=1
X6 vcc a s gnd npn13g2 nx=1
X7 s a gnd rppd l=2u w=0.5u b=0
C0 a gnd 1.5f
C1 a b 0.2f
.ends cut
