import dataclasses
import json
import math

import numpy as np
import pytest

from ctdsm import blocks, model, modelbench
from ctdsm.blocks import BlockRunError
from ctdsm.model import OSR, T

# the textbook second-order loop: L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2, so NTF = (1 - z^-1)^2, in continuous time
# with an nrz dac and no delay: int1 gain 1/T, int2 gain 1/T, summer 1.5 and 1
FAST = 1e-13
TEXTBOOK = model.Params(k_u=1 / T, k_v=-1 / T, k_g=0.0, k_2=1 / T, w1=1.5, w2=1.0, w0=0.0, t_dac=FAST, tau1=FAST,
                        tau2=FAST, tau_g=FAST, tau_s1=FAST, tau_s2=FAST, tau_s0=FAST, dac_one=1.0, dac_zero=-1.0,
                        full_scale=1.0, overload_run=10 ** 9)


def db(ratio):
    return 10 * math.log10(ratio)


def test_textbook_pulse_response():
    # the sampled loop filter is the impulse response of L(z): n + 1 at edge n, subtracted
    assert model.pulse_response(TEXTBOOK, 6) == pytest.approx(-np.arange(2, 8), abs=1e-3)


def test_textbook_noise_transfer():
    # white error of variance s^2 leaves s^2 pi^4 / (5 OSR^5) in band through (1 - z^-1)^2
    sigma = 0.1
    errors = np.random.default_rng(3).normal(0, sigma, 2 ** 15)
    levels = model.Modulator(TEXTBOOK).linear(errors)
    power = model.inband_power((levels + 1) / 2)
    assert db(power / (sigma ** 2 * math.pi ** 4 / (5 * OSR ** 5))) == pytest.approx(0, abs=0.5)


def test_textbook_one_bit_sqnr():
    # one bit at OSR 32: the peak of a second-order loop lies between 55 and 65 dB
    found = model.peak_sndr(TEXTBOOK, [-6.0, -3.0], [33], 2 ** 14)
    assert 55 < model.worst(found) < 65


def quiet_power(params, seed=1, cycles=2 ** 15):
    modulator = model.Modulator(params, seed=seed)
    bits = modulator.run(np.zeros((cycles + 512, 2)), settle=512)
    return model.inband_power(bits), bits


def test_jitter_against_closed_form():
    # an edge late by d moves a charge (old - new) d / T into int1, white, so its in-band power is
    # E[dv^2] (sigma / T)^2 / OSR
    sigma = 250e-12
    power, bits = quiet_power(dataclasses.replace(TEXTBOOK, jitter_rms=sigma))
    levels = 2.0 * bits - 1
    expected = np.mean(np.diff(levels) ** 2) * (sigma / T) ** 2 / OSR
    assert db(power / expected) == pytest.approx(0, abs=1.0)


def test_input_noise_and_supply_reach_the_output():
    noise_only, _ = quiet_power(dataclasses.replace(TEXTBOOK, noise_rms=3e-3))
    assert db(noise_only / 9e-6) == pytest.approx(0, abs=1.0)
    supply, _ = quiet_power(dataclasses.replace(TEXTBOOK, supply_rms=0.1, psrr_db=30.0))
    assert db(supply / (0.1 ** 2 / 1e3)) == pytest.approx(0, abs=1.0)


def test_dac_level_mismatch_shifts_the_mean():
    # a one-bit dac is linear: unequal levels are a gain and an offset. levels 1.01 and -0.99 hold the mean
    # level at the input, so the mean code falls by 0.01
    record = np.zeros((4096 + 64, 2))
    plain = model.weighted_mean(model.Modulator(TEXTBOOK).run(record, 64))
    shifted = model.weighted_mean(model.Modulator(dataclasses.replace(TEXTBOOK, dac_one=1.01, dac_zero=-0.99)).run(record, 64))
    assert shifted - plain == pytest.approx(-0.01, abs=0.002)


