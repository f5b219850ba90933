# ----------------------------------------------------------------------------
# test_safe_input.py: kit limits, device groups, peaks and the level bracket
# of the safe-input bench, on made-up cards, a small netlist and stub waves
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import write_raw
from gazlna import MeasurementError
from gazlna import safe_input
from gazlna.netlist import read_subckts

CASES = Path(__file__).resolve().parent / "cases"
PARM  = CASES / "safe_input_parm.lib"
TOP   = CASES / "safe_input_top.spice"


# ---------------------------------------------------------------- kit limits

def test_limits_are_read_pair_by_pair_with_their_line():
    limits = safe_input.kit_limits(PARM, "test_nmos")
    assert {pair: limit.value for pair, limit in limits.items()} == {
        "vgs": 1.5, "vgd": 1.4, "vgb": 1.3, "vds": 1.2, "vdb": 1.1, "vsb": 0.9}
    assert limits["vds"].line == 10
    assert "VDS_MAX of test_nmos, line 10 of" in limits["vds"].source()


def test_limits_of_the_second_card_ignore_case_and_comments():
    limits = safe_input.kit_limits(PARM, "test_nmos_rf")
    assert limits["vgs"].value == 2.5
    assert limits["vgd"].value == 2.4
    assert limits["vsb"].value == 1.9


def test_a_missing_limit_card_or_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="VSB_MAX is not set in .model test_missing"):
        safe_input.kit_limits(PARM, "test_missing")
    with pytest.raises(MeasurementError, match="no .model nokit_nmos"):
        safe_input.kit_limits(PARM, "nokit_nmos")
    with pytest.raises(MeasurementError, match="kit parameter file not found"):
        safe_input.kit_limits(tmp_path / "none.lib", "test_nmos")


@pytest.mark.parametrize("card, message", [
    ("test_twice", "VGS_MAX is set 2 times"),
    ("test_garbled", "cannot read VDS_MAX"),
    ("test_no_equals", "cannot read VGB_MAX"),
    ("test_after", "VSB_MAX is not set in .model test_after"),
])
def test_a_limit_set_twice_or_garbled_fails(card, message):
    with pytest.raises(MeasurementError, match=message):
        safe_input.kit_limits(PARM, card)


def test_the_kit_file_holds_every_limit_of_the_cards_used():
    try:
        path = safe_input.parm_file()
    except MeasurementError:
        pytest.fail("PDK_ROOT is not set")
    for card in set(safe_input.CARDS.values()):
        limits = safe_input.kit_limits(path, card)
        assert set(limits) == set(safe_input.PAIRS)


# ---------------------------------------------------------------- devices

def groups_of_case():
    cells = read_subckts(TOP.read_text(), str(TOP))
    simulated = set(cells)
    return safe_input.device_groups(cells, simulated)


def test_devices_are_grouped_by_their_nets():
    groups = {group.label: group for group in groups_of_case()}
    assert set(groups) == {"xm1", "xm2_m", "xm2_s"}
    m1 = groups["xm1"]
    assert m1.devices == ["xm1_1", "xm1_2"]
    assert m1.card == "sg13g2_lv_nmos_psp_rf"
    assert m1.nodes == {"d": "xdut.d1", "g": "xdut.xcore.xinput.g1", "s": "xdut.ls", "b": "0"}
    assert m1.gate_bias == "xdut.xcore.vb1"
    assert groups["xm2_s"].card == "sg13g2_lv_nmos_psp"
    assert groups["xm2_s"].nodes["d"] == "vdd"
    assert groups["xm2_m"].card == "sg13g2_lv_nmos_psp_rf"


def test_a_flattened_cell_names_its_nets_with_underscores():
    cells = read_subckts(TOP.read_text(), str(TOP))
    simulated = {"gazlna", "lna_core"}
    groups = {group.label: group for group in safe_input.device_groups(cells, simulated)}
    assert groups["xm1"].nodes["g"] == "xdut.xcore.xinput_g1"
    assert safe_input.view(simulated) == "extracted"
    assert safe_input.view(set(cells)) == "schematic"


def test_a_cell_without_a_kit_mos_fails():
    cells = read_subckts(TOP.read_text(), str(TOP))
    cells["lna_cascode"].devices = []
    with pytest.raises(MeasurementError, match="no kit MOS found in lna_cascode"):
        safe_input.device_groups(cells, set(cells))


# ---------------------------------------------------------------- peaks

def stub_groups():
    group = safe_input.Group("xm1", "lna_input", ["xm1"], "card",
                             {"d": "d1", "g": "g1", "s": "ls", "b": safe_input.GROUND}, "vb1")
    return [group]


