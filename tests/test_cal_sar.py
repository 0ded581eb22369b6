import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_sar.sv"
BENCH = ROOT / "tests" / "cases" / "cal_sar_tb.sv"
THRESHOLD = 1.1 * (1.0 + 0.5 * 1.5 / 31.0 / 1.1)



def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?\d+)\s*", line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def expected_code(scale, threshold=THRESHOLD):
    crossing = [c for c in range(32) if scale * (0.5 + 1.5 * c / 31) < threshold]
    return max(crossing, default=0)


def build(tmp_path, rtl=RTL, settle=None):
    image = tmp_path / "cal_sar_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    if settle is not None:
        command.append(f"-Pcal_sar_tb.SETTLE={settle}")
    subprocess.run(command + [str(rtl), str(BENCH)], check=True, capture_output=True, text=True)
    return image


def run(image, **options):
    arguments = [f"+{key}={value}" for key, value in options.items()]
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, check=True, capture_output=True, text=True)
    return parse_figures(result.stdout, ["cal_code", "cal_done", "cal_fail", "int_rst",
                                         "first_trial_cycle", "failures", "unknown_outputs"])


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


def test_missing_figure_is_an_error():
    with pytest.raises(ValueError):
        parse_figures("cal_code = 12\nfailures = 0\n", ["cal_code", "failures", "unknown_outputs"])


def test_garbled_figure_is_an_error():
    with pytest.raises(ValueError):
        parse_figures("cal_code = 1x2\nfailures = 0\n", ["cal_code", "failures"])
