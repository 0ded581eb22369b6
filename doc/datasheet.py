#!/usr/bin/env python3
"""Results table, budget and plots of the datasheet, from folders that `signoff run` or `signoff sim` left."""

import argparse
import csv
import dataclasses
import math
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# run as a script from any folder, so the project's package is found from here
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ctdsm import model, modelbench  # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("tt", "ss_cold", "ff_hot")
# benches whose figures come from no netlist of the corner
OWN_SOURCES = {"model": "model", "model_drift": "model", "agreement": "model and transistors", "logic": "RTL in Icarus",
               "flow": "routed sky130hd cells, slow and fast"}
NO_CORNER = ("logic", "flow")
EXTRACTED_MARK = "extracted by the project"
DRAWN_ORDER = {name: index for index, name in enumerate(("ota", "comparator", "dac", "cap_bank", "rep_bank"))}
PNG_LIMIT = 60_000
# the model bench's tone bins, 65 and 129
TONE_BINS = (modelbench.RECORD // (2 * model.OSR) // 8 | 1, modelbench.RECORD // (2 * model.OSR) // 4 | 1)
SWEEP_DB = tuple(range(-60, -9, 10))


class DatasheetError(Exception):
    pass


# configuration

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    project: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limits(self):
        """The limit as signoff's table writes it."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(bars) if bars else None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{path}: {problem}") from None


def rows_of(table, project):
    rows = []
    for entry in table.get("spec", []):
        try:
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            entry.get("about", entry["name"]), bool(entry.get("stretch")), project))
        except KeyError as missing:
            raise DatasheetError(f"a [[spec]] entry has no {missing}") from None
    return rows


def configuration(path):
    """Rows of the specification (the included limits) and of the project."""
    path = Path(path)
    top = read_toml(path)
    rows = []
    if "include" in top:
        rows += rows_of(read_toml(ROOT / top["include"]), project=False)
    rows += rows_of(top, project=True)
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] row")
    return rows


# signoff output

@dataclasses.dataclass
class Entry:
    about: str
    limits: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str
    stretch: bool


STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")


def number(text, what):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: '{text}' is not a finite number")
    return value


def read_table(path):
    """Entries of a spec/table.md, keyed by their row's about text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the folder is not one that signoff run or signoff sim left")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: the header is not signoff's ({' | '.join(TABLE_HEADER)})")
    entries = {}
    for number_of_line, line in enumerate(lines[2:], start=3):
        where = f"{path} line {number_of_line}"
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: {len(cells)} cells where the header has {len(TABLE_HEADER)}")
        about, limits, worst, unit, at, least, greatest, status = cells
        found = STATUS.match(status)
        if not found:
            raise DatasheetError(f"{where}: unknown status '{status}'")
        entry = Entry(about, limits, number(worst, where), unit, at, number(least, where), number(greatest, where),
                      found.group(1), bool(found.group(3)))
        if (entry.worst is None) != (entry.status == "not measured"):
            raise DatasheetError(f"{where}: status '{status}' with worst '{worst}'")
        if about in entries:
            raise DatasheetError(f"{where}: the row '{about}' appears twice")
        entries[about] = entry
    return entries


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the folder is not one that signoff run or signoff sim left")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        values = []
        for line_number, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_HEADER) or not cells[0] or not cells[1]:
                raise DatasheetError(f"{path} line {line_number}: garbled ({','.join(cells)})")
            values.append(Value(cells[0], cells[1], number(cells[2], f"{path} line {line_number}"), cells[3]))
    return values


@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    entries: dict
    values: list

    @property
    def label(self):
        # a run is named by its commit and configuration, never by the folder it was read from
        return self.name


def read_run(name, folder, rows):
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise DatasheetError(f"{folder}: has no spec folder, so it is not one that signoff run or signoff sim left")
    entries = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    by_about = {row.about: row for row in rows}
    names = {row.name for row in rows}
    for about, entry in entries.items():
        row = by_about.get(about)
        if row is None:
            raise DatasheetError(f"{folder}: the table's row '{about}' is not a row of the configuration")
        if entry.limits != row.limits:
            raise DatasheetError(f"{folder}: the table gives '{entry.limits}' for {row.name}, the configuration '{row.limits}'")
    for value in values:
        if value.row not in names:
            raise DatasheetError(f"{folder}: values.csv holds '{value.row}', which is not a row of the configuration")
    measured = {by_about[about].name for about, entry in entries.items() if entry.worst is not None}
    if measured - {value.row for value in values}:
        raise DatasheetError(f"{folder}: the table has values for {sorted(measured - {v.row for v in values})}, values.csv none")
    return Run(name, folder, entries, values)


def run_folder(run, bench, where):
    """The folder of one run of a bench, as signoff names it after the corner, the point and the sample."""
    folder = run.folder / "spec" / bench / re.sub(r"[ =]", "_", where)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing, although the table names the run at {where}")
    return folder


