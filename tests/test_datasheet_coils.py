# ----------------------------------------------------------------------------
# test_datasheet_coils.py: coil-tolerance table of the datasheet
# ----------------------------------------------------------------------------

import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "scripts"))

import datasheet_runs as runs                                # noqa: E402
import datasheet_tables as tables                            # noqa: E402

CORNERS = ["tt", "ss_hot"]


def bench_log(folder, corner, shift):
    """A coils bench post.log with every figure of both modes."""
    lines = []
    for _, _, high, low in tables.COIL_FIGURES:
        for name, value in ((high, 1.0), (low, 2.0)):
            if name.endswith("_combo"):
                value = 9191
            lines.append(f"{name} = {value + (shift if not name.endswith('_combo') else 0)}")
    path = folder / "spec" / "coils" / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    bench_log(tmp_path, "tt", 0.0)
    bench_log(tmp_path, "ss_hot", 5.0)
    return runs.RunFigures(tmp_path)


def test_table_holds_both_modes_at_every_corner(run):
    text = tables.coils_table("Coil tolerance", run, CORNERS)
    assert text.count("   * - ") == 1 + 2 * len(tables.COIL_FIGURES)
    assert "   * - worst S11, 2.40 to 2.48 GHz (dB)\n     - high\n     - 1.00\n     - 6.00" in text
    assert "   * - worst S11, 2.40 to 2.48 GHz (dB)\n     - low\n     - 2.00\n     - 7.00" in text
    assert "     - 9191" in text


def test_spreads_over_corners_and_modes(run):
    spread, least, largest = tables.coil_spreads(run, CORNERS)
    assert spread == pytest.approx(6.0)
    assert (least, largest) == pytest.approx((1.0, 6.0))


def test_missing_corner_is_not_run_in_the_table_and_fails_the_spread(run):
    text = tables.coils_table("Coil tolerance", run, CORNERS + ["ff_cold"])
    assert runs.NOT_RUN in text
    with pytest.raises(runs.DatasheetError, match="ff_cold"):
        tables.coil_spreads(run, CORNERS + ["ff_cold"])
