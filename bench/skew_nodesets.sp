* Node sets of the skew bench at tt, written by skew.py --write-nodesets
.nodeset v(vcc)=2.5
.nodeset v(vdd)=1.2
.nodeset v(iref)=0.55715
.nodeset v(xbias.pref)=0.53727
.nodeset v(ib_ctle)=0.71667
.nodeset v(ib_dfea)=0.43113
.nodeset v(ib_dfeb)=0.43113
.nodeset v(ib_erra)=0.43113
.nodeset v(ib_errb)=0.43113
.nodeset v(ib_clkbuf)=0.56931
.nodeset v(ib_clkswap)=0.55164
.nodeset v(ib_diva)=0.6787
.nodeset v(ib_divb)=0.6787
.nodeset v(ib_dmxa)=0.6787
.nodeset v(ib_dmxb)=0.6787
.nodeset v(ckinp)=1.4937
.nodeset v(ckinn)=1.4937
.nodeset v(padp)=1.8098
.nodeset v(padn)=1.8098
.nodeset v(ctle_n)=2.0856
.nodeset v(xctle.ep)=0.92662
.nodeset v(xctle.xq1.t)=16.154
.nodeset v(ctle_p)=2.0856
.nodeset v(xctle.en)=0.92662
.nodeset v(xctle.xq2.t)=16.154
.nodeset v(xctle.s2p)=1.0835e-08
.nodeset v(xctle.s2n)=1.0835e-08
.nodeset v(ctle2)=1.2
.nodeset v(xctle.s1p)=0
.nodeset v(xctle.s1n)=0
.nodeset v(ctle1)=0
.nodeset v(xctle.s0p)=1.0819e-08
.nodeset v(xctle.s0n)=1.0819e-08
.nodeset v(ctle0)=1.2
.nodeset v(xctle.mirror_gate)=0.56738
.nodeset v(xctle.mirror_drain)=0.098603
.nodeset v(xctle.tail_p)=0.13245
.nodeset v(xctle.tail_n)=0.13245
.nodeset v(trim0)=0
.nodeset v(trim1)=0
.nodeset v(trim2)=0
.nodeset v(trim3)=1.2
.nodeset v(swap)=0
.nodeset v(zero)=0
.nodeset v(dlev)=1.2
.nodeset v(xclkbuf.sb)=0.015805
.nodeset v(xclkbuf.am)=1.745
.nodeset v(xclkbuf.ei)=0.64833
.nodeset v(xclkbuf.xqi1.t)=6.7655
.nodeset v(xclkbuf.ap)=1.745
.nodeset v(xclkbuf.xqi2.t)=6.7655
.nodeset v(xclkbuf.ti)=1.896
.nodeset v(xclkbuf.si)=0.016115
.nodeset v(xclkbuf.vstart)=1.25
.nodeset v(xclkbuf.xqstart.t)=0.0012135
.nodeset v(xclkbuf.dem)=1.8152
.nodeset v(xclkbuf.ede)=0.89626
.nodeset v(xclkbuf.xqde1.t)=5.5639
.nodeset v(xclkbuf.dep)=1.8152
.nodeset v(xclkbuf.xqde2.t)=5.5639
.nodeset v(xclkbuf.sde)=0.016956
.nodeset v(xclkbuf.dom)=1.8152
.nodeset v(xclkbuf.edo)=0.89626
.nodeset v(xclkbuf.xqdo1.t)=5.5639
.nodeset v(xclkbuf.dop)=1.8152
.nodeset v(xclkbuf.xqdo2.t)=5.5639
.nodeset v(xclkbuf.sdo)=0.016956
.nodeset v(cke_n)=2.2047
.nodeset v(xclkbuf.fe)=0.90824
.nodeset v(xclkbuf.xqef1.t)=6.0455
.nodeset v(cke_p)=2.2047
.nodeset v(xclkbuf.xqef2.t)=6.0455
.nodeset v(xclkbuf.se)=0.97327
.nodeset v(xclkbuf.xqes1.t)=6.5435
.nodeset v(xclkbuf.xqes2.t)=6.5435
.nodeset v(xclkbuf.rkef)=0.70701
.nodeset v(xclkbuf.kef)=0.01633
.nodeset v(xclkbuf.rkes)=0.76941
.nodeset v(xclkbuf.kes)=0.016547
.nodeset v(xclkbuf.res3)=0.7656
.nodeset v(xclkbuf.nes3)=0.016534
.nodeset v(xclkbuf.ref3)=0.90824
.nodeset v(xclkbuf.nef3)=0.56496
.nodeset v(xclkbuf.res2)=0.97327
.nodeset v(xclkbuf.nes2)=0.5675
.nodeset v(xclkbuf.ref2)=0.70381
.nodeset v(xclkbuf.nef2)=0.016318
.nodeset v(xclkbuf.res1)=0.97327
.nodeset v(xclkbuf.nes1)=0.5675
.nodeset v(xclkbuf.ref1)=0.70489
.nodeset v(xclkbuf.nef1)=0.016322
.nodeset v(xclkbuf.res0)=0.97327
.nodeset v(xclkbuf.nes0)=0.5675
.nodeset v(xclkbuf.ref0)=0.70701
.nodeset v(xclkbuf.nef0)=0.01633
.nodeset v(cko_n)=2.2047
.nodeset v(xclkbuf.fo)=0.90824
.nodeset v(xclkbuf.xqof1.t)=6.0455
.nodeset v(cko_p)=2.2047
.nodeset v(xclkbuf.xqof2.t)=6.0455
.nodeset v(xclkbuf.so)=0.97327
.nodeset v(xclkbuf.xqos1.t)=6.5435
.nodeset v(xclkbuf.xqos2.t)=6.5435
.nodeset v(xclkbuf.rkof)=0.70701
.nodeset v(xclkbuf.kof)=0.01633
.nodeset v(xclkbuf.rkos)=0.76941
.nodeset v(xclkbuf.kos)=0.016547
.nodeset v(xclkbuf.ros3)=0.7656
.nodeset v(xclkbuf.nos3)=0.016534
.nodeset v(xclkbuf.rof3)=0.90824
.nodeset v(xclkbuf.nof3)=0.56496
.nodeset v(xclkbuf.trim3b)=7.4073e-08
.nodeset v(xclkbuf.ros2)=0.97327
.nodeset v(xclkbuf.nos2)=0.5675
.nodeset v(xclkbuf.rof2)=0.70381
.nodeset v(xclkbuf.nof2)=0.016318
.nodeset v(xclkbuf.trim2b)=1.2
.nodeset v(xclkbuf.ros1)=0.97327
.nodeset v(xclkbuf.nos1)=0.5675
.nodeset v(xclkbuf.rof1)=0.70489
.nodeset v(xclkbuf.nof1)=0.016322
.nodeset v(xclkbuf.trim1b)=1.2
.nodeset v(xclkbuf.ros0)=0.97327
.nodeset v(xclkbuf.nos0)=0.5675
.nodeset v(xclkbuf.rof0)=0.70701
.nodeset v(xclkbuf.nof0)=0.01633
.nodeset v(xclkbuf.trim0b)=1.2
.nodeset v(xclkswap.swapb)=1.2
.nodeset v(xclkswap.pg0)=5.5272e-08
.nodeset v(xclkswap.g0)=1.4427e-08
.nodeset v(xclkswap.pg1)=1.2
.nodeset v(xclkswap.g1)=1.2
.nodeset v(xclkswap.sel0)=1.4231
.nodeset v(xclkswap.k0)=0.64498
.nodeset v(xclkswap.sel1)=1.093
.nodeset v(xclkswap.k1)=0.025217
.nodeset v(cka_n)=2.3521
.nodeset v(xclkswap.eax)=1.3593
.nodeset v(xclkswap.xqaxp1.t)=5.5898
.nodeset v(xclkswap.xqaxp2.t)=5.5898
.nodeset v(xclkswap.xqaxp3.t)=5.5898
.nodeset v(xclkswap.xqaxp4.t)=5.5898
.nodeset v(cka_p)=2.3521
.nodeset v(xclkswap.xqaxn1.t)=5.5898
.nodeset v(xclkswap.xqaxn2.t)=5.5898
.nodeset v(xclkswap.xqaxn3.t)=5.5898
.nodeset v(xclkswap.xqaxn4.t)=5.5898
.nodeset v(xclkswap.eay)=1.6738
.nodeset v(xclkswap.xqayp1.t)=4.1619e-05
.nodeset v(xclkswap.xqayp2.t)=4.1619e-05
.nodeset v(xclkswap.xqayp3.t)=4.1619e-05
.nodeset v(xclkswap.xqayp4.t)=4.1619e-05
.nodeset v(xclkswap.xqayn1.t)=4.1619e-05
.nodeset v(xclkswap.xqayn2.t)=4.1619e-05
.nodeset v(xclkswap.xqayn3.t)=4.1619e-05
.nodeset v(xclkswap.xqayn4.t)=4.1619e-05
.nodeset v(xclkswap.ta)=0.54383
.nodeset v(xclkswap.xqasx1.t)=9.1999
.nodeset v(xclkswap.xqasx2.t)=9.1999
.nodeset v(xclkswap.xqasx3.t)=9.1999
.nodeset v(xclkswap.xqasx4.t)=9.1999
.nodeset v(xclkswap.xqasy1.t)=0.00013882
.nodeset v(xclkswap.xqasy2.t)=0.00013882
.nodeset v(xclkswap.xqasy3.t)=0.00013882
.nodeset v(xclkswap.xqasy4.t)=0.00013882
.nodeset v(ckb_n)=2.3521
.nodeset v(xclkswap.ebx)=1.3593
.nodeset v(xclkswap.xqbxp1.t)=5.5898
.nodeset v(xclkswap.xqbxp2.t)=5.5898
.nodeset v(xclkswap.xqbxp3.t)=5.5898
.nodeset v(xclkswap.xqbxp4.t)=5.5898
.nodeset v(ckb_p)=2.3521
.nodeset v(xclkswap.xqbxn1.t)=5.5898
.nodeset v(xclkswap.xqbxn2.t)=5.5898
.nodeset v(xclkswap.xqbxn3.t)=5.5898
.nodeset v(xclkswap.xqbxn4.t)=5.5898
.nodeset v(xclkswap.eby)=1.6738
.nodeset v(xclkswap.xqbyp1.t)=4.1619e-05
.nodeset v(xclkswap.xqbyp2.t)=4.1619e-05
.nodeset v(xclkswap.xqbyp3.t)=4.1619e-05
.nodeset v(xclkswap.xqbyp4.t)=4.1619e-05
.nodeset v(xclkswap.xqbyn1.t)=4.1619e-05
.nodeset v(xclkswap.xqbyn2.t)=4.1619e-05
.nodeset v(xclkswap.xqbyn3.t)=4.1619e-05
.nodeset v(xclkswap.xqbyn4.t)=4.1619e-05
.nodeset v(xclkswap.tb)=0.54383
.nodeset v(xclkswap.xqbsx1.t)=9.1999
.nodeset v(xclkswap.xqbsx2.t)=9.1999
.nodeset v(xclkswap.xqbsx3.t)=9.1999
.nodeset v(xclkswap.xqbsx4.t)=9.1999
.nodeset v(xclkswap.xqbsy1.t)=0.00013882
.nodeset v(xclkswap.xqbsy2.t)=0.00013882
.nodeset v(xclkswap.xqbsy3.t)=0.00013882
.nodeset v(xclkswap.xqbsy4.t)=0.00013882
.nodeset v(xdfea.vbias)=1.4195
.nodeset v(sum_ap)=2.303
.nodeset v(sum_an)=2.303
.nodeset v(xdfea.main_emitter_p)=1.229
.nodeset v(xdfea.xqmain_p.t)=7.9744
.nodeset v(xdfea.main_emitter_n)=1.229
.nodeset v(xdfea.xqmain_n.t)=7.9744
.nodeset v(xdfea.main_drain)=0.72328
.nodeset v(qb_p)=2.2171
.nodeset v(xdfea.tap1_tail)=1.7349
.nodeset v(xdfea.xqtap1_p.t)=5.4579e-06
.nodeset v(qb_n)=2.2171
.nodeset v(xdfea.xqtap1_n.t)=5.4594e-06
.nodeset v(xdfea.tap1_dac)=0.9191
.nodeset v(xdfea.xqtap1_cascode.t)=1.5705e-05
.nodeset v(xdfea.tap1_bit0)=0.42122
.nodeset v(xdfea.tap1_bit1)=0.42122
.nodeset v(xdfea.tap1_bit2)=0.42122
.nodeset v(xdfea.tap1_bit3)=0.42122
.nodeset v(xdfea.tap1_bit4)=0.42122
.nodeset v(xdfea.tap1_bit5)=0.42122
.nodeset v(qa_p)=2.2777
.nodeset v(xdfea.tap2_tail)=1.7962
.nodeset v(xdfea.xqtap2_p.t)=4.7495e-06
.nodeset v(qa_n)=2.1564
.nodeset v(xdfea.xqtap2_n.t)=4.7394e-08
.nodeset v(xdfea.tap2_dac)=0.93774
.nodeset v(xdfea.xqtap2_cascode.t)=8.1312e-06
.nodeset v(xdfea.tap2_bit0)=0.42165
.nodeset v(xdfea.tap2_bit1)=0.42165
.nodeset v(xdfea.tap2_bit2)=0.42165
.nodeset v(xdfea.tap2_bit3)=0.42165
.nodeset v(xdfea.tap2_bit4)=0.42165
.nodeset v(xdfea.clock_low_p)=1.5213
.nodeset v(xdfea.xqclock_follower_p.t)=3.7569
.nodeset v(xdfea.xqclock_follower_p2.t)=3.7569
.nodeset v(xdfea.clock_low_n)=1.5213
.nodeset v(xdfea.xqclock_follower_n.t)=3.7569
.nodeset v(xdfea.xqclock_follower_n2.t)=3.7569
.nodeset v(xdfea.clock_master_p)=1.4277
.nodeset v(xdfea.clock_master_n)=1.4277
.nodeset v(xdfea.clock_slave_p)=1.3167
.nodeset v(xdfea.clock_slave_n)=1.3167
.nodeset v(xdfea.clock_drain_p)=0.85347
.nodeset v(xdfea.clock_drain_n)=0.85347
.nodeset v(xdfea.master_p)=2.4072
.nodeset v(xdfea.master_shift_p)=2.2817
.nodeset v(xdfea.master_n)=2.4072
.nodeset v(xdfea.master_shift_n)=2.2817
.nodeset v(xdfea.master_low_p)=2.0541
.nodeset v(xdfea.master_low_n)=2.054
.nodeset v(xdfea.q_shift_p)=2.081
.nodeset v(xdfea.q_shift_n)=1.9774
.nodeset v(xdfea.master_track)=1.5026
.nodeset v(xdfea.xqmaster_track_p.t)=1.3627
.nodeset v(xdfea.xqmaster_track_p2.t)=1.3627
.nodeset v(xdfea.xqmaster_track_n.t)=1.3627
.nodeset v(xdfea.xqmaster_track_n2.t)=1.3627
.nodeset v(xdfea.master_hold)=1.5015
.nodeset v(xdfea.xqmaster_hold_p.t)=0.68218
.nodeset v(xdfea.xqmaster_hold_p2.t)=0.68218
.nodeset v(xdfea.xqmaster_hold_n.t)=0.68217
.nodeset v(xdfea.xqmaster_hold_n2.t)=0.68217
.nodeset v(xdfea.xqmaster_hold_p3.t)=0.68218
.nodeset v(xdfea.xqmaster_hold_p4.t)=0.68218
.nodeset v(xdfea.xqmaster_hold_n3.t)=0.68217
.nodeset v(xdfea.xqmaster_hold_n4.t)=0.68217
.nodeset v(xdfea.master_tail)=0.6272
.nodeset v(xdfea.xqmaster_clock_track1.t)=1.3204
.nodeset v(xdfea.xqmaster_clock_track2.t)=1.3204
.nodeset v(xdfea.xqmaster_clock_track3.t)=1.3204
.nodeset v(xdfea.xqmaster_clock_track4.t)=1.3204
.nodeset v(xdfea.xqmaster_clock_hold1.t)=1.3186
.nodeset v(xdfea.xqmaster_clock_hold2.t)=1.3186
.nodeset v(xdfea.xqmaster_clock_hold3.t)=1.3186
.nodeset v(xdfea.xqmaster_clock_hold4.t)=1.3186
.nodeset v(xdfea.slave_track)=1.2406
.nodeset v(xdfea.xqslave_track_p.t)=2.1021
.nodeset v(xdfea.xqslave_track_p2.t)=2.1021
.nodeset v(xdfea.xqslave_track_n.t)=2.3966
.nodeset v(xdfea.xqslave_track_n2.t)=2.3966
.nodeset v(xdfea.slave_hold)=1.2443
.nodeset v(xdfea.xqslave_hold_p.t)=4.0818
.nodeset v(xdfea.xqslave_hold_p2.t)=4.0818
.nodeset v(xdfea.xqslave_hold_n.t)=0.13754
.nodeset v(xdfea.xqslave_hold_n2.t)=0.13754
.nodeset v(xdfea.slave_tail)=0.47823
.nodeset v(xdfea.xqslave_clock_track1.t)=3.5173
.nodeset v(xdfea.xqslave_clock_track2.t)=3.5173
.nodeset v(xdfea.xqslave_clock_hold1.t)=3.5359
.nodeset v(xdfea.xqslave_clock_hold2.t)=3.5359
.nodeset v(xdfeb.vbias)=1.4195
.nodeset v(sum_bp)=2.303
.nodeset v(sum_bn)=2.303
.nodeset v(xdfeb.main_emitter_p)=1.229
.nodeset v(xdfeb.xqmain_p.t)=7.9744
.nodeset v(xdfeb.main_emitter_n)=1.229
.nodeset v(xdfeb.xqmain_n.t)=7.9744
.nodeset v(xdfeb.main_drain)=0.72328
.nodeset v(xdfeb.tap1_tail)=1.7775
.nodeset v(xdfeb.xqtap1_p.t)=1.0003e-05
.nodeset v(xdfeb.xqtap1_n.t)=9.9573e-08
.nodeset v(xdfeb.tap1_dac)=0.9191
.nodeset v(xdfeb.xqtap1_cascode.t)=1.6525e-05
.nodeset v(xdfeb.tap1_bit0)=0.42122
.nodeset v(xdfeb.tap1_bit1)=0.42122
.nodeset v(xdfeb.tap1_bit2)=0.42122
.nodeset v(xdfeb.tap1_bit3)=0.42122
.nodeset v(xdfeb.tap1_bit4)=0.42122
.nodeset v(xdfeb.tap1_bit5)=0.42122
.nodeset v(xdfeb.tap2_tail)=1.7535
.nodeset v(xdfeb.xqtap2_p.t)=2.598e-06
.nodeset v(xdfeb.xqtap2_n.t)=2.5987e-06
.nodeset v(xdfeb.tap2_dac)=0.93774
.nodeset v(xdfeb.xqtap2_cascode.t)=7.7279e-06
.nodeset v(xdfeb.tap2_bit0)=0.42165
.nodeset v(xdfeb.tap2_bit1)=0.42165
.nodeset v(xdfeb.tap2_bit2)=0.42165
.nodeset v(xdfeb.tap2_bit3)=0.42165
.nodeset v(xdfeb.tap2_bit4)=0.42165
.nodeset v(xdfeb.clock_low_p)=1.5213
.nodeset v(xdfeb.xqclock_follower_p.t)=3.7569
.nodeset v(xdfeb.xqclock_follower_p2.t)=3.7569
.nodeset v(xdfeb.clock_low_n)=1.5213
.nodeset v(xdfeb.xqclock_follower_n.t)=3.7569
.nodeset v(xdfeb.xqclock_follower_n2.t)=3.7569
.nodeset v(xdfeb.clock_master_p)=1.4277
.nodeset v(xdfeb.clock_master_n)=1.4277
.nodeset v(xdfeb.clock_slave_p)=1.3167
.nodeset v(xdfeb.clock_slave_n)=1.3167
.nodeset v(xdfeb.clock_drain_p)=0.85347
.nodeset v(xdfeb.clock_drain_n)=0.85347
.nodeset v(xdfeb.master_p)=2.4072
.nodeset v(xdfeb.master_shift_p)=2.2817
.nodeset v(xdfeb.master_n)=2.4072
.nodeset v(xdfeb.master_shift_n)=2.2817
.nodeset v(xdfeb.master_low_p)=2.0541
.nodeset v(xdfeb.master_low_n)=2.0541
.nodeset v(xdfeb.q_shift_p)=2.0294
.nodeset v(xdfeb.q_shift_n)=2.0294
.nodeset v(xdfeb.master_track)=1.5026
.nodeset v(xdfeb.xqmaster_track_p.t)=1.3627
.nodeset v(xdfeb.xqmaster_track_p2.t)=1.3627
.nodeset v(xdfeb.xqmaster_track_n.t)=1.3628
.nodeset v(xdfeb.xqmaster_track_n2.t)=1.3628
.nodeset v(xdfeb.master_hold)=1.5015
.nodeset v(xdfeb.xqmaster_hold_p.t)=0.68219
.nodeset v(xdfeb.xqmaster_hold_p2.t)=0.68219
.nodeset v(xdfeb.xqmaster_hold_n.t)=0.68213
.nodeset v(xdfeb.xqmaster_hold_n2.t)=0.68213
.nodeset v(xdfeb.xqmaster_hold_p3.t)=0.68219
.nodeset v(xdfeb.xqmaster_hold_p4.t)=0.68219
.nodeset v(xdfeb.xqmaster_hold_n3.t)=0.68213
.nodeset v(xdfeb.xqmaster_hold_n4.t)=0.68213
.nodeset v(xdfeb.master_tail)=0.6272
.nodeset v(xdfeb.xqmaster_clock_track1.t)=1.3204
.nodeset v(xdfeb.xqmaster_clock_track2.t)=1.3204
.nodeset v(xdfeb.xqmaster_clock_track3.t)=1.3204
.nodeset v(xdfeb.xqmaster_clock_track4.t)=1.3204
.nodeset v(xdfeb.xqmaster_clock_hold1.t)=1.3186
.nodeset v(xdfeb.xqmaster_clock_hold2.t)=1.3186
.nodeset v(xdfeb.xqmaster_clock_hold3.t)=1.3186
.nodeset v(xdfeb.xqmaster_clock_hold4.t)=1.3186
.nodeset v(xdfeb.slave_track)=1.2405
.nodeset v(xdfeb.xqslave_track_p.t)=2.2524
.nodeset v(xdfeb.xqslave_track_p2.t)=2.2524
.nodeset v(xdfeb.xqslave_track_n.t)=2.2522
.nodeset v(xdfeb.xqslave_track_n2.t)=2.2522
.nodeset v(xdfeb.slave_hold)=1.216
.nodeset v(xdfeb.xqslave_hold_p.t)=2.3027
.nodeset v(xdfeb.xqslave_hold_p2.t)=2.3027
.nodeset v(xdfeb.xqslave_hold_n.t)=2.303
.nodeset v(xdfeb.xqslave_hold_n2.t)=2.303
.nodeset v(xdfeb.slave_tail)=0.47817
.nodeset v(xdfeb.xqslave_clock_track1.t)=3.5223
.nodeset v(xdfeb.xqslave_clock_track2.t)=3.5223
.nodeset v(xdfeb.xqslave_clock_hold1.t)=3.4008
.nodeset v(xdfeb.xqslave_clock_hold2.t)=3.4008
.nodeset v(xerr.vthreshold)=2.2985
.nodeset v(xerr.vbias)=1.4171
.nodeset v(xerr.pre_p)=2.2798
.nodeset v(xerr.pre_n)=2.3519
.nodeset v(xerr.pre_emitter_p)=1.4797
.nodeset v(xerr.xqpre_p.t)=2.6781
.nodeset v(xerr.pre_emitter_n)=1.4796
.nodeset v(xerr.xqpre_n.t)=2.4546
.nodeset v(xerr.pre_drain)=0.69119
.nodeset v(xerr.threshold_tail)=1.4952
.nodeset v(xerr.xqthreshold.t)=1.2909
.nodeset v(xerr.threshold_dac)=0.6139
.nodeset v(xerr.xqthreshold_cascode.t)=1.4517
.nodeset v(xerr.dac_feed)=0.5707
.nodeset v(xerr.dac_gate)=0.44779
.nodeset v(xerr.dlev_bit0)=0.4243
.nodeset v(xerr.dlev_bit1)=0.4243
.nodeset v(xerr.dlev_bit2)=0.4243
.nodeset v(xerr.dlev_bit3)=0.4243
.nodeset v(xerr.dlev_bit4)=0.4243
.nodeset v(xerr.dlev_bit5)=0.0014946
.nodeset v(xerr.clock_emitter_p)=1.5213
.nodeset v(xerr.xqclock_follower_p.t)=3.7622
.nodeset v(xerr.clock_emitter_n)=1.5213
.nodeset v(xerr.xqclock_follower_n.t)=3.7622
.nodeset v(xerr.clock_low_p)=1.3523
.nodeset v(xerr.clock_low_n)=1.3523
.nodeset v(xerr.clock_drain_p)=0.85903
.nodeset v(xerr.clock_drain_n)=0.85903
.nodeset v(xerr.pre_shift_p)=2.1418
.nodeset v(xerr.pre_shift_n)=2.2078
.nodeset v(xerr.master_p)=2.2224
.nodeset v(xerr.master_shift_p)=2.1258
.nodeset v(xerr.master_n)=2.3702
.nodeset v(xerr.master_shift_n)=2.2657
.nodeset v(xerr.master_low_p)=2.087
.nodeset v(xerr.master_low_n)=2.2229
.nodeset v(err_p)=2.1571
.nodeset v(xerr.q_shift_p)=2.0471
.nodeset v(err_n)=2.3616
.nodeset v(xerr.q_shift_n)=2.2386
.nodeset v(xerr.master_track)=1.3832
.nodeset v(xerr.xqmaster_track_p.t)=0.34024
.nodeset v(xerr.xqmaster_track_n.t)=2.6702
.nodeset v(xerr.master_hold)=1.4374
.nodeset v(xerr.xqmaster_hold_p.t)=0.022842
.nodeset v(xerr.xqmaster_hold_n.t)=2.7578
.nodeset v(xerr.master_tail)=0.54688
.nodeset v(xerr.xqmaster_clock_track1.t)=1.4766
.nodeset v(xerr.xqmaster_clock_track2.t)=1.4766
.nodeset v(xerr.xqmaster_clock_hold1.t)=1.5771
.nodeset v(xerr.xqmaster_clock_hold2.t)=1.5771
.nodeset v(xerr.slave_track)=1.3841
.nodeset v(xerr.xqslave_track_p.t)=0.041465
.nodeset v(xerr.xqslave_track_n.t)=3.5958
.nodeset v(xerr.slave_hold)=1.3994
.nodeset v(xerr.xqslave_hold_p.t)=0.0050095
.nodeset v(xerr.xqslave_hold_n.t)=3.5569
.nodeset v(xerr.slave_tail)=0.53784
.nodeset v(xerr.xqslave_clock_track1.t)=1.9888
.nodeset v(xerr.xqslave_clock_track2.t)=1.9888
.nodeset v(xerr.xqslave_clock_hold1.t)=2.0268
.nodeset v(xerr.xqslave_clock_hold2.t)=2.0268
.nodeset v(xerrdummy.vthreshold)=2.2985
.nodeset v(xerrdummy.vbias)=1.4171
.nodeset v(xerrdummy.pre_p)=2.2798
.nodeset v(xerrdummy.pre_n)=2.3519
.nodeset v(xerrdummy.pre_emitter_p)=1.4797
.nodeset v(xerrdummy.xqpre_p.t)=2.6781
.nodeset v(xerrdummy.pre_emitter_n)=1.4796
.nodeset v(xerrdummy.xqpre_n.t)=2.4546
.nodeset v(xerrdummy.pre_drain)=0.69119
.nodeset v(xerrdummy.threshold_tail)=1.4952
.nodeset v(xerrdummy.xqthreshold.t)=1.2909
.nodeset v(xerrdummy.threshold_dac)=0.6139
.nodeset v(xerrdummy.xqthreshold_cascode.t)=1.4517
.nodeset v(xerrdummy.dac_feed)=0.5707
.nodeset v(xerrdummy.dac_gate)=0.44779
.nodeset v(xerrdummy.dlev_bit0)=0.4243
.nodeset v(xerrdummy.dlev_bit1)=0.4243
.nodeset v(xerrdummy.dlev_bit2)=0.4243
.nodeset v(xerrdummy.dlev_bit3)=0.4243
.nodeset v(xerrdummy.dlev_bit4)=0.4243
.nodeset v(xerrdummy.dlev_bit5)=0.0014946
.nodeset v(xerrdummy.clock_emitter_p)=1.5213
.nodeset v(xerrdummy.xqclock_follower_p.t)=3.7622
.nodeset v(xerrdummy.clock_emitter_n)=1.5213
.nodeset v(xerrdummy.xqclock_follower_n.t)=3.7621
.nodeset v(xerrdummy.clock_low_p)=1.3523
.nodeset v(xerrdummy.clock_low_n)=1.3523
.nodeset v(xerrdummy.clock_drain_p)=0.85903
.nodeset v(xerrdummy.clock_drain_n)=0.85903
.nodeset v(xerrdummy.pre_shift_p)=2.1418
.nodeset v(xerrdummy.pre_shift_n)=2.2078
.nodeset v(xerrdummy.master_collector)=2.3709
.nodeset v(xerrdummy.master_track)=1.3838
.nodeset v(xerrdummy.xqmaster_track_p.t)=0.33281
.nodeset v(xerrdummy.xqmaster_track_n.t)=3.1253
.nodeset v(xerrdummy.master_tail)=0.54719
.nodeset v(xerrdummy.xqmaster_clock_track.t)=1.5729
.nodeset v(xerrdummy.clock_collector)=1.6484
.nodeset v(xerrdummy.xqmaster_clock_hold.t)=2.1035
.nodeset v(xerrdummy.slave_tail)=0.53858
.nodeset v(xerrdummy.xqslave_clock_track.t)=2.7964
.nodeset v(xerrdummy.xqslave_clock_hold.t)=2.7966
.nodeset v(xerrdummy.xqcollector_diode.t)=5.9132
.nodeset v(xdivload.kep)=1.5138
.nodeset v(xdivload.xqfp.t)=4.6473
.nodeset v(xdivload.ken)=1.5138
.nodeset v(xdivload.xqfn.t)=4.6473
.nodeset v(xdivload.ksp)=1.41
.nodeset v(xdivload.ksn)=1.41
.nodeset v(xdivload.clock_collector)=1.6089
.nodeset v(xdivload.clock_tail)=0.59624
.nodeset v(xdivload.xqcp.t)=2.8585
.nodeset v(xdivload.xqcn.t)=2.8585
.nodeset v(xdivload.xqcollector_diode.t)=13.507
.nodeset v(xdivdummy.kep)=1.5138
.nodeset v(xdivdummy.xqfp.t)=4.6473
.nodeset v(xdivdummy.ken)=1.5138
.nodeset v(xdivdummy.xqfn.t)=4.6473
.nodeset v(xdivdummy.ksp)=1.41
.nodeset v(xdivdummy.ksn)=1.41
.nodeset v(xdivdummy.clock_collector)=1.6089
.nodeset v(xdivdummy.clock_tail)=0.59624
.nodeset v(xdivdummy.xqcp.t)=2.8585
.nodeset v(xdivdummy.xqcn.t)=2.8585
.nodeset v(xdivdummy.xqcollector_diode.t)=13.507
.nodeset v(xdmxa.c2n)=2.139
.nodeset v(xdmxa.s2p)=1.6692
.nodeset v(xdmxa.xqf2p.t)=3.1419
.nodeset v(xdmxa.s2n)=1.3176
.nodeset v(xdmxa.xqf2n.t)=3.5216
.nodeset v(xdmxa.k2p)=1.5603
.nodeset v(xdmxa.k2n)=1.2318
.nodeset v(xdmxa.l1p)=2.4764
.nodeset v(xdmxa.l1n)=2.2662
.nodeset v(xdmxa.xl1.shift_dp)=2.2241
.nodeset v(xdmxa.xl1.shift_dn)=2.1064
.nodeset v(xdmxa.xl1.shift_qp)=2.3184
.nodeset v(xdmxa.xl1.shift_qn)=2.1216
.nodeset v(xdmxa.xl1.ds)=1.401
.nodeset v(xdmxa.xl1.xqsp.t)=2.647
.nodeset v(xdmxa.xl1.xqsn.t)=0.050326
.nodeset v(xdmxa.xl1.dh)=1.8225
.nodeset v(xdmxa.xl1.xqhp.t)=7.1689e-06
.nodeset v(xdmxa.xl1.xqhn.t)=6.0617e-09
.nodeset v(xdmxa.xl1.tail)=0.73597
.nodeset v(xdmxa.xl1.xqcp.t)=2.0688
.nodeset v(xdmxa.xl1.xqcn.t)=1.7564e-05
.nodeset v(xdmxa.l4p)=2.2631
.nodeset v(xdmxa.l4n)=2.4793
.nodeset v(xdmxa.xl4.shift_dp)=2.2249
.nodeset v(xdmxa.xl4.shift_dn)=2.1064
.nodeset v(xdmxa.xl4.shift_qp)=2.1186
.nodeset v(xdmxa.xl4.shift_qn)=2.319
.nodeset v(xdmxa.xl4.ds)=1.7296
.nodeset v(xdmxa.xl4.xqsp.t)=1.184e-05
.nodeset v(xdmxa.xl4.xqsn.t)=9.3329e-08
.nodeset v(xdmxa.xl4.dh)=1.4951
.nodeset v(xdmxa.xl4.xqhp.t)=0.0020513
.nodeset v(xdmxa.xl4.xqhn.t)=2.3843
.nodeset v(xdmxa.xl4.tail)=0.73624
.nodeset v(xdmxa.xl4.xqcp.t)=1.5889e-05
.nodeset v(xdmxa.xl4.xqcn.t)=2.3604
.nodeset v(xdmxb.c2n)=2.139
.nodeset v(xdmxb.s2p)=1.6692
.nodeset v(xdmxb.xqf2p.t)=3.1419
.nodeset v(xdmxb.s2n)=1.3176
.nodeset v(xdmxb.xqf2n.t)=3.5216
.nodeset v(xdmxb.k2p)=1.5603
.nodeset v(xdmxb.k2n)=1.2318
.nodeset v(xdmxb.l1p)=2.3713
.nodeset v(xdmxb.l1n)=2.3713
.nodeset v(xdmxb.xl1.shift_dp)=2.1653
.nodeset v(xdmxb.xl1.shift_dn)=2.1653
.nodeset v(xdmxb.xl1.shift_qp)=2.2199
.nodeset v(xdmxb.xl1.shift_qn)=2.22
.nodeset v(xdmxb.xl1.ds)=1.3641
.nodeset v(xdmxb.xl1.xqsp.t)=1.5637
.nodeset v(xdmxb.xl1.xqsn.t)=1.564
.nodeset v(xdmxb.xl1.dh)=1.7423
.nodeset v(xdmxb.xl1.xqhp.t)=5.0933e-06
.nodeset v(xdmxb.xl1.xqhn.t)=5.0974e-06
.nodeset v(xdmxb.xl1.tail)=0.73587
.nodeset v(xdmxb.xl1.xqcp.t)=1.9546
.nodeset v(xdmxb.xl1.xqcn.t)=1.6328e-05
.nodeset v(xdmxb.l4p)=2.3712
.nodeset v(xdmxb.l4n)=2.3712
.nodeset v(xdmxb.xl4.shift_dp)=2.1656
.nodeset v(xdmxb.xl4.shift_dn)=2.1656
.nodeset v(xdmxb.xl4.shift_qp)=2.2189
.nodeset v(xdmxb.xl4.shift_qn)=2.2189
.nodeset v(xdmxb.xl4.ds)=1.6881
.nodeset v(xdmxb.xl4.xqsp.t)=5.497e-06
.nodeset v(xdmxb.xl4.xqsn.t)=5.4984e-06
.nodeset v(xdmxb.xl4.dh)=1.4176
.nodeset v(xdmxb.xl4.xqhp.t)=1.4808
.nodeset v(xdmxb.xl4.xqhn.t)=1.4808
.nodeset v(xdmxb.xl4.tail)=0.73602
.nodeset v(xdmxb.xl4.xqcp.t)=1.5355e-05
.nodeset v(xdmxb.xl4.xqcn.t)=2.1204