def netlist_kind(row, folder):
    if row.bench in OWN_SOURCES:
        return OWN_SOURCES[row.bench]
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{cells}: missing, so the netlist of {row.name} is unknown")
    drawn = sorted(re.findall(rf"^\* (\w+), {EXTRACTED_MARK}", cells.read_text(), re.M),
                   key=lambda name: (DRAWN_ORDER.get(name, len(DRAWN_ORDER)), name))
    return "schematic, extracted " + ", ".join(drawn) if drawn else "schematic"


# results table

@dataclasses.dataclass
class Result:
    row: Row
    entry: Entry | None = None
    run: Run | None = None
    count: int = 0
    netlist: str = ""

    @property
    def margin(self):
        return None if self.entry is None or self.entry.worst is None else self.row.margin(self.entry.worst)

    @property
    def status(self):
        if self.entry is None or self.entry.status == "not measured":
            return "not run"
        if self.entry.status == "measured":
            return "reported"
        return self.entry.status + " (stretch)" * self.row.stretch


def results(rows, runs):
    """Each row's worst figure over the runs, with the run that gave it."""
    found = []
    for row in rows:
        best = Result(row)
        for run in runs:
            entry = run.entries.get(row.about)
            if entry is None or entry.worst is None:
                continue
            candidate = Result(row, entry, run, sum(value.row == row.name for value in run.values))
            if best.entry is None or (candidate.margin is not None and candidate.margin < best.margin):
                best = candidate
        if best.entry is not None:
            best.netlist = netlist_kind(row, run_folder(best.run, row.bench, best.entry.where))
        found.append(best)
    return found


def figure(value, unit=""):
    """Four significant digits, and whole numbers bare where the row has no unit (codes, counts)."""
    if value is None:
        return ""
    if not unit and value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def decimals(text):
    return len(text.split(".")[1]) if "." in text and "e" not in text else 0


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == -row.maximum:
            return f"±{row.maximum:g}{unit}"
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"≥ {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"≤ {row.maximum:g}{unit}"
    return "none"


def where_text(where):
    """'ff_hot temp=85 vdd=1.62 sample 3' as 'ff_hot at 85 C and 1.62 V, sample 3'."""
    words = where.split()
    if not words:
        return ""
    corner, conditions, sample = words[0], [], ""
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = f"sample {rest.pop(0)}"
        elif "=" in word:
            key, value = word.split("=", 1)
            conditions.append({"temp": f"{value} C", "vdd": f"{value} V", "vin": f"vin {value} FS"}.get(key, f"{key} {value}"))
        else:
            raise DatasheetError(f"unknown word '{word}' in the point '{where}'")
    text = corner
    held = [c for c in conditions if not c.startswith("vin")]
    if held:
        text += " at " + " and ".join(held)
    extra = [c for c in conditions if c.startswith("vin")] + ([sample] if sample else [])
    return ", ".join([text, *extra])


def result_line(result, with_run):
    row, entry = result.row, result.entry
    cells = [row.name, limit_text(row)]
    if entry is None or entry.worst is None:
        cells += ["not run", "", "", "", "", "", "not run"]
    else:
        unit = f" {row.unit}" if row.unit else ""
        worst, worst_cell, margin_cell, where = figure(entry.worst, row.unit), "", "", ""

        # a row without a limit has no worst, only its range
        if result.margin is not None:
            worst_cell = f"{worst}{unit}"
            margin_cell = f"{result.margin + 0.0:.{decimals(worst)}f}{unit}"
            where = "no corner" if row.bench in NO_CORNER else where_text(entry.where)
        span = ""
        if entry.least != entry.greatest:
            span = f"{figure(entry.least, row.unit)} to {figure(entry.greatest, row.unit)}{unit}"
        cells += [worst_cell, margin_cell, span, str(result.count), where, result.netlist, result.status]
    if with_run:
        cells.append(result.run.name if result.run else "")
    return "| " + " | ".join(cells) + " |"


def results_markdown(found, runs):
    with_run = len(runs) > 1
    heading = ["Row", "Limit", "Worst", "Margin", "Range", "Values", "Where", "Netlist", "Status"] + ["Run"] * with_run
    head = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines = ["Written by doc/datasheet.py from these runs:", "", *(f"- {run.label}" for run in runs), "",
             "Rows of the specification:", "", *head]
    lines += [result_line(result, with_run) for result in found if not result.row.project]
    lines += ["", "Project rows for cases of the design review:", "", *head]
    lines += [result_line(result, with_run) for result in found if result.row.project]
    return "\n".join(lines) + "\n"


# run folders of the plots

