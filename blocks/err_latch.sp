* err_latch: summing-node flip-flop with a 6-bit threshold DAC in its preamplifier
.subckt err_latch sp sn ckp ckn qp qn dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 ib vcc vdd gnd

* bias reference
xmbias ib ib gnd gnd sg13_lv_nmos w=16u l=1u ng=4 ; 100 uA at about 0.43 V, 4 um fingers give 25 uA each

* threshold stack bias
xrstack_top vcc vthreshold gnd rppd w=0.5u l=9.46u ; 5 kohm, vthreshold at 0.92 vcc with 40 uA
xrstack_middle vthreshold vbias gnd rppd w=0.5u l=42.5u ; 22 kohm, vbias at 0.57 vcc
xrstack_bottom vbias gnd gnd rppd w=0.5u l=68.8u ; 35.5 kohm
xcthreshold vthreshold gnd cap_cmim w=10u l=10u
xcbias vbias gnd cap_cmim w=10u l=10u

* preamplifier
* A small degenerated pair keeps the summing node load to a few fF and the kickback off it.
xrpre_p vcc pre_p gnd rppd w=2u l=3.62u ; 500 ohm, gain near 0.75, keeps xqpre_n out of saturation at dlev 63
xrpre_n vcc pre_n gnd rppd w=2u l=3.62u
xqpre_p pre_n sp pre_emitter_p gnd npn13G2 Nx=1 ; 0.25 mA a side
xqpre_n pre_p sn pre_emitter_n gnd npn13G2 Nx=1
xrpre_degen_p pre_emitter_p pre_tail gnd rppd w=2u l=3.62u ; 500 ohm for +-0.25 V linear range
xrpre_degen_n pre_emitter_n pre_tail gnd rppd w=2u l=3.62u
xrpre_drop pre_tail pre_drain gnd rppd w=2u l=9.07u ; 1.2 kohm keeps the NMOS drain near 0.75 V
xmpre pre_drain ib gnd gnd sg13_lv_nmos w=80u l=1u ng=20 ; 0.5 mA

* threshold current into pre_p
* Two HBTs in series split the drop from pre_p to the DAC, so neither sees more than about 1 V.
xqthreshold pre_p vthreshold threshold_tail gnd npn13G2 Nx=1 ; up to 265 uA
xqthreshold_cascode threshold_tail vbias threshold_dac gnd npn13G2 Nx=1

* threshold DAC reference
* The DAC units are 0.7 um fingers, which mirrored the 4 um fingers of xmbias 12% low at tt and
* 29% low at ss_cold. They now mirror a diode of their own finger width, fed through a PMOS mirror.
xmdac_feed dac_feed ib gnd gnd sg13_lv_nmos w=16u l=1u ng=4 ; 100 uA, a copy of xmbias
xmdac_feed_load dac_feed dac_feed vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; 4 um fingers, one to one
xmdac_copy dac_gate dac_feed vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; matches xmdac_feed_load
xmdac_ref dac_gate dac_gate gnd gnd sg13_lv_nmos w=16.8u l=1u ng=24 ; 24 units, so 4.2 uA a unit
xcdac_gate dac_gate gnd cap_cmim w=40u l=40u ; holds the gate line while bits switch

* threshold DAC, 4.2 uA LSB
xmdlev_source0 threshold_dac dac_gate dlev_bit0 gnd sg13_lv_nmos w=0.7u l=1u ng=1 ; one 0.7 um finger a unit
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
xrclock_tap_p clock_emitter_p clock_low_p gnd rppd w=1u l=1.67u ; 500 ohm puts the clock pairs 0.15 V lower, under the shifted data bases
xrclock_tap_n clock_emitter_n clock_low_n gnd rppd w=1u l=1.67u
xrclock_drop_p clock_low_p clock_drain_p gnd rppd w=0.5u l=2.6u ; 1.34 kohm, the NMOS drain stays under 1.1 V
xrclock_drop_n clock_low_n clock_drain_n gnd rppd w=0.5u l=2.6u
xmclock_follower_p clock_drain_p ib gnd gnd sg13_lv_nmos w=48u l=1u ng=12
xmclock_follower_n clock_drain_n ib gnd gnd sg13_lv_nmos w=48u l=1u ng=12

