# ----------------------------------------------------------------------------
# model_bench.py: block runs, cascade model and whole-amplifier reference
# ----------------------------------------------------------------------------
# Runs as a signoff command bench at one corner. The whole amplifier is
# simulated first, because its operating point gives the DC levels at d1
# and d2 that each block run holds through an ideal bias tee (1 H, 1 F).
# The blocks are cut by gazlna.cut from the same gazlna, coils included,
# and the same lna_core netlist as the whole amplifier, so model and
# transistors are compared on one view.

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from gazlna import MeasurementError, print_figures
from gazlna import model
from gazlna.cut import cut
from gazlna.netlist import Subckt, flatten, read_file, subckt_text
from gazlna.noise import noise_factor
from gazlna.rawfile import need, read_raw

ROOT     = Path(__file__).resolve().parent.parent
TOP      = ROOT / "spice" / "gazlna.spice"
FIXTURES = ROOT / "benches" / "fixtures.spice"
CELLS    = ("coil", "lna_core")

F_START, F_STOP, POINTS = 2.3e9, 2.6e9, 31      # 10 MHz steps, 2.44 GHz on the grid
F_RF          = 2.44e9
DC_SPAN       = 0.12                            # V, gate sweep about the bias
DC_FIT_SPAN   = 0.06                            # V, polynomial fit window
DC_STEP       = 1e-3                            # V
TWO_TONE_DBM  = np.arange(-50.0, 0.01, 1.0)     # per tone, available

UNITS  = ("_ma_v2", "_ma_v3", "_dbm", "_db", "_ms", "_s")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- decks
# Every deck that holds the bias sets hg from the same mode, so a block's
# operating point is the one of the whole amplifier it is compared with.

MODES = {"high": 1.0, "low": 0.0}              # hg as a share of vdd

SUPPLIES = """\
vdd   vdd  0   {vdd}
vref  vddr 0   {vdd}
ven   en0  0   {vdd}
ren   en0  en  1k
vhg   hg0  0   {hg}
rhg   hg0  hg  1k
vlo   lo   0   {vdd_half}
vcm   cm   0   {vdd_half}
xref  iref vddr 0 iref_mirror
"""


def tee(node, port, level):
    """Port through an ideal bias tee, so node sits at level with no 50 ohm drop."""
    return (f"lfeed_{node} {node} feed_{node} 1\n"
            f"vfeed_{node} feed_{node} 0 dc {level:.9g}\n"
            f"cport_{node} {node} p{port} 1\n"
            f"vp{port} p{port} 0 dc 0 ac 0 portnum {port} z0 50\n")


def deck(title, body, control, header, netlist, top, core=""):
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {top}",
             f".include {FIXTURES}"]
    if core:
        lines.append(f".include {core}")
    return "\n".join(lines) + "\n" + body + "\n.control\nset num_threads=1\n" + control + \
        "\n.endc\n.end\n"


GRID = f"lin {POINTS} {F_START:.6g} {F_STOP:.6g}"


def sweep(kind):
    return f"{kind} {GRID}"


def top_file(folder):
    """gazlna.spice without its includes of the cells that signoff supplies."""
    kept = []
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = Path(words[1].strip("'\"")).stem
            if name in CELLS:
                continue
            if (TOP.parent / words[1].strip("'\"")).exists():
                raise MeasurementError(f"{TOP}: includes {words[1]}, which is not a listed cell")
            # A kit library, found on the kit's source path.
        kept.append(line)
    path = folder / "top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def supplies(vdd, mode="high"):
    if mode not in MODES:
        raise MeasurementError(f"unknown gain mode {mode!r}; expected one of {', '.join(MODES)}")
    return SUPPLIES.format(vdd=vdd, vdd_half=vdd / 2, hg=f"{vdd * MODES[mode]:.9g}")


