import numpy as np
import pytest

from ctdsm import measure

T = 25e-9
VDD = 1.8


def modulate(value, count):
    """Second-order one-bit modulator with a DC input or a sequence, as +1/-1 levels."""
    first = second = 0.0
    bits = []
    for sample in np.broadcast_to(value, (count,)):
        bit = 1.0 if second >= 0 else -1.0
        first += sample - bit
        second += first - bit
        bits.append(bit)
    return np.array(bits)


def write_run(folder, bits, done_at=40, valid=(2e-9, 20e-9), step=0.25e-9, columns=None, calibrated=True):
    """Clock, DOUT and cal_done as ngspice's wrdata writes them. DOUT holds each bit only inside the valid window."""
    time, clock, dout, done = clocked(bits, done_at, done_at + len(bits) + 40, step, valid)
    done = np.where(calibrated, done, 0.0)
    write_table(folder / "conversion.txt", columns or ["time", "clk", "dout", "cal_done"], [time, clock, dout, done])


def clocked(bits, done_at, cycles, step, valid=(2e-9, 20e-9)):
    """time, clock, DOUT holding bit k in clock done_at + 1 + k only inside the valid window, and cal_done."""
    time = np.arange(0, cycles * T, step)
    phase = time % T
    index = (time // T).astype(int) - done_at - 1
    known = (index >= 0) & (index < len(bits))
    level = np.where(known, bits[np.clip(index, 0, len(bits) - 1)], -1.0)
    inside = (phase > valid[0]) & (phase < valid[1])
    dout = np.where(inside, level, -level) * VDD / 2 + VDD / 2
    return time, np.where(phase < T / 2, VDD, 0.0), dout, np.where(time > done_at * T + 3e-9, VDD, 0.0)


def write_table(path, names, columns):
    """Columns as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def test_triangular_mean_of_known_patterns():
    assert measure.triangular_mean(np.ones(256)) == pytest.approx(1.0)
    assert measure.triangular_mean(np.tile([1.0, -1.0, 1.0, 1.0], 64)) == pytest.approx(0.5, abs=0.01)


def test_conversion_reads_the_record_after_settling(tmp_path):
    bits = np.concatenate([np.ones(measure.SETTLE_CYCLES) * -1, modulate(0.5, 300)])
    write_run(tmp_path, bits)
    mean, error = measure.conversion(tmp_path, 0.5, VDD)
    assert mean == pytest.approx(0.5, abs=0.005)
    assert abs(error) < 0.5


def test_error_is_in_percent_of_full_scale(tmp_path):
    bits = np.concatenate([np.ones(measure.SETTLE_CYCLES), modulate(0.52, 300)])
    write_run(tmp_path, bits)
    mean, error = measure.conversion(tmp_path, 0.5, VDD)
    assert error == pytest.approx(2.0, abs=0.4)
    mean, error = measure.conversion(tmp_path, 0.54, VDD)
    assert error == pytest.approx(-2.0, abs=0.4)


def test_bits_are_read_after_the_rising_edge(tmp_path):
    # DOUT is inverted outside its valid window, so a read after the falling edge gives the opposite sign
    bits = np.concatenate([np.ones(measure.SETTLE_CYCLES), modulate(-0.5, 300)])
    write_run(tmp_path, bits)
    mean, _ = measure.conversion(tmp_path, -0.5, VDD)
    assert mean == pytest.approx(-0.5, abs=0.01)


def test_settling_cycles_are_skipped(tmp_path):
    bits = np.concatenate([np.ones(measure.SETTLE_CYCLES), modulate(-0.25, 300)])
    write_run(tmp_path, bits)
    mean, _ = measure.conversion(tmp_path, -0.25, VDD)
    assert mean == pytest.approx(-0.25, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.conversion(tmp_path, 0.0, VDD)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, modulate(0.0, 300))
    path = tmp_path / "conversion.txt"
    lines = path.read_text().split("\n")
    lines[100] = "1.0e-6 0.9 x 0.0"
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.conversion(tmp_path, 0.0, VDD)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, modulate(0.0, 300), columns=["time", "clk", "q", "cal_done"])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.conversion(tmp_path, 0.0, VDD)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, modulate(0.0, 100))
    with pytest.raises(measure.MeasureError, match="clock edges"):
        measure.conversion(tmp_path, 0.0, VDD)


def test_no_calibration_fails(tmp_path):
    write_run(tmp_path, modulate(0.0, 300), calibrated=False)
    with pytest.raises(measure.MeasureError, match="cal_done"):
        measure.conversion(tmp_path, 0.0, VDD)


def test_main_needs_its_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, np.concatenate([np.ones(32), modulate(0.25, 300)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["conversion"]) == 1
    monkeypatch.setenv("SIGNOFF_VIN", "0.25")
    assert measure.main(["conversion"]) == 0
    assert "error_pct_fs = " in capsys.readouterr().out


def write_overload(folder, before, during, after, level_before=0.3, level_during=1.3, level_after=0.3,
                   pulses=(), release_mv=5.0, step=0.5e-9, columns=None):
    """An overload run as wrdata writes it: bits before, during and after the input's stretch past
    full scale, with int_rst high over the given clock ranges (counted from cal_done)."""
    done_at = 10
    bits = np.concatenate([before, during, after])
    time, clock, dout, done = clocked(bits, done_at, done_at + len(bits) + 20, step)
    start = (done_at + len(before) + 0.5) * T
    back = (done_at + len(before) + len(during) + 0.5) * T
    vin = np.where(time < start, level_before, np.where(time < back, level_during, level_after))
    reset = np.zeros_like(time)
    for first, last in pulses:
        reset[(time > (done_at + first) * T + 1e-9) & (time < (done_at + last) * T + 1e-9)] = VDD
    int1 = np.where(reset > 0, release_mv * 1e-3, 0.3)
    names = columns or ["time", "clk", "dout", "cal_done", "int_rst", "inp_in", "inn_in", "vrefp", "vrefn", "int1_out"]
    write_table(folder / "overload.txt", names, [time, clock, dout, done, reset, 0.8 + 0.4 * vin, 0.8 - 0.4 * vin,
                                                 np.full_like(time, 1.2), np.full_like(time, 0.4), int1])


def test_overload_reads_the_record_after_the_return(tmp_path):
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), modulate(0.3, 320), pulses=[(56, 60), (76, 80)])
    figures = measure.overload(tmp_path, VDD)
    assert figures["vin_after"] == pytest.approx(0.3, abs=1e-6)
    assert figures["mean_code"] == pytest.approx(0.3, abs=0.01)
    assert abs(figures["error_pct_fs"]) < 1
    assert figures["int_rst_pulses_overload"] == 2
    assert figures["int_rst_pulses_after"] == 0
    assert figures["longest_run_overload"] == 100
    assert figures["int1_at_release_mv"] == pytest.approx(5.0, abs=0.5)
    assert figures["last_pulse_after_return_clocks"] is None


def test_overload_error_has_its_sign(tmp_path):
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), modulate(-0.3, 320))
    assert measure.overload(tmp_path, VDD)["error_pct_fs"] == pytest.approx(-60, abs=1)


def test_overload_counts_pulses_after_the_return(tmp_path):
    after = np.concatenate([np.ones(20), modulate(-0.3, 320)])
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), after, level_after=-0.3, pulses=[(156, 160)])
    figures = measure.overload(tmp_path, VDD)
    assert figures["int_rst_pulses_after"] == 1
    assert figures["last_pulse_after_return_clocks"] == pytest.approx(15.5, abs=1)
    assert figures["vin_after"] == pytest.approx(-0.3, abs=1e-6)


def test_overload_without_pulses_has_no_release_figure(tmp_path):
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), modulate(0.3, 320))
    figures = measure.overload(tmp_path, VDD)
    assert figures["int_rst_pulses_overload"] == figures["int_rst_pulses_after"] == 0
    assert figures["int1_at_release_mv"] is None


def test_overload_without_overload_fails(tmp_path):
    write_overload(tmp_path, modulate(0.3, 40), modulate(0.3, 100), modulate(0.3, 320), level_during=0.9)
    with pytest.raises(measure.MeasureError, match="never passes full scale"):
        measure.overload(tmp_path, VDD)


def test_overload_short_record_fails(tmp_path):
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), modulate(0.3, 200))
    with pytest.raises(measure.MeasureError, match="clock edges"):
        measure.overload(tmp_path, VDD)


def test_overload_missing_column_fails(tmp_path):
    columns = ["time", "clk", "dout", "cal_done", "rst", "inp_in", "inn_in", "vrefp", "vrefn", "int1_out"]
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), modulate(0.3, 320), columns=columns)
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.overload(tmp_path, VDD)


def test_run_lengths():
    assert list(measure.run_lengths([1, 1, -1, 1, 1, 1])) == [2, 1, 3]
    assert list(measure.run_lengths([])) == []


def test_overload_main_prints_its_figures(tmp_path, monkeypatch, capsys):
    write_overload(tmp_path, modulate(0.3, 40), np.ones(100), modulate(0.3, 320), pulses=[(56, 60)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["overload"]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["overload"]) == 0
    out = capsys.readouterr().out
    assert "error_pct_fs = " in out and "int_rst_pulses_overload = 1" in out


RECORD = 2048
SETTLE = 64


def tone(amplitude_dbfs, tone_bin, count=RECORD, harmonics=()):
    """A coherent sine in full scales, with (order, dBc) harmonics added."""
    phase = 2 * np.pi * tone_bin * np.arange(count + 1) / RECORD
    amplitude = 10 ** (amplitude_dbfs / 20)
    wave = amplitude * np.sin(phase)
    for order, dbc in harmonics:
        wave += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 0.3)
    return wave


def convert(wave):
    """The modulator's bits for a wave, aligned with it. The loop's bits lag its input by one clock."""
    return modulate(wave[1:], len(wave) - 1)


def write_spectrum(folder, record, settle=SETTLE, valid=(2e-9, 20e-9), resets=(), columns=None):
    """A spectrum run as wrdata writes it: the record follows cal_done and settle clocks of -1."""
    done_at = 10
    bits = np.concatenate([-np.ones(settle - 1), record])
    time, clock, dout, done = clocked(bits, done_at, done_at + len(bits) + 4, 1e-9, valid)
    reset = np.zeros_like(time)
    for clock_index in resets:
        reset[(time > (done_at + settle + clock_index) * T) & (time < (done_at + settle + clock_index + 4) * T)] = VDD
    names = columns or ["time", "clk", "dout", "cal_done", "int_rst"]
    write_table(folder / "spectrum.txt", names, [time, clock, dout, done, reset])


def reference_sndr(record, wave):
    """SNDR from the modulator's own error: the known input's power over the in-band power of bits less input."""
    count = len(record)
    window = np.hanning(count)
    error = np.abs(np.fft.rfft((record - wave) * window)) ** 2 * 2 / (count * np.sum(window ** 2))
    band = count // 64
    noise = error[3:band + 1].sum() * (band + 1) / (band - 2)
    return 10 * np.log10(np.mean(wave ** 2) / noise)


def test_spectrum_sndr_agrees_with_the_modulator_error(tmp_path):
    wave = tone(-3.59, 5)
    record = convert(wave)
    write_spectrum(tmp_path, record)
    figures = measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)
    assert figures["sndr_db"] == pytest.approx(reference_sndr(record, wave[:RECORD]), abs=1.0)
    assert figures["tone_dbfs"] == pytest.approx(-3.59, abs=0.1)
    assert figures["hd2_dbc"] < -60 and figures["hd3_dbc"] < -60
    assert figures["int_rst_pulses_record"] == 0


def test_spectrum_follows_the_amplitude(tmp_path):
    wave = tone(-9.61, 7)
    record = convert(wave)
    write_spectrum(tmp_path, record)
    figures = measure.spectrum(tmp_path, VDD, 7, RECORD, SETTLE)
    assert figures["tone_dbfs"] == pytest.approx(-9.61, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(reference_sndr(record, wave[:RECORD]), abs=1.0)


def test_spectrum_reads_planted_harmonics(tmp_path):
    # the modulator's own third harmonic is near -68 dBc, so the planted one stands well above it
    record = convert(tone(-3.59, 5, harmonics=[(2, -50), (3, -45)]))
    write_spectrum(tmp_path, record)
    figures = measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)
    assert figures["hd2_dbc"] == pytest.approx(-50, abs=1.0)
    assert figures["hd3_dbc"] == pytest.approx(-45, abs=1.0)
    assert figures["sndr_db"] < 44


def test_spectrum_skips_the_settling_clocks(tmp_path):
    # read 100 clocks early, the record starts in the settling bits
    record = convert(tone(-3.59, 5))
    write_spectrum(tmp_path, record, settle=SETTLE + 100)
    clean = measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE + 100)["sndr_db"]
    assert measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)["sndr_db"] < clean - 6


def test_spectrum_wrong_bin_fails(tmp_path):
    write_spectrum(tmp_path, convert(tone(-3.59, 5)))
    with pytest.raises(measure.MeasureError, match="largest in-band bin is 5"):
        measure.spectrum(tmp_path, VDD, 7, RECORD, SETTLE)


def test_spectrum_counts_resets_in_the_record(tmp_path):
    write_spectrum(tmp_path, convert(tone(-3.59, 5)), resets=[300, 1200])
    assert measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)["int_rst_pulses_record"] == 2


def test_spectrum_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)


def test_spectrum_short_record_fails(tmp_path):
    write_spectrum(tmp_path, convert(tone(-3.59, 5, count=RECORD - 10)))
    with pytest.raises(measure.MeasureError, match="clock edges"):
        measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)


def test_spectrum_dout_between_rails_fails(tmp_path):
    # DOUT valid only until 11 ns, so the falling edge at 12.5 ns finds it changing
    write_spectrum(tmp_path, convert(tone(-3.59, 5)), valid=(2e-9, 11e-9))
    path = tmp_path / "spectrum.txt"
    lines = path.read_text().split("\n")
    names = lines[0].split()
    for index in range(1, len(lines) - 1):
        row = lines[index].split()
        if (float(row[0]) % T) == pytest.approx(12e-9, abs=1e-12) or (float(row[0]) % T) == pytest.approx(13e-9, abs=1e-12):
            row[names.index("dout")] = f"{VDD / 2:.9e}"
            lines[index] = " ".join(row)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="between the rails"):
        measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)


def test_spectrum_missing_column_fails(tmp_path):
    write_spectrum(tmp_path, convert(tone(-3.59, 5)), columns=["time", "clk", "dout", "cal_done", "rst"])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE)


def test_spectrum_tone_before_calibration_ends_fails(tmp_path):
    write_spectrum(tmp_path, convert(tone(-3.59, 5)))
    with pytest.raises(measure.MeasureError, match="after the tone started"):
        measure.spectrum(tmp_path, VDD, 5, RECORD, SETTLE, tone_start=100e-9)


def test_spectrum_harmonic_outside_the_band_fails(tmp_path):
    write_spectrum(tmp_path, convert(tone(-3.59, 11)))
    with pytest.raises(measure.MeasureError, match="outside the band"):
        measure.spectrum(tmp_path, VDD, 11, RECORD, SETTLE)


def write_log(folder, **values):
    (folder / "run.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def test_spectrum_main_prints_its_figures(tmp_path, monkeypatch, capsys):
    write_spectrum(tmp_path, convert(tone(-3.59, 5)))
    write_log(tmp_path, tone_bin=5, amplitude_dbfs=-3.59, record_bits=RECORD, settle_clocks=SETTLE, tone_start_us=0.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["spectrum"]) == 0
    out = capsys.readouterr().out
    assert "tone_bin = 5\n" in out and "amplitude_dbfs = -3.59\n" in out and "tone_khz = 97.656\n" in out
    assert "sndr_db = " in out and "hd2_dbc = " in out and "hd3_dbc = " in out


def test_spectrum_main_fails_without_the_deck_values(tmp_path, monkeypatch, capsys):
    write_spectrum(tmp_path, convert(tone(-3.59, 5)))
    write_log(tmp_path, tone_bin=5, amplitude_dbfs=-3.59, record_bits=RECORD, tone_start_us=0.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["spectrum"]) == 1
    assert "settle_clocks" in capsys.readouterr().err
    (tmp_path / "run.log").unlink()
    assert measure.main(["spectrum"]) == 1
    assert "missing" in capsys.readouterr().err
