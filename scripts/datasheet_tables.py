# ----------------------------------------------------------------------------
# datasheet_tables.py: rst tables of the datasheet
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf

from datasheet_curves import DROP_LEVEL, MODES
from gazlna import views
from datasheet_runs import (AGREEMENT, MODEL_FIGURES, NOT_RUN, NUMBER, THREE_SIGMA, TYPICAL,
                            DatasheetError, figure_value, model_figures, recorded, row_named,
                            shown)

# ---------------------------------------------------------------- tables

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

TABLE_HEADER = ["Row", "Corner", "Statistic", "Value", "Unit", "Limit", "Status"]
MODEL_HEADER = ["Figure", "Corner", "Held to row", "Value", "Unit", "Limit", "Status"]

# ---------------------------------------------------------------- gain definitions

AT_PIN    = "against v(rfin)"
AT_SOURCE = "against the available source voltage"

# The compression bench divides rfout by half the EMF, the ac and tran
# benches and the model by v(rfin).
GAIN_DEFINITIONS = {"ac.gain_db":                AT_PIN,
                    "ac.gain_neg_db":            AT_PIN,
                    "ac.gain_low_db":            AT_PIN,
                    "model.gain_low_db":         AT_PIN,
                    "ac.step_db":                AT_PIN,
                    "tran.gain_db":              AT_PIN,
                    "tran.gain_low_db":          AT_PIN,
                    "model.gain_db":             AT_PIN,
                    "compression.drop20_db":     AT_SOURCE,
                    "compression.drop20_low_db": AT_SOURCE}
GAIN_WORDS = re.compile(r"gain|step|drop")


def gain_definition(figure):
    """What a gain figure is taken against, or an empty string for a figure that is no gain.

    A figure that names a gain, step or drop but has no definition here is
    an error, so a new gain row cannot reach the tables unlabelled.
    """
    if figure in GAIN_DEFINITIONS:
        return GAIN_DEFINITIONS[figure]
    if GAIN_WORDS.search(figure.partition(".")[2]):
        raise DatasheetError(f"figure {figure} is a gain with no definition in the tables")
    return ""


def labelled(label, figure):
    definition = gain_definition(figure)
    return f"{label}, {definition}" if definition else label


# ---------------------------------------------------------------- row cells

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
    figure:    str = ""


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
                               status=state, figure=row.figure) for label in labels]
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
                                  status=status, figure=row.figure))
    if left:
        (name, where), found = next(iter(left.items()))
        raise DatasheetError(
            f"{source}:{found[0][2]}: row {name} at {where!r} is not a row and corner "
            f"of the configuration")
    return cells


# ---------------------------------------------------------------- model figures

def model_cells(run, rows):
    """The model bench's figures at each corner, held to the rows they estimate."""
    corners = row_named(rows, "model_nf").corners
    figures = {corner: model_figures(run, corner) for corner in corners}
    cells = []
    for name, row_name, unit in MODEL_FIGURES:
        row = row_named(rows, row_name) if row_name else None
        for corner in corners:
            value = figures[corner][name]
            if row is None:
                cells.append(Cell(row=name, corner=corner, detail="none", value=value,
                                  unit=unit, limit="none", status="not judged",
                                  figure=f"model.{name}"))
                continue
            limit = limit_text(row.minimum, row.maximum)
            if corner in row.corners:
                status = "met" if judged(value, row.minimum, row.maximum) else "unmet"
            else:
                limit += f" at {', '.join(row.corners)}"
                status = "not judged"
            cells.append(Cell(row=name, corner=corner, detail=row_name, value=value,
                              unit=unit, limit=limit, status=status, figure=f"model.{name}"))
    return cells


# ---------------------------------------------------------------- both modes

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


def mode_table(title, figures, corners, rows):
    body = [["Quantity", "Mode", "Unit", *corners]]
    for label, unit, pairs in mode_quantities(rows):
        for mode, figure in pairs:
            body.append([labelled(label, figure), mode, unit or "none",
                         *(value_text(figures.get(figure, corner)) for corner in corners)])
    return "\n".join(table_lines(title, body)) + "\n"


# ---------------------------------------------------------------- compression

def at_level(data, column, level):
    index = int(np.argmin(np.abs(data["level_dbm"] - level)))
    return float(data[column][index])


