"""The model's command benches: block runs at signoff's corner and sample, the fit of the model to them, then the
model's peak SNDR (python3 -m ctdsm.modelbench sndr) or its mean code against the transistors' (python3 -m ctdsm.modelbench
agreement). python3 -m ctdsm.modelbench edges is the comparator run's post script, which prints its dac edges alone, and
python3 -m ctdsm.modelbench skew --params FILE sweeps the dac skew of a model run's parameters."""

import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from ctdsm import blocks, measure, model
from ctdsm.blocks import BlockRunError
from ctdsm.model import OSR, T

BENCHES = blocks.ROOT / "benches"
BAND_HZ = 1 / (2 * OSR * T)

# stated conditions, not block runs
SUPPLY_RMS = 10e-3
JITTER_RMS = 5e-12

# the fit stops where one pole no longer stands for an ota or a summer leg
FIT_TO_HZ = 100e6
CHECK_TO_HZ = 40e6
FIT_ERROR_LIMIT_PCT = 10.0

SWING = 0.5
RECORD = 2 ** 15
AMPLITUDES_DB = np.linspace(-9.0, -0.5, 12)
AGREEMENT_VIN = 0.3

# the specified temperature range, whose ends a part may be calibrated at and run at
TEMPERATURE_ENDS = (-40.0, 85.0)

LOOP_FIELDS = ("k_u", "k_v", "k_g", "k_2", "leak1", "leak2", "tau1", "tau2", "zero1", "zero2", "tau_g", "w1", "w2",
               "w0", "tau_s1", "tau_s2", "tau_s0")


# loop filter fit

def nearest(frequency, value):
    return int(np.argmin(np.abs(np.log(frequency / value))))


def initial_guess(frequency, h_input, h_dac):
    """Starting values and signs from the shape of the ac runs: integrators at 3 MHz, summer weights from 300 kHz to
    10 MHz, the resonator's sign from the phase of int1 well below its notch."""
    in_o1, in_o2, in_y = h_input
    dac_o1, dac_o2, dac_y = h_dac
    a = nearest(frequency, 3e6)
    omega = 2 * np.pi * frequency[a]
    k_u = -np.imag(in_o1[a]) * omega
    k_v = -np.imag(dac_o1[a]) * omega
    k_2 = -np.imag(dac_o2[a] / dac_o1[a]) * omega

    band = (frequency >= 3e5) & (frequency <= 1e7)
    ratio = in_o2[band] / in_o1[band]
    wanted = in_y[band] / in_o1[band]
    system = np.concatenate([np.column_stack([np.ones(band.sum()), ratio.real]), np.column_stack([np.zeros(band.sum()), ratio.imag])])
    (w1, w2), *_ = np.linalg.lstsq(system, np.concatenate([wanted.real, wanted.imag]), rcond=None)
    b = nearest(frequency, 1e7)
    direct = dac_y[b] - in_y[b] * dac_o1[b] / in_o1[b]
    w0 = abs(direct) * np.sign(direct.real)

    low = nearest(frequency, 3e4)
    crossed = np.imag(in_o1[low] / k_u) > 0
    below = frequency < 2e6
    peak = frequency[below][np.argmax(np.abs(in_o1[below]))]
    omega0 = 2 * np.pi * (peak if crossed else 0.58 * BAND_HZ)
    k_g = omega0 ** 2 / abs(k_2) * (-np.sign(k_2) if crossed else np.sign(k_2))

    return {"k_u": k_u, "k_v": k_v, "k_g": k_g, "k_2": k_2, "leak1": abs(k_u) / 200, "leak2": abs(k_2) / 200,
            "tau1": 1e-9, "tau2": 1e-9, "zero1": 0.1e-9, "zero2": 0.1e-9, "tau_g": 24e-9, "w1": w1, "w2": w2, "w0": w0,
            "tau_s1": 0.5e-9, "tau_s2": 0.5e-9, "tau_s0": 0.5e-9}


def integrator_leak(frequency, response, low=3e3, high=1e5):
    """leak of k / (s + leak) through a run well below the ota's pole."""
    use = (frequency >= low) & (frequency <= high)
    if use.sum() < 3:
        raise BlockRunError("the integrator run has too few points below 100 kHz")
    inverse = 1 / response[use]
    omega = 2 * np.pi * frequency[use]
    gain = 1 / np.median(inverse.imag / omega)
    leak = float(np.median(inverse.real * gain))
    if not leak > 0:
        raise BlockRunError(f"int1 alone shows a leak of {leak:.3g} per second, so its ota has no positive net conductance")
    return leak


