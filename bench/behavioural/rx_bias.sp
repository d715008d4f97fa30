* rx_bias behavioural stand-in, bench only
.subckt rx_bias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_clkbuf ib_clkswap ib_diva ib_divb ib_dmxa ib_dmxb ib_dmxe ib_cvt0 ib_cvt1 ib_cvt2 ib_cvt3 ib_cvt4 ib_cvt5 ib_cvt6 ib_cvt7 ib_cvt8 ib_cvt9 ib_cvt10 vdd gnd
riref iref gnd 6k
iload vdd gnd 2.5m

bib_ctle vdd ib_ctle i=v(iref)/6k
bib_dfea vdd ib_dfea i=v(iref)/6k
bib_dfeb vdd ib_dfeb i=v(iref)/6k
bib_erra vdd ib_erra i=v(iref)/6k
bib_errb vdd ib_errb i=v(iref)/6k
bib_clkbuf vdd ib_clkbuf i=v(iref)/6k
bib_clkswap vdd ib_clkswap i=v(iref)/6k
bib_diva vdd ib_diva i=v(iref)/6k
bib_divb vdd ib_divb i=v(iref)/6k
bib_dmxa vdd ib_dmxa i=v(iref)/6k
bib_dmxb vdd ib_dmxb i=v(iref)/6k
bib_dmxe vdd ib_dmxe i=v(iref)/6k
bib_cvt0 vdd ib_cvt0 i=v(iref)/6k
bib_cvt1 vdd ib_cvt1 i=v(iref)/6k
bib_cvt2 vdd ib_cvt2 i=v(iref)/6k
bib_cvt3 vdd ib_cvt3 i=v(iref)/6k
bib_cvt4 vdd ib_cvt4 i=v(iref)/6k
bib_cvt5 vdd ib_cvt5 i=v(iref)/6k
bib_cvt6 vdd ib_cvt6 i=v(iref)/6k
bib_cvt7 vdd ib_cvt7 i=v(iref)/6k
bib_cvt8 vdd ib_cvt8 i=v(iref)/6k
bib_cvt9 vdd ib_cvt9 i=v(iref)/6k
bib_cvt10 vdd ib_cvt10 i=v(iref)/6k
.ends rx_bias