def whole_deck(vdd, mode="high"):
    body = supplies(vdd, mode) + """\
vs    src  0   dc 0 ac 1
rs    src  rfin 50 noisy=0
xdut   rfin rfout iref en hg vdd 0 gazlna
xmixer rfout lo cm 0 mixer_fixture
"""
    control = f"""\
op
let op_d1  = v(xdut.d1)
let op_d2  = v(xdut.d2)
print op_d1 op_d2
{sweep("ac")}
write whole_ac.raw v(rfin) v(rfout)
noise v(rfout) vs {GRID}
setplot noise1
write whole_noise.raw inoise_spectrum onoise_spectrum"""
    return body, control


def block_decks(bias, mode="high"):
    """Body of each block's S-parameter run, in signal order."""
    d1, d2 = bias["op_d1"], bias["op_d2"]
    vdd = bias["vdd"]
    held = supplies(vdd, mode)
    return {
        "input": held + """\
vp1   rfin 0 dc 0 ac 1 portnum 1 z0 50
xblk  rfin d1 iref en hg vdd 0 g1 s1 core_input
""" + tee("d1", 2, d1),
        "cascode": held + tee("d1", 1, d1) + """\
xblk  d1 d2 iref en hg vdd 0 core_cascode
""" + tee("d2", 2, d2),
        "tank": held + tee("d2", 1, d2) + f"""\
xblk  d2 rfout vdd 0 core_tank
xmixer rfout lo cm 0 mixer_fixture
vp2   rfout 0 dc {vdd / 2:.9g} ac 0 portnum 2 z0 50
""",
    }


def match_deck(bias, mode="high"):
    """Input block with both ports held by voltage sources, for h_in and h_d1."""
    body = supplies(bias["vdd"], mode) + f"""\
vin   rfin 0 dc 0 ac 1
xblk  rfin d1 iref en hg vdd 0 g1 s1 core_input
vd1   d1   0 dc {bias["op_d1"]:.9g} ac 0
"""
    control = f"""\
op
let op_g1 = v(g1)
let op_s1 = v(s1)
print op_g1 op_s1
{sweep("ac")}
write match_in.raw v(g1) v(s1)
alter vin acmag=0
alter vd1 acmag=1
{sweep("ac")}
write match_d1.raw v(g1) v(s1)"""
    return body, control


def dc_deck(bias):
    """M1 alone at its bias, gate swept with drain and source held."""
    g, s, d = bias["op_g1"], bias["op_s1"], bias["op_d1"]
    body = f"""\
.option reltol=1e-7 abstol=1e-15 vntol=1e-10
vd   d 0 dc {d:.9g}
vg   g 0 dc {g:.9g}
vs   s 0 dc {s:.9g}
xm1  d g s 0 core_m1
"""
    control = f"""\
dc vg {g - DC_SPAN:.9g} {g + DC_SPAN:.9g} {DC_STEP:.6g}
let id_m1 = -i(vd)
write m1_dc.raw v(g) v(s) id_m1"""
    return body, control


# ---------------------------------------------------------------- ngspice

def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    output = log.read_text(errors="replace")
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code} on {path}; see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise MeasurementError(f"{log}: {line.strip()}")
    return output


def printed(output, names, source):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
        if not match:
            raise MeasurementError(f"{source}: {name} was not printed")
        values[name] = float(match.group(1))
    return values


def two_port(vectors, pattern, source):
    """The (n, 2, 2) matrix of the vectors named pattern.format(i, j), ports from 1."""
    columns = [need(vectors, pattern.format(i, j), source) for i in (1, 2) for j in (1, 2)]
    return np.stack(columns, axis=-1).reshape(-1, 2, 2)


def s_only(path):
    vectors, _ = read_raw(path)
    source = str(path)
    return need(vectors, "frequency", source).real, two_port(vectors, "s_{}_{}", source)


def s_and_cy(path):
    vectors, _ = read_raw(path)
    source = str(path)
    return (need(vectors, "frequency", source).real, two_port(vectors, "s_{}_{}", source),
            two_port(vectors, "i(cy_{}_{})", source))


def same_grid(freqs, reference, source):
    if freqs.shape != reference.shape or not np.allclose(freqs, reference, rtol=1e-9):
        raise MeasurementError(f"{source}: frequency grid differs from the whole amplifier's")