def misfit(params, frequency, measured):
    """log(model / run) of every transfer function, an array [input, output, frequency]."""
    return np.log(model.response(params, frequency) / measured)


# each fitted value stays within physical bounds (seconds for time constants, factors of the start for gains)
TIME_BOUNDS = {"tau1": (1e-11, 1e-8), "tau2": (1e-11, 1e-8), "zero1": (1e-12, 1e-8), "zero2": (1e-12, 1e-8),
               "tau_g": (1e-10, 2e-7), "tau_s1": (1e-11, 1e-8), "tau_s2": (1e-11, 1e-8), "tau_s0": (1e-11, 1e-8),
               "leak1": (1e2, 1e7), "leak2": (1e2, 1e7)}
GAIN_RANGE = {"k_g": 10.0}


def solve(residual, fields, values, signs):
    """Least squares in the logarithms of the values' sizes, within their bounds."""
    lower, upper = [], []
    for name in fields:
        if name in TIME_BOUNDS:
            low, high = TIME_BOUNDS[name]
        else:
            spread = GAIN_RANGE.get(name, 3.0)
            low, high = abs(values[name]) / spread, abs(values[name]) * spread
        lower.append(math.log(low))
        upper.append(math.log(high))
    start = np.clip([math.log(abs(values[name])) for name in fields], np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    if not result.success:
        raise BlockRunError(f"the loop fit did not converge: {result.message}")
    return {name: sign * math.exp(value) for name, value, sign in zip(fields, result.x, signs)}


def dac_path(frequency, h_input, h_dac):
    """(k_v / k_u, tau_d) from int1's output. The input and the dac meet at int1's virtual ground, so their ratio
    there is k_v / (k_u (1 + s tau_d)) whatever the ota does, with tau_d the lag of r_dac1's line. The gain is read
    from 100 kHz to 10 MHz and the lag from 1 to 10 MHz, where its phase is large enough to read."""
    inverse = h_input[0] / h_dac[0]
    flat = (frequency >= 1e5) & (frequency <= 1e7)
    fast = (frequency >= 1e6) & (frequency <= 1e7)
    if flat.sum() < 3 or fast.sum() < 3:
        raise BlockRunError("the loop filter run has too few points from 100 kHz to 10 MHz")
    ratio = 1 / float(np.median(inverse[flat].real))
    tau_d = ratio * float(np.median(inverse[fast].imag / (2 * np.pi * frequency[fast])))
    # lumped resistors read as a lead of about 13 ps at tt, far below what the loop can see, and are held at none
    return ratio, max(tau_d, 1e-12)


def fit_loop(frequency, h_input, h_dac, leak1):
    """Model parameters whose transfer functions from the input and the dac to o1, o2 and y follow the ac runs, with
    int1's leak as int1 alone gives it."""
    use = (frequency >= 3e3) & (frequency <= FIT_TO_HZ)
    f = frequency[use]
    measured = np.array([[h[use] for h in h_input], [h[use] for h in h_dac]])
    guess = initial_guess(frequency, h_input, h_dac)
    ratio, tau_d = dac_path(frequency, h_input, h_dac)
    signs = {name: 1.0 if guess[name] >= 0 else -1.0 for name in LOOP_FIELDS}

    # the comparator input counts most, and the band below 1 MHz carries the dc balance
    weight = np.ones(measured.shape)
    weight[:, :2, :] = 0.3
    weight[:, :, f <= 1e6] *= 3

    def stage(base, values, fields):
        def params_of(logs):
            found = {name: signs[name] * math.exp(value) for name, value in zip(fields, logs)}
            params = dataclasses.replace(base, **found)
            return dataclasses.replace(params, k_v=params.k_u * ratio, tau_d=tau_d)

        def residual(logs):
            r = weight * misfit(params_of(logs), f, measured)
            return np.concatenate([r.real.ravel(), r.imag.ravel()])

        found = solve(residual, fields, values, [signs[name] for name in fields])
        return params_of([math.log(abs(found[name])) for name in fields])

    # in the loop int1's leak trades against r_g's lag, which damps the resonator the other way, so the loop is
    # fitted first with both free, then again with int1's own leak and the lag moved to keep the damping
    free = tuple(name for name in LOOP_FIELDS if name != "k_v")
    first = stage(model.Params(), guess, free)
    omega0_squared = abs(first.k_g * first.k_2)
    values = {name: getattr(first, name) for name in LOOP_FIELDS}
    values["tau_g"] = min(max(first.tau_g + (leak1 - first.leak1) / omega0_squared, 2e-10), 1.9e-7)
    fixed = tuple(name for name in free if name != "leak1")
    return stage(dataclasses.replace(model.Params(), leak1=leak1), values, fixed)


def fit_leak2(params, frequency, h_dac):
    """leak2 of an ac run with the outputs swung, every other parameter held."""
    use = (frequency >= 3e3) & (frequency <= FIT_TO_HZ)
    f = frequency[use]
    measured = np.array([h[use] for h in h_dac[:3]])

    def residual(logs):
        r = np.log(model.response(dataclasses.replace(params, leak2=math.exp(logs[0])), f)[1] / measured)
        return np.concatenate([r.real.ravel(), r.imag.ravel()])

    return solve(residual, ("leak2",), {"leak2": params.leak2}, [1.0])["leak2"]


def fit_error_pct(params, frequency, h_input, h_dac, up_to=CHECK_TO_HZ):
    """Largest relative difference between the model's transfer functions to int1 and the comparator input and the
    runs' up to up_to. int2's own output is left out: above a few MHz it carries the dac's step back through the
    summer, which the model does not hold and the comparator input shows in full."""
    use = (frequency >= 3e3) & (frequency <= up_to)
    measured = np.array([[h[use] for h in h_input], [h[use] for h in h_dac]])
    ratio = model.response(params, frequency[use]) / measured
    return 100 * float(np.max(np.abs(ratio[:, [0, 2], :] - 1)))


def swing_terms(leak, high, low, swing=SWING):
    """slope and curve of leak(o) = leak + slope o + curve o^2 through the leaks at o = +-swing."""
    return (high - low) / (2 * swing), (high + low - 2 * leak) / (2 * swing ** 2)


# comparator

def crossings(time, signal, threshold):
    """Times and directions (+1 rising, -1 falling) of every crossing of the threshold."""
    above = signal > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def charge_edges(time, dac, edges):
    """For each period between sampling edges in which the dac changes sign, (period index, edge after the period's
    start): the instant at which an ideal step between the levels at the period's two ends carries the same
    charge as the drivers' differential output over the period."""
    found = []
    for k in range(len(edges) - 1):
        start, end = edges[k], edges[k + 1]
        old, new = np.interp([start, end], time, dac)
        if np.sign(old) == np.sign(new):
            continue
        inside = (time > start) & (time < end)
        t = np.concatenate([[start], time[inside], [end]])
        v = np.concatenate([[old], dac[inside], [new]])
        charge = float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)))
        found.append((k, (new * (end - start) - charge) / (new - old)))
    return found


