# ----------------------------------------------------------------------------
# conftest.py: ngspice runs, post.py runs and raw writers
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

REPO  = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

sys.path.insert(0, str(REPO))

NUMBER = re.compile(r"^(\w+) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")


# ---------------------------------------------------------------- markers

def pytest_configure(config):
    config.addinivalue_line("markers", "views: needs build/views from make views")


# ---------------------------------------------------------------- ngspice

def run_deck(name, folder, replace=(), kit=False, output=False):
    """Copy a deck from tests/cases into folder, edit it and run ngspice there.

    Returns the folder, or what ngspice printed when output is set.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / name).read_text()
    for old, new in replace:
        assert old in text, f"{old!r} not in {name}"
        text = text.replace(old, new)
    deck = folder / name
    deck.write_text(text)

    env = dict(os.environ)
    if kit:
        kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        shutil.copy(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        env["PDK"] = "ihp-sg13g2"

    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"ngspice failed on {name}:\n{done.stdout}\n{done.stderr}"
    return done.stdout if output else folder


# ---------------------------------------------------------------- post.py

def run_post(bench, folder, **env_values):
    """Run python -m gazlna.post; returns (exit code, lines, figures)."""
    env = dict(os.environ)
    for key in ("SIGNOFF_VDD", "SIGNOFF_IIP3_LO", "SIGNOFF_IIP3_HI"):
        env.pop(key, None)
    env["SIGNOFF_DIR"] = str(folder)
    env.update({key: str(value) for key, value in env_values.items()})

    done = subprocess.run([sys.executable, "-m", "gazlna.post", bench], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=60)
    lines = done.stdout.splitlines()
    figures = {}
    for line in lines:
        match = NUMBER.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, lines, figures


# ---------------------------------------------------------------- raw writer

def write_raw(path, axis, traces, plot_name=None):
    """Write a double-precision raw file; axis and traces are (name, data) pairs."""
    raw = RawWrite(plot_name=plot_name, numtype="double")
    raw.add_trace(Trace(axis[0], np.asarray(axis[1], dtype=float), numerical_type="double"))
    for name, data in traces:
        kind = "current" if name.startswith("i(") or "#branch" in name else "voltage"
        raw.add_trace(Trace(name, np.asarray(data, dtype=float), whattype=kind,
                            numerical_type="double"))
    raw.save(path)
    return Path(path)


# ---------------------------------------------------------------- shared runs

@pytest.fixture(scope="session")
def pad_noise_run(tmp_path_factory):
    return run_deck("pad_noise.sp", tmp_path_factory.mktemp("pad_noise"))


@pytest.fixture(scope="session")
def pad_sp_run(tmp_path_factory):
    return run_deck("pad_sp.sp", tmp_path_factory.mktemp("pad_sp"))


@pytest.fixture(scope="session")
def pad_sp_bench_grid_run(tmp_path_factory):
    return run_deck("pad_sp_bench_grid.sp", tmp_path_factory.mktemp("pad_sp_bench_grid"))


# The same pad at a voltage ratio of 8 (18.06 dB), about 15 dB below the
# 3.01 dB pad, as a stand-in for the low-gain run.
PAD_K_LOW = 8.0


@pytest.fixture(scope="session")
def pad_sp_bench_grid_low_run(tmp_path_factory):
    return run_deck("pad_sp_bench_grid.sp", tmp_path_factory.mktemp("pad_sp_bench_grid_low"),
                    replace=(("= {sqrt(2)}", f"= {{{PAD_K_LOW}}}"),))


@pytest.fixture(scope="session")
def tran_run(tmp_path_factory):
    return run_deck("tran_stub.sp", tmp_path_factory.mktemp("tran"))


@pytest.fixture(scope="session")
def kit_noise_run(tmp_path_factory):
    return run_deck("kit_noise.sp", tmp_path_factory.mktemp("kit_noise"), kit=True)


# Cubic of the iip3 stub: x = v(rfin) is half the EMF, so the intercept EMF
# is twice sqrt(4/3 |a1/a3|).
CUBIC_A1     = 4.0
CUBIC_A3     = -40.0
IIP3_EMF     = 2.0 * np.sqrt(4.0 / 3.0 * abs(CUBIC_A1 / CUBIC_A3))
IIP3_LEVELS  = {"lo": IIP3_EMF / 30.0, "hi": IIP3_EMF / 10.0}


@pytest.fixture(scope="session")
def iip3_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iip3")
    for level, emf in IIP3_LEVELS.items():
        run_deck("iip3_stub.sp", folder, replace=(("@EMF@", f"{emf:.12g}"), ("@LEVEL@", level)))
    return folder


# ---------------------------------------------------------------- plot calls

@pytest.fixture
def plot_calls(monkeypatch):
    """Every Axes.plot call as (label, args), drawn as well."""
    import matplotlib.axes
    drawn = []
    original = matplotlib.axes.Axes.plot

    def record(axis, *args, **kwargs):
        drawn.append((kwargs.get("label"), args))
        return original(axis, *args, **kwargs)

    monkeypatch.setattr(matplotlib.axes.Axes, "plot", record)
    return drawn
