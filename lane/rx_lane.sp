* khuskewrx receiver lane, pads to converter outputs

* The two halves with everything that loads them alike: the error latch on half A and its
* input-stage copy on half B, the divider's clock input stage on ckb (the divider itself sits on
* cka), and the wires. The lane, the skew bench and the model's block simulations all take the
* halves from here, so a dummy that goes missing shows in every one of them.
.subckt rx_halves ctle_p ctle_n cka_p cka_n ckb_p ckb_n qa_p qa_n qb_p qb_n sum_ap sum_an err_p err_n
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib_dfea ib_dfeb ib_erra ib_errb ib_divb vcc vdd gnd

* half A, half B
xdfea ctle_p ctle_n qb_p qb_n qa_p qa_n cka_p cka_n qa_p qa_n sum_ap sum_an
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ib_dfea vcc vdd gnd dfe_half
xdfeb ctle_p ctle_n qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_bp sum_bn
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ib_dfeb vcc vdd gnd dfe_half

* error latch, its copy on half B
xerr sum_ap sum_an cka_p cka_n err_p err_n dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib_erra vcc vdd gnd err_latch
xerrdummy sum_bp sum_bn ckb_p ckb_n dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib_errb vcc vdd gnd err_latch_load

* divider clock input stage on ckb
xdivdummy ckb_p ckb_n ib_divb vcc vdd gnd cml_div_load

* 200 um from the CTLE to both halves
cw_ctle_p ctle_p gnd 40f
cw_ctle_n ctle_n gnd 40f
* 300 um to each half, its error latch and its divider, equal on both sides
cw_cka_p cka_p gnd 60f
cw_cka_n cka_n gnd 60f
cw_ckb_p ckb_p gnd 60f
cw_ckb_n ckb_n gnd 60f
* 150 um tap-1 cross wires, also to the demultiplexer inputs
cw_qa_p qa_p gnd 30f
cw_qa_n qa_n gnd 30f
cw_qb_p qb_p gnd 30f
cw_qb_n qb_n gnd 30f
* 100 um summing-node taps to the error latch and its copy
cw_sum_ap sum_ap gnd 20f
cw_sum_an sum_an gnd 20f
cw_sum_bp sum_bp gnd 20f
cw_sum_bn sum_bn gnd 20f
* 100 um to the error demultiplexer
cw_err_p err_p gnd 20f
cw_err_n err_n gnd 20f
.ends rx_halves

.subckt rx_lane padp padn ckinp ckinn iref swap rst_n ctle2 ctle1 ctle0
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 trim3 trim2 trim1 trim0
+ d_a0 d_a1 d_a2 d_a3 d_b0 d_b1 d_b2 d_b3 e0 ck_a ck_b w0 w1 w2 w3 clk312 vcc vdd gnd

* bias
xbias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_clkbuf ib_clkswap ib_diva ib_divb
+ ib_dmxa ib_dmxb ib_dmxe ib_cvt0 ib_cvt1 ib_cvt2 ib_cvt3 ib_cvt4 ib_cvt5 ib_cvt6 ib_cvt7
+ ib_cvt8 ib_cvt9 ib_cvt10 vdd gnd rx_bias

* front end
xterm padp padn vcc gnd rx_term
xctle padp padn ctle_p ctle_n ctle2 ctle1 ctle0 ib_ctle vcc vdd gnd ctle

* clocks
xclkbuf ckinp ckinn cke_p cke_n cko_p cko_n trim3 trim2 trim1 trim0 ib_clkbuf vcc vdd gnd clkbuf
xclkswap cke_p cke_n cko_p cko_n swap cka_p cka_n ckb_p ckb_n ib_clkswap vcc vdd gnd clkswap
* 100 um from the clock pads
cw_ckinp ckinp gnd 20f
cw_ckinn ckinn gnd 20f
* 50 um buffer to swap
cw_cke_p cke_p gnd 10f
cw_cke_n cke_n gnd 10f
cw_cko_p cko_p gnd 10f
cw_cko_n cko_n gnd 10f

* both halves with their error latches, dummies and wires
xhalves ctle_p ctle_n cka_p cka_n ckb_p ckb_n qa_p qa_n qb_p qb_n sum_ap sum_an err_p err_n
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib_dfea ib_dfeb ib_erra ib_errb ib_divb vcc vdd gnd rx_halves

* divider on cka, its clock input stage sits on ckb inside rx_halves
xdiv cka_p cka_n rst_n c2i_p c2i_n c2q_p c2q_n c4i_p c4i_n c4q_p c4q_n ib_diva vcc vdd gnd cml_div
* 200 um to the three demultiplexers and two converters
cw_c2i_p c2i_p gnd 40f
cw_c2i_n c2i_n gnd 40f
cw_c2q_p c2q_p gnd 40f
cw_c2q_n c2q_n gnd 40f
cw_c4i_p c4i_p gnd 40f
cw_c4i_n c4i_n gnd 40f
cw_c4q_p c4q_p gnd 40f
cw_c4q_n c4q_n gnd 40f