def comparator_terms(time, clock, q, y, dac, vdd):
    """Offset (V), decision time against overdrive t = t0 + tau ln(1 V / overdrive), and the dac edge after the
    sampling edge, the mean of the two directions' charge edges and their difference (t_dac, dac_skew), from the
    comparator run. Raises when the run shows none of them."""
    half = vdd / 2
    edges, direction = crossings(time, clock, half)
    edges = edges[direction > 0]
    edges = edges[edges + 0.45 * T < time[-1]]
    if len(edges) < 20:
        raise BlockRunError(f"the comparator run holds {len(edges)} rising clock edges, not 20 or more")
    inputs = np.interp(edges, time, y)
    decisions = np.interp(edges + 0.45 * T, time, q) > half
    q_times, _ = crossings(time, q, half)

    strong = np.abs(inputs) > 0.05
    if not np.any(strong) or np.any(decisions[strong] != (inputs[strong] > 0)):
        raise BlockRunError("the comparator does not give a one for an input 50 mV or more above zero, and only then")

    ramp = np.nonzero(np.abs(inputs) < 0.0305)[0]
    ramp = ramp[ramp >= 9]
    flips = [k for k in ramp[1:] if decisions[k] and not decisions[k - 1] and inputs[k] > inputs[k - 1]]
    if not flips:
        raise BlockRunError("the comparator's offset lies outside the +-30 mV ramp")
    offset = (inputs[flips[0]] + inputs[flips[0] - 1]) / 2

    overdrive, delay = [], []
    for k in range(1, len(edges)):
        if decisions[k] == decisions[k - 1]:
            continue
        after = q_times[(q_times > edges[k]) & (q_times < edges[k] + 0.45 * T)]
        if len(after) and abs(inputs[k] - offset) > 3e-3:
            overdrive.append(abs(inputs[k] - offset))
            delay.append(after[0] - edges[k])
    if len(set(np.round(np.log10(overdrive), 1))) < 2:
        raise BlockRunError("the comparator run gives too few decision times")
    slope, intercept = np.polyfit(np.log(1 / np.array(overdrive)), np.array(delay), 1)

    # the direction of each change, by the sign that the decisions give the new level; the first period is left
    # out, since the dac may start there from the flip-flop's power-up state
    changes = [(k, edge, np.interp(edges[k + 1], time, dac) > 0) for k, edge in charge_edges(time, dac, edges) if k > 0]
    pairs = {(bool(decisions[k]), bool(positive)) for k, _, positive in changes if decisions[k] != decisions[k - 1]}
    if pairs not in ({(True, True), (False, False)}, {(True, False), (False, True)}):
        raise BlockRunError("the dac's differential level does not follow the decision with one sign for each value")
    one_positive = (True, True) in pairs
    to_one = [edge for _, edge, positive in changes if positive == one_positive]
    to_zero = [edge for _, edge, positive in changes if positive != one_positive]
    if len(to_one) < 3 or len(to_zero) < 3:
        raise BlockRunError(f"the comparator run gives {len(to_one)} dac edges to a one and {len(to_zero)} to a zero, "
                            "not three of each")
    edge_one, edge_zero = float(np.median(to_one)), float(np.median(to_zero))
    return {"offset": float(offset), "decision_t0": float(intercept), "decision_tau": float(max(slope, 0.0)),
            "t_dac": (edge_one + edge_zero) / 2, "dac_skew": edge_zero - edge_one, "retime_limit": T / 2}


