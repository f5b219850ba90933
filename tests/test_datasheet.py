# ----------------------------------------------------------------------------
# test_datasheet.py: datasheet tables, model figures and plot data
# ----------------------------------------------------------------------------

import importlib.util
import shutil

import numpy as np
import pytest

from conftest import CASES, REPO
from gazlna import MeasurementError

SPEC = importlib.util.spec_from_file_location("datasheet", REPO / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

CONFIG = CASES / "datasheet_spec.toml"
VALUES = CASES / "datasheet_values.csv"

MODEL_LOG = """\
nf_db = {nf}
gain_db = 21.9677
iip3_dbm = {iip3}
nf_error_db = {error}
gain_error_db = 0.0200637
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
    _, rows = datasheet.read_config(CONFIG)
    values, path = datasheet.read_values(run)
    return datasheet.row_cells(values, rows, str(path))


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


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path, without_line("nf,ss_hot"))
    with pytest.raises(DatasheetError, match=r"row nf has no value at 'ss_hot'"):
        table(run)


def test_missing_sample_value_fails(tmp_path):
    run = make_run(tmp_path, without_line('gain_lv,"ss_hot, 3sigma of 30 samples",8.88'))
    with pytest.raises(DatasheetError, match=r"row gain_lv .* has 1 values .* expected 2"):
        table(run)


def test_value_not_in_configuration_fails(tmp_path):
    run = make_run(tmp_path, VALUES.read_text() + "iip3,ss_hot,-3.1,dBm,schematic\n")
    with pytest.raises(DatasheetError, match=r":16: row iip3 at 'ss_hot' is not a row"):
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
    assert len(cells) == 14

    def status(row, corner, detail="nominal"):
        return cells[(row, corner, detail)].status

    assert status("gain", "ss_hot") == "met"              # 10.0, on the limit
    assert status("nf", "ss_hot") == "unmet"
    assert status("k", "ss_hot") == "unmet"
    assert status("interstage", "tt") == "unmet"
    assert status("nf_stretch", "tt") == "unmet (stretch)"
    assert status("model_nf", "ss_hot") == "unmet"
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
    text = datasheet.list_table("Results", datasheet.TABLE_HEADER, cells)
    lines = text.splitlines()
    assert lines[:3] == [".. list-table:: Results", "   :header-rows: 1", ""]
    assert lines[3:10] == ["   * - Row", "     - Corner", "     - Statistic", "     - Value",
                           "     - Unit", "     - Limit", "     - Status"]
    assert "   * - iip3" in lines
    assert "     - -2.223" in lines
    assert "     - none" in lines


# ---------------------------------------------------------------- model figures

def write_model_log(run, corner, nf, iip3, error):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(MODEL_LOG.format(nf=nf, iip3=iip3, error=error))


def test_model_cells(tmp_path):
    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    write_model_log(tmp_path, "ss_hot", 4.7, -16.0, 0.6)
    _, rows = datasheet.read_config(CONFIG)
    cells = {(cell.row, cell.corner): cell for cell in datasheet.model_cells(tmp_path, rows)}
    assert len(cells) == 8
    assert cells[("nf_db", "tt")].status == "met"
    assert cells[("nf_db", "ss_hot")].status == "unmet"
    assert cells[("iip3_dbm", "tt")].status == "met"
    assert cells[("iip3_dbm", "ss_hot")].status == "not judged"
    assert cells[("iip3_dbm", "ss_hot")].limit == "at least -15 at tt"
    assert cells[("nf_error_db", "ss_hot")].status == "unmet"
    assert cells[("nf_error_db", "ss_hot")].detail == "model_nf"


def test_model_corner_missing_fails(tmp_path):
    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    _, rows = datasheet.read_config(CONFIG)
    with pytest.raises(DatasheetError, match=r"no model bench run at corner ss_hot"):
        datasheet.model_cells(tmp_path, rows)


def test_model_figure_missing_fails(tmp_path):
    write_model_log(tmp_path, "tt", 2.27371, -1.43078, 0.000540388)
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("iip3_dbm", "iip3_lo_dbm"))
    with pytest.raises(DatasheetError, match=r"printed no iip3_dbm"):
        datasheet.model_figures(tmp_path, "tt")


# ---------------------------------------------------------------- plot data

def test_sp_curves_of_pad(pad_sp_run, tmp_path):
    # matched 3.01 dB pad: S11 = S22 = 0, S12 = S21 = 1/sqrt(2), so
    # Gamma_in with port 2 open is S12 S21 = 0.5 (-6.02 dB), delta = -0.5
    # and K = (1 + 0.25) / (2 * 0.5) = 1.25
    folder = tmp_path / "sp"
    folder.mkdir()
    shutil.copy(pad_sp_run / "sp.raw", folder / "sp.raw")
    data = datasheet.sp_curves(folder)
    assert data["frequency_ghz"][[0, -1]] == pytest.approx([0.1, 10.0])
    assert data["frequency_ghz"].size == 100
    assert data["s11_db"] == pytest.approx(np.full(100, 20 * np.log10(0.5)), abs=1e-6)
    assert data["s21_db"] == pytest.approx(np.full(100, -10 * np.log10(2)), abs=1e-6)
    assert data["k"] == pytest.approx(np.full(100, 1.25), rel=1e-6)
    assert data["delta"] == pytest.approx(np.full(100, 0.5), rel=1e-6)
    assert data["worst_s11_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_sp_curves_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"sp.raw: raw file not found"):
        datasheet.sp_curves(tmp_path)


def test_band_csv_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "model_band.csv"
    path.write_text("frequency_ghz,model_gain_db\n2.3,21.5\n2.31,21.6\n")
    with pytest.raises(DatasheetError, match=r"columns are"):
        datasheet.read_csv_columns(path, datasheet.BAND_COLUMNS)


def test_plot_data_disagreeing_with_values_fails():
    datasheet.agree("run sp tt", "k_min", 6.14231, 6.1423)
    with pytest.raises(DatasheetError, match=r"k_min from the raw files is 6.2, values.csv"):
        datasheet.agree("run sp tt", "k_min", 6.2, 6.1423)


# ---------------------------------------------------------------- noise shares

SHARES = {"match": 0.2, "gate": 0.05, "input": 0.25, "cascode": 0.15, "load": 0.1,
          "bias": 0.01, "other": 0.0}


def share_log(folder, corner, shares, nf_db):
    path = folder / "spec" / "ac" / corner
    path.mkdir(parents=True)
    lines = [f"nf_db = {nf_db:.6g}"] + [f"nf_share_{g} = {v:.6g}" for g, v in shares.items()]
    (path / "post.log").write_text("\n".join(lines) + "\n")


def test_noise_shares_add_up_to_the_noise_figure(tmp_path):
    nf_db = 10 * np.log10(1 + sum(SHARES.values()))
    for corner in ("tt", "ss_hot"):
        share_log(tmp_path, corner, SHARES, nf_db)
    text = datasheet.noise_text(tmp_path)
    assert "   * - input device M1\n     - 0.250\n     - 0.250" in text
    assert f"0.760 ({nf_db:.2f} dB)" in text


def test_noise_shares_that_miss_the_total_or_a_group_fail(tmp_path):
    share_log(tmp_path, "tt", SHARES, 2.0)
    with pytest.raises(DatasheetError, match="shares add to"):
        datasheet.noise_shares(tmp_path, "tt")
    partial = dict(SHARES)
    del partial["gate"]
    share_log(tmp_path, "ss_hot", partial, 2.0)
    with pytest.raises(DatasheetError, match="nf_share_gate was not printed"):
        datasheet.noise_shares(tmp_path, "ss_hot")
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.noise_shares(tmp_path, "ff_cold")
