"""Error and noise model of the modulator, with every parameter from block runs at one corner and sample.

Every voltage is differential. u is the input and v the dac level (V), i1 and i2 are the integrators'
internal states and o1 and o2 their outputs behind each ota's loaded pole and zero, g is the current of the
resonator line, d the dac's current into int1 behind r_dac1's line, and s1, s2 and s0 are the summer legs at the
comparator input:

    dd/dt  = (v - d) / tau_d                             r_dac1 as a line
    di1/dt = k_u u + k_v d + k_g g - leak1(o1) i1       int1, resonator from int2
    dp1/dt = (i1 - p1) / tau1                            ota1 loaded pole
    o1     = p1 + (zero1 / tau1) (p1 - i1)               and its feedthrough zero
    di2/dt = k_2 o1 - leak2(o2) i2                       int2
    dp2/dt = (i2 - p2) / tau2                            ota2 loaded pole
    o2     = p2 + (zero2 / tau2) (p2 - i2)               and its feedthrough zero
    dg/dt  = (o2 - g) / tau_g                            r_g as a line
    ds1/dt = (o1 - s1) / tau_s1                          summer leg from int1
    ds2/dt = (o2 - s2) / tau_s2                          summer leg from int2
    ds0/dt = (v - s0) / tau_s0                           summer leg from the dac
    y      = w1 s1 + w2 s2 + w0 s0                       comparator input

A leak is the integrator's finite gain, k/leak its dc gain. leak(o) = leak + slope o + curve o^2 over
the swing, and its part above the balance value is held over each piece of a period at its value at
the piece's start. Everything else is exact between the clock edges: the comparator decides at each
rising edge (y above its offset gives a one), and the retimed dac level changes about t_dac later.
A change to a one lands dac_skew / 2 before t_dac and a change to a zero dac_skew / 2 after it, each
where the charge of the drivers' differential output puts it, so a difference between the two
directions' charge reaches the loop as it does in the circuit. A decision later than the retiming
edge leaves the dac at its old level for one period, each dac edge moves by a gaussian jitter whose
charge error is injected as an impulse, and cal_sar zeroes the integrators for a few clocks after
16 equal bits in a row. The input carries the noise of the resistors and otas
(an estimate from .noise) and the stated supply disturbance divided by the supply rejection.
"""

import dataclasses
import math

import numpy as np

from ctdsm.loop import OSR, T, discretise, sqnr_db
from ctdsm.measure import triangular_mean

# states, in the order of the equations above; the inputs are u, v and the leaks' swing terms
I1, P1, I2, P2, G, S1, S2, S0, D = range(9)
STATES = 9


@dataclasses.dataclass(frozen=True)
class Params:
    """Block parameters of one corner and sample, in SI units."""
    k_u: float = 1.55e7
    k_v: float = -1.55e7
    k_g: float = -4.2e5
    k_2: float = 1.2e7
    leak1: float = 0.0
    leak2: float = 0.0
    slope1: float = 0.0
    curve1: float = 0.0
    slope2: float = 0.0
    curve2: float = 0.0
    tau1: float = 1e-12
    tau2: float = 1e-12
    zero1: float = 0.0
    zero2: float = 0.0
    tau_g: float = 1e-12
    w1: float = 0.42
    w2: float = 0.5
    w0: float = -0.08
    tau_s1: float = 1e-12
    tau_s2: float = 1e-12
    tau_s0: float = 1e-12
    tau_d: float = 1e-12
    t_dac: float = 13e-9
    dac_skew: float = 0.0
    offset: float = 0.0
    decision_t0: float = 0.0
    decision_tau: float = 0.0
    retime_limit: float = 12.5e-9
    dac_one: float = 0.8
    dac_zero: float = -0.8
    full_scale: float = 0.8
    noise_rms: float = 0.0
    psrr_db: float = math.inf
    supply_rms: float = 0.0
    jitter_rms: float = 0.0
    overload_run: int = 16
    overload_clocks: int = 4


def outputs(p):
    """Rows that give o1 and o2 from the states."""
    o1, o2 = np.zeros(STATES), np.zeros(STATES)
    o1[P1], o1[I1] = 1 + p.zero1 / p.tau1, -p.zero1 / p.tau1
    o2[P2], o2[I2] = 1 + p.zero2 / p.tau2, -p.zero2 / p.tau2
    return o1, o2