* HBT 1:4, A on the quadrature clocks, B on the in-phase clocks, error on the quadrature clocks
xdmxa qa_p qa_n c2q_p c2q_n c4q_p c4q_n da0_p da0_n da1_p da1_n da2_p da2_n da3_p da3_n ib_dmxa vcc gnd hbt_demux14
xdmxb qb_p qb_n c2i_p c2i_n c4i_p c4i_n db0_p db0_n db1_p db1_n db2_p db2_n db3_p db3_n ib_dmxb vcc gnd hbt_demux14
xdmxe err_p err_n c2q_p c2q_n c4q_p c4q_n de0_p de0_n de1_p de1_n de2_p de2_n de3_p de3_n ib_dmxe vcc gnd hbt_demux14
* 50 um to each converter
cw_da0_p da0_p gnd 10f
cw_da0_n da0_n gnd 10f
cw_da1_p da1_p gnd 10f
cw_da1_n da1_n gnd 10f
cw_da2_p da2_p gnd 10f
cw_da2_n da2_n gnd 10f
cw_da3_p da3_p gnd 10f
cw_da3_n da3_n gnd 10f
cw_db0_p db0_p gnd 10f
cw_db0_n db0_n gnd 10f
cw_db1_p db1_p gnd 10f
cw_db1_n db1_n gnd 10f
cw_db2_p db2_p gnd 10f
cw_db2_n db2_n gnd 10f
cw_db3_p db3_p gnd 10f
cw_db3_n db3_n gnd 10f
cw_de0_p de0_p gnd 10f
cw_de0_n de0_n gnd 10f

* CML to CMOS
xcvt0 da0_p da0_n d_a0 ib_cvt0 vcc vdd gnd cml2cmos
xcvt1 da1_p da1_n d_a1 ib_cvt1 vcc vdd gnd cml2cmos
xcvt2 da2_p da2_n d_a2 ib_cvt2 vcc vdd gnd cml2cmos
xcvt3 da3_p da3_n d_a3 ib_cvt3 vcc vdd gnd cml2cmos
xcvt4 db0_p db0_n d_b0 ib_cvt4 vcc vdd gnd cml2cmos
xcvt5 db1_p db1_n d_b1 ib_cvt5 vcc vdd gnd cml2cmos
xcvt6 db2_p db2_n d_b2 ib_cvt6 vcc vdd gnd cml2cmos
xcvt7 db3_p db3_n d_b3 ib_cvt7 vcc vdd gnd cml2cmos
xcvt8 de0_p de0_n e0 ib_cvt8 vcc vdd gnd cml2cmos
xcvt9 c4q_p c4q_n ck_a ib_cvt9 vcc vdd gnd cml2cmos
xcvt10 c4i_p c4i_n ck_b ib_cvt10 vcc vdd gnd cml2cmos
* 50 um to each CMOS 1:4
cw_d_a0 d_a0 gnd 10f
cw_d_a1 d_a1 gnd 10f
cw_d_a2 d_a2 gnd 10f
cw_d_a3 d_a3 gnd 10f
cw_d_b0 d_b0 gnd 10f
cw_d_b1 d_b1 gnd 10f
cw_d_b2 d_b2 gnd 10f
cw_d_b3 d_b3 gnd 10f
cw_e0 e0 gnd 10f
* 200 um along the CMOS 1:4 row of each half
cw_ck_a ck_a gnd 40f
cw_ck_b ck_b gnd 40f

* CMOS 1:4 on d_a0 and the word clock
xwords d_a0 ck_a clk312 w0 w1 w2 w3 vdd gnd cmos_demux14
xdiv4 ck_a rst_n clk312 vdd gnd cmos_div4

* clock inputs of the other eight CMOS 1:4, four on each converted clock
* ck_a also clocks the error stream's 1:4 in the product, so it carries five in all with xwords.
xwordload_a1 ck_a clk312 vdd gnd cmos_demux14_load
xwordload_a2 ck_a clk312 vdd gnd cmos_demux14_load
xwordload_a3 ck_a clk312 vdd gnd cmos_demux14_load
xwordload_e ck_a clk312 vdd gnd cmos_demux14_load
xwordload_b0 ck_b clk312 vdd gnd cmos_demux14_load
xwordload_b1 ck_b clk312 vdd gnd cmos_demux14_load
xwordload_b2 ck_b clk312 vdd gnd cmos_demux14_load
xwordload_b3 ck_b clk312 vdd gnd cmos_demux14_load
* 200 um word clock to the logic
cw_clk312 clk312 gnd 40f
.ends rx_lane
