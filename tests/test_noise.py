# ----------------------------------------------------------------------------
# test_noise.py: noise figure and group shares
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_deck
from gazlna import MeasurementError
from gazlna.noise import (BOLTZMANN, DEFAULT_GROUPS, DEFAULT_ORDER, OTHER, RS, T0, first_match,
                          noise_breakdown, noise_factor, noise_figure_db, split_entries)
from gazlna.rawfile import read_raw

F_RF  = 2.44e9
KTRS  = 4.0 * BOLTZMANN * T0 * RS
LOSS  = 2.0


# ---------------------------------------------------------------- noise factor

def test_factor_of_source_noise_alone():
    # input noise equal to the source resistor's own gives F = 2
    assert noise_factor(np.sqrt(KTRS)) == pytest.approx(2.0, rel=1e-12)
    assert noise_figure_db(np.sqrt(KTRS)) == pytest.approx(3.0103, abs=1e-4)


def test_pad_at_t0_has_nf_equal_to_its_loss(pad_noise_run):
    vectors, _ = read_raw(pad_noise_run / "ac_noise.raw")
    result = noise_breakdown(vectors, F_RF)
    assert result.nf_db == pytest.approx(10 * np.log10(LOSS), abs=0.02)


def test_pad_at_85c(tmp_path):
    run_deck("pad_noise.sp", tmp_path, replace=((".temp 16.85", ".temp 85"),))
    vectors, _ = read_raw(tmp_path / "ac_noise.raw")
    expected = 10 * np.log10(1 + (LOSS - 1) * 358.15 / 290.0)
    assert expected == pytest.approx(3.49, abs=0.005)
    assert noise_breakdown(vectors, F_RF).nf_db == pytest.approx(expected, abs=0.02)


def test_pad_noise_lands_in_other(pad_noise_run):
    vectors, _ = read_raw(pad_noise_run / "ac_noise.raw")
    result = noise_breakdown(vectors, F_RF)
    assert result.shares[OTHER] == pytest.approx(result.factor - 1, rel=1e-9)
    assert result.shares[OTHER] == pytest.approx(LOSS - 1, abs=0.01)
    assert all(result.shares[group] == 0 for group in DEFAULT_ORDER)


def test_frequency_not_in_plot(pad_noise_run):
    vectors, _ = read_raw(pad_noise_run / "ac_noise.raw")
    with pytest.raises(MeasurementError, match="no point at"):
        noise_breakdown(vectors, 2.45e9)


# ---------------------------------------------------------------- entry sorting

def test_split_entries():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xa.xm1.nmos", "onoise_n.xa.xm1.nmos_rgate",
             "onoise_n.xa.xm1.nmos_flicker", "onoise_n.xa.xm1.nmos_flicker#2",
             "onoise_n.xa.xr1.nr1", "onoise_n.xa.xr1.nr1_body thermal noise",
             "onoise_n.xr1.nr1_end 1 parasitic shot noise",
             "onoise_rb", "onoise_rb_thermal", "onoise_rb_1", "onoise_rb_1_thermal"]
    totals, parts = split_entries(names)
    assert totals == ["onoise_n.xa.xm1.nmos", "onoise_n.xa.xr1.nr1", "onoise_rb", "onoise_rb_1"]
    assert parts == {
        "onoise_n.xa.xm1.nmos_rgate":                  "onoise_n.xa.xm1.nmos",
        "onoise_n.xa.xm1.nmos_flicker":                "onoise_n.xa.xm1.nmos",
        "onoise_n.xa.xm1.nmos_flicker#2":              "onoise_n.xa.xm1.nmos",
        "onoise_n.xa.xr1.nr1_body thermal noise":      "onoise_n.xa.xr1.nr1",
        "onoise_n.xr1.nr1_end 1 parasitic shot noise": None,
        "onoise_rb_thermal":                           "onoise_rb",
        "onoise_rb_1_thermal":                         "onoise_rb_1",
    }


# ---------------------------------------------------------------- shares

