# Crossed corners

The four locked corners move everything together: tt is typical throughout, ss_hot and ss_cold put slow MOS, slow passives, slow HBTs and low supplies side by side, and ff_cold puts the fast ones with high supplies. The specification allows any mix inside its ranges (each supply 5% either way, -40 to 105 °C, and each of MOS, resistors, capacitors and HBTs at its own corner), and a block can fail where one part is slow and another fast. We therefore run each block's shortest bench once at ten crossings. This is a sweep outside CI, started by `make crossed`, and its configuration lives in `signoff/crossed/lane_crossed.toml`, where CI's loop over `signoff/*.toml` does not see it.

## Crossings

| Crossing | MOS | res, cap | HBT | vdd | vcc | Temperature | What it stresses |
|---|---|---|---|---|---|---|---|
| ss_fastpass_hot | ss | bcs | bcs | 1.14 V | 2.375 V | 105 °C | slow CMOS and bias against fast CML |
| ff_slowpass_cold | ff | wcs | wcs | 1.26 V | 2.625 V | -40 °C | fast CMOS against slow CML at high supply |
| slowdev_fastpass_cold | ss | bcs | wcs | 1.14 V | 2.375 V | -40 °C | small swings and drops on slow transistors (headroom) |
| fastdev_slowpass_cold | ff | wcs | bcs | 1.26 V | 2.625 V | -40 °C | large swings and drops on fast transistors (breakdown) |
| ss_cold_high | ss | wcs | wcs | 1.26 V | 2.625 V | -40 °C | slow parts at high supply |
| ff_hot_low | ff | bcs | bcs | 1.14 V | 2.375 V | 105 °C | fast parts, hot, at low supply |
| vdd_low_vcc_high | tt | typ | typ | 1.14 V | 2.625 V | -40 °C | CML levels high against CMOS levels low |
| vdd_high_vcc_low | tt | typ | typ | 1.26 V | 2.375 V | 105 °C | CML levels low against CMOS levels high |
| sf_cold_low | sf | typ | typ | 1.14 V | 2.375 V | -40 °C | slow NMOS against fast PMOS |
| fs_hot_low | fs | typ | typ | 1.14 V | 2.375 V | 105 °C | fast NMOS against slow PMOS |

## Benches and rows

Each block is judged by the shortest bench that exercises it. The trim bench is left out, because its code sweep costs 4.6 CPU minutes a corner, and `tb_clkswap` covers `clkbuf` and `clkswap` instead. The rows below are the project's own, each taken from the specification, the architecture or the signal levels. Figures without a row are recorded for comparison with the locked corners.

| Row | Bench figure | Limit | Rule |
|---|---|---|---|
| return_loss | `rl.return_loss_db` | at least 9 dB | the specification's return loss |
| ctle_tail_drain | `tb_ctle.tail_drain_v` | at most 1.1 V | an lv NMOS tail under an HBT pair |
| ctle_bias_pin | `tb_ctle.ib_v` | at least 0.30 V | a block's `ib` pin |
| bias_pin_low | `tb_rx_bias.pin_min_v` | at least 0.30 V | every `ib` pin |
| loop_delay | `tb_dfe_half.ck_to_q_plus_settle_ps` | at most 85 ps | the DFE loop budget |
| clock_edges | `tb_clkswap.edge_min_mv_per_ps` | at least 25 mV/ps | clock edges at the latches |
| clkswap_lv | `tb_clkswap.lv_max_v` | at most 1.32 V | the lv SOA limit |
| divider_vce | `tb_cml_div.vce_min_v` | at least 0.5 V | Vce of a conducting HBT |
| hbt_demux | `tb_hbt_demux14.demux_errors` | 0 | bits in the wrong place |
| converter_duty | `tb_cml2cmos.duty_cycle_pct` | 45 to 55% | the converter's duty cycle |
| cmos_demux | `tb_cmos_demux14.demux_errors` | 0 | bits in the wrong place |
| word_clock_ratio | `tb_cmos_div4.division_ratio` | 3.95 to 4.05 | `cmos_div4` divides by four |

The upper bound of the `ib` pins (vdd - 0.35 V) moves with the supply, so it is read from `tb_rx_bias.pin_max_v` by hand below.

## Results

