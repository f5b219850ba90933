# ----------------------------------------------------------------------------
# datasheet.py: datasheet plots and results tables from runs
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from itertools import cycle
from pathlib import Path

import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

import matplotlib                                            # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt                              # noqa: E402

from gazlna import MeasurementError                          # noqa: E402
from gazlna.post import (F_TONE1, F_TONE2, FREQUENCY, IIP3_HI_RAW, IIP3_LEVELS,  # noqa: E402
                         IIP3_LO_RAW, IIP3_WINDOW, S_PARAMETERS, SP_RAW, TIME, V_RFOUT,
                         iip3_levels)
from gazlna.rawfile import need, read_raw                    # noqa: E402
from gazlna.spectrum import two_tone                         # noqa: E402
from gazlna.twoport import (BAND_HIGH, BAND_LOW, delta, gamma_in_open, network,  # noqa: E402
                            rollett_k, worst_s11_db)

# ---------------------------------------------------------------- defaults

CONFIG        = "signoff/gazlna.toml"
EXTRACTED_RUN = "build/signoff/gazlna"
SCHEMATIC_RUN = "build/datasheet/schematic"
PLOTS         = "doc/plots"
RESULTS       = "doc/datasheet_results.rst"
NOISE         = "doc/datasheet_noise.rst"
PLOT_FILES    = ("s_parameters.png", "nf_gain.png", "two_tone.png", "stability.png",
                 "compression.png")

TYPICAL       = "tt"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_LOG     = "command.log"
MODEL_BAND    = "model_band.csv"
MODEL_TONES   = "model_two_tone.csv"
BAND_COLUMNS  = ["frequency_ghz", "model_gain_db", "model_nf_db",
                 "transistor_gain_db", "transistor_nf_db"]
TONE_COLUMNS  = ["tone_dbm", "fundamental_dbv", "im3_dbv", "one_tone_dbv"]
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BENCH_LOGS    = ("post.log", "command.log", "run.log")    # first holder of a name wins
NOT_RUN       = "not run"
FAILED        = "failed"

# compression bench
COMPRESSION_CSV     = "compression_levels.csv"
COMPRESSION_COLUMNS = ["level_dbm", "mode", "gain_db", "pout_dbm", "vds_m1_min_v",
                       "swing_d1_v", "swing_rfout_v"]
COMPRESSION_LEVELS  = np.arange(-30.0, -4.99, 2.5)      # dBm, available
MODES               = ("high", "low")
DROP_LEVEL          = -20.0                             # dBm
FIT_HOLDS_DB        = 1.0                               # model against transistors, one tone
TWO_TONE_PEAK_DB    = 20.0 * math.log10(2.0)            # two equal tones peak at twice one

# quantity, unit and its figure in each mode, for the tables of both modes
MODE_FIGURES = [
    ("voltage gain at 2.44 GHz",             "dB",  [("high", "ac.gain_db"),
                                                     ("low",  "ac.gain_low_db")]),
    ("gain step",                            "dB",  [("high less low", "ac.step_db")]),
    ("noise figure at 2.44 GHz",             "dB",  [("high", "ac.nf_db"),
                                                     ("low",  "ac.nf_low_db")]),
    ("worst S11, 2.40 to 2.48 GHz",          "dB",  [("high", "sp.s11_db"),
                                                     ("low",  "sp.s11_low_db")]),
    ("least Rollett K, 0.1 to 10 GHz",       "",    [("high", "sp.k_min"),
                                                     ("low",  "sp.k_low_min")]),
    ("largest abs(delta), 0.1 to 10 GHz",    "",    [("high", "sp.delta_max"),
                                                     ("low",  "sp.delta_low_max")]),
    ("IIP3, two tones",                      "dBm", [("high", "iip3.iip3_dbm"),
                                                     ("low",  "iip3.iip3_low_dbm")]),
    ("supply power",                         "mW",  [("high", "tran.power_mw"),
                                                     ("low",  "tran.power_low_mw")]),
    ("wake-up after en",                     "us",  [("high", "tran.wake_us"),
                                                     ("low",  "tran.wake_low_us")]),
    ("gain drop at -20 dBm, one tone",       "dB",  [("high", "compression.drop20_db"),
                                                     ("low",  "compression.drop20_low_db")]),
    ("input 1 dB compression point",         "dBm", [("high", "compression.p1db_dbm"),
                                                     ("low",  "compression.p1db_low_dbm")]),
    ("gain settled within 0.5 dB after hg",  "us",  [("both edges", "mode.settle_us")]),
    ("droop of vb2 at an hg edge",           "%",   [("both edges", "mode.droop_vb2_pct")]),
    ("droop of s2 at an hg edge",            "%",   [("both edges", "mode.droop_s2_pct")]),
    ("supply current overshoot at hg edge",  "%",   [("both edges", "mode.idd_overshoot_pct")]),
]
OFF_ROW = ("off_hg_mid", "supply current, en low, hg at vdd/2", "en low")