# ---------------------------------------------------------------- bench

def corner_settings():
    names = {"SIGNOFF_DIR": "folder", "SIGNOFF_HEADER": "header", "SIGNOFF_NETLIST": "netlist"}
    settings = {}
    for variable, key in names.items():
        text = os.environ.get(variable, "").strip()
        if not text:
            raise MeasurementError(f"{variable} is not set; run under signoff")
        settings[key] = Path(text)
    vdd = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        settings["vdd"] = float(vdd)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD={vdd!r} is not a number") from None
    return settings


def cut_blocks(folder, netlist, top):
    """The blocks and M1, cut from the same netlist that the whole amplifier simulates."""
    cells = read_file(netlist)
    cells.update(read_file(top))
    pieces = cut(flatten(cells, "gazlna", leaves={"coil"}))
    core_path = folder / "blocks.spice"
    texts = [subckt_text(cell, f"{name} block of gazlna, cut by gazlna.cut")
             for name, cell in pieces.blocks.items()]
    m1_cell = Subckt("core_m1", ["d1", pieces.gate, pieces.source, "vss"], pieces.m1)
    texts.append(subckt_text(m1_cell, "M1 of lna_core"))
    core_path.write_text("\n".join(texts))
    return pieces, core_path


def low_name(name):
    """The low-gain name of a figure: _low before its unit (nf_error_db, nf_error_low_db)."""
    for unit in UNITS:
        if name.endswith(unit):
            return name[: -len(unit)] + "_low" + unit
    return name + "_low"


def measure(settings):
    folder, netlist = settings["folder"], settings["netlist"]
    folder.mkdir(parents=True, exist_ok=True)
    top = top_file(folder)
    pieces, core_path = cut_blocks(folder, netlist, top)

    figures = {}
    for mode in MODES:
        where = folder if mode == "high" else folder / mode
        where.mkdir(exist_ok=True)
        result = measure_mode(settings, mode, where, top, core_path)
        if mode == "high":
            figures.update(result)
        else:
            figures.update({low_name(name): value for name, value in result.items()})
    figures["split_ff"] = pieces.split_f * 1e15
    return figures


