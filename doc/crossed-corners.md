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

RESULTS

## What was run
