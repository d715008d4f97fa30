* dfe_half: resistive CML summer with two taps and its sampling flip-flop
.subckt dfe_half inp inn t1p t1n t2p t2n ckp ckn qp qn sump sumn
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 ib vcc vdd gnd

* bias reference
xmbias ib ib gnd gnd sg13_lv_nmos w=16u l=1u ng=4 ; 100 uA at about 0.43 V, 4 um fingers give 25 uA each

* cascode bias for the tap DACs
* The DAC cascodes sit on vbias so that the NMOS drains stay near 0.6 V whatever the code.
* At a low code the tap tail node would otherwise float up to the tap pair emitters, well above the lv limits.
* A diode-connected HBT here would track VBE better, but its operating point fails to converge at ff_cold.
xrcascode_top vcc vbias gnd rppd w=0.5u l=52.3u ; 27 kohm over 35.5 kohm puts vbias at 0.57 vcc with 40 uA
xrcascode_bottom vbias gnd gnd rppd w=0.5u l=68.8u
xccascode vbias gnd cap_cmim w=10u l=10u ; holds vbias against tap pair kick

* summer loads
xrload_p vcc sump gnd rppd w=2u l=2.06u ; 300 ohm, RC near 20 ps with 70 fF
xrload_n vcc sumn gnd rppd w=2u l=2.06u

* main pair
xqmain_p sumn inp main_emitter_p gnd npn13G2 Nx=1 ; 0.6 mA, Nx=1 keeps the collector small on the summing node
xqmain_n sump inn main_emitter_n gnd npn13G2 Nx=1
xrmain_degen_p main_emitter_p main_tail gnd rppd w=2u l=1.83u ; 270 ohm for a gain near 0.9 and +-0.3 V linear range
xrmain_degen_n main_emitter_n main_tail gnd rppd w=2u l=1.83u
xrmain_drop main_tail main_drain gnd rppd w=4u l=3.6u ; 250 ohm drops 0.3 V, so the NMOS drain stays near 0.45 V under the lower CTLE output
xmmain main_drain ib gnd gnd sg13_lv_nmos w=192u l=1u ng=48 ; 1.2 mA

* tap 1
xqtap1_p sump t1p tap1_tail gnd npn13G2 Nx=1 ; up to 260 uA, positive t1 pulls sump down
xqtap1_n sumn t1n tap1_tail gnd npn13G2 Nx=1
xqtap1_cascode tap1_tail vbias tap1_dac gnd npn13G2 Nx=1

* tap 1 DAC, 4.1 uA LSB
xmtap1_source0 tap1_dac ib tap1_bit0 gnd sg13_lv_nmos w=0.75u l=1u ng=1 ; one 0.75 um finger a unit
xmtap1_switch0 tap1_bit0 tap1_0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ; switch in the source keeps the same error on every bit
xmtap1_source1 tap1_dac ib tap1_bit1 gnd sg13_lv_nmos w=1.5u l=1u ng=2
xmtap1_switch1 tap1_bit1 tap1_1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmtap1_source2 tap1_dac ib tap1_bit2 gnd sg13_lv_nmos w=3u l=1u ng=4
xmtap1_switch2 tap1_bit2 tap1_2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4
xmtap1_source3 tap1_dac ib tap1_bit3 gnd sg13_lv_nmos w=6u l=1u ng=8
xmtap1_switch3 tap1_bit3 tap1_3 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=8
xmtap1_source4 tap1_dac ib tap1_bit4 gnd sg13_lv_nmos w=12u l=1u ng=16
xmtap1_switch4 tap1_bit4 tap1_4 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=16
xmtap1_source5 tap1_dac ib tap1_bit5 gnd sg13_lv_nmos w=24u l=1u ng=32
xmtap1_switch5 tap1_bit5 tap1_5 gnd gnd sg13_lv_nmos w=64u l=0.13u ng=32

* tap 2
xqtap2_p sump t2p tap2_tail gnd npn13G2 Nx=1 ; up to 130 uA
xqtap2_n sumn t2n tap2_tail gnd npn13G2 Nx=1
xqtap2_cascode tap2_tail vbias tap2_dac gnd npn13G2 Nx=1

