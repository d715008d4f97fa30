* two-transistor deck for the skew bench's node sets
.subckt pair inp inn outp outn tail vcc
xrp vcc outp vcc rppd w=1u l=2u
xrn vcc mid vcc rppd w=1u l=1u
xrm mid outn vcc rppd w=1u l=1u
xqp outp inp tail 0 npn13G2 Nx=1
xqn outn inn tail 0 npn13G2 Nx=1
.ends pair
vvcc vcc 0 2.5
vinp inp 0 1.6
vinn inn 0 1.6
itail tail 0 1m
xpair inp inn outp outn tail vcc pair
cw_outp outp 0 10f
.end
