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
    cycles = done_at + len(bits) + 40
    time = np.arange(0, cycles * T, step)
    phase = time % T
    cycle = (time // T).astype(int)
    clock = np.where(phase < T / 2, VDD, 0.0)
    index = cycle - done_at - 1
    known = (index >= 0) & (index < len(bits))
    level = np.where(known, bits[np.clip(index, 0, len(bits) - 1)], -1.0)
    inside = (phase > valid[0]) & (phase < valid[1])
    dout = np.where(inside, level, -level) * VDD / 2 + VDD / 2
    done = np.where((time > done_at * T + 3e-9) & calibrated, VDD, 0.0)
    names = columns or ["time", "clk", "dout", "cal_done"]
    table = np.column_stack([time, clock, dout, done])
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in table]
    (folder / "conversion.txt").write_text("\n".join(lines) + "\n")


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
