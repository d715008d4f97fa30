* 1:4 demultiplexer on the word clock
.subckt cmos_demux14 d ck clk312 q0 q1 q2 q3 vdd gnd

* bit clock
* ckb passes through an always-on gate, so that it switches together with ckd. With ckd one
* inverter behind ckb, each latch gate let one device turn off alone and its charge kicked the
* storage nodes 0.12 V past the rails at ff_cold. The word clock is built the same way.
xmckin_n ckx ck gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckin_p ckx ck vdd vdd sg13_lv_pmos w=2u l=0.13u ; about 4 fF on the ck pin
xmckd_n ckd ckx gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckd_p ckd ckx vdd vdd sg13_lv_pmos w=2u l=0.13u
xmckb_n ckb vdd ckx gnd sg13_lv_nmos w=1u l=0.13u
xmckb_p ckb gnd ckx vdd sg13_lv_pmos w=2u l=0.13u
cw_ckb ckb gnd 10f ; 50 um along the flip-flop row
cw_ckd ckd gnd 10f

* word clock
xmwin_n wx clk312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmwin_p wx clk312 vdd vdd sg13_lv_pmos w=1u l=0.13u ; about 2 fF on the clk312 pin
xmwd_n wd wx gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmwd_p wd wx vdd vdd sg13_lv_pmos w=1u l=0.13u
xmwb_n wb vdd wx gnd sg13_lv_nmos w=0.5u l=0.13u
xmwb_p wb gnd wx vdd sg13_lv_pmos w=1u l=0.13u
cw_wb wb gnd 10f ; 50 um along the flip-flop row
cw_wd wd gnd 10f

* shift stage 0, samples d
xms0_tm_n d ckd s0_m gnd sg13_lv_nmos w=0.4u l=0.13u ; near-minimum gates are fast enough at 1.25 GHz
xms0_tm_p d ckb s0_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcs0_m s0_m gnd cap_cmim w=1.4u l=1.4u ; 3 fF holds the clock-edge kick within 50 mV of the rails
xms0_im_n s0_mb s0_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms0_im_p s0_mb s0_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms0_fm_p s0_k s0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback inverter, and a gate of the least width to limit its charge kick
xms0_fm_n s0_k s0_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs0_k s0_k gnd cap_cmim w=1.8u l=1.8u ; 5 fF against the Miller bump of the bare inverter
xms0_fm_tp s0_m ckd s0_k vdd sg13_lv_pmos w=0.15u l=0.13u
xms0_fm_tn s0_m ckb s0_k gnd sg13_lv_nmos w=0.15u l=0.13u
xms0_ts_n s0_mb ckb s0_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms0_ts_p s0_mb ckd s0_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcs0_s s0_s gnd cap_cmim w=1.4u l=1.4u
xms0_is_n s0_q s0_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms0_is_p s0_q s0_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms0_fs_p s0_g s0_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms0_fs_n s0_g s0_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs0_g s0_g gnd cap_cmim w=1.8u l=1.8u
xms0_fs_tp s0_s ckb s0_g vdd sg13_lv_pmos w=0.15u l=0.13u
xms0_fs_tn s0_s ckd s0_g gnd sg13_lv_nmos w=0.15u l=0.13u

* shift stage 1
xms1_tm_n s0_q ckd s1_m gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_tm_p s0_q ckb s1_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcs1_m s1_m gnd cap_cmim w=1.4u l=1.4u
xms1_im_n s1_mb s1_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_im_p s1_mb s1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms1_fm_p s1_k s1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1_fm_n s1_k s1_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs1_k s1_k gnd cap_cmim w=1.8u l=1.8u
xms1_fm_tp s1_m ckd s1_k vdd sg13_lv_pmos w=0.15u l=0.13u
xms1_fm_tn s1_m ckb s1_k gnd sg13_lv_nmos w=0.15u l=0.13u
xms1_ts_n s1_mb ckb s1_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_ts_p s1_mb ckd s1_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcs1_s s1_s gnd cap_cmim w=1.4u l=1.4u
xms1_is_n s1_q s1_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_is_p s1_q s1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms1_fs_p s1_g s1_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1_fs_n s1_g s1_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs1_g s1_g gnd cap_cmim w=1.8u l=1.8u
xms1_fs_tp s1_s ckb s1_g vdd sg13_lv_pmos w=0.15u l=0.13u
xms1_fs_tn s1_s ckd s1_g gnd sg13_lv_nmos w=0.15u l=0.13u