def printed(path):
    """Figures that a run printed as 'name = number', the last of each name."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures


def corner_folders(runs, bench, corner):
    """Run folders of a bench at a locked corner itself, with or without samples, over every run."""
    pattern = re.compile(rf"^{re.escape(corner)}(_sample_\d+)?$")
    return [(run, folder) for run in runs for folder in sorted((run.folder / "spec" / bench).glob(f"{corner}*"))
            if folder.is_dir() and pattern.match(folder.name)]


@dataclasses.dataclass
class ModelRun:
    run: Run
    folder: Path
    corner: str
    params: model.Params
    figures: dict
    seed: int = 0
    reproduced: bool = False

    @property
    def peak(self):
        return self.figures["sndr_peak_db"]

    @property
    def worst_bin(self):
        return min(TONE_BINS, key=lambda tone_bin: self.figures[f"sndr_bin{tone_bin}_db"])

    @property
    def where(self):
        return self.folder.name.replace("_sample_", " sample ")


def model_runs(runs):
    """For each corner, the model run with the lowest peak SNDR."""
    chosen = {}
    for corner in CORNERS:
        found = []
        for run, folder in corner_folders(runs, "model", corner):
            if not (folder / "model_params.json").is_file():
                continue
            figures = printed(folder / "command.log")
            needed = ["sndr_peak_db"] + [f"sndr_bin{b}_{n}" for b in TONE_BINS for n in ("db", "amplitude_dbfs")]
            if any(name not in figures for name in needed):
                raise DatasheetError(f"{folder / 'command.log'}: lacks one of {', '.join(needed)}")
            found.append(ModelRun(run, folder, corner, modelbench.load_params(folder / "model_params.json"), figures))
        if not found:
            raise DatasheetError(f"no model run at {corner} with model_params.json in {', '.join(str(r.folder) for r in runs)}")
        chosen[corner] = min(found, key=lambda one: one.peak)
    return chosen


def seed_candidates(folder):
    """SIGNOFF_SEED values to try for a run folder: its sample number, 0, and the header's seed and the one below."""
    candidates = []
    sample = re.search(r"_sample_(\d+)$", folder.name)
    if sample:
        candidates.append(int(sample.group(1)))
    candidates.append(0)
    header = folder / "header.spice"
    if header.is_file():
        found = re.search(r"\.option\s+seed=(\d+)", header.read_text())
        if found:
            candidates += [int(found.group(1)), int(found.group(1)) - 1]
    return list(dict.fromkeys(seed for seed in candidates if seed >= 0))


def amplitude(level_db):
    """(index, exact level) of an amplitude of the model bench or of the sweep below it, as the seeds number them."""
    for k, level in enumerate(modelbench.AMPLITUDES_DB):
        if abs(level - level_db) < 1e-4:
            return k, float(level)
    if level_db in SWEEP_DB:
        return len(modelbench.AMPLITUDES_DB) + SWEEP_DB.index(level_db), float(level_db)
    raise DatasheetError(f"the amplitude {level_db} dBFS is not one of the model bench's")


def tone_bits(params, level_db, tone_bin, seed):
    """The bench's record for one amplitude and bin. The modulator's seed follows ctdsm/modelbench.py."""
    index, level_db = amplitude(level_db)
    modulator = model.Modulator(params, seed=(seed + 1) * 1000 + tone_bin * 50 + index)
    return modulator.tone(10 ** (level_db / 20), modelbench.RECORD, tone_bin)


def sndr_of(params, level_db, tone_bin, seed):
    try:
        return model.sndr_db(tone_bits(params, level_db, tone_bin, seed), tone_bin)
    except OverflowError:
        return 0.0


def find_seed(chosen):
    """Sets the seed that reproduces the run's own SNDR at its peak, or the first candidate where none does."""
    tone_bin = chosen.worst_bin
    level = chosen.figures[f"sndr_bin{tone_bin}_amplitude_dbfs"]
    wanted = chosen.figures[f"sndr_bin{tone_bin}_db"]
    candidates = seed_candidates(chosen.folder)
    for seed in candidates:
        if abs(sndr_of(chosen.params, level, tone_bin, seed) - wanted) < 0.01:
            chosen.seed, chosen.reproduced = seed, True
            return
    chosen.seed = candidates[0]


def spectrum_dbfs(bits):
    """Hann-windowed spectrum of the +-1 stream, scaled so that a full-scale coherent sine peaks at 0 dBFS."""
    values = 2 * np.asarray(bits, dtype=float) - 1
    window = np.hanning(len(values))
    spectrum = np.abs(np.fft.rfft(values * window)) / (window.sum() / 2)
    frequency = np.arange(len(spectrum)) / (len(values) * model.T)
    return frequency, 20 * np.log10(np.maximum(spectrum, 1e-12))


def ota_runs(runs):
    """For each corner, the ota_dc run whose sweep has the lowest gain, with its sweep."""
    chosen = {}
    for corner in CORNERS:
        found = []
        for run, folder in corner_folders(runs, "ota_dc", corner):
            path = folder / "ota_dc.txt"
            if path.is_file():
                found.append((run, folder, read_sweep(path)))
        if not found:
            raise DatasheetError(f"no ota_dc run at {corner} wrote ota_dc.txt in {', '.join(str(r.folder) for r in runs)} "
                                 "(benches/ota_dc.sp writes it from the datasheet's commit on)")
        chosen[corner] = min(found, key=lambda one: lowest_gain(one[2]))
    return chosen


def lowest_gain(sweep):
    """The lowest gain of a sweep in dB, minus infinity where a point has no positive gain (a latch)."""
    gains = sweep["gain_db"]
    return -math.inf if np.any(np.isnan(gains)) else float(np.min(gains))