def synthetic_plot(gain=3.0):
    """A one-point noise plot with hand-set device densities at the output."""
    m1     = "onoise_n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos"
    powers = {
        m1:                                          4.0e-18,
        "onoise_r.xdut.xlg.r1":                      1.0e-18,
        "onoise_n.xdut.xcore.xcascode.xm2_1.nsg13_lv_nmos": 0.5e-18,
        "onoise_n.xdut.xcore.xtank.xrdeq.nr1":       2.0e-18,
        "onoise_r.xmixer.r1":                        0.25e-18,
        "onoise_r.xref.r1":                          0.125e-18,
        "onoise_r.xdut.xcore.xunknown.r1":           0.75e-18,
    }
    vectors = {name: np.array([np.sqrt(value)]) for name, value in powers.items()}
    vectors[m1 + "_rgate"]      = np.array([np.sqrt(1.0e-18)])
    vectors[m1 + "_idid"]       = np.array([np.sqrt(3.0e-18)])
    vectors[m1 + "_flicker"]    = np.array([0.0])
    vectors[m1 + "_flicker#2"]  = np.array([0.0])
    vectors["onoise_r.xdut.xlg.r1_thermal"] = np.array([np.sqrt(1.0e-18)])

    s_out = sum(powers.values())
    vectors["frequency"]       = np.array([F_RF])
    vectors["onoise_spectrum"] = np.array([np.sqrt(s_out)])
    vectors["inoise_spectrum"] = np.array([np.sqrt(s_out) / gain])
    return vectors, powers


def test_shares_add_up_and_stray_device_goes_to_other():
    gain = 3.0
    vectors, powers = synthetic_plot(gain)
    result = noise_breakdown(vectors, F_RF)
    scale  = 1.0 / (gain ** 2 * KTRS)

    assert sum(result.shares.values()) == pytest.approx(result.factor - 1, rel=1e-12)
    assert list(result.shares) == list(DEFAULT_ORDER) + [OTHER]
    expected = {"match": 1.0, "gate": 1.0, "input": 3.0, "cascode": 0.5, "high_gain": 0.0, "steering": 0.0,
                "load": 2.0, "mixer": 0.25, "bias": 0.125, "step": 0.0, OTHER: 0.75}
    for group, value in expected.items():
        assert result.shares[group] == pytest.approx(value * 1e-18 * scale, rel=1e-12), group
    assert result.members[OTHER] == ["onoise_r.xdut.xcore.xunknown.r1"]


def test_high_gain_and_steering_units_and_step_switches_have_own_groups():
    vectors, powers = synthetic_plot()
    extra = {"onoise_n.xdut.xcore.xcascode.xm2_s3.nsg13_lv_nmos": 0.25e-18,
             "onoise_n.xdut.xcore.xcascode.xm2_m.nsg13_lv_nmos":  0.5e-18,
             "onoise_n.xdut.xcore.xcascode.xm2_h5.nsg13_lv_nmos": 0.125e-18,
             "onoise_n.xdut.xcore.xstep.xmph.nsg13_lv_pmos":      0.375e-18,
             "onoise_rhg":                                        0.0625e-18}
    for name, value in extra.items():
        vectors[name] = np.array([np.sqrt(value)])
    s_out = sum(powers.values()) + sum(extra.values())
    vectors["onoise_spectrum"] = np.array([np.sqrt(s_out)])
    vectors["inoise_spectrum"] = np.array([np.sqrt(s_out) / 3.0])
    result = noise_breakdown(vectors, F_RF)
    scale  = 1.0 / (9.0 * KTRS)

    assert result.shares["steering"]  == pytest.approx(0.25e-18 * scale, rel=1e-12)
    assert result.shares["high_gain"] == pytest.approx(0.125e-18 * scale, rel=1e-12)
    assert result.shares["cascode"]   == pytest.approx(1.0e-18 * scale, rel=1e-12)
    assert result.shares["step"]     == pytest.approx(0.4375e-18 * scale, rel=1e-12)
    assert sum(result.shares.values()) == pytest.approx(result.factor - 1, rel=1e-12)


