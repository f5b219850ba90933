# ----------------------------------------------------------------------------
# test_datasheet.py: datasheet tables, model figures and plot data
# ----------------------------------------------------------------------------

import shutil
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, REPO
from gazlna import MeasurementError
from gazlna.post import write_compression_csv

sys.path.insert(0, str(REPO / "scripts"))

import datasheet                                             # noqa: E402
import datasheet_curves as curves                            # noqa: E402
import datasheet_plots as plots                              # noqa: E402
import datasheet_runs as runs                                # noqa: E402
import datasheet_tables as tables                            # noqa: E402

DatasheetError = runs.DatasheetError

CONFIG      = CASES / "datasheet_spec.toml"
VALUES      = CASES / "datasheet_values.csv"
COMPRESSION = CASES / "datasheet_compression.csv"

MODEL_LOG = """\
nf_db = {nf}
gain_db = 21.9677
iip3_dbm = {iip3}
nf_error_db = {error}
gain_error_db = 0.0200637
nf_low_db = 8.25083
gain_low_db = 6.34725
iip3_low_dbm = -10.4813
nf_error_low_db = {error}
"""


def make_run(folder, text=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES.read_text() if text is None else text)
    return folder


def without_line(start):
    lines = VALUES.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    return "".join(kept)


def table(run):
    _, rows = runs.read_config(CONFIG)
    values, path = runs.read_values(run)
    return tables.row_cells(values, rows, str(path))


# ---------------------------------------------------------------- missing inputs

def test_missing_values_csv_fails(tmp_path, capsys):
    code = datasheet.main(["--config", str(CONFIG), "--extracted", str(tmp_path / "none"),
                           "--plots", str(tmp_path / "plots"),
                           "--results", str(tmp_path / "results.rst")])
    error = capsys.readouterr().err
    assert code == 1
    assert "values.csv: not found" in error
    assert "make test" in error
    assert not (tmp_path / "results.rst").exists()


def test_missing_corner_reads_not_run(tmp_path):
    run = make_run(tmp_path, without_line("nf,ss_hot"))
    cells = {(cell.row, cell.corner): cell for cell in table(run)}
    assert cells[("nf", "ss_hot")].value is None
    assert cells[("nf", "ss_hot")].status == "not run"
    text = tables.list_table("Results", tables.TABLE_HEADER, [cells[("nf", "ss_hot")]])
    assert text.count("     - not run") == 2 and "0.000" not in text


def test_row_of_a_failed_bench_reads_failed(tmp_path):
    text = "".join(line for line in VALUES.read_text().splitlines(keepends=True)
                   if not line.startswith(("nf,ss_hot", "k,ss_hot")))
    run = make_run(tmp_path, text)
    folder = run / "spec" / "ac" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("Error: noise plot not found\n")
    _, rows = runs.read_config(CONFIG)
    values, path = runs.read_values(run)
    figures = runs.RunFigures(run)
    cells = {(cell.row, cell.corner): cell
             for cell in tables.row_cells(values, rows, str(path), figures.missing)}
    assert cells[("nf", "ss_hot")].status == "failed"
    assert cells[("k", "ss_hot")].status == "not run"


def test_missing_sample_value_fails(tmp_path):
    run = make_run(tmp_path, without_line('gain_lv,"ss_hot, 3sigma of 30 samples",8.88'))
    with pytest.raises(DatasheetError, match=r"row gain_lv .* has 1 values .* expected 2"):
        table(run)


def test_value_not_in_configuration_fails(tmp_path):
    run = make_run(tmp_path, VALUES.read_text() + "iip3,ss_hot,-3.1,dBm,schematic\n")
    with pytest.raises(DatasheetError, match=r":21: row iip3 at 'ss_hot' is not a row"):
        table(run)


def test_unit_disagreeing_with_configuration_fails(tmp_path):
    run = make_run(tmp_path, VALUES.read_text().replace("2.9,GHz", "2.9,MHz"))
    with pytest.raises(DatasheetError, match=r"row interstage is in 'MHz'"):
        table(run)


