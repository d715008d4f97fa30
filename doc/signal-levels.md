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

Tap and threshold pairs subtract: a positive voltage on `t1p - t1n` lowers `sump - sumn`, so the lane wires `qp` of one half to `t1p` of the other.

## Bias

`rx_bias` mirrors the 100 uA `iref` from the bench into one 100 uA current per block instance, sourced from `vdd` into the block's `ib` pin by a PMOS mirror. Each block sinks it to `gnd` through a diode-connected sg13_lv NMOS, which must hold `ib` between 0.30 V and vdd - 0.35 V at every corner, and mirrors its own tails from it. `cml_latch` is the one exception: its `ib` is the gate line of its NMOS tail, driven by its parent.

An lv NMOS tail may sit directly under an HBT pair only where its drain stays below 1.1 V at every corner. Where the emitters sit higher, a rppd resistor between the emitters and the NMOS drain takes up the difference.

## CMOS

CMOS signals swing from `gnd` to `vdd`. Code pins (`ctle2..0`, `tap1_5..0`, `tap2_4..0`, `dlev5..0`, `trim3..0`) and control pins (`swap`, `rst_n`) are static CMOS levels, driven by the logic in the product and by DC sources in the benches. Buses are expanded MSB first, so `ctle[2:0]` is the three pins `ctle2 ctle1 ctle0`.

## Safe operating area

| Device | Limit at every corner |
|---|---|
| npn13G2 | collector-emitter voltage at most 1.6 V (aim 1.4 V) and at least 0.5 V while conducting |
| sg13_lv MOS | at most 1.32 V between any two terminals |

## Wire loads

Until a block is drawn, each net of it longer than about 50 um carries an estimated wire capacitor named `cw_*` at 0.2 fF/um. Nets between blocks get their `cw_*` in `lane/rx_lane.sp`.
