# Signal levels between blocks

Every block of the lane keeps to the levels below, so that any leaf can be simulated alone with the same bench drivers and loads that the lane gives it.

## Supplies and ground

| Net | Nominal | Corners | Devices on it |
|---|---|---|---|
| vcc | 2.5 V | 2.375 to 2.625 V | npn13G2, rppd loads, rsil termination |
| vdd | 1.2 V | 1.14 to 1.26 V | sg13_lv MOS, bias, CMOS logic |
| gnd | 0 V | | substrate and every bulk terminal (`bn` of resistors and HBTs, NMOS bulk) |

## CML

| Kind | Common mode | Swing per side | Used for |
|---|---|---|---|
| CML logic | vcc - 0.30 V to vcc - 0.12 V | 200 to 400 mV | latch outputs, clocks between blocks, divider and demultiplexer outputs |
| CML linear | vcc - 0.55 V to vcc - 0.15 V | up to 300 mV | CTLE output (near vcc - 0.40 V), summing nodes |
| Receiver input | set by `rx_term` near 0.72 vcc | | pads and CTLE input |

A clock enters every block at CML logic level. A block whose clock pair sits below a data pair shifts the clock down inside, with emitter followers, so the clock pin's load is the follower's base. Emitter followers may be loaded by rppd resistors to `gnd`.

The two clocks between `clkbuf` and `clkswap` sit at the low end of that range. Each output pair of `clkbuf` hangs from a common 75 ohm rppd, so it swings between vcc - 0.13 V and vcc - 0.45 V around vcc - 0.29 V. At the top of the range an interpolator transistor that is off would pass the 1.6 V Vce limit at -40 °C, where its emitters sit lowest. `clkswap` changes its select lines make before break. The side being selected turns on 150 to 400 ps before the other side turns off, so neither tail loses its current while `swap` changes.

Inside a CML latch every pair base hangs 0.15 to 0.2 V below the output or input that drives it, on an rppd over rhigh divider with a MIM capacitor across the rppd, and the clock pairs hang lower by about as much (0.1 V taps under the clock followers of `hbt_demux14`). `err_latch` is the exception, with base shifts of 0.10 to 0.13 V and 0.15 V clock taps, because with the larger shifts its NMOS tails ran short of drain voltage at ss_cold. A pair device that turns on while its partner holds the collector low then keeps 0.5 V at ss_hot. For the same reason the inner latches of `hbt_demux14` swing 220 mV a side and `err_latch`'s outputs 200 mV. The output latches of `hbt_demux14` keep 300 mV, because the converters need the swing below.

In `dfe_half` one pair is an exception. The master track pair takes the summing nodes directly, because a divider there would load the most delay-critical node of the DFE loop. Instead the master's loads hang straight from `vcc` with no common resistor, so that its low output stays at or above the summing node's high level. Every other pair follows the rule, and the slave's track pair needs a larger shift because its collectors sit on `qp` and `qn`, which keep their CML logic level for the demultiplexer and the tap pairs.

| Node in `dfe_half` | Level | Drives |
|---|---|---|
| `sump`, `sumn` | vcc - 0.33 V to vcc - 0.15 V | master track pair, `err_latch` |
| master outputs | `vcc` to vcc - 0.16 V (160 ohm at 1 mA) | shift dividers only |
| master hold bases | 0.13 V below the master outputs | master hold pair |
| slave track bases | 0.36 V below the master outputs | slave track pair |
| `qp`, `qn` | vcc - 0.13 V to vcc - 0.38 V (80 ohm common, 160 ohm a side at 1.6 mA) | tap pairs of the other half, `hbt_demux14` |
| slave hold bases | 0.18 V below `qp`, `qn` | slave hold pair |
| clock pair bases | 0.08 V (master) and 0.19 V (slave) below the clock followers | clock pairs |

The summing node range and the shifts are those of a hand deck of `tb_dfe_half` at ss_hot (schematic). The rhigh under each divider makes the shifts about a quarter smaller at ss_cold (0.09, 0.26 and 0.15 V in the same deck run at ss_cold), where the larger VBE leaves room enough and the NMOS tails need the headroom. The clock taps are rppd alone and stay the same at every corner.

Tap and threshold pairs subtract: a positive voltage on `t1p - t1n` lowers `sump - sumn`, so the lane wires `qp` of one half to `t1p` of the other.

## CML into the converters

Every pair that drives a `cml2cmos` input must swing at least 200 mV a side at every corner, settled at the middle of its bit. `tb_cml2cmos` drives a data converter from 2.6 kohm at exactly 200 mV, and at every corner every bit must come out right (`data_bit_errors`), its edge delays must lie within 80 ps of each other (`data_edge_spread_ps`) and its mean delay must be at most 100 ps longer than that of the clock converter beside it (`data_lag_ps`). The converter still meets these bounds at 170 mV at ss_hot and at 150 mV at the other corners, so the rule keeps at least 30 mV in hand.