def test_dac_skew_moves_the_mean_by_the_transitions():
    # an edge to a one early by s/2 and an edge to a zero late by s/2 each add s/T of the one level's area, so the
    # loop holds the mean level at the input less s/T times the transitions per period
    skew = 250e-12
    record = np.full((8192 + 64, 2), 0.1)
    plain = model.weighted_mean(model.Modulator(dataclasses.replace(TEXTBOOK, t_dac=1e-9)).run(record, 64))
    for sign in (1, -1):
        bits = model.Modulator(dataclasses.replace(TEXTBOOK, t_dac=1e-9, dac_skew=sign * skew)).run(record, 64)
        rate = np.mean(np.abs(np.diff(bits)))
        assert model.weighted_mean(bits) - plain == pytest.approx(-sign * rate * skew / T, rel=0.05)


def test_dac_skew_raises_the_second_harmonic():
    # the transitions' density follows the input, so their charge lands in band as even-order distortion
    def second_harmonic(params):
        bits = model.Modulator(params).tone(0.5, 2 ** 14, 33)
        spectrum = np.abs(np.fft.rfft((2.0 * bits - 1) * np.hanning(len(bits)))) ** 2
        return db(spectrum[64:69].sum() / spectrum[31:36].sum()), model.sndr_db(bits, 33)

    plain, plain_sndr = second_harmonic(dataclasses.replace(TEXTBOOK, t_dac=1e-9, noise_rms=1e-4))
    skewed, skewed_sndr = second_harmonic(dataclasses.replace(TEXTBOOK, t_dac=1e-9, noise_rms=1e-4, dac_skew=100e-12))
    assert skewed - plain > 15
    assert skewed_sndr < plain_sndr


def test_dac_edges_must_lie_inside_the_period():
    with pytest.raises(ValueError):
        model.Modulator(dataclasses.replace(TEXTBOOK, t_dac=1e-9, dac_skew=3e-9))


def test_finite_gain_is_the_leak():
    params = dataclasses.replace(TEXTBOOK, leak1=1 / T / 100, k_2=0.0)
    assert abs(model.response(params, [1.0])[0, 0, 0]) == pytest.approx(100, rel=1e-3)


def test_dc_code_follows_the_input():
    assert model.dc_code(TEXTBOOK, 0.3) == pytest.approx(0.3, abs=0.01)
    assert model.dc_code(TEXTBOOK, -0.5) == pytest.approx(-0.5, abs=0.01)


def resonator_loop(sign):
    # the landed loop's shape at tt, resonator crossed (sign 1) or not (sign -1)
    return dataclasses.replace(model.Params(), k_u=1.42e7, k_v=-1.413e7, k_g=-3.38e5 * sign, k_2=1.22e7, leak1=1.16e5,
                               leak2=5.3e4, tau1=1e-9, tau2=2e-9, zero1=1.3e-9, zero2=1e-10, tau_g=30e-9, w1=0.264,
                               w2=0.316, w0=-0.0537, tau_s1=0.5e-9, tau_s2=0.5e-9, tau_s0=0.72e-9, t_dac=13.1e-9)


def test_uncrossed_resonator_costs_sndr():
    crossed = model.worst(model.peak_sndr(resonator_loop(1), [-6.0, -3.0], [33], 2 ** 14))
    uncrossed = model.worst(model.peak_sndr(resonator_loop(-1), [-6.0, -3.0], [33], 2 ** 14))
    assert crossed > 57
    assert crossed - uncrossed > 3


def test_late_decisions_hold_the_dac():
    record = np.zeros((2048, 2))
    early = model.Modulator(dataclasses.replace(TEXTBOOK, decision_t0=1e-9, decision_tau=0.1e-9))
    early.run(record)
    assert early.late == 0
    # t0 + tau ln(1 V / |y|) passes 12.5 ns only for |y| below exp(-10), which the comparator input never holds
    # here, while a t0 of 20 ns is late at every edge
    late = model.Modulator(dataclasses.replace(TEXTBOOK, decision_t0=20e-9, decision_tau=0.1e-9))
    late.run(record)
    assert late.late == len(record)


def test_overload_reset_recovers():
    # twice full scale for 300 clocks, then 0.3: with the reset after 16 equal bits the record after 32 settling
    # clocks converts 0.3, without it the wound-up integrators still hold the output at one
    record = np.concatenate([np.full((300, 2), 2.0), np.full((600, 2), 0.3)])
    for run, recovered in ((16, True), (10 ** 9, False)):
        modulator = model.Modulator(dataclasses.replace(TEXTBOOK, overload_run=run, overload_clocks=4))
        bits = modulator.run(record)
        mean = model.weighted_mean(bits[332:588])
        assert (abs(mean - 0.3) < 0.01) == recovered
        assert (modulator.resets > 0) == recovered