# Device totals of the ac bench as the schematic names them and as the flat
# extraction of lna_core names them, with their group.
FLAT_NAMES = [
    ("onoise_n.xdut.xcore.xinput.xm1_3.nsg13_lv_nmos",    "onoise_n.xdut.xcore.xinput_xm1_3.nsg13_lv_nmos",    "input"),
    ("onoise_r.xdut.xcore.xinput.xcin.r1",                "onoise_r.xdut.xcore.xinput_xcin.r1",                "match"),
    ("onoise_r.xdut.xcore.xinput.xcex.r1",                "onoise_r.xdut.xcore.xinput_xcex.r1",                "match"),
    ("onoise_r.xdut.xcore.xinput.xcd1.r1",                "onoise_r.xdut.xcore.xinput_xcd1.r1",                "cascode"),
    ("onoise_n.xdut.xcore.xinput.xrb.nr1",                "onoise_n.xdut.xcore.xinput_xrb.nr1",                "bias"),
    ("onoise_n.xdut.xcore.xcascode.xm2_m.nsg13_lv_nmos",  "onoise_n.xdut.xcore.xcascode_xm2_m.nsg13_lv_nmos",  "cascode"),
    ("onoise_n.xdut.xcore.xcascode.xm2_h12.nsg13_lv_nmos", "onoise_n.xdut.xcore.xcascode_xm2_h12.nsg13_lv_nmos", "high_gain"),
    ("onoise_n.xdut.xcore.xcascode.xm2_s2.nsg13_lv_nmos", "onoise_n.xdut.xcore.xcascode_xm2_s2.nsg13_lv_nmos", "steering"),
    ("onoise_r.xdut.xcore.xcascode.xcs2.r1",              "onoise_r.xdut.xcore.xcascode_xcs2.r1",              "cascode"),
    ("onoise_n.xdut.xcore.xtank.xrdeq.nr1",               "onoise_n.xdut.xcore.xtank_xrdeq.nr1",               "load"),
    ("onoise_r.xdut.xcore.xtank.xct.r1",                  "onoise_r.xdut.xcore.xtank_xct.r1",                  "load"),
    ("onoise_n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos",      "onoise_n.xdut.xcore.xbias_xmpr.nsg13_lv_pmos",      "bias"),
    ("onoise_n.xdut.xcore.xbias.xrls.nr1",                "onoise_n.xdut.xcore.xbias_xrls.nr1",                "bias"),
    ("onoise_n.xdut.xcore.xstep.xmph.nsg13_lv_pmos",      "onoise_n.xdut.xcore.xstep_xmph.nsg13_lv_pmos",      "step"),
]


@pytest.mark.parametrize("schematic, flat, group", FLAT_NAMES)
def test_schematic_and_flat_names_share_a_group(schematic, flat, group):
    assert first_match(schematic, DEFAULT_GROUPS) == group
    assert first_match(flat, DEFAULT_GROUPS) == group


def test_flat_extraction_leaves_nothing_in_other():
    m1     = "onoise_n.xdut.xcore.xinput_xm1_1.nsg13_lv_nmos"
    powers = {flat: (index + 1) * 0.0625e-18 for index, (_, flat, _) in enumerate(FLAT_NAMES)}
    powers.update({"onoise_r.xdut.xlg.r1": 1.0e-18, "onoise_r.xdut.xlm.r1": 0.5e-18,
                   "onoise_r.xmixer.r1": 0.25e-18, "onoise_rhg": 0.125e-18, m1: 4.0e-18})
    vectors = {name: np.array([np.sqrt(value)]) for name, value in powers.items()}
    vectors[m1 + "_rgate"] = np.array([np.sqrt(1.0e-18)])
    s_out = sum(powers.values())
    vectors["frequency"]       = np.array([F_RF])
    vectors["onoise_spectrum"] = np.array([np.sqrt(s_out)])
    vectors["inoise_spectrum"] = np.array([np.sqrt(s_out) / 2.0])
    result = noise_breakdown(vectors, F_RF)
    scale  = 1.0 / (4.0 * KTRS)

    expected = {group: 0.0 for group in DEFAULT_ORDER}
    for flat, value in powers.items():
        expected[first_match(flat, DEFAULT_GROUPS)] += value

    assert result.shares[OTHER] == 0
    assert OTHER not in result.members
    assert result.shares["gate"]  == pytest.approx(1.0e-18 * scale, rel=1e-12)
    assert result.shares["input"] == pytest.approx((expected["input"] - 1.0e-18) * scale, rel=1e-12)
    for group in set(DEFAULT_ORDER) - {"gate", "input"}:
        assert result.shares[group] == pytest.approx(expected[group] * scale, rel=1e-12), group
    assert sum(result.shares.values()) == pytest.approx(result.factor - 1, rel=1e-12)


