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


def conversion(folder, vin, vdd):
    """(mean code, error in % of full scale) of the record after calibration and settling."""
    waves = read_waveforms(Path(folder) / "conversion.txt", ["time", "clk", "dout", "cal_done"])
    time, half = waves["time"], vdd / 2
    done = rising_edges(time, waves["cal_done"], half)
    if len(done) == 0:
        raise MeasureError("cal_done never rose, so no record follows calibration")
    edges = rising_edges(time, waves["clk"], half)
    edges = edges[edges > done[0]][SETTLE_CYCLES:]
    if len(edges) < RECORD_BITS:
        raise MeasureError(f"the run holds {len(edges)} clock edges after calibration and settling, not {RECORD_BITS}")
    instants = edges[:RECORD_BITS] + SAMPLE_AFTER_EDGE
    if instants[-1] > time[-1]:
        raise MeasureError("the run ends before the last bit of the record is valid")
    levels = np.interp(instants, time, waves["dout"])
    if np.any(np.abs(levels - half) < 0.3 * vdd):
        raise MeasureError("DOUT is between the rails at a sampling instant")
    mean = triangular_mean(np.where(levels > half, 1.0, -1.0))
    return mean, (mean - vin) * 100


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
    if argv != ["conversion"]:
        print("usage: python3 -m ctdsm.measure conversion", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR") or "."
        mean, error = conversion(folder, environment_number("SIGNOFF_VIN"), environment_number("SIGNOFF_VDD"))
    except MeasureError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"mean_code = {mean:.6f}")
    print(f"error_pct_fs = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