Figures come from the schematic netlists in each block's own testbench, one run per bench and crossing. "no op" means that ngspice found no operating point, which fails the run, and a dash means that the bench was not run at that crossing. The sweep was run in two parts on different commits (see What was run), and the blocks were being changed by other work during both. The `tb_clkswap` figures come from the blocks before the front end's change to the CTLE and to `dfe_half`'s main drop resistor, which `tb_clkswap` carries as a clock load. The `tb_dfe_half` figures come from its new form, which drives the halves through `rx_term` and the CTLE and clocks them from clkswap's impedance with the slowest measured edge. The earlier form, driven from ideal sources through 100 and 150 ohm, gave 41.4 to 46.6 ps at the six cold crossings and no operating point at the four hot ones. Every `ib` pin stays between 0.30 V and vdd - 0.35 V at every crossing, the CTLE's up to 0.780 V at ss_fastpass_hot.

| Crossing | rl return loss (dB) | tb_ctle tail drain (V) | tb_rx_bias ib pins (V) | tb_dfe_half loop (ps) | tb_clkswap edge (mV/ps), lv (V) | tb_cml_div /2, /4 (GHz) |
|---|---|---|---|---|---|---|
| ss_fastpass_hot | 13.62 | 0.136 | 0.448 to 0.755 | 47.3 | no op | 2.501, 1.253 |
| ff_slowpass_cold | 14.34 | 0.139 | 0.399 to 0.616 | 55.1 | 35.9, 1.291 | 2.502, 1.253 |
| slowdev_fastpass_cold | 12.47 | 0.114 | 0.486 to 0.712 | 49.4 | 32.3, 1.182 | 2.506, 1.253 |
| fastdev_slowpass_cold | no op | 0.140 | 0.399 to 0.616 | 49.6 | no op | 2.502, 1.252 |
| ss_cold_high | 14.35 | 0.134 | 0.488 to 0.718 | 54.5 | 34.6, 1.308 | 2.502, 1.253 |
| ff_hot_low | no op | 0.139 | 0.359 to 0.655 | 47.2 | no op | 2.501, 1.253 |
| vdd_low_vcc_high | 13.90 | 0.126 | 0.441 to 0.661 | 49.1 | 38.3, 1.177 | 2.502, 1.252 |
| vdd_high_vcc_low | no op | 0.145 | 0.405 to 0.710 | 53.6 | 29.6, 1.287 | 2.501, 1.253 |
| sf_cold_low | 13.86 | 0.123 | 0.464 to 0.689 | 49.7 | no op | 2.502, 1.252 |
| fs_hot_low | 12.11 | 0.142 | 0.379 to 0.677 | 53.8 | 29.7, 1.163 | 2.501, 1.253 |

The CML to CMOS and CMOS benches. The `err_threshold` figures come from its earlier form, which drove the latch from 300 ohm and 40 fF at `dlev` 32, and the new bench has not run at the crossings yet.

| Crossing | tb_hbt_demux14 errors | tb_cml2cmos duty (%) | tb_cmos_demux14 errors | tb_cmos_div4 ratio | err_threshold (mV) |
|---|---|---|---|---|---|
| ss_fastpass_hot | no op | 50.9 | 0 | 4.000 | 86.7 |
| ff_slowpass_cold | 0 | 51.4 | 0 | 4.000 | 102.7 |
| slowdev_fastpass_cold | 0 | 50.0 | 0 | 4.000 | 70.7 |
| fastdev_slowpass_cold | 0 | 51.4 | 0 | 4.000 | 98.7 |
| ss_cold_high | no op | 51.1 | 0 | 4.000 | 82.7 |
| ff_hot_low | 0 | 51.6 | 0 | 4.000 | 100.7 |
| vdd_low_vcc_high | 0 | 51.1 | 0 | 4.000 | 84.7 |
| vdd_high_vcc_low | 0 | 51.5 | 0 | 4.000 | 100.7 |
| sf_cold_low | 0 | 49.5 | 0 | 4.000 | 78.7 |
| fs_hot_low | 0 | 52.2 | 0 | 4.000 | 104.7 |

## Failures

Every failure below is a block that stops, not a row that is missed by a margin. Apart from the one in `fastdev_slowpass_cold`, ngspice reports that the self-heating limiter of an npn13G2 received NaN, then fails the transient operating point, which is the failure that the design review lists for `dfe_half` at ss_hot. The earlier `tb_dfe_half` met it at every crossing at 105 °C. The new bench starts from node sets of a temperature sweep and runs at every crossing, and `tb_ctle` now runs at ss_fastpass_hot on the same kind of start. `tb_clkswap` and `tb_hbt_demux14` met it at -40 °C too.

