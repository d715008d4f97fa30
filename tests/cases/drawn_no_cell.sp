* cells without the drawn one
.subckt ctle inp inn outp outn vcc gnd
xq1 outn inp ep gnd npn13G2 nx=2
xq2 outp inn en gnd npn13G2 nx=2
.ends ctle
