import dataclasses
import math

import numpy as np
import pytest

from ctdsm import loop as model


def ideal(**changes):
    base = model.Loop(r_g=1e30, tau_ota1=1e-15, tau_ota2=1e-15, r_s0=1e30, rc=1.0)
    return dataclasses.replace(base, **changes)


def test_leg_step_of_a_delay_and_pole():
    leg = model.Leg(delay=2e-9, tau_fast=3e-9, tau_slow=3e-9)
    assert leg.step([1e-9, 2e-9, 2e-9 + 3e-9 * math.log(2), 5e-9]) == pytest.approx([0, 0, 0.5, 1 - math.exp(-1)], abs=1e-12)


def test_leg_fits_give_back_the_leg_they_came_from():
    edge = 11.8e-9
    delayed = model.Leg(delay=2.6e-9, tau_fast=3.6e-9, tau_slow=3.6e-9)
    t50 = delayed.delay + delayed.tau_fast * math.log(2)
    t90 = delayed.delay + delayed.tau_fast * math.log(10)
    for leg in (model.leg_from_edge(t50, edge, float(delayed.step(edge))), model.leg_from_rise(t50, t90)):
        assert leg.delay == pytest.approx(delayed.delay, rel=1e-9)
        assert leg.tau_fast == pytest.approx(delayed.tau_fast, rel=1e-9)

    tailed = model.Leg(share=0.7, tau_fast=1.1e-9, tau_slow=3.4e-9)
    times = np.linspace(0.01e-9, 20e-9, 200001)
    trace = tailed.step(times)
    t50, t90 = np.interp(0.5, trace, times), np.interp(0.9, trace, times)
    leg = model.leg_from_steps(t50, t90, edge, float(tailed.step(edge)))
    assert (leg.share, leg.tau_fast, leg.tau_slow) == pytest.approx((0.7, 1.1e-9, 3.4e-9), rel=1e-3)


def test_leg_fits_refuse_what_no_delay_and_pole_can_give():
    with pytest.raises(ValueError):
        model.leg_from_rise(1e-9, 5e-9)
    with pytest.raises(ValueError):
        model.leg_from_edge(1e-9, 11.8e-9, 0.6)


def test_delayed_dac_leg_samples_its_own_step():
    leg = model.Leg(delay=2.6e-9, tau_fast=3.6e-9, tau_slow=3.6e-9)
    loop = ideal(t_dac=13.2e-9, leg_s0=leg, r_s0=180e3)
    response = model.pulse_response(loop, 4)[2]
    edges = np.arange(1, 5) * model.T
    expected = -model.VFS * (leg.step(edges - loop.t_dac) - leg.step(edges - loop.t_dac - model.T))
    assert response == pytest.approx(expected, rel=1e-6, abs=1e-9)
    assert response[0] == pytest.approx(-model.VFS * 0.92, abs=0.01)


def test_refit_loop_matches_its_target_filter():
    # the fitted legs must give L(z) = 1/NTF - 1, so a leg of the wrong sign or size shows here
    notch = 2 * math.pi * 0.58 * model.BAND_HZ * model.T
    loop = dataclasses.replace(model.design(model.REFIT["tt"]), tau_g=1e-15)
    numerator, denominator = model.target_ntf(notch, 2.8)
    wanted = model.impulse(denominator - numerator, numerator, 40)[1:]
    got = -(np.array([1 / loop.r_s1, 1 / loop.r_s2, 1 / loop.r_s0]) @ model.pulse_response(loop, 40))[:-1]
    scale = (got @ wanted) / (got @ got)
    assert np.max(np.abs(scale * got - wanted)) < 0.02 * np.max(np.abs(wanted))
    assert loop.r_s2 == pytest.approx(150e3)


def test_pulse_response_matches_rectangle_integrals():
    loop = ideal(t_dac=0.3 * model.T)
    tau1 = loop.r_in1 * loop.c1 * loop.r_dac1 / loop.r_in1
    tau2 = loop.r_2 * loop.c2
    legs = model.pulse_response(loop, 6)
    times = np.arange(1, 7) * model.T
    first = -model.VFS * model.T / tau1
    assert legs[0, 1:] == pytest.approx(np.full(5, first), rel=1e-6)
    assert legs[0, 0] == pytest.approx(-model.VFS * 0.7 * model.T / tau1, rel=1e-6)
    after = times[1:] - loop.t_dac - model.T / 2
    assert legs[1, 1:] == pytest.approx(first * after / tau2, rel=1e-6)


def test_nrz_second_order_loop_is_the_textbook_one():
    # L(s) = (1.5 sT + 1)/(sT)^2 with an undelayed NRZ pulse samples to (2z - 1)/(z - 1)^2
    loop = model.fit_summer(ideal(t_dac=1e-15, r_s0=180e3), 0.0, 4.0)
    legs = model.pulse_response(loop, 8)
    weights = np.array([1 / loop.r_s1, 1 / loop.r_s2, 1 / loop.r_s0])
    response = -(weights / weights.sum()) @ legs
    response = response / response[0] * 2
    assert response == pytest.approx([2, 3, 4, 5, 6, 7, 8, 9], rel=1e-3, abs=1e-3)


