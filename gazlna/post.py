# ----------------------------------------------------------------------------
# post.py: signoff figures from the bench raw files
# ----------------------------------------------------------------------------

import csv
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from gazlna import MeasurementError, coils, print_figures, run_list, views
from gazlna.noise import noise_breakdown
from gazlna.rawfile import need, read_raw
from gazlna.spectrum import (gain_db, im3_slope, peak_swing, phasor, running_mean,
                             running_phasor, settle_time, two_tone, window_max, window_mean,
                             window_min)
from gazlna.twoport import (delta_at_lowest, largest_delta, least_k, network,
                            real_zin_at, s21_db_at, worst_s11_db)

# ---------------------------------------------------------------- files and vectors

AC_NOISE_RAW  = "ac_noise.raw"
AC_LOW_RAW    = "ac_noise_low.raw"
AC_PAD_RAW    = "ac_noise_pad.raw"
AC_GAIN_RAW   = "ac_gain.raw"
SP_RAW        = "sp.raw"
SP_LOW_RAW    = "sp_low.raw"
SP_PAD_RAW    = "sp_pad.raw"
TRAN_RAW      = "tran.raw"
TRAN_LOW_RAW  = "tran_low.raw"
TRAN_OP_RAW   = "tran_op.raw"
IIP3_LO_RAW   = "iip3_lo.raw"
IIP3_HI_RAW   = "iip3_hi.raw"
IIP3_LOW_RAW  = "iip3_low.raw"
IIP3_LEVELS   = "iip3_levels.txt"
COMP_RUNS     = "compression_runs.txt"
COMP_RAW      = "compression_hg{hg}_{index}.raw"
COMP_CSV      = "compression_levels.csv"
MODE_DOWN_RAW = "mode_down.raw"
MODE_UP_RAW   = "mode_up.raw"
EN_CYCLE_RAW  = "en_cycle.raw"
TRADEOFF_RAW  = "tradeoff_{index}.raw"
TRADEOFF_NOISE_RAW = "tradeoff_{index}_noise.raw"
TRADEOFF_CSV  = "tradeoff.csv"
ESD_RAW       = "esd_{level}.raw"

FREQUENCY     = "frequency"
TIME          = "time"
S_PARAMETERS  = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
V_RFIN        = "v(rfin)"
V_RFOUT       = "v(rfout)"
V_VB2         = "v(xdut.xcore.vb2)"
V_S2          = "v(xdut.s2)"
V_D1          = "v(xdut.d1)"
V_D2          = "v(xdut.d2)"
V_LS          = "v(xdut.ls)"
V_G1          = "v(xdut.xcore.xinput.g1)"
V_VDD         = "v(vdd)"
I_ESD_VDD     = "i(@d.xdut.xesdp.diodevdd_2kv[id])"
I_ESD_VSS     = "i(@d.xdut.xesdn.diodevss_2kv[id])"
I_VDD         = ("i(vdd)", "vdd#branch")

ENV_DIR       = "SIGNOFF_DIR"
ENV_VDD       = "SIGNOFF_VDD"
ENV_IIP3_LO   = "SIGNOFF_IIP3_LO"      # EMF amplitude per tone, V
ENV_IIP3_HI   = "SIGNOFF_IIP3_HI"

# ---------------------------------------------------------------- bench settings

F_RF          = 2.44e9                 # Hz
F_TONE1       = 2.44e9                 # Hz
F_TONE2       = 2.45e9                 # Hz
VDD_DEFAULT   = 1.2                    # V
EN_RISE       = 50e-9                  # s
TRAN_WINDOW   = (0.6e-6, 0.75e-6)      # s, 366 cycles of F_RF
IIP3_WINDOW   = (0.1e-6, 0.2e-6)       # s, one period of the tone spacing
SMOOTH_CYCLES = 10                     # RF cycles in the supply current mean
IDD_BAND      = 0.02                   # relative
VB2_BAND      = 0.01                   # relative
MODES         = {1: "high", 0: "low"}  # hg level, mode

COMP_WINDOW   = (12 / F_RF, 24 / F_RF) # s, whole cycles after the tone has settled
COMP_DRIFT    = 0.05                   # dB, largest gain change between the window halves
COMP_DROP     = 1.0                    # dB, compression point
COMP_SMALL    = -30.0                  # dBm, small-signal level
COMP_DROP_AT  = -20.0                  # dBm, level of the gain drop figure

