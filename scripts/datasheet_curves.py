# ----------------------------------------------------------------------------
# datasheet_curves.py: bench curves read for the plots
# ----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy as np

# datasheet_runs puts the repository on sys.path, so it comes ahead of gazlna
from datasheet_runs import AGREEMENT, DatasheetError
from gazlna import MeasurementError
from gazlna.post import (F_TONE1, F_TONE2, FREQUENCY, IIP3_HI_RAW, IIP3_LEVELS, IIP3_LO_RAW,
                         IIP3_WINDOW, S_PARAMETERS, SP_LOW_RAW, SP_RAW, TIME, V_RFOUT, iip3_levels)
from gazlna.rawfile import need, read_raw
from gazlna.spectrum import two_tone
from gazlna.twoport import delta, gamma_in_open, network, rollett_k, worst_s11_db

# ---------------------------------------------------------------- curve files

# model bench
MODEL_BAND    = "model_band.csv"
MODEL_TONES   = "model_two_tone.csv"
MODEL_LOW     = "low"                          # the model's low-gain subfolder
BAND_COLUMNS  = ["frequency_ghz", "model_gain_db", "model_nf_db",
                 "transistor_gain_db", "transistor_nf_db"]
TONE_COLUMNS  = ["tone_dbm", "fundamental_dbv", "im3_dbv", "one_tone_dbv"]

# compression bench
COMPRESSION_CSV     = "compression_levels.csv"
COMPRESSION_COLUMNS = ["level_dbm", "mode", "gain_db", "pout_dbm", "vds_m1_min_v",
                       "swing_d1_v", "swing_rfout_v", "d2_peak_v", "vds_m2_d2_min_v",
                       "vds_m2_vdd_min_v", "vds_m2_min_v"]
COMPRESSION_LEVELS  = np.arange(-30.0, -4.99, 2.5)      # dBm, available
MODES               = ("high", "low")
DROP_LEVEL          = -20.0                             # dBm

# trade-off bench
TRADEOFF_COLUMNS = ["iref_ua", "power_mw", "gain_db", "nf_db", "s11_db", "re_zin", "fom"]
NOMINAL_IREF_UA  = 10.0                                 # uA, the bench's nominal point

# ---------------------------------------------------------------- compression

def read_compression(folder):
    """The compression bench's levels of both modes, each sorted by level."""
    path = Path(folder) / COMPRESSION_CSV
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with open(path, newline="") as handle:
        # the bench writes a comment line above the header
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames != COMPRESSION_COLUMNS:
            raise DatasheetError(f"{path}: columns are {reader.fieldnames}, "
                                 f"expected {COMPRESSION_COLUMNS}")
        lines = list(reader)
    numeric = [column for column in COMPRESSION_COLUMNS if column != "mode"]
    rows = {mode: [] for mode in MODES}
    for number, line in enumerate(lines, start=2):
        if line["mode"] not in MODES:
            raise DatasheetError(f"{path}:{number}: mode {line['mode']!r} is neither high nor low")
        try:
            numbers = [float(line[column]) for column in numeric]
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in numbers):
            raise DatasheetError(f"{path}:{number}: a value is not finite")
        rows[line["mode"]].append(numbers)

    data = {}
    for mode, found in rows.items():
        table = np.array(sorted(found)).reshape(-1, len(numeric))
        levels = table[:, 0]
        if levels.shape != COMPRESSION_LEVELS.shape or not np.allclose(levels, COMPRESSION_LEVELS):
            raise DatasheetError(
                f"{path}: {mode} gain holds the levels {levels.tolist()}, expected "
                f"{COMPRESSION_LEVELS[0]:g} to {COMPRESSION_LEVELS[-1]:g} dBm in 2.5 dB steps")
        data[mode] = {column: table[:, index] for index, column in enumerate(numeric)}
    return data


def compression_runs(run, corners):
    """Compression data by corner, and the corners where the bench did not run."""
    found, missing = {}, []
    for corner in corners:
        folder = Path(run) / "spec" / "compression" / corner
        if folder.is_dir():
            found[corner] = read_compression(folder)
        else:
            missing.append(corner)
    return found, missing


# ---------------------------------------------------------------- plot data

