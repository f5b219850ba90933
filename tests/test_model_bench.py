# ----------------------------------------------------------------------------
# test_model_bench.py: deck writing and output reading of the model bench
# ----------------------------------------------------------------------------

import shutil

import pytest

from gazlna import MeasurementError
from gazlna import model_bench


def test_printed_values_are_read_and_missing_ones_fail():
    output = "op_d1 = 4.567e-01\nop_d2 = 1.1\nop_d1x = 9\n"
    values = model_bench.printed(output, ("op_d1", "op_d2"), "whole.log")
    assert values == {"op_d1": pytest.approx(0.4567), "op_d2": pytest.approx(1.1)}
    with pytest.raises(MeasurementError, match="op_ls was not printed"):
        model_bench.printed(output, ("op_ls",), "whole.log")


def test_top_file_drops_the_cells_that_signoff_supplies(tmp_path, monkeypatch):
    top = tmp_path / "gazlna.spice"
    top.write_text(".include coil.spice\n.include lna_core.spice\n.param coil_lg = 5n\n")
    monkeypatch.setattr(model_bench, "TOP", top)
    written = model_bench.top_file(tmp_path).read_text()
    assert ".include" not in written and ".param coil_lg = 5n" in written

    # A project file that is not a listed cell fails; a kit library, which
    # ngspice finds on the kit's source path, is kept.
    (tmp_path / "other.spice").write_text("* other\n")
    top.write_text(".include other.spice\n")
    with pytest.raises(MeasurementError, match="not a listed cell"):
        model_bench.top_file(tmp_path)
    top.write_text(".include sg13g2_esd.lib\n")
    assert ".include sg13g2_esd.lib" in model_bench.top_file(tmp_path).read_text()


def test_settings_need_signoff(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert model_bench.corner_settings()["vdd"] == pytest.approx(1.08)
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(MeasurementError, match="not a number"):
        model_bench.corner_settings()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER is not set"):
        model_bench.corner_settings()


def test_bias_tee_holds_the_node_without_a_port_drop():
    text = model_bench.tee("d1", 2, 0.4125)
    assert "vfeed_d1 feed_d1 0 dc 0.4125" in text
    assert "portnum 2 z0 50" in text and "cport_d1 d1 p2 1" in text


def test_ngspice_error_fails_the_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "* broken\nr1 a 0 1k\nx1 a nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        model_bench.run(tmp_path, "broken", deck)


def instance_nets(text, name):
    line = next(line for line in text.splitlines() if line.split() and line.split()[0] == name)
    return line.split()[1:-1]


def mode_decks(mode):
    bias = {"op_d1": 0.45, "op_d2": 1.1, "vdd": 1.2, "op_g1": 0.6, "op_s1": 0.02}
    whole, _ = model_bench.whole_deck(1.2, mode)
    match, _ = model_bench.match_deck(bias, mode)
    return {"whole": whole, "match": match, **model_bench.block_decks(bias, mode)}


def test_every_deck_with_the_bias_holds_hg_at_its_mode():
    for mode, level in (("high", "1.2"), ("low", "0")):
        decks = mode_decks(mode)
        for name, text in decks.items():
            assert f"vhg   hg0  0   {level}\n" in text and "rhg   hg0  hg  1k" in text, name
        assert instance_nets(decks["whole"], "xdut")[4] == "hg"
        assert instance_nets(decks["input"], "xblk")[4] == "hg"
        assert instance_nets(decks["cascode"], "xblk")[4] == "hg"


def test_an_unknown_mode_fails():
    with pytest.raises(MeasurementError, match="unknown gain mode 'mid'"):
        model_bench.whole_deck(1.2, "mid")


def test_low_gain_names_put_low_before_the_unit():
    assert model_bench.low_name("nf_error_db") == "nf_error_low_db"
    assert model_bench.low_name("iip3_dbm") == "iip3_low_dbm"
    assert model_bench.low_name("gm2_ma_v2") == "gm2_low_ma_v2"
    assert model_bench.low_name("whole_s") == "whole_low_s"
    assert model_bench.low_name("gate_drive") == "gate_drive_low"


def test_decks_match_the_ports_of_the_top_and_the_blocks():
    from conftest import CASES
    from gazlna.cut import cut
    from gazlna.netlist import flatten, read_file

    top = read_file(model_bench.TOP)["gazlna"]
    whole, _ = model_bench.whole_deck(1.2)
    assert len(instance_nets(whole, "xdut")) == len(top.ports)

    pieces = cut(flatten(read_file(CASES / "core_flat.spice"), "gazlna", leaves={"coil"}))
    bias = {"op_d1": 0.45, "op_d2": 1.1, "vdd": 1.2}
    for name, text in model_bench.block_decks(bias).items():
        assert len(instance_nets(text, "xblk")) == len(pieces.blocks[name].ports), name
