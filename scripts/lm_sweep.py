# ----------------------------------------------------------------------------
# lm_sweep.py: interstage inductor sweep with the input matched again
# ----------------------------------------------------------------------------
# For each Lm the input coils Lg and Ls are solved again for Zin = 50 ohm at
# 2.44 GHz (Newton steps on two ngspice .ac runs), and the matched circuit
# is measured: Re(Zin), gain from rfin to d1 and to rfout, noise figure and
# its shares. Lm = 0 is the ablation, with d1 and s2 joined. The match is
# always solved at tt, because the coils are one design for every corner;
# --corner measures the matched circuit at another locked corner. A point
# without a match is printed as unmatched with the reason, and only the
# netlist's own Lm must match.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gazlna import MeasurementError                    # noqa: E402
from gazlna.noise import noise_breakdown               # noqa: E402
from gazlna.rawfile import read_raw                    # noqa: E402

F_RF       = 2.44e9
RS         = 50.0
STEP       = 0.02e-9        # H, finite-difference step of Lg and Ls
TOLERANCE  = 0.3            # ohm, on Re and Im of Zin
ITERATIONS = 12
LIMITS     = ROOT / "signoff/gazlna.limits.toml"
NETLIST    = ROOT / "spice/gazlna.spice"
LS_FLOOR   = 0.05e-9        # H
LG_FLOOR   = 0.2e-9         # H
MEASURES = """\
ac lin 1 2.44g 2.44g
let zin     = 50 * v(rfin) / (1 - v(rfin))
let re_zin  = real(zin)
let im_zin  = imag(zin)
let gain_d1 = mag(v(xdut.d1) / v(rfin))
let gain_db = db(v(rfout) / v(rfin))
print re_zin im_zin gain_d1 gain_db
"""


class NoMatch(MeasurementError):
    """The Newton steps found no Lg and Ls for Zin = 50 ohm."""


# ---------------------------------------------------------------- deck

def corner_header(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise MeasurementError(f"no corner {name} in {LIMITS.name}")
    corner = corners[name]
    models = (f".lib cornerMOSlv.lib mos_{corner['process']}\n"
              f".lib cornerRES.lib res_{corner.get('res', 'typ')}\n"
              f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}\n"
              f".lib cornerHBT.lib hbt_{corner.get('hbt', 'typ')}\n"
              f".temp {corner['temp']}\n"
              ".option method=gear reltol=1e-4\n")
    return models, corner["vdd"]


def deck(lm, lg, ls, noise, spice, corner="tt", control=None):
    models, vdd = corner_header(corner)
    interstage = f"xlm d1 s2 coil l={lm:.6g}" if lm > 0 else "vlm d1 s2 dc 0"
    analyses = MEASURES if control is None else control
    if noise:
        analyses += "noise v(rfout) vs lin 1 2.44g 2.44g 1\nwrite noise.raw all\n"
    return f"""* lm sweep point
{models}
.include {spice}/gazlna.spice
.include {spice}/lna_wires.spice
.include {ROOT}/benches/fixtures.spice
.param vdd={vdd}

.subckt sweep_top rfin rfout iref en hg vdd vss
xlg rfin lg  coil l={lg:.6g}
xls ls   vss coil l={ls:.6g}
{interstage}
xld vdd  d2  coil l={{coil_ld}}
xcore lg ls d1 s2 d2 rfout iref en hg vdd vss lna_core
xwire lg ls d1 s2 d2 rfout vss lna_wires
xesdp vdd rfin vss diodevdd_2kv
xesdn vdd rfin vss diodevss_2kv
.ends sweep_top

vdd   vdd  0   {{vdd}}
vref  vddr 0   {{vdd}}
ven   en0  0   {{vdd}}
ren   en0  en  1k
vhg   hg0  0   {{vdd}}
rhg   hg0  hg  1k
vlo   lo   0   {{vdd/2}}
vcm   cm   0   {{vdd/2}}
vs    src  0   dc 0 ac 1
rs    src  rfin 50 noisy=0
xdut   rfin rfout iref en hg vdd 0 sweep_top
xref   iref vddr 0 iref_mirror
xmixer rfout lo cm 0 mixer_fixture

.control
{analyses}
.endc
.end
"""


