# ----------------------------------------------------------------------------
# sizing.py: M1 width against core current at Cex = 0
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import gmid_sweep                                      # noqa: E402
import lm_sweep                                        # noqa: E402
from gazlna import MeasurementError                    # noqa: E402
from gazlna.noise import noise_breakdown               # noqa: E402
from gazlna.rawfile import read_raw                    # noqa: E402

# ---------------------------------------------------------------- settings

F_RF        = 2.44e9
OMEGA       = 2 * math.pi * F_RF
RS          = 50.0
M1_WIDTHS   = (128, 160, 192, 224, 256, 320, 384)      # um
CURRENTS    = (0.7, 0.8, 0.9)                           # mA, core
M1_UNIT     = 16                                        # um, 4 fingers of 4 um an instance
FINGER      = 4                                         # um
C_D1_W      = 0.55e-15                                  # F/um, drain of M1 at its density
LG_START    = 9e-9
LS_START    = 1.2e-9
CORNERS     = ("tt", "ss_hot")

TABLE_VDS   = 0.4                                       # V, M1's drain-source voltage

COLUMNS = ("w_um", "i_ma", "id_w", "gm_id", "lg_nh", "ls_nh", "coil", "gate", "channel", "cascode", "load",
           "bias", "f_minus_1", "g_ms", "q_in", "re_zin", "re_zin_low", "gap_ohm",
           "gain_db", "nf_tt_db", "nf_ss_hot_db", "power_mw", "fom")


# ---------------------------------------------------------------- gm/ID table