MODE_EDGE     = 50e-9                  # s, hg edge
MODE_BEFORE   = (25e-9, 50e-9)         # s, 61 cycles before the edge
MODE_FINAL    = (1.1e-6, 1.2e-6)       # s, 244 cycles at the end of the run
MODE_CYCLES   = 10                     # RF cycles in the sliding gain
MODE_BAND     = 0.5                    # dB, settled gain
MODE_STEP     = 3.0                    # dB, least gain step that proves the edge

ESD_LEVELS    = ("p5", "p10")          # +5 and +10 dBm available
ESD_WINDOW    = (80e-9, 100e-9)        # s, after Cin has charged through Rb

TRADEOFF_POINTS  = 9                   # iref from 5 to 20 uA, geometric
TRADEOFF_NOMINAL = 4                   # index of the nominal 10 uA

EN_OFF        = (200e-9, 245e-9)       # s, en low, after hg has fallen at 150 ns
EN_BACK       = 250e-9                 # s, en rises with hg low


# ---------------------------------------------------------------- benches

def post_ac(folder):
    figures = {}
    for mode, name in (("", AC_NOISE_RAW), ("_low", AC_LOW_RAW)):
        path = folder / name
        vectors, _ = read_raw(path)
        result = noise_breakdown(vectors, F_RF, source=str(path))
        figures[f"nf{mode}_db"] = result.nf_db
        for group, share in result.shares.items():
            figures[f"nf{mode}_share_{group}"] = share
        # gazlna alone, without the mixer fixture's own noise: the figure
        # that its Touchstone view must give at 50 ohm
        figures[f"nf_block{mode}_db"] = float(10.0 * np.log10(result.factor - result.shares["mixer"]))

    path = folder / AC_PAD_RAW
    vectors, _ = read_raw(path)
    figures["nf_pad_db"] = noise_breakdown(vectors, F_RF, source=str(path)).nf_db

    path = folder / AC_GAIN_RAW
    vectors, _ = read_raw(path)
    with naming(path):
        gain  = float(np.real(need(vectors, "gain_db", str(path))[0]))
        power = float(np.real(need(vectors, "power_mw", str(path))[0]))
        figures["fom"] = figure_of_merit(gain, figures["nf_db"], power)
    return figures


def post_sp(folder):
    ntw = sp_network(folder / SP_RAW)
    low = sp_network(folder / SP_LOW_RAW)
    with naming(folder / SP_RAW):
        s11, s11_freq     = worst_s11_db(ntw)
        k, k_freq         = least_k(ntw)
        delta, delta_freq = largest_delta(ntw)
        delta_low, _      = delta_at_lowest(ntw)
    with naming(folder / SP_LOW_RAW):
        s11_l, s11_l_freq     = worst_s11_db(low)
        k_l, k_l_freq         = least_k(low)
        delta_l, delta_l_freq = largest_delta(low)
    pad = sp_network(folder / SP_PAD_RAW)
    with naming(folder / SP_PAD_RAW):
        check_high_gain(ntw, low, pad)
        s11_pad, _ = worst_s11_db(pad)
    with naming(folder / SP_RAW):
        re_zin = real_zin_at(ntw, F_RF)
    with naming(folder / SP_LOW_RAW):
        re_zin_low = real_zin_at(low, F_RF)
    return {"s11_db":             s11,
            "s11_freq_ghz":       s11_freq / 1e9,
            "k_min":              k,
            "k_freq_ghz":         k_freq / 1e9,
            "delta_max":          delta,
            "delta_freq_ghz":     delta_freq / 1e9,
            "delta_low":          delta_low,
            "s11_low_db":         s11_l,
            "s11_low_freq_ghz":   s11_l_freq / 1e9,
            "k_low_min":          k_l,
            "k_low_freq_ghz":     k_l_freq / 1e9,
            "delta_low_max":      delta_l,
            "delta_low_freq_ghz": delta_l_freq / 1e9,
            "s11_pad_db":         s11_pad,
            "re_zin_sp":          re_zin,
            "re_zin_low_sp":      re_zin_low,
            "re_zin_gap_sp":      re_zin - re_zin_low}