def simulate(folder, lm, lg, ls, noise=False, spice=ROOT / "spice", corner="tt"):
    return run_point(folder, deck(lm, lg, ls, noise, spice, corner),
                     ("re_zin", "im_zin", "gain_d1", "gain_db"))


def run_point(folder, text, required):
    """Run one deck in folder with one ngspice thread; the printed figures it must give."""
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "point.sp").write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(Error|ERROR)\b|Timestep too small", log):
        raise MeasurementError(f"ngspice failed in {folder}: {log[-400:]}")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) += +(\S+)", log)}
    missing = set(required) - set(values)
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(sorted(missing))} in the ngspice log")
    return values


# ---------------------------------------------------------------- match

def rematch(folder, lm, lg, ls, spice):
    """Lg and Ls for Zin = 50 ohm at 2.44 GHz, by Newton steps on both."""
    for _ in range(ITERATIONS):
        base = simulate(folder, lm, lg, ls, spice=spice)
        error = (base["re_zin"] - RS, base["im_zin"])
        if max(map(abs, error)) < TOLERANCE:
            return lg, ls
        last = zin_text(base, lg, ls)
        floors = [f"{name} at its {floor * 1e9:g} nH floor"
                  for name, value, floor in (("Ls", ls, LS_FLOOR), ("Lg", lg, LG_FLOOR))
                  if value <= floor]
        by_ls = simulate(folder, lm, lg, ls + STEP, spice=spice)
        by_lg = simulate(folder, lm, lg + STEP, ls, spice=spice)
        a, b = (by_ls["re_zin"] - base["re_zin"]) / STEP, (by_lg["re_zin"] - base["re_zin"]) / STEP
        c, d = (by_ls["im_zin"] - base["im_zin"]) / STEP, (by_lg["im_zin"] - base["im_zin"]) / STEP
        determinant = a * d - b * c
        if determinant == 0:
            raise NoMatch(f"singular Newton step at {last}")
        ls = max(LS_FLOOR, ls - (d * error[0] - b * error[1]) / determinant)
        lg = max(LG_FLOOR, lg - (a * error[1] - c * error[0]) / determinant)

    held = f", {' and '.join(floors)}" if floors else ""
    raise NoMatch(f"{ITERATIONS} Newton steps end at {last}{held}")


def zin_text(values, lg, ls):
    return (f"Zin = {values['re_zin']:.1f} {'-' if values['im_zin'] < 0 else '+'} "
            f"j{abs(values['im_zin']):.1f} ohm with Lg = {lg * 1e9:.2f} nH, Ls = {ls * 1e9:.3f} nH")


def point(folder, lm, lg, ls, spice, corner):
    lg, ls = rematch(folder, lm, lg, ls, spice)
    values = simulate(folder, lm, lg, ls, noise=True, spice=spice, corner=corner)
    vectors, _ = read_raw(folder / "noise.raw")
    result = noise_breakdown(vectors, F_RF, source=str(folder / "noise.raw"))
    return {"lm_nh": lm * 1e9, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9, **values,
            "nf_db": result.nf_db, **{f"share_{name}": share for name, share in result.shares.items()}}


# ---------------------------------------------------------------- decision

def design_coils(netlist=None):
    """The coil parameters of the netlist, in H."""
    netlist = Path(netlist or NETLIST)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: netlist not found")
    found = dict(re.findall(r"(?m)^\.param (coil_\w+) *= *([\d.]+)n", netlist.read_text()))
    coils = {name: float(value) * 1e-9 for name, value in found.items()}
    missing = {"coil_lg", "coil_ls", "coil_lm"} - set(coils)
    if missing:
        raise MeasurementError(f"{netlist}: no {', '.join(sorted(missing))}")
    return coils


