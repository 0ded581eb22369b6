"""Loop filter of the modulator: coefficients, the values that circuits/ uses, and the quantization-limited SQNR.

The loop is simulated in continuous time, exactly between clock edges: the DAC and the input are held
constant over each piece of a clock period, and each piece is advanced by the matrix exponential of
the state equations

    dx1/dt = (VFS u / R_in1 - VFS v / R_dac1 - z2 / R_g) / C1      int1, resonator from int2
    dz1/dt = (x1 - z1) / tau_ota1                                  OTA1 loaded pole
    dx2/dt = z1 / (R_2 C2)                                         int2
    dz2/dt = (x2 - z2) / tau_ota2                                  OTA2 loaded pole
    ds/dt  = (G1 z1 + G2 z2 - G0 VFS v) / (C_sum) - s / tau_sum    passive summer with its pole

where u is the input and v the DAC level, both in units of full scale, and every voltage is differential.
The comparator samples s at each rising clock edge, and the DAC follows t_dac later.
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
    tau_sum: float = 1.0e-9
    tau_ota1: float = 0.8e-9
    tau_ota2: float = 0.8e-9
    offset: float = 0.0

    @property
    def c1(self):
        return self.c1_nom * self.rc

    @property
    def c2(self):
        return self.c2_nom * self.rc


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
    """(A, B, c): states x1 z1 x2 z2 s, inputs u and v, comparator input s."""
    g1, g2, g0 = 1 / loop.r_s1, 1 / loop.r_s2, 1 / loop.r_s0
    tau_sum = loop.tau_sum
    c_sum = tau_sum * (g1 + g2 + g0)
    a = np.zeros((5, 5))
    b = np.zeros((5, 2))
    a[0, 3] = -1 / (loop.r_g * loop.c1)
    b[0] = [VFS / (loop.r_in1 * loop.c1), -VFS / (loop.r_dac1 * loop.c1)]
    a[1, 0], a[1, 1] = 1 / loop.tau_ota1, -1 / loop.tau_ota1
    a[2, 1] = 1 / (loop.r_2 * loop.c2)
    a[3, 2], a[3, 3] = 1 / loop.tau_ota2, -1 / loop.tau_ota2
    a[4, 1], a[4, 3], a[4, 4] = g1 / c_sum, g2 / c_sum, -1 / tau_sum
    b[4, 1] = -g0 * VFS / c_sum
    return a, b, np.array([0, 0, 0, 0, 1.0])


def discretise(a, b, seconds):
    """(Phi, Gamma) for inputs held constant over the given time."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n], block[:n, n:] = a * seconds, b * seconds
    whole = expm(block)
    return whole[:n, :n], whole[:n, n:]


def pulse_response(loop, length=40):
    """Comparator input at the rising edges 1..length after a DAC pulse that follows edge 0, each summer leg alone at unit weight."""
    responses = []
    for leg in ("s1", "s2", "s0"):
        alone = dataclasses.replace(loop, **{f"r_{other}": 1e30 for other in ("s1", "s2", "s0") if other != leg})
        a, b, c = state_space(alone)
        before, gamma_before = discretise(a, b, alone.t_dac)
        after, gamma_after = discretise(a, b, T - alone.t_dac)
        state, samples = np.zeros(5), []
        for k in range(length):
            level = 1.0 if k == 0 else 0.0
            previous = 1.0 if k == 1 else 0.0
            state = before @ state + gamma_before @ np.array([0.0, previous])
            state = after @ state + gamma_after @ np.array([0.0, level])
            samples.append(c @ state)
        responses.append(np.array(samples))
    return np.array(responses)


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
    a, b, c = state_space(loop)
    before, gamma_before = discretise(a, b, loop.t_dac)
    after, gamma_after = discretise(a, b, T - loop.t_dac)
    total = cycles + settle
    frequency = tone_bin / (cycles * T)
    times = np.arange(total) * T
    u_before = amplitude * np.sin(2 * np.pi * frequency * (times + loop.t_dac / 2))
    u_after = amplitude * np.sin(2 * np.pi * frequency * (times + (T + loop.t_dac) / 2))
    state, level, bits = np.zeros(5), 1.0, np.empty(total)
    for n in range(total):
        if linear:
            decision = linear[0] * (c @ state) + linear[1][n]
        else:
            decision = 1.0 if c @ state + loop.offset > 0 else -1.0
        state = before @ state + gamma_before[:, 0] * u_before[n] + gamma_before[:, 1] * level
        level = decision
        state = after @ state + gamma_after[:, 0] * u_after[n] + gamma_after[:, 1] * level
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
    """Largest differential excursion of each integrator and the summer for a -amplitude_db sine."""
    a, b, c = state_space(loop)
    before, gamma_before = discretise(a, b, loop.t_dac)
    after, gamma_after = discretise(a, b, T - loop.t_dac)
    amplitude = 10 ** (amplitude_db / 20)
    state, level, peak = np.zeros(5), 1.0, np.zeros(5)
    for n in range(cycles):
        u = amplitude * math.sin(2 * math.pi * 7 * n / cycles)
        decision = 1.0 if c @ state > 0 else -1.0
        state = before @ state + gamma_before[:, 0] * u + gamma_before[:, 1] * level
        peak = np.maximum(peak, np.abs(state))
        level = decision
        state = after @ state + gamma_after[:, 0] * u + gamma_after[:, 1] * level
        peak = np.maximum(peak, np.abs(state))
    return {"int1": peak[1], "int2": peak[3], "summer": peak[4]}


