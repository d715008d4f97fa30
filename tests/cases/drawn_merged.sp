* the drawn cell extracted with one parallel pair merged into one device
.subckt dfe_half inp inn outp outn tail vcc gnd
x0 outn inp tail gnd npn13G2 Nx=2
x2 outp inn tail gnd npn13G2 Nx=1
x3 outp inn tail gnd npn13G2 Nx=1
x4 vcc outp top gnd npn13G2 Nx=1
.ends dfe_half
