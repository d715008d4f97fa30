#!/usr/bin/env python3
"""Logic bench: the cases of tb/cases.py around the model in Verilator, and the reset test in Icarus."""
import argparse
import resource
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cases  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vtb_top"
SEED_TOLERANCE_PS = 0.3
DIFFERENCE_TOLERANCE_PS = 0.15


class CannotRun(Exception):
    pass


def sources():
    return [ROOT / "tb" / "tb_top.sv", *sorted((ROOT / "rtl").glob("*.sv")), *sorted((ROOT / "model").glob("*.sv"))]


def check_binary(binary, source_files):
    """The harness binary must exist and be newer than every source it was built from."""
    if not binary.is_file():
        raise CannotRun(f"{binary} is missing; run make model")
    built = binary.stat().st_mtime
    missing = [str(path) for path in source_files if not path.is_file()]
    if missing:
        raise CannotRun("missing sources: " + ", ".join(missing))
    stale = [path.name for path in source_files if path.stat().st_mtime > built]
    if stale:
        raise CannotRun(f"{binary} is older than " + ", ".join(stale) + "; run make model")


def parse_figures(text):
    """{name: value} from the harness's `name = number` lines."""
    figures = {}
    for match in re.finditer(r"^(\w+) = (-?[0-9.]+(?:e-?\d+)?)\s*$", text, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def parse_verdict(text, name):
    """(passed, reason) from the harness's `case NAME = pass` or `case NAME = fail: reason` line."""
    verdicts = re.findall(rf"^case {re.escape(name)} = (pass|fail: .+?)\s*$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise CannotRun(f"case {name} printed {len(verdicts)} verdicts")
    if verdicts[0] == "pass":
        return True, ""
    return False, verdicts[0][len("fail: "):]


def run_harness(binary, params, harness_case, name, plusargs):
    command = [str(binary), f"+params={params}", f"+case={harness_case}", f"+name={name}", *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise CannotRun(f"case {name} exited with {result.returncode}: " + " / ".join(tail))
    if "%Error" in result.stdout + result.stderr:
        raise CannotRun(f"case {name} reported an error")
    return result.stdout


def seed_case(binary):
    """Two mismatch seeds give different raw skews, and calibration returns each."""
    estimates, skews = [], []
    for seed in cases.SEEDS:
        clock_ps, _ = cases.seeded_skews(seed)
        output = run_harness(binary, cases.params_path(f"seed{seed}"), "calibrate", f"seed{seed}", [])
        figures = parse_figures(output)
        if "estimate_ps" not in figures or figures.get("cal_done") != 1.0:
            return False, f"seed {seed} did not calibrate"
        estimates.append(figures["estimate_ps"])
        skews.append(clock_ps)
    for seed, estimate, skew in zip(cases.SEEDS, estimates, skews):
        if abs(estimate - skew) > SEED_TOLERANCE_PS:
            return False, f"seed {seed}: estimate {estimate:.3f} ps against raw skew {skew:.3f} ps"
    if skews[0] == skews[1]:
        return False, f"seeds {cases.SEEDS[0]} and {cases.SEEDS[1]} give the same raw skew {skews[0]:.3f} ps"
    raw_difference = skews[0] - skews[1]
    found_difference = estimates[0] - estimates[1]
    if abs(found_difference - raw_difference) > DIFFERENCE_TOLERANCE_PS or found_difference * raw_difference <= 0:
        return False, f"estimates differ by {found_difference:.3f} ps where the raw skews differ by " \
                      f"{raw_difference:.3f} ps"
    return True, ""


def reset_test(folder):
    """Outputs still unknown after reset, from the Icarus reset test."""
    image = Path(folder) / "tb_reset.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image),
                       *[str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))], str(ROOT / "tb" / "tb_reset.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CannotRun("iverilog failed: " + result.stderr.strip().splitlines()[-1])
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if result.returncode != 0:
        raise CannotRun(f"vvp exited with {result.returncode}")
    figures = parse_figures(result.stdout)
    if "reset_unknown_outputs" not in figures:
        raise CannotRun("the reset test printed no reset_unknown_outputs")
    return int(figures["reset_unknown_outputs"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--binary", default=str(BINARY))
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    args = parser.parse_args(argv)
    binary = Path(args.binary)

    cannot_run = []
    failures = []
    run = 0
    try:
        check_binary(binary, sources())
    except CannotRun as problem:
        print(f"logic bench cannot run: {problem}", file=sys.stderr)
        return 2

    selected = [case for case in cases.CASES if not args.only or case[0] in args.only]
    for name, harness_case, _, plusargs in selected:
        try:
            output = run_harness(binary, cases.params_path(name), harness_case, name, plusargs)
            passed, reason = parse_verdict(output, name)
        except CannotRun as problem:
            cannot_run.append(str(problem))
            passed, reason = False, str(problem)
        run += 1
        print(f"case {name} = " + ("pass" if passed else f"fail: {reason}"), flush=True)
        if not passed:
            failures.append(name)

    if not args.only or "seeds" in args.only:
        try:
            passed, reason = seed_case(binary)
        except CannotRun as problem:
            cannot_run.append(str(problem))
            passed, reason = False, str(problem)
        run += 1
        print("case seeds = " + ("pass" if passed else f"fail: {reason}"), flush=True)
        if not passed:
            failures.append("seeds")

    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    try:
        unknown = reset_test(folder)
    except CannotRun as problem:
        cannot_run.append(str(problem))
        unknown = None

    print(f"failed_cases = {len(failures)}")
    print(f"cases_run = {run}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    for problem in cannot_run:
        print(f"cannot run: {problem}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if cannot_run else 0


if __name__ == "__main__":
    sys.exit(main())