def test_sndr_of_a_known_tone():
    count, tone = 2 ** 15, 257
    t = np.arange(count)
    noise = np.random.default_rng(5).normal(0, 1e-3, count)
    # a sine of amplitude 0.5 in +-1 units, with white noise of which 1/OSR lies in band
    levels = 0.5 * np.sin(2 * np.pi * tone * t / count) + noise
    expected = db(0.125 / (1e-6 / OSR))
    assert model.sndr_db((levels + 1) / 2, tone) == pytest.approx(expected, abs=0.5)


def test_sndr_rejects_bad_records():
    with pytest.raises(ValueError):
        model.sndr_db([1, 0, 1], 1)
    with pytest.raises(ValueError):
        model.sndr_db(np.zeros(4096), 200)


def test_weighted_mean():
    assert model.weighted_mean([1, 1, 1, 0]) == pytest.approx((1 + 2 + 2 - 1) / 6)


# fits of block runs

def test_fit_recovers_a_known_loop():
    truth = resonator_loop(1)
    frequency = np.logspace(math.log10(3e3), math.log10(3e8), 101)
    h = model.response(truth, frequency)
    fitted = modelbench.fit_loop(frequency, list(h[0]), list(h[1]), truth.leak1)
    for name in ("k_u", "k_v", "k_g", "k_2", "w1", "w2", "w0"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.02), name
    assert modelbench.fit_error_pct(fitted, frequency, list(h[0]), list(h[1])) < 1


def test_fit_finds_a_lag_on_the_dac_path_alone():
    truth = dataclasses.replace(resonator_loop(1), tau_d=0.3e-9)
    frequency = np.logspace(math.log10(3e3), math.log10(3e8), 101)
    h = model.response(truth, frequency)
    fitted = modelbench.fit_loop(frequency, list(h[0]), list(h[1]), truth.leak1)
    assert fitted.tau_d == pytest.approx(truth.tau_d, rel=0.1)
    assert fitted.k_v == pytest.approx(truth.k_v, rel=0.02)
    assert modelbench.fit_error_pct(fitted, frequency, list(h[0]), list(h[1])) < 1


def test_fit_keeps_an_uncrossed_resonator_uncrossed():
    truth = resonator_loop(-1)
    frequency = np.logspace(math.log10(3e3), math.log10(3e8), 101)
    h = model.response(truth, frequency)
    fitted = modelbench.fit_loop(frequency, list(h[0]), list(h[1]), truth.leak1)
    assert fitted.k_g == pytest.approx(truth.k_g, rel=0.05)


def test_integrator_leak():
    frequency = np.logspace(3, 6, 40)
    response = -1.4e7 / (2j * np.pi * frequency + 1.2e5)
    assert modelbench.integrator_leak(frequency, response) == pytest.approx(1.2e5, rel=1e-6)
    with pytest.raises(BlockRunError):
        modelbench.integrator_leak(frequency, 1.4e7 / (2j * np.pi * frequency - 1.2e5))


def test_swing_terms():
    slope, curve = modelbench.swing_terms(1.0, 1.5, 1.3, swing=0.5)
    assert slope == pytest.approx(0.2)
    assert curve == pytest.approx(1.6)


def test_input_noise_rms():
    frequency = np.logspace(math.log10(3e3), 6, 61)
    rms = modelbench.input_noise_rms(frequency, np.full(61, 1e-7), np.full(61, 2.0))
    assert rms == pytest.approx(5e-8 * math.sqrt(625e3), rel=1e-6)
    with pytest.raises(BlockRunError):
        modelbench.input_noise_rms(frequency[:20], np.full(20, 1e-7), np.full(20, 2.0))


