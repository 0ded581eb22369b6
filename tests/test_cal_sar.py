import pytest

from ctdsm import logic
from ctdsm.logic import LogicError, parse_figures

RTL = logic.RTL
THRESHOLD = 1.1 * (1.0 + 0.5 * 1.5 / 31.0 / 1.1)
SINGLE = ["cal_code", "cal_done", "cal_fail", "int_rst", "first_trial_cycle", "failures", "unknown_outputs"]


def expected_code(scale, threshold=THRESHOLD):
    crossing = [c for c in range(32) if scale * (0.5 + 1.5 * c / 31) < threshold]
    return max(crossing, default=0)


def build(tmp_path, rtl=RTL, settle=None):
    return logic.build(tmp_path, rtl=rtl, settle=settle)


def run(image, **options):
    return parse_figures(logic.run(image, **options), SINGLE)


def run_case(image, case):
    return parse_figures(logic.run(image, case=case), logic.TOTALS)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("cal_sar"))


@pytest.mark.parametrize("scale", [0.6, 0.68, 0.78, 0.9, 0.95, 1.1, 1.22, 1.3, 1.45, 2.0])
def test_search_lands_on_model_code(image, scale):
    figures = run(image, scale=scale)
    assert figures["failures"] == 0
    assert figures["cal_code"] == expected_code(scale)
    assert 1 <= figures["cal_code"] <= 30
    assert (figures["cal_done"], figures["cal_fail"], figures["int_rst"]) == (1, 0, 0)


def test_typical_lands_on_code_14(image):
    # the banks are drawn at 0.95 of the loop's nominal capacitance
    assert run(image, scale=0.95)["cal_code"] == 14


@pytest.mark.parametrize("scale, code", [(0.5, 31), (2.3, 0)])
def test_code_out_of_range_fails(image, scale, code):
    figures = run(image, scale=scale)
    assert figures["failures"] == 0
    assert figures["cal_code"] == code
    assert (figures["cal_done"], figures["cal_fail"], figures["int_rst"]) == (0, 1, 1)


@pytest.mark.parametrize("mode, code", [("stuck0", 0), ("stuck1", 31)])
def test_stuck_comparator_fails(image, mode, code):
    figures = run(image, mode=mode)
    assert figures["failures"] == 0
    assert figures["cal_code"] == code
    assert (figures["cal_done"], figures["cal_fail"], figures["int_rst"]) == (0, 1, 1)


@pytest.mark.parametrize("delay", [0.1, 1.0, 5.0, 10.0, 12.4])
@pytest.mark.parametrize("scale", [0.78, 1.0, 1.22])
def test_late_comparator_keeps_code(image, scale, delay):
    figures = run(image, scale=scale, delay=delay)
    assert figures["failures"] == 0
    assert figures["cal_code"] == expected_code(scale)


def test_read_after_falling_edge_is_caught(image):
    figures = run(image, scale=1.0, delay=13.0)
    assert figures["failures"] > 0
    assert figures["cal_code"] != 12


@pytest.mark.parametrize("settle", [None, 100])
def test_no_trial_before_settle_wait(tmp_path, settle):
    figures = run(build(tmp_path, settle=settle), scale=1.0)
    assert figures["failures"] == 0
    assert figures["first_trial_cycle"] == (48 if settle is None else settle) + 2


def test_reset_leaves_no_unknown_output(image):
    figures = run(image, scale=1.0)
    assert figures["unknown_outputs"] == 0


def test_swapped_polarity_is_caught(tmp_path):
    text = RTL.read_text()
    assert "crossed ? code : (code & ~trial_bit)" in text
    swapped = tmp_path / "cal_sar.sv"
    swapped.write_text(text.replace("crossed ? code : (code & ~trial_bit)", "crossed ? (code & ~trial_bit) : code"))
    figures = run(build(tmp_path, rtl=swapped), scale=1.0)
    assert figures["failures"] > 0


@pytest.mark.parametrize("case", logic.CASES)
def test_every_case_passes(image, case):
    assert run_case(image, case) == {"failures": 0, "unknown_outputs": 0}


# planted mistakes in a copy of the rtl: (what it is, the line changed, its replacement, case, figure)
MISTAKES = [
    ("a detector that fires one bit early", "RUN_BITS'(OVERLOAD_RUN - 1)", "RUN_BITS'(OVERLOAD_RUN - 2)", "overload", "failures"),
    ("a pulse after cal_fail", "                        if (cal_done) begin\n", "                        if (1'b1) begin\n", "stuck", "failures"),
    ("an output left out of the reset", "            cal_en   <= 1'b0;\n", "", "reset", "unknown_outputs"),
]


@pytest.mark.parametrize("what, line, replacement, case, figure", MISTAKES, ids=[m[0] for m in MISTAKES])
def test_planted_mistake_is_caught(tmp_path, what, line, replacement, case, figure):
    text = RTL.read_text()
    assert line in text
    planted = tmp_path / "cal_sar.sv"
    planted.write_text(text.replace(line, replacement))
    assert run_case(build(tmp_path, rtl=planted), case)[figure] > 0


def test_command_prints_totals(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert all((tmp_path / f"logic_{case}.log").is_file() for case in logic.CASES)


def test_broken_rtl_fails_the_command(tmp_path):
    broken = tmp_path / "cal_sar.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    with pytest.raises(LogicError):
        logic.run_cases(tmp_path, rtl=broken)


def test_missing_figure_is_an_error():
    with pytest.raises(ValueError):
        parse_figures("cal_code = 12\nfailures = 0\n", ["cal_code", "failures", "unknown_outputs"])


def test_garbled_figure_is_an_error():
    with pytest.raises(ValueError):
        parse_figures("cal_code = 1x2\nfailures = 0\n", ["cal_code", "failures"])


def test_repeated_figure_is_an_error():
    with pytest.raises(LogicError):
        parse_figures("failures = 0\nunknown_outputs = 0\nfailures = 3\n", logic.TOTALS)


def test_figures_read_among_other_lines():
    text = "random runs: 85 pulses\nFAIL 10 code=3\nfailures = 2\nunknown_outputs = 0\n"
    assert parse_figures(text, logic.TOTALS) == {"failures": 2, "unknown_outputs": 0}