def test_value_that_is_not_a_number_fails(tmp_path):
    run = make_run(tmp_path, VALUES.read_text().replace("4.6,dB", ",dB"))
    with pytest.raises(DatasheetError, match=r":5: value '' of row nf is not a number"):
        table(run)


# ---------------------------------------------------------------- table cells

def test_table_cells(tmp_path):
    cells = {(cell.row, cell.corner, cell.detail): cell for cell in table(make_run(tmp_path))}
    assert len(cells) == 19

    def status(row, corner, detail="nominal"):
        return cells[(row, corner, detail)].status

    assert status("gain", "ss_hot") == "met"              # 10.0, on the limit
    assert status("nf", "ss_hot") == "unmet"
    assert status("k", "ss_hot") == "unmet"
    assert status("interstage", "tt") == "unmet"
    assert status("nf_stretch", "tt") == "unmet (stretch)"
    assert status("model_nf", "ss_hot") == "unmet"
    assert status("model_nf_low", "tt") == "met"
    assert status("model_nf_low", "ss_hot") == "unmet"
    assert status("idd_spread", "tt", "sigma/mean of 30 samples") == "met"

    # the two 3sigma values are listed high first, and the lesser is the mean less 3 sigma
    low = cells[("gain_lv", "ss_hot", "mean less 3 sigma, 30 samples")]
    high = cells[("gain_lv", "ss_hot", "mean plus 3 sigma, 30 samples")]
    assert (low.value, low.status) == (pytest.approx(8.88174826877064), "unmet")
    assert (high.value, high.status) == (pytest.approx(21.512838329962694), "met")

    assert cells[("interstage", "tt", "nominal")].limit == "2.45 to 2.8"
    assert cells[("gain", "tt", "nominal")].limit == "at least 10"
    assert cells[("k", "tt", "nominal")].unit == ""


def test_list_table_text(tmp_path):
    cells = [cell for cell in table(make_run(tmp_path)) if cell.row in ("iip3", "k")]
    text = tables.list_table("Results", tables.TABLE_HEADER, cells)
    lines = text.splitlines()
    assert lines[:3] == [".. list-table:: Results", "   :header-rows: 1", ""]
    assert lines[3:10] == ["   * - Row", "     - Corner", "     - Statistic", "     - Value",
                           "     - Unit", "     - Limit", "     - Status"]
    assert "   * - iip3" in lines
    assert "     - -2.223" in lines
    assert "     - none" in lines


# ---------------------------------------------------------------- gain definitions

def test_gain_rows_name_their_definition(tmp_path):
    text = tables.list_table("Results", tables.TABLE_HEADER, table(make_run(tmp_path)))
    lines = text.splitlines()
    assert lines.count("   * - gain, against v(rfin)") == 2
    assert lines.count("   * - gain_lv, against v(rfin)") == 2
    assert lines.count("   * - nf") == 2
    assert "   * - k" in lines


def test_every_row_and_mode_figure_of_the_signoff_has_a_gain_definition():
    _, rows = runs.read_config(REPO / "signoff" / "gazlna.toml")
    definitions = {row.figure: tables.gain_definition(row.figure) for row in rows}
    assert definitions["ac.gain_db"] == definitions["tran.gain_db"] == tables.AT_PIN
    assert definitions["ac.step_db"] == definitions["ac.gain_neg_db"] == tables.AT_PIN
    assert definitions["compression.drop20_db"] == tables.AT_SOURCE
    assert definitions["compression.drop20_low_db"] == tables.AT_SOURCE
    assert definitions["ac.nf_db"] == definitions["tran.power_mw"] == ""
    for _, _, pairs in tables.mode_quantities(rows):
        for _, figure in pairs:
            tables.gain_definition(figure)


def test_gain_figure_without_a_definition_fails():
    with pytest.raises(DatasheetError, match="compression.gain_drift_max_db is a gain"):
        tables.gain_definition("compression.gain_drift_max_db")


