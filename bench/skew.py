#!/usr/bin/env python3
"""Even/odd skew of the latch pair before and after calibration, at one corner or mismatch seed."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeasure as lm  # noqa: E402
import skewmeasure as sm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOADS = ROOT / "bench" / "skew_loads.sp"
FAR_END = ROOT / "channel" / "far_end.sp"

PERIOD_PS = sm.PERIOD_PS
RESET_CODE = 8
IREF_A = 100e-6
CLOCK_AMPLITUDE_V = 0.3
CLOCK_CM_BELOW_VCC = 0.65
COUPLING_F = 10e-12
DATA_SWING_V = 0.4
# linear 0 to 100%, which is 30 ps from 20 to 80% as at the far end
EDGE_PS = 50.0
CODE_EDGE_PS = 20.0
TSTEP_MAX_PS = 2.0

# The CTLE sits at the lane's code. The taps are off, as during calibration.
CTLE_CODE = 5

# Source-edge times, within each 200 ps period of the bench clock, at which the phase 0 and
# phase 180 samplers decide on a flip. The clock source crosses zero rising at the start of
# every period. These only centre the ladders and need not be exact.
PREDICTED_PS = {0: 18.0, 180: 118.0}
OFFSETS_PS = (-9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0)
RESIDUAL_OFFSETS_PS = (-4.5, -1.5, 1.5, 4.5)

START_PERIODS = 5
SWAP_SETTLE_PERIODS = 8
TRIM_SETTLE_PERIODS = 1
TRIM_MEASURE_PERIODS = 1
GRAY_CODES = [n ^ (n >> 1) for n in range(16)]

ERROR_PATTERN = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such command|Unable to open|Undefined parameter|"
                           r"Too (few|many) parameters for subcircuit|unknown subckt", re.M)

VECTORS = ["cka", "ckb", "master_a", "master_b", "q_a", "q_b", "sum_a", "sum_b"]


class SkewError(Exception):
    pass


@dataclass
class Schedule:
    """Everything that one transient drives, and what it must be measured for."""
    edges: list = field(default_factory=list)          # (time, level +1 or -1)
    swap: list = field(default_factory=lambda: [(0.0, 0)])
    code: list = field(default_factory=lambda: [(0.0, RESET_CODE)])
    samples: list = field(default_factory=list)        # sm.LadderPoint
    trim_windows: list = field(default_factory=list)   # (code, start, stop)
    time: float = 0.0
    level: int = -1

    def edge(self, at):
        self.level = -self.level
        self.edges.append((at, self.level))
        return self.level

    def ladder(self, swap, predicted, offsets, label):
        """Edges at both phases of each period, first with phase 0 rising, then with it falling.

        Every measured edge follows the previous one by about half a period, so all of them
        see the same history. Lead periods set that history up and are not measured.
        """
        if self.level != -1:
            self.edge(self.time + predicted[0] - PERIOD_PS)
        for polarity in (1, -1):
            if polarity == -1:
                self.edge(self.time + predicted[0])
                self.time += PERIOD_PS
            for index, offset in enumerate((offsets[0],) + tuple(offsets)):
                for phase in (0, 180):
                    at = self.time + predicted[phase] + offset
                    level = self.edge(at)
                    if index > 0:
                        self.samples.append(sm.LadderPoint(label, swap, phase, level, offset, at))
                self.time += PERIOD_PS

    def trim_table(self, codes):
        for code in codes:
            self.code.append((self.time, code))
            self.time += TRIM_SETTLE_PERIODS * PERIOD_PS
            self.trim_windows.append((code, self.time, self.time + TRIM_MEASURE_PERIODS * PERIOD_PS))
            self.time += TRIM_MEASURE_PERIODS * PERIOD_PS

    def set_code(self, code, settle_periods):
        self.code.append((self.time, code))
        self.time += settle_periods * PERIOD_PS

    def set_swap(self, swap, settle_periods):
        self.swap.append((self.time, swap))
        self.time += settle_periods * PERIOD_PS


def raw_schedule(predicted=PREDICTED_PS, offsets=OFFSETS_PS):
    schedule = Schedule(time=START_PERIODS * PERIOD_PS)
    schedule.ladder(0, predicted, offsets, "raw")
    schedule.trim_table(GRAY_CODES)
    schedule.set_code(RESET_CODE, 0)
    schedule.set_swap(1, SWAP_SETTLE_PERIODS)
    schedule.ladder(1, predicted, offsets, "raw")
    return schedule


def residual_schedule(code, predicted, offsets=RESIDUAL_OFFSETS_PS):
    schedule = Schedule(time=START_PERIODS * PERIOD_PS, code=[(0.0, code)])
    schedule.ladder(0, predicted, offsets, "residual")
    return schedule


def step_pwl(points, high, edge_ps):
    """PWL of a level that steps at the given times, each step a linear ramp of edge_ps."""
    out = [(0.0, points[0][1] * high)]
    for at, value in points[1:]:
        out += [(at, out[-1][1]), (at + edge_ps, value * high)]
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in out)


def data_pwl(edges, sign):
    """One side of the data source; each edge is centred on its time and the source starts at 0 V."""
    points = [(0.0, 0.0)]
    level = 0.0
    for at, target in edges:
        value = sign * target * DATA_SWING_V
        points += [(at - EDGE_PS / 2, level), (at + EDGE_PS / 2, value)]
        level = value
    return " ".join(f"{t:.3f}p {v:.6g}" for t, v in points)


def deck(header, netlist, schedule, stop_ps, data_file, vdd):
    lines = ["* khuskewrx skew bench", f".include {header}", f".include {netlist}", f".include {LOADS}",
             f".include {FAR_END}", ""]

    lines += ["* supplies and reference", "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", f"iiref vdd iref {IREF_A:g}"]
    lines += ["xbias iref ib_ctle ib_dfea ib_dfeb ib_erra ib_errb ib_clkbuf ib_clkswap ib_diva ib_divb",
              "+ ib_dmxa ib_dmxb " + " ".join(["vdd"] * 12) + " vdd 0 rx_bias", ""]

    lines += ["* 5 GHz clock, 50 ohm a side, AC-coupled", f"vclockcm clockcm 0 {{vcc-{CLOCK_CM_BELOW_VCC:g}}}"]
    for side, sign in (("p", 1), ("n", -1)):
        lines += [f"vck{side} cksrc{side} clockcm sin(0 {sign * CLOCK_AMPLITUDE_V:g} 5g)",
                  f"rck{side} cksrc{side} ckr{side} 50", f"cck{side} ckr{side} ckin{side} {COUPLING_F:g}"]
    lines += ["cw_ckinp ckinp 0 20f", "cw_ckinn ckinn 0 20f"]
    # Start the coupling capacitors at their steady AC charge, which would otherwise decay
    # over 1 ns as a differential offset that skews the odd path.
    ac_charge = CLOCK_AMPLITUDE_V / (6.2832 * 5e9 * COUPLING_F * 100)
    lines += [f".ic v(ckrp)={{vcc-{CLOCK_CM_BELOW_VCC:g}-{ac_charge:.6g}}} "
              f"v(ckrn)={{vcc-{CLOCK_CM_BELOW_VCC:g}+{ac_charge:.6g}}}", ""]

    lines += ["* far end, pads and CTLE", "vdatacm datacm 0 0"]
    lines += [f"vsrcp srcp datacm pwl({data_pwl(schedule.edges, 1)})",
              f"vsrcn srcn datacm pwl({data_pwl(schedule.edges, -1)})"]
    lines += ["xfar srcp srcn padp padn 0 far_end", "xterm padp padn vcc 0 rx_term"]
    ctle_bits = [(CTLE_CODE >> bit) & 1 for bit in (2, 1, 0)]
    lines += ["xctle padp padn ctle_p ctle_n " + " ".join(f"ctle{b}" for b in (2, 1, 0)) + " ib_ctle vcc vdd 0 ctle"]
    lines += [f"vctle{b} ctle{b} 0 {{vdd*{value}}}" for b, value in zip((2, 1, 0), ctle_bits)]
    lines += ["cw_ctle_p ctle_p 0 40f", "cw_ctle_n ctle_n 0 40f", ""]

    lines += ["* trim, swap, taps and threshold"]
    for bit in range(4):
        points = [(at, (code >> bit) & 1) for at, code in schedule.code]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({step_pwl(points, vdd, CODE_EDGE_PS)})")
    lines.append(f"vswap swap 0 pwl({step_pwl(schedule.swap, vdd, CODE_EDGE_PS)})")
    lines += ["vzero zero 0 0", "vdlev dlev 0 {vdd}", ""]

    lines += ["* clock buffer and swap",
              "xclkbuf ckinp ckinn cke_p cke_n cko_p cko_n trim3 trim2 trim1 trim0 ib_clkbuf vcc vdd 0 clkbuf",
              "xclkswap cke_p cke_n cko_p cko_n swap cka_p cka_n ckb_p ckb_n ib_clkswap vcc vdd 0 clkswap",
              "cw_cke_p cke_p 0 10f", "cw_cke_n cke_n 0 10f", "cw_cko_p cko_p 0 10f", "cw_cko_n cko_n 0 10f",
              "cw_cka_p cka_p 0 60f", "cw_cka_n cka_n 0 60f", "cw_ckb_p ckb_p 0 60f", "cw_ckb_n ckb_n 0 60f", ""]

    taps = " ".join(["zero"] * 11)
    lines += ["* both halves with taps off",
              f"xdfea ctle_p ctle_n qb_p qb_n qa_p qa_n cka_p cka_n qa_p qa_n sum_ap sum_an {taps} ib_dfea vcc vdd 0 dfe_half",
              f"xdfeb ctle_p ctle_n qa_p qa_n qb_p qb_n ckb_p ckb_n qb_p qb_n sum_bp sum_bn {taps} ib_dfeb vcc vdd 0 dfe_half",
              "cw_qa_p qa_p 0 30f", "cw_qa_n qa_n 0 30f", "cw_qb_p qb_p 0 30f", "cw_qb_n qb_n 0 30f",
              "cw_sum_ap sum_ap 0 20f", "cw_sum_an sum_an 0 20f", "cw_sum_bp sum_bp 0 20f", "cw_sum_bn sum_bn 0 20f", ""]

    dlev = " ".join(["dlev"] + ["zero"] * 5)
    lines += ["* error latch and its dummy",
              f"xerr sum_ap sum_an cka_p cka_n err_p err_n {dlev} ib_erra vcc vdd 0 err_latch",
              f"xerrdummy sum_bp sum_bn ckb_p ckb_n errdummy_p errdummy_n {dlev} ib_errb vcc vdd 0 err_latch",
              "cw_err_p err_p 0 20f", "cw_err_n err_n 0 20f", "cw_errdummy_p errdummy_p 0 20f",
              "cw_errdummy_n errdummy_n 0 20f", ""]

    lines += ["* divider clock input and its dummy, HBT 1:4 inputs",
              "xdivload cka_p cka_n ib_diva vcc 0 div_clock_load",
              "xdivdummy ckb_p ckb_n ib_divb vcc 0 div_clock_load",
              "xdmxa qa_p qa_n ib_dmxa vcc 0 demux_input_load",
              "xdmxb qb_p qb_n ib_dmxb vcc 0 demux_input_load", ""]

    saves = ["cka_p", "cka_n", "ckb_p", "ckb_n", "xdfea.master_p", "xdfea.master_n", "xdfeb.master_p",
             "xdfeb.master_n", "qa_p", "qa_n", "qb_p", "qb_n", "sum_ap", "sum_an", "sum_bp", "sum_bn"]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"tran 1p {stop_ps:.1f}p 0 {TSTEP_MAX_PS:g}p",
              "let cka = v(cka_p) - v(cka_n)", "let ckb = v(ckb_p) - v(ckb_n)",
              "let master_a = v(xdfea.master_p) - v(xdfea.master_n)",
              "let master_b = v(xdfeb.master_p) - v(xdfeb.master_n)",
              "let q_a = v(qa_p) - v(qa_n)", "let q_b = v(qb_p) - v(qb_n)",
              "let sum_a = v(sum_ap) - v(sum_an)", "let sum_b = v(sum_bp) - v(sum_bn)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(path, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    found = ERROR_PATTERN.search(text)
    if done.returncode != 0 or found:
        reason = text[found.start():].lstrip().split("\n", 1)[0].strip() if found else f"exit code {done.returncode}"
        raise SkewError(f"ngspice failed on {path.name}: {reason}; see {log_path}")


def supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise SkewError(f"{name} is not set to a number") from None


def simulate(name, header, netlist, schedule, folder):
    stop = schedule.time + PERIOD_PS
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, schedule, stop, f"{name}.data", supply("SIGNOFF_VDD")))
    run_ngspice(path, folder / f"{name}.log")
    try:
        return lm.read_columns(folder / f"{name}.data", VECTORS)
    except lm.MeasureError as error:
        raise SkewError(str(error)) from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offsets", help="comma-separated ladder offsets in ps, for design work")
    parser.add_argument("--predicted", help="phase 0 and phase 180 instants in ps, for design work")
    parser.add_argument("--latency", type=float, default=60.0)
    args = parser.parse_args()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    except KeyError as error:
        print(f"skew: {error.args[0]} is not set", file=sys.stderr)
        return 2
    predicted = dict(PREDICTED_PS)
    if args.predicted:
        predicted[0], predicted[180] = (float(x) for x in args.predicted.split(","))
    offsets = tuple(float(x) for x in args.offsets.split(",")) if args.offsets else OFFSETS_PS
    schedule = raw_schedule(predicted, offsets)
    columns = simulate("skew_raw", header, netlist, schedule, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    readings = sm.read_points(schedule.samples, columns, args.latency)
    for point, crossing, decision, masters in readings:
        print(point.swap, point.phase, point.polarity, point.offset, f"{crossing - point.edge:.1f}",
              f"{decision:+.3f}", " ".join(f"{m:+.3f}" for m in masters))
    print(sm.trim_delays(columns["time"], columns["cka"], columns["ckb"], schedule.trim_windows))
    found = sm.instants(readings)
    print(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
