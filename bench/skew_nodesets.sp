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
.nodeset v(ib_dmxa)=0.67871
.nodeset v(ib_dmxb)=0.67871
.nodeset v(ib_dmxe)=0.67871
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
.nodeset v(xclkbuf.ede)=0.89625
.nodeset v(xclkbuf.xqde1.t)=5.5639
.nodeset v(xclkbuf.dep)=1.8152
.nodeset v(xclkbuf.xqde2.t)=5.5639
.nodeset v(xclkbuf.sde)=0.016956
.nodeset v(xclkbuf.dom)=1.8152
.nodeset v(xclkbuf.edo)=0.89625
.nodeset v(xclkbuf.xqdo1.t)=5.5639
.nodeset v(xclkbuf.dop)=1.8152
.nodeset v(xclkbuf.xqdo2.t)=5.5639
.nodeset v(xclkbuf.sdo)=0.016956
.nodeset v(cke_n)=2.2047
.nodeset v(xclkbuf.fe)=0.90823
.nodeset v(xclkbuf.xqef1.t)=6.0455
.nodeset v(cke_p)=2.2047
.nodeset v(xclkbuf.xqef2.t)=6.0455
.nodeset v(xclkbuf.se)=0.97327
.nodeset v(xclkbuf.xqes1.t)=6.5435
.nodeset v(xclkbuf.xqes2.t)=6.5435
.nodeset v(xclkbuf.rkef)=0.707
.nodeset v(xclkbuf.kef)=0.01633
.nodeset v(xclkbuf.rkes)=0.76941
.nodeset v(xclkbuf.kes)=0.016547
.nodeset v(xclkbuf.res3)=0.7656
.nodeset v(xclkbuf.nes3)=0.016534
.nodeset v(xclkbuf.ref3)=0.90823
.nodeset v(xclkbuf.nef3)=0.56496
.nodeset v(xclkbuf.res2)=0.97327
.nodeset v(xclkbuf.nes2)=0.5675
.nodeset v(xclkbuf.ref2)=0.7038
.nodeset v(xclkbuf.nef2)=0.016318
.nodeset v(xclkbuf.res1)=0.97327
.nodeset v(xclkbuf.nes1)=0.5675
.nodeset v(xclkbuf.ref1)=0.70488
.nodeset v(xclkbuf.nef1)=0.016322
.nodeset v(xclkbuf.res0)=0.97327
.nodeset v(xclkbuf.nes0)=0.5675
.nodeset v(xclkbuf.ref0)=0.707
.nodeset v(xclkbuf.nef0)=0.01633
.nodeset v(cko_n)=2.2047
.nodeset v(xclkbuf.fo)=0.90823
.nodeset v(xclkbuf.xqof1.t)=6.0455
.nodeset v(cko_p)=2.2047
.nodeset v(xclkbuf.xqof2.t)=6.0455
.nodeset v(xclkbuf.so)=0.97327
.nodeset v(xclkbuf.xqos1.t)=6.5435
.nodeset v(xclkbuf.xqos2.t)=6.5435
.nodeset v(xclkbuf.rkof)=0.707
.nodeset v(xclkbuf.kof)=0.01633
.nodeset v(xclkbuf.rkos)=0.76941
.nodeset v(xclkbuf.kos)=0.016547
.nodeset v(xclkbuf.ros3)=0.7656
.nodeset v(xclkbuf.nos3)=0.016534
.nodeset v(xclkbuf.rof3)=0.90823
.nodeset v(xclkbuf.nof3)=0.56496
.nodeset v(xclkbuf.trim3b)=7.4073e-08
.nodeset v(xclkbuf.ros2)=0.97327
.nodeset v(xclkbuf.nos2)=0.5675
.nodeset v(xclkbuf.rof2)=0.7038
.nodeset v(xclkbuf.nof2)=0.016318
.nodeset v(xclkbuf.trim2b)=1.2
.nodeset v(xclkbuf.ros1)=0.97327
.nodeset v(xclkbuf.nos1)=0.5675
.nodeset v(xclkbuf.rof1)=0.70488
.nodeset v(xclkbuf.nof1)=0.016322
.nodeset v(xclkbuf.trim1b)=1.2
.nodeset v(xclkbuf.ros0)=0.97327
.nodeset v(xclkbuf.nos0)=0.5675
.nodeset v(xclkbuf.rof0)=0.707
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
.nodeset v(xhalves.xdfea.tap1_bit2)=0.42124
.nodeset v(xhalves.xdfea.tap2_bit1)=0.42167
.nodeset v(xhalves.xdfea.tap2_bit4)=0.42167
.nodeset v(xhalves.xdfea.clock_drain_p)=0.85346
.nodeset v(xhalves.xdfea.main_drain)=0.72328
.nodeset v(xhalves.xdfea.slave_tail)=0.47832
.nodeset v(xhalves.xdfea.master_tail)=0.62721
.nodeset v(xhalves.xdfea.tap2_dac)=0.93778
.nodeset v(xhalves.xdfea.tap2_bit3)=0.42167
.nodeset v(xhalves.xdfea.tap1_bit4)=0.42124
.nodeset v(qa_n)=2.1102
.nodeset v(xhalves.xdfea.q_shift_n)=1.9353
.nodeset v(xhalves.xdfea.clock_drain_n)=0.85346
.nodeset v(xhalves.xdfea.tap1_bit5)=0.42124
.nodeset v(xhalves.xdfea.tap1_dac)=0.91914
.nodeset v(xhalves.xdfea.tap1_bit3)=0.42124
.nodeset v(xhalves.xdfea.tap2_bit2)=0.42167
.nodeset v(xhalves.xdfea.master_low_p)=2.0786
.nodeset v(xhalves.xdfea.vbias)=1.4195
.nodeset v(xhalves.xdfea.master_shift_n)=2.2506
.nodeset v(xhalves.xdfea.master_shift_p)=2.3129
.nodeset v(xhalves.xdfea.master_p)=2.4414
.nodeset v(xhalves.xdfea.tap2_bit0)=0.42167
.nodeset v(xhalves.xdfea.clock_slave_n)=1.3167
.nodeset v(sum_ap)=2.303
.nodeset v(xhalves.xdfea.tap1_bit1)=0.42124
.nodeset v(xhalves.xdfea.clock_slave_p)=1.3167
.nodeset v(qa_p)=2.3239
.nodeset v(xhalves.xdfea.q_shift_p)=2.1232
.nodeset v(xhalves.xdfea.master_n)=2.3731
.nodeset v(sum_an)=2.303
.nodeset v(xhalves.xdfea.master_low_n)=2.0292
.nodeset v(xhalves.xdfea.tap1_bit0)=0.42124
.nodeset v(xhalves.xdfea.clock_low_n)=1.5213
.nodeset v(xhalves.xdfea.main_emitter_p)=1.229
.nodeset v(xhalves.xdfea.clock_master_n)=1.4277
.nodeset v(xhalves.xdfea.clock_low_p)=1.5213
.nodeset v(xhalves.xdfea.clock_master_p)=1.4277
.nodeset v(xhalves.xdfea.main_emitter_n)=1.229
.nodeset v(qb_p)=2.3239
.nodeset v(xhalves.xdfea.tap1_tail)=1.8235
.nodeset v(xhalves.xdfea.xqtap1_p.t)=9.21e-06
.nodeset v(xhalves.xdfea.master_hold)=1.5154
.nodeset v(xhalves.xdfea.xqmaster_hold_p.t)=1.1692
.nodeset v(xhalves.xdfea.xqmaster_hold_p2.t)=1.1692
.nodeset v(xhalves.xdfea.xqmaster_hold_p3.t)=1.1692
.nodeset v(xhalves.xdfea.xqmaster_hold_p4.t)=1.1692
.nodeset v(xhalves.xdfea.xqmaster_clock_hold1.t)=1.34
.nodeset v(xhalves.xdfea.xqmaster_clock_hold2.t)=1.34
.nodeset v(xhalves.xdfea.xqmaster_clock_hold3.t)=1.34
.nodeset v(xhalves.xdfea.xqmaster_clock_hold4.t)=1.34
.nodeset v(xhalves.xdfea.master_track)=1.5026
.nodeset v(xhalves.xdfea.xqmaster_clock_track1.t)=1.3199
.nodeset v(xhalves.xdfea.xqmaster_clock_track2.t)=1.3199
.nodeset v(xhalves.xdfea.xqmaster_clock_track3.t)=1.3199
.nodeset v(xhalves.xdfea.xqmaster_clock_track4.t)=1.3199
.nodeset v(xhalves.xdfea.slave_hold)=1.285
.nodeset v(xhalves.xdfea.xqslave_clock_hold1.t)=3.7293
.nodeset v(xhalves.xdfea.xqslave_clock_hold2.t)=3.7293
.nodeset v(xhalves.xdfea.slave_track)=1.2477
.nodeset v(xhalves.xdfea.xqslave_track_p.t)=3.2826
.nodeset v(xhalves.xdfea.xqslave_track_p2.t)=3.2826
.nodeset v(xhalves.xdfea.xqclock_follower_p.t)=3.7569
.nodeset v(xhalves.xdfea.xqclock_follower_p2.t)=3.7569
.nodeset v(xhalves.xdfea.xqmaster_hold_n.t)=0.1332
.nodeset v(xhalves.xdfea.xqmaster_hold_n2.t)=0.1332
.nodeset v(xhalves.xdfea.xqmaster_hold_n3.t)=0.1332
.nodeset v(xhalves.xdfea.xqmaster_hold_n4.t)=0.1332
.nodeset v(xhalves.xdfea.xqmain_n.t)=7.9744
.nodeset v(xhalves.xdfea.xqslave_hold_n.t)=0.0059905
.nodeset v(xhalves.xdfea.xqslave_hold_n2.t)=0.0059905
.nodeset v(xhalves.xdfea.xqtap1_cascode.t)=1.7388e-05
.nodeset v(xhalves.xdfea.xqslave_hold_p.t)=3.8055
.nodeset v(xhalves.xdfea.xqslave_hold_p2.t)=3.8055
.nodeset v(xhalves.xdfea.xqmaster_track_n.t)=1.4161
.nodeset v(xhalves.xdfea.xqmaster_track_n2.t)=1.4161
.nodeset v(xhalves.xdfea.tap2_tail)=1.8421
.nodeset v(xhalves.xdfea.xqtap2_n.t)=1.3782e-09
.nodeset v(xhalves.xdfea.xqclock_follower_n.t)=3.7569
.nodeset v(xhalves.xdfea.xqclock_follower_n2.t)=3.7569
.nodeset v(xhalves.xdfea.xqmain_p.t)=7.9744
.nodeset v(qb_n)=2.1102
.nodeset v(xhalves.xdfea.xqtap1_n.t)=2.8297e-09
.nodeset v(xhalves.xdfea.xqslave_track_n.t)=0.85345
.nodeset v(xhalves.xdfea.xqslave_track_n2.t)=0.85345
.nodeset v(xhalves.xdfea.xqtap2_p.t)=4.3586e-06
.nodeset v(xhalves.xdfea.xqslave_clock_track1.t)=3.5436
.nodeset v(xhalves.xdfea.xqslave_clock_track2.t)=3.5436
.nodeset v(xhalves.xdfea.xqtap2_cascode.t)=8.5562e-06
.nodeset v(xhalves.xdfea.xqmaster_track_p.t)=1.3085
.nodeset v(xhalves.xdfea.xqmaster_track_p2.t)=1.3085
.nodeset v(xhalves.xdfeb.tap1_bit2)=0.42124
.nodeset v(xhalves.xdfeb.tap2_bit1)=0.42167
.nodeset v(xhalves.xdfeb.tap2_bit4)=0.42167
.nodeset v(xhalves.xdfeb.clock_drain_p)=0.85346
.nodeset v(xhalves.xdfeb.main_drain)=0.72328
.nodeset v(xhalves.xdfeb.slave_tail)=0.47832
.nodeset v(xhalves.xdfeb.master_tail)=0.62721
.nodeset v(xhalves.xdfeb.tap2_dac)=0.93778
.nodeset v(xhalves.xdfeb.tap2_bit3)=0.42167
.nodeset v(xhalves.xdfeb.tap1_bit4)=0.42124
.nodeset v(xhalves.xdfeb.q_shift_n)=1.9353
.nodeset v(xhalves.xdfeb.clock_drain_n)=0.85346
.nodeset v(xhalves.xdfeb.tap1_bit5)=0.42124
.nodeset v(xhalves.xdfeb.tap1_dac)=0.91914
.nodeset v(xhalves.xdfeb.tap1_bit3)=0.42124
.nodeset v(xhalves.xdfeb.tap2_bit2)=0.42167
.nodeset v(xhalves.xdfeb.master_low_p)=2.0786
.nodeset v(xhalves.xdfeb.vbias)=1.4195
.nodeset v(xhalves.xdfeb.master_shift_n)=2.2506
.nodeset v(xhalves.xdfeb.master_shift_p)=2.3129
.nodeset v(xhalves.xdfeb.master_p)=2.4414
.nodeset v(xhalves.xdfeb.tap2_bit0)=0.42167
.nodeset v(xhalves.xdfeb.clock_slave_n)=1.3167
.nodeset v(xhalves.sum_bp)=2.303
.nodeset v(xhalves.xdfeb.tap1_bit1)=0.42124
.nodeset v(xhalves.xdfeb.clock_slave_p)=1.3167
.nodeset v(xhalves.xdfeb.q_shift_p)=2.1232
.nodeset v(xhalves.xdfeb.master_n)=2.3731
.nodeset v(xhalves.sum_bn)=2.303
.nodeset v(xhalves.xdfeb.master_low_n)=2.0292
.nodeset v(xhalves.xdfeb.tap1_bit0)=0.42124
.nodeset v(xhalves.xdfeb.clock_low_n)=1.5213
.nodeset v(xhalves.xdfeb.main_emitter_p)=1.229
.nodeset v(xhalves.xdfeb.clock_master_n)=1.4277
.nodeset v(xhalves.xdfeb.clock_low_p)=1.5213
.nodeset v(xhalves.xdfeb.clock_master_p)=1.4277
.nodeset v(xhalves.xdfeb.main_emitter_n)=1.229
.nodeset v(xhalves.xdfeb.tap1_tail)=1.8235
.nodeset v(xhalves.xdfeb.xqtap1_p.t)=9.21e-06
.nodeset v(xhalves.xdfeb.master_hold)=1.5154
.nodeset v(xhalves.xdfeb.xqmaster_hold_p.t)=1.1692
.nodeset v(xhalves.xdfeb.xqmaster_hold_p2.t)=1.1692
.nodeset v(xhalves.xdfeb.xqmaster_hold_p3.t)=1.1692
.nodeset v(xhalves.xdfeb.xqmaster_hold_p4.t)=1.1692
.nodeset v(xhalves.xdfeb.xqmaster_clock_hold1.t)=1.34
.nodeset v(xhalves.xdfeb.xqmaster_clock_hold2.t)=1.34
.nodeset v(xhalves.xdfeb.xqmaster_clock_hold3.t)=1.34
.nodeset v(xhalves.xdfeb.xqmaster_clock_hold4.t)=1.34
.nodeset v(xhalves.xdfeb.master_track)=1.5026
.nodeset v(xhalves.xdfeb.xqmaster_clock_track1.t)=1.3199
.nodeset v(xhalves.xdfeb.xqmaster_clock_track2.t)=1.3199
.nodeset v(xhalves.xdfeb.xqmaster_clock_track3.t)=1.3199
.nodeset v(xhalves.xdfeb.xqmaster_clock_track4.t)=1.3199
.nodeset v(xhalves.xdfeb.slave_hold)=1.285
.nodeset v(xhalves.xdfeb.xqslave_clock_hold1.t)=3.7293
.nodeset v(xhalves.xdfeb.xqslave_clock_hold2.t)=3.7293
.nodeset v(xhalves.xdfeb.slave_track)=1.2477
.nodeset v(xhalves.xdfeb.xqslave_track_p.t)=3.2826
.nodeset v(xhalves.xdfeb.xqslave_track_p2.t)=3.2826
.nodeset v(xhalves.xdfeb.xqclock_follower_p.t)=3.7569
.nodeset v(xhalves.xdfeb.xqclock_follower_p2.t)=3.7569
.nodeset v(xhalves.xdfeb.xqmaster_hold_n.t)=0.1332
.nodeset v(xhalves.xdfeb.xqmaster_hold_n2.t)=0.1332
.nodeset v(xhalves.xdfeb.xqmaster_hold_n3.t)=0.1332
.nodeset v(xhalves.xdfeb.xqmaster_hold_n4.t)=0.1332
.nodeset v(xhalves.xdfeb.xqmain_n.t)=7.9744
.nodeset v(xhalves.xdfeb.xqslave_hold_n.t)=0.0059905
.nodeset v(xhalves.xdfeb.xqslave_hold_n2.t)=0.0059905
.nodeset v(xhalves.xdfeb.xqtap1_cascode.t)=1.7388e-05
.nodeset v(xhalves.xdfeb.xqslave_hold_p.t)=3.8055
.nodeset v(xhalves.xdfeb.xqslave_hold_p2.t)=3.8055
.nodeset v(xhalves.xdfeb.xqmaster_track_n.t)=1.4161
.nodeset v(xhalves.xdfeb.xqmaster_track_n2.t)=1.4161
.nodeset v(xhalves.xdfeb.tap2_tail)=1.8421
.nodeset v(xhalves.xdfeb.xqtap2_n.t)=1.3782e-09
.nodeset v(xhalves.xdfeb.xqclock_follower_n.t)=3.7569
.nodeset v(xhalves.xdfeb.xqclock_follower_n2.t)=3.7569
.nodeset v(xhalves.xdfeb.xqmain_p.t)=7.9744
.nodeset v(xhalves.xdfeb.xqtap1_n.t)=2.8297e-09
.nodeset v(xhalves.xdfeb.xqslave_track_n.t)=0.85345
.nodeset v(xhalves.xdfeb.xqslave_track_n2.t)=0.85345
.nodeset v(xhalves.xdfeb.xqtap2_p.t)=4.3586e-06
.nodeset v(xhalves.xdfeb.xqslave_clock_track1.t)=3.5436
.nodeset v(xhalves.xdfeb.xqslave_clock_track2.t)=3.5436
.nodeset v(xhalves.xdfeb.xqtap2_cascode.t)=8.5562e-06
.nodeset v(xhalves.xdfeb.xqmaster_track_p.t)=1.3085
.nodeset v(xhalves.xdfeb.xqmaster_track_p2.t)=1.3085
.nodeset v(xhalves.xerr.vthreshold)=2.2985
.nodeset v(xhalves.xerr.vbias)=1.4171
.nodeset v(xhalves.xerr.pre_p)=2.2798
.nodeset v(xhalves.xerr.pre_n)=2.3519
.nodeset v(xhalves.xerr.pre_emitter_p)=1.4797
.nodeset v(xhalves.xerr.xqpre_p.t)=2.6782
.nodeset v(xhalves.xerr.pre_emitter_n)=1.4796
.nodeset v(xhalves.xerr.xqpre_n.t)=2.4546
.nodeset v(xhalves.xerr.pre_drain)=0.69119
.nodeset v(xhalves.xerr.threshold_tail)=1.4952
.nodeset v(xhalves.xerr.xqthreshold.t)=1.2909
.nodeset v(xhalves.xerr.threshold_dac)=0.6139
.nodeset v(xhalves.xerr.xqthreshold_cascode.t)=1.4517
.nodeset v(xhalves.xerr.dac_feed)=0.5707
.nodeset v(xhalves.xerr.dac_gate)=0.44779
.nodeset v(xhalves.xerr.dlev_bit0)=0.4243
.nodeset v(xhalves.xerr.dlev_bit1)=0.42431
.nodeset v(xhalves.xerr.dlev_bit2)=0.42431
.nodeset v(xhalves.xerr.dlev_bit3)=0.42431
.nodeset v(xhalves.xerr.dlev_bit4)=0.42431
.nodeset v(xhalves.xerr.dlev_bit5)=0.0014946
.nodeset v(xhalves.xerr.clock_emitter_p)=1.5213
.nodeset v(xhalves.xerr.xqclock_follower_p.t)=3.7622
.nodeset v(xhalves.xerr.clock_emitter_n)=1.5213
.nodeset v(xhalves.xerr.xqclock_follower_n.t)=3.7622
.nodeset v(xhalves.xerr.clock_low_p)=1.3523
.nodeset v(xhalves.xerr.clock_low_n)=1.3523
.nodeset v(xhalves.xerr.clock_drain_p)=0.85903
.nodeset v(xhalves.xerr.clock_drain_n)=0.85903
.nodeset v(xhalves.xerr.pre_shift_p)=2.1418
.nodeset v(xhalves.xerr.pre_shift_n)=2.2078
.nodeset v(xhalves.xerr.master_p)=2.2224
.nodeset v(xhalves.xerr.master_shift_p)=2.1258
.nodeset v(xhalves.xerr.master_n)=2.3702
.nodeset v(xhalves.xerr.master_shift_n)=2.2657
.nodeset v(xhalves.xerr.master_low_p)=2.087
.nodeset v(xhalves.xerr.master_low_n)=2.2229
.nodeset v(err_p)=2.1314
.nodeset v(xhalves.xerr.q_shift_p)=2.0227
.nodeset v(err_n)=2.3347
.nodeset v(xhalves.xerr.q_shift_n)=2.2131
.nodeset v(xhalves.xerr.master_track)=1.3832
.nodeset v(xhalves.xerr.xqmaster_track_p.t)=0.34024
.nodeset v(xhalves.xerr.xqmaster_track_n.t)=2.6702
.nodeset v(xhalves.xerr.master_hold)=1.4374
.nodeset v(xhalves.xerr.xqmaster_hold_p.t)=0.022842
.nodeset v(xhalves.xerr.xqmaster_hold_n.t)=2.7578
.nodeset v(xhalves.xerr.master_tail)=0.54688
.nodeset v(xhalves.xerr.xqmaster_clock_track1.t)=1.4766
.nodeset v(xhalves.xerr.xqmaster_clock_track2.t)=1.4766
.nodeset v(xhalves.xerr.xqmaster_clock_hold1.t)=1.5771
.nodeset v(xhalves.xerr.xqmaster_clock_hold2.t)=1.5771
.nodeset v(xhalves.xerr.slave_track)=1.384
.nodeset v(xhalves.xerr.xqslave_track_p.t)=0.040535
.nodeset v(xhalves.xerr.xqslave_track_n.t)=3.4803
.nodeset v(xhalves.xerr.slave_hold)=1.374
.nodeset v(xhalves.xerr.xqslave_hold_p.t)=0.0052144
.nodeset v(xhalves.xerr.xqslave_hold_n.t)=3.5526
.nodeset v(xhalves.xerr.slave_tail)=0.53781
.nodeset v(xhalves.xerr.xqslave_clock_track1.t)=1.9902
.nodeset v(xhalves.xerr.xqslave_clock_track2.t)=1.9902
.nodeset v(xhalves.xerr.xqslave_clock_hold1.t)=1.9654
.nodeset v(xhalves.xerr.xqslave_clock_hold2.t)=1.9654
.nodeset v(xhalves.xerrdummy.vthreshold)=2.2985
.nodeset v(xhalves.xerrdummy.vbias)=1.4171
.nodeset v(xhalves.xerrdummy.pre_p)=2.2798
.nodeset v(xhalves.xerrdummy.pre_n)=2.3519
.nodeset v(xhalves.xerrdummy.pre_emitter_p)=1.4797
.nodeset v(xhalves.xerrdummy.xqpre_p.t)=2.6782
.nodeset v(xhalves.xerrdummy.pre_emitter_n)=1.4796
.nodeset v(xhalves.xerrdummy.xqpre_n.t)=2.4546
.nodeset v(xhalves.xerrdummy.pre_drain)=0.69119
.nodeset v(xhalves.xerrdummy.threshold_tail)=1.4952
.nodeset v(xhalves.xerrdummy.xqthreshold.t)=1.2909
.nodeset v(xhalves.xerrdummy.threshold_dac)=0.6139
.nodeset v(xhalves.xerrdummy.xqthreshold_cascode.t)=1.4517
.nodeset v(xhalves.xerrdummy.dac_feed)=0.5707
.nodeset v(xhalves.xerrdummy.dac_gate)=0.44779
.nodeset v(xhalves.xerrdummy.dlev_bit0)=0.4243
.nodeset v(xhalves.xerrdummy.dlev_bit1)=0.42431
.nodeset v(xhalves.xerrdummy.dlev_bit2)=0.42431
.nodeset v(xhalves.xerrdummy.dlev_bit3)=0.42431
.nodeset v(xhalves.xerrdummy.dlev_bit4)=0.42431
.nodeset v(xhalves.xerrdummy.dlev_bit5)=0.0014946
.nodeset v(xhalves.xerrdummy.clock_emitter_p)=1.5213
.nodeset v(xhalves.xerrdummy.xqclock_follower_p.t)=3.7622
.nodeset v(xhalves.xerrdummy.clock_emitter_n)=1.5213
.nodeset v(xhalves.xerrdummy.xqclock_follower_n.t)=3.7622
.nodeset v(xhalves.xerrdummy.clock_low_p)=1.3523
.nodeset v(xhalves.xerrdummy.clock_low_n)=1.3523
.nodeset v(xhalves.xerrdummy.clock_drain_p)=0.85903
.nodeset v(xhalves.xerrdummy.clock_drain_n)=0.85903
.nodeset v(xhalves.xerrdummy.pre_shift_p)=2.1418
.nodeset v(xhalves.xerrdummy.pre_shift_n)=2.2078
.nodeset v(xhalves.xerrdummy.master_collector)=2.3709
.nodeset v(xhalves.xerrdummy.master_track)=1.3838
.nodeset v(xhalves.xerrdummy.xqmaster_track_p.t)=0.33281
.nodeset v(xhalves.xerrdummy.xqmaster_track_n.t)=3.1253
.nodeset v(xhalves.xerrdummy.master_tail)=0.54719
.nodeset v(xhalves.xerrdummy.xqmaster_clock_track.t)=1.5729
.nodeset v(xhalves.xerrdummy.clock_collector)=1.6484
.nodeset v(xhalves.xerrdummy.xqmaster_clock_hold.t)=2.1035
.nodeset v(xhalves.xerrdummy.slave_tail)=0.53858
.nodeset v(xhalves.xerrdummy.xqslave_clock_track.t)=2.7964
.nodeset v(xhalves.xerrdummy.xqslave_clock_hold.t)=2.7967
.nodeset v(xhalves.xerrdummy.xqcollector_diode.t)=5.9132
.nodeset v(xhalves.xdivdummy.kep)=1.5138
.nodeset v(xhalves.xdivdummy.xqfp.t)=4.6473
.nodeset v(xhalves.xdivdummy.ken)=1.5138
.nodeset v(xhalves.xdivdummy.xqfn.t)=4.6473
.nodeset v(xhalves.xdivdummy.ksp)=1.41
.nodeset v(xhalves.xdivdummy.ksn)=1.41
.nodeset v(xhalves.xdivdummy.clock_collector)=1.6089
.nodeset v(xhalves.xdivdummy.clock_tail)=0.59624
.nodeset v(xhalves.xdivdummy.xqcp.t)=2.8585
.nodeset v(xhalves.xdivdummy.xqcn.t)=2.8585
.nodeset v(xhalves.xdivdummy.xqcollector_diode.t)=13.507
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
.nodeset v(xdmxa.c2n)=2.139
.nodeset v(xdmxa.s2p)=1.6692
.nodeset v(xdmxa.xqf2p.t)=3.1419
.nodeset v(xdmxa.s2n)=1.3176
.nodeset v(xdmxa.xqf2n.t)=3.5216
.nodeset v(xdmxa.k2p)=1.5603
.nodeset v(xdmxa.k2n)=1.2318
.nodeset v(xdmxa.l1p)=2.4796
.nodeset v(xdmxa.l1n)=2.263
.nodeset v(xdmxa.xl1.shift_dp)=2.2692
.nodeset v(xdmxa.xl1.shift_dn)=2.0612
.nodeset v(xdmxa.xl1.shift_qp)=2.3213
.nodeset v(xdmxa.xl1.shift_qn)=2.1186
.nodeset v(xdmxa.xl1.ds)=1.4454
.nodeset v(xdmxa.xl1.xqsp.t)=2.5385
.nodeset v(xdmxa.xl1.xqsn.t)=0.0016064
.nodeset v(xdmxa.xl1.dh)=1.8256
.nodeset v(xdmxa.xl1.xqhp.t)=7.0357e-06
.nodeset v(xdmxa.xl1.xqhn.t)=4.8381e-09
.nodeset v(xdmxa.xl1.tail)=0.7361
.nodeset v(xdmxa.xl1.xqcp.t)=2.2066
.nodeset v(xdmxa.xl1.xqcn.t)=1.7526e-05
.nodeset v(xdmxa.l4p)=2.3712
.nodeset v(xdmxa.l4n)=2.3712
.nodeset v(xdmxa.xl4.shift_dp)=2.27
.nodeset v(xdmxa.xl4.shift_dn)=2.0612
.nodeset v(xdmxa.xl4.shift_qp)=2.2189
.nodeset v(xdmxa.xl4.shift_qn)=2.2189
.nodeset v(xdmxa.xl4.ds)=1.7742
.nodeset v(xdmxa.xl4.xqsp.t)=9.6194e-06
.nodeset v(xdmxa.xl4.xqsn.t)=3.5452e-09
.nodeset v(xdmxa.xl4.dh)=1.4176
.nodeset v(xdmxa.xl4.xqhp.t)=1.4808
.nodeset v(xdmxa.xl4.xqhn.t)=1.4808
.nodeset v(xdmxa.xl4.tail)=0.73602
.nodeset v(xdmxa.xl4.xqcp.t)=1.6748e-05
.nodeset v(xdmxa.xl4.xqcn.t)=2.1204
.nodeset v(xdmxb.c2n)=2.139
.nodeset v(xdmxb.s2p)=1.6692
.nodeset v(xdmxb.xqf2p.t)=3.1419
.nodeset v(xdmxb.s2n)=1.3176
.nodeset v(xdmxb.xqf2n.t)=3.5216
.nodeset v(xdmxb.k2p)=1.5603
.nodeset v(xdmxb.k2n)=1.2318
.nodeset v(xdmxb.l1p)=2.4796
.nodeset v(xdmxb.l1n)=2.263
.nodeset v(xdmxb.xl1.shift_dp)=2.2692
.nodeset v(xdmxb.xl1.shift_dn)=2.0612
.nodeset v(xdmxb.xl1.shift_qp)=2.3213
.nodeset v(xdmxb.xl1.shift_qn)=2.1186
.nodeset v(xdmxb.xl1.ds)=1.4454
.nodeset v(xdmxb.xl1.xqsp.t)=2.5385
.nodeset v(xdmxb.xl1.xqsn.t)=0.0016064
.nodeset v(xdmxb.xl1.dh)=1.8256
.nodeset v(xdmxb.xl1.xqhp.t)=7.0357e-06
.nodeset v(xdmxb.xl1.xqhn.t)=4.8381e-09
.nodeset v(xdmxb.xl1.tail)=0.7361
.nodeset v(xdmxb.xl1.xqcp.t)=2.2066
.nodeset v(xdmxb.xl1.xqcn.t)=1.7526e-05
.nodeset v(xdmxb.l4p)=2.3712
.nodeset v(xdmxb.l4n)=2.3712
.nodeset v(xdmxb.xl4.shift_dp)=2.27
.nodeset v(xdmxb.xl4.shift_dn)=2.0612
.nodeset v(xdmxb.xl4.shift_qp)=2.2189
.nodeset v(xdmxb.xl4.shift_qn)=2.2189
.nodeset v(xdmxb.xl4.ds)=1.7742
.nodeset v(xdmxb.xl4.xqsp.t)=9.6194e-06
.nodeset v(xdmxb.xl4.xqsn.t)=3.5452e-09
.nodeset v(xdmxb.xl4.dh)=1.4176
.nodeset v(xdmxb.xl4.xqhp.t)=1.4808
.nodeset v(xdmxb.xl4.xqhn.t)=1.4808
.nodeset v(xdmxb.xl4.tail)=0.73602
.nodeset v(xdmxb.xl4.xqcp.t)=1.6748e-05
.nodeset v(xdmxb.xl4.xqcn.t)=2.1204
.nodeset v(xdmxe.c2n)=2.139
.nodeset v(xdmxe.s2p)=1.6692
.nodeset v(xdmxe.xqf2p.t)=3.1419
.nodeset v(xdmxe.s2n)=1.3176
.nodeset v(xdmxe.xqf2n.t)=3.5216
.nodeset v(xdmxe.k2p)=1.5603
.nodeset v(xdmxe.k2n)=1.2318
.nodeset v(xdmxe.l1p)=2.2631
.nodeset v(xdmxe.l1n)=2.4795
.nodeset v(xdmxe.xl1.shift_dp)=2.082
.nodeset v(xdmxe.xl1.shift_dn)=2.2798
.nodeset v(xdmxe.xl1.shift_qp)=2.1186
.nodeset v(xdmxe.xl1.shift_qn)=2.3213
.nodeset v(xdmxe.xl1.ds)=1.456
.nodeset v(xdmxe.xl1.xqsp.t)=0.0023402
.nodeset v(xdmxe.xl1.xqsn.t)=2.5053
.nodeset v(xdmxe.xl1.dh)=1.8256
.nodeset v(xdmxe.xl1.xqhp.t)=4.8495e-09
.nodeset v(xdmxe.xl1.xqhn.t)=7.0287e-06
.nodeset v(xdmxe.xl1.tail)=0.73613
.nodeset v(xdmxe.xl1.xqcp.t)=2.2394
.nodeset v(xdmxe.xl1.xqcn.t)=1.7506e-05
.nodeset v(xdmxe.l4p)=2.3712
.nodeset v(xdmxe.l4n)=2.3712
.nodeset v(xdmxe.xl4.shift_dp)=2.082
.nodeset v(xdmxe.xl4.shift_dn)=2.2806
.nodeset v(xdmxe.xl4.shift_qp)=2.2189
.nodeset v(xdmxe.xl4.shift_qn)=2.2189
.nodeset v(xdmxe.xl4.ds)=1.7848
.nodeset v(xdmxe.xl4.xqsp.t)=5.0816e-09
.nodeset v(xdmxe.xl4.xqsn.t)=9.4483e-06
.nodeset v(xdmxe.xl4.dh)=1.4176
.nodeset v(xdmxe.xl4.xqhp.t)=1.4808
.nodeset v(xdmxe.xl4.xqhn.t)=1.4808
.nodeset v(xdmxe.xl4.tail)=0.73602
.nodeset v(xdmxe.xl4.xqcp.t)=1.6919e-05
.nodeset v(xdmxe.xl4.xqcn.t)=2.1204