def comparator_run(folder, vdd):
    """comparator_terms of the waveforms that benches/model_comparator.sp left in the folder."""
    names = ["time", "v(clkb)", "v(q)", "v(inp)-v(inn)", "v(xdac.dacp)-v(xdac.dacn)"]
    waves = measure.read_waveforms(Path(folder) / "model_comparator.txt", names)
    return comparator_terms(*(waves[name] for name in names), vdd)


# noise

def input_noise_rms(frequency, onoise, h_input_y, band=BAND_HZ):
    """In-band rms of the output noise referred to the input, flat below the first frequency."""
    density = np.asarray(onoise) / np.abs(h_input_y)
    inside = frequency <= band
    f, s = frequency[inside], density[inside] ** 2
    if len(f) < 2 or f[-1] < 0.9 * band:
        raise BlockRunError("the noise run does not reach the band edge")
    power = s[0] * f[0] + np.sum((s[1:] + s[:-1]) / 2 * np.diff(f)) + s[-1] * (band - f[-1])
    return math.sqrt(power)


def dbfs(rms, full_scale=0.8):
    return 20 * math.log10(rms / (full_scale / math.sqrt(2)))


# block runs

def code_params(code):
    return {f"b{k}": (code >> k) & 1 for k in range(5)}


def calibration(folder, header, netlist, temperature=None):
    """The code that cal_sar sets through the calibration path, at the corner's temperature unless another is
    given. The loop filter's ac run then takes int1 at that code, with its real rc."""
    found = blocks.run(BENCHES / "model_calibration.sp", "calibration", folder, header, netlist, temperature=temperature)
    code, done, fail = blocks.need(found, ["cal_code", "cal_done", "cal_fail"], "the calibration run")
    if fail or not done:
        raise BlockRunError(f"calibration ended with cal_done {done:g} and cal_fail {fail:g} at code {code:g}")
    return int(round(code))


