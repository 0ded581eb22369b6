import pytest

from ctdsm.crossed import configuration, crossings, parse, read_runs, table, without_rows


def test_every_crossing_once():
    names = [name for name, *_ in crossings()]
    assert len(names) == len(set(names)) == 46
    assert ("ff_lv_hot_ph", "ff", 1.62, 85, "high") in crossings()
    assert ("tt_hv_cold", "tt", 1.98, -40, None) in crossings()
    assert ("tt_pl", "tt", 1.8, 27, "low") in crossings()


def test_configuration_sets_both_passives():
    text = configuration("signoff/ctdsm.toml")
    assert text.startswith('include = "signoff/ctdsm.limits.toml"')
    assert "[[spec]]" not in text and "[[fault]]" not in text
    assert '[[bench]]\nname = "ota_dc"' in text
    block = text.split('name = "ss_hv_cold_pl"')[1].split("[[corner]]")[0]
    assert 'process = "ss"' in block and "vdd = 1.98" in block and "temp = -40" in block
    assert 'res = "low"' in block and 'cap = "low"' in block


def test_parse_known_line():
    figures = parse("ota_dc ff_lv_hot_ph: gm1_us=987.05, gain_db=30.38..34.602\nNot a sign-off. runs in x\n")
    assert figures == {("ota_dc", "ff_lv_hot_ph"): {"gm1_us": "987.05", "gain_db": "30.38..34.602"}}
    assert "| ff_lv_hot_ph | 30.38..34.602 |  |  |" in table(figures, "ota_dc")
    other = parse("summer_step tt: gm1_us=987.05, gain_db=30.38..34.602\n")
    assert "| tt | 987.05 | 30.38..34.602 |" in table(other, "summer_step")


def test_run_logs_give_every_figure_and_both_ends(tmp_path):
    run = tmp_path / "spec" / "ota_dc" / "tt_lv_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text("gain_db = 4.5e+01\nnoise line\ngain_db = 3.9e+01\ngnet_us = -2.0e-02\n")
    figures = read_runs(tmp_path, "ota_dc")
    assert figures == {("ota_dc", "tt_lv_hot"): {"gain_db": "39..45", "gnet_us": "-0.02"}}


def test_post_script_figures_come_with_the_run_log(tmp_path):
    run = tmp_path / "spec" / "dac_edges" / "ss_lv_cold_ph"
    run.mkdir(parents=True)
    (run / "run.log").write_text("No. of Data Rows : 10579\n")
    (run / "post.log").write_text("t_dac_ns = 13.53\ndac_skew_ps = -2.5\n")
    figures = read_runs(tmp_path, "dac_edges")
    assert figures == {("dac_edges", "ss_lv_cold_ph"): {"t_dac_ns": "13.53", "dac_skew_ps": "-2.5"}}


def test_parse_garbled_figure_fails():
    with pytest.raises(ValueError):
        parse("ota_dc tt: gain_db=, gnet_us=2\n")


def test_project_rows_and_faults_dropped():
    text = 'include = "x.toml"\n\n[library]\ncells = ["a"]\n\n[[spec]]\nname = "r"\nat = {temp = 85}\n\n[[bench]]\nname = "b"\n\n[[fault]]\npatch = "p"\n'
    kept = without_rows(text)
    assert 'name = "r"' not in kept and "patch" not in kept and "at =" not in kept
    assert 'cells = ["a"]' in kept and 'name = "b"' in kept


def test_sweep_configuration_has_locked_rows_and_sampled_cmfb():
    from ctdsm.sweep import configuration as sweep
    text = sweep("signoff/ctdsm.toml")
    assert text.startswith('include = "signoff/ctdsm.limits.toml"')
    assert text.count("[[spec]]") == 1 and 'figure = "cmfb.pm_deg"' in text and "samples = 100" in text
    assert "dr16_" not in text and "dr21_" not in text