* base level shift
* Every latch pair base hangs below the node that drives it, as in cml_latch, so that a device
* turning on under a low collector keeps 0.5 V at ss_hot. Each divider is rppd over rhigh (about
* 23 uA). Its capacitor is the base node's own times the resistors' ratio, so a small decision
* passes at once with the divider's DC gain. With 15 fF the master remembered its last state for a
* few hundred ps and missed 40 mV decisions. The shifts stop at 0.10 to 0.13 V, and the clock taps at
* 0.15 V, so that the tails keep their drain voltage at ss_cold.
xrshift_pre_p pre_p pre_shift_p gnd rppd w=0.5u l=11.3u ; 0.13 V
xrshift_pre_n pre_n pre_shift_n gnd rppd w=0.5u l=11.3u
xrground_pre_p pre_shift_p gnd gnd rhigh w=0.5u l=28u
xrground_pre_n pre_shift_n gnd gnd rhigh w=0.5u l=28u
xcshift_pre_p pre_p pre_shift_p cap_cmim w=11.9u l=11.9u ; about 210 fF, scaled with the divider ratio
xcshift_pre_n pre_n pre_shift_n cap_cmim w=11.9u l=11.9u
xrshift_master_p master_p master_shift_p gnd rppd w=0.5u l=7.9u ; 0.10 V for the master hold pair
xrshift_master_n master_n master_shift_n gnd rppd w=0.5u l=7.9u
xrground_master_p master_shift_p gnd gnd rhigh w=0.5u l=28u
xrground_master_n master_shift_n gnd gnd rhigh w=0.5u l=28u
xcshift_master_p master_p master_shift_p cap_cmim w=12.3u l=12.3u
xcshift_master_n master_n master_shift_n cap_cmim w=12.3u l=12.3u
xrshift2_master_p master_p master_low_p gnd rppd w=0.5u l=11.4u ; 0.13 V for the slave's sampling pair, whose collectors sit lower
xrshift2_master_n master_n master_low_n gnd rppd w=0.5u l=11.4u
xrground2_master_p master_low_p gnd gnd rhigh w=0.5u l=28u
xrground2_master_n master_low_n gnd gnd rhigh w=0.5u l=28u
xcshift2_master_p master_p master_low_p cap_cmim w=11.9u l=11.9u
xcshift2_master_n master_n master_low_n cap_cmim w=11.9u l=11.9u
xrshift_q_p qp q_shift_p gnd rppd w=0.5u l=9.4u ; 0.11 V
xrshift_q_n qn q_shift_n gnd rppd w=0.5u l=9.4u
xrground_q_p q_shift_p gnd gnd rhigh w=0.5u l=28u
xrground_q_n q_shift_n gnd gnd rhigh w=0.5u l=28u
xcshift_q_p qp q_shift_p cap_cmim w=12.2u l=12.2u
xcshift_q_n qn q_shift_n cap_cmim w=12.2u l=12.2u

* master latch, transparent while ckp is low
xrmaster_common vcc master_top gnd rppd w=2u l=0.89u ; 150 ohm puts the outputs near vcc - 0.18 V
xrmaster_p master_top master_p gnd rppd w=2u l=1.8u ; 267 ohm for 160 mV a side
xrmaster_n master_top master_n gnd rppd w=2u l=1.8u
xqmaster_track_p master_n pre_shift_p master_track gnd npn13G2 Nx=1 ; 0.6 mA
xqmaster_track_n master_p pre_shift_n master_track gnd npn13G2 Nx=1
xqmaster_hold_p master_n master_shift_p master_hold gnd npn13G2 Nx=1
xqmaster_hold_n master_p master_shift_n master_hold gnd npn13G2 Nx=1
xqmaster_clock_track1 master_track clock_low_n master_tail gnd npn13G2 Nx=1 ; clock pairs of four instances average their mismatch
xqmaster_clock_track2 master_track clock_low_n master_tail gnd npn13G2 Nx=1
xqmaster_clock_hold1 master_hold clock_low_p master_tail gnd npn13G2 Nx=1
xqmaster_clock_hold2 master_hold clock_low_p master_tail gnd npn13G2 Nx=1
xmmaster master_tail ib gnd gnd sg13_lv_nmos w=96u l=1u ng=24 ; 0.6 mA

* slave latch, transparent while ckp is high
xrslave_common vcc slave_top gnd rppd w=2u l=0.89u ; 150 ohm puts q near vcc - 0.22 V, close to dfe_half's outputs
xrslave_p slave_top qp gnd rppd w=2u l=1.67u ; 250 ohm for 200 mV a side into the demultiplexer
xrslave_n slave_top qn gnd rppd w=2u l=1.67u
xqslave_track_p qn master_low_p slave_track gnd npn13G2 Nx=1 ; 0.8 mA
xqslave_track_n qp master_low_n slave_track gnd npn13G2 Nx=1
xqslave_hold_p qn q_shift_p slave_hold gnd npn13G2 Nx=1
xqslave_hold_n qp q_shift_n slave_hold gnd npn13G2 Nx=1
xqslave_clock_track1 slave_track clock_low_p slave_tail gnd npn13G2 Nx=1
xqslave_clock_track2 slave_track clock_low_p slave_tail gnd npn13G2 Nx=1
xqslave_clock_hold1 slave_hold clock_low_n slave_tail gnd npn13G2 Nx=1
xqslave_clock_hold2 slave_hold clock_low_n slave_tail gnd npn13G2 Nx=1
xmslave slave_tail ib gnd gnd sg13_lv_nmos w=128u l=1u ng=32 ; 0.8 mA
.ends err_latch
