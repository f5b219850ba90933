# ----------------------------------------------------------------------------
# test_merge_fingers.py: extracted fingers as PCells or merged with m
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from conftest import CASES, REPO, run_deck
from layout.merge_fingers import NetlistError, merge, schematic_passives, schematic_pcells

SCRIPT = REPO / "layout" / "merge_fingers.py"


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


# ---------------------------------------------------------------- merging

def test_parallel_fingers_become_one_device():
    merged, devices, groups = merge((CASES / "fingers.spice").read_text())
    lines = device_lines(merged)

    assert (devices, groups) == (5, 3)
    first = lines[0].split()
    assert first[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    values = params(lines[0])
    assert values["m"] == "3"
    assert values["rfmode"] == "1"

    # X1 is drawn the other way round, so its ad of 1.4p belongs to s
    assert float(values["ad"]) == pytest.approx((0.78 + 0.78 + 0.78) / 3 * 1e-12)
    assert float(values["as"]) == pytest.approx((0.78 + 1.4 + 1.4) / 3 * 1e-12)
    assert float(values["ps"]) == pytest.approx((4.39 + 8.7 + 8.7) / 3 * 1e-6)


def test_other_nets_and_sizes_stay_apart():
    merged, _, _ = merge((CASES / "fingers.spice").read_text())
    lines = device_lines(merged)

    assert any(line.split()[1:4] == ["d", "s", "s"] and params(line)["m"] == "1" for line in lines)
    assert any(params(line)["w"] == "2u" and params(line)["m"] == "1" for line in lines)
    assert "Cw0 d vss 2.5e-14" in merged
    assert "Rfloat0 net_1 0 1e15" in merged


def test_merged_pair_simulates_as_the_fingers(tmp_path):
    merged, _, _ = merge((CASES / "fingers.spice").read_text())
    (tmp_path / "merged.spice").write_text(merged)

    results = {}
    for name, netlist in (("fingers", CASES / "fingers.spice"), ("merged", tmp_path / "merged.spice")):
        log = run_deck("fingers_op.sp", tmp_path / name, replace=(("@NETLIST@", str(netlist)),),
                       kit=True, output=True)
        numbers = [float(value) for value in re.findall(r"= ([-+]?\d\.\d+e[-+]\d+)", log)]
        assert len(numbers) == 3, log
        results[name] = numbers

    for fingers, merged_value in zip(results["fingers"], results["merged"]):
        assert merged_value == pytest.approx(fingers, rel=1e-6)
    assert results["fingers"][0] > 1e-4


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("text, message", [
    ("X0 d g s b sg13_lv_nmos w=4u l=0.13u\n", "one flat subcircuit"),
    (".subckt a d\nC0 d 0 1f\n.ends\n", "no MOS device"),
    (".subckt a d\nX0 d g s b sg13_lv_nmos w=4u l=0.13u m=2\n.ends\n", "without m"),
    (".subckt a d\nX0 d g s b sg13_lv_nmos w=4u l=0.13u ad\n.ends\n", "without a value"),
    (".subckt a d\nX0 d g s b sg13_lv_nmos w=4u l=0.13u ad=0.7x\n.ends\n", "cannot read"),
    (".subckt a d\nX0 d g s b sg13_lv_nmos l=0.13u\n.ends\n", "without w"),
    (".subckt a d\nX0 d g s b sg13_lv_nmos w=4u l=0.13u\n+ ad=1p\n.ends\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text)


def test_missing_and_binary_files_fail(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert missing.returncode == 1
    assert not (tmp_path / "out.spice").exists()

    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00\x81 binary")
    done = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "merge_fingers" in done.stderr


# ---------------------------------------------------------------- one device a PCell

SCHEMATIC = CASES / "fingers_schematic.spice"
EXTRACTED = CASES / "fingers_extracted.spice"


def as_pcells(text):
    merged, _, _ = merge(text, "extracted", schematic_pcells(SCHEMATIC, "steer"))
    return merged


def by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX" and "sg13_" in line}


def test_schematic_nets_follow_the_hierarchy():
    pcells = schematic_pcells(SCHEMATIC, "steer")
    names = {name: key for key, devices in pcells.items() for name, _ in devices}

    assert names["xh1_xm"] == ("d", "vbh", "s", "vss", "sg13_lv_nmos", "4u", "0.13u")
    assert names["xh2_xpd"][:4] == ("vbh", "xh2_hold", "vss", "vss")
    assert names["xmain_xpd"][:4] == ("g", "xmain_hold", "vss", "vss")
    assert names["xsw"] == ("g", "g", "vbh", "vss", "sg13_lv_nmos", "2u", "0.13u")
    assert sorted(pcells[names["xh1_xm"]]) == [("xh1_xm", 2), ("xh2_xm", 2)]


def test_one_line_per_schematic_device():
    merged = as_pcells(EXTRACTED.read_text())
    lines = by_name(merged)

    assert sorted(lines) == sorted(["xmain_xm", "xmain_xpd", "xmain_xhold", "xh1_xm", "xh1_xpd", "xh1_xhold",
                                    "xh2_xm", "xh2_xpd", "xh2_xhold", "xsw"])
    unit = params(lines["xh1_xm"])
    assert (unit["ng"], unit["w"], unit["rfmode"]) == ("2", "8u", "1")
    assert "m" not in unit
    assert float(unit["as"]) == pytest.approx((0.78 + 1.4 + 0.78 + 1.4) / 4 * 2 * 1e-12)
    assert params(lines["xsw"])["ng"] == "2" and params(lines["xsw"])["w"] == "4u"
    assert "rfmode" not in params(lines["xh1_xpd"])


def test_capacitances_kept_and_dummies_left_out():
    merged = as_pcells(EXTRACTED.read_text())

    assert "C0 d vss 2.5e-14" in merged
    assert "C1 vbh vss 1.2e-15" in merged
    assert "vss vss vss vss" not in merged
    assert "* 1 shorted dummy fingers left out" in merged


@pytest.mark.parametrize("drop, extra, message", [
    ("X5 ", "", "3 fingers drawn for xh1_xm xh2_xm, whose ng add up to 4"),
    ("", "X20 d vbh s vss sg13_lv_nmos w=4u l=0.13u pre_layout=0 rfmode=1\n", "whose ng add up to 4"),
    ("", "X20 d s s vss sg13_lv_nmos w=4u l=0.13u pre_layout=0\n", "match no schematic device"),
    ("X1", "", "drawn for xmain_xm"),
])
def test_finger_mismatch_fails(drop, extra, message):
    lines = [line for line in EXTRACTED.read_text().splitlines(keepends=True) if not (drop and line.startswith(drop))]
    text = "".join(lines).replace(".ends steer", extra + ".ends steer")
    with pytest.raises(NetlistError, match=message):
        as_pcells(text)


def test_device_without_fingers_fails():
    text = "".join(line for line in EXTRACTED.read_text().splitlines(keepends=True)
                   if not line.startswith(("X12", "X13")))
    with pytest.raises(NetlistError, match="no fingers drawn for the schematic devices xsw"):
        as_pcells(text)


def test_mismatch_stops_the_command(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED.read_text().replace("X5 s vbh d", "X5 s vbl d"))
    out = tmp_path / "pcells.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), "--as-pcells", "--schematic", str(SCHEMATIC),
                           str(extracted), str(out)], capture_output=True, text=True)

    assert done.returncode == 1
    assert "merge_fingers:" in done.stderr and "3 fingers drawn for xh1_xm xh2_xm" in done.stderr
    assert not out.exists()

    done = subprocess.run([sys.executable, str(SCRIPT), "--as-pcells", "--schematic", str(SCHEMATIC),
                           str(EXTRACTED), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "written as 10 devices" in done.stdout


# ---------------------------------------------------------------- other devices named after the schematic

AMP_SCHEMATIC = CASES / "passives_schematic.spice"
AMP_EXTRACTED = CASES / "passives_extracted.spice"


def named(text, schematic=AMP_SCHEMATIC):
    merged, _, _ = merge(text, "extracted", schematic_pcells(schematic, "amp"),
                         schematic_passives(schematic, "amp"))
    return merged


def amp_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "xX"}


def test_passives_take_the_flat_schematic_names():
    lines = amp_lines(named(AMP_EXTRACTED.read_text()))

    assert sorted(lines) == sorted(["xa_xm", "xb_xm", "xa_xcin", "xa_xrb", "xa_xcd", "xb_xcin", "xb_xrb",
                                    "xb_xcd", "xcf", "xcb"])
    assert lines["xa_xcin"] == "xa_xcin in xa_g cap_cmim l=20u w=20u"
    assert lines["xb_xcin"] == "xb_xcin mid xb_g cap_cmim l=20u w=20u"
    assert lines["xcb"] == "xcb vb vss cap_cmim l=20u w=20u"

    # a resistor drawn end for end keeps Magic's nets
    assert lines["xa_xrb"] == "xa_xrb xa_g vb vss rppd l=10u w=0.5u"
    assert lines["xb_xrb"] == "xb_xrb vb xb_g vss rppd l=10u w=0.5u"

    # same nets, told apart by the size
    assert lines["xb_xcd"] == "xb_xcd out vss cap_cmim l=10u w=10u"
    assert lines["xcf"] == "xcf out vss cap_cmim l=12u w=12u"


def test_passive_naming_keeps_the_merge():
    merged = named(AMP_EXTRACTED.read_text())
    unit = params(amp_lines(merged)["xa_xm"])

    assert (unit["ng"], unit["w"]) == ("2", "8u")
    assert float(unit["as"]) == pytest.approx((0.78 + 0.78) / 2 * 2 * 1e-12)
    assert "C0 out vss 3.1e-15" in merged and "C1 xa_g vss 0.8e-15" in merged
    assert merged.count("\n") == AMP_EXTRACTED.read_text().count("\n") - 2

    # the comparison view keeps Magic's names
    assert "X4 in xa_g cap_cmim l=20u w=20u" in merge(AMP_EXTRACTED.read_text())[0]


def test_schematic_passives_follow_the_hierarchy():
    found = {flat: (nets, model, values) for flat, nets, model, values in schematic_passives(AMP_SCHEMATIC, "amp")}

    assert sorted(found) == ["xa_xcd", "xa_xcin", "xa_xrb", "xb_xcd", "xb_xcin", "xb_xrb", "xcb", "xcf"]
    assert found["xb_xcin"][:2] == (("mid", "xb_g"), "cap_cmim")
    assert found["xa_xrb"][:2] == (("vb", "xa_g", "vss"), "rppd")
    assert found["xa_xrb"][2] == {"w": "0.5u", "l": "10u", "b": "0"}


@pytest.mark.parametrize("old, new, message", [
    ("X9 out vss cap_cmim l=10u w=10u", "X9 out vss cap_cmim l=11u w=11u",
     "X9 out vss cap_cmim l=11u w=11u matches no schematic device"),
    ("X4 in xa_g cap_cmim", "X4 xa_g in cap_cmim", "X4 xa_g in cap_cmim l=20u w=20u matches no schematic device"),
    ("X8 vb xb_g vss rppd", "X8 vb xb_g vb rppd", "X8 vb xb_g vb rppd l=10u w=0.5u matches no schematic device"),
    ("X11 vb vss cap_cmim", "X11 vb vss rppd", "X11 vb vss rppd l=20u w=20u matches no schematic device"),
    (".ends amp", "X12 out vss cap_cmim l=12u w=12u\n.ends amp",
     "X10 and X12 both match the schematic device xcf"),
    (".ends amp", "X12 vss vss vss rppd l=1u w=1u\n.ends amp", "X12 vss vss vss rppd l=1u w=1u matches no schematic device"),
    ("X11 vb vss cap_cmim l=20u w=20u\n", "", "no device drawn for the schematic devices xcb"),
])
def test_unmatched_passive_fails(old, new, message):
    text = AMP_EXTRACTED.read_text()
    assert old in text
    with pytest.raises(NetlistError, match=re.escape(message)):
        named(text.replace(old, new))


def test_ambiguous_passive_fails(tmp_path):
    schematic = tmp_path / "amp.spice"
    schematic.write_text(AMP_SCHEMATIC.read_text().replace("xcf   out  vss  cap_cmim w=12u l=12u",
                                                           "xcf   out  vss  cap_cmim w=10u l=10u"))
    text = AMP_EXTRACTED.read_text().replace("X10 out vss cap_cmim l=12u w=12u", "X10 out vss cap_cmim l=10u w=10u")
    with pytest.raises(NetlistError, match="X9 out vss cap_cmim l=10u w=10u matches more than one "
                                           "schematic device: xb_xcd xcf"):
        named(text, schematic)


def test_unmatched_passive_stops_the_command(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(AMP_EXTRACTED.read_text().replace("X6 mid vss cap_cmim l=10u", "X6 mid vss cap_cmim l=9u"))
    out = tmp_path / "pcells.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), "--as-pcells", "--schematic", str(AMP_SCHEMATIC),
                           str(extracted), str(out)], capture_output=True, text=True)

    assert done.returncode == 1
    assert "merge_fingers:" in done.stderr and "X6 mid vss cap_cmim l=9u w=10u matches no schematic device" in done.stderr
    assert not out.exists()

    done = subprocess.run([sys.executable, str(SCRIPT), "--as-pcells", "--schematic", str(AMP_SCHEMATIC),
                           str(AMP_EXTRACTED), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "written as 2 devices, 8 other devices named after the schematic" in done.stdout
    assert "X4" not in out.read_text() and "xa_xcin in xa_g cap_cmim" in out.read_text()
