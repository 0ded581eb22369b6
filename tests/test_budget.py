import pytest

from ctdsm import budget
from ctdsm.blocks import BlockRunError

SCHEMATIC = """\
.subckt ota inp inn outp outn vcm ib sx1 sx2 vdd vss
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ pair
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.0 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm9 outp gx1 sx1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12
xmd1 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2
xm17 sx1 vdd sx2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6
.ends ota
.subckt other a b
xm1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""

# an extraction names devices anew and may swap drain and source
EXTRACTED = """\
.subckt ota inp inn outp outn vcm ib sx1 sx2 vdd vss
XM7 sx1 gx1 outp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12
XM0 tail inp outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4
XM3 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4
XM4 tail vss tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2
XM5 sx2 vdd sx1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6
.ends
"""


def test_devices_of_the_ota_only():
    found = budget.devices(SCHEMATIC)
    assert [d[0] for d in found] == ["xm1", "xm2", "xm9", "xmd1", "xm17"]
    assert found[0][1:5] == ("outn", "inp", "tail", "sky130_fd_pr__nfet_01v8_lvt")
    assert found[2][5:] == (60.0, 0.5)


def test_extraction_mapped_by_what_each_device_is():
    mapped = budget.name_map(budget.devices(SCHEMATIC), budget.devices(EXTRACTED))
    assert mapped["xm1"][0] == "xm0"
    assert mapped["xm2"][0] == "xm3"
    assert mapped["xm9"][0] == "xm7"
    # the dummy and the off gates carry no signal, so the budget leaves them out
    assert set(mapped) == {"xm1", "xm2", "xm9"}


def test_missing_device_fails():
    short = EXTRACTED.replace("XM3 outp inn tail", "XM3 outp inp tail")
    with pytest.raises(BlockRunError):
        budget.name_map(budget.devices(SCHEMATIC), budget.devices(short))


def test_no_ota_fails():
    with pytest.raises(BlockRunError):
        budget.devices(".subckt other a b\n.ends\n")


def test_conductances_from_a_known_step():
    # 1 uA more into the meter over a 10 mV step of vod is -2 * 1e-6 / 0.01 = -200 uS of g_net
    points = {("ota1", "balance", "at"): (0.0, 0.0), ("ota1", "balance", "step"): (-1e-7, 2e-7)}
    gnet, gneg = budget.conductances(points, "ota1", "balance")
    assert gnet == pytest.approx(20.0)
    assert gneg == pytest.approx(-40.0)


def test_missing_point_fails():
    with pytest.raises(BlockRunError):
        budget.conductances({("ota1", "balance", "at"): (0.0, 0.0)}, "ota1", "balance")


def test_margin_either_polarity():
    assert budget.margin({"vds": 0.30, "vdsat": 0.10}) == pytest.approx(200.0)
    assert budget.margin({"vds": -0.09, "vdsat": -0.17}) == pytest.approx(-80.0)


def test_cross_devices_left_out_of_the_device_part():
    mapped = budget.name_map(budget.devices(SCHEMATIC), budget.devices(EXTRACTED))
    found = {("ota1", "balance", "xm1"): {"gds": 1e-6}, ("ota1", "balance", "xm2"): {"gds": 3e-6},
             ("ota1", "balance", "xm9"): {"gds": 50e-6}}
    assert budget.device_conductance(found, mapped, "ota1", "balance", "outp") == pytest.approx(3.0)
    assert budget.device_conductance(found, mapped, "ota1", "balance", "outn") == pytest.approx(1.0)


def test_parse_and_garbled_line():
    text = ("budget_point ota1 balance at 1e-6 2e-6\n"
            "budget_device ota1 balance xm1 0.6 0.7 0.4 0.1 8e-5 1e-3 2e-6\n")
    points, found = budget.parse(text)
    assert points[("ota1", "balance", "at")] == (1e-6, 2e-6)
    assert found[("ota1", "balance", "xm1")]["gm"] == pytest.approx(1e-3)
    with pytest.raises(BlockRunError):
        budget.parse("budget_device ota1 balance xm1 0.6 0.7 nan? 0.1\n")
    with pytest.raises(BlockRunError):
        budget.parse("budget_device ota1 balance xm1 0.6 0.7\n")


def test_deck_keeps_the_circuit_and_replaces_the_control(tmp_path):
    bench = tmp_path / "ota_dc.sp"
    bench.write_text("title\nvdd vdd 0 1.8\n.control\nop\n.endc\n.end\n")
    mapped = budget.name_map(budget.devices(SCHEMATIC), budget.devices(EXTRACTED))
    text = budget.deck(bench, mapped)
    assert text.startswith("title\nvdd vdd 0 1.8\n.control\n")
    assert "@m.xint1.xota.xm0.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in text
    assert text.count(".control") == 1
    bench.write_text("title\nvdd vdd 0 1.8\n.end\n")
    with pytest.raises(BlockRunError):
        budget.deck(bench, mapped)


def test_collect_orders_the_hard_crossings_first(tmp_path):
    for name in ("tt", "ss_lv_cold_ph", "ff_lv_hot_ph"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "budget.md").write_text(f"### ota1\n\n{name} table\n")
    text = budget.collect(tmp_path)
    assert text.index("## ff_lv_hot_ph (ff, 1.62 V, 85 C") < text.index("## ss_lv_cold_ph") < text.index("## tt")
    assert "#### ota1" in text and "### ota1" not in text.replace("#### ota1", "")


def test_collect_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(BlockRunError):
        budget.collect(tmp_path)
