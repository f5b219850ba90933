# ----------------------------------------------------------------------------
# test_post.py: python -m gazlna.post on ngspice and written raw files
# ----------------------------------------------------------------------------

import re
import shutil

import numpy as np
import pytest

from conftest import IIP3_EMF, IIP3_LEVELS, NUMBER, PAD_K_LOW, run_deck, run_post, write_raw
from gazlna.spectrum import available_dbm

GROUPS     = ["match", "gate", "input", "cascode", "high_gain", "steering", "load", "mixer", "bias", "step",
              "other"]
NF_FIGURES = ["nf_db"] + [f"nf_share_{group}" for group in GROUPS]
NF_LOW     = ["nf_low_db"] + [f"nf_low_share_{group}" for group in GROUPS]
AC_FIGURES = NF_FIGURES + ["nf_block_db"] + NF_LOW + ["nf_block_low_db", "nf_pad_db", "fom"]


def assert_clean(code, lines, figures, names):
    assert code == 0, lines
    assert all(NUMBER.match(line) for line in lines), lines
    assert list(figures) == names


def both_modes(run, folder, pairs):
    """Copy a run into folder, each high-gain file also as its low-gain name."""
    for path in run.iterdir():
        if path.is_file():
            shutil.copy(path, folder / path.name)
    for high, low in pairs:
        shutil.copy(run / high, folder / low)
    return folder


# ---------------------------------------------------------------- ac

AC_PAIRS   = [("ac_noise.raw", "ac_noise_low.raw"), ("ac_noise.raw", "ac_noise_pad.raw")]
AC_GAIN    = -3.0103
AC_POWER   = 1.2


def ac_folder(run, folder):
    """A run of both modes and the pad, with the gain and power of the stub."""
    both_modes(run, folder, AC_PAIRS)
    write_raw(folder / "ac_gain.raw", ("frequency", [2.44e9]),
              [("gain_db", [AC_GAIN]), ("power_mw", [AC_POWER])])
    return folder


def test_ac(pad_noise_run, tmp_path):
    code, lines, figures = run_post("ac", ac_folder(pad_noise_run, tmp_path))
    assert_clean(code, lines, figures, AC_FIGURES)
    assert figures["nf_pad_db"] == figures["nf_db"]
    assert figures["nf_block_db"] == pytest.approx(figures["nf_db"], abs=1e-4)   # no mixer in the stub
    assert figures["fom"] == pytest.approx(AC_GAIN / ((figures["nf_db"] - 1) * AC_POWER), rel=1e-4)
    for names in (NF_FIGURES, NF_LOW):
        assert figures[names[0]] == pytest.approx(3.0103, abs=0.02)
        assert figures[names[-1]] == pytest.approx(1.0, abs=0.01)
        assert all(figures[name] == 0 for name in names[1:-1])


def test_ac_on_kit_devices(kit_noise_run, tmp_path):
    code, lines, figures = run_post("ac", ac_folder(kit_noise_run, tmp_path))
    assert_clean(code, lines, figures, AC_FIGURES)
    factor = 10 ** (figures["nf_db"] / 10)
    assert sum(figures[name] for name in NF_FIGURES[1:]) == pytest.approx(factor - 1, rel=1e-4)
    # the mixer fixture's own noise is the whole gap between the two figures
    assert figures["nf_share_mixer"] > 0
    block = 10 ** (figures["nf_block_db"] / 10)
    assert factor - block == pytest.approx(figures["nf_share_mixer"], rel=1e-3)
    assert figures["nf_low_db"] == figures["nf_db"]


def test_ac_needs_the_gain_and_power(pad_noise_run, tmp_path):
    folder = ac_folder(pad_noise_run, tmp_path)
    write_raw(folder / "ac_gain.raw", ("frequency", [2.44e9]), [("gain_db", [AC_GAIN])])
    code, lines, _ = run_post("ac", folder)
    assert code == 1
    assert lines[-1].startswith("Error:") and "power_mw" in lines[-1]


def test_ac_needs_the_low_gain_plot(pad_noise_run):
    code, lines, _ = run_post("ac", pad_noise_run)
    assert code == 1
    assert lines[-1].startswith("Error:") and "ac_noise_low.raw" in lines[-1]


# ---------------------------------------------------------------- sp

SP_FIGURES = ["s11_db", "s11_freq_ghz", "k_min", "k_freq_ghz", "delta_max", "delta_freq_ghz",
              "delta_low", "s11_low_db", "s11_low_freq_ghz", "k_low_min", "k_low_freq_ghz",
              "delta_low_max", "delta_low_freq_ghz", "s11_pad_db", "re_zin_sp",
              "re_zin_low_sp", "re_zin_gap_sp"]