def check_high_gain(high, low, run, frequency=F_RF):
    """Refuse a run whose |S21| is not nearer the high-gain run's than the low-gain run's.

    The pad run restores hg in the deck's control language, which leaves a
    source unchanged when it cannot evaluate the new value.
    """
    s21_high, s21_low, s21_run = (s21_db_at(ntw, frequency) for ntw in (high, low, run))
    if not abs(s21_run - s21_high) < abs(s21_run - s21_low):
        raise MeasurementError(
            f"S21 at {frequency / 1e9:.4g} GHz is {s21_run:.3f} dB, not nearer the high-gain "
            f"run's {s21_high:.3f} dB than the low-gain run's {s21_low:.3f} dB, "
            f"so the run is not in high gain")


def sp_network(path):
    vectors, _ = read_raw(path)
    freqs = need(vectors, FREQUENCY, str(path))
    s = [need(vectors, name, str(path)) for name in S_PARAMETERS]
    with naming(path):
        return network(freqs, *s)


def post_tran(folder):
    high = tran_figures(folder / TRAN_RAW)
    low  = tran_figures(folder / TRAN_LOW_RAW)
    path = folder / TRAN_OP_RAW
    vectors, _ = read_raw(path)
    with naming(path):
        power_op = float(np.real(need(vectors, "power_op_mw", str(path))[0]))
    if not power_op > 0:
        raise MeasurementError(f"{path}: operating-point power {power_op} mW is not positive")
    return {"gain_db":      high["gain_db"],
            "power_mw":     high["power_mw"],
            "wake_us":      high["wake_us"],
            "gain_low_db":  low["gain_db"],
            "power_low_mw": low["power_mw"],
            "wake_low_us":  low["wake_us"],
            "power_agree_pct": 100.0 * (high["power_mw"] / power_op - 1.0)}


def waveforms(path, *names):
    """The time axis and the named vectors of a transient raw file."""
    vectors, _ = read_raw(path)
    return [need(vectors, name, str(path)) for name in (TIME, *names)]


def tran_figures(path):
    time, v_in, v_out, i_vdd, v_b2 = waveforms(path, V_RFIN, V_RFOUT, I_VDD, V_VB2)
    vdd   = env_float(ENV_VDD, VDD_DEFAULT)
    t0, t1 = TRAN_WINDOW

    with naming(path):
        # ngspice counts a source current as negative while it delivers power
        power_mw = -window_mean(time, i_vdd, t0, t1) * vdd * 1e3
        if not power_mw > 0:
            raise MeasurementError(f"supply draws no power ({power_mw:.6g} mW)")

        # The window must follow the wake-up, or gain and power are taken
        # while the bias still moves.
        awake = wake_time(time, i_vdd, v_b2)
        if awake > t0:
            raise MeasurementError(
                f"supply current and vb2 settle at {awake * 1e6:.4g} us, inside the "
                f"window from {t0 * 1e6:.4g} to {t1 * 1e6:.4g} us")

        return {"gain_db":  gain_db(time, v_in, v_out, F_RF, t0, t1),
                "power_mw": power_mw,
                "wake_us":  (awake - EN_RISE) * 1e6}


def wake_time(time, i_vdd, v_b2):
    """Time after which the smoothed supply current and vb2 stay in their bands."""
    t0, t1 = TRAN_WINDOW

    centres, smooth = running_mean(time, i_vdd, F_RF, SMOOTH_CYCLES, t1)
    final = (centres >= t0) & (centres <= t1)
    if not np.any(final):
        raise MeasurementError("no smoothed supply current in the final window")
    i_settle = settle_time(centres, smooth, np.mean(smooth[final]), IDD_BAND, EN_RISE, t1)

    v_final  = window_mean(time, v_b2, t0, t1)
    v_settle = settle_time(time, v_b2, v_final, VB2_BAND, EN_RISE, t1)
    return max(i_settle, v_settle)