* tap 2 DAC, same unit as tap 1
xmtap2_source0 tap2_dac ib tap2_bit0 gnd sg13_lv_nmos w=0.75u l=1u ng=1
xmtap2_switch0 tap2_bit0 tap2_0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xmtap2_source1 tap2_dac ib tap2_bit1 gnd sg13_lv_nmos w=1.5u l=1u ng=2
xmtap2_switch1 tap2_bit1 tap2_1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
xmtap2_source2 tap2_dac ib tap2_bit2 gnd sg13_lv_nmos w=3u l=1u ng=4
xmtap2_switch2 tap2_bit2 tap2_2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4
xmtap2_source3 tap2_dac ib tap2_bit3 gnd sg13_lv_nmos w=6u l=1u ng=8
xmtap2_switch3 tap2_bit3 tap2_3 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=8
xmtap2_source4 tap2_dac ib tap2_bit4 gnd sg13_lv_nmos w=12u l=1u ng=16
xmtap2_switch4 tap2_bit4 tap2_4 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=16

* clock level shift
xqclock_follower_p vcc ckp clock_low_p gnd npn13G2 Nx=1 ; 0.6 mA for about 15 mV/ps falling slew into 40 fF, two a side average their area draw
xqclock_follower_p2 vcc ckp clock_low_p gnd npn13G2 Nx=1
xqclock_follower_n vcc ckn clock_low_n gnd npn13G2 Nx=1
xqclock_follower_n2 vcc ckn clock_low_n gnd npn13G2 Nx=1

* clock taps
* The clock pairs hang on taps down the follower pull-downs, because the shifted pair bases put
* their collectors lower, the slave's most. The capacitors carry the clock edges past the taps.
xrclock_master_p clock_low_p clock_master_p gnd rppd w=2u l=0.8u ; 140 ohm, 0.08 V for the master clock pairs
xrclock_master_n clock_low_n clock_master_n gnd rppd w=2u l=0.8u
xrclock_slave_p clock_master_p clock_slave_p gnd rppd w=2u l=1u ; 165 ohm, 0.1 V more for the slave clock pairs
xrclock_slave_n clock_master_n clock_slave_n gnd rppd w=2u l=1u
xcclock_master_p clock_low_p clock_master_p cap_cmim w=8u l=8u ; about 100 fF, several times the four clock bases
xcclock_master_n clock_low_n clock_master_n cap_cmim w=8u l=8u
xcclock_slave_p clock_low_p clock_slave_p cap_cmim w=8u l=8u ; the same, so both taps switch with the follower
xcclock_slave_n clock_low_n clock_slave_n cap_cmim w=8u l=8u
xrclock_drop_p clock_slave_p clock_drain_p gnd rppd w=1u l=2.4u ; 690 ohm keeps the whole pull-down near 1 kohm, so the NMOS drain stays under 1.1 V
xrclock_drop_n clock_slave_n clock_drain_n gnd rppd w=1u l=2.4u
xmclock_follower_p clock_drain_p ib gnd gnd sg13_lv_nmos w=96u l=1u ng=24
xmclock_follower_n clock_drain_n ib gnd gnd sg13_lv_nmos w=96u l=1u ng=24

* base level shift
* Every latch pair base hangs below the node that drives it, as in cml_latch, so that a device
* turning on under a low collector keeps 0.5 V at ss_hot. Each divider is rppd over rhigh (20 to
* 25 uA), whose temperature coefficient makes the shift smallest at -40 C, where the tails need
* the headroom. The capacitors are several times the base nodes' own, so that a small decision
* reaches the hold and slave bases at once rather than through the divider's slow settling.
xrshift_master_p master_p master_shift_p gnd rppd w=0.5u l=9.5u ; 0.13 V at ss_hot for the master hold pair
xrshift_master_n master_n master_shift_n gnd rppd w=0.5u l=9.5u
xrground_master_p master_shift_p gnd gnd rhigh w=0.5u l=28u ; about 90 kohm, as in cml_latch
xrground_master_n master_shift_n gnd gnd rhigh w=0.5u l=28u
xcshift_master_p master_shift_p master_p cap_cmim w=24u l=24u ; about 870 fF, R1 C1 = R2 C2 against the hold bases and wiring; bottom plate on master_p
xcshift_master_n master_shift_n master_n cap_cmim w=24u l=24u
xrshift2_master_p master_p master_low_p gnd rppd w=0.5u l=30u ; 0.36 V at ss_hot puts the slave track bases near the low level of q
xrshift2_master_n master_n master_low_n gnd rppd w=0.5u l=30u
xrground2_master_p master_low_p gnd gnd rhigh w=0.5u l=28u
xrground2_master_n master_low_n gnd gnd rhigh w=0.5u l=28u
xcshift2_master_p master_p master_low_p cap_cmim w=10u l=10u ; about 150 fF
xcshift2_master_n master_n master_low_n cap_cmim w=10u l=10u
xrshift_q_p qp q_shift_p gnd rppd w=0.5u l=16u ; 0.18 V at ss_hot for the slave hold pair
xrshift_q_n qn q_shift_n gnd rppd w=0.5u l=16u
xrground_q_p q_shift_p gnd gnd rhigh w=0.5u l=28u
xrground_q_n q_shift_n gnd gnd rhigh w=0.5u l=28u
xcshift_q_p qp q_shift_p cap_cmim w=14u l=14u ; about 300 fF
xcshift_q_n qn q_shift_n cap_cmim w=14u l=14u

