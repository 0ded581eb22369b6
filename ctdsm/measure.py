"""Figures that the ngspice benches leave to Python: python3 -m ctdsm.measure BENCH."""

import math
import os
import sys
from pathlib import Path

import numpy as np

T = 25e-9
SETTLE_CYCLES = 32
RECORD_BITS = 256
SAMPLE_AFTER_EDGE = 10e-9


class MeasureError(Exception):
    pass


def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no waveforms")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (only {', '.join(header)})")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} has ragged or non-finite rows")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name.lower())] for name in names}


def rising_edges(time, signal, threshold):
    """Times at which the signal crosses the threshold upwards, by linear interpolation."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def triangular_mean(bits):
    """Mean of +1/-1 bits under a triangular (sinc squared) window, as a share of full scale."""
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    weights = np.minimum(np.arange(1, count + 1), np.arange(count, 0, -1))
    return float(np.sum(weights * bits) / np.sum(weights))


def calibration_done(waves, vdd):
    """The time at which cal_done first rises."""
    done = rising_edges(waves["time"], waves["cal_done"], vdd / 2)
    if len(done) == 0:
        raise MeasureError("cal_done never rose, so no record follows calibration")
    return done[0]


def bits_at(waves, edges, vdd):
    """DOUT as +1/-1 at SAMPLE_AFTER_EDGE after each clock edge, where it must sit at a rail."""
    half = vdd / 2
    levels = np.interp(edges + SAMPLE_AFTER_EDGE, waves["time"], waves["dout"])
    if np.any(np.abs(levels - half) < 0.3 * vdd):
        raise MeasureError("DOUT is between the rails at a sampling instant")
    return np.where(levels > half, 1.0, -1.0)


def conversion(folder, vin, vdd):
    """(mean code, error in % of full scale) of the record after calibration and settling."""
    waves = read_waveforms(Path(folder) / "conversion.txt", ["time", "clk", "dout", "cal_done"])
    edges = rising_edges(waves["time"], waves["clk"], vdd / 2)
    edges = edges[edges > calibration_done(waves, vdd)][SETTLE_CYCLES:]
    if len(edges) < RECORD_BITS:
        raise MeasureError(f"the run holds {len(edges)} clock edges after calibration and settling, not {RECORD_BITS}")
    if edges[RECORD_BITS - 1] + SAMPLE_AFTER_EDGE > waves["time"][-1]:
        raise MeasureError("the run ends before the last bit of the record is valid")
    mean = triangular_mean(bits_at(waves, edges[:RECORD_BITS], vdd))
    return mean, (mean - vin) * 100


def run_lengths(bits):
    """Lengths of the runs of equal values, in order."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        return np.array([], dtype=int)
    starts = np.concatenate([[0], np.nonzero(np.diff(bits) != 0)[0] + 1, [len(bits)]])
    return np.diff(starts)


def overload(folder, vdd):
    """Figures of a run whose input passes full scale after calibration and then returns inside it."""
    names = ["time", "clk", "dout", "cal_done", "int_rst", "inp_in", "inn_in", "vrefp", "vrefn", "int1_out"]
    waves = read_waveforms(Path(folder) / "overload.txt", names)
    time, half = waves["time"], vdd / 2
    done = calibration_done(waves, vdd)

    # input in full scales, and the stretch past full scale
    level = (waves["inp_in"] - waves["inn_in"]) / (waves["vrefp"] - waves["vrefn"])
    over = np.nonzero((np.abs(level) > 1.0) & (time > done))[0]
    if len(over) == 0:
        raise MeasureError("the input never passes full scale after calibration")
    if over[-1] + 1 >= len(time):
        raise MeasureError("the input is still past full scale when the run ends")
    start, back = time[over[0]], time[over[-1] + 1]

    # one bit a clock after calibration
    edges = rising_edges(time, waves["clk"], half)
    edges = edges[(edges > done) & (edges + SAMPLE_AFTER_EDGE <= time[-1])]
    bits = bits_at(waves, edges, vdd)

    # record after the return
    first = int(np.searchsorted(edges, back)) + SETTLE_CYCLES
    if first + RECORD_BITS > len(edges):
        raise MeasureError(f"the run holds {len(edges) - first} clock edges after the return and settling, not {RECORD_BITS}")
    record = slice(first, first + RECORD_BITS)
    inputs = np.interp(edges[record], time, level)
    if np.ptp(inputs) > 0.01:
        raise MeasureError("the input moves during the record")
    target = float(np.mean(inputs))
    mean = triangular_mean(bits[record])

    # int_rst pulses, and int1 a ns before each one ends
    rises = rising_edges(time, waves["int_rst"], half)
    falls = rising_edges(time, -waves["int_rst"], -half)
    rises, falls = rises[rises > done], falls[falls > done]
    release = np.interp(falls - 1e-9, time, waves["int1_out"])
    during = (edges >= start) & (edges <= back)
    returned = np.searchsorted(edges, back)
    around = bits[max(returned - 32, 0):returned + 64]
    last_after = rises[rises > back]
    return {
        "vin_after": target,
        "mean_code": mean,
        "error_pct_fs": (mean - target) * 100,
        "int_rst_pulses_overload": int(np.sum((rises >= start) & (rises <= back))),
        "int_rst_pulses_after": int(np.sum(rises > back)),
        "last_pulse_after_return_clocks": round((last_after[-1] - back) / T, 1) if len(last_after) else None,
        "int1_at_release_mv": float(np.max(np.abs(release)) * 1000) if len(release) else None,
        "longest_run_overload": int(np.max(run_lengths(bits[during]))) if np.any(during) else 0,
        "longest_run_record": int(np.max(run_lengths(bits[record]))),
        "runs_around_return": [int(length) for length in run_lengths(around)],
    }


def environment_number(name):
    word = os.environ.get(name)
    if word is None:
        raise MeasureError(f"{name} is not set: run this as the bench's post script")
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{name} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["conversion"], ["overload"]):
        print("usage: python3 -m ctdsm.measure conversion|overload", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        if argv == ["conversion"]:
            mean, error = conversion(folder, environment_number("SIGNOFF_VIN"), environment_number("SIGNOFF_VDD"))
        else:
            figures = overload(folder, environment_number("SIGNOFF_VDD"))
    except MeasureError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    if argv == ["conversion"]:
        print(f"mean_code = {mean:.6f}")
        print(f"error_pct_fs = {error:.4f}")
        return 0
    for name in ["vin_after", "mean_code", "error_pct_fs"]:
        print(f"{name} = {figures[name]:.4f}")
    for name in ["int_rst_pulses_overload", "int_rst_pulses_after", "longest_run_overload", "longest_run_record"]:
        print(f"{name} = {figures[name]}")
    if figures["int1_at_release_mv"] is not None:
        print(f"int1_at_release_mv = {figures['int1_at_release_mv']:.2f}")
    if figures["last_pulse_after_return_clocks"] is None:
        print("no int_rst pulse after the return")
    else:
        print(f"last_pulse_after_return_clocks = {figures['last_pulse_after_return_clocks']}")
    print("dout runs from 32 clocks before the return to 64 after: " + " ".join(map(str, figures["runs_around_return"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