def read_sweep(path):
    try:
        lines = path.read_text().split("\n")
        header = lines[0].split()
        table = np.loadtxt(lines[1:], ndmin=2)
    except (ValueError, IndexError) as problem:
        raise DatasheetError(f"{path}: garbled ({problem})") from None
    needed = ["a1", "a2", "gnet1", "gnet2"]
    if len(header) != 5 or header[1:] != needed or table.shape[1] != 5:
        raise DatasheetError(f"{path}: expected a sweep column and {', '.join(needed)}, found {header}")
    if len(table) < 3:
        raise DatasheetError(f"{path}: {len(table)} points, too few for a sweep")
    sweep = dict(zip(["output", *needed], table.T))
    gains = np.array([sweep["a1"], sweep["a2"]])
    sweep["gain_db"] = 20 * np.log10(np.where(gains > 0, gains, np.nan))
    return sweep


# plots, drawn by ImageMagick from its own vector language

COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a8f3c", "ff_hot": "#c0392b", "limit": "#555555", "band": "#888888"}


def nice_ticks(low, high, count=6):
    raw = (high - low) / count
    step = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if raw <= factor * step:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9) * step
    return [first + k * step for k in range(int((high - first) / step + 1e-9) + 1)]


def tick_label(value):
    return f"{value:g}" if abs(value) >= 1e-9 else "0"


@dataclasses.dataclass
class Axes:
    left: float
    top: float
    width: float
    height: float
    x_range: tuple
    y_range: tuple
    x_label: str
    y_label: str
    log_x: bool = False
    x_ticks: list = None
    y_ticks: list = None
    curves: list = dataclasses.field(default_factory=list)
    notes: list = dataclasses.field(default_factory=list)
    legend: str = "right"

    def x(self, value):
        low, high = self.x_range
        if self.log_x:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.y_range
        value = min(max(value, low), high)
        return self.top + (high - value) / (high - low) * self.height

    def add(self, x, y, colour, label="", dashed=False, width=1.4):
        self.curves.append((np.asarray(x, dtype=float), np.asarray(y, dtype=float), colour, label, dashed, width))


