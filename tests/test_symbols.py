# ----------------------------------------------------------------------------
# test_symbols.py: xschem symbols against the subcircuits' port lists
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, NUMBER, REPO
from gazlna import MeasurementError
from gazlna.netlist import logical_lines, read_file
from gazlna.symbols import FOLDER, RCFILE, instances, netlist

GROUND    = {"0", "GND"}
IDD_MA    = (0.5, 1.5)                         # the block draws about 0.88 mA at tt
RFIN_PIN  = "{name=rfin dir=in sim_pinnumber=1}"
RFOUT_PIN = "{name=rfout dir=out sim_pinnumber=2}"


def ports(path, cell):
    return read_file(REPO / path)[cell].ports


def as_ports(nets):
    """The nets with the bench ground read as vss, to which it is tied."""
    return ["vss" if net in GROUND else net for net in nets]


def only(deck, cell):
    found = instances(deck, cell)
    assert len(found) == 1, f"{deck.name} holds {len(found)} instances of {cell}"
    return next(iter(found.values()))


def bench_line(name):
    """The nets of one instance of benches/ac.sp."""
    for line in logical_lines((REPO / "benches" / "ac.sp").read_text()):
        words = line.split()
        if words[0] == name:
            return words[1:-1]
    pytest.fail(f"{name} is not in benches/ac.sp")


def shadowing_rcfile(folder, library):
    """An rcfile that reads the project's own, then puts library first on the path."""
    rcfile = folder / "xschemrc"
    rcfile.write_text(f"source {{{RCFILE}}}\n"
                      f"set XSCHEM_LIBRARY_PATH \"{library}:$XSCHEM_LIBRARY_PATH\"\n")
    return rcfile


@pytest.fixture(scope="session")
def xschem_env(tmp_path_factory):
    """An empty HOME, as in CI."""
    home = tmp_path_factory.mktemp("home")
    return dict(os.environ, HOME=str(home))


@pytest.fixture(scope="session")
def bench_deck(tmp_path_factory, xschem_env):
    return netlist(FOLDER / "gazlna_bench.sch", tmp_path_factory.mktemp("bench"), env=xschem_env)


# ---------------------------------------------------------------- pin order

def test_gazlna_instance_reads_in_the_subckt_order(bench_deck):
    assert as_ports(only(bench_deck, "gazlna")) == ports("spice/gazlna.spice", "gazlna")


def test_lna_core_instance_reads_in_the_subckt_order(tmp_path, xschem_env):
    deck = netlist(FOLDER / "lna_core_ports.sch", tmp_path, env=xschem_env)
    assert only(deck, "lna_core") == ports("spice/lna_core.spice", "lna_core")


@pytest.mark.parametrize("name, cell", [
    ("xdut",   "gazlna"),
    ("xref",   "iref_mirror"),
    ("xmixer", "mixer_fixture"),
])
def test_bench_instances_match_the_ac_bench(bench_deck, name, cell):
    assert instances(bench_deck, cell).get(name) == bench_line(name)


def test_swapped_pin_numbers_are_caught(tmp_path, xschem_env):
    library = tmp_path / "library"
    library.mkdir()
    text = (FOLDER / "gazlna.sym").read_text()
    assert RFIN_PIN in text and RFOUT_PIN in text
    text = (text.replace(RFIN_PIN, "{name=rfin dir=in sim_pinnumber=2}")
                .replace(RFOUT_PIN, "{name=rfout dir=out sim_pinnumber=1}"))
    (library / "gazlna.sym").write_text(text)

    deck = netlist(FOLDER / "gazlna_bench.sch", tmp_path / "out",
                   rcfile=shadowing_rcfile(tmp_path, library), env=xschem_env)
    nets = as_ports(only(deck, "gazlna"))
    expected = ports("spice/gazlna.spice", "gazlna")
    assert nets != expected
    assert nets[:2] == ["rfout", "rfin"] and nets[2:] == expected[2:]


def test_file_order_of_the_pins_is_not_read(tmp_path, xschem_env):
    """xschem 3.4.7 sorts the pins by sim_pinnumber, so moving the boxes changes nothing."""
    library = tmp_path / "library"
    library.mkdir()
    lines = (FOLDER / "gazlna.sym").read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.endswith(RFIN_PIN))
    second = next(i for i, line in enumerate(lines) if line.endswith(RFOUT_PIN))
    lines[first], lines[second] = lines[second], lines[first]
    (library / "gazlna.sym").write_text("\n".join(lines) + "\n")

    deck = netlist(FOLDER / "gazlna_bench.sch", tmp_path / "out",
                   rcfile=shadowing_rcfile(tmp_path, library), env=xschem_env)
    assert as_ports(only(deck, "gazlna")) == ports("spice/gazlna.spice", "gazlna")


# ---------------------------------------------------------------- log

def test_open_pin_fails(tmp_path, xschem_env):
    with pytest.raises(MeasurementError, match="undriven node"):
        netlist(CASES / "xschem_open_pin.sch", tmp_path, env=xschem_env)


def test_missing_symbol_fails(tmp_path, xschem_env):
    with pytest.raises(MeasurementError, match="Symbol not found: absent_block.sym"):
        netlist(CASES / "xschem_missing_symbol.sch", tmp_path, env=xschem_env)


def test_other_exit_codes_fail(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "xschem"
    stand_in.write_text("#!/bin/sh\nexit 3\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasurementError, match="exited with 3"):
        netlist(FOLDER / "gazlna_bench.sch", tmp_path / "out")


def test_xschem_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="xschem is not on PATH"):
        netlist(FOLDER / "gazlna_bench.sch", tmp_path / "out")


# ---------------------------------------------------------------- deck

def test_bench_deck_runs_at_tt(bench_deck, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(bench_deck, tmp_path / bench_deck.name)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")

    done = subprocess.run([ngspice, "-b", bench_deck.name], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "transient op" not in output.lower(), output

    figures = {}
    for line in done.stdout.splitlines():
        match = NUMBER.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert "idd_ma" in figures, output
    assert IDD_MA[0] < figures["idd_ma"] < IDD_MA[1]