def test_caller_table_and_subpart_rule():
    vectors, _ = synthetic_plot()
    groups   = (("front", r"\.xlg\.|\.xm1_\d+\."), ("back", r"\.xtank\."))
    subparts = (("idid", r"_idid$"),)
    result = noise_breakdown(vectors, F_RF, groups=groups, subparts=subparts, order=("front",))
    scale  = 1.0 / (9.0 * KTRS)

    assert result.shares["front"] == pytest.approx(2.0e-18 * scale, rel=1e-12)
    assert result.shares["idid"]  == pytest.approx(3.0e-18 * scale, rel=1e-12)
    assert result.shares["back"]  == pytest.approx(2.0e-18 * scale, rel=1e-12)
    assert result.shares[OTHER]   == pytest.approx(1.625e-18 * scale, rel=1e-12)
    assert sum(result.shares.values()) == pytest.approx(result.factor - 1, rel=1e-12)


def test_totals_must_match_output_noise():
    vectors, _ = synthetic_plot()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(MeasurementError, match="device totals"):
        noise_breakdown(vectors, F_RF)


def test_plot_without_device_entries():
    vectors = {"frequency": np.array([F_RF]), "inoise_spectrum": np.array([1e-9]),
               "onoise_spectrum": np.array([3e-9])}
    with pytest.raises(MeasurementError, match="pts_per_summary"):
        noise_breakdown(vectors, F_RF)


def test_default_groups_on_kit_devices(kit_noise_run):
    vectors, _ = read_raw(kit_noise_run / "ac_noise.raw")
    result = noise_breakdown(vectors, F_RF)
    index  = 0
    gain2  = vectors["onoise_spectrum"][index] ** 2 / vectors["inoise_spectrum"][index] ** 2

    assert sum(result.shares.values()) == pytest.approx(result.factor - 1, rel=1e-9)
    # the case has no high-gain or steering units and no step switches
    for group in DEFAULT_ORDER:
        assert (result.shares[group] > 0) == (group not in ("high_gain", "steering", "step")), group

    rgate = sum(vectors[f"onoise_n.xdut.xcore.xinput.xm1_{n}.nsg13_lv_nmos_rgate"][index] ** 2
                for n in (1, 2))
    m1 = sum(vectors[f"onoise_n.xdut.xcore.xinput.xm1_{n}.nsg13_lv_nmos"][index] ** 2
             for n in (1, 2))
    assert result.shares["gate"]  == pytest.approx(rgate / gain2 / KTRS, rel=1e-9)
    assert result.shares["input"] == pytest.approx((m1 - rgate) / gain2 / KTRS, rel=1e-9)

    stray = vectors["onoise_rstray"][index] ** 2
    assert result.members[OTHER] == ["onoise_rstray"]
    assert result.shares[OTHER] == pytest.approx(stray / gain2 / KTRS, rel=1e-9)
    assert sorted(result.members["match"]) == ["onoise_r.xdut.xlg.r1", "onoise_r.xdut.xls.r1"]
    assert "onoise_r.xdut.xlm.r1" in result.members["cascode"]
    assert {"onoise_r.xdut.xwire1.r1", "onoise_r.xdut.xld.r1"} <= set(result.members["load"])
    assert result.members["mixer"] == ["onoise_r.xmixer.r1"]
    assert {"onoise_r.xref.r1", "onoise_n.xdut.xcore.xinput.xrb.nr1"} <= set(result.members["bias"])
