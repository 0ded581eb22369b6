import csv

import pytest

from ctdsm import gmid


def write_table(path, rows, header=gmid.COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def fake_rows():
    rows = []
    for step in range(19):
        vgs = step / 10
        rows.append(("nfet_01v8_lvt", "tt", 0.5, 0.4, vgs, vgs * 1e-6, 30 - 10 * vgs, 50, 3 * vgs, 0.45))
    for step in range(19):
        vgs = step / 10
        rows.append(("nfet_01v8_lvt", "tt", 1.0, 0.4, vgs, vgs * 2e-6, 40 - 10 * vgs, 80, vgs, 0.42))
    return rows


def test_known_value(tmp_path):
    path = tmp_path / "fake.csv"
    write_table(path, fake_rows())
    table = gmid.load_table(path)
    point = gmid.at_gm_id(table, 0.5, 0.4, 20.0)
    assert point["vgs"] == pytest.approx(1.0, abs=1e-9)
    assert point["id_per_um"] == pytest.approx(1.0e-6, rel=1e-6)
    assert point["ft_ghz"] == pytest.approx(3.0, rel=1e-6)
    other = gmid.at_gm_id(table, 1.0, 0.4, 25.0)
    assert other["vgs"] == pytest.approx(1.5, abs=1e-9)
    assert other["id_per_um"] == pytest.approx(3.0e-6, rel=1e-6)


def test_outside_range_fails(tmp_path):
    path = tmp_path / "fake.csv"
    write_table(path, fake_rows())
    table = gmid.load_table(path)
    with pytest.raises(gmid.TableError):
        gmid.at_gm_id(table, 0.5, 0.4, 45.0)
    with pytest.raises(gmid.TableError):
        gmid.at_gm_id(table, 0.7, 0.4, 20.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.load_table(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    rows = fake_rows()
    rows[3] = rows[3][:6] + ("twelve",) + rows[3][7:]
    path = tmp_path / "garbled.csv"
    write_table(path, rows)
    with pytest.raises(gmid.TableError):
        gmid.load_table(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "header.csv"
    write_table(path, fake_rows(), header=gmid.COLUMNS[:-1] + ("vt",))
    with pytest.raises(gmid.TableError):
        gmid.load_table(path)


def test_short_row_fails(tmp_path):
    rows = fake_rows()
    rows[5] = rows[5][:8]
    path = tmp_path / "short.csv"
    write_table(path, rows)
    with pytest.raises(gmid.TableError):
        gmid.load_table(path)


def test_pmos_deck_sweeps_negative(tmp_path):
    deck = gmid.deck_text("pfet_01v8_lvt", "ss_cold", tmp_path / "sky130.lib.spice")
    assert "ss\n" in deck.split(".temp")[0]
    assert ".temp -40.0" in deck
    assert "dc vg 0 -1.8 -0.01" in deck
    assert "l=0.35" in deck


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(gmid.TableError):
        gmid.kit_library()


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "sweep_0.4.txt"
    header = " ".join(["v-sweep"] + ["x"] * 20)
    path.write_text(header + "\n" + " ".join(["0"] * 21) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(path, "nfet_01v8", 4)
