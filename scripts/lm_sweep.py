# ----------------------------------------------------------------------------
# lm_sweep.py: interstage inductor sweep with the input matched again
# ----------------------------------------------------------------------------
# For each Lm the input coils Lg and Ls are solved again for Zin = 50 ohm at
# 2.44 GHz (Newton steps on two ngspice .ac runs), and the matched circuit
# is measured: Re(Zin), gain from rfin to d1 and to rfout, noise figure and
# its shares. Lm = 0 is the ablation, with d1 and s2 joined. The match is
# always solved at tt, because the coils are one design for every corner;
# --corner measures the matched circuit at another locked corner.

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
MEASURES = """\
ac lin 1 2.44g 2.44g
let zin     = 50 * v(rfin) / (1 - v(rfin))
let re_zin  = real(zin)
let im_zin  = imag(zin)
let gain_d1 = mag(v(xdut.d1) / v(rfin))
let gain_db = db(v(rfout) / v(rfin))
print re_zin im_zin gain_d1 gain_db
"""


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
        by_ls = simulate(folder, lm, lg, ls + STEP, spice=spice)
        by_lg = simulate(folder, lm, lg + STEP, ls, spice=spice)
        a, b = (by_ls["re_zin"] - base["re_zin"]) / STEP, (by_lg["re_zin"] - base["re_zin"]) / STEP
        c, d = (by_ls["im_zin"] - base["im_zin"]) / STEP, (by_lg["im_zin"] - base["im_zin"]) / STEP
        determinant = a * d - b * c
        if determinant == 0:
            break
        ls = max(0.05e-9, ls - (d * error[0] - b * error[1]) / determinant)
        lg = max(0.2e-9, lg - (a * error[1] - c * error[0]) / determinant)
    raise MeasurementError(f"no match for Lm = {lm * 1e9:.2f} nH after {ITERATIONS} steps")


def point(folder, lm, lg, ls, spice, corner):
    lg, ls = rematch(folder, lm, lg, ls, spice)
    values = simulate(folder, lm, lg, ls, noise=True, spice=spice, corner=corner)
    vectors, _ = read_raw(folder / "noise.raw")
    result = noise_breakdown(vectors, F_RF, source=str(folder / "noise.raw"))
    return {"lm_nh": lm * 1e9, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9, **values,
            "nf_db": result.nf_db, **{f"share_{name}": share for name, share in result.shares.items()}}


# ---------------------------------------------------------------- main

def design_coils():
    text = (ROOT / "spice/gazlna.spice").read_text()
    found = dict(re.findall(r"(?m)^\.param (coil_\w+) *= *([\d.]+)n", text))
    return {name: float(value) * 1e-9 for name, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lm", nargs="*", type=float, help="Lm values in nH (default 0 to 30)")
    parser.add_argument("--out", default=str(ROOT / "build/lm_sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", default="tt", help="locked corner of the measurement (default tt)")
    parser.add_argument("--without-pi", action="store_true",
                        help="drop Cd1 and Cs2, for a plain cascode beside the pi")
    arguments = parser.parse_args()

    coils = design_coils()
    default = [0, 2, 4, 5, 6, 7, 8, 9, 10, 12, 15, 20, 25, 30, round(coils["coil_lm"] * 1e9, 3)]
    values = sorted(set(arguments.lm if arguments.lm is not None else default))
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
        try:
            return point(out / f"lm_{lm_nh:g}n", lm_nh * 1e-9, coils["coil_lg"], coils["coil_ls"], spice,
                         arguments.corner)
        except MeasurementError as error:
            return {"lm_nh": lm_nh, "error": str(error)}

    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(one, values))

    columns = ("lm_nh", "lg_nh", "ls_nh", "re_zin", "gain_d1", "gain_db", "nf_db",
               "share_match", "share_gate", "share_input", "share_cascode", "share_high_gain", "share_load",
               "share_bias")
    print("  ".join(f"{name:>13}" for name in columns))
    failed = 0
    for row in rows:
        if "error" in row:
            failed += 1
            print(f"{row['lm_nh']:13.2f}  failed: {row['error']}")
            continue
        print("  ".join(f"{row[name]:13.3f}" for name in columns))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