def quoted(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


def points(axes, x, y):
    keep = np.isfinite(x) & np.isfinite(y) & (x >= axes.x_range[0]) & (x <= axes.x_range[1])
    return " ".join(f"{axes.x(a):.1f},{axes.y(b):.1f}" for a, b in zip(x[keep], y[keep]))


def draw_axes(axes):
    out = ["push graphic-context", "fill none", "stroke #000000", "stroke-width 1",
           f"rectangle {axes.left:.1f},{axes.top:.1f} {axes.left + axes.width:.1f},{axes.top + axes.height:.1f}",
           "stroke #dddddd", "stroke-width 0.6"]
    x_ticks = axes.x_ticks or nice_ticks(*axes.x_range)
    y_ticks = axes.y_ticks or nice_ticks(*axes.y_range)
    bottom = axes.top + axes.height
    for value in x_ticks:
        out.append(f"line {axes.x(value):.1f},{axes.top:.1f} {axes.x(value):.1f},{bottom:.1f}")
    for value in y_ticks:
        out.append(f"line {axes.left:.1f},{axes.y(value):.1f} {axes.left + axes.width:.1f},{axes.y(value):.1f}")
    for x, y, colour, _, dashed, width in axes.curves:
        out += ["push graphic-context", f"stroke {colour}", f"stroke-width {width}"]
        if dashed:
            out.append("stroke-dasharray 6 3")
        out += [f"polyline {points(axes, x, y)}", "pop graphic-context"]
    out += ["stroke none", "fill #000000", "font DejaVu-Sans", "font-size 11", "text-anchor middle"]
    for value in x_ticks:
        label = f"{value / 1e3:g}k" if axes.log_x and value >= 1e3 and value < 1e6 else \
            f"{value / 1e6:g}M" if axes.log_x and value >= 1e6 else tick_label(value)
        out.append(f"text {axes.x(value):.1f},{bottom + 14:.1f} {quoted(label)}")
    out.append("text-anchor end")
    for value in y_ticks:
        out.append(f"text {axes.left - 5:.1f},{axes.y(value) + 4:.1f} {quoted(tick_label(value))}")
    out += ["text-anchor middle", "font-size 12",
            f"text {axes.left + axes.width / 2:.1f},{bottom + 31:.1f} {quoted(axes.x_label)}",
            "push graphic-context", f"translate {axes.left - 38:.1f},{axes.top + axes.height / 2:.1f}", "rotate -90",
            f"text 0,0 {quoted(axes.y_label)}", "pop graphic-context"]
    labelled = [(colour, label, dashed) for _, _, colour, label, dashed, _ in axes.curves if label]
    if labelled:
        width = 8 + 7 * max(len(label) for _, label, _ in labelled) + 30
        right = {"right": axes.left + axes.width - 8, "left": axes.left + 8 + width,
                 "outside": axes.left + axes.width + 12 + width}[axes.legend]
        out += ["push graphic-context", "fill #ffffff", "fill-opacity 0.9", "stroke #bbbbbb",
                f"rectangle {right - width:.1f},{axes.top + 8:.1f} {right:.1f},{axes.top + 12 + 16 * len(labelled):.1f}",
                "pop graphic-context", "text-anchor start", "font-size 11"]
        for k, (colour, label, dashed) in enumerate(labelled):
            y = axes.top + 21 + 16 * k
            out += ["push graphic-context", "fill none", f"stroke {colour}", "stroke-width 1.6"]
            if dashed:
                out.append("stroke-dasharray 6 3")
            out += [f"line {right - width + 6:.1f},{y - 4:.1f} {right - width + 28:.1f},{y - 4:.1f}", "pop graphic-context",
                    f"text {right - width + 33:.1f},{y:.1f} {quoted(label)}"]
    out += ["text-anchor start", "font-size 11"]
    for k, note in enumerate(axes.notes):
        out.append(f"text {axes.left + 8:.1f},{axes.top + 18 + 15 * k:.1f} {quoted(note)}")
    out.append("pop graphic-context")
    return out


def render(path, width, height, title, all_axes, source):
    """Draws the axes into a PNG through ImageMagick, which is the plotting that this machine has."""
    magick = shutil.which("magick") or shutil.which("convert")
    if magick is None:
        raise DatasheetError("ImageMagick (magick) is not on PATH, and the plots are drawn with it")
    footer = textwrap.wrap(source, int(width / 5.2))
    top = height
    height += 12 * len(footer) + 6
    script = [f"viewbox 0 0 {width} {height}", "fill #ffffff", f"rectangle 0 0 {width} {height}",
              "fill #000000", "font DejaVu-Sans", "font-size 13", "text-anchor middle",
              f"text {width / 2:.0f},18 {quoted(title)}"]
    for axes in all_axes:
        script += draw_axes(axes)
    script += ["fill #666666", "font-size 9", "text-anchor start"]
    script += [f"text 6,{top + 10 + 12 * k:.0f} {quoted(line)}" for k, line in enumerate(footer)]
    command = [magick, "-size", f"{width}x{height}", "mvg:-", "-strip", "-colors", "48", f"PNG8:{path}"]
    done = subprocess.run(command, input="\n".join(script).encode(), capture_output=True)
    if done.returncode != 0 or not Path(path).is_file():
        raise DatasheetError(f"ImageMagick failed on {path}: {done.stderr.decode(errors='replace').strip()}")
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over the {PNG_LIMIT} kept for the documents")
    return size


def envelope(axes, x, y):
    """At most two points a pixel column, the least and the greatest, so a long spectrum stays a short line."""
    columns = np.floor([axes.x(value) for value in x]).astype(int)
    keep_x, keep_y = [], []
    for column in np.unique(columns):
        inside = np.nonzero(columns == column)[0]
        if len(inside) <= 2:
            keep_x += list(x[inside])
            keep_y += list(y[inside])
            continue
        low, high = inside[np.argmin(y[inside])], inside[np.argmax(y[inside])]
        for k in sorted({low, high}):
            keep_x.append(x[k])
            keep_y.append(y[k])
    return np.array(keep_x), np.array(keep_y)


def spectrum_plot(path, chosen):
    tone_bin = chosen.worst_bin
    level = chosen.figures[f"sndr_bin{tone_bin}_amplitude_dbfs"]
    bits = tone_bits(chosen.params, level, tone_bin, chosen.seed)
    value = model.sndr_db(bits, tone_bin)
    frequency, dbfs = spectrum_dbfs(bits)
    axes = Axes(70, 32, 540, 300, (1e3, 20e6), (-140, 10), "Frequency (Hz)", "Output (dBFS, Hann, a bin)", log_x=True,
                x_ticks=[1e3, 1e4, 1e5, 1e6, 1e7])
    x, y = envelope(axes, frequency[1:], dbfs[1:])
    axes.add(x, y, COLOURS[chosen.corner], width=0.8)
    band = 1 / (2 * model.OSR * model.T)
    axes.add([band, band], [-140, 10], COLOURS["band"], dashed=True, width=1)
    axes.notes = [f"{chosen.corner}, {level:.2f} dBFS at {tone_bin / (modelbench.RECORD * model.T) / 1e3:.0f} kHz",
                  f"SNDR {value:.2f} dB over 625 kHz, the band edge dashed"]
    source = f"doc/datasheet.py from {chosen.run.name}, model run {chosen.where}"
    size = render(path, 640, 390, "Model output spectrum at the worst corner", [axes], source)
    return value, level, tone_bin, size


def sndr_curves(chosen):
    """SNDR against amplitude at each corner, at the tone bin that sets the run's peak."""
    levels = sorted(set(SWEEP_DB) | set(float(level) for level in modelbench.AMPLITUDES_DB))
    curves = {}
    for corner, one in chosen.items():
        values = [sndr_of(one.params, level, one.worst_bin, one.seed) for level in levels]
        curves[corner] = (np.array(levels), np.array(values))
        print(f"  {corner}: peak {max(values):.2f} dB on the sweep, {one.peak:.2f} dB in the run", flush=True)
    return curves


def sndr_plot(path, chosen, curves, limit):
    axes = Axes(70, 32, 540, 300, (-60, 0), (0, 70), "Input amplitude (dBFS)", "SNDR over 625 kHz (dB)", legend="left")
    for corner, (levels, values) in curves.items():
        frequency = chosen[corner].worst_bin / (modelbench.RECORD * model.T) / 1e3
        axes.add(levels, values, COLOURS[corner], f"{corner} at {frequency:.0f} kHz, peak {max(values):.2f} dB")
    axes.add([-60, 0], [limit, limit], COLOURS["limit"], f"{limit:g} dB, specification", dashed=True, width=1)
    source = "doc/datasheet.py from " + "; ".join(f"{one.run.name}, {one.where}" for one in chosen.values())
    return render(path, 640, 390, "Model SNDR against input amplitude", [axes], source)


def ota_plot(path, chosen):
    gains = np.concatenate([sweep["gain_db"].ravel() for _, _, sweep in chosen.values()])
    conductances = np.concatenate([sweep[name] for _, _, sweep in chosen.values() for name in ("gnet1", "gnet2")]) * 1e6
    gain_range = (5 * math.floor(min(np.nanmin(gains), 40) / 5 - 0.2), 5 * math.ceil(np.nanmax(gains) / 5 + 0.2))
    conductance_range = (0, 5 * math.ceil(np.nanmax(conductances) / 5 + 0.2))
    gain = Axes(70, 32, 400, 170, (-0.6, 0.6), gain_range, "", "Gain (dB)", legend="outside")
    conductance = Axes(70, 252, 400, 170, (-0.6, 0.6), conductance_range, "Differential output (V)", "G_net (uS)")
    for corner, (_, folder, sweep) in chosen.items():
        colour = COLOURS[corner]
        gain.add(sweep["output"], sweep["gain_db"][0], colour, f"{corner} OTA1")
        gain.add(sweep["output"], sweep["gain_db"][1], colour, f"{corner} OTA2", dashed=True)
        conductance.add(sweep["output"], sweep["gnet1"] * 1e6, colour)
        conductance.add(sweep["output"], sweep["gnet2"] * 1e6, colour, dashed=True)
    gain.add([-0.6, 0.6], [40, 40], COLOURS["limit"], "40 dB, specification", width=1)
    source = "doc/datasheet.py from " + "; ".join(f"{run.name}, {folder.name}" for run, folder, _ in chosen.values())
    return render(path, 640, 460, "OTA gain and net output conductance over the output swing", [gain, conductance], source)


# noise and sndr budget

def power_sum(levels_db):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_db))


