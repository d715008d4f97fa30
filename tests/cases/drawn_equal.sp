* the drawn cell extracted: devices renumbered, flat, with wiring capacitance
.subckt ctle inp inn outp outn vcc gnd
xq1 outn inp ep gnd npn13G2 nx=2
xq2 outp inn en gnd npn13G2 nx=2
.ends ctle
.subckt dfe_half inp inn outp outn tail vcc gnd
x0 outn inp tail gnd npn13G2 Nx=1
x1 outn inp tail gnd npn13G2 Nx=1
x2 outp inn tail gnd npn13G2 Nx=1
x3 outp inn tail gnd npn13G2 Nx=1
x4 vcc outp top gnd npn13G2 Nx=1
x5 vcc outp gnd rppd w=2u l=2u
c0 outp gnd 1.2f
c1 inp outn 0.3f
.ends dfe_half
