"""Loop filter of the modulator: coefficients, the values that circuits/ uses, and the quantization-limited SQNR.

The loop is simulated in continuous time, exactly between clock edges: the DAC and the input are held
constant over each piece of a clock period, and each piece is advanced by the matrix exponential of
the state equations

    dx1/dt = (VFS u / R_in1 - VFS d / R_dac1 - g / R_g) / C1       int1, resonator from int2
    dd/dt  = (v - d) / tau_dac                                      R_dac1 as a line
    dg/dt  = (z2 - g) / tau_g                                       R_g as a line
    dz1/dt = (x1 - z1) / tau_ota1                                   OTA1 loaded pole
    dx2/dt = z1 / (R_2 C2)                                          int2
    dz2/dt = (x2 - z2) / tau_ota2                                   OTA2 loaded pole
    dp/dt  = (source - p) / tau                                     two poles for each summer leg

where u is the input and v the DAC level, both in units of full scale, and every voltage is differential.
Each summer leg answers a step of its source with

    y(t) = 1 - a exp(-(t - t_d) / tau_fast) - (1 - a) exp(-(t - t_d) / tau_slow)    for t > t_d

and the comparator input is the sum of the legs' responses weighted by their conductances. The
comparator samples it at each rising clock edge, and the DAC follows t_dac later.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

T = 25e-9
OSR = 32
BAND_HZ = 1 / (2 * OSR * T)
VFS = 0.8
UNSTABLE_RC = 0.85
LEGS = ("s1", "s2", "s0")
STATES = 12


@dataclasses.dataclass(frozen=True)
class Leg:
    """Normalised step response of one summer leg at the comparator input."""
    delay: float = 0.0
    share: float = 1.0
    tau_fast: float = 1e-15
    tau_slow: float = 1e-15

    def step(self, t):
        t = np.asarray(t, dtype=float) - self.delay
        late = np.maximum(t, 0.0)
        value = 1 - self.share * np.exp(-late / self.tau_fast) - (1 - self.share) * np.exp(-late / self.tau_slow)
        return np.where(t > 0, value, 0.0)


@dataclasses.dataclass(frozen=True)
class Loop:
    r_in1: float = 50e3
    r_dac1: float = 50e3 * 201 / 200
    c1_nom: float = 1.2e-12
    r_2: float = 180e3
    c2_nom: float = 0.4e-12
    r_g: float = 2.05e6
    r_s1: float = 180e3
    r_s2: float = 180e3
    r_s0: float = 180e3
    rc: float = 1.1
    t_dac: float = 13.0e-9
    leg_s1: Leg = Leg()
    leg_s2: Leg = Leg()
    leg_s0: Leg = Leg()
    tau_g: float = 1e-15
    tau_dac: float = 1e-15
    tau_ota1: float = 0.8e-9
    tau_ota2: float = 0.8e-9
    offset: float = 0.0

    @property
    def c1(self):
        return self.c1_nom * self.rc

    @property
    def c2(self):
        return self.c2_nom * self.rc

    @property
    def weights(self):
        conductances = np.array([1 / self.r_s1, 1 / self.r_s2, 1 / self.r_s0])
        return conductances / conductances.sum()


def leg_from_edge(t50, edge, fraction):
    """A delay and one pole through half the step at t50 and the given fraction at the sampling edge."""
    if not 0.5 < fraction < 1 or not 0 < t50 < edge:
        raise ValueError(f"no delay and pole rise to half at {t50} and to {fraction} at {edge}")
    tau = (edge - t50) / (math.log(1 / (1 - fraction)) - math.log(2))
    delay = t50 - tau * math.log(2)
    if delay < 0:
        raise ValueError(f"half rise at {t50} and {fraction} at {edge} need a negative delay")
    return Leg(delay=delay, tau_fast=tau, tau_slow=tau)


def leg_from_rise(t50, t90):
    """A delay and one pole through half the step at t50 and 90 % at t90."""
    tau = (t90 - t50) / math.log(5)
    delay = t50 - tau * math.log(2)
    if not 0 < t50 < t90 or delay < 0:
        raise ValueError(f"half rise at {t50} and 90 % at {t90} fit no delay and pole")
    return Leg(delay=delay, tau_fast=tau, tau_slow=tau)


def leg_from_steps(t50, t90, edge, fraction):
    """Two poles without delay through half the step at t50, 90 % at t90 and the given fraction at the edge."""
    if not 0 < t50 < t90 < edge or not 0.9 < fraction < 1:
        raise ValueError(f"step times {t50}, {t90}, {edge} and fraction {fraction} are not a rising step")
    times, wanted = np.array([t50, t90, edge]), np.array([0.5, 0.9, fraction])

    def residual(params):
        share = 1 / (1 + math.exp(-params[0]))
        leg = Leg(share=share, tau_fast=math.exp(params[1]), tau_slow=math.exp(params[2]))
        return leg.step(times) - wanted

    params = np.array([3.0, math.log(t50 / math.log(2)), math.log(edge / 2)])
    for _ in range(200):
        error = residual(params)
        if np.max(np.abs(error)) < 1e-10:
            break
        jacobian = np.empty((3, 3))
        for k in range(3):
            nudge = np.zeros(3)
            nudge[k] = 1e-6
            jacobian[:, k] = (residual(params + nudge) - error) / 1e-6
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        params = params + step * min(1.0, 1.0 / max(1e-12, np.max(np.abs(step))))
    else:
        raise ValueError(f"no two-pole step through {list(zip(times, wanted))}")
    leg = Leg(share=1 / (1 + math.exp(-params[0])), tau_fast=math.exp(params[1]), tau_slow=math.exp(params[2]))
    if leg.tau_fast > leg.tau_slow:
        leg = Leg(share=1 - leg.share, tau_fast=leg.tau_slow, tau_slow=leg.tau_fast)
    return leg


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def state_space(loop):
    """(A, B, outputs): states x1 d g z1 x2 z2 and a fast and a slow state for each leg; inputs u, v into int1, v into
    the summer leg; outputs, one row per leg in LEGS order, give each leg's share of the comparator input at unit weight."""
    a = np.zeros((STATES, STATES))
    b = np.zeros((STATES, 3))
    x1, d, g, z1, x2, z2 = range(6)
    a[x1, d] = -VFS / (loop.r_dac1 * loop.c1)
    a[x1, g] = -1 / (loop.r_g * loop.c1)
    b[x1, 0] = VFS / (loop.r_in1 * loop.c1)
    a[d, d], b[d, 1] = -1 / loop.tau_dac, 1 / loop.tau_dac
    a[g, z2], a[g, g] = 1 / loop.tau_g, -1 / loop.tau_g
    a[z1, x1], a[z1, z1] = 1 / loop.tau_ota1, -1 / loop.tau_ota1
    a[x2, z1] = 1 / (loop.r_2 * loop.c2)
    a[z2, x2], a[z2, z2] = 1 / loop.tau_ota2, -1 / loop.tau_ota2
    outputs = np.zeros((3, STATES))
    for k, (name, source) in enumerate(zip(LEGS, (z1, z2, None))):
        leg = getattr(loop, f"leg_{name}")
        fast, slow = 6 + 2 * k, 7 + 2 * k
        for state, tau in ((fast, leg.tau_fast), (slow, leg.tau_slow)):
            a[state, state] = -1 / tau
            if source is None:
                b[state, 2] = -VFS / tau
            else:
                a[state, source] = 1 / tau
        outputs[k, fast], outputs[k, slow] = leg.share, 1 - leg.share
    return a, b, outputs


