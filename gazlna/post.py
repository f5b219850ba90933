# ----------------------------------------------------------------------------
# post.py: signoff figures from the bench raw files
# ----------------------------------------------------------------------------

import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from gazlna import MeasurementError, print_figures
from gazlna.noise import noise_breakdown
from gazlna.rawfile import need, read_raw
from gazlna.spectrum import (gain_db, im3_slope, peak_swing, running_mean, settle_time,
                             two_tone, window_mean, window_min)
from gazlna.twoport import (delta_at_lowest, largest_delta, least_k, network,
                            worst_s11_db)

# ---------------------------------------------------------------- files and vectors

AC_NOISE_RAW  = "ac_noise.raw"
SP_RAW        = "sp.raw"
TRAN_RAW      = "tran.raw"
IIP3_LO_RAW   = "iip3_lo.raw"
IIP3_HI_RAW   = "iip3_hi.raw"
IIP3_LEVELS   = "iip3_levels.txt"

FREQUENCY     = "frequency"
TIME          = "time"
S_PARAMETERS  = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
V_RFIN        = "v(rfin)"
V_RFOUT       = "v(rfout)"
V_VB2         = "v(xdut.xcore.vb2)"
V_D1          = "v(xdut.d1)"
V_D2          = "v(xdut.d2)"
V_LS          = "v(xdut.ls)"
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


# ---------------------------------------------------------------- benches

def post_ac(folder):
    path = folder / AC_NOISE_RAW
    vectors, _ = read_raw(path)
    result = noise_breakdown(vectors, F_RF, source=str(path))
    figures = {"nf_db": result.nf_db}
    for group, share in result.shares.items():
        figures[f"nf_share_{group}"] = share
    return figures


def post_sp(folder):
    path = folder / SP_RAW
    vectors, _ = read_raw(path)
    freqs = need(vectors, FREQUENCY, str(path))
    s = [need(vectors, name, str(path)) for name in S_PARAMETERS]
    with naming(path):
        ntw = network(freqs, *s)
        s11, s11_freq     = worst_s11_db(ntw)
        k, k_freq         = least_k(ntw)
        delta, delta_freq = largest_delta(ntw)
        delta_low, _      = delta_at_lowest(ntw)
    return {"s11_db":         s11,
            "s11_freq_ghz":   s11_freq / 1e9,
            "k_min":          k,
            "k_freq_ghz":     k_freq / 1e9,
            "delta_max":      delta,
            "delta_freq_ghz": delta_freq / 1e9,
            "delta_low":      delta_low}


def post_tran(folder):
    path = folder / TRAN_RAW
    source = str(path)
    vectors, _ = read_raw(path)
    time  = need(vectors, TIME, source)
    v_in  = need(vectors, V_RFIN, source)
    v_out = need(vectors, V_RFOUT, source)
    i_vdd = need(vectors, I_VDD, source)
    v_b2  = need(vectors, V_VB2, source)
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
        return {"iip3_dbm":     results["lo"].iip3_dbm,
                "iip3_hi_dbm":  results["hi"].iip3_dbm,
                "im3_slope":    im3_slope(results["lo"], results["hi"]),
                "swing_d1_v":   peak_swing(time, v_d1, t0, t1),
                "swing_d2_v":   peak_swing(time, v_d2, t0, t1),
                "vds_m1_min_v": window_min(time, v_d1 - v_ls, t0, t1)}


BENCHES = {"ac": post_ac, "sp": post_sp, "tran": post_tran, "iip3": post_iip3}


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
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            fields = line.split()
            if not fields or fields[0].startswith(("#", "*")):
                continue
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
