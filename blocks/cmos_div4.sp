* Divide-by-four word clock
.subckt cmos_div4 ck rst_n clk312 vdd gnd

* clock and reset buffers
* ckb passes through an always-on gate, so that it switches together with ckd. With ckd one
* inverter behind ckb, each latch gate let one device turn off alone and its charge kicked the
* storage nodes 0.12 V past the rails at ff_cold.
xmckin_n ckx ck gnd gnd sg13_lv_nmos w=0.8u l=0.13u
xmckin_p ckx ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; keeps the ck pin near 3 fF
xmckd_n ckd ckx gnd gnd sg13_lv_nmos w=1u l=0.13u
xmckd_p ckd ckx vdd vdd sg13_lv_pmos w=2u l=0.13u
xmckb_n ckb vdd ckx gnd sg13_lv_nmos w=1u l=0.13u
xmckb_p ckb gnd ckx vdd sg13_lv_pmos w=2u l=0.13u
xcckd ckd gnd cap_cmim w=2.6u l=2.6u ; 10 fF against the Miller bump of ckd
xmrst_n rst rst_n gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmrst_p rst rst_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmrstl_n rstl_n rst gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmrstl_p rstl_n rst vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* The reset lines carry 10 and 5 fF. The bare inverter outputs, and the gates next to the
* reset devices, overshot the rails by 70 mV at ff_cold with fast reset edges.
xcrst rst gnd cap_cmim w=2.6u l=2.6u ; a slower rst edge lets the pull-ups ride out the Miller bump
xcrstl_n rstl_n gnd cap_cmim w=1.8u l=1.8u

* stage a, takes not b
* Its input is b_out, a driven copy of bs. Taken from bs itself, the storage nodes of bs and am
* shared their charge through the gate and the divider lost count at the slow corners.
xma_tm_n b_out ckd am gnd sg13_lv_nmos w=0.4u l=0.13u ; near-minimum gates are fast enough at 1.25 GHz
xma_tm_p b_out ckb am vdd sg13_lv_pmos w=0.6u l=0.13u
xcam am gnd cap_cmim w=1.4u l=1.4u
xma_nand_pa amb am vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xma_nand_pr amb rstl_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* The reset devices of the NAND and NOR stacks sit next to the outputs. With the data device
* there, its channel jumped by 0.6 V when reset switched and kicked the storage node 0.3 V
* beyond the rails through its gate. A small device holds each stack node at its rail while
* reset is asserted, because a floating stack node was kicked past the rail by the data
* device turning off, and the operating point left one at 1.31 V.
xma_nand_nr amb rstl_n a_n1 gnd sg13_lv_nmos w=0.8u l=0.13u ; doubled for the stack
xma_nand_na a_n1 am gnd gnd sg13_lv_nmos w=0.8u l=0.13u
xma_nand_ny a_n1 rst gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xma_fm_p a_k amb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; feedback inverter, and a gate of the least width to limit its charge kick
xma_fm_n a_k amb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xca_k a_k gnd cap_cmim w=1.8u l=1.8u ; 5 fF against the Miller bump of the bare inverter
xma_fm_tp am ckd a_k vdd sg13_lv_pmos w=0.15u l=0.13u
xma_fm_tn am ckb a_k gnd sg13_lv_nmos w=0.15u l=0.13u
xma_ts_n amb ckb as gnd sg13_lv_nmos w=0.4u l=0.13u
xma_ts_p amb ckd as vdd sg13_lv_pmos w=0.6u l=0.13u
xcas as gnd cap_cmim w=1.4u l=1.4u
xma_nor_ps a_p1 as vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xma_nor_pr asb rst a_p1 vdd sg13_lv_pmos w=0.8u l=0.13u
xma_nor_py a_p1 rstl_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xma_nor_ns asb as gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xma_nor_nr asb rst gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xma_fs_p a_g asb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xma_fs_n a_g asb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xca_g a_g gnd cap_cmim w=1.8u l=1.8u
xma_fs_tp as ckb a_g vdd sg13_lv_pmos w=0.15u l=0.13u
xma_fs_tn as ckd a_g gnd sg13_lv_nmos w=0.15u l=0.13u

* stage b, takes a
xmb_tm_n asb ckd bm gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_tm_p asb ckb bm vdd sg13_lv_pmos w=0.6u l=0.13u
xcbm bm gnd cap_cmim w=1.4u l=1.4u
xmb_nand_pa bmb bm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb_nand_pr bmb rstl_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmb_nand_nr bmb rstl_n b_n1 gnd sg13_lv_nmos w=0.8u l=0.13u
xmb_nand_na b_n1 bm gnd gnd sg13_lv_nmos w=0.8u l=0.13u
xmb_nand_ny b_n1 rst gnd gnd sg13_lv_nmos w=0.15u l=0.13u
xmb_fm_p b_k bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmb_fm_n b_k bmb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcb_k b_k gnd cap_cmim w=1.8u l=1.8u
xmb_fm_tp bm ckd b_k vdd sg13_lv_pmos w=0.15u l=0.13u
xmb_fm_tn bm ckb b_k gnd sg13_lv_nmos w=0.15u l=0.13u
xmb_ts_n bmb ckb bs gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_ts_p bmb ckd bs vdd sg13_lv_pmos w=0.6u l=0.13u ; bs has no storage capacitor, it times clk312
xmb_nor_ps b_p1 bs vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmb_nor_pr bsb rst b_p1 vdd sg13_lv_pmos w=0.8u l=0.13u
xmb_nor_py b_p1 rstl_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmb_nor_ns bsb bs gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_nor_nr bsb rst gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xmb_fs_p b_g bsb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmb_fs_n b_g bsb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xcb_g b_g gnd cap_cmim w=1.8u l=1.8u
xmb_fs_tp bs ckb b_g vdd sg13_lv_pmos w=0.15u l=0.13u
xmb_fs_tn bs ckd b_g gnd sg13_lv_nmos w=0.15u l=0.13u
xmb_out_p b_out bsb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmb_out_n b_out bsb gnd gnd sg13_lv_nmos w=0.4u l=0.13u
xcb_out b_out gnd cap_cmim w=1.8u l=1.8u

* output driver, clk312 follows b
xmout1_n out1 bs gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xmout1_p out1 bs vdd vdd sg13_lv_pmos w=1u l=0.13u
xmout2_n out2 out1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u
xmout2_p out2 out1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmout3_n clk312 out2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xmout3_p clk312 out2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; 80 fF of word-clock fan-out and wire

.ends cmos_div4