def matched_pad(k):
    """Re(Zin) with port 2 open, S11 in dB from it, Rollett K and |delta| of a
    matched T pad of voltage ratio k."""
    zin = 50 * (k - 1) / (k + 1) + 100 * k / (k * k - 1)
    return zin, 20 * np.log10(abs(zin - 50) / (zin + 50)), (k * k + 1 / (k * k)) / 2, 1 / (k * k)


def sp_folder(high, low, pad, folder):
    """sp.raw, sp_low.raw and sp_pad.raw taken from three runs."""
    for run, name in ((high, "sp.raw"), (low, "sp_low.raw"), (pad, "sp_pad.raw")):
        shutil.copy(run / "sp.raw", folder / name)
    return folder


def test_sp(pad_sp_bench_grid_run, pad_sp_bench_grid_low_run, tmp_path):
    run, low = pad_sp_bench_grid_run, pad_sp_bench_grid_low_run
    code, lines, figures = run_post("sp", sp_folder(run, low, run, tmp_path))
    assert_clean(code, lines, figures, SP_FIGURES)
    zin, s11, k_factor, delta = matched_pad(np.sqrt(2.0))
    zin_low, s11_low, k_low, delta_low = matched_pad(PAD_K_LOW)
    # With port 2 open the 3.01 dB pad's input is ra + rb, 150 ohm.
    assert zin == pytest.approx(150.0)
    assert figures["re_zin_sp"] == pytest.approx(zin, rel=1e-4)
    assert figures["re_zin_low_sp"] == pytest.approx(zin_low, rel=1e-4)
    assert figures["re_zin_gap_sp"] == pytest.approx(zin - zin_low, rel=1e-4)
    assert figures["s11_pad_db"] == pytest.approx(s11, abs=1e-3)
    assert figures["s11_db"] == pytest.approx(s11, abs=1e-3)
    assert figures["s11_low_db"] == pytest.approx(s11_low, abs=1e-3)
    for mode, value in (("", k_factor), ("_low", k_low)):
        assert 2.40 <= figures[f"s11{mode}_freq_ghz"] <= 2.48
        assert figures[f"k{mode}_min"] == pytest.approx(value, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(delta, rel=1e-4)
    assert figures["delta_low"] == pytest.approx(delta, rel=1e-4)
    assert figures["delta_low_max"] == pytest.approx(delta_low, rel=1e-4)


def test_sp_refuses_a_pad_run_in_low_gain(pad_sp_bench_grid_run, pad_sp_bench_grid_low_run,
                                          tmp_path):
    run, low = pad_sp_bench_grid_run, pad_sp_bench_grid_low_run
    code, lines, _ = run_post("sp", sp_folder(run, low, low, tmp_path))
    assert code == 1
    assert lines[-1].startswith("Error:") and "sp_pad.raw" in lines[-1]
    assert "not in high gain" in lines[-1]


def test_sp_refuses_modes_of_equal_gain(pad_sp_bench_grid_run, tmp_path):
    run = pad_sp_bench_grid_run
    code, lines, _ = run_post("sp", sp_folder(run, run, run, tmp_path))
    assert code == 1
    assert lines[-1].startswith("Error:") and "not in high gain" in lines[-1]


# ---------------------------------------------------------------- tran

TRAN_PAIRS = [("tran.raw", "tran_low.raw")]


def stub_op(folder, power_mw):
    write_raw(folder / "tran_op.raw", ("frequency", [0.0]), [("power_op_mw", [power_mw])])
    return folder


def test_tran(tran_run, tmp_path):
    folder = stub_op(both_modes(tran_run, tmp_path, TRAN_PAIRS), 1.5 * 1.2 / 1.01)
    code, lines, figures = run_post("tran", folder)
    assert_clean(code, lines, figures, ["gain_db", "power_mw", "wake_us",
                                        "gain_low_db", "power_low_mw", "wake_low_us",
                                        "power_agree_pct"])
    assert figures["power_agree_pct"] == pytest.approx(1.0, rel=1e-3)
    for mode in ("", "_low"):
        assert figures[f"gain{mode}_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)
        assert figures[f"power{mode}_mw"] == pytest.approx(1.5 * 1.2, rel=1e-4)
        assert figures[f"wake{mode}_us"] == pytest.approx(20e-3 * np.log(50), abs=1e-3)


def test_tran_supply_from_environment(tran_run, tmp_path):
    folder = stub_op(both_modes(tran_run, tmp_path, TRAN_PAIRS), 1.62)
    code, lines, figures = run_post("tran", folder, SIGNOFF_VDD=1.08)
    assert code == 0, lines
    assert figures["power_mw"] == pytest.approx(1.5 * 1.08, rel=1e-4)
    assert figures["power_low_mw"] == pytest.approx(1.5 * 1.08, rel=1e-4)


def test_tran_needs_the_operating_point(tran_run, tmp_path):
    code, lines, _ = run_post("tran", both_modes(tran_run, tmp_path, TRAN_PAIRS))
    assert code == 1
    assert lines[-1].startswith("Error:") and "tran_op.raw" in lines[-1]


def test_tran_low_gain_run_is_judged_apart(tmp_path):
    stub_tran(tmp_path / "tran.raw", "i(vdd)", -1)
    stub_tran(tmp_path / "tran_low.raw", "i(vdd)", -1, vb2_tau=0.2e-6)
    code, lines, _ = run_post("tran", tmp_path)
    assert code == 1
    assert "tran_low.raw" in lines[-1] and "inside the window" in lines[-1]


def stub_tran(path, current_name, current_sign, stop=0.75e-6, vb2_tau=None):
    f_rf = 2.44e9
    time = np.linspace(0.0, stop, int(stop * f_rf * 40) + 1)
    tone = np.sin(2 * np.pi * f_rf * time)
    v_b2 = 0.8 * np.ones(time.size)
    if vb2_tau:
        v_b2 = 0.8 * (1 - np.exp(-np.clip(time - 50e-9, 0.0, None) / vb2_tau))
    return write_raw(path, ("time", time), [
        ("v(rfin)", 0.01 * tone), ("v(rfout)", 0.03 * tone),
        (current_name, current_sign * 2e-3 * np.ones(time.size)),
        ("v(xdut.xcore.vb2)", v_b2)])


def test_tran_accepts_branch_current_name(tmp_path):
    stub_tran(tmp_path / "tran.raw", "vdd#branch", -1)
    stub_tran(tmp_path / "tran_low.raw", "vdd#branch", -1)
    code, lines, figures = run_post("tran", stub_op(tmp_path, 2.4))
    assert code == 0, lines
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-9)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3), abs=1e-4)