def post_iip3(folder):
    levels = iip3_levels(folder)
    t0, t1 = IIP3_WINDOW

    runs, results = {}, {}
    for level, name in (("lo", IIP3_LO_RAW), ("hi", IIP3_HI_RAW)):
        path = folder / name
        runs[level], _ = read_raw(path)
        time  = need(runs[level], TIME, str(path))
        v_out = need(runs[level], V_RFOUT, str(path))
        with naming(path):
            results[level] = two_tone(time, v_out, F_TONE1, F_TONE2, t0, t1, levels[level])

    # swings and least VDS of M1 at the high level
    path = folder / IIP3_HI_RAW
    time = need(runs["hi"], TIME, str(path))
    v_d1 = need(runs["hi"], V_D1, str(path))
    v_d2 = need(runs["hi"], V_D2, str(path))
    v_ls = need(runs["hi"], V_LS, str(path))
    with naming(path):
        figures = {"iip3_dbm":     results["lo"].iip3_dbm,
                   "iip3_hi_dbm":  results["hi"].iip3_dbm,
                   "im3_slope":    im3_slope(results["lo"], results["hi"]),
                   "swing_d1_v":   peak_swing(time, v_d1, t0, t1),
                   "swing_d2_v":   peak_swing(time, v_d2, t0, t1),
                   "vds_m1_min_v": window_min(time, v_d1 - v_ls, t0, t1)}

    # low gain at the lo level
    path = folder / IIP3_LOW_RAW
    low, _ = read_raw(path)
    time  = need(low, TIME, str(path))
    v_out = need(low, V_RFOUT, str(path))
    with naming(path):
        figures["iip3_low_dbm"] = two_tone(time, v_out, F_TONE1, F_TONE2, t0, t1,
                                           levels["lo"]).iip3_dbm
    return figures


def post_compression(folder):
    runs = compression_runs(folder)
    rows = {hg: [compression_level(folder, hg, index, level, emf)
                 for index, level, emf in runs[hg]] for hg in MODES}
    write_compression_csv(folder / COMP_CSV, rows)

    figures = {}
    for hg, suffix in ((1, ""), (0, "_low")):
        levels = [row["level_dbm"] for row in rows[hg]]
        gains  = [row["gain_db"] for row in rows[hg]]
        small  = gains[levels.index(COMP_SMALL)]
        figures[f"drop20{suffix}_db"] = small - gains[levels.index(COMP_DROP_AT)]
        p1db, above = compression_point(levels, gains, COMP_DROP)
        figures[f"p1db{suffix}_dbm"]         = p1db
        figures[f"p1db{suffix}_above_range"] = float(above)

    low_at = [row["level_dbm"] for row in rows[0]].index(COMP_DROP_AT)
    figures["swing_rfout_low_20_v"] = rows[0][low_at]["swing_rfout_v"]
    figures["vds_m1_min_v"] = min(row["vds_m1_min_v"] for hg in MODES for row in rows[hg])
    figures["gain_drift_max_db"] = max(abs(row["drift_db"]) for hg in MODES for row in rows[hg])

    # peak of d2 and least VDS of M2, up to the drop level and over all levels
    for hg, suffix in ((1, ""), (0, "_low")):
        for span, rows_in in (("", rows[hg]),
                              ("_to20", [row for row in rows[hg]
                                         if row["level_dbm"] <= COMP_DROP_AT])):
            figures[f"d2_peak_max{suffix}{span}_v"] = max(row["d2_peak_v"] for row in rows_in)
            figures[f"vds_m2_min{suffix}{span}_v"]  = min(row["vds_m2_min_v"] for row in rows_in)

    for high, low in zip(rows[1], rows[0]):
        tag = level_tag(high["level_dbm"])
        figures[f"gain_db_{tag}"]            = high["gain_db"]
        figures[f"gain_low_db_{tag}"]        = low["gain_db"]
        figures[f"vds_m1_min_{tag}"]         = high["vds_m1_min_v"]
        figures[f"vds_m1_min_low_{tag}"]     = low["vds_m1_min_v"]
        figures[f"swing_d1_{tag}"]           = high["swing_d1_v"]
        figures[f"swing_d1_low_{tag}"]       = low["swing_d1_v"]
        figures[f"swing_rfout_{tag}"]        = high["swing_rfout_v"]
        figures[f"swing_rfout_low_{tag}"]    = low["swing_rfout_v"]
        figures[f"d2_peak_{tag}"]            = high["d2_peak_v"]
        figures[f"d2_peak_low_{tag}"]        = low["d2_peak_v"]
        figures[f"vds_m2_d2_min_{tag}"]      = high["vds_m2_d2_min_v"]
        figures[f"vds_m2_d2_min_low_{tag}"]  = low["vds_m2_d2_min_v"]
        figures[f"vds_m2_vdd_min_{tag}"]     = high["vds_m2_vdd_min_v"]
        figures[f"vds_m2_vdd_min_low_{tag}"] = low["vds_m2_vdd_min_v"]
        figures[f"vds_m2_min_{tag}"]         = high["vds_m2_min_v"]
        figures[f"vds_m2_min_low_{tag}"]     = low["vds_m2_min_v"]
    return figures