def dc_gain(loop):
    """Mean DAC level per unit input, from the DC balance of int1 with the resonator."""
    conductances = np.array([1 / loop.r_s1, 1 / loop.r_s2, 1 / loop.r_s0])
    direct_over_int2 = conductances[2] / conductances[1]
    return (loop.r_dac1 / loop.r_in1) / (1 + loop.r_dac1 / loop.r_g * direct_over_int2)


def design(t_dac=13.2e-9, tau_sum=1.5e-9, tau_ota=0.8e-9, obg=2.8, notch_fraction=0.58):
    """The loop at its calibrated point (RC 1.1) with measured delays."""
    notch_rad = 2 * math.pi * notch_fraction * BAND_HZ * T
    loop = Loop(t_dac=t_dac, tau_sum=tau_sum, tau_ota1=tau_ota, tau_ota2=tau_ota)
    loop = dataclasses.replace(loop, r_g=resonator(loop, notch_rad))
    loop = fit_summer(loop, notch_rad, obg)
    return loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.loop")
    parser.add_argument("--t-dac-ns", type=float, default=13.2, help="rising clock edge to DAC edge")
    parser.add_argument("--tau-sum-ns", type=float, default=1.5)
    parser.add_argument("--tau-ota-ns", type=float, default=0.8)
    parser.add_argument("--obg", type=float, default=2.8)
    parser.add_argument("--run-t-dac-ns", type=float, help="simulate the designed loop with another DAC delay")
    parser.add_argument("--run-tau-sum-ns", type=float, help="simulate the designed loop with another summer pole")
    parser.add_argument("--cycles", type=int, default=2 ** 15)
    parser.add_argument("--amplitudes", type=int, default=12)
    args = parser.parse_args(argv)

    loop = design(args.t_dac_ns * 1e-9, args.tau_sum_ns * 1e-9, args.tau_ota_ns * 1e-9, args.obg)
    print(f"t_dac = {loop.t_dac * 1e9:.2f} ns, tau_sum = {loop.tau_sum * 1e9:.2f} ns, tau_ota = {loop.tau_ota1 * 1e9:.2f} ns, obg = {args.obg}")
    print(f"tau1 = {loop.r_in1 * loop.c1 / T:.3f} T, tau2 = {loop.r_2 * loop.c2 / T:.3f} T at RC {loop.rc}")
    for name in ("r_in1", "r_dac1", "r_2", "r_g", "r_s1", "r_s2", "r_s0"):
        print(f"{name} = {getattr(loop, name) / 1e3:.1f} kohm")
    print(f"c1_nom = {loop.c1_nom * 1e12:.3f} pF, c2_nom = {loop.c2_nom * 1e12:.3f} pF")
    print(f"dc_gain = {dc_gain(loop):.5f}")
    peaks = swing(loop, -3)
    print("swing at -3 dBFS (differential, V): " + ", ".join(f"{key} {value:.3f}" for key, value in peaks.items()))

    if args.run_t_dac_ns is not None:
        loop = dataclasses.replace(loop, t_dac=args.run_t_dac_ns * 1e-9)
    if args.run_tau_sum_ns is not None:
        loop = dataclasses.replace(loop, tau_sum=args.run_tau_sum_ns * 1e-9)
    print(f"simulated with t_dac = {loop.t_dac * 1e9:.2f} ns, tau_sum = {loop.tau_sum * 1e9:.2f} ns")

    amplitudes = np.linspace(-9, -0.5, args.amplitudes)
    band = args.cycles // (2 * OSR)
    bins = [band // 8 | 1, band // 4 | 1]
    worst = math.inf
    for rc in (1.012, 1.1, 1.188):
        found = peak_sqnr(dataclasses.replace(loop, rc=rc), amplitudes, bins, args.cycles)
        for tone_bin, (value, level_db) in found.items():
            print(f"rc {rc}: bin {tone_bin}: peak sqnr {value:.2f} dB at {level_db:.1f} dBFS")
        worst = min(worst, worst_peak(found))
    print(f"sqnr_peak_worst_db = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
