"""Crossings of the specified range: a configuration in build/ and one run of each block's shortest bench there.

Every process corner of the kit is crossed with both ends of the supply and temperature ranges and
both passive corners, and tt transistors are crossed with typical passives. The locked corners
stay as they are; this configuration includes the project's and only adds corners.
"""

import argparse
import itertools
import pathlib
import re
import subprocess
import sys

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = {"lv": 1.62, "hv": 1.98}
TEMPERATURES = {"cold": -40, "hot": 85}
PASSIVES = {"pl": "low", "ph": "high"}
BENCHES = ["ota_dc", "ota_ac", "cmfb", "startup", "psrr", "loop_delay", "dac_edges", "cal_offset", "cap_bank", "calibration",
           "model"]
# the figures that the crossed tables show, where a bench prints more
SHOWN = {
    "ota_dc": ["gain_db", "gnet_us", "gneg_ratio"],
    "ota_ac": ["ugf_mhz", "pm_deg"],
    "cmfb": ["cm_ugf_mhz", "pm_deg"],
    "startup": ["settle_us"],
    "psrr": ["psrr_db"],
    "loop_delay": ["comp_delay_1mv_ns", "dac_delay_ns", "dac_leg_edge_fraction", "int1_leg_edge_fraction",
                   "int2_leg_edge_fraction", "comp_cin_ff"],
    "dac_edges": ["t_dac_ns", "dac_edge_one_ns", "dac_edge_zero_ns", "dac_skew_ps"],
    "cal_offset": ["cal_offset_mv"],
    "cap_bank": ["rc_worst_ps", "c_open_ff", "step_error_lsb"],
    "calibration": ["cal_code", "cal_fail", "rc_error_pct", "rc_untrimmed_pct", "int2_rc_error_pct", "vth_settle_mv"],
    "model": ["sndr_peak_db", "cal_code", "int1_dc_gain_db", "int2_dc_gain_db", "fit_error_pct", "noise_estimate_dbfs"],
}
LINE = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def crossings():
    corners = []
    for process, (vname, vdd), (tname, temp) in itertools.product(PROCESSES, SUPPLIES.items(), TEMPERATURES.items()):
        if process == "tt":
            corners.append((f"tt_{vname}_{tname}", process, vdd, temp, None))
        for pname, passive in PASSIVES.items():
            corners.append((f"{process}_{vname}_{tname}_{pname}", process, vdd, temp, passive))
    for pname, passive in PASSIVES.items():
        corners.append((f"tt_{pname}", "tt", 1.8, 27, passive))
    return corners


def without_rows(text):
    """The configuration TEXT without its own [[spec]] and [[fault]] entries.

    Project rows with `at` would set supply and temperature over a crossing's own, and faults have no
    place in a crossing run, so only the locked rows come in, through the include.
    """
    kept, keep = [], True
    for line in text.splitlines():
        if line.startswith("["):
            keep = line.strip() not in ("[[spec]]", "[[fault]]")
        if keep:
            kept.append(line)
    return "\n".join(kept).rstrip() + "\n"


def configuration(base):
    lines = [without_rows(pathlib.Path(base).read_text()), ""]
    for name, process, vdd, temp, passive in crossings():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passive:
            lines += [f'res = "{passive}"', f'cap = "{passive}"']
        lines.append("")
    return "\n".join(lines)


def parse(text):
    """Figures of `signoff sim` output lines 'BENCH CORNER: name=value, ...' as {(bench, corner): {name: text}}."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or "=" not in match.group(3):
            continue
        values = {}
        for item in re.split(r", (?=\w+=)", match.group(3)):
            name, _, value = item.partition("=")
            if not value:
                raise ValueError(f"garbled figure {item!r} in: {line}")
            values[name] = value
        figures[(match.group(1), match.group(2))] = values
    return figures


def read_runs(folder, bench):
    """Figures of every run.log and its post script's post.log (command.log for a command bench) under
    FOLDER/spec/BENCH/CORNER/, as parse() gives them.

    signoff's own summary line stops after 30 figures, so the run logs are read. A name printed more
    than once (one value for each OTA, say) is given as least..greatest.
    """
    figures = {}
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/run.log")) or sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/command.log"))
    for log in logs:
        values = {}
        post = log.with_name("post.log")
        text = log.read_text(errors="replace") + ("\n" + post.read_text(errors="replace") if post.is_file() else "")
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
        figures[(bench, log.parent.name)] = {
            name: (f"{v[0]:.5g}" if min(v) == max(v) else f"{min(v):.5g}..{max(v):.5g}")
            for name, v in values.items()}
    return figures


def table(figures, bench):
    corners = [corner for (b, corner) in figures if b == bench]
    if not corners:
        return ""
    names = SHOWN.get(bench) or list(figures[(bench, corners[0])])
    rows = [f"| corner | {' | '.join(names)} |", "|---" * (len(names) + 1) + "|"]
    for corner in corners:
        values = figures[(bench, corner)]
        rows.append(f"| {corner} | {' | '.join(values.get(name, '') for name in names)} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ctdsm.toml")
    parser.add_argument("--out", default="build/crossed")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default="", help="comma-separated subset of the crossings")
    parser.add_argument("--cores", default="4")
    parser.add_argument("--write-only", action="store_true")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    config = out / "crossed.toml"
    config.write_text(configuration(args.config))
    if args.write_only:
        print(config)
        return 0

    corners = args.corners or ",".join(name for name, *_ in crossings())
    failed = []
    for bench in args.benches.split(","):
        log = out / f"{bench}.log"
        print(f"crossed: {bench} at {len(corners.split(','))} corners", flush=True)
        run = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corners, "--samples", "0",
                              "-j", args.cores, "--out", str(out / bench)],
                             capture_output=True, text=True)
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            failed.append(bench)
        figures = read_runs(out / bench, bench) or parse(run.stdout)
        (out / f"{bench}.md").write_text(f"## {bench}\n\n{table(figures, bench) or 'no figures, see ' + str(log)}\n")
        print(f"crossed: {out / (bench + '.md')}", flush=True)
    if failed:
        print(f"crossed: signoff sim failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