def measure_mode(settings, mode, folder, top, core_path):
    """Whole amplifier, blocks, cascade and M1's transfer in one gain mode."""
    header, netlist = settings["header"], settings["netlist"]

    # whole amplifier
    started = time.perf_counter()
    body, control = whole_deck(settings["vdd"], mode)
    output = run(folder, "whole", deck("whole amplifier, ac and noise", body, control,
                                       header, netlist, top))
    whole_s = time.perf_counter() - started
    bias = printed(output, ("op_d1", "op_d2"), folder / "whole.log")
    bias["vdd"] = settings["vdd"]

    ac, _ = read_raw(folder / "whole_ac.raw")
    freqs = need(ac, "frequency", "whole_ac.raw").real
    gain_ref = 20 * np.log10(np.abs(need(ac, "v(rfout)", "whole_ac.raw") /
                                    need(ac, "v(rfin)", "whole_ac.raw")))
    noise, _ = read_raw(folder / "whole_noise.raw")
    same_grid(need(noise, "frequency", "whole_noise.raw").real, freqs, "whole_noise.raw")
    nf_ref = 10 * np.log10(noise_factor(np.abs(need(noise, "inoise_spectrum", "whole_noise.raw"))))

    # blocks
    started = time.perf_counter()
    networks = []
    for name, body in block_decks(bias, mode).items():
        run(folder, name, deck(f"{name} block, S-parameters and noise", body,
                               f"{sweep('sp')} 1\nwrite {name}.raw all", header, netlist, top,
                               core_path))
        block_freqs, s, cy = s_and_cy(folder / f"{name}.raw")
        same_grid(block_freqs, freqs, f"{name}.raw")
        networks.append(model.block(block_freqs, s, cy, name))

    body, control = match_deck(bias, mode)
    output = run(folder, "match", deck("input block driven from each port", body, control,
                                       header, netlist, top, core_path))
    bias.update(printed(output, ("op_g1", "op_s1"), folder / "match.log"))
    h = {}
    for port in ("in", "d1"):
        vectors, _ = read_raw(folder / f"match_{port}.raw")
        same_grid(need(vectors, "frequency", f"match_{port}.raw").real, freqs, f"match_{port}.raw")
        h[port] = need(vectors, "v(g1)", f"match_{port}.raw") - need(vectors, "v(s1)", f"match_{port}.raw")

    body, control = dc_deck(bias)
    run(folder, "m1_dc", deck("M1 transfer at its bias", body, control, header, netlist, top,
                              core_path))
    dc, _ = read_raw(folder / "m1_dc.raw")
    vgs = need(dc, "v(g)", "m1_dc.raw").real - need(dc, "v(s)", "m1_dc.raw").real
    ids = need(dc, ("id_m1", "i(id_m1)"), "m1_dc.raw").real
    blocks_s = time.perf_counter() - started

    # cascade
    rest = model.cascade(networks[1:])
    amplifier = model.cascade([networks[0], rest])
    nf_model = model.noise_figure_db(amplifier)
    gain_model = model.voltage_gain_db(amplifier)
    drive = model.gate_drive(networks[0], rest, h["in"], h["d1"])

    index = int(np.argmin(np.abs(freqs - F_RF)))
    if abs(freqs[index] - F_RF) > 1.0:
        raise MeasurementError(f"no point at {F_RF:.6g} Hz in the sweep")
    gm, gm2, gm3 = model.taylor(vgs, ids, bias["op_g1"] - bias["op_s1"], DC_FIT_SPAN)
    iip3 = model.iip3_dbm(gm, gm3, drive[index])

    # output volts per ampere of M1 drain current, for the two-tone curves
    z1 = model.input_impedance_open(amplifier)[index]
    emf_gain = z1 / (z1 + model.RS) * model.voltage_gain(amplifier)[index]
    transfer = emf_gain / (gm * drive[index])
    fundamental, im3 = model.two_tone(TWO_TONE_DBM, gm, gm3, drive[index], transfer)
    single = model.one_tone(TWO_TONE_DBM, gm, gm3, drive[index], transfer)

    write_curves(folder, freqs, gain_model, nf_model, gain_ref, nf_ref, fundamental, im3, single)

    return {"nf_db":              float(nf_model[index]),
            "gain_db":            float(gain_model[index]),
            "iip3_dbm":           iip3,
            "nf_error_db":        float(abs(nf_model[index] - nf_ref[index])),
            "gain_error_db":      float(abs(gain_model[index] - gain_ref[index])),
            "nf_error_band_db":   float(np.max(np.abs(nf_model - nf_ref))),
            "gain_error_band_db": float(np.max(np.abs(gain_model - gain_ref))),
            "transistor_nf_db":   float(nf_ref[index]),
            "transistor_gain_db": float(gain_ref[index]),
            "gm_ms":              gm * 1e3,
            "gm2_ma_v2":          gm2 * 1e3,
            "gm3_ma_v3":          gm3 * 1e3,
            "gate_drive":         float(abs(drive[index])),
            "whole_s":            whole_s,
            "blocks_s":           blocks_s}


def write_curves(folder, freqs, gain_model, nf_model, gain_ref, nf_ref, fundamental, im3,
                 single):
    with open(folder / "model_band.csv", "w") as out:
        out.write("frequency_ghz,model_gain_db,model_nf_db,transistor_gain_db,transistor_nf_db\n")
        for row in zip(freqs / 1e9, gain_model, nf_model, gain_ref, nf_ref):
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")
    with open(folder / "model_two_tone.csv", "w") as out:
        out.write("tone_dbm,fundamental_dbv,im3_dbv,one_tone_dbv\n")
        for row in zip(TWO_TONE_DBM, 20 * np.log10(fundamental), 20 * np.log10(im3),
                       20 * np.log10(single)):
            out.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main():
    return print_figures(lambda: measure(corner_settings()))


if __name__ == "__main__":
    sys.exit(main())