def read_csv_columns(path, columns, comments=False):
    """Columns of a CSV file as arrays, lines starting with # skipped where comments is set."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with open(path, newline="") as handle:
        text = (line for line in handle if not line.startswith("#")) if comments else handle
        reader = csv.DictReader(text)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path}: columns are {reader.fieldnames}, expected {columns}")
        lines = list(reader)
    if len(lines) < 2:
        raise DatasheetError(f"{path}: holds {len(lines)} data lines, at least 2 expected")
    if any(None in line for line in lines):
        raise DatasheetError(f"{path}: a data line holds more fields than the header")
    data = {}
    for column in columns:
        try:
            data[column] = np.array([float(line[column]) for line in lines])
        except (TypeError, ValueError):
            raise DatasheetError(
                f"{path}: column {column} holds a value that is not a number") from None
        if not np.all(np.isfinite(data[column])):
            raise DatasheetError(f"{path}: column {column} holds values that are not finite")
    return data


def sp_curves(folder, name=SP_RAW):
    """Gamma_in with port 2 open, S21, Rollett K and |delta| from a bench's sp.raw."""
    path = Path(folder) / name
    vectors, _ = read_raw(path)
    freqs = need(vectors, FREQUENCY, str(path))
    ntw = network(freqs, *[need(vectors, name, str(path)) for name in S_PARAMETERS])
    with np.errstate(divide="ignore"):
        return {"frequency_ghz": ntw.f / 1e9,
                "s11_db":        20.0 * np.log10(np.abs(gamma_in_open(ntw))),
                "s21_db":        20.0 * np.log10(np.abs(ntw.s[:, 1, 0])),
                "k":             np.asarray(rollett_k(ntw), dtype=float),
                "delta":         np.abs(delta(ntw)),
                "worst_s11_db":  worst_s11_db(ntw)[0]}


def transistor_two_tone(folder):
    """The iip3 bench's two-tone results at its lo and hi levels."""
    folder = Path(folder)
    if not (folder / IIP3_LEVELS).is_file():
        raise DatasheetError(f"{folder / IIP3_LEVELS}: not found")
    levels = iip3_levels(folder)
    results = {}
    for level, name in (("lo", IIP3_LO_RAW), ("hi", IIP3_HI_RAW)):
        path = folder / name
        vectors, _ = read_raw(path)
        time = need(vectors, TIME, str(path))
        v_out = need(vectors, V_RFOUT, str(path))
        try:
            results[level] = two_tone(time, v_out, F_TONE1, F_TONE2, *IIP3_WINDOW,
                                      levels[level])
        except MeasurementError as error:
            raise DatasheetError(f"{path}: {error}") from None
    return results


# ---------------------------------------------------------------- trade-off

def read_tradeoff(path):
    """Points of a tradeoff.csv of the trade-off bench, in order of supply power.

    The figure of merit of every point must follow from its own gain, noise
    figure and power, and exactly one point must sit at the nominal
    reference current, which the plot marks.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; make tradeoff writes it")
    data = read_csv_columns(path, TRADEOFF_COLUMNS, comments=True)
    if np.any(data["power_mw"] <= 0) or np.any(data["nf_db"] <= 1):
        raise DatasheetError(f"{path}: a point has no supply power or a noise figure of 1 dB "
                             "or less, where the figure of merit is undefined")

    merit = data["gain_db"] / ((data["nf_db"] - 1.0) * data["power_mw"])
    for iref, given, computed in zip(data["iref_ua"], data["fom"], merit):
        if abs(given - computed) > AGREEMENT * max(1.0, abs(computed)):
            raise DatasheetError(f"{path}: at {iref:g} uA fom is {given:.6g}, while its gain, "
                                 f"noise figure and power give {computed:.6g}")

    nominal = np.isclose(data["iref_ua"], NOMINAL_IREF_UA, rtol=AGREEMENT)
    if np.count_nonzero(nominal) != 1:
        raise DatasheetError(f"{path}: holds {np.count_nonzero(nominal)} points at the nominal "
                             f"{NOMINAL_IREF_UA:g} uA, expected 1")
    order = np.argsort(data["power_mw"], kind="stable")
    data["nominal"] = nominal
    return {column: values[order] for column, values in data.items()}