def compression_runs(folder):
    """(index, level in dBm, EMF amplitude in V) of each run, by hg level."""
    path = folder / COMP_RUNS
    runs = {hg: [] for hg in MODES}
    for number, line, fields in run_list(path):
        try:
            hg, level, emf = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: expected 'hg level_dbm emf', "
                                   f"got {line!r}") from None
        if len(fields) != 3 or hg not in MODES or not emf > 0:
            raise MeasurementError(f"{path}:{number}: expected 'hg level_dbm emf', got {line!r}")
        runs[hg].append((len(runs[hg]) + 1, level, emf))

    levels = {hg: [level for _, level, _ in runs[hg]] for hg in MODES}
    if levels[1] != levels[0]:
        raise MeasurementError(f"{path}: the two modes ran different levels")
    if len(levels[1]) < 2 or np.any(np.diff(levels[1]) <= 0):
        raise MeasurementError(f"{path}: levels {levels[1]} do not rise")
    for level in (COMP_SMALL, COMP_DROP_AT):
        if level not in levels[1]:
            raise MeasurementError(f"{path}: no run at {level:g} dBm")
    return runs


def compression_level(folder, hg, index, level, emf):
    """Gain, least VDS of M1 and M2, peak of d2 and swings of one run, over COMP_WINDOW."""
    path = folder / COMP_RAW.format(hg=hg, index=index)
    source = str(path)
    vectors, _ = read_raw(path)
    time  = need(vectors, TIME, source)
    v_out = need(vectors, V_RFOUT, source)
    v_d1  = need(vectors, V_D1, source)
    v_ls  = need(vectors, V_LS, source)
    v_d2  = need(vectors, V_D2, source)
    v_s2  = need(vectors, V_S2, source)
    v_vdd = need(vectors, V_VDD, source)
    t0, t1 = COMP_WINDOW
    middle = (t0 + t1) / 2

    with naming(path):
        # The gain is taken against the available input, half the EMF.
        halves = [abs(phasor(time, v_out, F_RF, start, stop)) / (emf / 2)
                  for start, stop in ((t0, middle), (middle, t1))]
        # Deep in compression the rectified current of M1 still moves the
        # gain, so the settled gain is demanded up to the drop level only.
        drift = float(20.0 * np.log10(halves[1] / halves[0]))
        if level <= COMP_DROP_AT and abs(drift) > COMP_DRIFT:
            raise MeasurementError(f"gain at {level:g} dBm moves by {drift:.3g} dB "
                                   "between the halves of the window")
        gain = float(20.0 * np.log10(abs(phasor(time, v_out, F_RF, t0, t1)) / (emf / 2)))

        # The main and high-gain units drain into d2, the steering units
        # into vdd, and all of them share s2.
        vds_m2_d2  = window_min(time, v_d2 - v_s2, t0, t1)
        vds_m2_vdd = window_min(time, v_vdd - v_s2, t0, t1)
        return {"level_dbm":        level,
                "mode":             MODES[hg],
                "gain_db":          gain,
                "pout_dbm":         level + gain,
                "vds_m1_min_v":     window_min(time, v_d1 - v_ls, t0, t1),
                "swing_d1_v":       peak_swing(time, v_d1, t0, t1),
                "swing_rfout_v":    peak_swing(time, v_out, t0, t1),
                "d2_peak_v":        window_max(time, v_d2, t0, t1),
                "vds_m2_d2_min_v":  vds_m2_d2,
                "vds_m2_vdd_min_v": vds_m2_vdd,
                "vds_m2_min_v":     min(vds_m2_d2, vds_m2_vdd),
                "drift_db":         drift}