def discretise(a, b, seconds):
    """(Phi, Gamma) for inputs held constant over the given time."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n], block[:n, n:] = a * seconds, b * seconds
    whole = expm(block)
    return whole[:n, :n], whole[:n, n:]


def pieces(loop):
    """The clock period cut where the DAC reaches int1 and where it reaches the summer leg: (start, Phi, Gamma) each."""
    turn = loop.t_dac + loop.leg_s0.delay
    if not 0 < loop.t_dac <= turn < T:
        raise ValueError(f"the DAC must reach int1 ({loop.t_dac}) and the summer ({turn}) inside one clock period")
    a, b, _ = state_space(loop)
    bounds = [0.0, loop.t_dac, turn, T]
    return [(start, *discretise(a, b, stop - start)) for start, stop in zip(bounds[:-1], bounds[1:])]


def pulse_response(loop, length=40):
    """Comparator input at the rising edges 1..length after a DAC pulse decided at edge 0, each summer leg at unit weight."""
    _, _, outputs = state_space(loop)
    cut = pieces(loop)
    state, samples = np.zeros(STATES), []
    for k in range(length):
        now, before = (1.0 if k == 0 else 0.0), (1.0 if k == 1 else 0.0)
        levels = ((before, before), (now, before), (now, now))
        for (_, phi, gamma), (to_int, to_leg) in zip(cut, levels):
            state = phi @ state + gamma @ np.array([0.0, to_int, to_leg])
        samples.append(outputs @ state)
    return np.array(samples).T


def target_ntf(notch_rad, obg):
    """Numerator and denominator of the NTF in powers of 1/z: zeros at +-notch_rad, a double real pole for the out-of-band gain."""
    numerator = np.array([1.0, -2 * math.cos(notch_rad), 1.0])
    pole = math.sqrt((2 + 2 * math.cos(notch_rad)) / obg) - 1
    denominator = np.array([1.0, -2 * pole, pole * pole])
    return numerator, denominator


def impulse(numerator, denominator, length):
    out = np.zeros(length)
    for k in range(length):
        value = numerator[k] if k < len(numerator) else 0.0
        for j in range(1, len(denominator)):
            if k - j >= 0:
                value -= denominator[j] * out[k - j]
        out[k] = value
    return out


def fit_summer(loop, notch_rad, obg, length=40):
    """Summer resistors whose sampled loop response matches L(z) = 1/NTF - 1, the largest leg at 150 kohm."""
    numerator, denominator = target_ntf(notch_rad, obg)
    wanted = impulse(denominator - numerator, numerator, length)
    legs = pulse_response(loop, length)
    # the DAC subtracts, so the loop filter is the negative of the pulse response
    weights, *_ = np.linalg.lstsq(-legs[:, :-1].T, wanted[1:], rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"summer weights {weights} are not all positive: this loop has no passive summer")
    resistors = 150e3 * weights.max() / weights
    return dataclasses.replace(loop, r_s1=resistors[0], r_s2=resistors[1], r_s0=resistors[2])


def resonator(loop, notch_rad):
    """R_g for an NTF zero at notch_rad, at the loop's own RC."""
    return loop.c1 and (T / notch_rad) ** 2 / (loop.c1 * loop.r_2 * loop.c2)


