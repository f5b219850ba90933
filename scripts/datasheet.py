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
PLOT_FILES    = ("s_parameters.png", "nf_gain.png", "two_tone.png", "stability.png")

TYPICAL       = "tt"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_LOG     = "command.log"
MODEL_BAND    = "model_band.csv"
MODEL_TONES   = "model_two_tone.csv"
BAND_COLUMNS  = ["frequency_ghz", "model_gain_db", "model_nf_db",
                 "transistor_gain_db", "transistor_nf_db"]
TONE_COLUMNS  = ["tone_dbm", "fundamental_dbv", "im3_dbv"]
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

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
    value:     float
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


def row_cells(values, rows, source):
    """Every value of every row at every corner it is judged at.

    A value that is missing, doubled or not asked for by the configuration
    is an error, so a stale run or configuration cannot pass unnoticed.
    """
    left = dict(values)
    cells = []
    for row in rows:
        for corner in row.corners:
            where = expected_where(row, corner)
            found = left.pop((row.name, where), None)
            if found is None:
                raise DatasheetError(f"{source}: row {row.name} has no value at {where!r}")
            labels = statistic_labels(row)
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


def plot_two_tone(tones, points, model_iip3_dbm, source, path):
    figure, (axis,) = new_figure(1)
    lo, hi = points["lo"], points["hi"]
    bench_out = intercept(lo.pin_dbm, lo.fund_db, lo.iip3_dbm)
    model_out = intercept(tones["tone_dbm"][0], tones["fundamental_dbv"][0], model_iip3_dbm)

    axis.plot(tones["tone_dbm"], tones["fundamental_dbv"], color="tab:blue",
              label="fundamental, model")
    axis.plot(tones["tone_dbm"], tones["im3_dbv"], color="tab:red", label="IM3, model")
    axis.plot([lo.pin_dbm, hi.pin_dbm], [lo.fund_db, hi.fund_db], "o", color="tab:blue",
              mfc="white", label="fundamental, iip3 bench")
    axis.plot([lo.pin_dbm, hi.pin_dbm], [lo.im3_db, hi.im3_db], "s", color="tab:red",
              mfc="white", label="IM3, iip3 bench")
    axis.plot([lo.pin_dbm, lo.iip3_dbm, lo.pin_dbm], [lo.fund_db, bench_out, lo.im3_db], ":",
              color="0.3", label="slopes 1 and 3 from the lower bench level")
    axis.plot(lo.iip3_dbm, bench_out, "x", color="black", ms=7, mew=1.5,
              label=f"IIP3 {lo.iip3_dbm:.2f} dBm, iip3 bench")
    axis.plot(model_iip3_dbm, model_out, "+", color="black", ms=9, mew=1.5,
              label=f"IIP3 {model_iip3_dbm:.2f} dBm, model")

    axis.set_xlim(tones["tone_dbm"][0], max(tones["tone_dbm"][-1], lo.iip3_dbm, model_iip3_dbm) + 2)
    axis.set_xlabel("available input power per tone (dBm), tones at 2.44 and 2.45 GHz, tt")
    axis.set_ylabel("output per tone at rfout (dBV, peak)")
    axis.legend(loc="upper left")
    finish(figure, source, path, legend=False)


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

SHARE_GROUPS  = [("match",   "match (Lg, Ls, Cin, Cex)"),
                 ("gate",    "gate resistance of M1"),
                 ("input",   "input device M1"),
                 ("cascode", "cascode (M2, Lm, Cd1, Cs2)"),
                 ("load",    "load (Ld, tank, mixer)"),
                 ("bias",    "bias (Rb, lna_bias, reference)"),
                 ("other",   "other")]
SHARE_CORNERS = ("tt", "ss_hot")