| Bench | Crossing | What happens |
|---|---|---|
| tb_clkswap | ss_fastpass_hot, ff_hot_low, sf_cold_low | no operating point, NaN in the self-heating limiter (before the front-end change; at ff_hot_low and ss_fastpass_hot it now runs, see below) |
| tb_clkswap | fs_hot_low | no operating point on the present blocks, NaN 2.6 to 2.8 ns into the transient operating point while the loads' bias lines charge (see below) |
| tb_clkswap | fastdev_slowpass_cold | no operating point, timestep too small in `xbuf.xqde1` |
| rl | fastdev_slowpass_cold, ff_hot_low, vdd_high_vcc_low | no operating point, NaN in the self-heating limiter, after which ngspice kept running and was stopped |
| tb_hbt_demux14 | ss_fastpass_hot, ss_cold_high | no operating point, NaN in the self-heating limiter (on the present blocks it starts at both, see the last section) |

In the first part of the sweep `tb_cml_div` printed `vce_min_v = 10` with "latch.: no such variable", because ngspice read `$latch.$q` as a variable named `latch.`. On the blocks of the second part it prints the figure, and at the five crossings run there the smallest Vce of a conducting divider transistor is 0.305 V (vdd_high_vcc_low), 0.305 V (fs_hot_low), 0.327 V (ff_hot_low), 0.445 V (vdd_low_vcc_high) and 0.452 V (sf_cold_low). The row `divider_vce` is missed at all five, for the cause listed as `cml_latch_headroom`. The divider still divides correctly at each of them.

The crossings that a locked corner can reach by changing only temperature and supplies stand as rows of the project's own in `signoff/lane.toml`, so CI runs them: `loop_delay_ff_hot_low` and `clock_edges_ff_hot_low` (ff_cold at 105 °C, vdd 1.14 V, vcc 2.375 V) and `loop_delay_vdd_high_vcc_low` (tt at 105 °C, vdd 1.26 V, vcc 2.375 V). The others mix MOS, passive and HBT corners in a way that no locked corner has, so they stay in this sweep. On the blocks after the front-end change, `signoff sim signoff/lane.toml tb_dfe_half tb_clkswap` first gave no operating point for both `loop_delay` rows, and 34.2 mV/ps for `clock_edges_ff_hot_low`, which is met. With the new `tb_dfe_half` both `loop_delay` rows are met, at 47.2 ps (`loop_delay_ff_hot_low`, 133 CPU s) and 53.6 ps (`loop_delay_vdd_high_vcc_low`, 87 CPU s).

## What was run

The first part of the sweep ran with `signoff sim` on `signoff/crossed/lane_crossed.toml`, with two ngspice processes at a time and in parts, because the benches' costs differ widely: about 1 CPU second for `tb_rx_bias`, 10 for `err_threshold`, 20 to 30 for `tb_cmos_demux14`, 30 to 45 for the front end's `rl`, `tb_ctle` and `tb_cml2cmos`, 55 to 65 for `tb_clkswap`, 95 to 110 for `tb_dfe_half`, 105 to 170 for `tb_cml_div` and 175 to 230 for `tb_hbt_demux14`. The 104 runs that finished took 76 CPU minutes by the figure each prints, not counting the runs that were stopped after a failed operating point.

The second part ran on the blocks of commit 6e1ff85, with `signoff sim` on the same configuration and one ngspice process at a time, while other work was changing several blocks on its own branches. Its figures hold for those blocks only. It covered `tb_ctle` at all ten crossings (1.9 to 38.1 CPU s a run), the new `tb_dfe_half` at the eight crossings outside the CI rows (83 to 187 CPU s) and through the two CI rows, and `tb_cml_div` and `tb_hbt_demux14` at the last five crossings of the table (42 to 80 and 116 to 136 CPU s). These 28 runs took 36 CPU minutes by the figure each prints, and the two CI rows 3.7 more.

Left for the next sweep are the trim bench at every crossing, the new `err_threshold` at every crossing, and `rl`, `tb_clkswap` and `tb_hbt_demux14` again on the current blocks where they found no operating point. `make crossed` runs every bench of its list at every crossing.

## Rerun of rl and tb_clkswap on the repaired blocks

`rl` and `tb_clkswap` ran once more at all ten crossings on commit 98aff31, after the clock buffer, swap, latch and divider repairs (`signoff sim signoff/crossed/lane_crossed.toml rl tb_clkswap -j 1`, schematic). The return loss is met at every crossing, 12.13 dB worst (vdd_high_vcc_low), where three crossings found no operating point before. `tb_clkswap` gives 31.6 to 42.1 mV/ps at eight crossings (slowest at vdd_high_vcc_low), and at ss_fastpass_hot and fs_hot_low it still finds no operating point, with its transient operating point stopping on a timestep too small. Those two stay listed.