def measured(lm_nh, measure):
    """One row: the figures, or why the point has no match, or why it failed."""
    try:
        return measure(lm_nh)
    except NoMatch as error:
        return {"lm_nh": lm_nh, "unmatched": str(error)}
    except (MeasurementError, OSError) as error:
        return {"lm_nh": lm_nh, "error": str(error)}


def failures(rows, chosen_nh):
    """Why the sweep fails: a point that failed, or a chosen point that is unmatched or absent.

    A point without a match passes unless it is the chosen one; chosen_nh
    is None for a circuit that is not the design, such as the plain cascode.
    """
    found = [f"Lm = {row['lm_nh']:g} nH failed: {row['error']}" for row in rows if "error" in row]
    if chosen_nh is None:
        return found
    chosen = [row for row in rows if math.isclose(row["lm_nh"], chosen_nh, abs_tol=1e-9)]
    if not chosen:
        found.append(f"the netlist's Lm = {chosen_nh:g} nH was not swept")
    elif "unmatched" in chosen[0]:
        found.append(f"the netlist's Lm = {chosen_nh:g} nH finds no match: {chosen[0]['unmatched']}")
    return found


def print_table(rows, chosen_nh):
    columns = ("lm_nh", "lg_nh", "ls_nh", "re_zin", "gain_d1", "gain_db", "nf_db",
               "share_match", "share_gate", "share_input", "share_cascode", "share_high_gain", "share_load",
               "share_mixer",
               "share_bias")
    print("  ".join(f"{name:>13}" for name in columns))
    for row in rows:
        mark = "  chosen" if chosen_nh is not None and math.isclose(row["lm_nh"], chosen_nh,
                                                                     abs_tol=1e-9) else ""
        if "error" in row:
            print(f"{row['lm_nh']:13.2f}  failed: {row['error']}{mark}")
        elif "unmatched" in row:
            print(f"{row['lm_nh']:13.2f}  unmatched: {row['unmatched']}{mark}")
        else:
            print("  ".join(f"{row[name]:13.3f}" for name in columns) + mark)


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lm", nargs="*", type=float, help="Lm values in nH (default 0 to 30)")
    parser.add_argument("--out", default=str(ROOT / "build/lm_sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", default="tt", help="locked corner of the measurement (default tt)")
    parser.add_argument("--without-pi", action="store_true",
                        help="drop Cd1 and Cs2, for a plain cascode beside the pi")
    arguments = parser.parse_args(argv)

    try:
        coils = design_coils()
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1

    # The netlist's own Lm is always swept with the pi in place; the plain
    # cascode is not the design, so it has no chosen point.
    chosen_nh = None if arguments.without_pi else round(coils["coil_lm"] * 1e9, 3)
    default = [0, 2, 4, 5, 6, 7, 8, 9, 10, 12, 15, 20, 25, 30]
    values = set(arguments.lm if arguments.lm is not None else default)
    if chosen_nh is not None:
        values.add(chosen_nh)
    values = sorted(values)
    out = Path(arguments.out).resolve()
    shutil.rmtree(out, ignore_errors=True)

    # copies of the netlists without the pi capacitors
    spice = ROOT / "spice"
    if arguments.without_pi:
        spice = out / "spice"
        shutil.copytree(ROOT / "spice", spice)
        for name in ("lna_input.spice", "lna_cascode.spice"):
            lines = (spice / name).read_text().split("\n")
            (spice / name).write_text("\n".join(line for line in lines if not re.match(r"x(cd1|cs2)\s", line)))

    def one(lm_nh):
        return point(out / f"lm_{lm_nh:g}n", lm_nh * 1e-9, coils["coil_lg"], coils["coil_ls"], spice,
                     arguments.corner)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(lambda lm_nh: measured(lm_nh, one), values))

    print_table(rows, chosen_nh)
    found = failures(rows, chosen_nh)
    for line in found:
        print(f"Error: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
