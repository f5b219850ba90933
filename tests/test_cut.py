# ----------------------------------------------------------------------------
# test_cut.py: flat lna_core cut into its blocks
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from gazlna import MeasurementError
from gazlna.cut import cut
from gazlna.netlist import flatten, read_file, read_subckts

BIAS_FLAT = {f"X{n}_xcore" for n in (9, 10, 11, 15, 16, 17, 18, 19, 20)}


def names(cell):
    return {d.name for d in cell.devices}


def flat_gazlna(text=None):
    cells = read_subckts(text) if text else read_file(CASES / "core_flat.spice")
    return flatten(cells, "gazlna", leaves={"coil"})


def test_flat_core_and_coils_go_to_their_blocks():
    pieces = cut(flat_gazlna())
    assert names(pieces.blocks["input"]) == {"xlg", "xls", "X1_xcore", "X2_xcore", "X3_xcore",
                                             "X4_xcore", "Cw1_xcore_0"} | BIAS_FLAT
    assert names(pieces.blocks["cascode"]) == {"xlm", "X5_xcore", "X13_xcore", "X14_xcore",
                                               "X6_xcore", "Cw1_xcore_1", "Cw2_xcore",
                                               "Cw5_xcore", "Cw7_xcore"} | BIAS_FLAT
    assert names(pieces.blocks["tank"]) == {"xld", "X7_xcore", "X8_xcore", "Cw3_xcore",
                                            "Cw4_xcore"}
    assert sorted(pieces.dropped) == ["Cw6_xcore", "Rfloat0_xcore", "X12_xcore"]


def test_blocks_that_hold_the_bias_take_hg():
    pieces = cut(flat_gazlna())
    assert pieces.blocks["input"].ports[:7] == ["rfin", "d1", "iref", "en", "hg", "vdd", "vss"]
    assert pieces.blocks["cascode"].ports == ["d1", "d2", "iref", "en", "hg", "vdd", "vss"]
    assert "hg" not in pieces.blocks["tank"].ports


def test_steering_units_and_step_switches_of_the_schematic():
    schematic = cut(flatten(read_file(CASES / "core_blocks.spice"), "gazlna", leaves={"coil"}))
    cascode = names(schematic.blocks["cascode"])
    assert {"xm2_m_xcore_xcascode", "xm2_h1_xcore_xcascode", "xm2_s1_xcore_xcascode",
            "xcbyp_xcore_xcascode"} <= cascode
    step = {f"{name}_xcore_xstep" for name in
            ("xmpa", "xmpb", "xmna", "xmnb", "xmpi", "xmni", "xmph", "xmpl", "xmdh", "xmdl")}
    assert step <= cascode and step <= names(schematic.blocks["input"])
    assert not step & names(schematic.blocks["tank"])


def test_coils_stay_whole():
    pieces = cut(flat_gazlna())
    coils = {d.name: d for d in pieces.blocks["input"].devices if d.model == "coil"}
    assert coils["xls"].nets == ["ls", "vss"] and coils["xls"].params == ["l=1.75n"]


def test_magic_capacitance_with_a_unit_is_read():
    pieces = cut(flat_gazlna())
    cw7 = next(d for d in pieces.blocks["cascode"].devices if d.name == "Cw7_xcore")
    assert cw7.nets == ["xcore_vbh", "d2"] and cw7.params == ["1.5f"]


def test_capacitor_across_blocks_is_split_to_vss():
    pieces = cut(flat_gazlna())
    assert pieces.split == ["Cw1_xcore"]
    assert pieces.split_f == pytest.approx(2e-15)
    inner = {d.name: d.nets for d in pieces.blocks["input"].devices}
    outer = {d.name: d.nets for d in pieces.blocks["cascode"].devices}
    assert inner["Cw1_xcore_0"] == ["xcore_xinput_g1", "vss"]
    assert outer["Cw1_xcore_1"] == ["s2", "vss"]


def test_gate_and_m1_are_found_in_both_views():
    pieces = cut(flat_gazlna())
    assert (pieces.gate, pieces.source) == ("xcore_xinput_g1", "ls")
    assert [d.name for d in pieces.m1] == ["X3_xcore"]
    assert pieces.m1[0].params[-3:] == ["l=0.13u", "ng=4", "rfmode=1"]
    assert pieces.blocks["input"].ports[-2:] == ["xcore_xinput_g1", "ls"]

    schematic = cut(flatten(read_file(CASES / "core_blocks.spice"), "gazlna", leaves={"coil"}))
    assert schematic.gate == "xcore_xinput_g1"
    assert sorted(d.name for d in schematic.m1) == ["xm1a_xcore_xinput", "xm1b_xcore_xinput"]
    assert names(schematic.blocks["tank"]) == {"xld", "xrd_xcore_xtank", "xcc_xcore_xtank"}
    assert schematic.split == []


def test_m1_written_source_first_is_found():
    text = (CASES / "core_flat.spice").read_text().replace(
        "X3  d1 xinput_g1 ls vss", "X3  ls xinput_g1 d1 vss")
    pieces = cut(flat_gazlna(text))
    assert (pieces.gate, pieces.source) == ("xcore_xinput_g1", "ls")


def test_slip_in_the_top_follows_into_the_blocks():
    text = (CASES / "core_flat.spice").read_text().replace("xls   ls   vss", "xls   ls   vdd")
    coil = next(d for d in cut(flat_gazlna(text)).blocks["input"].devices if d.name == "xls")
    assert coil.nets == ["ls", "vdd"]


def test_transistor_across_blocks_fails():
    text = (CASES / "core_flat.spice").read_text().replace(
        "X5  d2 vb2 s2 vss", "X5  d2 vb2 xinput_g1 vss")
    with pytest.raises(MeasurementError, match="only a wiring capacitor"):
        cut(flat_gazlna(text))


def test_two_gate_nets_fail():
    text = (CASES / "core_flat.spice").read_text().replace(
        "X4  d1 vss cap_cmim", "X21 d1 xinput_g2 ls vss sg13_lv_nmos w=4u l=0.13u\nX4  d1 vss cap_cmim")
    with pytest.raises(MeasurementError, match="2 gate and source pairs"):
        cut(flat_gazlna(text))


def test_missing_nets_fail():
    text = ".subckt gazlna rfin rfout iref en vdd\nc1 rfin d1 1f\n.ends\n"
    with pytest.raises(MeasurementError, match="lacks the nets hg, vss, d2"):
        cut(flatten(read_subckts(text), "gazlna"))
