import dataclasses
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"


def rows():
    return datasheet.configuration(CASE / "config.toml")


def case_run(tmp_path, name="case"):
    """A copy of the case's run folder, to garble."""
    folder = tmp_path / name
    shutil.copytree(CASE / "run", folder)
    return folder


def test_configuration_keeps_specification_and_project_rows_apart():
    found = {row.name: row for row in rows()}
    assert [name for name, row in found.items() if row.project] == ["dr14_decision_before_retiming"]
    assert found["ota_gain"].limits == "at least 40"
    assert found["dr14_decision_before_retiming"].limits == "at most 10"
    assert found["ota_gain_stretch"].stretch


def test_known_results():
    run = datasheet.read_run("case run", CASE / "run", rows())
    found = {result.row.name: result for result in datasheet.results(rows(), [run])}

    gain = found["ota_gain"]
    assert gain.entry.worst == 41.5 and gain.margin == pytest.approx(1.5)
    assert (gain.count, gain.netlist, gain.status) == (2, "schematic, extracted ota", "met")
    assert found["ota_gain_stretch"].margin == pytest.approx(-8.5)
    assert found["ota_gain_stretch"].status == "missed (stretch)"
    assert found["dr14_decision_before_retiming"].netlist == "schematic"
    assert found["sndr_model"].status == "not run"

    table = datasheet.results_markdown(list(found.values()), [run])
    assert table.startswith("Written by doc/datasheet.py from these runs:\n\n- case run\n")
    assert str(CASE) not in table
    assert "| ota_gain | ≥ 40 dB | 41.50 dB | 1.50 dB | 41.50 to 44.00 dB | 2 | tt, sample 2 | schematic, extracted ota | met |" in table
    assert "| ota_gain_stretch | ≥ 50 dB | 41.50 dB | -8.50 dB |" in table
    assert "| sndr_model | ≥ 58 dB | not run |  |  |  |  |  | not run |" in table
    assert "| dr14_decision_before_retiming | ≤ 10 ns | 1.644 ns | 8.356 ns |  | 1 | ss_cold | schematic | met |" in table
    assert table.index("dr14") > table.index("Project rows")


def test_worst_run_in_both_orders(tmp_path):
    better = case_run(tmp_path, "better")
    table = better / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 41.5 | dB | tt sample 2 | 41.5 |", "| 43 | dB | tt sample 2 | 43 |"))
    worse = CASE / "run"
    first = datasheet.read_run("better", better, rows())
    second = datasheet.read_run("worse", worse, rows())
    for order in ([first, second], [second, first]):
        gain = {r.row.name: r for r in datasheet.results(rows(), order)}["ota_gain"]
        assert (gain.run.name, gain.entry.worst) == ("worse", 41.5)


def test_where_text():
    assert datasheet.where_text("ff_hot temp=85 vdd=1.62") == "ff_hot at 85 C and 1.62 V"
    assert datasheet.where_text("ss_cold temp=85 sample 1") == "ss_cold at 85 C, sample 1"
    assert datasheet.where_text("tt vin=-0.5") == "tt, vin -0.5 FS"
    with pytest.raises(DatasheetError):
        datasheet.where_text("tt at 85")