def test_sqnr_of_a_known_signal_and_noise():
    count, tone_bin, osr = 8192, 37, 16
    rng = np.random.default_rng(5)
    sigma, amplitude = 0.01, 0.5
    record = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count) + rng.normal(0, sigma, count)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr))
    assert model.sqnr_db(record, tone_bin, osr) == pytest.approx(expected, abs=0.7)


def test_linearised_loop_shapes_noise_as_the_textbook_ntf():
    # with the comparator replaced by a unit-gain sum, NTF = (1 - 1/z)^2 and the in-band error power is exact
    loop = model.fit_summer(ideal(t_dac=1e-15, r_s0=180e3), 0.0, 4.0)
    legs = model.pulse_response(loop, 2)
    weights = np.array([1 / loop.r_s1, 1 / loop.r_s2, 1 / loop.r_s0])
    gain = 2 / (-(weights / weights.sum()) @ legs)[0]
    cycles, tone_bin, amplitude, sigma, osr = 2 ** 14, 11, 0.5, 0.3, 64
    errors = np.random.default_rng(3).normal(0, sigma, cycles + 512)
    bits = model.simulate(loop, amplitude, cycles, tone_bin, linear=(gain, errors))
    omega = np.linspace(0, np.pi / osr, 20001)
    shaped = sigma ** 2 * np.trapezoid((2 * np.sin(omega / 2)) ** 4, omega) / np.pi
    expected = 10 * math.log10(amplitude ** 2 / 2 / shaped)
    assert model.sqnr_db(bits, tone_bin, osr) == pytest.approx(expected, abs=1.0)


def test_one_bit_second_order_modulator_at_osr_64():
    # about 3 dB under the linear model, whose quantizer gain is one
    loop = model.fit_summer(ideal(t_dac=1e-15, r_s0=180e3), 0.0, 4.0)
    bits = model.simulate(loop, 0.5, 2 ** 14, 11)
    linear_model = 10 * math.log10(0.5 ** 2 / 2 / ((1 / 3) * math.pi ** 4 / (5 * 64 ** 5)))
    assert linear_model - 6 < model.sqnr_db(bits, 11, osr=64) < linear_model


def test_resonator_places_the_notch():
    loop = model.Loop()
    notch = 0.05
    loop = dataclasses.replace(loop, r_g=model.resonator(loop, notch))
    omega = 1 / math.sqrt(loop.r_g * loop.c1 * loop.r_2 * loop.c2)
    assert omega * model.T == pytest.approx(notch, rel=1e-9)


@pytest.mark.parametrize("record", [np.array([1.0, -1.0] * 8), np.full(256, np.nan), np.zeros((16, 16))])
def test_sqnr_refuses_a_short_or_garbled_record(record):
    with pytest.raises(ValueError):
        model.sqnr_db(record, 5)


def test_sqnr_refuses_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        model.sqnr_db(np.ones(4096), 200, osr=32)


def test_unstable_loop_is_reported():
    loop = dataclasses.replace(model.design(model.REFIT["tt"]), rc=0.3)
    with pytest.raises(OverflowError):
        model.simulate(loop, 0.9, 2048, 3)


@pytest.mark.parametrize("levels", [[-9.0, -3.0, -6.0], [-6.0, -3.0, -9.0]])
def test_peak_is_the_best_amplitude_in_either_order(monkeypatch, levels):
    by_level = {-9.0: 50.0, -6.0: 55.0, -3.0: 61.0}
    monkeypatch.setattr(model, "simulate", lambda loop, amplitude, cycles, tone_bin: amplitude)
    monkeypatch.setattr(model, "sqnr_db", lambda bits, tone_bin: by_level[round(20 * math.log10(bits), 6)] - tone_bin / 100)
    found = model.peak_sqnr(model.Loop(), levels, [7, 9], 4096)
    assert found[7] == (pytest.approx(60.93), -3.0)
    assert found[9] == (pytest.approx(60.91), -3.0)


def test_unstable_amplitude_counts_as_zero(monkeypatch):
    def simulate(loop, amplitude, cycles, tone_bin):
        if amplitude > 0.9:
            raise OverflowError("loop states diverged")
        return amplitude

    monkeypatch.setattr(model, "simulate", simulate)
    monkeypatch.setattr(model, "sqnr_db", lambda bits, tone_bin: 40.0)
    found = model.peak_sqnr(model.Loop(), [-0.1, -6.0], [7], 4096)
    assert found[7] == (40.0, -6.0)


@pytest.mark.parametrize("found", [{7: (59.0, -3.0), 9: (61.0, -2.0)}, {9: (61.0, -2.0), 7: (59.0, -3.0)}])
def test_worst_peak_in_either_order(found):
    assert model.worst_peak(found) == 59.0


def test_worst_peak_needs_a_bin():
    with pytest.raises(ValueError):
        model.worst_peak({})


def test_drawn_legs_are_the_refit():
    loop = model.design(model.REFIT["tt"])
    for name, value in model.REFIT_LEGS.items():
        assert getattr(loop, name) == pytest.approx(value, rel=0.05), name