# model figure, the row whose limit it is held to, unit
MODEL_FIGURES = [("nf_db",       "nf",       "dB"),
                 ("gain_db",     "gain",     "dB"),
                 ("iip3_dbm",    "iip3",     "dBm"),
                 ("nf_error_db", "model_nf", "dB")]

ONE_VALUE   = ("sigma/mean", "sigma", "mean")
THREE_SIGMA = ("mean less 3 sigma", "mean plus 3 sigma")

# Figures that the plots recompute from the raw files must match the run's
# values.csv to this fraction of the value (of 1 below 1), because values.csv
# keeps about six digits.
AGREEMENT = 1e-3

# ---------------------------------------------------------------- plot style

FIGURE_SIZE = (6.4, 4.8)     # inches
DPI         = 100
PALETTE     = 64             # colours of the saved PNG
COLOURS     = ["tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown"]
BAND_SHADE  = "0.88"

plt.rcParams.update({"font.size": 8, "legend.fontsize": 7,
                     "lines.linewidth": 1.1, "axes.grid": True, "grid.color": "0.9",
                     "grid.linewidth": 0.6})


class DatasheetError(Exception):
    """An input of the datasheet is missing or does not fit the configuration."""


# ---------------------------------------------------------------- configuration

@dataclass
class Row:
    name:      str
    figure:    str
    unit:      str
    minimum:   float | None
    maximum:   float | None
    corners:   list
    samples:   int
    statistic: str
    stretch:   bool


def read_config(path):
    """Corner names and rows of a sign-off configuration with its includes."""
    path = Path(path)
    corners, rows = [], []
    load_config(path, corners, rows, set())
    names = [corner["name"] for corner in corners]
    if not names:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")

    parsed = []
    for entry in rows:
        name = entry.get("name")
        if not name or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure")
        if "at" in entry:
            raise DatasheetError(f"{path}: row {name} sweeps 'at', which the tables cannot show")
        samples = int(entry.get("samples", 0))
        statistic = entry.get("statistic", "")
        if samples and statistic not in ONE_VALUE + ("3sigma",):
            raise DatasheetError(
                f"{path}: row {name} has {samples} samples with statistic {statistic!r}; "
                f"the tables take 3sigma, {', '.join(ONE_VALUE)}")
        row_corners = list(entry.get("corners", names))
        unknown = [corner for corner in row_corners if corner not in names]
        if unknown:
            raise DatasheetError(f"{path}: row {name} names unknown corners {unknown}")
        parsed.append(Row(name=name, figure=entry["figure"], unit=entry.get("unit", ""),
                          minimum=entry.get("min"), maximum=entry.get("max"),
                          corners=row_corners, samples=samples, statistic=statistic,
                          stretch=bool(entry.get("stretch", False))))
    return names, parsed


def load_config(path, corners, rows, seen):
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: configuration not found")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        load_config(REPO / name, corners, rows, seen)
    corners.extend(data.get("corner", []))
    rows.extend(data.get("spec", []))