def test_mode_compression_and_model_tables_name_the_gain_definition(tmp_path):
    _, rows = runs.read_config(CONFIG)
    lines = tables.mode_table("Both modes", runs.RunFigures(tmp_path), ["tt"], rows).splitlines()
    assert "   * - voltage gain at 2.44 GHz, against v(rfin)" in lines
    assert "   * - gain drop at -20 dBm, one tone, against the available source voltage" in lines
    assert "   * - noise figure at 2.44 GHz" in lines

    text = tables.compression_table("One tone", {}, ["tt"])
    assert text.startswith(".. list-table:: One tone, gain against the available source "
                           "voltage\n")

    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    write_model_log(tmp_path, "ss_hot", 4.7, -16.0, 0.6)
    lines = tables.list_table("Model", tables.MODEL_HEADER,
                              tables.model_cells(tmp_path, rows)).splitlines()
    assert lines.count("   * - gain_db, against v(rfin)") == 2
    assert lines.count("   * - gain_low_db, against v(rfin)") == 2
    assert lines.count("   * - nf_db") == 2


# ---------------------------------------------------------------- model figures

def write_model_log(run, corner, nf, iip3, error):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(MODEL_LOG.format(nf=nf, iip3=iip3, error=error))


def test_model_cells(tmp_path):
    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    write_model_log(tmp_path, "ss_hot", 4.7, -16.0, 0.6)
    _, rows = runs.read_config(CONFIG)
    cells = {(cell.row, cell.corner): cell for cell in tables.model_cells(tmp_path, rows)}
    assert len(cells) == 16
    assert cells[("nf_db", "tt")].status == "met"
    assert cells[("nf_db", "ss_hot")].status == "unmet"
    assert cells[("iip3_dbm", "tt")].status == "met"
    assert cells[("iip3_dbm", "ss_hot")].status == "not judged"
    assert cells[("iip3_dbm", "ss_hot")].limit == "at least -15 at tt"
    assert cells[("nf_error_db", "ss_hot")].status == "unmet"
    assert cells[("nf_error_db", "ss_hot")].detail == "model_nf"
    assert cells[("nf_error_low_db", "ss_hot")].status == "unmet"
    assert cells[("nf_error_low_db", "tt")].detail == "model_nf_low"
    assert cells[("gain_low_db", "tt")].status == "not judged"
    assert cells[("gain_low_db", "tt")].limit == "none"


def test_model_corner_missing_fails(tmp_path):
    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    _, rows = runs.read_config(CONFIG)
    with pytest.raises(DatasheetError, match=r"no model bench run at corner ss_hot"):
        tables.model_cells(tmp_path, rows)


def test_model_figure_missing_fails(tmp_path):
    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("iip3_dbm", "iip3_lo_dbm"))
    with pytest.raises(DatasheetError, match=r"printed no iip3_dbm"):
        runs.model_figures(tmp_path, "tt")


# ---------------------------------------------------------------- plot data

