# ----------------------------------------------------------------------------
# datasheet.py: datasheet plots and results tables from runs
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_plots import (TWO_TONE_PEAK_DB, fit_limit, plot_compression,  # noqa: E402
                             plot_match, plot_noise_gain, plot_stability, plot_tradeoff,
                             plot_two_tone)
from datasheet_curves import (BAND_COLUMNS, DROP_LEVEL, MODEL_BAND, MODEL_LOW,  # noqa: E402
                              MODEL_TONES, SP_LOW_RAW, SP_RAW, TONE_COLUMNS, compression_runs,
                              read_csv_columns, read_tradeoff, sp_curves,
                              transistor_two_tone)
from datasheet_runs import (NOT_RUN, REPO, TYPICAL, DatasheetError, RunFigures,  # noqa: E402
                            agree, is_model_row, merged_values, model_figures, model_folder,
                            read_config, read_values, recorded, row_named, shown)
from datasheet_tables import (AT_PIN, AT_SOURCE, MODEL_HEADER, TABLE_HEADER,  # noqa: E402
                              coil_spreads, coils_table, compression_table, list_table,
                              merit_text, mode_quantities,
                              mode_table, model_cells, noise_text, results_text, row_cells,
                              views_text)
from gazlna import MeasurementError                          # noqa: E402

# ---------------------------------------------------------------- defaults

CONFIG         = "signoff/gazlna.toml"
EXTRACTED_RUN  = "build/signoff/gazlna"
SCHEMATIC_RUN  = "build/datasheet/schematic"
PLOTS          = "doc/plots"
RESULTS        = "doc/datasheet_results.rst"
NOISE          = "doc/datasheet_noise.rst"
MERIT          = "doc/datasheet_merit.rst"
VIEWS          = "doc/datasheet_views.rst"
VIEWS_RUN      = "build/views/run"
TRADEOFF       = "build/tradeoff/spec/tradeoff/tt/tradeoff.csv"
SECOND_RELEASE = "doc/data/tradeoff_second_release.csv"
THIRD_RELEASE  = "doc/data/tradeoff_third_release.csv"
PLOT_FILES     = ("s_parameters.png", "nf_gain.png", "two_tone.png", "stability.png",
                  "compression.png", "tradeoff.png")

# ---------------------------------------------------------------- checks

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


def model_agrees(run, values, source, rows):
    """The model bench's own log and the run's model_nf rows give one figure."""
    for row, figure in (("model_nf", "nf_error_db"), ("model_nf_low", "nf_error_low_db")):
        for corner in row_named(rows, row).corners:
            agree(f"{shown(run)} model {corner}", figure, model_figures(run, corner)[figure],
                  recorded(values, row, corner, source))


def sp_checked(run, values, source, rows, raw=SP_RAW, suffix=""):
    """S-parameter curves at each corner, checked against the run's own rows."""
    curves = {}
    for corner in row_named(rows, "s11" + suffix).corners:
        data = sp_curves(Path(run) / "spec" / "sp" / corner, raw)
        where = f"{shown(run)} sp {corner}"
        for figure, row, value in (("s11_db", "s11", data["worst_s11_db"]),
                                   ("k_min", "k", float(np.min(data["k"]))),
                                   ("delta_max", "delta", float(np.max(data["delta"])))):
            agree(where, figure, value, recorded(values, row + suffix, corner, source))
        curves[corner] = data
    return curves