def compression_point(levels, gains, drop=COMP_DROP):
    """Input level at which the gain has fallen by drop from the first level.

    Interpolated linearly in dB between levels. Returns (level, False), or
    (last level, True) when the gain has not fallen that far.
    """
    falls = gains[0] - np.asarray(gains, dtype=float)
    for index in range(1, len(levels)):
        if falls[index] >= drop:
            share = (drop - falls[index - 1]) / (falls[index] - falls[index - 1])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1])), False
    return float(levels[-1]), True


def level_tag(level):
    """Figure suffix of a level in dBm: -27.5 gives m27p5."""
    sign = "m" if level < 0 else "p"
    return sign + f"{abs(level):g}".replace(".", "p")


def write_compression_csv(path, rows):
    columns = ["level_dbm", "mode", "gain_db", "pout_dbm", "vds_m1_min_v",
               "swing_d1_v", "swing_rfout_v", "d2_peak_v", "vds_m2_d2_min_v",
               "vds_m2_vdd_min_v", "vds_m2_min_v"]
    with open(path, "w", newline="") as stream:
        stream.write("# generated by python -m gazlna.post compression; "
                     "pout_dbm is the fundamental at rfout in 50 ohm; "
                     "vds_m2_d2_min_v is d2 - s2, vds_m2_vdd_min_v is vdd - s2\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        for hg in MODES:
            for row in rows[hg]:
                writer.writerow([row["mode"] if name == "mode" else f"{row[name]:.6g}"
                                 for name in columns])


def post_mode(folder):
    edges = {"down": mode_edge(folder / MODE_DOWN_RAW), "up": mode_edge(folder / MODE_UP_RAW)}
    figures = {}
    for key, unit in (("settle", "us"), ("droop_vb2", "pct"), ("droop_s2", "pct"),
                      ("idd_overshoot", "pct")):
        figures[f"{key}_{unit}"] = max(edge[key] for edge in edges.values())
        for direction, edge in edges.items():
            figures[f"{key}_{direction}_{unit}"] = edge[key]
    return figures


def mode_edge(path):
    """Settle time, droops of vb2 and s2 and supply overshoot of one hg edge."""
    time, v_in, v_out, v_b2, v_s2, i_vdd = waveforms(path, V_RFIN, V_RFOUT, V_VB2, V_S2, I_VDD)
    t_end = MODE_FINAL[1]

    with naming(path):
        before = gain_db(time, v_in, v_out, F_RF, *MODE_BEFORE)
        final  = gain_db(time, v_in, v_out, F_RF, *MODE_FINAL)
        if abs(final - before) < MODE_STEP:
            raise MeasurementError(f"the hg edge steps the gain by {final - before:.3g} dB, "
                                   f"under {MODE_STEP:g} dB")

        settled = gain_settled(time, v_in, v_out, final, MODE_EDGE)
        return {"settle":        (settled - MODE_EDGE) * 1e6,
                "droop_vb2":     droop_pct(time, v_b2, MODE_BEFORE, MODE_EDGE, t_end),
                "droop_s2":      droop_pct(time, v_s2, MODE_BEFORE, MODE_EDGE, t_end),
                "idd_overshoot": overshoot_pct(time, -np.asarray(i_vdd), MODE_EDGE, MODE_FINAL)}


def gain_settled(time, v_in, v_out, final, t_start):
    """Time after t_start from which the sliding gain stays within MODE_BAND of final."""
    centres, x_in  = running_phasor(time, v_in, F_RF, MODE_CYCLES, MODE_FINAL[1])
    _,       x_out = running_phasor(time, v_out, F_RF, MODE_CYCLES, MODE_FINAL[1])
    gain = 20.0 * np.log10(np.abs(x_out) / np.abs(x_in))
    settled = settle_after(centres, gain, final, MODE_BAND, t_start)
    if settled > MODE_FINAL[0]:
        raise MeasurementError(f"gain leaves its {MODE_BAND:g} dB band at "
                               f"{settled * 1e6:.4g} us, inside the final window")
    return settled


def post_en_cycle(folder):
    """Gain before en falls and after it rises again, with hg changed while en was low."""
    path = folder / EN_CYCLE_RAW
    time, v_in, v_out, i_vdd = waveforms(path, V_RFIN, V_RFOUT, I_VDD)

    with naming(path):
        before  = gain_db(time, v_in, v_out, F_RF, *MODE_BEFORE)
        after   = gain_db(time, v_in, v_out, F_RF, *MODE_FINAL)
        settled = gain_settled(time, v_in, v_out, after, EN_BACK)
        return {"gain_before_db": before,
                "gain_after_db":  after,
                "step_db":        before - after,
                "settle_us":      (settled - EN_BACK) * 1e6,
                "idd_off_ua":     -window_mean(time, i_vdd, *EN_OFF) * 1e6}


def settle_after(time, values, final, band, t_start):
    """Last time after t_start at which values lie more than band from final."""
    time   = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    outside = (time >= t_start) & (np.abs(values - final) > band)
    if not np.any(outside):
        return float(t_start)
    return float(time[np.nonzero(outside)[0][-1]])


def droop_pct(time, values, before, t_start, t_end):
    """Largest departure of the one-cycle mean after t_start from its mean over before, in %."""
    reference = window_mean(time, values, *before)
    if reference == 0:
        raise MeasurementError("the value before the edge is zero")
    centres, smooth = running_mean(time, values, F_RF, 1, t_end)
    after = centres >= t_start
    if not np.any(after):
        raise MeasurementError("no data after the edge")
    return float(np.max(np.abs(smooth[after] - reference)) / abs(reference) * 100.0)


def overshoot_pct(time, values, t_start, final):
    """Peak of the one-cycle mean after t_start over its mean over final, in %."""
    settled = window_mean(time, values, *final)
    if not settled > 0:
        raise MeasurementError(f"final value {settled:.6g} is not positive")
    centres, smooth = running_mean(time, values, F_RF, 1, final[1])
    after = centres >= t_start
    if not np.any(after):
        raise MeasurementError("no data after the edge")
    return float((np.max(smooth[after]) / settled - 1.0) * 100.0)


def post_tradeoff(folder):
    """Power, gain, NF, S11 and figure of merit at each reference current."""
    rows = [tradeoff_point(folder, index) for index in range(TRADEOFF_POINTS)]
    write_tradeoff_csv(folder / TRADEOFF_CSV, rows)
    best = max(rows, key=lambda row: row["fom"])
    nominal = rows[TRADEOFF_NOMINAL]
    return {"power_mw":      nominal["power_mw"],
            "gain_db":       nominal["gain_db"],
            "nf_db":         nominal["nf_db"],
            "fom":           nominal["fom"],
            "fom_best":      best["fom"],
            "power_best_mw": best["power_mw"],
            "iref_best_ua":  best["iref_ua"]}


def tradeoff_point(folder, index):
    path = folder / TRADEOFF_RAW.format(index=index)
    vectors, _ = read_raw(path)
    with naming(path):
        v_in  = need(vectors, V_RFIN, str(path))[0]
        v_out = need(vectors, V_RFOUT, str(path))[0]
        idd   = float(np.real(need(vectors, "idd_ma", str(path))[0]))
        vdd   = float(np.real(need(vectors, "vdd_v", str(path))[0]))
        iref  = float(np.real(need(vectors, "iref_ua", str(path))[0]))
    noise_path = folder / TRADEOFF_NOISE_RAW.format(index=index)
    noise, _ = read_raw(noise_path)
    nf_db = noise_breakdown(noise, F_RF, source=str(noise_path)).nf_db
    zin   = 50.0 * v_in / (1.0 - v_in)
    gain  = float(20.0 * np.log10(abs(v_out / v_in)))
    power = idd * vdd
    return {"iref_ua":  iref,
            "power_mw": power,
            "gain_db":  gain,
            "nf_db":    nf_db,
            "s11_db":   float(20.0 * np.log10(abs((zin - 50.0) / (zin + 50.0)))),
            "re_zin":   float(np.real(zin)),
            "fom":      figure_of_merit(gain, nf_db, power)}


def figure_of_merit(gain_db, nf_db, power_mw):
    """Gain in dB over (NF in dB less 1) times power in mW."""
    if not nf_db > 1.0 or not power_mw > 0.0:
        raise MeasurementError(
            f"figure of merit undefined for NF {nf_db:.3f} dB and power {power_mw:.4f} mW")
    return gain_db / ((nf_db - 1.0) * power_mw)


def write_tradeoff_csv(path, rows):
    names = list(rows[0])
    with open(path, "w", newline="") as handle:
        handle.write("# gazlna.post tradeoff: one row a reference current, high gain\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" for name in names})