def simulate(loop, amplitude, cycles, tone_bin, settle=512, linear=None):
    """DAC levels (+1/-1) for a sine of the given amplitude (full scale units) at tone_bin of cycles.

    linear = (gain, errors) replaces the comparator by gain times its input plus the given error sequence.
    """
    _, _, outputs = state_space(loop)
    sample = loop.weights @ outputs
    cut = pieces(loop)
    ends = [start for start, _, _ in cut[1:]] + [T]
    total = cycles + settle
    frequency = tone_bin / (cycles * T)
    times = np.arange(total) * T
    inputs = [amplitude * np.sin(2 * np.pi * frequency * (times + (start + stop) / 2)) for (start, _, _), stop in zip(cut, ends)]
    state, level, bits = np.zeros(STATES), 1.0, np.empty(total)
    for n in range(total):
        if linear:
            decision = linear[0] * (sample @ state) + linear[1][n]
        else:
            decision = 1.0 if sample @ state + loop.offset > 0 else -1.0
        levels = ((level, level), (decision, level), (decision, decision))
        for (_, phi, gamma), u, (to_int, to_leg) in zip(cut, inputs, levels):
            state = phi @ state + gamma @ np.array([u[n], to_int, to_leg])
        level = decision
        bits[n] = decision
        if not np.all(np.isfinite(state)) or np.max(np.abs(state)) > 100:
            raise OverflowError("loop states diverged")
    return bits[settle:]


