* 1:4 demultiplexer on the word clock
.subckt cmos_demux14 d ck clk312 q0 q1 q2 q3 vdd gnd

* bit clock
xmckin_n ckb ck gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckin_p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ; about 4 fF on the ck pin
xmckd_n ckd ckb gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckd_p ckd ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_ckb ckb gnd 10f ; 50 um along the flip-flop row
cw_ckd ckd gnd 10f

* word clock
xmwin_n wb clk312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmwin_p wb clk312 vdd vdd sg13_lv_pmos w=1u l=0.13u ; about 2 fF on the clk312 pin
xmwd_n wd wb gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmwd_p wd wb vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_wb wb gnd 10f ; 50 um along the flip-flop row
cw_wd wd gnd 10f

* shift stage 0, samples d
xms0_tm_n d ckd s0_m gnd sg13_lv_nmos w=0.4u l=0.13u ; near-minimum gates are fast enough at 1.25 GHz
xms0_tm_p d ckb s0_m vdd sg13_lv_pmos w=0.6u l=0.13u
xms0_im_n s0_mb s0_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms0_im_p s0_mb s0_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms0_fm_p1 s0_fp s0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; clocked keeper, minimum width
xms0_fm_p2 s0_m ckd s0_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xms0_fm_n2 s0_m ckb s0_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xms0_fm_n1 s0_fn s0_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xms0_ts_n s0_mb ckb s0_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms0_ts_p s0_mb ckd s0_s vdd sg13_lv_pmos w=0.6u l=0.13u
xms0_is_n s0_q s0_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms0_is_p s0_q s0_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms0_fs_p1 s0_gp s0_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms0_fs_p2 s0_s ckb s0_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xms0_fs_n2 s0_s ckd s0_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xms0_fs_n1 s0_gn s0_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* shift stage 1
xms1_tm_n s0_q ckd s1_m gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_tm_p s0_q ckb s1_m vdd sg13_lv_pmos w=0.6u l=0.13u
xms1_im_n s1_mb s1_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_im_p s1_mb s1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms1_fm_p1 s1_fp s1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1_fm_p2 s1_m ckd s1_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xms1_fm_n2 s1_m ckb s1_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xms1_fm_n1 s1_fn s1_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xms1_ts_n s1_mb ckb s1_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_ts_p s1_mb ckd s1_s vdd sg13_lv_pmos w=0.6u l=0.13u
xms1_is_n s1_q s1_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms1_is_p s1_q s1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms1_fs_p1 s1_gp s1_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms1_fs_p2 s1_s ckb s1_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xms1_fs_n2 s1_s ckd s1_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xms1_fs_n1 s1_gn s1_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* shift stage 2
xms2_tm_n s1_q ckd s2_m gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_tm_p s1_q ckb s2_m vdd sg13_lv_pmos w=0.6u l=0.13u
xms2_im_n s2_mb s2_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_im_p s2_mb s2_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms2_fm_p1 s2_fp s2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2_fm_p2 s2_m ckd s2_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xms2_fm_n2 s2_m ckb s2_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xms2_fm_n1 s2_fn s2_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xms2_ts_n s2_mb ckb s2_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_ts_p s2_mb ckd s2_s vdd sg13_lv_pmos w=0.6u l=0.13u
xms2_is_n s2_q s2_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms2_is_p s2_q s2_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms2_fs_p1 s2_gp s2_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms2_fs_p2 s2_s ckb s2_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xms2_fs_n2 s2_s ckd s2_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xms2_fs_n1 s2_gn s2_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* shift stage 3, holds the oldest bit
xms3_tm_n s2_q ckd s3_m gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_tm_p s2_q ckb s3_m vdd sg13_lv_pmos w=0.6u l=0.13u
xms3_im_n s3_mb s3_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_im_p s3_mb s3_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms3_fm_p1 s3_fp s3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3_fm_p2 s3_m ckd s3_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xms3_fm_n2 s3_m ckb s3_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xms3_fm_n1 s3_fn s3_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xms3_ts_n s3_mb ckb s3_s gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_ts_p s3_mb ckd s3_s vdd sg13_lv_pmos w=0.6u l=0.13u
xms3_is_n s3_q s3_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xms3_is_p s3_q s3_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xms3_fs_p1 s3_gp s3_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xms3_fs_p2 s3_s ckb s3_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xms3_fs_n2 s3_s ckd s3_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xms3_fs_n1 s3_gn s3_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* output register bit 0, oldest
xmr0_tm_n s3_q wd r0_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_tm_p s3_q wb r0_m vdd sg13_lv_pmos w=0.6u l=0.13u
xmr0_im_n r0_mb r0_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_im_p r0_mb r0_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr0_fm_p1 r0_fp r0_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_fm_p2 r0_m wd r0_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_fm_n2 r0_m wb r0_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr0_fm_n1 r0_fn r0_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmr0_ts_n r0_mb wb r0_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_ts_p r0_mb wd r0_s vdd sg13_lv_pmos w=0.6u l=0.13u
xmr0_is_n r0_q r0_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr0_is_p r0_q r0_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr0_fs_p1 r0_gp r0_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_fs_p2 r0_s wb r0_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_fs_n2 r0_s wd r0_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr0_fs_n1 r0_gn r0_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* output register bit 1
xmr1_tm_n s2_q wd r1_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_tm_p s2_q wb r1_m vdd sg13_lv_pmos w=0.6u l=0.13u
xmr1_im_n r1_mb r1_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_im_p r1_mb r1_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr1_fm_p1 r1_fp r1_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_fm_p2 r1_m wd r1_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_fm_n2 r1_m wb r1_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr1_fm_n1 r1_fn r1_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmr1_ts_n r1_mb wb r1_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_ts_p r1_mb wd r1_s vdd sg13_lv_pmos w=0.6u l=0.13u
xmr1_is_n r1_q r1_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr1_is_p r1_q r1_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr1_fs_p1 r1_gp r1_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_fs_p2 r1_s wb r1_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_fs_n2 r1_s wd r1_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr1_fs_n1 r1_gn r1_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* output register bit 2
xmr2_tm_n s1_q wd r2_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_tm_p s1_q wb r2_m vdd sg13_lv_pmos w=0.6u l=0.13u
xmr2_im_n r2_mb r2_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_im_p r2_mb r2_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr2_fm_p1 r2_fp r2_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2_fm_p2 r2_m wd r2_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2_fm_n2 r2_m wb r2_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr2_fm_n1 r2_fn r2_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmr2_ts_n r2_mb wb r2_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_ts_p r2_mb wd r2_s vdd sg13_lv_pmos w=0.6u l=0.13u
xmr2_is_n r2_q r2_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr2_is_p r2_q r2_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr2_fs_p1 r2_gp r2_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2_fs_p2 r2_s wb r2_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2_fs_n2 r2_s wd r2_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr2_fs_n1 r2_gn r2_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* output register bit 3, newest
xmr3_tm_n s0_q wd r3_m gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_tm_p s0_q wb r3_m vdd sg13_lv_pmos w=0.6u l=0.13u
xmr3_im_n r3_mb r3_m gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_im_p r3_mb r3_m vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr3_fm_p1 r3_fp r3_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3_fm_p2 r3_m wd r3_fp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3_fm_n2 r3_m wb r3_fn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr3_fm_n1 r3_fn r3_mb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmr3_ts_n r3_mb wb r3_s gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_ts_p r3_mb wd r3_s vdd sg13_lv_pmos w=0.6u l=0.13u
xmr3_is_n r3_q r3_s gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmr3_is_p r3_q r3_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmr3_fs_p1 r3_gp r3_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3_fs_p2 r3_s wb r3_gp vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3_fs_n2 r3_s wd r3_gn gnd sg13_lv_nmos w=0.3u l=0.13u
xmr3_fs_n1 r3_gn r3_q gnd gnd sg13_lv_nmos w=0.3u l=0.13u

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