def test_tran_window_after_the_end_of_the_run(tmp_path):
    stub_tran(tmp_path / "tran.raw", "i(vdd)", -1, stop=0.7e-6)
    code, lines, _ = run_post("tran", tmp_path)
    assert code == 1
    assert lines[-1].startswith("Error:") and "outside the data" in lines[-1]


def test_tran_rejects_a_bias_that_settles_inside_the_window(tmp_path):
    # vb2 with 0.2 us still moves by more than 1 % inside the window
    stub_tran(tmp_path / "tran.raw", "i(vdd)", -1, vb2_tau=0.2e-6)
    code, lines, _ = run_post("tran", tmp_path)
    assert code == 1
    assert lines[-1].startswith("Error:") and "inside the window" in lines[-1]


def test_tran_rejects_a_supply_that_sinks_current(tmp_path):
    stub_tran(tmp_path / "tran.raw", "i(vdd)", +1)
    code, lines, _ = run_post("tran", tmp_path)
    assert code == 1
    assert lines[-1].startswith("Error:") and "tran.raw" in lines[-1]


# ---------------------------------------------------------------- iip3

IIP3_PAIRS = [("iip3_lo.raw", "iip3_low.raw")]


def test_iip3(iip3_run, tmp_path):
    code, lines, figures = run_post("iip3", both_modes(iip3_run, tmp_path, IIP3_PAIRS))
    assert_clean(code, lines, figures, ["iip3_dbm", "iip3_hi_dbm", "im3_slope",
                                        "swing_d1_v", "swing_d2_v", "vds_m1_min_v",
                                        "iip3_low_dbm"])
    assert figures["iip3_dbm"] == pytest.approx(available_dbm(IIP3_EMF), abs=0.1)
    assert figures["iip3_low_dbm"] == figures["iip3_dbm"]
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)

    # both tones peak together at 0.1 and 0.2 us; v(rfin) is half the EMF
    x = IIP3_LEVELS["hi"]
    peak = abs(4.0 * x - 40.0 * x ** 3)
    assert figures["swing_d1_v"] == pytest.approx(0.5 * peak, rel=5e-3)
    assert figures["swing_d2_v"] == pytest.approx(0.25 * peak, rel=5e-3)
    assert figures["vds_m1_min_v"] == pytest.approx(0.6 - 0.6 * peak, rel=5e-3)


