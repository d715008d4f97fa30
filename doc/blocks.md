# Blocks

How the leaves of the lane work where their netlists alone do not make it plain. Sizes and their reasons are beside the devices in `blocks/`, and the voltages and times quoted here come from each block's own testbench in `bench/` on the schematic at the corner named.

## Clock buffer (clkbuf)

The 5 GHz input is terminated in 100 ohm and limited by one CML stage. Each path then blends that stage's output with a copy delayed by one more CML stage, in a phase interpolator whose two tails share 17 units of current. The trim code moves binary-weighted units from the direct pair to the delayed pair, so a higher code delays op/on more. The even path is the same circuit with its code tied to 8, so the two paths match at code 8.

## Clock swap (clkswap)

Each multiplexer is a select pair under two clock pairs with one pair of rppd loads, so it switches and limits in one stage. Multiplexer A takes the even path when swap is low and the inverted odd path when it is high, and multiplexer B does the opposite. Both are built the same way, with the same select line on the same position, so neither output is favoured. Each select line sits on an rppd divider of `vcc` at 0.58 `vcc` when selected and 0.43 `vcc` when not, and the low level is made by an NMOS that shorts the lowest 0.26 `vcc` of the divider, so no lv device in the block sees more than `vdd`.

## CML to CMOS converter (cml2cmos)

Two emitter followers drop the CML pair through rppd resistors onto NMOS sinks, and a common-mode loop sets the sink current so that the shifted pair (xp, xn) sits at 0.75 vdd whatever VBE and the CML common mode do. Two mirror-loaded NMOS stages of opposite polarity drive a cross-coupled inverter pair, which averages their unequal rising and falling edges and keeps the duty cycle near 50%. out is high while inp is above inn. Input window of the CMOS stages: a common mode of 0.75 to 1.10 V at vdd = 1.2 V and 0.80 to 1.00 V at 1.14 V, with 100 mV or more a side. The loop puts (xp + xn)/2 at 0.90 V at tt and 0.83 to 0.86 V at 1.14 V.

## Dividers (cml_div)

Two master-slave dividers run from cka, the second clocked by the quadrature output of the first. The slaves give the in-phase outputs and the inverted masters the quadrature outputs. rst_n is converted to CML and retimed by two flip-flops on the falling edge of cka, and while it is asserted a third transistor at the clock level of each slave takes its tail and pulls qp low. The pair that drives that level takes its bases 0.3 V down the follower pull-downs, which keeps it out of saturation at ss_hot.

## CMOS 1:4 (cmos_demux14)

A four-stage shift register samples d on every falling edge of ck, which is the middle of the bit because d leaves its converter just after the rising edge. On each falling edge of clk312 the output register takes the four newest bits, the oldest to q0. All flip-flops are static transmission-gate master-slave stages. Launching q on the falling edge gives the logic half a word period of setup and of hold at its rising-edge capture, whatever its clock tree does.

## Word-clock divider (cmos_div4)

A two-stage Johnson counter (a <= not b, b <= a) gives 312.5 MHz with a 50% duty cycle from static transmission-gate flip-flops. rst_n low clears both stages asynchronously, so clk312 stays low while the dividers are held and rises on the second falling edge of ck after release. We count on the falling edge of ck. clk312 then falls about 300 ps after a falling edge of ck, so cmos_demux14 takes its shift register midway between two shift clocks at tt.

## HBT 1:4 (hbt_demux14)

A 1:2 on the 2.5 GHz clock splits the 5 Gb/s input into an early and a late stream, and a 1:2 on the 1.25 GHz clock splits each of those again. Every stage samples on both clock edges and retimes the earlier sample by one extra latch, so its outputs change together just after the rising edge of its own clock. q0 to q3 hold the bits of each group of four in time order.

## Drawn summer and flip-flop (dfe_half)

`layout/dfe_half.py` draws the block with KLayout's Python module, placing the kit's `npn13G2` cell and the kit's PCells and drawing every wire by coordinates. Devices stand in rows, and between two rows runs a channel of horizontal Metal3 tracks. A device pin rises on Metal2 to its net's track, and a net that needs two channels gets a Metal4 link. Each of the 44 HBTs is its own instance, so each keeps its own area draw after extraction.

From the top, the rows are the level-shift dividers under the `vcc` rail, the loads, the latch and summer HBTs, the clock pairs with the followers and tap cascodes, the clock taps, the tail sources and the two tap DACs over their switches, with the `gnd` rail at the bottom. The load resistors sit right over the collectors they load, and the summer's tap and main pairs share two short tracks. The clock followers sit on the clock feed, and every clock pair, tap resistor and tap capacitor of the ckp side has its mirror image on the ckn side, so the two clocks see the same wire. The kit's `npn13G2` cell leaves its substrate ring without contacts, so each HBT row gets contacts and a Metal1 strip along its rings, tied to `gnd` at the left.