def compression_table(title, found, corners):
    """Gain and swings of one tone at -20 dBm, both modes at every corner."""
    title = f"{title}, gain {AT_SOURCE}"
    body = [["Corner", "Mode", "Gain at -30 dBm (dB)", "Drop at -20 dBm (dB)",
             "Least VDS of M1 (V)", "Peak swing at d1 (V)", "Peak swing at rfout (V)",
             "Peak of V(d2) (V)", "Least VDS of M2 (V)"]]
    for corner in corners:
        for mode in MODES:
            if corner not in found:
                body.append([corner, mode, *[NOT_RUN] * 7])
                continue
            data = found[corner][mode]
            small = float(data["gain_db"][0])
            body.append([corner, mode, f"{small:.2f}",
                         f"{small - at_level(data, 'gain_db', DROP_LEVEL):.2f}",
                         f"{at_level(data, 'vds_m1_min_v', DROP_LEVEL):.3f}",
                         f"{at_level(data, 'swing_d1_v', DROP_LEVEL):.3f}",
                         f"{at_level(data, 'swing_rfout_v', DROP_LEVEL):.3f}",
                         f"{at_level(data, 'd2_peak_v', DROP_LEVEL):.3f}",
                         f"{at_level(data, 'vds_m2_min_v', DROP_LEVEL):.3f}"])
    return "\n".join(table_lines(title, body)) + "\n"


# ---------------------------------------------------------------- coil tolerance

# label, format and the coils bench's figure in each mode
COIL_FIGURES = [
    ("worst S11, 2.40 to 2.48 GHz (dB)",  "{:.2f}",  "s11_coils_db",         "s11_coils_low_db"),
    ("its combination",                   "{:04.0f}", "s11_coils_combo",     "s11_coils_low_combo"),
    ("worst NF at 2.44 GHz (dB)",         "{:.2f}",  "nf_coils_db",          "nf_coils_low_db"),
    ("its combination",                   "{:04.0f}", "nf_coils_combo",      "nf_coils_low_combo"),
    ("least gain in the band (dB)",       "{:.2f}",  "gain_coils_min_db",    "gain_coils_low_min_db"),
    ("its combination",                   "{:04.0f}", "gain_coils_min_combo", "gain_coils_low_min_combo"),
    ("largest gain in the band (dB)",     "{:.2f}",  "gain_coils_max_db",    "gain_coils_low_max_db"),
    ("tilt, nominal coils (dB)",          "{:+.2f}", "tilt_db",              "tilt_low_db"),
    ("centre reactance, nominal (ohm)",   "{:+.1f}", "x_centre_ohm",         "x_centre_low_ohm"),
    ("centre resistance, nominal (ohm)",  "{:.1f}",  "r_centre_ohm",         "r_centre_low_ohm"),
]
REACTANCE = [high for _, _, high, _ in COIL_FIGURES].index("x_centre_ohm")


def coil_figure(figures, index, mode, corner):
    _, _, high, low = COIL_FIGURES[index]
    return figures.get(f"coils.{high if mode == 'high' else low}", corner)


def coils_table(title, figures, corners):
    """Worst S11, NF and gain over the 16 coil combinations, both modes at every corner."""
    body = [["Quantity", "Mode", *corners]]
    for mode in MODES:
        for index, (label, form, _, _) in enumerate(COIL_FIGURES):
            cells = []
            for corner in corners:
                value = coil_figure(figures, index, mode, corner)
                cells.append(value if isinstance(value, str) else form.format(value))
            body.append([label, mode, *cells])
    return "\n".join(table_lines(title, body)) + "\n"


def coil_spreads(figures, corners):
    """Spread of the centre reactance and of the gain over corners, modes and combinations."""
    reactances, gains = [], []
    for corner in corners:
        for mode in MODES:
            value = coil_figure(figures, REACTANCE, mode, corner)
            if isinstance(value, str):
                raise DatasheetError(f"coils bench at {corner}: no centre reactance in {mode} gain")
            reactances.append(value)
        for name in ("gain_coils_min_db", "gain_coils_max_db"):
            value = figures.get(f"coils.{name}", corner)
            if isinstance(value, str):
                raise DatasheetError(f"coils bench at {corner}: no {name}")
            gains.append(value)
    return max(reactances) - min(reactances), min(gains), max(gains)


# ---------------------------------------------------------------- noise shares

SHARE_GROUPS  = [("match",     "match (Lg, Ls, Cin, ESD pair)"),
                 ("gate",      "gate resistance of M1"),
                 ("input",     "input device M1"),
                 ("cascode",   "cascode (main unit of M2, Lm, Cd1, Cs2, Cbyp)"),
                 ("high_gain", "high-gain units of M2"),
                 ("steering",  "steering units of M2"),
                 ("load",     "load (Ld, tank)"),
                 ("mixer",    "mixer fixture at rfout (the bench's load)"),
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
                  "normalised to 4 k T0 Rs, so they add up to F - 1.", ""]
        rows = [["contributor", *corners]]
        for group, label in SHARE_GROUPS:
            cells = []
            for corner in corners:
                share = found[corner][1][group] if found[corner] else None
                cells.append(NOT_RUN if share is None else f"{share:.3f}")
            rows.append([label, *cells])
        rows.append(["total", *(f"{found[c][2]:.3f} ({found[c][0]:.2f} dB)" if found[c]
                                else NOT_RUN for c in corners)])
        lines += table_lines(f"Noise factor F - 1 by contributor, {mode} gain", rows)
        lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------- results file