def test_iip3_levels_from_environment(iip3_run, tmp_path):
    for name in ("iip3_lo.raw", "iip3_hi.raw"):
        shutil.copy(iip3_run / name, tmp_path / name)
    shutil.copy(iip3_run / "iip3_lo.raw", tmp_path / "iip3_low.raw")
    code, lines, figures = run_post("iip3", tmp_path, SIGNOFF_IIP3_LO=IIP3_LEVELS["lo"],
                                    SIGNOFF_IIP3_HI=IIP3_LEVELS["hi"])
    assert code == 0, lines
    assert figures["iip3_dbm"] == pytest.approx(available_dbm(IIP3_EMF), abs=0.1)


def test_iip3_levels_that_disagree(iip3_run):
    code, lines, _ = run_post("iip3", iip3_run, SIGNOFF_IIP3_LO=2 * IIP3_LEVELS["lo"])
    assert code == 1
    assert lines[-1].startswith("Error:") and "disagrees" in lines[-1]


def test_iip3_without_levels(iip3_run, tmp_path):
    for name in ("iip3_lo.raw", "iip3_hi.raw"):
        shutil.copy(iip3_run / name, tmp_path / name)
    code, lines, _ = run_post("iip3", tmp_path)
    assert code == 1
    assert lines == [lines[0]] and lines[0].startswith("Error:") and "SIGNOFF_IIP3_LO" in lines[0]


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("bench, name", [("ac", "ac_noise.raw"), ("sp", "sp.raw"),
                                         ("tran", "tran.raw"), ("iip3", "iip3_lo.raw"),
                                         ("en_cycle", "en_cycle.raw")])
def test_missing_raw_file(tmp_path, bench, name):
    (tmp_path / "iip3_levels.txt").write_text("lo 0.01\nhi 0.03\n")
    code, lines, _ = run_post(bench, tmp_path)
    assert code == 1
    assert lines == [lines[0]] and lines[0].startswith("Error:") and name in lines[0]


@pytest.mark.parametrize("bench, name", [("ac", "ac_noise.raw"), ("sp", "sp.raw"),
                                         ("en_cycle", "en_cycle.raw")])
def test_garbled_raw_file(tmp_path, bench, name):
    (tmp_path / name).write_bytes(np.random.default_rng(3).bytes(5000))
    code, lines, _ = run_post(bench, tmp_path)
    assert code == 1
    assert lines[0].startswith("Error:") and name in lines[0]


def test_missing_vector(tmp_path):
    write_raw(tmp_path / "sp.raw", ("frequency", [2.44e9]), [("s_1_1", [0.1])],
              plot_name="SP Analysis")
    code, lines, _ = run_post("sp", tmp_path)
    assert code == 1
    assert lines[0].startswith("Error:") and "s_1_2" in lines[0] and "s_1_1" in lines[0]


def test_unknown_bench(tmp_path):
    code, lines, _ = run_post("dc", tmp_path)
    assert code == 1
    assert lines[0].startswith("Error:")


# ---------------------------------------------------------------- compression

F_RF         = 2.44e9
LEVELS       = [-30 + 2.5 * index for index in range(11)]
DROPS_HIGH   = [0, 0, 0, 0, 0.1, 0.3, 0.7, 1.5, 2.5, 3.5, 4.5]
DROPS_LOW    = [drop / 10 for drop in DROPS_HIGH]

# d2 swings about vdd plus an offset and s2 in antiphase about S2_DC. The
# largest d2 swing in high gain lies at -10 dBm and in low gain at -30 dBm,
# and low gain sits 0.1 V above vdd, so that there the steering units'
# vdd - s2 is the lesser VDS of M2.
VDD          = 1.2
S2_DC        = 0.35
D2_SWING     = {1: [0.05, 0.07, 0.10, 0.14, 0.20, 0.28, 0.40, 0.55, 0.70, 0.60, 0.50],
                0: [0.06, 0.05, 0.04, 0.03, 0.02, 0.02, 0.02, 0.02, 0.02, 0.02, 0.02]}
S2_SWING     = {1: [0.010 + 0.005 * index for index in range(11)],
                0: [0.060 - 0.005 * index for index in range(11)]}
D2_OFFSET    = {1: 0.0, 0: 0.1}


def emf_of(level):
    return float(np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)))


def m2_vectors(time, phase, d2_swing=0.1, s2_swing=0.01, offset=0.0):
    """d2, s2 and vdd of one run, d2 in antiphase with s2."""
    return [("v(xdut.d2)", VDD + offset - d2_swing * np.cos(phase)),
            ("v(xdut.s2)", S2_DC + s2_swing * np.cos(phase)),
            ("v(vdd)", VDD + 0 * time)]