def jitter_dbfs(params, bits):
    """In-band level of the jitter charge that the model injects at each dac edge, referred to the input, with the
    record's own edges. The error is white, so a 1/OSR share of it falls in band."""
    levels = np.where(np.asarray(bits) > 0, params.dac_one, params.dac_zero)
    steps = np.diff(levels)
    error_rms = abs(params.k_v / params.k_u) * params.jitter_rms / model.T * math.sqrt(np.mean(steps ** 2))
    return modelbench.dbfs(error_rms / math.sqrt(model.OSR), params.full_scale)


@dataclasses.dataclass
class Budget:
    corner: str
    level: float
    tone_bin: int
    thermal: float
    supply: float
    psrr: float
    jitter: float
    quantization_sndr: float
    sndr: float


def budget(one):
    """Terms of the in-band noise at a corner's peak, and the model's SNDR there with and without its noise inputs."""
    p, tone_bin = one.params, one.worst_bin
    level = amplitude(one.figures[f"sndr_bin{tone_bin}_amplitude_dbfs"])[1]
    bits = tone_bits(p, level, tone_bin, one.seed)
    quiet = dataclasses.replace(p, noise_rms=0.0, supply_rms=0.0, jitter_rms=0.0)
    return Budget(one.corner, level, tone_bin, modelbench.dbfs(p.noise_rms, p.full_scale),
                  modelbench.dbfs(p.supply_rms / 10 ** (p.psrr_db / 20), p.full_scale), p.psrr_db, jitter_dbfs(p, bits),
                  sndr_of(quiet, level, tone_bin, one.seed), model.sndr_db(bits, tone_bin))