def table_point(width, current):
    """Current density and gm/ID of M1 from the tt, 27 C table at TABLE_VDS."""
    path = gmid_sweep.table_path("tt", 27, 0.13e-6)
    if not path.is_file():
        raise MeasurementError(f"{path} not found: run scripts/gmid_sweep.py first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if abs(float(row["vds"]) - TABLE_VDS) < 1e-6]
    if not rows:
        raise MeasurementError(f"{path}: no rows at VDS = {TABLE_VDS} V")
    density = current * 1e-3 / (width * 1e-6)
    id_w  = [float(row["id_w"]) for row in rows]
    gm_id = [float(row["gm_id"]) for row in rows]
    if not min(id_w) <= density <= max(id_w):
        raise MeasurementError(f"{path}: {density:.3g} A/m lies outside the table")
    order = sorted(range(len(id_w)), key=id_w.__getitem__)
    xs = [id_w[k] for k in order]
    ys = [gm_id[k] for k in order]
    for k in range(1, len(xs)):
        if xs[k] >= density:
            share = (density - xs[k - 1]) / (xs[k] - xs[k - 1])
            return density, ys[k - 1] + share * (ys[k] - ys[k - 1])
    return density, ys[-1]


# ---------------------------------------------------------------- netlist copies

def replace_lines(text, pattern, new_lines):
    """Replace the block of lines matching pattern by new_lines, in place of the first."""
    lines = text.split("\n")
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if not hits:
        raise MeasurementError(f"no line matches {pattern!r}")
    kept = [line for index, line in enumerate(lines) if index not in hits[1:]]
    first = hits[0]
    return "\n".join(kept[:first] + new_lines + kept[first + 1:])


def cascode_width(text):
    """Conducting width of M2 in um: the main unit and the high-gain units."""
    total = 0.0
    for name, width in re.findall(r"(?m)^(xm2_(?:m|h\d+))\s.*?\bw=([\d.]+)u", text):
        total += float(width)
    if not total:
        raise MeasurementError("no main or high-gain unit of M2 in lna_cascode.spice")
    return total


def write_point_spice(folder, width, current):
    """Copies of the netlists with M1 at width, Cex removed and the replica fed ideally."""
    spice = folder / "spice"
    if spice.exists():
        shutil.rmtree(spice)
    shutil.copytree(ROOT / "spice", spice)

    # M1 in instances of M1_UNIT, Cd1 holding the node's capacitance
    text = (spice / "lna_input.spice").read_text()
    units = round(width / M1_UNIT)
    m1 = [f"xm1_{k + 1} d1 g1 ls vss sg13_lv_nmos w={M1_UNIT}u l=0.13u ng={M1_UNIT // FINGER} rfmode=1"
          for k in range(units)]
    text = replace_lines(text, r"xm1_\d+\s", m1)
    if re.search(r"(?m)^xcex\s", text):
        text = replace_lines(text, r"xcex\s", ["* Cex = 0"])
    side = re.search(r"(?m)^xcd1\s.*\bw=([\d.]+)u", text)
    if not side:
        raise MeasurementError("no xcd1 in lna_input.spice")
    c_d1 = 1.5e-3 * (float(side.group(1)) * 1e-6) ** 2 + C_D1_W * (current_width(ROOT) - width)
    new_side = math.sqrt(max(c_d1, 0.05e-12) / 1.5e-3) * 1e6
    text = re.sub(r"(?m)^(xcd1\s+\S+\s+\S+\s+cap_cmim\s+)w=[\d.]+u l=[\d.]+u",
                  rf"\g<1>w={new_side:.2f}u l={new_side:.2f}u", text)
    (spice / "lna_input.spice").write_text(text)

    # replica: an ideal feed at the core current over the mirror ratio
    cascode = (spice / "lna_cascode.spice").read_text()
    text = (spice / "lna_bias.spice").read_text()
    replica_m1 = FINGER * len(re.findall(r"(?m)^xm1r_\d+\s", text))
    if not replica_m1:
        raise MeasurementError("no replica finger of M1 in lna_bias.spice")
    ratio = width / replica_m1
    replica_m2 = max(1, round(cascode_width(cascode) / ratio / FINGER))
    text = replace_lines(text, r"xmpr\s", [f"ifeed vdd nt dc {current * 1e-3 / ratio:.6g}"])
    text = replace_lines(text, r"xm2r_\d+\s",
                         [f"xm2r_{k + 1} nt vb2 nr2 vss sg13_lv_nmos w=4u l=0.13u"
                          for k in range(replica_m2)])
    (spice / "lna_bias.spice").write_text(text)
    return spice


def current_width(root):
    text = (root / "spice" / "lna_input.spice").read_text()
    widths = [float(w) * int(m or 1) for w, m in
              re.findall(r"(?m)^xm1_\d+\s.*?\bw=([\d.]+)u(?:.*?\bm=(\d+))?", text)]
    if not widths:
        raise MeasurementError("no M1 instance in lna_input.spice")
    return sum(widths)


# ---------------------------------------------------------------- deck

def measure_deck(lg, ls, spice, corner, units):
    gm = " + ".join(f"@n.xdut.xcore.xinput.xm1_{k + 1}.nsg13_lv_nmos[gm]" for k in range(units))
    control = f"""save all @n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[gm]
op
let gm1 = {gm}
let idd_ma = -i(vdd) * 1000
let power_mw = idd_ma * v(vdd)
print gm1 idd_ma power_mw
ac lin 1 2.44g 2.44g
let zin     = 50 * v(rfin) / (1 - v(rfin))
let re_zin  = real(zin)
let im_zin  = imag(zin)
let gain_db = db(v(rfout) / v(rfin))
let gain_d1 = mag(v(xdut.d1) / v(rfin))
print re_zin im_zin gain_db gain_d1
noise v(rfout) vs lin 1 2.44g 2.44g 1
write noise.raw all
alter vhg dc = 0
ac lin 1 2.44g 2.44g
let zin_low    = 50 * v(rfin) / (1 - v(rfin))
let re_zin_low = real(zin_low)
print re_zin_low
"""
    return lm_sweep.deck(lm_sweep.design_coils()["coil_lm"], lg, ls, False, spice, corner, control)


# ---------------------------------------------------------------- one point

def point(out, width, current):
    folder = out / f"w{width}_i{current:g}"
    spice = write_point_spice(folder, width, current)
    units = round(width / M1_UNIT)
    lg, ls = lm_sweep.rematch(folder / "match", lm_sweep.design_coils()["coil_lm"],
                              LG_START, LS_START, spice)
    density, gm_id = table_point(width, current)
    row = {"w_um": width, "i_ma": current, "id_w": density, "gm_id": gm_id,
           "lg_nh": lg * 1e9, "ls_nh": ls * 1e9}
    for corner in CORNERS:
        values = lm_sweep.run_point(folder / corner, measure_deck(lg, ls, spice, corner, units),
                                    ("gm1", "power_mw", "re_zin", "gain_db", "re_zin_low"))
        vectors, _ = read_raw(folder / corner / "noise.raw")
        noise = noise_breakdown(vectors, F_RF, source=str(folder / corner / "noise.raw"))
        row[f"nf_{corner}_db"] = noise.nf_db
        if corner != "tt":
            continue
        shares = noise.shares
        row.update(coil=shares["match"], gate=shares["gate"], channel=shares["input"],
                   cascode=shares["cascode"] + shares["high_gain"] + shares["steering"],
                   load=shares["load"] + shares["mixer"],
                   bias=shares["bias"] + shares["step"] + shares["other"],
                   f_minus_1=noise.factor - 1)
        c_t = 1 / (OMEGA ** 2 * (lg + ls))
        row.update(g_ms=values["gm1"] / (2 * OMEGA * c_t * RS) * 1e3,
                   q_in=1 / (OMEGA * c_t * 2 * RS),
                   re_zin=values["re_zin"], re_zin_low=values["re_zin_low"],
                   gap_ohm=values["re_zin"] - values["re_zin_low"],
                   gain_db=values["gain_db"], power_mw=values["power_mw"])
    row["fom"] = row["gain_db"] / ((row["nf_tt_db"] - 1) * row["power_mw"])
    return row


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="M1 width against core current at Cex = 0")
    parser.add_argument("--out", default=str(ROOT / "build/sizing"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--widths", nargs="*", type=int, default=list(M1_WIDTHS))
    parser.add_argument("--currents", nargs="*", type=float, default=list(CURRENTS))
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    def one(pair):
        try:
            return point(out, *pair)
        except MeasurementError as error:
            return {"w_um": pair[0], "i_ma": pair[1], "error": str(error)}

    pairs = [(width, current) for current in arguments.currents for width in arguments.widths]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(one, pairs))

    failed = 0
    print(" ".join(f"{name:>11}" for name in COLUMNS))
    with open(out / "sizing.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            if "error" in row:
                failed += 1
                print(f"{row['w_um']:>11} {row['i_ma']:>11}  failed: {row['error']}")
                continue
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])
            print(" ".join(f"{row[name]:11.3f}" for name in COLUMNS))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