def stub_compression(folder, gains={1: 20.0, 0: 5.0}, drops={1: DROPS_HIGH, 0: DROPS_LOW}):
    """Runs of the compression bench with set gains; d1 swings 4.5 times v(rfin)."""
    time  = np.arange(24 * 40 + 1) / (40 * F_RF)
    phase = 2 * np.pi * F_RF * time
    lines = ["* hg level_dbm emf_v"]
    for hg in (1, 0):
        for index, (level, drop) in enumerate(zip(LEVELS, drops[hg]), start=1):
            emf  = emf_of(level)
            v_in = emf / 2 * np.cos(phase)
            gain = 10 ** ((gains[hg] - drop) / 20)
            write_raw(folder / f"compression_hg{hg}_{index}.raw", ("time", time), [
                ("v(rfout)", 0.6 + gain * np.cos(phase + 0.3) * emf / 2),
                ("v(xdut.d1)", 0.6 + 4.5 * v_in), ("v(xdut.ls)", 0.1 + 0 * time),
                *m2_vectors(time, phase, D2_SWING[hg][index - 1], S2_SWING[hg][index - 1],
                            D2_OFFSET[hg])])
            lines.append(f"{hg} {level:g} {emf:.6g}")
    (folder / "compression_runs.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_compression(tmp_path):
    code, lines, figures = run_post("compression", stub_compression(tmp_path))
    assert code == 0, lines
    assert figures["drop20_db"] == pytest.approx(0.1, abs=1e-4)
    assert figures["drop20_low_db"] == pytest.approx(0.01, abs=1e-4)
    assert figures["p1db_dbm"] == pytest.approx(-15 + 0.3 / 0.8 * 2.5, abs=1e-3)
    assert figures["p1db_above_range"] == 0
    assert figures["p1db_low_dbm"] == -5
    assert figures["p1db_low_above_range"] == 1

    peak_m20 = 10 ** ((5.0 - 0.01) / 20) * emf_of(-20) / 2
    assert figures["swing_rfout_low_20_v"] == pytest.approx(peak_m20, rel=1e-3)
    assert figures["vds_m1_min_v"] == pytest.approx(0.5 - 4.5 * emf_of(-5) / 2, rel=1e-6)
    assert figures["gain_db_m27p5"] == pytest.approx(20.0, abs=1e-4)
    assert figures["gain_low_db_m5"] == pytest.approx(5.0 - 0.45, abs=1e-4)
    assert figures["swing_d1_m30"] == pytest.approx(4.5 * 0.01, rel=1e-6)
    assert figures["vds_m1_min_low_m12p5"] == pytest.approx(0.5 - 4.5 * emf_of(-12.5) / 2,
                                                             rel=1e-5)
    assert sum(name.startswith("gain_db_m") for name in figures) == 11
    assert figures["gain_drift_max_db"] == pytest.approx(0.0, abs=1e-4)

    table = [line.split(",") for line in (tmp_path / "compression_levels.csv").read_text()
             .splitlines() if not line.startswith("#")]
    assert table[0] == ["level_dbm", "mode", "gain_db", "pout_dbm", "vds_m1_min_v",
                        "swing_d1_v", "swing_rfout_v", "d2_peak_v", "vds_m2_d2_min_v",
                        "vds_m2_vdd_min_v", "vds_m2_min_v"]
    assert len(table) == 23 and table[1][:2] == ["-30", "high"] and table[12][:2] == ["-30", "low"]
    assert float(table[1][3]) == pytest.approx(-30 + 20.0, abs=1e-3)
    assert [float(value) for value in table[5][7:]] == pytest.approx(
        [1.4, 0.85 - 0.2 - 0.03, 0.85 - 0.03, 0.85 - 0.2 - 0.03], abs=1e-5)


def test_compression_peak_of_d2_and_least_vds_of_m2_at_each_level(tmp_path):
    code, lines, figures = run_post("compression", stub_compression(tmp_path))
    assert code == 0, lines

    # high gain, -20 dBm: d2 from 1.0 to 1.4 V, s2 from 0.32 to 0.38 V
    assert figures["d2_peak_m20"] == pytest.approx(1.4, abs=1e-5)
    assert figures["vds_m2_d2_min_m20"] == pytest.approx(1.0 - 0.38, abs=1e-5)
    assert figures["vds_m2_vdd_min_m20"] == pytest.approx(1.2 - 0.38, abs=1e-5)
    assert figures["vds_m2_min_m20"] == pytest.approx(0.62, abs=1e-5)

    # low gain, -30 dBm: d2 from 1.24 to 1.36 V, s2 from 0.29 to 0.41 V,
    # so the steering units' VDS is the lesser
    assert figures["d2_peak_low_m30"] == pytest.approx(1.36, abs=1e-5)
    assert figures["vds_m2_d2_min_low_m30"] == pytest.approx(1.24 - 0.41, abs=1e-5)
    assert figures["vds_m2_vdd_min_low_m30"] == pytest.approx(1.2 - 0.41, abs=1e-5)
    assert figures["vds_m2_min_low_m30"] == pytest.approx(0.79, abs=1e-5)

    assert figures["d2_peak_m10"] == pytest.approx(1.9, abs=1e-5)
    assert figures["vds_m2_min_m10"] == pytest.approx(0.85 - 0.70 - 0.05, abs=1e-5)
    assert figures["vds_m2_vdd_min_low_m5"] == pytest.approx(0.85 - 0.01, abs=1e-5)
    for name in ("d2_peak", "vds_m2_d2_min", "vds_m2_vdd_min", "vds_m2_min"):
        assert sum(bool(re.fullmatch(rf"{name}_m[0-9p]+", figure)) for figure in figures) == 11
        assert sum(bool(re.fullmatch(rf"{name}_low_m[0-9p]+", figure))
                   for figure in figures) == 11


def test_compression_largest_peak_of_d2_and_least_vds_of_m2_over_levels(tmp_path):
    code, lines, figures = run_post("compression", stub_compression(tmp_path))
    assert code == 0, lines

    # high gain: d2 peaks at -10 dBm, past the drop level, and the least
    # VDS lies there too
    assert figures["d2_peak_max_v"] == pytest.approx(1.9, abs=1e-5)
    assert figures["d2_peak_max_to20_v"] == pytest.approx(1.4, abs=1e-5)
    assert figures["vds_m2_min_v"] == pytest.approx(0.10, abs=1e-5)
    assert figures["vds_m2_min_to20_v"] == pytest.approx(0.62, abs=1e-5)

    # low gain: the largest d2 swing and the largest s2 swing lie at -30 dBm
    assert figures["d2_peak_max_low_v"] == pytest.approx(1.36, abs=1e-5)
    assert figures["d2_peak_max_low_to20_v"] == pytest.approx(1.36, abs=1e-5)
    assert figures["vds_m2_min_low_v"] == pytest.approx(0.79, abs=1e-5)
    assert figures["vds_m2_min_low_to20_v"] == pytest.approx(0.79, abs=1e-5)


@pytest.mark.parametrize("missing", ["v(xdut.d2)", "v(xdut.s2)", "v(vdd)"])
def test_compression_run_without_the_m2_vectors(tmp_path, missing):
    stub_compression(tmp_path)
    time  = np.arange(24 * 40 + 1) / (40 * F_RF)
    phase = 2 * np.pi * F_RF * time
    v_in  = emf_of(-20) / 2 * np.cos(phase)
    kept  = [pair for pair in m2_vectors(time, phase) if pair[0] != missing]
    write_raw(tmp_path / "compression_hg0_5.raw", ("time", time), [
        ("v(rfout)", 2 * v_in), ("v(xdut.d1)", 0.6 + v_in), ("v(xdut.ls)", 0 * time), *kept])
    code, lines, _ = run_post("compression", tmp_path)
    assert code == 1
    assert "compression_hg0_5.raw" in lines[-1] and missing in lines[-1]


def test_compression_gain_that_still_moves(tmp_path):
    stub_compression(tmp_path)
    time  = np.arange(24 * 40 + 1) / (40 * F_RF)
    phase = 2 * np.pi * F_RF * time
    v_in  = 0.01 * np.cos(phase)
    creep = 10 * (1 + 0.1 * time / time[-1])
    write_raw(tmp_path / "compression_hg1_2.raw", ("time", time), [
        ("v(rfout)", creep * v_in), ("v(xdut.d1)", 0.6 + v_in),
        ("v(xdut.ls)", 0 * time), *m2_vectors(time, phase)])
    code, lines, _ = run_post("compression", tmp_path)
    assert code == 1
    assert "compression_hg1_2.raw" in lines[-1] and "moves" in lines[-1]


def test_compression_gain_that_moves_deep_in_compression(tmp_path):
    stub_compression(tmp_path)
    time  = np.arange(24 * 40 + 1) / (40 * F_RF)
    phase = 2 * np.pi * F_RF * time
    v_in  = emf_of(-5) / 2 * np.cos(phase)
    creep = 5 * (1 + 0.1 * time / time[-1])
    write_raw(tmp_path / "compression_hg1_11.raw", ("time", time), [
        ("v(rfout)", creep * v_in), ("v(xdut.d1)", 0.6 + v_in),
        ("v(xdut.ls)", 0 * time), *m2_vectors(time, phase)])
    code, lines, figures = run_post("compression", tmp_path)
    assert code == 0, lines
    assert figures["gain_drift_max_db"] == pytest.approx(20 * np.log10(1.0625 / 1.0375), abs=0.01)


def test_compression_without_a_run_at_minus_20(tmp_path):
    stub_compression(tmp_path)
    path = tmp_path / "compression_runs.txt"
    path.write_text(path.read_text().replace("1 -20 ", "1 -19 ").replace("0 -20 ", "0 -19 "))
    code, lines, _ = run_post("compression", tmp_path)
    assert code == 1 and "no run at -20 dBm" in lines[-1]


def test_compression_missing_run(tmp_path):
    stub_compression(tmp_path)
    (tmp_path / "compression_hg0_11.raw").unlink()
    code, lines, _ = run_post("compression", tmp_path)
    assert code == 1 and "compression_hg0_11.raw" in lines[-1]


# ---------------------------------------------------------------- mode

EDGE = 50e-9
TAU  = 50e-9


def bump(time, size, width=20e-9):
    """size at EDGE + width, rising and falling as x e^(1 - x)."""
    x = np.clip(time - EDGE, 0.0, None) / width
    return size * x * np.exp(1 - x)


def stub_mode(path, gain_from, gain_to, vb2_droop, s2_droop, idd_peak):
    time  = np.arange(int(1.2e-6 * F_RF * 32) + 1) / (32 * F_RF)
    tone  = np.cos(2 * np.pi * F_RF * time)
    after = np.exp(-np.clip(time - EDGE, 0.0, None) / TAU)
    gain  = gain_to + (gain_from - gain_to) * after
    ripple = 0.005 * np.sin(2 * np.pi * F_RF * time)
    return write_raw(path, ("time", time), [
        ("v(rfin)", 3e-3 * tone), ("v(rfout)", 0.6 + 3e-3 * gain * tone),
        ("i(vdd)", -(1.96e-3 + bump(time, idd_peak) + 1e-4 * tone)),
        ("v(xdut.xcore.vb2)", 0.9 * (1 - bump(time, vb2_droop)) + ripple),
        ("v(xdut.s2)", 0.42 * (1 + bump(time, s2_droop)) + ripple)])


def settle_of(gain_from, gain_to, band_db=0.5):
    """Time after EDGE at which the exponential enters the band about gain_to."""
    limit = 10 ** (np.sign(gain_from - gain_to) * band_db / 20) * gain_to - gain_to
    return TAU * np.log((gain_from - gain_to) / limit)


def test_mode(tmp_path):
    high, low = 10.0, 10 ** (5 / 20)
    stub_mode(tmp_path / "mode_down.raw", high, low, 0.074, 0.05, 0.39e-3)
    stub_mode(tmp_path / "mode_up.raw", low, high, 0.086, -0.03, 0.2e-3)
    code, lines, figures = run_post("mode", tmp_path)
    assert code == 0, lines
    assert list(figures) == ["settle_us", "settle_down_us", "settle_up_us",
                             "droop_vb2_pct", "droop_vb2_down_pct", "droop_vb2_up_pct",
                             "droop_s2_pct", "droop_s2_down_pct", "droop_s2_up_pct",
                             "idd_overshoot_pct", "idd_overshoot_down_pct",
                             "idd_overshoot_up_pct"]
    assert figures["settle_down_us"] == pytest.approx(settle_of(high, low) * 1e6, abs=2e-3)
    assert figures["settle_up_us"] == pytest.approx(settle_of(low, high) * 1e6, abs=2e-3)
    assert figures["settle_us"] == max(figures["settle_down_us"], figures["settle_up_us"])
    assert figures["droop_vb2_down_pct"] == pytest.approx(7.4, abs=0.01)
    assert figures["droop_vb2_pct"] == pytest.approx(8.6, abs=0.01)
    assert figures["droop_s2_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["droop_s2_up_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["idd_overshoot_pct"] == pytest.approx(0.39 / 1.96 * 100, abs=0.02)
    assert figures["idd_overshoot_up_pct"] == pytest.approx(0.2 / 1.96 * 100, abs=0.02)


def test_mode_edge_that_steps_nothing(tmp_path):
    stub_mode(tmp_path / "mode_down.raw", 10.0, 10.0, 0.01, 0.01, 0.1e-3)
    stub_mode(tmp_path / "mode_up.raw", 1.8, 10.0, 0.01, 0.01, 0.1e-3)
    code, lines, _ = run_post("mode", tmp_path)
    assert code == 1
    assert "mode_down.raw" in lines[-1] and "steps the gain" in lines[-1]


# ---------------------------------------------------------------- enable cycle

EN_BACK = 250e-9


def stub_en_cycle(path, gain_before, gain_after, off_ua, tau=80e-9, gain_off=0.01,
                  rise_from=EN_BACK):
    """en low from 50 to 250 ns; from rise_from the gain rises to gain_after with time constant tau."""
    time  = np.arange(int(1.2e-6 * F_RF * 32) + 1) / (32 * F_RF)
    tone  = np.cos(2 * np.pi * F_RF * time)
    rise  = 1 - np.exp(-np.clip(time - rise_from, 0.0, None) / tau)
    gain  = np.where(time < 50e-9, gain_before, gain_off + (gain_after - gain_off) * rise)
    idd   = np.where((time > 60e-9) & (time < EN_BACK), off_ua * 1e-6, 1.96e-3)
    return write_raw(path, ("time", time), [
        ("v(rfin)", 3e-3 * tone), ("v(rfout)", 0.6 + 3e-3 * gain * tone),
        ("i(vdd)", -(idd + 1e-4 * tone * (time > EN_BACK)))])


def test_en_cycle(tmp_path):
    high, low = 10.0, 10 ** (-4 / 20)
    stub_en_cycle(tmp_path / "en_cycle.raw", high, low, 0.02)
    code, lines, figures = run_post("en_cycle", tmp_path)
    assert code == 0, lines
    assert list(figures) == ["gain_before_db", "gain_after_db", "step_db", "settle_us",
                             "idd_off_ua"]
    assert figures["gain_before_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["gain_after_db"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["step_db"] == pytest.approx(24.0, abs=1e-3)
    # the gain enters 0.5 dB of its final value where 1 - exp(-t / tau) = 10^(-0.5 / 20)
    settle = -80e-9 * np.log(1 - 10 ** (-0.5 / 20))
    assert figures["settle_us"] == pytest.approx(settle * 1e6, abs=5e-3)
    assert figures["idd_off_ua"] == pytest.approx(0.02, abs=1e-3)


def test_en_cycle_gain_that_rises_after_en(tmp_path):
    stub_en_cycle(tmp_path / "en_cycle.raw", 2.0, 10.0, 0.5)
    code, lines, figures = run_post("en_cycle", tmp_path)
    assert code == 0, lines
    assert figures["step_db"] == pytest.approx(-20 * np.log10(5), abs=1e-3)
    assert figures["idd_off_ua"] == pytest.approx(0.5, abs=1e-3)


def test_en_cycle_that_settles_inside_the_window(tmp_path):
    stub_en_cycle(tmp_path / "en_cycle.raw", 10.0, 1.0, 0.02, tau=10e-9, rise_from=1.12e-6)
    code, lines, _ = run_post("en_cycle", tmp_path)
    assert code == 1
    assert "en_cycle.raw" in lines[-1] and "inside the final window" in lines[-1]


def test_en_cycle_without_supply_current(tmp_path):
    time = np.arange(1000) / (32 * F_RF)
    write_raw(tmp_path / "en_cycle.raw", ("time", time),
              [("v(rfin)", np.cos(2 * np.pi * F_RF * time)), ("v(rfout)", 0 * time)])
    code, lines, _ = run_post("en_cycle", tmp_path)
    assert code == 1
    assert lines[-1].startswith("Error:") and "i(vdd)" in lines[-1]


# ---------------------------------------------------------------- tradeoff

@pytest.fixture(scope="module")
def tradeoff_run(tmp_path_factory):
    return run_deck("tradeoff_stub.sp", tmp_path_factory.mktemp("tradeoff"))


def test_tradeoff(tradeoff_run, tmp_path):
    for path in tradeoff_run.iterdir():
        shutil.copy(path, tmp_path / path.name)
    code, lines, figures = run_post("tradeoff", tmp_path)
    assert code == 0, lines
    rows = (tmp_path / "tradeoff.csv").read_text().splitlines()
    assert rows[0].startswith("#") and len(rows) == 11
    assert figures["power_mw"] == pytest.approx(0.5 * 1.2, rel=1e-9)
    expected = figures["gain_db"] / ((figures["nf_db"] - 1) * 0.6)
    assert figures["fom"] == pytest.approx(expected, rel=1e-4)
    # The pad's gain is negative, so the largest power gives the largest fom.
    assert figures["power_best_mw"] == pytest.approx(0.9 * 1.2, rel=1e-4)
    assert figures["iref_best_ua"] == pytest.approx(13, rel=1e-4)


def test_tradeoff_missing_point(tradeoff_run, tmp_path):
    for path in tradeoff_run.iterdir():
        if path.name != "tradeoff_6_noise.raw":
            shutil.copy(path, tmp_path / path.name)
    code, lines, _ = run_post("tradeoff", tmp_path)
    assert code == 1
    assert lines[-1].startswith("Error:") and "tradeoff_6_noise.raw" in lines[-1]