* shift stage 2
xms2_tm_n s1_q ckd s2_m gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_tm_p s1_q ckb s2_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcs2_m s2_m gnd cap_cmim w=1.4u l=1.4u
xms2_im_n s2_mb s2_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_im_p s2_mb s2_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms2_fm_p s2_k s2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2_fm_n s2_k s2_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs2_k s2_k gnd cap_cmim w=1.8u l=1.8u
xms2_fm_tp s2_m ckd s2_k vdd sg13_lv_pmos w=0.15u l=0.13u
xms2_fm_tn s2_m ckb s2_k gnd sg13_lv_nmos w=0.15u l=0.13u
xms2_ts_n s2_mb ckb s2_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_ts_p s2_mb ckd s2_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcs2_s s2_s gnd cap_cmim w=1.4u l=1.4u
xms2_is_n s2_q s2_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_is_p s2_q s2_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms2_fs_p s2_g s2_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2_fs_n s2_g s2_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs2_g s2_g gnd cap_cmim w=1.8u l=1.8u
xms2_fs_tp s2_s ckb s2_g vdd sg13_lv_pmos w=0.15u l=0.13u
xms2_fs_tn s2_s ckd s2_g gnd sg13_lv_nmos w=0.15u l=0.13u

* shift stage 3, holds the oldest bit
xms3_tm_n s2_q ckd s3_m gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_tm_p s2_q ckb s3_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcs3_m s3_m gnd cap_cmim w=1.4u l=1.4u
xms3_im_n s3_mb s3_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_im_p s3_mb s3_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms3_fm_p s3_k s3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3_fm_n s3_k s3_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs3_k s3_k gnd cap_cmim w=1.8u l=1.8u
xms3_fm_tp s3_m ckd s3_k vdd sg13_lv_pmos w=0.15u l=0.13u
xms3_fm_tn s3_m ckb s3_k gnd sg13_lv_nmos w=0.15u l=0.13u
xms3_ts_n s3_mb ckb s3_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_ts_p s3_mb ckd s3_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcs3_s s3_s gnd cap_cmim w=1.4u l=1.4u
xms3_is_n s3_q s3_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_is_p s3_q s3_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms3_fs_p s3_g s3_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3_fs_n s3_g s3_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcs3_g s3_g gnd cap_cmim w=1.8u l=1.8u
xms3_fs_tp s3_s ckb s3_g vdd sg13_lv_pmos w=0.15u l=0.13u
xms3_fs_tn s3_s ckd s3_g gnd sg13_lv_nmos w=0.15u l=0.13u

* output register bit 0, oldest
xmr0_tm_n s3_q wd r0_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_tm_p s3_q wb r0_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcr0_m r0_m gnd cap_cmim w=1.4u l=1.4u
xmr0_im_n r0_mb r0_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_im_p r0_mb r0_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr0_fm_p r0_k r0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_fm_n r0_k r0_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr0_k r0_k gnd cap_cmim w=1.8u l=1.8u
xmr0_fm_tp r0_m wd r0_k vdd sg13_lv_pmos w=0.15u l=0.13u
xmr0_fm_tn r0_m wb r0_k gnd sg13_lv_nmos w=0.15u l=0.13u
xmr0_ts_n r0_mb wb r0_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_ts_p r0_mb wd r0_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcr0_s r0_s gnd cap_cmim w=1.4u l=1.4u
xmr0_is_n r0_q r0_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_is_p r0_q r0_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr0_fs_p r0_g r0_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_fs_n r0_g r0_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr0_g r0_g gnd cap_cmim w=1.8u l=1.8u
xmr0_fs_tp r0_s wb r0_g vdd sg13_lv_pmos w=0.15u l=0.13u
xmr0_fs_tn r0_s wd r0_g gnd sg13_lv_nmos w=0.15u l=0.13u