The drivers are the four output latches of each `hbt_demux14` and the divide-by-4 slave of `cml_div`. Their smallest swing a side on the schematic:

| Driver | Bench figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `hbt_demux14` outputs, at the middle of each word | `tb_hbt_demux14.output_swing_min_mv` | 245 mV | 258 mV | 249 mV | 224 mV |
| `cml_div` divide-by-4, `c4i` and `c4q` | `tb_cml_div.c4i_swing_mv`, `c4q_swing_mv` | 276 mV | 280 mV | 294 mV | 260 mV |

The converter's own figures are in the design notes, under CML to CMOS and the CMOS 1:4.

## Bias

`rx_bias` mirrors the 100 uA `iref` from the bench into one 100 uA current per block instance, sourced from `vdd` into the block's `ib` pin by a PMOS mirror. Each block sinks it to `gnd` through a diode-connected sg13_lv NMOS, which must hold `ib` between 0.30 V and vdd - 0.35 V at every corner, and mirrors its own tails from it. `cml_latch` is the one exception: its `ib` is the gate line of its NMOS tail, driven by its parent.

An lv NMOS tail may sit directly under an HBT pair only where its drain stays below 1.1 V at every corner. Where the emitters sit higher, a rppd resistor between the emitters and the NMOS drain takes up the difference.

## CMOS

CMOS signals swing from `gnd` to `vdd`. Code pins (`ctle2..0`, `tap1_5..0`, `tap2_4..0`, `dlev5..0`, `trim3..0`) and control pins (`swap`, `rst_n`) are static CMOS levels, driven by the logic in the product and by DC sources in the benches. Buses are expanded MSB first, so `ctle[2:0]` is the three pins `ctle2 ctle1 ctle0`.

## Safe operating area

Every device of the lane must stay inside the limits below at every corner, over the whole of normal operation. The bench `soa` checks this on the lane's own netlist, as `bench/lane.py` builds it with the hand-set codes that `bench/soa.py` states, with the clocks and PRBS7 data running. After the lane's own settled start (see the README, lane bench) it holds the dividers in reset for 0.4 ns, releases them for 1.6 ns, holds them again for 0.6 ns while the swap goes from 0 to 1, as the logic does it, and releases them for another 1.6 ns. From the committed settled states the run cost 70 CPU s at tt and 89 CPU s at ss_cold (`signoff sim`, extracted `dfe_half`), where settling from zero added 80 to 100 CPU s. The worst value of each figure over that transient is printed together with the device and the instant.

| Row | Device | Limit at every corner | Source of the limit |
|---|---|---|---|
| `soa_vce` | npn13G2 | collector-emitter voltage at most 1.6 V (we aim for 1.4 V) | the model card's `vce_max`, and BVCEO of 1.4 V (least) to 1.6 V (target) in the same specification |
| `soa_vce_on` | npn13G2 | collector-emitter voltage at least 0.5 V while the collector current is over 10 uA | our own rule against saturation |
| `soa_vbc` | npn13G2 | forward base-collector voltage at most 0.56 V | the model is fitted for Vbe up to 0.96 V at Vce down to 0.4 V |
| `soa_veb` | npn13G2 | reverse emitter-base voltage at most 1.0 V | the smallest BVEBO in the kit's SG13G2 Process Specification (Rev. 1.2, section 3.1) |
| `soa_lv` | sg13_lv MOS | at most 1.32 V between any two terminals | |

The 10 uA threshold is a fifth of the 50 uA that the lightest followers (in `cml2cmos`) carry, so a transistor that is only starting to turn on is not counted. Note that a reverse-biased emitter-base junction beyond BVEBO degrades the current gain for good, so an off transistor in a CML pair must not see its base pulled more than 1.0 V below its emitter, even during a reset.

Devices that carry no check are listed by name in `bench/soa.py`, each with its reason: the kit's resistors (rppd, rsil, rhigh), the MIM capacitor (cap_cmim, whose breakdown is at least 15 V in the same specification), the pad ESD diodes, and the ideal elements of the wire loads, the channel and the bench sources. Any other device (another kit HBT, an hv MOS or a bare SPICE diode, for example) stops the bench with an error.

## Wire loads

Until a block is drawn, each net of it longer than about 50 um carries an estimated wire capacitor named `cw_*` at 0.2 fF/um. Nets between blocks get their `cw_*` in `lane/rx_lane.sp`.