## tb_clkswap after the clock path's SOA repair

`tb_clkswap` ran again at ss_fastpass_hot and fs_hot_low on the blocks with the make-before-break select switches of `clkswap` and the common output resistor and start-up transistor of `clkbuf` (`signoff sim signoff/crossed/lane_crossed.toml tb_clkswap --corner NAME`, schematic, 50 ps `optran` steps). At ss_fastpass_hot it now finds its operating point and gives 33.0 mV/ps, with 1.185 V as the largest lv voltage in `clkswap` (23.8 CPU s). At fs_hot_low it still stops in its transient operating point, now 2.6 to 2.8 ns in, while the bias lines of `dfe_half`, `err_latch` and `cml_div` charge. Before the start-up transistor was added it started there (32.1 mV/ps, 1.176 V), and the CI crossing `clock_edges_ff_hot_low` stopped instead. The clock section of the design notes counts the stops over eight step sizes at these crossings. The other eight crossings were not run on these blocks.

## Dividers and demultiplexers on the present blocks

`tb_cml_div` and `tb_hbt_demux14` ran once more at all ten crossings, on the blocks with the divider's retiming change and the converter's new level shift (design notes, Dividers and HBT demultiplexers, and CML to CMOS and the CMOS 1:4), with `signoff sim signoff/crossed/lane_crossed.toml tb_cml_div tb_hbt_demux14 --samples 0 -j 1`, one ngspice at a time, on the schematic. The divider divides by 2 and 4 at every crossing, and its held swing stays between 35 and 53 mV. At ss_fastpass_hot and ff_hot_low its smallest conducting Vce was 0.494 V, in the clock pairs of the divide-by-4 master, against the 0.5 V of `divider_vce`. The taps under the `c2q` followers are now 560 ohm instead of 400 ohm. `tb_cml_div` ran again on that change at those two crossings and at the two where the reset cascode `xq4src` kept only 10 mV above 0.5 V (second figure), and its other six figures come from the 400 ohm taps. `tb_hbt_demux14` ran on the 560 ohm taps at every crossing. At ss_fastpass_hot and ff_hot_low it first found no operating point: Newton turned NaN in the self-heating limiter and true gmin stepping then failed. `tb_cml_div` starts at the same crossings from node sets on the divider's reset bias diode (`xdiv.vb` and `xdiv.vbe`), which `tb_hbt_demux14` lacked. With those node sets true gmin stepping completes at both, and the second figure comes from that run. The demultiplexer decodes both streams with the lane map of the locked corners wherever it runs. Its smallest output swing is 205.8 mV at slowdev_fastpass_cold, where the fast rppd loads give the least, which still meets the 200 mV that the signal levels ask of a converter's driver. The converter's own smallest readable swing was found at the four locked corners only, and `tb_cml2cmos` and `tb_cmos_demux14` have not run at the crossings since the converter's change. These 26 runs took 48.9 CPU minutes by the figure each prints.

| Crossing | tb_cml_div smallest Vce | Device | CPU | tb_hbt_demux14 errors | Smallest output swing | CPU |
|---|---|---|---|---|---|---|
| ss_fastpass_hot | 0.494 V, then 0.506 V | `xl4m` clock pair, then `xq4src` | 121, 109 s | no op, then 0 | 212.7 mV | 77, 170 s |
| ff_slowpass_cold | 0.659 V | `xl2m` sample pair | 72 s | 0 | 268.5 mV | 156 s |
| slowdev_fastpass_cold | 0.685 V | `xq2src` | 76 s | 0 | 205.8 mV | 162 s |
| fastdev_slowpass_cold | 0.652 V | `xl2m` sample pair | 82 s | 0 | 273.2 mV | 174 s |
| ss_cold_high | 0.657 V | `xl2m` sample pair | 84 s | 0 | 262.0 mV | 134 s |
| ff_hot_low | 0.494 V, then 0.518 V | `xl4m` clock pair, then `xq2src` | 99, 92 s | no op, then 0 | 218.1 mV | 77, 136 s |
| vdd_low_vcc_high | 0.682 V | `xq2src` | 118 s | 0 | 244.7 mV | 173 s |
| vdd_high_vcc_low | 0.511 V, then 0.523 V | `xq4src`, then `xq2src` | 57, 73 s | 0 | 241.4 mV | 139 s |
| sf_cold_low | 0.685 V | `xl2m` sample pair | 74 s | 0 | 231.1 mV | 161 s |
| fs_hot_low | 0.510 V, then 0.523 V | `xq4src`, then `xq2src` | 74, 84 s | 0 | 242.7 mV | 160 s |