def comparator_waves(offset=2e-3, t0=0.4e-9, tau=0.1e-9, dac_delay=13e-9, vdd=1.8, to_zero_later=0.0, ramp=0.4e-9):
    levels = [-0.3, 0.3, -0.3, 0.1, -0.1, 0.03, -0.03, 0.01, -0.01] + [(-30 + 2 * k) / 1000 for k in range(31)]
    step = 10e-12
    time = np.arange(0, 5e-9 + len(levels) * T, step)
    clock = np.where(((time - 5e-9) % T < T / 2) & (time >= 5e-9), vdd, 0.0)
    y = np.empty_like(time)
    q = np.zeros_like(time)
    dac = np.full_like(time, -0.8)
    decision = 0
    for k, level in enumerate(levels):
        edge = 5e-9 + k * T
        y[(time >= edge - T / 2) & (time < edge + T / 2)] = level
        new = 1 if level > offset else 0
        if new != decision:
            overdrive = abs(level - offset)
            flip = edge + t0 + tau * math.log(1 / overdrive)
            q[time >= flip] = vdd * new
            # a linear edge of the given length, centred on its delay, whose charge edge is that delay
            centre = edge + dac_delay + (0.0 if new else to_zero_later)
            after = time >= centre - ramp / 2
            level = np.clip((time[after] - centre) / ramp + 0.5, 0.0, 1.0)
            start, end = (-0.8, 0.8) if new else (0.8, -0.8)
            dac[after] = start + (end - start) * level
            decision = new
    y[time < 5e-9 - T / 2] = levels[0]
    return time, clock, q, y, dac, vdd


def test_comparator_terms_recover_offset_and_delay():
    terms = modelbench.comparator_terms(*comparator_waves())
    assert terms["offset"] == pytest.approx(2e-3, abs=1.01e-3)
    assert terms["t_dac"] == pytest.approx(13e-9, abs=20e-12)
    assert terms["dac_skew"] == pytest.approx(0.0, abs=5e-12)
    assert terms["decision_tau"] == pytest.approx(0.1e-9, rel=0.1)


def test_comparator_terms_give_each_direction_its_charge_edge():
    # edges to a zero 60 ps later than edges to a one: t_dac is their mean, dac_skew their difference. The square
    # clock's crossing reads 5 ps early on the 10 ps grid, which moves t_dac alone
    for later in (60e-12, -60e-12):
        terms = modelbench.comparator_terms(*comparator_waves(to_zero_later=later))
        assert terms["t_dac"] == pytest.approx(13e-9 + later / 2 + 5e-12, abs=2e-12)
        assert terms["dac_skew"] == pytest.approx(later, abs=3e-12)


def test_charge_edge_of_a_settling_output():
    # an exponential settling from -0.8 to 0.8 starting 13 ns after the edge carries the charge of a step at 13 ns
    # plus its time constant
    time = np.arange(0.0, 3 * T, 5e-12)
    edges = np.array([0.0, T, 2 * T])
    start = T + 13e-9
    dac = np.where(time < start, -0.8, 0.8 - 1.6 * np.exp(-(time - start) / 0.3e-9))
    ((index, edge),) = modelbench.charge_edges(time, dac, edges)
    assert index == 1
    assert edge == pytest.approx(13.3e-9, abs=2e-12)


def test_comparator_terms_reject_a_dac_that_ignores_the_decision():
    time, clock, q, y, dac, vdd = comparator_waves()
    with pytest.raises(BlockRunError):
        modelbench.comparator_terms(time, clock, q, y, np.full_like(dac, -0.8), vdd)