* output register bit 1
xmr1_tm_n s2_q wd r1_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_tm_p s2_q wb r1_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcr1_m r1_m gnd cap_cmim w=1.4u l=1.4u
xmr1_im_n r1_mb r1_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_im_p r1_mb r1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr1_fm_p r1_k r1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_fm_n r1_k r1_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr1_k r1_k gnd cap_cmim w=1.8u l=1.8u
xmr1_fm_tp r1_m wd r1_k vdd sg13_lv_pmos w=0.15u l=0.13u
xmr1_fm_tn r1_m wb r1_k gnd sg13_lv_nmos w=0.15u l=0.13u
xmr1_ts_n r1_mb wb r1_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_ts_p r1_mb wd r1_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcr1_s r1_s gnd cap_cmim w=1.4u l=1.4u
xmr1_is_n r1_q r1_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_is_p r1_q r1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr1_fs_p r1_g r1_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_fs_n r1_g r1_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr1_g r1_g gnd cap_cmim w=1.8u l=1.8u
xmr1_fs_tp r1_s wb r1_g vdd sg13_lv_pmos w=0.15u l=0.13u
xmr1_fs_tn r1_s wd r1_g gnd sg13_lv_nmos w=0.15u l=0.13u

* output register bit 2
xmr2_tm_n s1_q wd r2_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_tm_p s1_q wb r2_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcr2_m r2_m gnd cap_cmim w=1.4u l=1.4u
xmr2_im_n r2_mb r2_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_im_p r2_mb r2_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr2_fm_p r2_k r2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2_fm_n r2_k r2_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr2_k r2_k gnd cap_cmim w=1.8u l=1.8u
xmr2_fm_tp r2_m wd r2_k vdd sg13_lv_pmos w=0.15u l=0.13u
xmr2_fm_tn r2_m wb r2_k gnd sg13_lv_nmos w=0.15u l=0.13u
xmr2_ts_n r2_mb wb r2_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_ts_p r2_mb wd r2_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcr2_s r2_s gnd cap_cmim w=1.4u l=1.4u
xmr2_is_n r2_q r2_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_is_p r2_q r2_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr2_fs_p r2_g r2_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2_fs_n r2_g r2_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr2_g r2_g gnd cap_cmim w=1.8u l=1.8u
xmr2_fs_tp r2_s wb r2_g vdd sg13_lv_pmos w=0.15u l=0.13u
xmr2_fs_tn r2_s wd r2_g gnd sg13_lv_nmos w=0.15u l=0.13u

* output register bit 3, newest
xmr3_tm_n s0_q wd r3_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_tm_p s0_q wb r3_m vdd sg13_lv_pmos w=0.6u l=0.13u
xcr3_m r3_m gnd cap_cmim w=1.4u l=1.4u
xmr3_im_n r3_mb r3_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_im_p r3_mb r3_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr3_fm_p r3_k r3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3_fm_n r3_k r3_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr3_k r3_k gnd cap_cmim w=1.8u l=1.8u
xmr3_fm_tp r3_m wd r3_k vdd sg13_lv_pmos w=0.15u l=0.13u
xmr3_fm_tn r3_m wb r3_k gnd sg13_lv_nmos w=0.15u l=0.13u
xmr3_ts_n r3_mb wb r3_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_ts_p r3_mb wd r3_s vdd sg13_lv_pmos w=0.6u l=0.13u
xcr3_s r3_s gnd cap_cmim w=1.4u l=1.4u
xmr3_is_n r3_q r3_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_is_p r3_q r3_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr3_fs_p r3_g r3_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3_fs_n r3_g r3_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcr3_g r3_g gnd cap_cmim w=1.8u l=1.8u
xmr3_fs_tp r3_s wb r3_g vdd sg13_lv_pmos w=0.15u l=0.13u
xmr3_fs_tn r3_s wd r3_g gnd sg13_lv_nmos w=0.15u l=0.13u

* output drivers
xmq0_n q0 r0_s gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmq0_p q0 r0_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; 20 fF of wire to the logic
xmq1_n q1 r1_s gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmq1_p q1 r1_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmq2_n q2 r2_s gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmq2_p q2 r2_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmq3_n q3 r3_s gnd gnd sg13_lv_nmos w=0.6u l=0.13u
xmq3_p q3 r3_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends cmos_demux14