def test_sp_curves_of_pad(pad_sp_run, tmp_path):
    # matched 3.01 dB pad: S11 = S22 = 0, S12 = S21 = 1/sqrt(2), so
    # Gamma_in with port 2 open is S12 S21 = 0.5 (-6.02 dB), delta = -0.5
    # and K = (1 + 0.25) / (2 * 0.5) = 1.25
    folder = tmp_path / "sp"
    folder.mkdir()
    shutil.copy(pad_sp_run / "sp.raw", folder / "sp.raw")
    data = curves.sp_curves(folder)
    assert data["frequency_ghz"][[0, -1]] == pytest.approx([0.1, 10.0])
    assert data["frequency_ghz"].size == 100
    assert data["s11_db"] == pytest.approx(np.full(100, 20 * np.log10(0.5)), abs=1e-6)
    assert data["s21_db"] == pytest.approx(np.full(100, -10 * np.log10(2)), abs=1e-6)
    assert data["k"] == pytest.approx(np.full(100, 1.25), rel=1e-6)
    assert data["delta"] == pytest.approx(np.full(100, 0.5), rel=1e-6)
    assert data["worst_s11_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_sp_curves_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"sp.raw: raw file not found"):
        curves.sp_curves(tmp_path)


def test_band_csv_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "model_band.csv"
    path.write_text("frequency_ghz,model_gain_db\n2.3,21.5\n2.31,21.6\n")
    with pytest.raises(DatasheetError, match=r"columns are"):
        curves.read_csv_columns(path, curves.BAND_COLUMNS)


def test_csv_line_with_more_fields_than_its_header_fails(tmp_path):
    path = tmp_path / "model_two_tone.csv"
    path.write_text("tone_dbm,fundamental_dbv,im3_dbv,one_tone_dbv\n-50,-60,-120,-60\n"
                    "-49,-59,-117,-59,7\n")
    with pytest.raises(DatasheetError, match="model_two_tone.csv: a data line holds more fields"):
        curves.read_csv_columns(path, curves.TONE_COLUMNS)


def test_plot_data_disagreeing_with_values_fails():
    runs.agree("run sp tt", "k_min", 6.14231, 6.1423)
    with pytest.raises(DatasheetError, match=r"k_min from the raw files is 6.2, values.csv"):
        runs.agree("run sp tt", "k_min", 6.2, 6.1423)


# ---------------------------------------------------------------- noise shares

SHARES = {"match": 0.2, "gate": 0.05, "input": 0.25, "cascode": 0.15, "steering": 0.0,
          "load": 0.1, "bias": 0.01, "step": 0.02, "other": 0.0}
LOW_SHARES = {"match": 0.2, "gate": 0.05, "input": 0.25, "cascode": 0.4, "steering": 1.6,
              "load": 3.9, "bias": 0.02, "step": 0.1, "other": 0.01}


def share_log(folder, corner, shares, nf_db, low=None):
    path = folder / "spec" / "ac" / corner
    path.mkdir(parents=True)
    lines = [f"nf_db = {nf_db:.6g}"] + [f"nf_share_{g} = {v:.6g}" for g, v in shares.items()]
    if low is not None:
        lines += [f"nf_low_db = {10 * np.log10(1 + sum(low.values())):.6g}"]
        lines += [f"nf_low_share_{g} = {v:.6g}" for g, v in low.items()]
    (path / "post.log").write_text("\n".join(lines) + "\n")


def test_noise_shares_of_both_modes_add_up_to_the_noise_figure(tmp_path):
    nf_db = 10 * np.log10(1 + sum(SHARES.values()))
    share_log(tmp_path, "tt", SHARES, nf_db, LOW_SHARES)
    share_log(tmp_path, "ss_hot", SHARES, nf_db)
    text = tables.noise_text(tmp_path, ["tt", "ss_hot", "ff_cold"])
    high, low = text.split("Noise factor F - 1 by contributor, low gain")
    assert "   * - input device M1\n     - 0.250\n     - 0.250\n     - not run" in high
    assert f"0.780 ({nf_db:.2f} dB)" in high
    assert "   * - gain-step switches (lna_step, hg resistor)\n     - 0.020\n     - 0.020" in high
    assert "   * - steering units of M2\n     - 1.600\n     - not run\n     - not run" in low
    low_db = 10 * np.log10(1 + sum(LOW_SHARES.values()))
    assert f"6.530 ({low_db:.2f} dB)" in low


def test_group_that_holds_no_noise_may_be_left_out(tmp_path):
    shares = {group: value for group, value in SHARES.items() if group != "steering"}
    share_log(tmp_path, "tt", shares, 10 * np.log10(1 + sum(shares.values())))
    nf_db, found, total = tables.noise_shares(tmp_path, "tt")
    assert found["steering"] is None and total == pytest.approx(0.78)
    assert tables.noise_shares(tmp_path, "tt", "nf_low") is None
    assert tables.noise_shares(tmp_path, "ff_cold") is None


def test_noise_shares_that_miss_the_total_fail(tmp_path):
    share_log(tmp_path, "tt", SHARES, 2.0)
    with pytest.raises(DatasheetError, match="nf shares add to"):
        tables.noise_shares(tmp_path, "tt")
    partial = dict(SHARES)
    del partial["gate"]
    share_log(tmp_path, "ss_hot", partial, 10 * np.log10(1 + sum(SHARES.values())))
    with pytest.raises(DatasheetError, match="nf shares add to 0.73"):
        tables.noise_shares(tmp_path, "ss_hot")


# ---------------------------------------------------------------- both modes

def bench_log(run, bench, corner, name, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_of_both_modes_and_cells_for_those_not_run(tmp_path):
    bench_log(tmp_path, "ac", "tt", "run.log",
              "Doing analysis at TEMP = 27.000000\ngain_db = 2.0711103282e+01\n"
              "gain_low_db = 5.65e+00\n")
    bench_log(tmp_path, "ac", "tt", "post.log", "nf_db = 2.65419\nstep_db = 15.06\n")
    bench_log(tmp_path, "mode", "tt", "post.log", "Error: no hg edge found\n")
    figures = runs.RunFigures(tmp_path)
    assert figures.get("ac.gain_db", "tt") == pytest.approx(20.711103282)
    assert figures.get("ac.step_db", "tt") == pytest.approx(15.06)
    assert figures.get("ac.nf_low_db", "tt") == "not run"
    assert figures.get("ac.gain_db", "ss_hot") == "not run"
    assert figures.get("mode.settle_us", "tt") == "failed"

    _, rows = runs.read_config(CONFIG)
    text = tables.mode_table("Both modes", figures, ["tt", "ss_hot"], rows)
    lines = text.splitlines()
    index = lines.index("   * - gain step, against v(rfin)")
    assert lines[index:index + 5] == ["   * - gain step, against v(rfin)", "     - high less low",
                                      "     - dB", "     - 15.06", "     - not run"]
    index = lines.index("   * - noise figure at 2.44 GHz")
    assert lines[index + 3] == "     - 2.654"
    assert "     - failed" in lines
    assert "0.000" not in text and "     - \n" not in text + "\n"
    assert len([line for line in lines if line.startswith("   * - ")]) == 1 + sum(
        len(pairs) for _, _, pairs in tables.MODE_FIGURES)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    bench_log(tmp_path, "ac", "tt", "run.log", "gain_db = 20.7\ngain_db = 5.6\n")
    with pytest.raises(DatasheetError, match="gain_db is printed as 20.7 and as 5.6"):
        runs.RunFigures(tmp_path).get("ac.gain_db", "tt")


def test_mode_figures_must_match_the_rows(tmp_path):
    run = make_run(tmp_path)
    bench_log(run, "ac", "tt", "run.log", "gain_db = 21.94766356\n")
    _, rows = runs.read_config(CONFIG)
    values, _ = runs.read_values(run)
    datasheet.mode_agrees(runs.RunFigures(run), values, rows, "run")
    bench_log(run, "ac", "tt", "run.log", "gain_db = 20.7\n")
    with pytest.raises(DatasheetError, match="gain from the raw files is 20.7"):
        datasheet.mode_agrees(runs.RunFigures(run), values, rows, "run")


def test_off_current_row_joins_the_table_of_both_modes(tmp_path):
    config = tmp_path / "spec.toml"
    config.write_text(CONFIG.read_text() + '\n[[spec]]\nname = "off_hg_mid"\n'
                      'figure = "tran.idd_off_ua"\nmax = 1\nunit = "uA"\n')
    _, rows = runs.read_config(config)
    quantities = tables.mode_quantities(rows)
    assert quantities[-1] == ("supply current, en low, hg at vdd/2", "uA",
                              [("en low", "tran.idd_off_ua")])


# ---------------------------------------------------------------- compression

def compression_run(run, corners, text=None):
    for corner in corners:
        folder = run / "spec" / "compression" / corner
        folder.mkdir(parents=True)
        (folder / "compression_levels.csv").write_text(text or COMPRESSION.read_text())
    return run


def test_compression_levels_of_both_modes(tmp_path):
    lines = COMPRESSION.read_text().splitlines()
    shuffled = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    data = curves.read_compression(compression_run(tmp_path, ["tt"], shuffled) /
                                      "spec" / "compression" / "tt")
    assert list(data) == ["high", "low"]
    assert data["high"]["level_dbm"] == pytest.approx(np.arange(-30, -4.9, 2.5))
    assert data["low"]["gain_db"][[0, 4]] == pytest.approx([5.65, 5.50])
    assert data["high"]["swing_rfout_v"][-1] == pytest.approx(1.21)
    assert data["high"]["d2_peak_v"][4] == pytest.approx(1.535)
    assert data["low"]["vds_m2_vdd_min_v"][0] == pytest.approx(0.845)
    assert data["low"]["vds_m2_min_v"][-1] == pytest.approx(0.555)


def test_compression_levels_as_the_bench_writes_them(tmp_path):
    levels = np.arange(-30, -4.9, 2.5)
    rows = {hg: [{"level_dbm": level, "mode": mode, "gain_db": gain - 0.1 * index,
                  "pout_dbm": level + gain, "vds_m1_min_v": 0.39, "swing_d1_v": 0.01,
                  "swing_rfout_v": 0.1, "d2_peak_v": 1.3, "vds_m2_d2_min_v": 0.74,
                  "vds_m2_vdd_min_v": 0.84, "vds_m2_min_v": 0.74}
                 for index, level in enumerate(levels)]
            for hg, mode, gain in ((1, "high", 21.0), (0, "low", 7.5))}
    folder = tmp_path / "spec" / "compression" / "tt"
    folder.mkdir(parents=True)
    write_compression_csv(folder / "compression_levels.csv", rows)
    data = curves.read_compression(folder)
    assert data["high"]["gain_db"][[0, 10]] == pytest.approx([21.0, 20.0])
    assert data["low"]["pout_dbm"][0] == pytest.approx(-22.5)
    assert data["low"]["vds_m2_vdd_min_v"][10] == pytest.approx(0.84)


def test_compression_table_gives_both_modes_and_corners_not_run(tmp_path):
    found, missing = curves.compression_runs(compression_run(tmp_path, ["tt"]),
                                                ["tt", "ss_hot"])
    assert missing == ["ss_hot"]
    text = tables.compression_table("One tone", found, ["tt", "ss_hot"])
    lines = text.splitlines()
    index = lines.index("   * - tt")
    assert lines[index:index + 7] == ["   * - tt", "     - high", "     - 20.70", "     - 0.18",
                                      "     - 0.355", "     - 0.016", "     - 0.335"]
    index = lines.index("   * - ss_hot")
    assert lines[index + 1:index + 7] == ["     - high"] + ["     - not run"] * 5
    assert lines.count("   * - ss_hot") == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("-27.5,low", "-27,low"), "low gain holds the levels"),
    (lambda text: text.replace(",low,", ",mid,", 1), "mode 'mid' is neither"),
    (lambda text: text.replace("5.64", "nan"), "is not finite"),
    (lambda text: text.replace("pout_dbm", "pout"), "columns are"),
    (lambda text: text.replace(",vds_m2_min_v", ""), "columns are"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "low gain holds the levels"),
])
def test_compression_case_that_does_not_fit_fails(tmp_path, edit, message):
    compression_run(tmp_path, ["tt"], edit(COMPRESSION.read_text()))
    with pytest.raises(DatasheetError, match=message):
        curves.compression_runs(tmp_path, ["tt"])


