* drawn cell with two pairs of two instances a side and a nested follower
.subckt follower in out vcc gnd
xq vcc in out gnd npn13G2 Nx=1
.ends follower
.subckt dfe_half inp inn outp outn tail vcc gnd
xqp outn inp tail gnd npn13G2 Nx=1
xqp2 outn inp tail gnd npn13G2 Nx=1
xqn outp inn tail gnd npn13G2 Nx=1
xqn2 outp inn tail gnd npn13G2 Nx=1
xfollow outp top vcc gnd follower
xrp vcc outp gnd rppd w=2u l=2u
.ends dfe_half
