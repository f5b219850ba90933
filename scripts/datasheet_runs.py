# ----------------------------------------------------------------------------
# datasheet_runs.py: rows, values and bench logs of runs
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

# ---------------------------------------------------------------- run files

TYPICAL       = "tt"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_LOG     = "command.log"
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BENCH_LOGS    = ("post.log", "command.log", "run.log")    # first holder of a name wins
NOT_RUN       = "not run"
FAILED        = "failed"

# model figure, the row whose limit it is held to, unit
# figure, the row that it is held to (None for no row) and its unit
MODEL_FIGURES = [("nf_db",           "nf",           "dB"),
                 ("gain_db",         "gain",         "dB"),
                 ("iip3_dbm",        "iip3",         "dBm"),
                 ("nf_error_db",     "model_nf",     "dB"),
                 ("nf_low_db",       "nf_low",       "dB"),
                 ("gain_low_db",     None,           "dB"),
                 ("iip3_low_dbm",    "iip3_low",     "dBm"),
                 ("nf_error_low_db", "model_nf_low", "dB")]

ONE_VALUE   = ("sigma/mean", "sigma", "mean")
THREE_SIGMA = ("mean less 3 sigma", "mean plus 3 sigma")

# Figures that the plots recompute from the raw files must match the run's
# values.csv to this fraction of the value (of 1 below 1), because values.csv
# keeps about six digits.
AGREEMENT = 1e-3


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


# ---------------------------------------------------------------- agreement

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


def figure_value(values, rows, figure, corner, source):
    """The value of a bench figure at a corner, from every nominal row that judges it there.

    values.csv holds rows, not figures, so a figure that no row of the
    configuration judges at the corner cannot be read and is an error.
    """
    names = [row.name for row in rows
             if row.figure == figure and not row.samples and corner in row.corners]
    if not names:
        raise DatasheetError(f"{source}: no row of the configuration judges {figure} at "
                             f"{corner}, so values.csv holds no value of it")
    found = [(name, values[(name, corner)][0][0]) for name in names if (name, corner) in values]
    if not found:
        raise DatasheetError(f"{source}: the rows {', '.join(names)} of {figure} hold no value "
                             f"at {corner}")
    first_name, first = found[0]
    for name, value in found[1:]:
        if abs(value - first) > AGREEMENT * max(1.0, abs(first)):
            raise DatasheetError(f"{source}: {figure} at {corner} is {first:.6g} in row "
                                 f"{first_name} and {value:.6g} in row {name}")
    return first


# ---------------------------------------------------------------- paths

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(REPO))
    except ValueError:
        return str(path)
