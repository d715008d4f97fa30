* the drawn cell with a multiplier that is not a number
.subckt dfe_half inp inn outp outn tail vcc gnd
x0 outn inp tail gnd npn13G2 Nx=two
x1 outn inp tail gnd npn13G2 Nx=1
x2 outp inn tail gnd npn13G2 Nx=1
x3 outp inn tail gnd npn13G2 Nx=1
x4 vcc outp top gnd npn13G2 Nx=1
.ends dfe_half