def row_named(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def is_model_row(row):
    return row.figure.startswith("model.")


# ---------------------------------------------------------------- values.csv

def read_values(run):
    """Values of a run's spec/values.csv, keyed by (row, where), in file order."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: not found; the run is missing or did not finish")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(
                f"{path}: columns are {reader.fieldnames}, expected {VALUE_COLUMNS}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(
                    f"{path}:{number}: value {line['value']!r} of row {line['row']} "
                    f"is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value of row {line['row']} is {value}")
            key = (line["row"], line["where"])
            values.setdefault(key, []).append((value, line["unit"], number))
    return values, path


def expected_where(row, corner):
    if not row.samples:
        return corner
    return f"{corner}, {row.statistic} of {row.samples} samples"


def statistic_labels(row):
    if not row.samples:
        return ["nominal"]
    if row.statistic == "3sigma":
        return [f"{label}, {row.samples} samples" for label in THREE_SIGMA]
    return [f"{row.statistic} of {row.samples} samples"]


@dataclass
class Cell:
    row:       str
    corner:    str
    detail:    str
    value:     float | None                         # None where the run holds no value
    unit:      str
    limit:     str
    status:    str


def limit_text(minimum, maximum):
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    if maximum is not None:
        return f"at most {maximum:g}"
    raise DatasheetError("a row has neither min nor max")


def judged(value, minimum, maximum):
    return ((minimum is None or value >= minimum) and
            (maximum is None or value <= maximum))


def row_cells(values, rows, source, missing=None):
    """Every value of every row at every corner it is judged at.

    A row that the run holds no value of at a corner gets a cell that says
    so (missing(row, corner) gives not run or failed). A value that is
    doubled or not asked for by the configuration is an error, so a stale
    run or configuration cannot pass unnoticed.
    """
    left = dict(values)
    cells = []
    for row in rows:
        for corner in row.corners:
            where = expected_where(row, corner)
            found = left.pop((row.name, where), None)
            labels = statistic_labels(row)
            if found is None:
                state = missing(row, corner) if missing else NOT_RUN
                cells += [Cell(row=row.name, corner=corner, detail=label, value=None,
                               unit=row.unit, limit=limit_text(row.minimum, row.maximum),
                               status=state) for label in labels]
                continue
            count = len(labels)
            if len(found) != count:
                lines = ", ".join(str(number) for _, _, number in found)
                raise DatasheetError(
                    f"{source}: row {row.name} at {where!r} has {len(found)} values "
                    f"(lines {lines}), expected {count}")
            # values.csv gives the two values of a 3sigma row no label, so the
            # lesser is taken as the mean less three sigma
            for (value, unit, number), label in zip(sorted(found), labels):
                if unit != row.unit:
                    raise DatasheetError(
                        f"{source}:{number}: row {row.name} is in {unit!r}, "
                        f"the configuration says {row.unit!r}")
                status = "met" if judged(value, row.minimum, row.maximum) else "unmet"
                if row.stretch:
                    status += " (stretch)"
                cells.append(Cell(row=row.name, corner=corner, detail=label, value=value,
                                  unit=row.unit, limit=limit_text(row.minimum, row.maximum),
                                  status=status))
    if left:
        (name, where), found = next(iter(left.items()))
        raise DatasheetError(
            f"{source}:{found[0][2]}: row {name} at {where!r} is not a row and corner "
            f"of the configuration")
    return cells


def merged_values(extracted, model, rows):
    """The extracted run's values with its model rows taken from the model run."""
    values, path = read_values(extracted)
    if Path(model).resolve() == Path(extracted).resolve():
        return values, str(path)
    model_rows = {row.name for row in rows if is_model_row(row)}
    model_values, model_path = read_values(model)
    kept = {key: found for key, found in values.items() if key[0] not in model_rows}
    kept.update({key: found for key, found in model_values.items() if key[0] in model_rows})
    return kept, f"{path} with model rows from {model_path}"


# ---------------------------------------------------------------- model figures

def model_folder(run, corner):
    folder = Path(run) / "spec" / "model" / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no model bench run at corner {corner}")
    return folder


def model_figures(run, corner):
    """Figures that the model bench printed to its command.log at a corner."""
    path = model_folder(run, corner) / MODEL_LOG
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = path.read_text(errors="replace")
    figures = {}
    for name, _, _ in MODEL_FIGURES:
        match = re.search(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: the model bench printed no {name}")
        figures[name] = float(match.group(1))
    return figures


def model_cells(run, rows):
    """The model bench's figures at each corner, held to the rows they estimate."""
    corners = row_named(rows, "model_nf").corners
    figures = {corner: model_figures(run, corner) for corner in corners}
    cells = []
    for name, row_name, unit in MODEL_FIGURES:
        row = row_named(rows, row_name)
        for corner in corners:
            value = figures[corner][name]
            limit = limit_text(row.minimum, row.maximum)
            if corner in row.corners:
                status = "met" if judged(value, row.minimum, row.maximum) else "unmet"
            else:
                limit += f" at {', '.join(row.corners)}"
                status = "not judged"
            cells.append(Cell(row=name, corner=corner, detail=row_name, value=value,
                              unit=unit, limit=limit, status=status))
    return cells


# ---------------------------------------------------------------- bench figures

def bench_figures(run, bench, corner):
    """Figures that a bench printed at a corner, and whether it failed there.

    None where the run holds no folder of the bench at that corner. The
    post and command logs come ahead of the deck's own log, and a name
    printed twice with two values in one log is an error, because the
    table could not say which of them was judged.
    """
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        return None
    figures, failed = {}, False
    for name in BENCH_LOGS:
        path = folder / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if name != "run.log" and re.search(r"^Error:", text, re.MULTILINE):
            failed = True
        found = {}
        for match in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE):
            key, value = match.group(1), float(match.group(2))
            if key in found and found[key] != value:
                raise DatasheetError(f"{path}: {key} is printed as {found[key]:.6g} "
                                     f"and as {value:.6g}")
            found[key] = value
        for key, value in found.items():
            figures.setdefault(key, value)
    return figures, failed


class RunFigures:
    """Figures of one run by bench.name and corner, read from its logs once."""

    def __init__(self, run):
        self.run = Path(run)
        self.logs = {}

    def bench(self, bench, corner):
        if (bench, corner) not in self.logs:
            self.logs[(bench, corner)] = bench_figures(self.run, bench, corner)
        return self.logs[(bench, corner)]

    def get(self, figure, corner):
        """The value, or not run or failed where the run holds none."""
        bench, _, name = figure.partition(".")
        found = self.bench(bench, corner)
        if found is None:
            return NOT_RUN
        figures, failed = found
        if name in figures:
            return figures[name]
        return FAILED if failed else NOT_RUN

    def missing(self, row, corner):
        found = self.bench(row.figure.partition(".")[0], corner)
        return FAILED if found is not None and found[1] else NOT_RUN


def value_text(value):
    return value if isinstance(value, str) else f"{value:#.4g}"


def mode_quantities(rows):
    """MODE_FIGURES with the off-current row of the configuration, if it has one."""
    quantities = list(MODE_FIGURES)
    name, label, mode = OFF_ROW
    for row in rows:
        if row.name == name:
            quantities.append((label, row.unit, [(mode, row.figure)]))
    return quantities


def mode_agrees(figures, values, rows, source):
    """Figures that a row also judges must match the run's values.csv."""
    shown_figures = {figure for _, _, pairs in mode_quantities(rows) for _, figure in pairs}
    for row in rows:
        if row.samples or row.figure not in shown_figures:
            continue
        for corner in row.corners:
            found = values.get((row.name, corner))
            value = figures.get(row.figure, corner)
            if found and not isinstance(value, str):
                agree(f"{source} {row.figure} {corner}", row.name, value, found[0][0])


def mode_table(title, figures, corners, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [["Quantity", "Mode", "Unit", *corners]]
    for label, unit, pairs in mode_quantities(rows):
        for mode, figure in pairs:
            body.append([label, mode, unit or "none",
                         *(value_text(figures.get(figure, corner)) for corner in corners)])
    for line in body:
        for index, text in enumerate(line):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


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


def at_level(data, column, level):
    index = int(np.argmin(np.abs(data["level_dbm"] - level)))
    return float(data[column][index])


def compression_table(title, found, corners):
    """Gain and swings of one tone at -20 dBm, both modes at every corner."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [["Corner", "Mode", "Gain at -30 dBm (dB)", "Drop at -20 dBm (dB)",
             "Least VDS of M1 (V)", "Peak swing at d1 (V)", "Peak swing at rfout (V)"]]
    for corner in corners:
        for mode in MODES:
            if corner not in found:
                body.append([corner, mode, *[NOT_RUN] * 5])
                continue
            data = found[corner][mode]
            small = float(data["gain_db"][0])
            body.append([corner, mode, f"{small:.2f}",
                         f"{small - at_level(data, 'gain_db', DROP_LEVEL):.2f}",
                         f"{at_level(data, 'vds_m1_min_v', DROP_LEVEL):.3f}",
                         f"{at_level(data, 'swing_d1_v', DROP_LEVEL):.3f}",
                         f"{at_level(data, 'swing_rfout_v', DROP_LEVEL):.3f}"])
    for line in body:
        for index, text in enumerate(line):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


def fit_limit(tones, high):
    """One-tone level up to which the model's gain stays within FIT_HOLDS_DB of the transistors'.

    Both gains are taken relative to their own value at the lowest level of
    the compression bench, so the limit judges the Taylor fit of M1 and not
    the model's small-signal gain. The crossing is interpolated between
    levels; where the fit holds at every level, the highest level is given.
    """
    levels = high["level_dbm"]
    if levels[0] < tones["tone_dbm"][0] or levels[-1] > tones["tone_dbm"][-1]:
        raise DatasheetError("the model's tone levels do not span the compression bench's")
    model_gain = np.interp(levels, tones["tone_dbm"], tones["one_tone_dbv"] - tones["tone_dbm"])
    miss = np.abs((model_gain - model_gain[0]) - (high["gain_db"] - high["gain_db"][0]))
    beyond = np.nonzero(miss > FIT_HOLDS_DB)[0]
    if beyond.size == 0:
        return float(levels[-1])
    k = int(beyond[0])                  # miss[0] is zero by construction
    fraction = (FIT_HOLDS_DB - miss[k - 1]) / (miss[k] - miss[k - 1])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


# ---------------------------------------------------------------- plot data

def read_csv_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path}: columns are {reader.fieldnames}, expected {columns}")
        lines = list(reader)
    if len(lines) < 2:
        raise DatasheetError(f"{path}: holds {len(lines)} data lines, at least 2 expected")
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


def sp_curves(folder):
    """Gamma_in with port 2 open, S21, Rollett K and |delta| from a bench's sp.raw."""
    path = Path(folder) / SP_RAW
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


def intercept(tone_dbm, fundamental_dbv, iip3_dbm):
    """Output per tone at the intercept, on the slope-1 line through a point."""
    return fundamental_dbv + (iip3_dbm - tone_dbm)


def agree(source, name, computed, recorded):
    if abs(computed - recorded) > AGREEMENT * max(1.0, abs(recorded)):
        raise DatasheetError(
            f"{source}: {name} from the raw files is {computed:.6g}, values.csv says "
            f"{recorded:.6g}; the run folder and its values.csv do not belong together")


def recorded(values, row, corner, source):
    found = values.get((row, corner))
    if not found:
        raise DatasheetError(f"{source}: row {row} has no value at {corner!r}")
    return found[0][0]


# ---------------------------------------------------------------- plots

def new_figure(panels):
    figure, axes = plt.subplots(panels, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, list(axes[:, 0])


def mark_band(axis):
    axis.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color=BAND_SHADE, lw=0, zorder=0)


def top_legend(figure, axis, columns):
    handles, labels = axis.get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=columns, frameon=False)


def finish(figure, source, path, legend=True):
    lines = source.count("\n") + 1
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03 * lines, 1, 0.95 if legend else 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Line plots hold few colours, so a palette image is about a third of
    # the size of matplotlib's RGBA one with no visible loss.
    image = Image.open(buffer).convert("RGB").quantize(
        colors=PALETTE, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    info = PngInfo()
    info.add_text("Software", "scripts/datasheet.py")
    info.add_text("Source", source.replace("\n", "; "))
    image.save(path, optimize=True, pnginfo=info)


def plot_match(curves, source, path):
    figure, (top, bottom) = new_figure(2)
    for colour, (corner, data) in zip(cycle(COLOURS), curves.items()):
        top.plot(data["frequency_ghz"], data["s11_db"], color=colour, label=corner)
        bottom.plot(data["frequency_ghz"], data["s21_db"], color=colour)
    for axis in (top, bottom):
        mark_band(axis)
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
    top.set_ylabel("S11, port 2 open (dB)")
    bottom.set_ylabel("S21, port 2 at 50 ohm (dB)")
    bottom.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    top_legend(figure, top, len(curves))
    finish(figure, source, path)


def plot_noise_gain(bands, source, path):
    figure, (top, bottom) = new_figure(2)
    for colour, (corner, data) in zip(cycle(COLOURS), bands.items()):
        top.plot(data["frequency_ghz"], data["transistor_nf_db"], color=colour, label=corner)
        top.plot(data["frequency_ghz"], data["model_nf_db"], color=colour, ls="--")
        bottom.plot(data["frequency_ghz"], data["transistor_gain_db"], color=colour)
        bottom.plot(data["frequency_ghz"], data["model_gain_db"], color=colour, ls="--")
    top.plot([], [], color="0.3", label="transistors")
    top.plot([], [], color="0.3", ls="--", label="model")
    for axis in (top, bottom):
        mark_band(axis)
        axis.set_xlim(2.3, 2.6)
    top.set_ylabel("noise figure (dB)")
    bottom.set_ylabel("voltage gain, rfin to rfout (dB)")
    bottom.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    top_legend(figure, top, len(bands) + 2)
    finish(figure, source, path)


def plot_two_tone(tones, points, model_iip3_dbm, one_tone, limit, source, path):
    """Model and iip3 bench two tones, with the transistors' one tone beside them.

    The model's curves stop where two tones reach the peak gate swing of one
    tone at the fit limit, 6 dB below it, and are left out with no limit.
    """
    figure, (axis,) = new_figure(1)
    lo, hi = points["lo"], points["hi"]
    bench_out = intercept(lo.pin_dbm, lo.fund_db, lo.iip3_dbm)
    model_out = intercept(tones["tone_dbm"][0], tones["fundamental_dbv"][0], model_iip3_dbm)

    if limit is not None:
        held = tones["tone_dbm"] <= limit - TWO_TONE_PEAK_DB + 1e-9
        single = tones["tone_dbm"] <= limit + 1e-9
        axis.plot(tones["tone_dbm"][held], tones["fundamental_dbv"][held], color="tab:blue",
                  label="fundamental, model")
        axis.plot(tones["tone_dbm"][held], tones["im3_dbv"][held], color="tab:red",
                  label="IM3, model")
        axis.plot(tones["tone_dbm"][single], tones["one_tone_dbv"][single], color="tab:green",
                  ls="--", label="one tone, model")
        axis.axvline(limit, color="tab:green", lw=0.8, ls=":",
                     label=f"model within {FIT_HOLDS_DB:g} dB of the transistors' one-tone "
                           f"gain up to {limit:.1f} dBm")
    if one_tone is not None:
        axis.plot(one_tone["level_dbm"], 20.0 * np.log10(one_tone["swing_rfout_v"]), "^-",
                  color="tab:green", ms=3.5, mfc="white",
                  label="one tone, transistors (peak swing, compression bench)")
    axis.plot([lo.pin_dbm, hi.pin_dbm], [lo.fund_db, hi.fund_db], "o", color="tab:blue",
              mfc="white", label="fundamental, iip3 bench")
    axis.plot([lo.pin_dbm, hi.pin_dbm], [lo.im3_db, hi.im3_db], "s", color="tab:red",
              mfc="white", label="IM3, iip3 bench")
    axis.plot([lo.pin_dbm, lo.iip3_dbm, lo.pin_dbm], [lo.fund_db, bench_out, lo.im3_db], ":",
              color="0.3", label="slopes 1 and 3 from the lower bench level")
    axis.plot(lo.iip3_dbm, bench_out, "x", color="black", ms=7, mew=1.5,
              label=f"IIP3 {lo.iip3_dbm:.2f} dBm, iip3 bench")
    axis.plot(model_iip3_dbm, model_out, "+", color="black", ms=9, mew=1.5,
              label=f"IIP3 {model_iip3_dbm:.2f} dBm, model, extrapolated")

    axis.set_xlim(tones["tone_dbm"][0], max(tones["tone_dbm"][-1], lo.iip3_dbm, model_iip3_dbm) + 2)
    axis.set_xlabel("available input power per tone (dBm), tones at 2.44 and 2.45 GHz, tt, "
                    "high gain")
    axis.set_ylabel("output per tone at rfout (dBV, peak)")
    axis.legend(loc="lower right")
    finish(figure, source, path, legend=False)


def plot_compression(found, missing, source, path):
    figure, (top, bottom) = new_figure(2)
    for colour, (corner, data) in zip(cycle(COLOURS), found.items()):
        for mode, style in zip(MODES, ("-", "--")):
            top.plot(data[mode]["level_dbm"], data[mode]["gain_db"], color=colour, ls=style,
                     marker=".", ms=3, label=corner if mode == MODES[0] else None)
            bottom.plot(data[mode]["level_dbm"], data[mode]["vds_m1_min_v"], color=colour,
                        ls=style, marker=".", ms=3)
    top.plot([], [], color="0.3", label="high gain")
    top.plot([], [], color="0.3", ls="--", label="low gain")
    for axis in (top, bottom):
        axis.axvline(DROP_LEVEL, color="black", lw=0.8, ls=":")
        axis.set_xlim(COMPRESSION_LEVELS[0], COMPRESSION_LEVELS[-1])
    top.set_ylabel("one-tone gain (dB)")
    bottom.set_ylabel("least VDS of M1 (V)")
    bottom.set_xlabel("available input power, one tone at 2.44 GHz (dBm), -20 dBm dotted")
    if missing:
        source += f"\ncompression bench not run at {', '.join(missing)}"
    if not found:
        top.text(0.5, 0.5, "compression bench not run", transform=top.transAxes, ha="center")
    top_legend(figure, top, len(found) + 2)
    finish(figure, source, path)


def plot_stability(curves, source, path):
    figure, (top, bottom) = new_figure(2)
    for colour, (corner, data) in zip(cycle(COLOURS), curves.items()):
        top.plot(data["frequency_ghz"], data["k"], color=colour, label=corner)
        bottom.plot(data["frequency_ghz"], data["delta"], color=colour)
    for axis in (top, bottom):
        mark_band(axis)
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
        axis.axhline(1.0, color="black", lw=0.9, ls="--")
    top.set_yscale("log")
    top.set_ylabel("Rollett K (K = 1 dashed)")
    bottom.set_ylabel("abs(delta) (1 dashed)")
    bottom.set_ylim(0, 1.1)
    bottom.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    top_legend(figure, top, len(curves))
    finish(figure, source, path)


# ---------------------------------------------------------------- tables

# ---------------------------------------------------------------- noise shares

SHARE_GROUPS  = [("match",    "match (Lg, Ls, Cin, Cex)"),
                 ("gate",     "gate resistance of M1"),
                 ("input",    "input device M1"),
                 ("cascode",  "cascode (main and high-gain units of M2, Lm, Cd1, Cs2)"),
                 ("steering", "steering units of M2"),
                 ("load",     "load (Ld, tank, mixer)"),
                 ("bias",     "bias (Rb, lna_bias, reference, en resistor)"),
                 ("step",     "gain-step switches (lna_step, hg resistor)"),
                 ("other",    "other")]
NOISE_MODES   = [("high", "nf"), ("low", "nf_low")]


def noise_shares(run, corner, prefix="nf"):
    """{prefix}_db and the {prefix}_share_ figures that the ac bench printed at one corner.

    None where the ac bench did not run there or printed no {prefix}_db. A
    group that was not printed is None, and the printed shares must add up
    to the noise figure, so a missing group can only be one that holds no
    noise.
    """
    path = Path(run) / "spec" / "ac" / corner / "post.log"
    if not path.is_file():
        return None
    text = path.read_text()

    def printed(name):
        match = re.search(rf"^{name} = ({NUMBER})$", text, re.MULTILINE)
        return float(match.group(1)) if match else None

    nf_db = printed(f"{prefix}_db")
    if nf_db is None:
        return None
    shares = {group: printed(f"{prefix}_share_{group}") for group, _ in SHARE_GROUPS}
    total = sum(share for share in shares.values() if share is not None)
    if abs(10 * np.log10(1 + total) - nf_db) > 1e-3:
        raise DatasheetError(f"{path}: the {prefix} shares add to {total:.6g}, "
                             f"which is not the printed {prefix}_db of {nf_db:.6g} dB")
    return nf_db, shares, total


def noise_text(run, corners):
    lines = [".. Generated by scripts/datasheet.py; do not edit.",
             f"   Noise shares: ac bench of run {shown(run)}, schematic.", ""]
    for mode, prefix in NOISE_MODES:
        found = {corner: noise_shares(run, corner, prefix) for corner in corners}
        lines += [f"The shares below were printed by the ac bench in the run {shown(run)} on "
                  f"the schematic of lna_core in {mode} gain, referred to the input and "
                  "normalised to 4 k T0 Rs, so they add up to F - 1.", "",
                  f".. list-table:: Noise factor F - 1 by contributor, {mode} gain",
                  "   :header-rows: 1", ""]
        rows = [["contributor", *corners]]
        for group, label in SHARE_GROUPS:
            cells = []
            for corner in corners:
                share = found[corner][1][group] if found[corner] else None
                cells.append(NOT_RUN if share is None else f"{share:.3f}")
            rows.append([label, *cells])
        rows.append(["total", *(f"{found[c][2]:.3f} ({found[c][0]:.2f} dB)" if found[c]
                                else NOT_RUN for c in corners)])
        for row in rows:
            for index, text in enumerate(row):
                lines.append(f"   {'*' if index == 0 else ' '} - {text}")
        lines.append("")
    return "\n".join(lines)


TABLE_HEADER = ["Row", "Corner", "Statistic", "Value", "Unit", "Limit", "Status"]
MODEL_HEADER = ["Figure", "Corner", "Held to row", "Value", "Unit", "Limit", "Status"]


def list_table(title, header, cells):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [[cell.row, cell.corner, cell.detail,
             cell.status if cell.value is None else f"{cell.value:#.4g}", cell.unit or "none",
             cell.limit, cell.status] for cell in cells]
    for line in [header] + body:
        for index, text in enumerate(line):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


def results_text(extracted, schematic, model, tables):
    header = [
        ".. Generated by scripts/datasheet.py; do not edit.",
        f"   Extracted layout: sign-off run {extracted}.",
        f"   Schematic: signoff sim --schematic run {schematic}.",
        f"   Model bench: run {model} on the extracted layout, run {schematic} on the schematic.",
        "   values.csv names the netlist schematic in every run because the coil cell has",
        "   no layout, so each view is named here by the run that made it.",
        ""]
    return "\n".join(header) + "\n" + "\n".join(tables)


# ---------------------------------------------------------------- main

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(REPO))
    except ValueError:
        return str(path)


def model_agrees(run, values, source, rows):
    """The model bench's own log and the run's model_nf row give one figure."""
    for corner in row_named(rows, "model_nf").corners:
        agree(f"{shown(run)} model {corner}", "nf_error_db",
              model_figures(run, corner)["nf_error_db"],
              recorded(values, "model_nf", corner, source))


def sp_checked(run, values, source, rows):
    """S-parameter curves at each corner, checked against the run's own rows."""
    curves = {}
    for corner in row_named(rows, "s11").corners:
        data = sp_curves(Path(run) / "spec" / "sp" / corner)
        where = f"{shown(run)} sp {corner}"
        agree(where, "s11_db", data["worst_s11_db"], recorded(values, "s11", corner, source))
        agree(where, "k_min", float(np.min(data["k"])), recorded(values, "k", corner, source))
        agree(where, "delta_max", float(np.max(data["delta"])),
              recorded(values, "delta", corner, source))
        curves[corner] = data
    return curves


def build(args):
    corners, rows = read_config(args.config)
    extracted, schematic, model = Path(args.extracted), Path(args.schematic), Path(args.model)
    if not (extracted / "spec" / "values.csv").is_file():
        raise DatasheetError(
            f"{extracted / 'spec' / 'values.csv'}: not found; run make test or make signoff "
            f"to make the sign-off run first")
    extracted_figures, schematic_figures = RunFigures(extracted), RunFigures(schematic)
    model_run_figures = RunFigures(model)

    def missing_extracted(row, corner):
        run = model_run_figures if is_model_row(row) else extracted_figures
        return run.missing(row, corner)

    # table cells
    values, values_source = merged_values(extracted, model, rows)
    extracted_cells = row_cells(values, rows, values_source, missing_extracted)
    schematic_values, schematic_source = read_values(schematic)
    schematic_cells = row_cells(schematic_values, rows, str(schematic_source),
                                schematic_figures.missing)
    model_agrees(model, values, values_source, rows)
    model_agrees(schematic, schematic_values, str(schematic_source), rows)
    mode_agrees(extracted_figures, values, rows, shown(extracted))
    mode_agrees(schematic_figures, schematic_values, rows, shown(schematic))
    model_extracted = model_cells(model, rows)
    model_schematic = model_cells(schematic, rows)

    # plot data
    sp = sp_checked(extracted, values, values_source, rows)
    bands = {corner: read_csv_columns(model_folder(model, corner) / MODEL_BAND, BAND_COLUMNS)
             for corner in row_named(rows, "model_nf").corners}
    tones = read_csv_columns(model_folder(model, TYPICAL) / MODEL_TONES, TONE_COLUMNS)
    points = transistor_two_tone(extracted / "spec" / "iip3" / TYPICAL)
    agree(f"{shown(extracted)} iip3 {TYPICAL}", "iip3_dbm", points["lo"].iip3_dbm,
          recorded(values, "iip3", TYPICAL, values_source))
    model_iip3 = model_figures(model, TYPICAL)["iip3_dbm"]
    compression, compression_missing = compression_runs(extracted, corners)
    schematic_compression, _ = compression_runs(schematic, corners)
    one_tone = compression[TYPICAL]["high"] if TYPICAL in compression else None
    limit = fit_limit(tones, one_tone) if one_tone is not None else None

    # plots
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    extracted_source = f"extracted layout, sign-off run {shown(extracted)}"
    model_source = f"model bench on the extracted layout, run {shown(model)}"
    tone_source = (f"points: iip3 bench, {extracted_source}\n"
                   f"curves: {model_source}\n")
    if limit is None:
        tone_source += f"model curves left out: no compression bench at {TYPICAL} in the run"
    else:
        tone_source += ("one tone: compression bench of the same run; two-tone model curves "
                        f"end {TWO_TONE_PEAK_DB:.0f} dB below the fit limit, at the same peak")
    written = [plots / name for name in PLOT_FILES]
    plot_match(sp, extracted_source, written[0])
    plot_noise_gain(bands, f"transistors (solid) and model (dashed) from the {model_source}",
                    written[1])
    plot_two_tone(tones, points, model_iip3, one_tone, limit, tone_source, written[2])
    plot_stability(sp, extracted_source, written[3])
    plot_compression(compression, compression_missing,
                     f"compression bench, both modes, {extracted_source}", written[4])

    # results file
    model_rows = ", ".join(row.name for row in rows if is_model_row(row))
    borrowed = "" if model.resolve() == extracted.resolve() else \
        f", with the {model_rows} row from the model bench of run {shown(model)}"
    tables = [
        f"The values below were measured on the extracted layout of lna_core in the "
        f"sign-off run {shown(extracted)}{borrowed}. A row that the run holds no value of "
        f"reads {NOT_RUN}.\n",
        list_table("Results on the extracted layout", TABLE_HEADER, extracted_cells),
        f"The values below were measured on the schematic of lna_core in the run "
        f"{shown(schematic)}, made by signoff sim with --schematic.\n",
        list_table("Results on the schematic", TABLE_HEADER, schematic_cells),
        f"The figures below give both gain modes at every corner, as the benches of the "
        f"sign-off run {shown(extracted)} printed them on the extracted layout.\n",
        mode_table("Both modes on the extracted layout", extracted_figures, corners, rows),
        f"The figures below give both gain modes at every corner, as the benches of the run "
        f"{shown(schematic)} printed them on the schematic.\n",
        mode_table("Both modes on the schematic", schematic_figures, corners, rows),
        f"The table below gives one tone at {DROP_LEVEL:g} dBm from the compression bench of "
        f"the sign-off run {shown(extracted)} on the extracted layout.\n",
        compression_table("One tone on the extracted layout", compression, corners),
        f"The table below gives one tone at {DROP_LEVEL:g} dBm from the compression bench of "
        f"the run {shown(schematic)} on the schematic.\n",
        compression_table("One tone on the schematic", schematic_compression, corners),
        f"The figures below were printed by the model bench of run {shown(model)} on the "
        f"extracted layout in high gain, each held to the limit of the row it estimates.\n",
        list_table("Model on the extracted layout", MODEL_HEADER, model_extracted),
        f"The figures below were printed by the model bench of run {shown(schematic)} on "
        f"the schematic in high gain, each held to the limit of the row it estimates.\n",
        list_table("Model on the schematic", MODEL_HEADER, model_schematic)]
    results = Path(args.results)
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(results_text(shown(extracted), shown(schematic), shown(model), tables))
    noise = Path(args.noise)
    noise.write_text(noise_text(schematic, corners))
    return written + [results, noise]


def parse(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots and results tables.")
    parser.add_argument("--config", default=str(REPO / CONFIG), help="sign-off configuration")
    parser.add_argument("--extracted", default=str(REPO / EXTRACTED_RUN),
                        help="sign-off run on the extracted layout")
    parser.add_argument("--schematic", default=str(REPO / SCHEMATIC_RUN),
                        help="signoff sim --schematic run of every bench")
    parser.add_argument("--model", default=None,
                        help="run whose model bench stands with the extracted layout "
                             "(default: the extracted run)")
    parser.add_argument("--plots", default=str(REPO / PLOTS), help="folder for the PNG files")
    parser.add_argument("--results", default=str(REPO / RESULTS), help="generated tables")
    parser.add_argument("--noise", default=str(REPO / NOISE), help="generated noise table")
    args = parser.parse_args(argv)
    if args.model is None:
        args.model = args.extracted
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        written = build(args)
    except (DatasheetError, MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {shown(path)} ({path.stat().st_size / 1024:.1f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
