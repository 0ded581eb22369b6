"""cal_sar's self-checking Icarus bench and reset test: python3 -m ctdsm.logic [FOLDER]."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_sar.sv"
BENCH = ROOT / "tests" / "cases" / "cal_sar_tb.sv"
CASES = ["sweep", "late", "early", "stuck", "overload", "stopped_clock", "reset"]
TOTALS = ["failures", "unknown_outputs"]


class LogicError(ValueError):
    pass


def parse_figures(text, names):
    """Integer figures printed as 'name = N'; a missing, repeated or garbled one is an error."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"-?\d+", word):
            raise LogicError(f"{name} = {word!r} is not an integer")
        if name in figures:
            raise LogicError(f"{name} is printed twice")
        figures[name] = int(word)
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"missing figures: {', '.join(missing)}")
    return figures


def build(folder, rtl=RTL, bench=BENCH, settle=None):
    """Compiles the RTL and the bench with iverilog into FOLDER/cal_sar_tb.vvp."""
    image = Path(folder) / "cal_sar_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    if settle is not None:
        command.append(f"-Pcal_sar_tb.SETTLE={settle}")
    try:
        result = subprocess.run(command + [str(rtl), str(bench)], capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("iverilog is not installed") from None
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run(image, **options):
    """Runs the compiled bench with +NAME=VALUE options and returns what it printed."""
    arguments = [f"+{key}={value}" for key, value in options.items()]
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError("vvp is not installed") from None
    if result.returncode != 0:
        raise LogicError(f"vvp {' '.join(arguments)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def run_cases(folder, rtl=RTL, cases=CASES):
    """Every case of the bench in FOLDER, with each log kept there; returns the totals."""
    folder = Path(folder)
    image = build(folder, rtl=rtl)
    totals = dict.fromkeys(TOTALS, 0)
    for case in cases:
        text = run(image, case=case)
        (folder / f"logic_{case}.log").write_text(text)
        figures = parse_figures(text, TOTALS)
        for name in TOTALS:
            totals[name] += figures[name]
        problems = [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        print(f"case {case}: {figures['failures']} failed checks, {figures['unknown_outputs']} unknown outputs")
        for line in problems[:5]:
            print(f"  {line}")
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m ctdsm.logic [FOLDER]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            totals = run_cases(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                totals = run_cases(scratch)
    except LogicError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name in TOTALS:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