def post_esd(folder):
    """Peak gate-source and gate-drain voltages of M1 and the ESD pair's currents."""
    figures = {}
    for level in ESD_LEVELS:
        path = folder / ESD_RAW.format(level=level)
        time, g1, d1, ls, i_vdd_diode, i_vss_diode = waveforms(
            path, V_G1, V_D1, V_LS, I_ESD_VDD, I_ESD_VSS)
        with naming(path):
            inside = (time >= ESD_WINDOW[0]) & (time <= ESD_WINDOW[1])
            if not inside.any() or time[-1] < ESD_WINDOW[1] * (1 - 1e-9):
                raise MeasurementError(f"window {ESD_WINDOW} s lies outside the data")
            vgs = (g1 - ls)[inside]
            vgd = (g1 - d1)[inside]
            figures[f"vgs_max_{level}_v"]   = float(vgs.max())
            figures[f"vgs_min_{level}_v"]   = float(vgs.min())
            figures[f"vgd_max_{level}_v"]   = float(vgd.max())
            figures[f"vds_max_{level}_v"]   = float((d1 - ls)[inside].max())
            figures[f"i_esd_vdd_{level}_ma"] = float(np.abs(i_vdd_diode[inside]).max() * 1e3)
            figures[f"i_esd_vss_{level}_ma"] = float(np.abs(i_vss_diode[inside]).max() * 1e3)
    return figures


