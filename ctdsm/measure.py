"""Figures that the ngspice benches leave to Python: python3 -m ctdsm.measure BENCH."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from ctdsm.loop import OSR, sqnr_db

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


def bits_at(waves, edges, vdd, after=SAMPLE_AFTER_EDGE):
    """DOUT as +1/-1 at a delay after each clock edge, where it must sit at a rail."""
    half = vdd / 2
    levels = np.interp(edges + after, waves["time"], waves["dout"])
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


def deck_values(path, names):
    """Values that the deck printed as "name = number" in its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck left no log")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {words[0]} = {words[2]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} does not give {', '.join(missing)}")
    return found


def hann_spectrum(bits):
    """Power in each bin of the record under a Hann window, as sqnr_db takes it."""
    return np.abs(np.fft.rfft(bits * np.hanning(len(bits)))) ** 2


def harmonic_dbc(power, tone_bin, order, osr=OSR):
    """Power of a harmonic in the five bins around order times the tone bin, against the tone's five bins."""
    band = (len(power) - 1) // osr
    centre = order * tone_bin
    if centre + 2 > band:
        raise MeasureError(f"harmonic {order} of bin {tone_bin} lies outside the band of {band} bins")
    tone = power[tone_bin - 2:tone_bin + 3].sum()
    return 10 * math.log10(power[centre - 2:centre + 3].sum() / tone)


def spectrum(folder, vdd, tone_bin, record_bits, settle_clocks, tone_start=None):
    """SNDR, harmonics and tone level of a record of DOUT read on the falling clock edges after calibration and settling."""
    waves = read_waveforms(Path(folder) / "spectrum.txt", ["time", "clk", "dout", "cal_done", "int_rst"])
    time, half = waves["time"], vdd / 2
    done = calibration_done(waves, vdd)
    if tone_start is not None and done > tone_start:
        raise MeasureError(f"cal_done rose at {done * 1e6:.3f} us, after the tone started at {tone_start * 1e6:.3f} us")
    if tone_bin != int(tone_bin) or record_bits != int(record_bits) or settle_clocks != int(settle_clocks):
        raise MeasureError("the tone bin, record length and settling clocks must be whole numbers")
    tone_bin, record_bits, settle_clocks = int(tone_bin), int(record_bits), int(settle_clocks)

    # record on the falling edges, where cal_sar and the retiming flip-flop read DOUT
    falling = rising_edges(time, -waves["clk"], -half)
    edges = falling[falling > done][settle_clocks:]
    if len(edges) < record_bits:
        raise MeasureError(f"the run holds {len(edges)} clock edges after calibration and settling, not {record_bits}")
    edges = edges[:record_bits]
    bits = bits_at(waves, edges, vdd, after=0.0)

    # spectrum
    band = record_bits // (2 * OSR)
    try:
        sndr = sqnr_db(bits, tone_bin)
    except ValueError as problem:
        raise MeasureError(str(problem)) from None
    power = hann_spectrum(bits)
    largest = 3 + int(np.argmax(power[3:band + 1]))
    if abs(largest - tone_bin) > 1:
        raise MeasureError(f"the largest in-band bin is {largest}, not the tone's bin {tone_bin}")
    window = np.hanning(record_bits)
    tone = power[tone_bin - 2:tone_bin + 3].sum()
    resets = rising_edges(time, waves["int_rst"], half)
    return {
        "sndr_db": sndr,
        "hd2_dbc": harmonic_dbc(power, tone_bin, 2),
        "hd3_dbc": harmonic_dbc(power, tone_bin, 3),
        "tone_dbfs": 10 * math.log10(4 * tone / (record_bits * np.sum(window ** 2))),
        "int_rst_pulses_record": int(np.sum((resets >= edges[0] - T) & (resets <= edges[-1]))),
        "record_start_us": edges[0] * 1e6,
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


def print_spectrum(folder, vdd):
    names = ["tone_bin", "amplitude_dbfs", "record_bits", "settle_clocks", "tone_start_us"]
    given = deck_values(Path(folder) / "run.log", names)
    figures = spectrum(folder, vdd, given["tone_bin"], given["record_bits"], given["settle_clocks"],
                       given["tone_start_us"] * 1e-6)
    frequency = given["tone_bin"] / (given["record_bits"] * T)
    print(f"tone_bin = {given['tone_bin']:.0f}")
    print(f"tone_khz = {frequency / 1e3:.3f}")
    print(f"amplitude_dbfs = {given['amplitude_dbfs']:.2f}")
    print(f"record_bits = {given['record_bits']:.0f}")
    for name in ["sndr_db", "hd2_dbc", "hd3_dbc", "tone_dbfs"]:
        print(f"{name} = {figures[name]:.2f}")
    print(f"int_rst_pulses_record = {figures['int_rst_pulses_record']}")
    print(f"record_start_us = {figures['record_start_us']:.3f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["conversion"], ["overload"], ["spectrum"]):
        print("usage: python3 -m ctdsm.measure conversion|overload|spectrum", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        if argv == ["spectrum"]:
            return print_spectrum(folder, environment_number("SIGNOFF_VDD"))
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