# ---------------------------------------------------------------- main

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
    merit = merit_text(extracted, values, rows, values_source)

    # plot data
    sp = sp_checked(extracted, values, values_source, rows)
    sp_low = sp_checked(extracted, values, values_source, rows, SP_LOW_RAW, "_low")
    band_corners = row_named(rows, "model_nf").corners
    bands = {corner: read_csv_columns(model_folder(model, corner) / MODEL_BAND, BAND_COLUMNS)
             for corner in band_corners}
    bands_low = {corner: read_csv_columns(model_folder(model, corner) / MODEL_LOW / MODEL_BAND,
                                          BAND_COLUMNS)
                 for corner in band_corners}
    tones = read_csv_columns(model_folder(model, TYPICAL) / MODEL_TONES, TONE_COLUMNS)
    points = transistor_two_tone(extracted / "spec" / "iip3" / TYPICAL)
    agree(f"{shown(extracted)} iip3 {TYPICAL}", "iip3_dbm", points["lo"].iip3_dbm,
          recorded(values, "iip3", TYPICAL, values_source))
    model_iip3 = model_figures(model, TYPICAL)["iip3_dbm"]
    compression, compression_missing = compression_runs(extracted, corners)
    schematic_compression, _ = compression_runs(schematic, corners)
    one_tone = compression[TYPICAL]["high"] if TYPICAL in compression else None
    limit = fit_limit(tones, one_tone) if one_tone is not None else None
    second, third, current = (Path(args.second_release), Path(args.third_release),
                              Path(args.tradeoff))
    sizings = {"second release": read_tradeoff(second), "third release": read_tradeoff(third),
               "current circuit": read_tradeoff(current)}
    reactance_spread, least_gain, largest_gain = coil_spreads(extracted_figures, corners)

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
    tradeoff_source = (f"trade-off bench on the extracted layout, second release from "
                       f"{shown(second)}, third from {shown(third)}\n"
                       f"current circuit from {shown(current)}")
    written = [plots / name for name in PLOT_FILES]
    plot_match(sp, sp_low, f"sp bench, {extracted_source}", written[0])
    plot_noise_gain(bands, bands_low,
                    f"transistors (solid) and model (dashed) from the {model_source}",
                    written[1])
    plot_two_tone(tones, points, model_iip3, one_tone, limit, tone_source, written[2])
    plot_stability(sp, extracted_source, written[3])
    plot_compression(compression, compression_missing,
                     f"compression bench, both modes, {extracted_source}", written[4])
    plot_tradeoff(sizings, tradeoff_source, written[5])

    # results file
    model_rows = ", ".join(row.name for row in rows if is_model_row(row))
    borrowed = "" if model.resolve() == extracted.resolve() else \
        f", with the {model_rows} row from the model bench of run {shown(model)}"
    tables = [
        f"A gain is given {AT_PIN}, the voltage at the input pin, or {AT_SOURCE}, half the "
        f"EMF of the 50 ohm source, as its label says.\n",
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
        f"The table below gives the coils bench of the sign-off run {shown(extracted)} on the "
        f"extracted layout, with Lg, Ls, Lm and Ld each at 0.9 or 1.1 times its value in all "
        f"16 combinations. A combination is written as four digits in the order Lg, Ls, Lm "
        f"and Ld, 9 for 0.9 times and 1 for 1.1 times. Gains are {AT_PIN}. Over the "
        f"corners and both modes the centre reactance spans {reactance_spread:.1f} ohm, and "
        f"the high-gain gain in the band spans {least_gain:.2f} to {largest_gain:.2f} dB over "
        f"the corners and combinations.\n",
        coils_table("Coil tolerance on the extracted layout", extracted_figures, corners),
        f"The figures below were printed by the model bench of run {shown(model)} on the "
        f"extracted layout in both gain modes, each held to the limit of the row it "
        f"estimates.\n",
        list_table("Model on the extracted layout", MODEL_HEADER, model_extracted),
        f"The figures below were printed by the model bench of run {shown(schematic)} on "
        f"the schematic in both gain modes, each held to the limit of the row it "
        f"estimates.\n",
        list_table("Model on the schematic", MODEL_HEADER, model_schematic)]
    results = Path(args.results)
    results.parent.mkdir(parents=True, exist_ok=True)
    results.write_text(results_text(shown(extracted), shown(schematic), shown(model), tables))
    noise = Path(args.noise)
    noise.write_text(noise_text(schematic, corners))
    merit_path = Path(args.merit)
    merit_path.parent.mkdir(parents=True, exist_ok=True)
    merit_path.write_text(merit)
    views_path = Path(args.views_doc)
    views_path.write_text(views_text(Path(args.views), values, corners, values_source))
    return written + [results, noise, merit_path, views_path]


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
    parser.add_argument("--merit", default=str(REPO / MERIT),
                        help="generated table of the figure of merit")
    parser.add_argument("--views", default=str(REPO / VIEWS_RUN),
                        help="signoff sim run of the views bench, made by make views")
    parser.add_argument("--views-doc", default=str(REPO / VIEWS),
                        help="generated table of the Touchstone views")
    parser.add_argument("--tradeoff", default=str(REPO / TRADEOFF),
                        help="tradeoff.csv of make tradeoff on the current circuit")
    parser.add_argument("--second-release", default=str(REPO / SECOND_RELEASE),
                        help="tradeoff.csv of the second release")
    parser.add_argument("--third-release", default=str(REPO / THIRD_RELEASE),
                        help="tradeoff.csv of the third release")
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