def test_missing_table_fails(tmp_path):
    folder = case_run(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(DatasheetError, match="table.md: missing"):
        datasheet.read_run("case", folder, rows())


def test_missing_values_fail(tmp_path):
    folder = case_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv: missing"):
        datasheet.read_run("case", folder, rows())


@pytest.mark.parametrize("old, new, message", [
    ("| 41.5 | dB | tt sample 2 |", "| 41.5 | tt sample 2 |", "cells where the header has"),
    ("| 41.5 | dB | tt sample 2 |", "| 4l.5 | dB | tt sample 2 |", "is not a number"),
    ("met on the schematic |\n| OTA DC gain", "fine |\n| OTA DC gain", "unknown status"),
    ("| Row | Limit |", "| Name | Limit |", "the header is not signoff's"),
    ("at least 40 |", "at least 45 |", "the configuration 'at least 40'"),
    ("Loop comparator decision", "Comparator decision", "is not a row of the configuration"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    folder = case_run(tmp_path)
    table = folder / "spec" / "table.md"
    assert old in table.read_text()
    table.write_text(table.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_run("case", folder, rows())


@pytest.mark.parametrize("old, new, message", [
    ("tt sample 2,41.5", "tt sample 2,4O.5", "is not a number"),
    ("row,where,value", "row,point,value", "the header is"),
    ("dr14_decision_before_retiming,ss_cold,1.6439,ns,schematic", "dr14_decision_before_retiming,ss_cold", "garbled"),
    ("ota_gain,tt sample 1", "ota_gains,tt sample 1", "not a row of the configuration"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    folder = case_run(tmp_path)
    values = folder / "spec" / "values.csv"
    assert old in values.read_text()
    values.write_text(values.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_run("case", folder, rows())


def test_missing_run_folder_fails(tmp_path):
    folder = case_run(tmp_path)
    shutil.rmtree(folder / "spec" / "ota_dc" / "tt_sample_2")
    run = datasheet.read_run("case", folder, rows())
    with pytest.raises(DatasheetError, match="tt_sample_2: missing"):
        datasheet.results(rows(), [run])


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    status = datasheet.main([str(tmp_path / "absent"), "--run", "none", "--config", str(CASE / "config.toml"),
                             "--doc", str(tmp_path)])
    assert status == 1
    assert "has no spec folder" in capsys.readouterr().err


def test_spectrum_of_a_known_sine():
    count, tone_bin = 4096, 101
    wave = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    frequency, dbfs = datasheet.spectrum_dbfs((wave + 1) / 2)
    assert np.argmax(dbfs) == tone_bin
    assert dbfs[tone_bin] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert frequency[tone_bin] == pytest.approx(tone_bin / (count * 25e-9))


def test_jitter_of_alternating_bits():
    params = datasheet.model.Params(k_u=1.5e7, k_v=-1.5e7, dac_one=0.8, dac_zero=-0.8, jitter_rms=5e-12)
    # every edge steps by 1.6 V, so the error is 1.6 V x 5 ps / 25 ns = 0.32 mV rms, and 1/32 of it is in band
    assert datasheet.jitter_dbfs(params, np.arange(4096) % 2) == pytest.approx(-80.0, abs=0.01)
    assert datasheet.jitter_dbfs(params, (np.arange(4096) // 2) % 2) == pytest.approx(-80.0 - 10 * np.log10(2), abs=0.01)


def test_sweep_file(tmp_path):
    path = tmp_path / "ota_dc.txt"
    path.write_text(" v-sweep a1 a2 gnet1 gnet2\n-0.6 100 200 4e-6 3e-6\n0 300 400 2e-6 1e-6\n0.6 100 -5 4e-6 -3e-6\n")
    sweep = datasheet.read_sweep(path)
    assert sweep["gain_db"][0] == pytest.approx([40, 20 * np.log10(300), 40])
    assert np.isnan(sweep["gain_db"][1][2])
    path.write_text(" v-sweep a1 a2 gnet1\n-0.6 100 200 4e-6\n0 300 400 2e-6\n0.6 100 5 4e-6\n")
    with pytest.raises(DatasheetError, match="expected a sweep column"):
        datasheet.read_sweep(path)
    path.write_text(" v-sweep a1 a2 gnet1 gnet2\n-0.6 100 2OO 4e-6 3e-6\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_sweep(path)


def test_paste_between_markers():
    text = "a\n<!-- datasheet.py results -->\nold\n<!-- datasheet.py end results -->\nb\n"
    assert datasheet.paste(text, "results", "new\n") == \
        "a\n<!-- datasheet.py results -->\nnew\n<!-- datasheet.py end results -->\nb\n"
    with pytest.raises(DatasheetError, match="markers"):
        datasheet.paste("a\nb\n", "results", "new")


def model_folder(folder, peak, low_bin=65):
    """A model run folder with the figures that the bench prints, the lower bin at low_bin."""
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps(dataclasses.asdict(datasheet.model.Params())))
    other = 129 if low_bin == 65 else 65
    (folder / "command.log").write_text(
        f"cal_code = 13\nsndr_bin{low_bin}_db = {peak}\nsndr_bin{low_bin}_amplitude_dbfs = -3.59091\n"
        f"sndr_bin{other}_db = {peak + 1}\nsndr_bin{other}_amplitude_dbfs = -2.81818\nsndr_peak_db = {peak}\n")


@pytest.mark.parametrize("first, second", [(58.2, 59.1), (59.1, 58.2)])
def test_lowest_model_run_at_each_corner(tmp_path, first, second):
    spec = tmp_path / "run" / "spec" / "model"
    model_folder(spec / "tt_sample_1", first)
    model_folder(spec / "tt_sample_2", second, low_bin=129)
    model_folder(spec / "ss_cold", 60.0)
    model_folder(spec / "ff_hot", 61.0)
    model_folder(spec / "ff_hot_temp_85_sample_1", 40.0)
    run = datasheet.Run("run", tmp_path / "run", {}, [])
    chosen = datasheet.model_runs([run])
    assert chosen["tt"].peak == 58.2
    assert chosen["tt"].folder.name == ("tt_sample_1" if first < second else "tt_sample_2")
    assert chosen["tt"].worst_bin == (65 if first < second else 129)
    assert chosen["ff_hot"].folder.name == "ff_hot"
    assert chosen["ss_cold"].where == "ss_cold"


def test_model_run_without_figures_fails(tmp_path):
    spec = tmp_path / "run" / "spec" / "model"
    model_folder(spec / "tt", 58.0)
    (spec / "tt" / "command.log").write_text("cal_code = 13\nsndr_peak_db = 58\n")
    with pytest.raises(DatasheetError, match="lacks one of"):
        datasheet.model_runs([datasheet.Run("run", tmp_path / "run", {}, [])])


def sweep_folder(folder, low):
    folder.mkdir(parents=True)
    (folder / "ota_dc.txt").write_text(f" v-sweep a1 a2 gnet1 gnet2\n-0.6 {low} 200 4e-6 3e-6\n0 300 400 2e-6 1e-6\n0.6 250 200 4e-6 3e-6\n")


@pytest.mark.parametrize("first, second", [(100, 150), (150, 100), (150, -3)])
def test_lowest_gain_ota_run_at_each_corner(tmp_path, first, second):
    spec = tmp_path / "run" / "spec" / "ota_dc"
    sweep_folder(spec / "tt_sample_1", first)
    sweep_folder(spec / "tt_sample_2", second)
    sweep_folder(spec / "tt_temp_85_vdd_1.62", 10)
    sweep_folder(spec / "ss_cold", 150)
    sweep_folder(spec / "ff_hot", 150)
    chosen = datasheet.ota_runs([datasheet.Run("run", tmp_path / "run", {}, [])])
    assert chosen["tt"][1].name == ("tt_sample_1" if first < second else "tt_sample_2")


def test_ota_runs_need_the_sweep(tmp_path):
    (tmp_path / "run" / "spec" / "ota_dc" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="wrote ota_dc.txt"):
        datasheet.ota_runs([datasheet.Run("run", tmp_path / "run", {}, [])])


def test_command_line_writes_results_and_names_the_parts_it_lacks(tmp_path, capsys):
    sheet = tmp_path / "datasheet.md"
    blocks = "".join(f"<!-- datasheet.py {name} -->\nold\n<!-- datasheet.py end {name} -->\n" for name in datasheet.MARKERS)
    sheet.write_text("# ctdsm datasheet\n\n" + blocks)
    status = datasheet.main([str(CASE / "run"), "--run", "case run", "--config", str(CASE / "config.toml"),
                             "--doc", str(tmp_path)])
    assert status == 1
    error = capsys.readouterr().err
    for part in ("supply current", "offset", "model", "ota plot"):
        assert f"error: {part} not written" in error
    text = sheet.read_text()
    assert "<!-- datasheet.py results -->\nWritten by doc/datasheet.py from these runs:" in text
    assert text.count("\nold\n") == 5
    assert (tmp_path / "results.md").read_text().startswith("Written by doc/datasheet.py")


def test_command_line_needs_every_marker(tmp_path, capsys):
    (tmp_path / "datasheet.md").write_text("<!-- datasheet.py results -->\n<!-- datasheet.py end results -->\n")
    status = datasheet.main([str(CASE / "run"), "--run", "case run", "--config", str(CASE / "config.toml"),
                             "--doc", str(tmp_path)])
    assert status == 1
    assert "needs exactly one pair of markers '<!-- datasheet.py supply -->'" in capsys.readouterr().err
    assert not (tmp_path / "results.md").exists()


def offset_run(values):
    found = [datasheet.Value("dr22_offset", f"tt vin=0 sample {k + 1}", v, "%FS") for k, v in enumerate(values)]
    found.append(datasheet.Value("ota_gain", "tt sample 1", 44.0, "dB"))
    return datasheet.Run("the case run", Path("."), {}, found)


def test_offset_mean_and_sigma_referred_to_the_input():
    text = datasheet.offset_markdown([offset_run([0.1, -0.3, 0.2, 0.0])])
    # mean 0, sample sigma 0.2160 %FS, 8 mV a percent
    assert "| mean | +0.000 | +0.00 |" in text
    assert "| sigma | 0.216 | 1.73 |" in text
    assert "| range | -0.300 to +0.200 | -2.40 to +1.60 |" in text
    assert "4 samples of the dr22_offset row in the case run" in text


def test_offset_needs_its_row_and_two_samples():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_markdown([offset_run([])])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_markdown([offset_run([0.1])])