def budget_markdown(models, budgets):
    sources = "; ".join(f"{one.corner} from {folder_of(one.run, one.folder)}" for one in models.values())
    corners = [b.corner for b in budgets]

    def line(label, values):
        return f"| {label} | " + " | ".join(values) + " |"

    out = [f"Written by doc/datasheet.py from the model run with the lowest peak at each corner ({sources}).", "",
           line("At each corner's peak", corners), "|---|" + "---|" * len(budgets),
           line("Amplitude (dBFS) and tone", [f"{b.level:.2f} at {b.tone_bin / (modelbench.RECORD * model.T) / 1e3:.0f} kHz"
                                                for b in budgets]),
           line("Resistor and OTA noise, .noise estimate (dBFS)", [f"{b.thermal:.1f}" for b in budgets]),
           line("Supply disturbance, stated 10 mV rms, through int1's supply rejection (dBFS)",
                [f"{b.supply:.1f} ({b.psrr:.1f} dB)" for b in budgets]),
           line("DAC edge jitter, stated 5 ps rms, estimate from the record's edges (dBFS)", [f"{b.jitter:.1f}" for b in budgets]),
           line("These three together (dBFS)", [f"{power_sum([b.thermal, b.supply, b.jitter]):.1f}" for b in budgets]),
           line("SNDR of the model without these inputs (dB)", [f"{b.quantization_sndr:.2f}" for b in budgets]),
           line("SNDR of the model with them (dB)", [f"{b.sndr:.2f}" for b in budgets]),
           line("In-band noise and distortion with them (dBFS)", [f"{b.level - b.sndr:.1f}" for b in budgets])]
    return "\n".join(out) + "\n"


# supply current

def supply_markdown(runs):
    for run in runs:
        folders = sorted((run.folder / "spec" / "conversion").glob("*_vin_*"))
        if not folders:
            continue
        table = {}
        for folder in folders:
            found = re.match(r"^(.*)_vin_(-?[\d.]+)$", folder.name)
            if not found or found.group(1) not in CORNERS:
                continue
            figures = printed(folder / "run.log")
            if "idd_ma" not in figures or "cal_code" not in figures:
                raise DatasheetError(f"{folder / 'run.log'}: has no idd_ma or cal_code")
            table.setdefault(found.group(1), {})[float(found.group(2))] = (figures["idd_ma"], figures["cal_code"])
        if not table:
            continue
        inputs = sorted({vin for points in table.values() for vin in points})
        out = [f"Written by doc/datasheet.py from the conversion runs in {run.label}.", "",
               "| Corner | Code | " + " | ".join(f"VDD current at vin {vin:g} FS (mA)" for vin in inputs) + " |",
               "|---|---|" + "---|" * len(inputs)]
        for corner in CORNERS:
            if corner in table:
                points = table[corner]
                codes = sorted({int(code) for _, code in points.values()})
                cells = [f"{points[vin][0]:.3f}" if vin in points else "not run" for vin in inputs]
                out.append(f"| {corner} | {', '.join(map(str, codes))} | " + " | ".join(cells) + " |")
        return "\n".join(out) + "\n"
    raise DatasheetError("no conversion run at a locked corner in " + ", ".join(str(run.folder) for run in runs))


# full scale is +-0.8 V differential, so one percent of it is 8 mV at the input
MV_PER_PCT_FS = 8.0


def offset_markdown(runs):
    """Mean and sigma of the conversion error at a zero input over the offset row's samples, input-referred."""
    for run in runs:
        values = [value.value for value in run.values if value.row == "dr22_offset"]
        if not values:
            continue
        if len(values) < 2:
            raise DatasheetError(f"{run.label}: the offset row has {len(values)} sample, too few for a sigma")
        mean = float(np.mean(values))
        sigma = float(np.std(values, ddof=1))
        return "\n".join([
            f"Written by doc/datasheet.py from the {len(values)} samples of the dr22_offset row in {run.label}.", "",
            "| | %FS | mV at the input |", "|---|---|---|",
            f"| mean | {mean:+.3f} | {mean * MV_PER_PCT_FS:+.2f} |",
            f"| sigma | {sigma:.3f} | {sigma * MV_PER_PCT_FS:.2f} |",
            f"| range | {min(values):+.3f} to {max(values):+.3f} | {min(values) * MV_PER_PCT_FS:+.2f} to "
            f"{max(values) * MV_PER_PCT_FS:+.2f} |",
        ]) + "\n"
    raise DatasheetError("no run holds the dr22_offset row")


def offset_part(args, rows, runs):
    return [("offset", offset_markdown(runs))]


# captions

def folder_of(run, folder):
    return f"spec/{folder.parent.name}/{folder.name} of {run.label}"


def model_plots_markdown(worst, models, spectrum):
    value, level, tone_bin, _ = spectrum
    frequency = tone_bin / (modelbench.RECORD * model.T) / 1e3
    sources = "; ".join(f"{one.corner} from {folder_of(one.run, one.folder)}" for one in models.values())
    if worst.reproduced:
        rerun = f"doc/datasheet.py re-ran it from the folder's model_params.json and got {value:.2f} dB, as the run did."
    else:
        rerun = (f"doc/datasheet.py re-ran it from the folder's model_params.json and got {value:.2f} dB against the run's "
                 f"{worst.peak:.2f} dB, because its noise draws differ from the run's.")
    return "\n".join([
        "![Model output spectrum at the worst corner](model_spectrum.png)", "",
        f"Output spectrum of the model at {worst.corner}, the corner with the lowest peak, from "
        f"{folder_of(worst.run, worst.folder)}, at {level:.2f} dBFS and {frequency:.0f} kHz (the amplitude and tone "
        f"bin that set the run's SNDR). {rerun}", "",
        "![Model SNDR against input amplitude](model_sndr.png)", "",
        f"SNDR of the model against input amplitude at the tone bin that sets each run's peak, made by doc/datasheet.py "
        f"from the model run with the lowest peak at each corner ({sources}).",
    ]) + "\n"


