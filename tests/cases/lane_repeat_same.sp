* cml_latch
.subckt cml_latch dp dn qp qn vcc gnd load_r=1000
xrp vcc qp gnd rppd w=1u l={(load_r-70)/257*1u}
+ m=1
xqsp qn dp ds gnd npn13G2 Nx=1 ; sample pair
.ends cml_latch

* cml_div
.subckt cml_latch dp dn qp qn vcc gnd load_r=1000
* a comment the first copy does not have
xrp  vcc qp gnd rppd w=1u l={(load_r-70)/257*1u} m=1
XQSP qn dp ds gnd npn13G2 Nx=1
.ends cml_latch

.subckt cml_div ckp ckn vcc gnd
xl1 ckp ckn a b vcc gnd cml_latch load_r=520
.ends cml_div
