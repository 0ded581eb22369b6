import numpy as np
import pytest

from ctdsm import measure

T = 25e-9
VDD = 1.8


def modulate(value, count):
    """Second-order one-bit modulator with a DC input, as +1/-1 levels."""
    first = second = 0.0
    bits = []
    for _ in range(count):
        bit = 1.0 if second >= 0 else -1.0
        first += value - bit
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