* master latch, transparent while ckp is low
xrmaster_p vcc master_p gnd rppd w=2u l=0.97u ; 160 ohm straight from vcc keeps the low output above the summing node's high level
xrmaster_n vcc master_n gnd rppd w=2u l=0.97u
xqmaster_track_p master_n sump master_track gnd npn13G2 Nx=1 ; 1 mA, two a side average the pair that sets the sampling instant
xqmaster_track_p2 master_n sump master_track gnd npn13G2 Nx=1
xqmaster_track_n master_p sumn master_track gnd npn13G2 Nx=1
xqmaster_track_n2 master_p sumn master_track gnd npn13G2 Nx=1
xqmaster_hold_p master_n master_shift_p master_hold gnd npn13G2 Nx=1 ; four a side average the kit's 10% area mismatch, which reaches the input 1.75 times larger
xqmaster_hold_p2 master_n master_shift_p master_hold gnd npn13G2 Nx=1
xqmaster_hold_n master_p master_shift_n master_hold gnd npn13G2 Nx=1
xqmaster_hold_n2 master_p master_shift_n master_hold gnd npn13G2 Nx=1
xqmaster_hold_p3 master_n master_shift_p master_hold gnd npn13G2 Nx=1
xqmaster_hold_p4 master_n master_shift_p master_hold gnd npn13G2 Nx=1
xqmaster_hold_n3 master_p master_shift_n master_hold gnd npn13G2 Nx=1
xqmaster_hold_n4 master_p master_shift_n master_hold gnd npn13G2 Nx=1
xqmaster_clock_track1 master_track clock_master_n master_tail gnd npn13G2 Nx=1 ; clock pairs of four instances a side average their mismatch
xqmaster_clock_track2 master_track clock_master_n master_tail gnd npn13G2 Nx=1
xqmaster_clock_track3 master_track clock_master_n master_tail gnd npn13G2 Nx=1
xqmaster_clock_track4 master_track clock_master_n master_tail gnd npn13G2 Nx=1
xqmaster_clock_hold1 master_hold clock_master_p master_tail gnd npn13G2 Nx=1
xqmaster_clock_hold2 master_hold clock_master_p master_tail gnd npn13G2 Nx=1
xqmaster_clock_hold3 master_hold clock_master_p master_tail gnd npn13G2 Nx=1
xqmaster_clock_hold4 master_hold clock_master_p master_tail gnd npn13G2 Nx=1
xmmaster master_tail ib gnd gnd sg13_lv_nmos w=160u l=1u ng=40 ; 1 mA

* slave latch, transparent while ckp is high
xrslave_common vcc slave_top gnd rppd w=4u l=0.97u ; 80 ohm puts q near vcc - 0.26 V
xrslave_p slave_top qp gnd rppd w=2u l=0.97u ; 160 ohm for 250 mV a side into about 60 fF
xrslave_n slave_top qn gnd rppd w=2u l=0.97u
xqslave_track_p qn master_low_p slave_track gnd npn13G2 Nx=1 ; 1.6 mA over two devices a side, the kit's only drawn npn13G2 cell
xqslave_track_p2 qn master_low_p slave_track gnd npn13G2 Nx=1
xqslave_track_n qp master_low_n slave_track gnd npn13G2 Nx=1
xqslave_track_n2 qp master_low_n slave_track gnd npn13G2 Nx=1
xqslave_hold_p qn q_shift_p slave_hold gnd npn13G2 Nx=1
xqslave_hold_p2 qn q_shift_p slave_hold gnd npn13G2 Nx=1
xqslave_hold_n qp q_shift_n slave_hold gnd npn13G2 Nx=1
xqslave_hold_n2 qp q_shift_n slave_hold gnd npn13G2 Nx=1
xqslave_clock_track1 slave_track clock_slave_p slave_tail gnd npn13G2 Nx=1
xqslave_clock_track2 slave_track clock_slave_p slave_tail gnd npn13G2 Nx=1
xqslave_clock_hold1 slave_hold clock_slave_n slave_tail gnd npn13G2 Nx=1
xqslave_clock_hold2 slave_hold clock_slave_n slave_tail gnd npn13G2 Nx=1
xmslave slave_tail ib gnd gnd sg13_lv_nmos w=256u l=1u ng=64 ; 1.6 mA
.ends dfe_half
