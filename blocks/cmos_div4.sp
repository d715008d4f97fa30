* Divide-by-four word clock
.subckt cmos_div4 ck rst_n clk312 vdd gnd

* clock and reset buffers
xmckin_n ckb ck gnd gnd sg13_lv_nmos w=0.8u l=0.13u
xmckin_p ckb ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; keeps the ck pin near 3 fF
xmckd_n ckd ckb gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckd_p ckd ckb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmrst_n rst rst_n gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmrst_p rst rst_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* stage a, takes not b
xma_tm_n bs ckd am gnd sg13_lv_nmos w=0.4u l=0.13u ; near-minimum gates are fast enough at 1.25 GHz
xma_tm_p bs ckb am vdd sg13_lv_pmos w=0.6u l=0.13u
xma_nand_pa amb am vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xma_nand_pr amb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xma_nand_na amb am a_n1 gnd sg13_lv_nmos w=0.8u l=0.13u ; doubled for the stack
xma_nand_nr a_n1 rst_n gnd gnd sg13_lv_nmos w=0.8u l=0.13u
xma_fm_p1 a_fp1 amb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; clocked keeper, minimum width
xma_fm_p2 am ckd a_fp1 vdd sg13_lv_pmos w=0.3u l=0.13u
xma_fm_n2 am ckb a_fn1 gnd sg13_lv_nmos w=0.3u l=0.13u
xma_fm_n1 a_fn1 amb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xma_ts_n amb ckb as gnd sg13_lv_nmos w=0.4u l=0.13u
xma_ts_p amb ckd as vdd sg13_lv_pmos w=0.6u l=0.13u
xma_nor_pr a_p1 rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xma_nor_ps asb as a_p1 vdd sg13_lv_pmos w=1.2u l=0.13u
xma_nor_ns asb as gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xma_nor_nr asb rst gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xma_fs_p1 a_gp1 asb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xma_fs_p2 as ckb a_gp1 vdd sg13_lv_pmos w=0.3u l=0.13u
xma_fs_n2 as ckd a_gn1 gnd sg13_lv_nmos w=0.3u l=0.13u
xma_fs_n1 a_gn1 asb gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* stage b, takes a
xmb_tm_n asb ckd bm gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_tm_p asb ckb bm vdd sg13_lv_pmos w=0.6u l=0.13u
xmb_nand_pa bmb bm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb_nand_pr bmb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb_nand_na bmb bm b_n1 gnd sg13_lv_nmos w=0.8u l=0.13u
xmb_nand_nr b_n1 rst_n gnd gnd sg13_lv_nmos w=0.8u l=0.13u
xmb_fm_p1 b_fp1 bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmb_fm_p2 bm ckd b_fp1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmb_fm_n2 bm ckb b_fn1 gnd sg13_lv_nmos w=0.3u l=0.13u
xmb_fm_n1 b_fn1 bmb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xmb_ts_n bmb ckb bs gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_ts_p bmb ckd bs vdd sg13_lv_pmos w=0.6u l=0.13u
xmb_nor_pr b_p1 rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmb_nor_ps bsb bs b_p1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmb_nor_ns bsb bs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_nor_nr bsb rst gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_fs_p1 b_gp1 bsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmb_fs_p2 bs ckb b_gp1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmb_fs_n2 bs ckd b_gn1 gnd sg13_lv_nmos w=0.3u l=0.13u
xmb_fs_n1 b_gn1 bsb gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* output driver, clk312 follows b
xmout1_n out1 bs gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmout1_p out1 bs vdd vdd sg13_lv_pmos w=1u l=0.13u
xmout2_n out2 out1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
xmout2_p out2 out1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmout3_n clk312 out2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xmout3_p clk312 out2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; 80 fF of word-clock fan-out and wire

.ends cmos_div4