def stub_limits(value=1.6):
    return {"card": {pair: safe_input.Limit(name, value, "card", Path("parm.lib"), 1)
                     for pair, (_, _, name) in safe_input.PAIRS.items()}}


def stub_raw(path, gate_amplitude, drain_amplitude=0.2):
    time = np.linspace(0.0, safe_input.WINDOW[1], 4001)
    phase = 2.0 * math.pi * safe_input.F_RF * time
    traces = [("v(d1)", 0.5 - drain_amplitude * np.sin(phase)),
              ("v(g1)", 0.45 + gate_amplitude * np.sin(phase)),
              ("v(ls)", np.zeros_like(time)),
              ("v(vb1)", np.full_like(time, 0.45))]
    return write_raw(path, ("time", time), traces)


def test_peaks_are_read_over_the_window(tmp_path):
    path = stub_raw(tmp_path / "a.raw", 1.0)
    result = safe_input.level_result(path, stub_groups(), stub_limits(), "high", -10.0)
    assert result.peaks[("xm1", "vgs")] == pytest.approx(1.45, abs=2e-3)
    assert result.peaks[("xm1", "vgd")] == pytest.approx(1.25, abs=2e-3)
    assert result.peaks[("xm1", "vds")] == pytest.approx(0.70, abs=2e-3)
    assert result.worst == ("xm1", "vgs")
    assert result.verdict == "safe"
    assert result.uncertainty < 5e-3


def test_a_peak_past_the_limit_breaks(tmp_path):
    path = stub_raw(tmp_path / "b.raw", 1.3)
    result = safe_input.level_result(path, stub_groups(), stub_limits(), "high", 0.0)
    assert result.verdict == "breaks"
    assert result.margins[("xm1", "vgs")] == pytest.approx(1.6 - 1.75, abs=3e-3)


def test_a_missing_wave_fails(tmp_path):
    time = np.linspace(0.0, safe_input.WINDOW[1], 101)
    path = write_raw(tmp_path / "c.raw", ("time", time), [("v(d1)", np.zeros_like(time))])
    with pytest.raises(MeasurementError, match="c.raw"):
        safe_input.level_result(path, stub_groups(), stub_limits(), "high", 0.0)


def test_source_emf_gives_the_available_power():
    emf = safe_input.source_emf(0.0)
    assert (emf / 2) ** 2 / (2 * 50.0) == pytest.approx(1e-3)


# ---------------------------------------------------------------- bracket

def fake_level(level, threshold, mode="high"):
    """A level whose one peak rises 0.1 V a dB and passes 1.6 V at threshold dBm."""
    key = ("xm1", "vgs")
    peak = 1.6 + 0.1 * (level - threshold)
    return safe_input.Level(mode, level, {key: peak}, {key: 1.6}, 0.01)


@pytest.mark.parametrize("threshold", [-39.5, -20.3, -3.5, 0.2, 5.5])
def test_the_sweep_brackets_within_one_step(threshold):
    levels = safe_input.sweep(lambda level: fake_level(level, threshold))
    assert len(levels) <= safe_input.most_runs()
    safe, unsafe = safe_input.bracket(levels)
    assert unsafe.level - safe.level == pytest.approx(safe_input.LEVEL_STEP)
    assert safe.level < threshold < unsafe.level
    figures = safe_input.mode_figures("high", levels)
    assert figures["safe_high_dbm"] == safe.level
    assert figures["break_high_dbm"] == unsafe.level


def test_every_level_safe_and_none_safe_are_named():
    levels = safe_input.sweep(lambda level: fake_level(level, 20.0))
    assert len(levels) == 1
    assert safe_input.mode_figures("low", levels) == {"safe_low_above_range": 1.0}
    levels = safe_input.sweep(lambda level: fake_level(level, -60.0))
    figures = safe_input.mode_figures("low", levels)
    assert figures["safe_low_below_range"] == 1.0
    assert figures["break_low_dbm"] == safe_input.LEVEL_LOW


def test_an_undecided_level_is_not_safe():
    key = ("xm1", "vgs")
    result = safe_input.Level("high", 0.0, {key: 1.595}, {key: 1.6}, 0.01)
    assert result.verdict == "undecided"


def test_peaks_that_fall_with_level_fail():
    levels = [fake_level(-10.0, -20.0), fake_level(-5.0, 0.0)]
    with pytest.raises(MeasurementError, match="do not rise with level"):
        safe_input.bracket(levels)
