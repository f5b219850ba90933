# ----------------------------------------------------------------------------
# test_rawfile.py: raw file reading and its failures
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from conftest import write_raw
from gazlna import MeasurementError
from gazlna.rawfile import base_name, need, read_raw


# ---------------------------------------------------------------- good files

def test_binary_and_ascii_agree(pad_sp_run):
    binary, plot = read_raw(pad_sp_run / "sp.raw")
    ascii_, _    = read_raw(pad_sp_run / "sp_ascii.raw")

    assert plot == "SP Analysis"
    assert {"frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"} <= set(binary)
    assert set(binary) == set(ascii_)
    assert binary["frequency"].dtype == float
    assert binary["frequency"][0] == pytest.approx(0.1e9)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-15)


def test_names_are_lower_case(tmp_path):
    path = write_raw(tmp_path / "case.raw", ("time", [0.0, 1.0, 2.0]),
                     [("V(RFOUT)", [1.0, 2.0, 3.0])])
    vectors, plot = read_raw(path)
    assert plot == "Transient Analysis"
    assert list(vectors) == ["time", "v(rfout)"]
    assert vectors["v(rfout)"].tolist() == [1.0, 2.0, 3.0]


def test_repeated_names_are_kept_apart(tmp_path):
    path = write_raw(tmp_path / "repeat.raw", ("time", [0.0, 1.0]),
                     [("onoise_x_flicker", [1.0, 2.0]),
                      ("ONOISE_X_FLICKER", [3.0, 4.0]),
                      ("onoise_x_flicker", [5.0, 6.0])])
    vectors, _ = read_raw(path)
    assert vectors["onoise_x_flicker"].tolist() == [1.0, 2.0]
    assert vectors["onoise_x_flicker#2"].tolist() == [3.0, 4.0]
    assert vectors["onoise_x_flicker#3"].tolist() == [5.0, 6.0]
    assert base_name("onoise_x_flicker#3") == "onoise_x_flicker"


def test_kit_noise_plot_keeps_both_flicker_entries(kit_noise_run):
    vectors, plot = read_raw(kit_noise_run / "ac_noise.raw")
    stem = "onoise_n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos_flicker"
    assert plot == "Noise Spectral Density Curves"
    assert stem in vectors and stem + "#2" in vectors
    assert "onoise_n.xdut.xcore.xinput.xrb.nr1_body thermal noise" in vectors


# ---------------------------------------------------------------- bad files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(MeasurementError, match="absent.raw"):
        read_raw(path)


def cut_after(blob, marker):
    return blob[: blob.index(marker) + len(marker)]


GARBLED = {
    "random":        lambda good: os.urandom(4000),
    "empty":         lambda good: b"",
    "text":          lambda good: b"this is not a raw file\n",
    "cut_in_header": lambda good: good[:150],
    "header_only":   lambda good: cut_after(good, b"Binary:\n"),
    "cut_in_data":   lambda good: good[: len(good) // 2],
    "no_points":     lambda good: good.replace(b"No. Points: 100", b"No. Points: 0"),
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_binary_file(pad_sp_run, tmp_path, kind):
    good = (pad_sp_run / "sp.raw").read_bytes()
    path = tmp_path / f"{kind}.raw"
    path.write_bytes(GARBLED[kind](good))
    with pytest.raises(MeasurementError, match=f"{kind}.raw"):
        read_raw(path)


@pytest.mark.parametrize("cut", ["header", "values"])
def test_garbled_ascii_file(pad_sp_run, tmp_path, cut):
    good = (pad_sp_run / "sp_ascii.raw").read_bytes()
    blob = cut_after(good, b"Values:\n") if cut == "header" else good[: len(good) // 2]
    path = tmp_path / f"ascii_{cut}.raw"
    path.write_bytes(blob)
    with pytest.raises(MeasurementError, match=f"ascii_{cut}.raw"):
        read_raw(path)


# ---------------------------------------------------------------- vector lookup

def test_need_names_what_exists():
    vectors = {"time": np.zeros(2), "v(rfin)": np.ones(2)}
    with pytest.raises(MeasurementError, match=r"tran.raw.*v\(rfout\).*time, v\(rfin\)"):
        need(vectors, "v(rfout)", "tran.raw")


def test_need_takes_the_first_present_alternative():
    vectors = {"vdd#branch": np.full(2, 3.0)}
    assert need(vectors, ("i(vdd)", "vdd#branch")).tolist() == [3.0, 3.0]
    assert need(vectors, "VDD#branch").tolist() == [3.0, 3.0]
