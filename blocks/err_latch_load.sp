* err_latch_load: err_latch's summing-node input stage and clock input, the dummy on half B
.subckt err_latch_load sp sn ckp ckn dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib vcc vdd gnd

* bias reference
xmbias ib ib gnd gnd sg13_lv_nmos w=16u l=1u ng=4 ; same mirror as err_latch

* threshold stack bias
xrstack_top vcc vthreshold gnd rppd w=0.5u l=9.46u ; 5 kohm
xrstack_middle vthreshold vbias gnd rppd w=0.5u l=42.5u ; 22 kohm
xrstack_bottom vbias gnd gnd rppd w=0.5u l=68.8u ; 35.5 kohm
xcthreshold vthreshold gnd cap_cmim w=10u l=10u
xcbias vbias gnd cap_cmim w=10u l=10u

* preamplifier
xrpre_p vcc pre_p gnd rppd w=2u l=3.62u ; 500 ohm, as in err_latch
xrpre_n vcc pre_n gnd rppd w=2u l=3.62u
xqpre_p pre_n sp pre_emitter_p gnd npn13G2 Nx=1
xqpre_n pre_p sn pre_emitter_n gnd npn13G2 Nx=1
xrpre_degen_p pre_emitter_p pre_tail gnd rppd w=2u l=3.62u ; 500 ohm
xrpre_degen_n pre_emitter_n pre_tail gnd rppd w=2u l=3.62u
xrpre_drop pre_tail pre_drain gnd rppd w=2u l=9.07u ; 1.2 kohm
xmpre pre_drain ib gnd gnd sg13_lv_nmos w=80u l=1u ng=20 ; 0.5 mA

* threshold current into pre_p
* The DAC is kept so that pre_p sits where it sits in err_latch, and the preamplifier's
* base-collector capacitance on sn matches.
xqthreshold pre_p vthreshold threshold_tail gnd npn13G2 Nx=1
xqthreshold_cascode threshold_tail vbias threshold_dac gnd npn13G2 Nx=1

* threshold DAC reference, as in err_latch
xmdac_feed dac_feed ib gnd gnd sg13_lv_nmos w=16u l=1u ng=4
xmdac_feed_load dac_feed dac_feed vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xmdac_copy dac_gate dac_feed vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xmdac_ref dac_gate dac_gate gnd gnd sg13_lv_nmos w=16.8u l=1u ng=24
xcdac_gate dac_gate gnd cap_cmim w=40u l=40u

* threshold DAC
xmdlev_source0 threshold_dac dac_gate dlev_bit0 gnd sg13_lv_nmos w=0.7u l=1u ng=1
xmdlev_switch0 dlev_bit0 dlev0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmdlev_source1 threshold_dac dac_gate dlev_bit1 gnd sg13_lv_nmos w=1.4u l=1u ng=2
xmdlev_switch1 dlev_bit1 dlev1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmdlev_source2 threshold_dac dac_gate dlev_bit2 gnd sg13_lv_nmos w=2.8u l=1u ng=4
xmdlev_switch2 dlev_bit2 dlev2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4
xmdlev_source3 threshold_dac dac_gate dlev_bit3 gnd sg13_lv_nmos w=5.6u l=1u ng=8
xmdlev_switch3 dlev_bit3 dlev3 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=8
xmdlev_source4 threshold_dac dac_gate dlev_bit4 gnd sg13_lv_nmos w=11.2u l=1u ng=16
xmdlev_switch4 dlev_bit4 dlev4 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=16
xmdlev_source5 threshold_dac dac_gate dlev_bit5 gnd sg13_lv_nmos w=22.4u l=1u ng=32
xmdlev_switch5 dlev_bit5 dlev5 gnd gnd sg13_lv_nmos w=64u l=0.13u ng=32

* clock level shift
xqclock_follower_p vcc ckp clock_emitter_p gnd npn13G2 Nx=1 ; 0.3 mA
xqclock_follower_n vcc ckn clock_emitter_n gnd npn13G2 Nx=1
xrclock_tap_p clock_emitter_p clock_low_p gnd rppd w=1u l=1.67u ; 500 ohm
xrclock_tap_n clock_emitter_n clock_low_n gnd rppd w=1u l=1.67u
xrclock_drop_p clock_low_p clock_drain_p gnd rppd w=0.5u l=2.6u ; 1.34 kohm
xrclock_drop_n clock_low_n clock_drain_n gnd rppd w=0.5u l=2.6u
xmclock_follower_p clock_drain_p ib gnd gnd sg13_lv_nmos w=48u l=1u ng=12
xmclock_follower_n clock_drain_n ib gnd gnd sg13_lv_nmos w=48u l=1u ng=12

* master latch input
* The sampling pair's bases load pre_p and pre_n as in err_latch, and it carries the master
* tail while the clock tracks. Nothing reads this copy's decision, so its collectors share one load.
xrshift_pre_p pre_p pre_shift_p gnd rppd w=0.5u l=11.3u ; same base shift as err_latch
xrshift_pre_n pre_n pre_shift_n gnd rppd w=0.5u l=11.3u
xrground_pre_p pre_shift_p gnd gnd rhigh w=0.5u l=28u
xrground_pre_n pre_shift_n gnd gnd rhigh w=0.5u l=28u
xcshift_pre_p pre_p pre_shift_p cap_cmim w=11.9u l=11.9u
xcshift_pre_n pre_n pre_shift_n cap_cmim w=11.9u l=11.9u
xrmaster_collector vcc master_collector gnd rppd w=2u l=2.97u ; 420 ohm, collectors near vcc - 0.25 V as in err_latch
xqmaster_track_p master_collector pre_shift_p master_track gnd npn13G2 Nx=1
xqmaster_track_n master_collector pre_shift_n master_track gnd npn13G2 Nx=1
xqmaster_clock_track master_track clock_low_n master_tail gnd npn13G2 Nx=2 ; two instances in err_latch
xqmaster_clock_hold clock_collector clock_low_p master_tail gnd npn13G2 Nx=2
xmmaster master_tail ib gnd gnd sg13_lv_nmos w=96u l=1u ng=24 ; 0.6 mA

* slave clock pair
xqslave_clock_track clock_collector clock_low_p slave_tail gnd npn13G2 Nx=2
xqslave_clock_hold clock_collector clock_low_n slave_tail gnd npn13G2 Nx=2
xmslave slave_tail ib gnd gnd sg13_lv_nmos w=128u l=1u ng=32 ; 0.8 mA

* A diode holds the shared collectors one VBE below vcc while their current swings between 0.8
* and 1.4 mA, close to the hold and slave pair emitters of err_latch.
xqcollector_diode vcc vcc clock_collector gnd npn13G2 Nx=2
.ends err_latch_load