def matrices(p):
    """(A, B, C) of the state equations above, with the leaks at their balance values."""
    o1, o2 = outputs(p)
    a = np.zeros((STATES, STATES))
    b = np.zeros((STATES, 4))
    b[I1, 0], a[I1, D], a[I1, G], a[I1, I1] = p.k_u, p.k_v, p.k_g, -p.leak1
    b[D, 1], a[D, D] = 1 / p.tau_d, -1 / p.tau_d
    b[I1, 2] = 1.0
    a[P1, I1], a[P1, P1] = 1 / p.tau1, -1 / p.tau1
    a[I2] += p.k_2 * o1
    a[I2, I2] -= p.leak2
    b[I2, 3] = 1.0
    a[P2, I2], a[P2, P2] = 1 / p.tau2, -1 / p.tau2
    a[G] += o2 / p.tau_g
    a[G, G] -= 1 / p.tau_g
    a[S1] += o1 / p.tau_s1
    a[S1, S1] -= 1 / p.tau_s1
    a[S2] += o2 / p.tau_s2
    a[S2, S2] -= 1 / p.tau_s2
    b[S0, 1], a[S0, S0] = 1 / p.tau_s0, -1 / p.tau_s0
    c = np.zeros(STATES)
    c[S1], c[S2], c[S0] = p.w1, p.w2, p.w0
    return a, b, c


def response(p, frequency):
    """Transfer functions from u and from v to o1, o2 and y at the given frequencies: array [input, output, frequency]."""
    a, b, c = matrices(p)
    rows = np.array([*outputs(p), c])
    frequency = np.asarray(frequency, dtype=float)
    systems = 2j * np.pi * frequency[:, None, None] * np.eye(STATES)[None] - a[None]
    solved = np.linalg.solve(systems, np.broadcast_to(b[:, :2], (len(frequency), STATES, 2)))
    return np.einsum("ok,fki->iof", rows, solved)


class Modulator:
    """The loop of one set of parameters, run period by period."""

    def __init__(self, params, seed=1):
        p = self.params = params
        edges = {1: p.t_dac - p.dac_skew / 2, 0: p.t_dac + p.dac_skew / 2}
        if not all(0 < edge < T for edge in edges.values()):
            raise ValueError(f"the dac edges at {edges[1]} and {edges[0]} s are not inside the clock period")
        a, b, self.c = matrices(p)
        self.o1, self.o2 = outputs(p)
        self.before = discretise(a, b, p.t_dac)
        self.after = discretise(a, b, T - p.t_dac)
        # the pieces of a period, split at the edge of a change to each data value
        self.split = {bit: (discretise(a, b, edge), discretise(a, b, T - edge)) for bit, edge in edges.items()}
        self.kick = b[:, 1]
        self.random = np.random.default_rng(seed)

    def level(self, bit):
        return self.params.dac_one if bit else self.params.dac_zero

    def run(self, inputs, settle=0):
        """Bits (0/1) for the input sequence in volts, one value per piece (array [periods, 2]); the first settle
        bits are dropped. Integrators start at zero, as after cal_done."""
        p = self.params
        inputs = np.asarray(inputs, dtype=float)
        if inputs.ndim != 2 or inputs.shape[1] != 2:
            raise ValueError(f"inputs of shape {inputs.shape} are not one value for each piece of each period")
        periods = len(inputs)
        noise_rms = math.hypot(p.noise_rms, p.supply_rms / 10 ** (p.psrr_db / 20)) * math.sqrt(OSR)
        noise = self.random.normal(0.0, noise_rms, periods) if noise_rms > 0 else np.zeros(periods)
        jitter = self.random.normal(0.0, p.jitter_rms, periods) if p.jitter_rms > 0 else np.zeros(periods)
        state = np.zeros(STATES)
        bits = np.empty(periods, dtype=np.int8)
        self.late = self.resets = 0
        dac = self.level(0)
        run_bit, run_length, reset_left = -1, 0, 0
        for n in range(periods):
            y = self.c @ state
            bit = 1 if y > p.offset else 0
            bits[n] = bit
            late = p.decision_tau > 0 and p.decision_t0 + p.decision_tau * math.log(1.0 / max(abs(y - p.offset), 1e-30)) > p.retime_limit
            new_dac = dac if late else self.level(bit)
            self.late += late
            (phi_a, gamma_a), (phi_b, gamma_b) = self.split[bit] if new_dac != dac else (self.before, self.after)

            # cal_sar's overload reset: the 16th equal bit raises INT_RST at the next edge for a few clocks,
            # and the count starts afresh once it falls
            if reset_left > 0:
                run_bit, run_length = -1, 0
            else:
                run_length = run_length + 1 if bit == run_bit else 1
                run_bit = bit
                if run_length >= p.overload_run:
                    reset_left, run_length = p.overload_clocks + 1, 0
                    self.resets += 1

            out1, out2 = self.o1 @ state, self.o2 @ state
            extra1 = -(p.slope1 * out1 + p.curve1 * out1 ** 2) * state[I1]
            extra2 = -(p.slope2 * out2 + p.curve2 * out2 ** 2) * state[I2]
            u = inputs[n] + noise[n]
            state = phi_a @ state + gamma_a @ np.array([u[0], dac, extra1, extra2])
            state = state + self.kick * (dac - new_dac) * jitter[n]
            state = phi_b @ state + gamma_b @ np.array([u[1], new_dac, extra1, extra2])
            dac = new_dac
            if reset_left > 0:
                if reset_left <= p.overload_clocks:
                    state[:S1] = 0.0
                reset_left -= 1
            if not np.all(np.isfinite(state)):
                raise OverflowError("loop states diverged")
        return bits[settle:]

    def linear(self, errors):
        """DAC levels of the loop with the comparator replaced by its input plus the given errors, for the textbook
        check of the noise transfer function."""
        (phi_a, gamma_a), (phi_b, gamma_b) = self.before, self.after
        state, dac, levels = np.zeros(STATES), 0.0, np.empty(len(errors))
        for n, error in enumerate(errors):
            level = self.c @ state + error
            state = phi_a @ state + gamma_a @ np.array([0.0, dac, 0.0, 0.0])
            state = phi_b @ state + gamma_b @ np.array([0.0, level, 0.0, 0.0])
            dac = levels[n] = level
        return levels

    def tone(self, amplitude, cycles, tone_bin, settle=512):
        """Bits for a sine of the given amplitude (fraction of full scale) at tone_bin of the record."""
        total = cycles + settle
        frequency = tone_bin / (cycles * T)
        times = (np.arange(total) - settle) * T
        middle = np.array([self.params.t_dac / 2, (self.params.t_dac + T) / 2])
        inputs = amplitude * self.params.full_scale * np.sin(2 * np.pi * frequency * (times[:, None] + middle[None, :]))
        return self.run(inputs, settle)