Each level-shift divider lies on its side, its rppd end to end with its rhigh, above the latch pair whose bases it drives. Its tap drops into a short stub in the channel over the outputs and goes on Metal4 past the latch row to the bases' own track. The divider capacitors sit over the latch row, between the outputs and those stubs. Because a 150 to 870 fF capacitor ties each tap to a 160 ohm output, the tap's wiring loads that output almost as if it sat on it.

The master hold pair's capacitors are 24 um squares of about 870 fF, turned over so that the bottom plate and its substrate capacitance sit on the low-impedance `master_p` and `master_n`, and they compensate their divider (R1 C1 = R2 C2) against the four hold bases and their wiring, so that a decision reaches the hold bases at once rather than through the divider's slow settling. In the `signoff run signoff/dfe_half.toml` of commit c16d121 on the extracted layout, the wiring is 43.4 and 42.2 fF on `master_p` and `master_n` and 20.1 and 22.8 fF on `master_shift_p` and `master_shift_n` (29.1, 28.0, 18.3 and 20.9 fF with the 14 um capacitors, as in the table below), and the loop delay is 61.3 ps at tt, 77.5 ps at ss_hot, 64.5 ps at ss_cold and 50.8 ps at ff_cold.

Nets of opposite phase that move at the same time are kept apart, because a neighbour that swings the other way loads a net with twice the coupling capacitance. The tracks of one phase lie together in every channel, divider capacitors of opposite phase stand 4 um apart, and each tap link drops beside the capacitors of the other phase, never under their bottom plates. In signoff runs of `signoff/dfe_half.toml` on the extracted block, moving the two links that ran under such plates took 1.15 ps off the loop delay at ss_hot. The balance between the phases matters as much. A second track order in the bases' channel, tried in the same way and not kept, cut the coupling between the phases there but gave 77.7 ps on the rising edge and 81.3 ps on the falling one, against 78.8 and 78.9 ps.

qp, qn, t1p and t1n leave on Metal4 at the top edge, q over the slave latch and t1 over the tap-1 pair, with 6 um or more between the two phases. Two halves placed top edge to top edge, one turned by 180 degrees, then have qp about 8 um and qn about 24 um from the other half's t1p and t1n. The other ports are labelled on their Metal3 tracks, `vcc` and `gnd` on the Metal5 rails, and `vdd`, which no device of the block uses, on a short stub at the left.

| Net | Before | Now |
|---|---|---|
| sump, sumn | 11.5, 11.3 fF (2.0 fF between the two) | 12.0, 11.9 fF (1.3 fF between the two) |
| qp, qn | 16.2, 16.1 fF (2.0 fF between the two) | 19.2, 19.8 fF (1.6 fF between the two) |
| t1p, t1n | 5.1, 5.3 fF | 5.0, 5.0 fF |
| q_shift_p, q_shift_n (slave hold bases) | 27.4, 28.6 fF | 13.3, 15.5 fF |
| master_low_p, master_low_n (slave track bases) | 20.5, 22.5 fF | 11.7, 14.2 fF |
| master_shift_p, master_shift_n (master hold bases) | 26.4, 26.9 fF | 18.3, 20.9 fF |
| master_p, master_n | 26.0, 26.5 fF | 29.1, 28.0 fF |
| master_tail, slave_tail | 45.0, 49.7 fF | 39.2, 43.8 fF |
| clock_low_p, clock_low_n | 14.9, 14.8 fF | 15.1, 15.0 fF |
| clock_master_p, clock_master_n | 16.0, 15.7 fF | 16.2, 15.9 fF |
| clock_slave_p, clock_slave_n | 10.6, 10.5 fF | 10.8, 10.6 fF |

These are sums of the coupling capacitors on each net in the extracted netlist (capacitance only) of `signoff run signoff/dfe_half.toml`, before on the layout of commit f6c8f30 and now on that of commit 33a4494. The block now measures 26,116 um2 (25,141 before) with 934 fF of wiring in all (951 before). The schematic carries no estimated wire capacitors, because the extracted netlist holds the real ones.

The same runs give the loop delay of the `loop` bench on the extracted block:

| Corner | Before | Now |
|---|---|---|
| tt | 66.1 ps | 62.5 ps |
| ss_hot | 85.9 ps | 78.8 ps |
| ss_cold | 69.7 ps | 66.2 ps |
| ff_cold | 54.3 ps | 52.2 ps |

At ss_hot, clock to q is 28.4 ps and tap-1 settling 50.2 ps. Hand decks of the ss_hot loop bench on the extraction of commit f6c8f30, each with the capacitors of one group of nets removed, put the summing nodes and t1 at about 0.3 ps per fF, the slave's hold taps at 0.13, the outputs and the slave's track taps at 0.1, the master's hold taps at 0.05, and the tails and clocks under 0.04. Hand decks of the same bench on the extraction of commit 33a4494 at ss_hot give 76.3 ps with 270 ohm summing-node loads in place of 300 ohm, and 78.3 ps with the clock followers at 0.8 mA in place of 0.6 mA. The schematic keeps its values.
