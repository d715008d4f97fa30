* schematic of the cut-down netlist in fingers_extracted.spice
.subckt cut a b g s vcc gnd
xmtail a g gnd gnd sg13_lv_nmos w=12u l=1u ng=3 ; three fingers
xmshort b g gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmlong b g gnd gnd sg13_lv_nmos w=2u l=1u ng=1
xqfollow vcc a s gnd npn13G2 Nx=1
xqfollow2 vcc a s gnd npn13G2 Nx=1
xrdown a s gnd rppd w=0.5u l=2u ; drawn with its ends the other way round
.ends cut