def block_params(folder, header, netlist, code, vdd, report):
    """Model parameters from the loop filter, comparator and supply runs at the given bank code."""
    folder = Path(folder)
    found = blocks.run(BENCHES / "model_loop.sp", "loop", folder, header, netlist, code_params(code))
    one, zero, vref = blocks.need(found, ["dac_level_one", "dac_level_zero", "vref_dc"], "the loop filter run")
    frequency, h_input = blocks.read_table(folder / "model_input.txt", 4)
    _, h_dac = blocks.read_table(folder / "model_dac.txt", 4)
    _, h_high = blocks.read_table(folder / "model_dac_high.txt", 4)
    _, h_low = blocks.read_table(folder / "model_dac_low.txt", 4)
    noise_frequency, (onoise,) = blocks.read_table(folder / "model_noise.txt", 1)

    leak1 = integrator_leak(frequency, h_dac[3])
    params = fit_loop(frequency, h_input[:3], h_dac[:3], leak1)
    error = fit_error_pct(params, frequency, h_input[:3], h_dac[:3])
    report("fit_error_pct", error)
    if error > FIT_ERROR_LIMIT_PCT:
        raise BlockRunError(f"the model follows the loop filter's ac run only within {error:.1f} % up to {CHECK_TO_HZ / 1e6:g} MHz")
    slope1, curve1 = swing_terms(leak1, integrator_leak(frequency, h_high[3]), integrator_leak(frequency, h_low[3]))
    slope2, curve2 = swing_terms(params.leak2, fit_leak2(params, frequency, h_high), fit_leak2(params, frequency, h_low))

    # the ac run's v is the reference difference with the data at one, so a zero drives the opposite level
    mean = (zero - one) / 2
    if mean <= 0:
        raise BlockRunError(f"dac levels {one} and {zero} do not have the expected signs")
    h_y = np.interp(noise_frequency, frequency, h_input[2].real) + 1j * np.interp(noise_frequency, frequency, h_input[2].imag)
    noise_rms = input_noise_rms(noise_frequency, onoise, h_y)

    blocks.run(BENCHES / "model_comparator.sp", "comparator", folder, header, netlist)
    comparator = comparator_run(folder, vdd)

    found = blocks.run(BENCHES / "psrr.sp", "psrr", folder, header, netlist)
    (psrr_db,) = blocks.need(found, ["psrr_db"], "the psrr run")

    params = dataclasses.replace(params, slope1=slope1, curve1=curve1, slope2=slope2, curve2=curve2,
                                 dac_one=vref * (-one / mean), dac_zero=-vref * (zero / mean),
                                 noise_rms=noise_rms, psrr_db=psrr_db, supply_rms=SUPPLY_RMS, jitter_rms=JITTER_RMS,
                                 **comparator)
    for name in ("k_u", "k_v", "k_g", "k_2", "leak1", "leak2", "slope1", "curve1", "slope2", "curve2"):
        report(f"{name}_per_us", getattr(params, name) * 1e-6)
    for name in ("tau1", "tau2", "tau_g", "tau_s1", "tau_s2", "tau_s0", "tau_d", "t_dac", "dac_skew", "decision_t0",
                 "decision_tau"):
        report(f"{name}_ns", getattr(params, name) * 1e9)
    for name in ("w1", "w2", "w0", "dac_one", "dac_zero"):
        report(name, getattr(params, name))
    report("int1_dc_gain_db", 20 * math.log10(abs(params.k_u) / params.leak1))
    report("int2_dc_gain_db", 20 * math.log10(abs(params.k_2) / params.leak2))
    report("comparator_offset_mv", params.offset * 1e3)
    report("noise_estimate_dbfs", dbfs(noise_rms))
    report("psrr_db", psrr_db)
    report("supply_dbfs", dbfs(SUPPLY_RMS / 10 ** (psrr_db / 20)))
    (folder / "model_params.json").write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")
    return params


def load_params(path):
    """Parameters that a model run left in its folder."""
    try:
        return model.Params(**json.loads(Path(path).read_text()))
    except (OSError, ValueError, TypeError) as problem:
        raise BlockRunError(f"{path} holds no model parameters: {problem}") from None


# benches

class Printer:
    def __call__(self, name, value):
        print(f"{name} = {value:.6g}", flush=True)


def calibration_temperature(where):
    """None to calibrate at the corner's own temperature, or the other end of the range for a part that was
    calibrated there and has since drifted to this end."""
    if where == "here":
        return None
    temperature = measure.environment_number("SIGNOFF_TEMP")
    low, high = TEMPERATURE_ENDS
    if temperature not in TEMPERATURE_ENDS:
        raise BlockRunError(f"calibration at the other end needs a run at {low:g} or {high:g} C, not {temperature:g} C")
    return high if temperature == low else low