def test_edges_post_prints_each_direction(tmp_path, monkeypatch, capsys):
    time, clock, q, y, dac, vdd = comparator_waves(to_zero_later=60e-12)
    header = "time v(clkb) v(q) v(inp)-v(inn) v(xdac.dacp)-v(xdac.dacn)"
    np.savetxt(tmp_path / "model_comparator.txt", np.column_stack([time, clock, q, y, dac]), header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    assert modelbench.main(["edges"]) == 0
    found = blocks.figures(capsys.readouterr().out)
    assert found["dac_skew_ps"] == pytest.approx(60, abs=3)
    assert found["dac_edge_zero_ns"] - found["dac_edge_one_ns"] == pytest.approx(0.06, abs=0.003)

    (tmp_path / "model_comparator.txt").unlink()
    assert modelbench.main(["edges"]) == 1


def test_skew_sweep_reads_a_model_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(modelbench, "AMPLITUDES_DB", np.array([-6.0, -3.0]))
    params = tmp_path / "model_params.json"
    params.write_text(json.dumps(dataclasses.asdict(dataclasses.replace(TEXTBOOK, t_dac=1e-9))))
    assert modelbench.main(["skew", "--params", str(params), "--skews", "0", "200", "--record", "2048"]) == 0
    found = blocks.figures(capsys.readouterr().out)
    assert found["sndr_mean_db_at_200ps"] < found["sndr_mean_db_at_0ps"]
    assert found["sndr_least_db_at_0ps"] <= found["sndr_mean_db_at_0ps"]

    params.write_text('{"k_u": 1.0, "no_such_field": 2.0}')
    assert modelbench.main(["skew", "--params", str(params)]) == 1
    assert modelbench.main(["skew", "--params", str(tmp_path / "missing.json")]) == 1
    assert modelbench.main(["skew"]) == 1


def test_comparator_terms_reject_a_dead_comparator():
    time, clock, q, y, dac, vdd = comparator_waves()
    with pytest.raises(BlockRunError):
        modelbench.comparator_terms(time, clock, np.zeros_like(q), y, dac, vdd)


# block runs

def test_deck_takes_corner_files_and_drops_its_own_supply(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("a title\n.include ../circuits/int1.sp\n.param vdd=1.8\n.param b0=0 b1=1\n.param keep=2\nv1 a 0 {vdd}\n.end\n")
    deck = tmp_path / "deck.sp"
    blocks.write_deck(body, deck, "/h.spice", "/n.spice", {"b0": 1, "b1": 0})
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["a title", ".include /h.spice", ".include /n.spice"]
    assert f".include {blocks.ROOT}/circuits/int1.sp" in lines
    assert ".param vdd=1.8" not in lines and ".param b0=0 b1=1" not in lines
    assert ".param keep=2" in lines and ".param b0=1" in lines


def test_figures_and_missing_figures():
    found = blocks.figures("psrr_db = 5.0e+01\ngarbage line\ncal_code = 1.3e1\nbad = 1x\n")
    assert found == {"psrr_db": 50.0, "cal_code": 13.0}
    with pytest.raises(BlockRunError):
        blocks.need(found, ["psrr_db", "rc_error_pct"], "a run")


def test_tables_reject_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency a a\n1 2 3\n2 4 5\n3 6 7\n")
    real = tmp_path / "real.txt"
    real.write_text("frequency a b\n1 2 3\n2 4 5\n3 6 7\n")
    assert [list(v) for v in blocks.read_table(real, 2)[1]] == [[2, 4, 6], [3, 5, 7]]
    frequency, (values,) = blocks.read_table(good, 1)
    assert values[1] == 4 + 5j
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency a a\n1 2 3\n2 x 5\n3 6 7\n")
    with pytest.raises(BlockRunError):
        blocks.read_table(bad, 1)
    with pytest.raises(BlockRunError):
        blocks.read_table(tmp_path / "missing.txt", 1)
    with pytest.raises(BlockRunError):
        blocks.read_table(good, 2)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockRunError):
        blocks.environment()


def test_model_imports_no_bench():
    import ast
    import inspect
    tree = ast.parse(inspect.getsource(model))
    names = {alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
             for alias in node.names} | {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert not {name for name in names if name and "modelbench" in name}
    assert not hasattr(model, "main")


def test_calibration_at_the_other_end(monkeypatch):
    assert modelbench.calibration_temperature("here") is None
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert modelbench.calibration_temperature("other-end") == -40
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert modelbench.calibration_temperature("other-end") == 85
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(BlockRunError, match="-40 or 85"):
        modelbench.calibration_temperature("other-end")


def test_deck_takes_a_temperature_after_the_corner(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title\nr1 a 0 1k\n")
    deck = tmp_path / "deck.sp"
    blocks.write_deck(body, deck, tmp_path / "header.spice", tmp_path / "netlist.spice", temperature=-40)
    lines = deck.read_text().splitlines()
    assert lines.index(".temp -40") > lines.index(f".include {tmp_path / 'header.spice'}")