def table_lines(title, body):
    """An rst list-table whose first line of body is its header."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in body:
        for index, text in enumerate(line):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}")
    return lines


def list_table(title, header, cells):
    body = [[labelled(cell.row, cell.figure), cell.corner, cell.detail,
             cell.status if cell.value is None else f"{cell.value:#.4g}", cell.unit or "none",
             cell.limit, cell.status] for cell in cells]
    return "\n".join(table_lines(title, [header] + body)) + "\n"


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


# ---------------------------------------------------------------- Touchstone views

VIEW_HEADER = ["Mode", "Corner", "NFmin (dB)", "abs(Gamma_opt)", "angle (deg)", "Rn (ohm)",
               "NF at 50 ohm (dB)", "ac bench nf (dB)"]


def views_text(run, values, corners, source):
    """Noise parameters at 2.44 GHz, read back from each corner's Touchstone files."""
    body = [VIEW_HEADER]
    for mode in views.MODES:
        row = "nf" if mode == "high" else "nf_low"
        for corner in corners:
            path = Path(run) / "spec" / "views" / corner / views.FILE.format(mode=mode)
            if not path.is_file():
                raise DatasheetError(f"{path}: not found; run make views")
            network = rf.Network(str(path))
            if not network.noisy:
                raise DatasheetError(f"{path}: holds no noise parameters")
            figures = views.noise_at(network)
            ac = recorded(values, row, corner, source)
            body.append([mode, corner, f"{figures['nfmin_db']:.3f}", f"{figures['gopt_mag']:.3f}",
                         f"{figures['gopt_deg']:.1f}", f"{figures['rn_ohm']:.1f}",
                         f"{figures['nf50_db']:.3f}", f"{ac:.3f}"])
    lines = [".. Generated by scripts/datasheet.py; do not edit.",
             f"   Touchstone views: make views run {shown(run)}, extracted layout.",
             f"   ac bench nf: {source}, extracted layout.", "",
             f"The noise parameters below were read back at 2.44 GHz from the files that "
             f"make views wrote in the run {shown(run)} on the extracted layout. The last "
             f"column is the ac bench's nf of the sign-off run, which has the mixer fixture "
             f"on rfout.", "",
             *table_lines("Noise parameters of the Touchstone views at 2.44 GHz", body), ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- figure of merit

# Optimised LNA of "Design and Optimization of Ultra Low Power Low Noise
# Amplifier using Particle Swarm Optimization", Section 4, Table 2
REFERENCE_GAIN_DB  = 12.6
REFERENCE_NF_DB    = 3.19
REFERENCE_POWER_MW = 0.869
REFERENCE_FOM      = 6.62
REFERENCE_TITLE    = ("Design and Optimization of Ultra Low Power Low Noise Amplifier "
                      "using Particle Swarm Optimization")
MERIT_FIGURES      = ("ac.gain_db", "ac.nf_db", "ac.power_mw", "ac.fom")


def merit_text(run, values, rows, source):
    """Figure of merit at tt in high gain beside the optimised LNA of the reference."""
    gain, nf, power, fom = (figure_value(values, rows, figure, TYPICAL, source)
                            for figure in MERIT_FIGURES)
    if nf <= 1.0 or power <= 0.0:
        raise DatasheetError(f"{source}: the figure of merit is undefined for a noise figure "
                             f"of {nf:.6g} dB and a power of {power:.6g} mW")
    computed = gain / ((nf - 1.0) * power)
    if abs(fom - computed) > AGREEMENT * max(1.0, abs(computed)):
        raise DatasheetError(f"{source}: ac.fom at {TYPICAL} is {fom:.6g}, while ac.gain_db, "
                             f"ac.nf_db and ac.power_mw give {computed:.6g}")

    lines = [".. Generated by scripts/datasheet.py; do not edit.",
             f"   Figure of merit: values.csv of sign-off run {shown(run)} at {TYPICAL}.",
             "",
             f"The table below gives the figure of merit, gain in dB over (NF in dB less 1) "
             f"times power in mW, of lna_core on the extracted layout at {TYPICAL} in high gain, "
             f"beside the optimised LNA of \"{REFERENCE_TITLE}\" (Section 4, Table 2). The "
             "reference's gain, noise figure and power are quoted as it gives them.",
             ""]
    body = [["Design", "Gain (dB)", "Gain definition", "NF (dB)", "Power (mW)",
             "Figure of merit"],
            [f"lna_core, sign-off run {shown(run)}", f"{gain:.2f}",
             gain_definition(MERIT_FIGURES[0]), f"{nf:.2f}", f"{power:.3f}", f"{fom:.2f}"],
            ["optimised LNA of the reference", f"{REFERENCE_GAIN_DB:.1f}",
             "as the reference gives it", f"{REFERENCE_NF_DB:.2f}", f"{REFERENCE_POWER_MW:.3f}",
             f"{REFERENCE_FOM:.2f}"]]
    lines += table_lines(f"Figure of merit at {TYPICAL}, high gain", body)
    return "\n".join(lines) + "\n"
