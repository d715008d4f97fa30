* cmos_demux14_load: cmos_demux14's bit-clock and word-clock inputs, for the 1:4 blocks the lane leaves out
.subckt cmos_demux14_load ck clk312 vdd gnd

* bit clock
xmckin_n ckx ck gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckin_p ckx ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xmckd_n ckd ckx gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckd_p ckd ckx vdd vdd sg13_lv_pmos w=2u l=0.13u
xmckb_n ckb vdd ckx gnd sg13_lv_nmos w=1u l=0.13u
xmckb_p ckb gnd ckx vdd sg13_lv_pmos w=2u l=0.13u
cw_ckb ckb gnd 10f
* The 32 transmission and keeper gates that ckb and ckd drive in cmos_demux14 are left out. They
* slow the inverters' outputs, which changes the Miller part of the pin load by well under 1 fF.
cw_ckd ckd gnd 10f

* word clock
xmwin_n wx clk312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmwin_p wx clk312 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmwd_n wd wx gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmwd_p wd wx vdd vdd sg13_lv_pmos w=1u l=0.13u
xmwb_n wb vdd wx gnd sg13_lv_nmos w=0.5u l=0.13u
xmwb_p wb gnd wx vdd sg13_lv_pmos w=1u l=0.13u
cw_wb wb gnd 10f
cw_wd wd gnd 10f
.ends cmos_demux14_load