def test_compression_bench_folder_without_its_file_fails(tmp_path):
    (tmp_path / "spec" / "compression" / "tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="compression_levels.csv: not found"):
        curves.compression_runs(tmp_path, ["tt"])


def test_compression_plot_is_a_small_png(tmp_path):
    found, missing = curves.compression_runs(compression_run(tmp_path, ["tt", "ss_hot"]),
                                                ["tt", "ss_hot", "ff_cold"])
    path = tmp_path / "compression.png"
    plots.plot_compression(found, missing, "compression bench, synthetic case", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 150 * 1024


# ---------------------------------------------------------------- two tones

def model_tones(expansion_db=0.0):
    """Model curves 10 dB above the input with a one-tone gain that grows by expansion_db per 10 dB."""
    tone = np.arange(-50.0, 0.01, 1.0)
    rise = np.where(tone > -30, expansion_db * (tone + 30) / 10, 0.0)
    return {"tone_dbm": tone, "fundamental_dbv": tone - 10 + 3 * rise,
            "im3_dbv": 3 * tone + 30, "one_tone_dbv": tone - 10 + rise}


def high_gain(tmp_path):
    compression_run(tmp_path, ["tt"])
    return curves.read_compression(tmp_path / "spec" / "compression" / "tt")["high"]


def test_fit_limit_where_the_transistors_compress_by_one_db_against_a_flat_model(tmp_path):
    # drops of 0.75 dB at -15 dBm and 1.40 dB at -12.5 dBm against a flat model
    limit = plots.fit_limit(model_tones(), high_gain(tmp_path))
    assert limit == pytest.approx(-15 + 0.25 / 0.65 * 2.5)


def test_fit_limit_of_an_expanding_model_comes_sooner(tmp_path):
    high = high_gain(tmp_path)
    assert plots.fit_limit(model_tones(0.5), high) < plots.fit_limit(model_tones(), high)


def test_fit_limit_that_holds_at_every_level(tmp_path):
    high = high_gain(tmp_path)
    tracking = model_tones()
    tracking["one_tone_dbv"] = tracking["one_tone_dbv"] + np.interp(
        tracking["tone_dbm"], high["level_dbm"], high["gain_db"] - high["gain_db"][0])
    assert plots.fit_limit(tracking, high) == pytest.approx(-5.0)


def test_fit_limit_needs_model_tones_over_the_bench_levels(tmp_path):
    high = high_gain(tmp_path)
    short = {name: values[:15] for name, values in model_tones().items()}
    with pytest.raises(DatasheetError, match="do not span"):
        plots.fit_limit(short, high)


def test_two_tone_plot_stops_the_model_at_the_fit_limit(tmp_path, plot_calls):
    high = high_gain(tmp_path)
    point = SimpleNamespace(pin_dbm=-35.0, fund_db=-45.0, im3_db=-105.0, iip3_dbm=0.0)
    upper = SimpleNamespace(pin_dbm=-27.0, fund_db=-37.0, im3_db=-81.0, iip3_dbm=0.0)
    drawn = plot_calls
    path = tmp_path / "two_tone.png"
    plots.plot_two_tone(model_tones(), {"lo": point, "hi": upper}, 0.5, high, -14.0,
                            "synthetic case", path)
    curves = {label: args for label, args in drawn}
    assert curves["fundamental, model"][0].max() == pytest.approx(-21.0)
    assert curves["one tone, model"][0].max() == pytest.approx(-14.0)
    assert curves["one tone, transistors (peak swing, compression bench)"][0].max() == -5
    assert path.stat().st_size < 150 * 1024

    drawn.clear()
    plots.plot_two_tone(model_tones(), {"lo": point, "hi": upper}, 0.5, None, None,
                            "synthetic case", path)
    assert not any(label and "model" in label and "IIP3" not in label for label, _ in drawn)


# ---------------------------------------------------------------- Touchstone views

def test_views_table_needs_every_file(tmp_path):
    folder = tmp_path / "spec" / "views" / "tt"
    folder.mkdir(parents=True)
    values = {("nf", "tt"): [(2.88, "dB", 2)], ("nf_low", "tt"): [(8.25, "dB", 3)]}
    with pytest.raises(DatasheetError, match=r"tt/gazlna_high.s2p: not found; run make views"):
        tables.views_text(tmp_path, values, ["tt"], "values.csv")
    (folder / "gazlna_high.s2p").write_text("# GHz S MA R 50\n2.44 0 0 0 0 0 0 0 0\n")
    with pytest.raises(DatasheetError, match=r"gazlna_high.s2p: holds no noise parameters"):
        tables.views_text(tmp_path, values, ["tt"], "values.csv")