def sqnr_db(bits, tone_bin, osr=OSR):
    """In-band signal to noise ratio of a coherent tone, with a Hann window."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 64 or not np.all(np.isfinite(bits)):
        raise ValueError("sqnr_db needs a finite one-dimensional record of 64 or more samples")
    count = len(bits)
    band = count // (2 * osr)
    if not 3 < tone_bin < band - 3:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band} bins")
    spectrum = np.abs(np.fft.rfft(bits * np.hanning(count))) ** 2
    signal_bins = range(tone_bin - 2, tone_bin + 3)
    signal = spectrum[list(signal_bins)].sum()
    noise_bins = [k for k in range(3, band + 1) if k not in signal_bins]
    noise = spectrum[noise_bins].sum() * band / len(noise_bins)
    return 10 * math.log10(signal / noise)


def peak_sqnr(loop, amplitudes_db, tone_bins, cycles):
    """Per tone bin, the best SQNR over the amplitudes and the amplitude that gave it; an unstable run counts as 0 dB."""
    found = {}
    for tone_bin in tone_bins:
        best = (-math.inf, None)
        for level_db in amplitudes_db:
            try:
                value = sqnr_db(simulate(loop, 10 ** (level_db / 20), cycles, tone_bin), tone_bin)
            except OverflowError:
                value = 0.0
            best = max(best, (value, level_db))
        found[tone_bin] = best
    return found


def worst_peak(found):
    """The lowest of the per-bin peaks that peak_sqnr returns."""
    if not found:
        raise ValueError("no tone bin was simulated")
    return min(value for value, _ in found.values())


def swing(loop, amplitude_db, cycles=4096):
    """Largest differential excursion of each integrator and the comparator input for a -amplitude_db sine."""
    _, _, outputs = state_space(loop)
    sample = loop.weights @ outputs
    cut = pieces(loop)
    amplitude = 10 ** (amplitude_db / 20)
    state, level, peak = np.zeros(STATES), 1.0, np.zeros(3)
    for n in range(cycles):
        u = amplitude * math.sin(2 * math.pi * 7 * n / cycles)
        decision = 1.0 if sample @ state > 0 else -1.0
        for (_, phi, gamma), (to_int, to_leg) in zip(cut, ((level, level), (decision, level), (decision, decision))):
            state = phi @ state + gamma @ np.array([u, to_int, to_leg])
            peak = np.maximum(peak, np.abs([state[3], state[5], sample @ state]))
        level = decision
    return {"int1": peak[0], "int2": peak[1], "summer": peak[2]}


def dc_gain(loop):
    """Mean DAC level per unit input, from the DC balance of int1 with the resonator."""
    conductances = np.array([1 / loop.r_s1, 1 / loop.r_s2, 1 / loop.r_s0])
    direct_over_int2 = conductances[2] / conductances[1]
    return (loop.r_dac1 / loop.r_in1) / (1 + loop.r_dac1 / loop.r_g * direct_over_int2)


@dataclasses.dataclass(frozen=True)
class Delays:
    """Measured delays of one corner: the DAC edge to the sampling edge, each summer leg's step response, and the
    half-rise delays of the R_g and R_dac1 currents, which are taken as one pole each."""
    dac_edge: float
    dac_leg: Leg
    int1_leg: Leg
    int2_leg: Leg
    r_g: float
    r_dac1: float

    def apply(self, loop):
        return dataclasses.replace(loop, t_dac=T - self.dac_edge, leg_s0=self.dac_leg, leg_s1=self.int1_leg,
                                   leg_s2=self.int2_leg, tau_g=self.r_g / math.log(2), tau_dac=self.r_dac1 / math.log(2))


NS = 1e-9

# loop_delay on the landed legs (177.5 k, 150 k, 882 k) drawn as lines of 44 k, 38 k and 110 k pieces
# signoff sim signoff/ctdsm.toml loop_delay --corner tt,ss_cold -j 2 --out build/ld_tt
# R_g and R_dac1 from a study of their current into a virtual ground, in 16 and 8 pieces
LANDED = {
    "tt": Delays(11.84 * NS, leg_from_edge(5.127 * NS, 11.84 * NS, 0.9222),
                 leg_from_steps(1.009 * NS, 4.244 * NS, 11.90 * NS, 0.9906),
                 leg_from_steps(0.957 * NS, 4.200 * NS, 11.90 * NS, 0.9908), 16.4 * NS, 0.24 * NS),
    "ss_cold": Delays(11.40 * NS, leg_from_edge(6.581 * NS, 11.40 * NS, 0.8154),
                      leg_from_steps(1.226 * NS, 5.269 * NS, 11.97 * NS, 0.9805),
                      leg_from_steps(1.158 * NS, 5.209 * NS, 11.97 * NS, 0.9807), 21.6 * NS, 0.32 * NS),
}
LANDED_LEGS = {"r_s1": 177.5e3, "r_s2": 150e3, "r_s0": 882e3, "r_g": 1.844e6}


# loop_delay with the dac leg a tee (100 k, 29.3 k shunt, 100 k) that passes the current of an 882 k leg
# signoff sim signoff/ctdsm.toml loop_delay --corner tt,ss_cold -j 2 --out build/ld_tee
REFIT = {
    "tt": Delays(11.773 * NS, leg_from_rise(0.53005 * NS, 1.5257 * NS), leg_from_rise(0.60253 * NS, 1.6033 * NS),
                 leg_from_rise(0.54909 * NS, 1.5489 * NS), 16.4 * NS, 0.24 * NS),
    "ss_cold": Delays(11.324 * NS, leg_from_rise(0.61226 * NS, 1.7934 * NS), leg_from_rise(0.73736 * NS, 1.9271 * NS),
                      leg_from_rise(0.66678 * NS, 1.8538 * NS), 21.6 * NS, 0.32 * NS),
}
REFIT_LEGS = {"r_s1": 177.5e3, "r_s2": 150e3, "r_s0": 882e3, "r_g": 1.844e6}


# loop_delay with the comparator and the dac drawn and extracted and r_dac1 a line of 8 pieces, which loop_delay
# measures itself; r_g as in the study above
# signoff sim signoff/ctdsm.toml loop_delay --corner tt,ss_cold -j 2 --out build/ld_drawn
DRAWN = {
    "tt": Delays(11.678 * NS, leg_from_rise(0.61316 * NS, 1.72089 * NS), leg_from_rise(0.71740 * NS, 1.73069 * NS),
                 leg_from_rise(0.65917 * NS, 1.67698 * NS), 16.4 * NS, 0.44752 * NS),
    "ss_cold": Delays(11.153 * NS, leg_from_rise(0.68115 * NS, 1.96565 * NS), leg_from_rise(0.90780 * NS, 2.11094 * NS),
                      leg_from_rise(0.82937 * NS, 2.03623 * NS), 21.6 * NS, 0.49751 * NS),
}


def design(delays, tau_ota=0.8e-9, obg=2.8, notch_fraction=0.58):
    """The loop at its calibrated point (RC 1.1) with the given measured delays."""
    notch_rad = 2 * math.pi * notch_fraction * BAND_HZ * T
    loop = delays.apply(Loop(tau_ota1=tau_ota, tau_ota2=tau_ota))
    loop = dataclasses.replace(loop, r_g=resonator(loop, notch_rad))
    # fitting the summer around R_g's line lag cost 1.2 dB of worst peak at tt (157 k in place of 179 k for int1),
    # so the fit takes R_g as a plain resistor and only the simulation carries its lag
    fitted = fit_summer(dataclasses.replace(loop, tau_g=1e-15), notch_rad, obg)
    return dataclasses.replace(fitted, tau_g=loop.tau_g)


def report(title, loop, cycles, amplitudes):
    """Peak SQNR at both ends of the calibration window and its middle, printed; the worst is returned."""
    band = cycles // (2 * OSR)
    bins = [band // 8 | 1, band // 4 | 1]
    worst = math.inf
    for rc in (1.012, 1.1, 1.188):
        found = peak_sqnr(dataclasses.replace(loop, rc=rc), amplitudes, bins, cycles)
        for tone_bin, (value, level_db) in found.items():
            print(f"{title}: rc {rc}: bin {tone_bin}: peak sqnr {value:.2f} dB at {level_db:.1f} dBFS")
        worst = min(worst, worst_peak(found))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.loop")
    parser.add_argument("--tau-ota-ns", type=float, default=0.8)
    parser.add_argument("--obg", type=float, default=2.8)
    parser.add_argument("--cycles", type=int, default=2 ** 15)
    parser.add_argument("--amplitudes", type=int, default=12)
    args = parser.parse_args(argv)
    amplitudes = np.linspace(-9, -0.5, args.amplitudes)
    tau_ota = args.tau_ota_ns * 1e-9

    loop = design(REFIT["tt"], tau_ota, args.obg)
    print("fitted legs, drawn as " + ", ".join(f"{name} {value / 1e3:.1f} k" for name, value in REFIT_LEGS.items()))
    print(f"t_dac = {loop.t_dac * 1e9:.2f} ns, tau_ota = {tau_ota * 1e9:.2f} ns, obg = {args.obg}")
    print(f"tau1 = {loop.r_in1 * loop.c1 / T:.3f} T, tau2 = {loop.r_2 * loop.c2 / T:.3f} T at RC {loop.rc}")
    for name in ("r_in1", "r_dac1", "r_2", "r_g", "r_s1", "r_s2", "r_s0"):
        print(f"{name} = {getattr(loop, name) / 1e3:.1f} kohm")
    print(f"c1_nom = {loop.c1_nom * 1e12:.3f} pF, c2_nom = {loop.c2_nom * 1e12:.3f} pF")
    print(f"dc_gain = {dc_gain(loop):.5f}")
    peaks = swing(loop, -3)
    print("swing at -3 dBFS (differential, V): " + ", ".join(f"{key} {value:.3f}" for key, value in peaks.items()))

    drawn = dataclasses.replace(loop, **{name: REFIT_LEGS[name] for name in REFIT_LEGS})
    landed = dataclasses.replace(loop, **LANDED_LEGS)
    figures = {}
    for corner in ("tt", "ss_cold"):
        figures[f"sqnr_peak_landed_{corner}_db"] = report(f"landed, {corner} delays", LANDED[corner].apply(landed), args.cycles, amplitudes)
        figures[f"sqnr_peak_refit_{corner}_db"] = report(f"refit, {corner} delays", REFIT[corner].apply(drawn), args.cycles, amplitudes)
        figures[f"sqnr_peak_drawn_{corner}_db"] = report(f"drawn, {corner} delays", DRAWN[corner].apply(drawn), args.cycles, amplitudes)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
