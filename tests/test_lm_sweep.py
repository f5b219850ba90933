# ----------------------------------------------------------------------------
# test_lm_sweep.py: pass or fail of the interstage sweep
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "scripts"))

import lm_sweep                                       # noqa: E402
from gazlna import MeasurementError                   # noqa: E402

CHOSEN = 7.0                                          # nH, coil_lm of spice/gazlna.spice


def matched(lm_nh):
    return {"lm_nh": lm_nh, "lg_nh": 12.0, "ls_nh": 1.1, "re_zin": 50.0, "gain_d1": 5.0,
            "gain_db": 20.0, "nf_db": 3.1, "share_match": 0.4, "share_gate": 0.03,
            "share_input": 0.2, "share_cascode": 0.08, "share_high_gain": 0.05,
            "share_load": 0.08, "share_mixer": 0.002, "share_bias": 0.04}


def unmatched(lm_nh):
    return {"lm_nh": lm_nh, "unmatched": "12 Newton steps end at Zin = 31.0 + j2.0 ohm"}


# ---------------------------------------------------------------- decision

def test_chosen_point_is_read_from_the_netlist():
    assert lm_sweep.design_coils()["coil_lm"] * 1e9 == pytest.approx(CHOSEN)


def test_unmatched_point_elsewhere_passes():
    rows = [unmatched(0), matched(4), matched(CHOSEN), unmatched(9), unmatched(30)]
    assert lm_sweep.failures(rows, CHOSEN) == []


def test_unmatched_chosen_point_fails():
    rows = [matched(4), unmatched(CHOSEN), matched(8)]
    found = lm_sweep.failures(rows, CHOSEN)
    assert len(found) == 1 and "Lm = 7 nH finds no match" in found[0] and "31.0" in found[0]


def test_chosen_point_not_swept_fails():
    found = lm_sweep.failures([matched(4), matched(8)], CHOSEN)
    assert found == ["the netlist's Lm = 7 nH was not swept"]


def test_failed_point_elsewhere_fails():
    rows = [matched(CHOSEN), {"lm_nh": 12.0, "error": "noise.raw: raw file not found"}]
    found = lm_sweep.failures(rows, CHOSEN)
    assert len(found) == 1 and "Lm = 12 nH failed" in found[0] and "not found" in found[0]


def test_plain_cascode_has_no_chosen_point():
    assert lm_sweep.failures([unmatched(0)], None) == []
    assert len(lm_sweep.failures([{"lm_nh": 0.0, "error": "ngspice failed"}], None)) == 1


# ---------------------------------------------------------------- whole script

def fake_point(unmatched_at=(), missing_at=()):
    def point(folder, lm, lg, ls, spice, corner):
        lm_nh = round(lm * 1e9, 6)
        if lm_nh in unmatched_at:
            raise lm_sweep.NoMatch("12 Newton steps end at Zin = 31.0 + j2.0 ohm, "
                                   "Ls at its 0.05 nH floor")
        if lm_nh in missing_at:
            lm_sweep.read_raw(folder / "noise.raw")
        return matched(lm_nh)
    return point


def run_script(monkeypatch, tmp_path, capsys, point, *extra):
    monkeypatch.setattr(lm_sweep, "point", point)
    code = lm_sweep.main(["--out", str(tmp_path / "sweep"), "--jobs", "1", *extra])
    return code, capsys.readouterr().out.splitlines()


def test_script_prints_unmatched_points_and_passes(monkeypatch, tmp_path, capsys):
    code, lines = run_script(monkeypatch, tmp_path, capsys, fake_point(unmatched_at=(0, 2, 9, 30)))
    assert code == 0
    rows = lines[1:]
    assert len(rows) == 14
    assert rows[0].split() == ["0.00", "unmatched:", "12", "Newton", "steps", "end", "at", "Zin",
                               "=", "31.0", "+", "j2.0", "ohm,", "Ls", "at", "its", "0.05", "nH",
                               "floor"]
    assert sum("unmatched:" in row for row in rows) == 4
    assert [row for row in rows if row.endswith("chosen")][0].split()[0] == "7.000"
    assert not any(line.startswith("Error:") for line in lines)


def test_script_fails_where_the_chosen_point_is_unmatched(monkeypatch, tmp_path, capsys):
    code, lines = run_script(monkeypatch, tmp_path, capsys, fake_point(unmatched_at=(0, CHOSEN)))
    assert code == 1
    assert any(line.startswith("         7.00  unmatched:") and line.endswith("chosen")
               for line in lines)
    assert lines[-1].startswith("Error: the netlist's Lm = 7 nH finds no match")


def test_script_fails_on_a_missing_raw_file(monkeypatch, tmp_path, capsys):
    code, lines = run_script(monkeypatch, tmp_path, capsys, fake_point(missing_at=(15,)))
    assert code == 1
    assert lines[-1].startswith("Error: Lm = 15 nH failed") and "raw file not found" in lines[-1]


def test_script_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(lm_sweep, "NETLIST", tmp_path / "gazlna.spice")
    code, lines = run_script(monkeypatch, tmp_path, capsys, fake_point())
    assert code == 1
    assert lines == [f"Error: {tmp_path / 'gazlna.spice'}: netlist not found"]


def test_netlist_without_the_interstage_coil_fails(tmp_path):
    netlist = tmp_path / "gazlna.spice"
    netlist.write_text(".param coil_lg = 12.0n\n.param coil_ls = 1.1n\n")
    with pytest.raises(MeasurementError, match="no coil_lm"):
        lm_sweep.design_coils(netlist)


def test_plain_cascode_sweep_passes_with_its_point_unmatched(monkeypatch, tmp_path, capsys):
    code, lines = run_script(monkeypatch, tmp_path, capsys, fake_point(unmatched_at=(0,)),
                             "--without-pi", "--lm", "0")
    assert code == 0
    assert len(lines) == 2 and "unmatched:" in lines[1] and "chosen" not in lines[1]
