# ----------------------------------------------------------------------------
# test_coils.py: coil-tolerance measures against a resistive stub
# ----------------------------------------------------------------------------

import itertools
import math
import shutil

import numpy as np
import pytest
from conftest import run_deck, run_post

from gazlna import MeasurementError
from gazlna import coils

FACTORS = (0.9, 1.1)


# ---------------------------------------------------------------- known answers

def stub_figures(sign):
    """Worst S11, NF and least gain of the stub's 16 combinations, from its formulas."""
    table = []
    for lg, ls, lm, ld in itertools.product(FACTORS, repeat=4):
        rin  = 50 * lg ** (4 * sign) * ls ** (2 * sign) * lm ** (0.5 * sign) * ld ** (0.25 * sign)
        gain = 10 * ld ** sign / lm ** (2 * sign) * lg ** (0.125 * sign) * ls ** (0.0625 * sign)
        code = int("".join("9" if factor == 0.9 else "1" for factor in (lg, ls, lm, ld)))
        table.append({"code": code,
                      "s11":  20 * math.log10(abs((rin - 50) / (rin + 50))),
                      "nf":   10 * math.log10(1 + 50 / rin),
                      "gain": 20 * math.log10(gain)})
    return {"s11":  max(table, key=lambda row: row["s11"]),
            "nf":   max(table, key=lambda row: row["nf"]),
            "gain": min(table, key=lambda row: row["gain"])}


@pytest.fixture(scope="module", params=[1, -1], ids=["low_coils_worst", "high_coils_worst"])
def stub_run(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"coils_{request.param}")
    run_deck("coils_stub.sp", folder, replace=(("@SIGN@", str(request.param)),))
    return request.param, folder


def test_worst_of_every_combination(stub_run):
    sign, folder = stub_run
    code, _, figures = run_post("coils", folder)
    assert code == 0
    expected = stub_figures(sign)
    for suffix in ("", "_low"):
        assert figures[f"s11_coils{suffix}_db"] == pytest.approx(expected["s11"]["s11"], abs=1e-3)
        assert figures[f"s11_coils{suffix}_combo"] == expected["s11"]["code"]
        assert figures[f"nf_coils{suffix}_db"] == pytest.approx(expected["nf"]["nf"], abs=1e-3)
        assert figures[f"nf_coils{suffix}_combo"] == expected["nf"]["code"]
        assert figures[f"gain_coils{suffix}_min_db"] == pytest.approx(expected["gain"]["gain"],
                                                                      abs=1e-3)
        assert figures[f"gain_coils{suffix}_min_combo"] == expected["gain"]["code"]


def test_nominal_coils(stub_run):
    _, folder = stub_run
    _, _, figures = run_post("coils", folder)
    assert figures["gain_nominal_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["tilt_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["nf_nominal_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert figures["r_centre_ohm"] == pytest.approx(50.0, abs=1e-6)
    assert figures["x_centre_ohm"] == pytest.approx(0.0, abs=1e-6)


def test_table_of_every_run(stub_run):
    _, folder = stub_run
    run_post("coils", folder)
    lines = [line for line in (folder / coils.CSV).read_text().splitlines()
             if not line.startswith("#")]
    assert len(lines) == 1 + 2 * (coils.COMBOS + 1)


# ---------------------------------------------------------------- picks

def test_worst_pick_in_both_orders():
    results = {1: {"s11_db": [-12.0, -9.0, -11.0]}, 2: {"s11_db": [-10.0, -9.5, -8.5]}}
    assert coils.worst(results, "s11_db", largest=True) == (-8.5, 2, 2)
    swapped = {1: results[2], 2: results[1]}
    assert coils.worst(swapped, "s11_db", largest=True) == (-8.5, 1, 2)
    assert coils.worst(results, "s11_db", largest=False) == (-12.0, 1, 0)
    assert coils.worst(swapped, "s11_db", largest=False) == (-12.0, 2, 0)


def test_worst_pick_refuses_nan():
    with pytest.raises(MeasurementError):
        coils.worst({1: {"nf_db": float("nan")}}, "nf_db", largest=True)


def test_combination_code():
    assert coils.combination_code((0.9, 1.1, 1.1, 0.9)) == 9119
    assert coils.combination_code((1.0, 1.0, 1.0, 1.0)) == 0
    with pytest.raises(MeasurementError):
        coils.combination_code((0.8, 1.0, 1.0, 1.0))


# ---------------------------------------------------------------- missing and garbled

def copy_run(stub_run, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(stub_run[1], folder)
    return folder


def test_missing_raw_file(stub_run, tmp_path):
    folder = copy_run(stub_run, tmp_path)
    (folder / "coils_hg0_7_noise.raw").unlink()
    code, lines, _ = run_post("coils", folder)
    assert code == 1 and "coils_hg0_7_noise.raw" in lines[0]


def test_garbled_raw_file(stub_run, tmp_path):
    folder = copy_run(stub_run, tmp_path)
    (folder / "coils_hg1_3.raw").write_bytes(b"Title: cut short\nValues:\n 0 1\n")
    code, lines, _ = run_post("coils", folder)
    assert code == 1 and "coils_hg1_3.raw" in lines[0]


def test_run_list_missing_a_combination(stub_run, tmp_path):
    folder = copy_run(stub_run, tmp_path)
    runs = folder / coils.RUNS
    lines = runs.read_text().splitlines()
    runs.write_text("\n".join(line for line in lines if not line.startswith("1 16 ")) + "\n")
    code, lines, _ = run_post("coils", folder)
    assert code == 1 and "indices" in lines[0]


def test_run_list_with_a_repeated_combination(stub_run, tmp_path):
    folder = copy_run(stub_run, tmp_path)
    runs = folder / coils.RUNS
    text = runs.read_text().replace("1 16 1.1 1.1 1.1 1.1", "1 16 1.1 1.1 1.1 0.9")
    assert text != runs.read_text()
    runs.write_text(text)
    code, lines, _ = run_post("coils", folder)
    assert code == 1 and "every combination" in lines[0]


def test_garbled_run_list(stub_run, tmp_path):
    folder = copy_run(stub_run, tmp_path)
    runs = folder / coils.RUNS
    runs.write_text(runs.read_text() + "1 17 0.9 0.9\n")
    code, lines, _ = run_post("coils", folder)
    assert code == 1 and "expected" in lines[0]


def test_missing_run_list(tmp_path):
    code, lines, _ = run_post("coils", tmp_path)
    assert code == 1 and "run list not found" in lines[0]


def test_measure_run_without_files(tmp_path):
    with pytest.raises(MeasurementError):
        coils.measure_run(tmp_path, 1, 0)
