# ----------------------------------------------------------------------------
# test_views.py: Touchstone views written and read back
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest
import skrf as rf

from conftest import REPO, run_deck
from gazlna import MeasurementError
from gazlna import views

SIGNOFF_VALUES = REPO / "build" / "signoff" / "gazlna" / "spec" / "values.csv"
SIGNOFF_AC     = REPO / "build" / "signoff" / "gazlna" / "spec" / "ac"
VIEWS          = REPO / "build" / "views"
NF_AGREEMENT   = 0.01            # dB, Touchstone NF at 50 ohm against the ac bench without the mixer


def pad_network(tmp_path, temp):
    folder = run_deck("pad_views.sp", tmp_path / temp, replace=(("@TEMP@", temp),))
    return views.noisy_network(folder / "views_sp.raw", folder / "views_noise.raw", "pad",
                               " matched 3.01 dB pad"), folder


def read_back(path):
    network = rf.Network(str(path))
    if not network.noisy:
        pytest.fail(f"{path} holds no noise parameters")
    return network


def nf50_db(network, frequency=views.F_RF):
    return views.noise_at(network, frequency)["nf50_db"]


# ---------------------------------------------------------------- writer

def test_pad_reads_back_its_loss_at_two_temperatures(tmp_path):
    # F - 1 scales with the pad's temperature against the 290 K source
    for temp, factor in (("16.85", 2.0), ("85", 1 + 358.15 / 290.0)):
        network, folder = pad_network(tmp_path, temp)
        path = views.write(network, folder / "pad.s2p")
        back = read_back(path)
        assert nf50_db(network) == pytest.approx(10 * np.log10(factor), abs=2e-3)
        assert nf50_db(back) == pytest.approx(nf50_db(network), abs=1e-6)
        assert np.allclose(back.s, network.s, atol=1e-9)
        assert np.allclose(back.noise_freq.f, network.noise_freq.f)


def test_file_holds_its_header_and_noise_frequencies_in_ghz(tmp_path):
    network, folder = pad_network(tmp_path, "16.85")
    text = views.write(network, folder / "pad.s2p").read_text()
    assert text.startswith("! matched 3.01 dB pad\n")
    noise = text.split("! Noise Data\n", 1)[1].splitlines()
    assert noise[1].split()[0] == "2.3" and len(noise) == 32


def test_sweeps_of_different_circuits_fail(tmp_path, monkeypatch):
    _, folder = pad_network(tmp_path, "16.85")
    original = views.s_only

    def shifted(path):
        freqs, s = original(path)
        return freqs, s * 1.01

    monkeypatch.setattr(views, "s_only", shifted)
    with pytest.raises(MeasurementError, match="S differs"):
        views.noisy_network(folder / "views_sp.raw", folder / "views_noise.raw", "pad")


def test_post_needs_signoff_cells(tmp_path):
    with pytest.raises(MeasurementError, match="cells.spice not found"):
        views.post(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench views\n* coil\n")
    with pytest.raises(MeasurementError, match="no line tells how lna_core was made"):
        views.post(tmp_path)


def test_collect_fails_on_a_missing_corner(tmp_path):
    for corner in views.CORNERS[:-1]:
        folder = tmp_path / "run" / "spec" / "views" / corner
        folder.mkdir(parents=True)
        for mode in views.MODES:
            (folder / views.FILE.format(mode=mode)).write_text("! stub\n")
    with pytest.raises(MeasurementError, match="ff_cold/gazlna_high.s2p was not written"):
        views.collect(tmp_path / "run", tmp_path / "out")


# ---------------------------------------------------------------- views of gazlna
# Run by make views, after the sign-off run whose ac bench they are held to.

def ac_noise_figures():
    """The ac bench's NF of gazlna alone (nf_block_db, nf_block_low_db) at every corner.

    The ac bench carries the mixer fixture at rfout, whose own noise the
    Touchstone view of gazlna alone does not hold, so the view is held to the
    bench's figure with the fixture's share of F - 1 left out.
    """
    if not SIGNOFF_VALUES.is_file():
        pytest.fail(f"{SIGNOFF_VALUES} not found: run make signoff before make views")
    figures = {}
    for corner in views.CORNERS:
        log = SIGNOFF_AC / corner / "post.log"
        if not log.is_file():
            pytest.fail(f"{log} not found: run make signoff before make views")
        text = log.read_text()
        for mode, name in (("high", "nf_block_db"), ("low", "nf_block_low_db")):
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                pytest.fail(f"{log}: {name} was not printed")
            figures[(mode, corner)] = float(match.group(1))
    return figures


@pytest.mark.views
@pytest.mark.parametrize("mode", views.MODES)
@pytest.mark.parametrize("corner", views.CORNERS)
def test_view_agrees_with_the_ac_bench(corner, mode):
    path = VIEWS / views.VIEW_FILE.format(mode=mode, corner=corner)
    if not path.is_file():
        pytest.fail(f"{path} not found: run make views")
    network = read_back(path)
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
    assert network.noise_freq.f[0] == pytest.approx(2.3e9)
    assert network.noise_freq.f[-1] == pytest.approx(2.6e9)

    ac = ac_noise_figures()[(mode, corner)]
    assert nf50_db(network) == pytest.approx(ac, abs=NF_AGREEMENT)