def ota_plot_markdown(otas):
    sources = "; ".join(f"{corner} from {folder_of(run, folder)}" for corner, (run, folder, _) in otas.items())
    return "\n".join([
        "![OTA gain and net output conductance](ota_gain.png)", "",
        f"Gain and net output conductance of OTA1 (solid) and OTA2 (dashed) over the ota_dc sweep of the differential "
        f"output, made by doc/datasheet.py from the run with the lowest gain at each corner ({sources}).",
    ]) + "\n"


# documents

MARKERS = ("results", "supply", "offset", "budget", "model plots", "ota plot")


def paste(text, name, block):
    """Puts block between the markers of name in text."""
    start, end = f"<!-- datasheet.py {name} -->", f"<!-- datasheet.py end {name} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise DatasheetError(f"doc/datasheet.md needs exactly one pair of markers '{start}' and '{end}'")
    before, rest = text.split(start)
    _, after = rest.split(end)
    return f"{before}{start}\n{block.rstrip()}\n{end}{after}"


def supply_part(args, rows, runs):
    return [("supply", supply_markdown(runs))]


def model_part(args, rows, runs):
    print("model runs", flush=True)
    models = model_runs(runs)
    for one in models.values():
        find_seed(one)
        state = "reproduced" if one.reproduced else "not reproduced, so its noise draws differ"
        print(f"  {one.corner}: {one.run.name}, {one.where}, peak {one.peak:.2f} dB, seed {one.seed} {state}", flush=True)
    worst = min(models.values(), key=lambda one: one.peak)
    spectrum = spectrum_plot(args.doc / "model_spectrum.png", worst)
    print(f"{args.doc / 'model_spectrum.png'}: {worst.corner}, {spectrum[1]:.2f} dBFS, bin {spectrum[2]}, "
          f"SNDR {spectrum[0]:.2f} dB, {spectrum[3]} bytes", flush=True)
    curves = sndr_curves(models)
    limit = next(row.minimum for row in rows if row.name == "sndr_model")
    size = sndr_plot(args.doc / "model_sndr.png", models, curves, limit)
    print(f"{args.doc / 'model_sndr.png'}: {size} bytes", flush=True)
    budgets = [budget(one) for one in models.values()]
    for b in budgets:
        print(f"  budget {b.corner}: noise {b.thermal:.1f}, supply {b.supply:.1f}, jitter {b.jitter:.1f} dBFS, "
              f"SNDR {b.quantization_sndr:.2f} dB without them and {b.sndr:.2f} dB with them")
    return [("budget", budget_markdown(models, budgets)), ("model plots", model_plots_markdown(worst, models, spectrum))]


def ota_part(args, rows, runs):
    otas = ota_runs(runs)
    size = ota_plot(args.doc / "ota_gain.png", otas)
    print(f"{args.doc / 'ota_gain.png'}: " + ", ".join(f"{corner} {folder.name} {lowest_gain(sweep):.2f} dB"
                                                   for corner, (_, folder, sweep) in otas.items()) + f", {size} bytes")
    return [("ota plot", ota_plot_markdown(otas))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path, metavar="BUILD_FOLDER")
    parser.add_argument("--run", action="append", required=True, help="name of the run, one for each folder in order")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ctdsm.toml")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_intermixed_args(argv)
    if len(args.run) != len(args.folders):
        parser.error(f"{len(args.folders)} folders but {len(args.run)} run names")

    # a missing or garbled input stops everything
    try:
        rows = configuration(args.config)
        runs = [read_run(name, folder, rows) for name, folder in zip(args.run, args.folders)]
        sheet_path = args.doc / "datasheet.md"
        if not sheet_path.is_file():
            raise DatasheetError(f"{sheet_path}: missing")
        sheet = sheet_path.read_text()
        for name in MARKERS:
            paste(sheet, name, "")
        found = results(rows, runs)
        table = results_markdown(found, runs)
        (args.doc / "results.md").write_text(table)
        sheet = paste(sheet, "results", table)
        print(f"{args.doc / 'results.md'}: {len(found)} rows, {sum(r.entry is None for r in found)} not run", flush=True)
    except DatasheetError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    # a part whose runs are not among the folders keeps its block, which names the runs that made it
    failed = []
    for name, part in (("supply current", supply_part), ("offset", offset_part), ("model", model_part),
                       ("ota plot", ota_part)):
        try:
            for marker, block in part(args, rows, runs):
                sheet = paste(sheet, marker, block)
        except DatasheetError as problem:
            failed.append(name)
            print(f"error: {name} not written, its block in {sheet_path} is left as it was: {problem}", file=sys.stderr)
    sheet_path.write_text(sheet)
    print(f"{sheet_path}: written" + (f", except {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
