# ----------------------------------------------------------------------------
# test_crossings.py: figures and marks of scripts/crossings.py
# ----------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from conftest import REPO
from gazlna import MeasurementError

SPEC = importlib.util.spec_from_file_location("crossings", REPO / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

FREQS = np.array([0.1e9, 0.5e9, 1e9, 2e9, 5e9, 10e9])


def reflective(deltas):
    """S-parameters with s12 = s21 = 0 and s11 = s22, so |delta| = |s11|^2."""
    s11 = np.sqrt(np.asarray(deltas, dtype=float)) * np.exp(0.3j)
    zero = np.zeros(len(deltas), dtype=complex)
    return s11, zero, zero, s11


# ---------------------------------------------------------------- delta from 1 GHz

@pytest.mark.parametrize("deltas, expected", [
    ([0.99, 0.97, 0.60, 0.80, 0.85, 0.70], 0.85),
    ([0.99, 0.97, 0.60, 0.85, 0.80, 0.70], 0.85),
    ([0.50, 0.50, 0.88, 0.80, 0.85, 0.70], 0.88)])
def test_largest_delta_from_1_ghz(deltas, expected):
    assert crossings.largest_delta_above(FREQS, *reflective(deltas)) == pytest.approx(expected, rel=1e-9)


def test_largest_delta_needs_a_point_above_1_ghz():
    with pytest.raises(MeasurementError, match="no point"):
        crossings.largest_delta_above(FREQS[:2], *reflective([0.5, 0.6]))


def test_largest_delta_in_an_ngspice_run(pad_sp_run):
    # the matched 6.02 dB pad has |delta| = 0.5 at every frequency
    assert crossings.largest_delta_in(pad_sp_run / "sp.raw") == pytest.approx(0.5, rel=1e-4)


def test_largest_delta_in_a_missing_raw(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.largest_delta_in(tmp_path / "sp.raw")


# ---------------------------------------------------------------- netlist and values

@pytest.mark.parametrize("text, value", [("7n", 7e-9), ("8.05n", 8.05e-9), ("4.96e-9", 4.96e-9),
                                         ("1.2", 1.2), ("3meg", 3e6), (".5p", 0.5e-12)])
def test_spice_number(text, value):
    assert crossings.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["n7", "7q", "", "1.2.3"])
def test_spice_number_rejects_garble(text):
    with pytest.raises(crossings.CrossingError):
        crossings.spice_number(text)


def test_netlist_lm(tmp_path):
    netlist = tmp_path / "gazlna.spice"
    netlist.write_text(".param coil_lg = 4.96n\n.param coil_lm = 7n   $ interstage\n")
    assert crossings.netlist_lm(netlist) == pytest.approx(7e-9)
    netlist.write_text(".param coil_lg = 4.96n\n")
    with pytest.raises(crossings.CrossingError, match="coil_lm"):
        crossings.netlist_lm(netlist)


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'nf,ss_hot,4.05,dB,schematic\n'
                    'nf_mismatch,"ss_hot, 3sigma of 30 samples",3.5,dB,extracted\n'
                    'nf_mismatch,"ss_hot, 3sigma of 30 samples",4.6,dB,extracted\n')
    table = crossings.read_values(path)
    assert table == {"ss_hot": {"nf": [4.05], "netlist": ["schematic"]},
                     "ss_hot, 3sigma of 30 samples": {"nf_mismatch": [3.5, 4.6],
                                                      "netlist": ["extracted"]}}


def test_provenance(tmp_path):
    extracted, schematic = tmp_path / "extracted", tmp_path / "schematic"
    extracted.mkdir()
    schematic.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench ac\n* lna_core, extracted by the project\n"
                                           "* lna_core\n* coil\n")
    (schematic / "cells.spice").write_text("* The cells of bench ac\n* coil\n* lna_input\n")
    assert crossings.provenance([schematic, extracted], "schematic") == "extracted lna_core"
    assert crossings.provenance([schematic], "schematic") == "schematic"
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.provenance([tmp_path / "none"], "schematic")


# ---------------------------------------------------------------- marks

@pytest.mark.parametrize("value, text", [(3.9, "3.90"), (4.2, "4.20 (budget)"), (4.6, "4.60 (limit)")])
def test_marks_on_a_max(value, text):
    assert crossings.cell(value, "{:.2f}", ("max", 4.5), ("max", 4.0)) == text


@pytest.mark.parametrize("value, text", [(15.0, "15.00"), (12.0, "12.00 (budget)"), (9.0, "9.00 (limit)")])
def test_marks_on_a_min(value, text):
    assert crossings.cell(value, "{:.2f}", ("min", 10.0), ("min", 14.0)) == text


def test_locked_limits_are_read():
    limits = crossings.locked_limits()
    assert limits["gain"] == ("min", 10)
    assert limits["nf"] == ("max", 4.5)
    assert limits["s11"] == ("max", -8)
    assert limits["k"] == ("min", 1)
    assert limits["delta"] == limits["delta_1g"] == ("max", 1)
    assert limits["gain_lv"] == ("min", 9)


@pytest.mark.parametrize("value, text", [(16.0, "16.00"), (14.0, "14.00 (budget)"),
                                         (17.5, "17.50 (budget)"), (11.0, "11.00 (limit)"),
                                         (18.5, "18.50 (limit)")])
def test_marks_on_a_range(value, text):
    assert crossings.cell(value, "{:.2f}", ("range", 12.0, 18.0), ("range", 15.0, 17.0)) == text


def test_low_gain_rows_are_read():
    limits = crossings.locked_limits()
    assert limits["step"] == ("range", 12, 18)
    assert limits["nf_low"] == ("max", 12)
    assert limits["s11_low"] == ("max", -8)
    assert limits["k_low"] == ("min", 1)
    assert limits["delta_low"] == ("max", 1)