def noise_shares(run, corner):
    """nf_db and the nf_share_ figures that the ac bench printed at one corner."""
    path = Path(run) / "spec" / "ac" / corner / "post.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = path.read_text()
    figures = {}
    for name in ["nf_db"] + [f"nf_share_{group}" for group, _ in SHARE_GROUPS]:
        match = re.search(rf"^{name} = ({NUMBER})$", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: {name} was not printed")
        figures[name] = float(match.group(1))
    total = sum(figures[f"nf_share_{group}"] for group, _ in SHARE_GROUPS)
    if abs(10 * np.log10(1 + total) - figures["nf_db"]) > 1e-3:
        raise DatasheetError(f"{path}: the shares add to {total:.6g}, "
                             f"which is not the printed nf_db of {figures['nf_db']:.6g} dB")
    return figures, total


def noise_text(run):
    shares = {corner: noise_shares(run, corner) for corner in SHARE_CORNERS}
    lines = [".. Generated by scripts/datasheet.py; do not edit.",
             f"   Noise shares: ac bench of run {shown(run)}, schematic.", "",
             f"The shares below were printed by the ac bench in the run {shown(run)} on the "
             "schematic of lna_core, referred to the input and normalised to 4 k T0 Rs, so "
             "they add up to F - 1.", "",
             ".. list-table:: Noise factor F - 1 by contributor", "   :header-rows: 1", ""]
    rows = [["contributor", *SHARE_CORNERS]]
    for group, label in SHARE_GROUPS:
        rows.append([label, *(f"{shares[c][0][f'nf_share_{group}']:.3f}" for c in SHARE_CORNERS)])
    rows.append(["total", *(f"{shares[c][1]:.3f} ({shares[c][0]['nf_db']:.2f} dB)"
                            for c in SHARE_CORNERS)])
    for row in rows:
        for index, text in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return "\n".join(lines) + "\n"


TABLE_HEADER = ["Row", "Corner", "Statistic", "Value", "Unit", "Limit", "Status"]
MODEL_HEADER = ["Figure", "Corner", "Held to row", "Value", "Unit", "Limit", "Status"]


def list_table(title, header, cells):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    body = [[cell.row, cell.corner, cell.detail, f"{cell.value:#.4g}", cell.unit or "none",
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
    _, rows = read_config(args.config)
    extracted, schematic, model = Path(args.extracted), Path(args.schematic), Path(args.model)
    if not (extracted / "spec" / "values.csv").is_file():
        raise DatasheetError(
            f"{extracted / 'spec' / 'values.csv'}: not found; run make test or make signoff "
            f"to make the sign-off run first")

    # table cells
    values, values_source = merged_values(extracted, model, rows)
    extracted_cells = row_cells(values, rows, values_source)
    schematic_values, schematic_source = read_values(schematic)
    schematic_cells = row_cells(schematic_values, rows, str(schematic_source))
    model_agrees(model, values, values_source, rows)
    model_agrees(schematic, schematic_values, str(schematic_source), rows)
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

    # plots
    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    extracted_source = f"extracted layout, sign-off run {shown(extracted)}"
    model_source = f"model bench on the extracted layout, run {shown(model)}"
    written = [plots / name for name in PLOT_FILES]
    plot_match(sp, extracted_source, written[0])
    plot_noise_gain(bands, f"transistors (solid) and model (dashed) from the {model_source}",
                    written[1])
    plot_two_tone(tones, points, model_iip3,
                  f"points: iip3 bench, {extracted_source}\ncurves: {model_source}", written[2])
    plot_stability(sp, extracted_source, written[3])

    # results file
    model_rows = ", ".join(row.name for row in rows if is_model_row(row))
    borrowed = "" if model.resolve() == extracted.resolve() else \
        f", with the {model_rows} row from the model bench of run {shown(model)}"
    tables = [
        f"The values below were measured on the extracted layout of lna_core in the "
        f"sign-off run {shown(extracted)}{borrowed}.\n",
        list_table("Results on the extracted layout", TABLE_HEADER, extracted_cells),
        f"The values below were measured on the schematic of lna_core in the run "
        f"{shown(schematic)}, made by signoff sim with --schematic.\n",
        list_table("Results on the schematic", TABLE_HEADER, schematic_cells),
        f"The figures below were printed by the model bench of run {shown(model)} on the "
        f"extracted layout, each held to the limit of the row it estimates.\n",
        list_table("Model on the extracted layout", MODEL_HEADER, model_extracted),
        f"The figures below were printed by the model bench of run {shown(schematic)} on "
        f"the schematic, each held to the limit of the row it estimates.\n",
        list_table("Model on the schematic", MODEL_HEADER, model_schematic)]
    results = Path(args.results)
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(results_text(shown(extracted), shown(schematic), shown(model), tables))
    noise = Path(args.noise)
    noise.write_text(noise_text(schematic))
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