BENCHES = {"ac": post_ac, "sp": post_sp, "tran": post_tran, "iip3": post_iip3,
           "compression": post_compression, "mode": post_mode, "en_cycle": post_en_cycle,
           "tradeoff": post_tradeoff, "esd": post_esd,
           "coils": coils.post, "views": views.post}


# ---------------------------------------------------------------- settings

@contextmanager
def naming(path):
    """Put the file name in front of a measurement error that lacks it."""
    try:
        yield
    except MeasurementError as error:
        if str(path) in str(error):
            raise
        raise MeasurementError(f"{path}: {error}") from None


def env_float(name, default):
    text = os.environ.get(name, "").strip()
    if not text:
        return default
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"environment {name}={text!r} is not a number") from None


def iip3_levels(folder):
    """EMF amplitude per tone of the lo and hi runs, in volts.

    The environment takes precedence over iip3_levels.txt; when both are
    given they must agree.
    """
    levels = {}
    path = folder / IIP3_LEVELS
    if path.is_file():
        for number, line, fields in run_list(path):
            if len(fields) != 2 or fields[0].lower() not in ("lo", "hi"):
                raise MeasurementError(f"{path}:{number}: expected 'lo A' or 'hi A', got {line!r}")
            try:
                levels[fields[0].lower()] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {fields[1]!r} is not a number") from None

    for level, name in (("lo", ENV_IIP3_LO), ("hi", ENV_IIP3_HI)):
        value = env_float(name, None)
        if value is None:
            continue
        if level in levels and not math.isclose(levels[level], value, rel_tol=1e-9):
            raise MeasurementError(
                f"environment {name}={value} disagrees with {path} ({level} {levels[level]})")
        levels[level] = value

    for level, name in (("lo", ENV_IIP3_LO), ("hi", ENV_IIP3_HI)):
        if level not in levels:
            raise MeasurementError(f"no {level} tone level: set {name} or write '{level} A' in {path}")
        if not levels[level] > 0:
            raise MeasurementError(f"{level} tone level {levels[level]} V is not positive")
    return levels


# ---------------------------------------------------------------- entry point

def run(bench, folder):
    if bench not in BENCHES:
        raise MeasurementError(f"unknown bench {bench!r}; expected one of {', '.join(BENCHES)}")
    figures = BENCHES[bench](Path(folder))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{bench}: figure {name} is not finite ({value})")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def measure():
        if len(argv) != 1:
            raise MeasurementError(f"usage: python -m gazlna.post {{{'|'.join(BENCHES)}}}")
        return run(argv[0], os.environ.get(ENV_DIR) or ".")

    return print_figures(measure)


if __name__ == "__main__":
    sys.exit(main())
