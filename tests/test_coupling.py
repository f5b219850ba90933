# ----------------------------------------------------------------------------
# test_coupling.py: layout/coupling.py on small written netlists
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import CASES, REPO
from layout.coupling import CONTROL_LIMIT, NetlistError, between, read, report

SCRIPT = REPO / "layout" / "coupling.py"
CORE   = CASES / "coupling_core.spice"


def write(tmp_path, *extra, drop=()):
    """The fixed netlist with lines added before .ends and lines dropped."""
    lines = [line for line in CORE.read_text().splitlines()
             if not any(line.startswith(name + " ") for name in drop)]
    end = lines.index(".ends lna_core")
    path = tmp_path / "netlist.spice"
    path.write_text("\n".join(lines[:end] + list(extra) + lines[end:]) + "\n")
    return path


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def row(output, name):
    return [line.split() for line in output.splitlines() if line.split()[:1] == [name]][0]


# ---------------------------------------------------------------- sums

def test_both_orders_are_summed():
    _, caps = read(CORE.read_text())
    assert between(caps, "d2", "s2") == pytest.approx(4.5)
    assert between(caps, "s2", "d2") == pytest.approx(4.5)
    assert between(caps, "hg", "xinput_g1") == pytest.approx(1.5)
    # a kit capacitor written as an X line is a device, not wiring
    assert between(caps, "lg", "xinput_g1") == 0.0


def test_fixed_netlist_is_within_the_limit():
    code, output = run(CORE)
    assert code == 0, output
    assert "coupling within the limit" in output
    header = [line for line in output.splitlines() if "xinput_g1" in line][0].split()
    hg = row(output, "hg")
    assert float(hg[1 + header.index("xinput_g1")]) == pytest.approx(1.5)
    assert float(row(output, "en")[1 + header.index("d1")]) == pytest.approx(0.5)
    lines = output.splitlines()
    table = lines[lines.index("pair, fF") + 1:]
    pairs = {" ".join(line.split()[:3]): float(line.split()[3]) for line in table
             if line.split()[1:2] == ["to"]}
    assert pairs == pytest.approx({"d2 to s2": 4.5, "s2 to vdd": 4.0, "d2 to vbh": 2.0, "d2 to vbl": 1.0})


# ---------------------------------------------------------------- the limit

def test_at_the_limit_passes(tmp_path):
    # 1.5 fF already between hg and g1, in both orders; 0.5 fF more is exactly 2 fF
    path = write(tmp_path, "Cw100 xinput_g1 hg 0.5e-15")
    lines, broken = report(path.read_text())
    assert broken == []
    code, output = run(path)
    assert code == 0, output
    assert float(row(output, "hg")[1]) == pytest.approx(CONTROL_LIMIT)


def test_just_over_the_limit_fails(tmp_path):
    path = write(tmp_path, "Cw100 xinput_g1 hg 0.501e-15")
    code, output = run(path)
    assert code == 1, output
    assert "over: hg to xinput_g1: 2.001 fF" in output
    assert "coupling over the limit" in output


def test_control_to_another_signal_node_over_the_limit_fails(tmp_path):
    code, output = run(write(tmp_path, "Cw100 d2 xstep_hgp 2.2f"))
    assert code == 1, output
    assert "over: xstep_hgp to d2: 2.200 fF" in output


def test_d2_s2_is_reported_but_not_judged(tmp_path):
    code, output = run(write(tmp_path, "Cw100 s2 d2 100f"))
    assert code == 0, output
    assert "d2 to s2                 104.500" in output


# ---------------------------------------------------------------- broken input

def test_missing_net_fails(tmp_path):
    # xstep_nna appears on X4 only
    path = write(tmp_path, drop=("X4",))
    with pytest.raises(NetlistError, match="xstep_nna"):
        report(path.read_text())
    code, output = run(path)
    assert code == 2
    assert "nets missing from the netlist: xstep_nna" in output
    assert "coupling within the limit" not in output


@pytest.mark.parametrize("garbled", ["Cw100 d2 s2",
                                     "Cw100 d2 s2 1e-15 d1",
                                     "Cw100 d2 s2 1.5q",
                                     "Cw100 d2 s2 fF",
                                     "@@ d2 s2 1e-15",
                                     "X100"])
def test_garbled_line_fails(tmp_path, garbled):
    code, output = run(write(tmp_path, garbled))
    assert code == 2, output
    # the added line stands where .ends stood
    number = CORE.read_text().splitlines().index(".ends lna_core") + 1
    assert f"line {number}: " in output
    assert repr(garbled) in output
    assert "coupling within the limit" not in output


def test_unreadable_file_fails(tmp_path):
    code, output = run(tmp_path / "none.spice")
    assert code == 2
    assert "cannot read" in output
