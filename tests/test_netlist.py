# ----------------------------------------------------------------------------
# test_netlist.py: subcircuit reader and flattener
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from gazlna import MeasurementError
from gazlna.netlist import flatten, read_file, read_subckts, subckt_text


def test_reads_continuations_comments_and_parameters():
    cells = read_file(CASES / "core_blocks.spice")
    stage = cells["stage_input"]
    assert stage.ports == ["lg", "ls", "d1", "vb1", "vss"]
    xrb = next(d for d in stage.devices if d.name == "xrb")
    assert xrb.nets == ["vb1", "g1", "vss"] and xrb.model == "rppd"
    assert xrb.params == ["w=0.5u", "l=38u", "b=0"]
    xm1b = next(d for d in stage.devices if d.name == "xm1b")
    assert xm1b.params[-1] == "ng=2"


def test_flatten_prefixes_inner_nets_as_the_extraction_does():
    core = flatten(read_file(CASES / "core_blocks.spice"), "lna_core")
    nets = {d.name: d.nets for d in core.devices}
    assert nets["xm1a_xinput"] == ["d1", "xinput_g1", "ls", "vss"]
    assert nets["xmr_xbias"] == ["iref", "iref", "xbias_nr", "vss"]
    assert nets["xrl_xbias"] == ["vb1", "vb2", "vss"]
    assert nets["xm2_s1_xcascode"] == ["vdd", "vbl", "s2", "vss"]
    assert nets["xmph_xstep"] == ["vb2", "xstep_hgn", "vbh", "vdd"]
    assert len(core.devices) == 25


def test_leaves_stay_calls():
    top = flatten(read_file(CASES / "core_blocks.spice"), "gazlna", leaves={"coil"})
    nets = {d.name: (d.nets, d.model) for d in top.devices}
    assert nets["xlm"] == (["d1", "s2"], "coil")
    assert nets["xm2_m_xcore_xcascode"][0] == ["d2", "xcore_vb2", "s2", "vss"]
    assert nets["xm2_h1_xcore_xcascode"][0] == ["d2", "xcore_vbh", "s2", "vss"]


def test_primitive_lines_and_round_trip():
    text = ".subckt top a b\nc1 a b 2f\nr1 a 0 1k\n.ends top\n"
    cell = read_subckts(text)["top"]
    assert [d.primitive for d in cell.devices] == [True, True]
    again = read_subckts(subckt_text(cell))["top"]
    assert [d.line() for d in again.devices] == ["c1 a b 2f", "r1 a 0 1k"]


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nc1 a 0 1f\n", "no .ends"),
    (".subckt top a\nv1 a 0 1\n.ends\n", "cannot read"),
    (".subckt top a\n.param x=1\n.ends\n", "is not read"),
    (".subckt top a\nc1 a\n.ends\n", "has no value"),
    ("+ c1 a 0 1f\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_subckts(text)


def test_wrong_net_count_fails():
    text = (".subckt leaf a b\nc1 a b 1f\n.ends\n"
            ".subckt top a\nx1 a leaf\n.ends\n")
    with pytest.raises(MeasurementError, match="takes 2 nets"):
        flatten(read_subckts(text), "top")


def test_missing_file_and_cell(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_file(tmp_path / "none.spice")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        flatten({}, "lna_core")