def tone_bins(record):
    """The two tone bins of a record, an eighth and a quarter of the band, odd so that they share no factor with it."""
    band = record // (2 * OSR)
    return [band // 8 | 1, band // 4 | 1]


def sndr(args, report):
    header, netlist, folder = blocks.environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    vdd = measure.environment_number("SIGNOFF_VDD")
    temperature = calibration_temperature(args.calibrate_at)
    code = calibration(folder, header, netlist, temperature)
    if temperature is not None:
        report("calibration_temp", temperature)
    report("cal_code", code)
    params = block_params(folder, header, netlist, code, vdd, report)
    bins = tone_bins(args.record)
    resets = {}
    found = model.peak_sndr(params, AMPLITUDES_DB, bins, args.record, seed=seed + 1, resets=resets)
    for tone_bin, (value, level_db) in found.items():
        report(f"sndr_bin{tone_bin}_db", value)
        report(f"sndr_bin{tone_bin}_amplitude_dbfs", level_db)
    # the highest amplitude of the sweep below which no tone met cal_sar's overload reset
    clean = [level for level in AMPLITUDES_DB if all(resets[(b, up)] == 0 for b in bins for up in AMPLITUDES_DB if up <= level)]
    report("overload_free_dbfs", max(clean) if clean else -math.inf)
    report("sndr_peak_db", min(value for value, _ in found.values()))
    return 0


def agreement(args, report):
    header, netlist, folder = blocks.environment()
    vdd = measure.environment_number("SIGNOFF_VDD")
    found = blocks.run(BENCHES / "conversion.sp", "conversion", folder, header, netlist, {"vin": args.vin})
    (code,) = blocks.need(found, ["cal_code"], "the conversion run")
    transistors, _ = measure.conversion(folder, args.vin, vdd)
    report("cal_code", code)
    report("transistor_mean_code", transistors)
    params = block_params(folder, header, netlist, int(round(code)), vdd, report)
    predicted = model.dc_code(params, args.vin)
    report("model_mean_code", predicted)
    # the row bounds the size of the difference, so its sign is printed apart
    report("code_diff_signed_pct", (predicted - transistors) * 100)
    report("code_diff_pct", abs(predicted - transistors) * 100)
    return 0


def edges(args, report):
    """The comparator run's figures on their own, as the post script of benches/model_comparator.sp."""
    terms = comparator_run(os.environ.get("SIGNOFF_DIR") or ".", measure.environment_number("SIGNOFF_VDD"))
    report("t_dac_ns", terms["t_dac"] * 1e9)
    report("dac_edge_one_ns", (terms["t_dac"] - terms["dac_skew"] / 2) * 1e9)
    report("dac_edge_zero_ns", (terms["t_dac"] + terms["dac_skew"] / 2) * 1e9)
    report("dac_skew_ps", terms["dac_skew"] * 1e12)
    report("comparator_offset_mv", terms["offset"] * 1e3)
    return 0


def skew(args, report):
    """The model's peak against the dac skew, from the parameters that a model run left: the mean and least over
    four seeds and both signs at each skew."""
    if not args.params:
        raise BlockRunError("skew needs --params, the model_params.json of a model run")
    params = load_params(args.params)
    bins = tone_bins(args.record)
    for picoseconds in args.skews:
        peaks = [model.worst(model.peak_sndr(dataclasses.replace(params, dac_skew=sign * picoseconds * 1e-12),
                                             AMPLITUDES_DB, bins, args.record, seed=seed))
                 for seed in (1, 2, 3, 4) for sign in (1, -1)]
        report(f"sndr_mean_db_at_{picoseconds:g}ps", float(np.mean(peaks)))
        report(f"sndr_least_db_at_{picoseconds:g}ps", min(peaks))
    return 0


COMMANDS = {"sndr": sndr, "agreement": agreement, "edges": edges, "skew": skew}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.modelbench")
    parser.add_argument("bench", choices=tuple(COMMANDS))
    parser.add_argument("--record", type=int, default=RECORD)
    parser.add_argument("--vin", type=float, default=AGREEMENT_VIN)
    parser.add_argument("--calibrate-at", choices=("here", "other-end"), default="here",
                        help="calibrate at the corner's temperature, or at the other end of the range (sndr only)")
    parser.add_argument("--params", help="model_params.json of a model run (skew only)")
    parser.add_argument("--skews", type=float, nargs="+", default=[0, 20, 30, 40], help="dac skews in ps (skew only)")
    args = parser.parse_args(argv)
    try:
        status = COMMANDS[args.bench](args, Printer())
    except (BlockRunError, measure.MeasureError, OverflowError, ValueError, np.linalg.LinAlgError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