def pulse_response(params, length=8):
    """Comparator input at the rising edges 1..length after a unit dac pulse decided at edge 0."""
    modulator = Modulator(params)
    (phi_a, gamma_a), (phi_b, gamma_b) = modulator.before, modulator.after
    state, samples = np.zeros(STATES), []
    for k in range(length + 1):
        now, before = (1.0 if k == 0 else 0.0), (1.0 if k == 1 else 0.0)
        state = phi_a @ state + gamma_a @ np.array([0.0, before, 0.0, 0.0])
        state = phi_b @ state + gamma_b @ np.array([0.0, now, 0.0, 0.0])
        samples.append(modulator.c @ state)
    return np.array(samples[:length])


def sndr_db(bits, tone_bin, osr=OSR):
    """In-band signal to noise and distortion ratio of a coherent tone in 0/1 bits, as the loop design takes it."""
    return sqnr_db(2 * np.asarray(bits, dtype=float) - 1, tone_bin, osr)


def inband_power(bits, osr=OSR, skip=3):
    """Mean in-band power of the +-1 sequence per unit full-scale power, from bin skip to the band edge, Hann window."""
    values = 2 * np.asarray(bits, dtype=float) - 1
    count = len(values)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2 / np.sum(window ** 2)
    band = count // (2 * osr)
    return 2 * spectrum[skip:band + 1].sum() / count * (band + 1) / (band + 1 - skip)


def weighted_mean(bits):
    """Triangular-weighted mean of the bits as +-1, as the conversion bench takes it."""
    return triangular_mean(2 * np.asarray(bits, dtype=float) - 1)


def dc_code(params, vin, settle=32, length=256):
    """The conversion's mean code for a dc input (fraction of full scale), from integrators at zero."""
    modulator = Modulator(dataclasses.replace(params, noise_rms=0.0, supply_rms=0.0, jitter_rms=0.0))
    bits = modulator.run(np.full((settle + length, 2), vin * params.full_scale), settle)
    return weighted_mean(bits)


def peak_sndr(params, amplitudes_db, tone_bins, cycles, seed=1, resets=None):
    """Per tone bin, (best SNDR, its amplitude); a run that diverges counts as 0 dB. resets, a dict, gets the count
    of overload resets of each (tone bin, amplitude)."""
    found = {}
    for tone_bin in tone_bins:
        best = (-math.inf, None)
        for k, level_db in enumerate(amplitudes_db):
            modulator = Modulator(params, seed=seed * 1000 + tone_bin * 50 + k)
            try:
                value = sndr_db(modulator.tone(10 ** (level_db / 20), cycles, tone_bin), tone_bin)
            except OverflowError:
                value = 0.0
            if resets is not None:
                resets[(tone_bin, level_db)] = modulator.resets
            best = max(best, (value, level_db))
        found[tone_bin] = best
    return found


def worst(found):
    """The lowest of the per-bin peaks that peak_sndr returns."""
    if not found:
        raise ValueError("no tone bin was simulated")
    return min(value for value, _ in found.values())
