# ----------------------------------------------------------------------------
# crossings.py: ac and sp benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from gazlna import MeasurementError                          # noqa: E402
from gazlna.rawfile import need, read_raw                    # noqa: E402
from gazlna.twoport import delta, network                    # noqa: E402

CONFIG  = "benches/crossings.toml"
LIMITS  = REPO / "signoff" / "gazlna.limits.toml"
OWN     = REPO / "signoff" / "gazlna.toml"
NETLIST = REPO / "spice" / "gazlna.spice"

CORNERS  = ["ss_rhigh_cold", "ss_rhigh_hot", "ff_low_hot", "ff_high_hot",
            "tt_passives_bcs", "tt_passives_wcs"]
LM_CORNER  = "ss_hot"
LM_FACTORS = (0.9, 1.1)
SAMPLES    = 30

# ---------------------------------------------------------------- budgets
# Design budgets at every corner, on the schematic. The delta budget holds
# from 1 to 10 GHz, where the sp bench's own figure starts at 0.1 GHz.

BUDGETS = {"gain":     ("min", 14.0),
           "nf":       ("max", 4.0),
           "s11":      ("max", -12.0),
           "k":        ("min", 1.5),
           "delta_1g": ("max", 0.9),
           "step":     ("range", 13.0, 15.0),
           "nf_low":   ("max", 11.5),
           "s11_low":  ("max", -12.0),
           "k_low":    ("min", 1.5)}
NF_SPREAD_BUDGET = 4.3                 # dB, at ss_hot with Lm 10 % off or at mean plus 3 sigma
GAIN_LV_BUDGET   = 12.0                # dB, mean less 3 sigma

DELTA_FROM = 1e9                       # Hz

COLUMNS = [("netlist",  "netlist",                "{}"),
           ("gain",     "gain (dB)",              "{:.2f}"),
           ("nf",       "NF (dB)",                "{:.2f}"),
           ("s11",      "S11 (dB)",               "{:.1f}"),
           ("k",        "K",                      "{:.2f}"),
           ("delta",    "abs(delta)",             "{:.4f}"),
           ("delta_1g", "abs(delta) 1 to 10 GHz", "{:.4f}"),
           ("step",     "step (dB)",              "{:.2f}"),
           ("nf_low",   "low-gain NF (dB)",       "{:.2f}"),
           ("s11_low",  "low-gain S11 (dB)",      "{:.1f}"),
           ("k_low",    "low-gain K",             "{:.2f}"),
           ("delta_low", "low-gain abs(delta)",   "{:.4f}")]

# Own rows of the low-gain mode, judged on the ac and sp benches
LOW_GAIN_ROWS = ("step", "nf_low", "s11_low", "k_low", "delta_low")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}


class CrossingError(Exception):
    """A crossing gave no figure."""


# ---------------------------------------------------------------- inputs

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise CrossingError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower()
    if not suffix:
        return float(match.group(1))
    scale = SUFFIXES["meg"] if suffix.startswith("meg") else SUFFIXES.get(suffix[0])
    if scale is None:
        raise CrossingError(f"{text!r} has an unknown suffix")
    return float(match.group(1)) * scale


def netlist_lm(path=NETLIST):
    path = Path(path)
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+coil_lm\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            return spice_number(match.group(1))
    raise CrossingError(f"{path}: no .param coil_lm")


def locked_limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    limits = {}
    for name in ("gain", "nf", "s11", "k", "delta", "gain_lv"):
        row = rows[name]
        limits[name] = ("min", row["min"]) if "min" in row else ("max", row["max"])
    limits["delta_1g"] = limits["delta"]
    own = {row["name"]: row for row in tomllib.loads(OWN.read_text())["spec"]}
    for name in LOW_GAIN_ROWS:
        row = own[name]
        if "min" in row and "max" in row:
            limits[name] = ("range", row["min"], row["max"])
        else:
            limits[name] = ("min", row["min"]) if "min" in row else ("max", row["max"])
    return limits


# ---------------------------------------------------------------- runs

def simulate(benches, out, corners, jobs, samples=0, at=None, schematic=False):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "--out", str(out), "-j", str(jobs)]
    if at:
        command += ["--at", at]
    if schematic:
        command += ["--schematic"]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(done.stdout + done.stderr)
    values = Path(out) / "spec" / "values.csv"
    if not values.is_file():
        raise CrossingError(f"signoff sim wrote no {values} (exit {done.returncode}); see {out}/sim.log")
    return read_values(values)


def read_values(path):
    """{where: {row: [values]}} from a values.csv, with the netlists under "netlist"."""
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows = table.setdefault(record["where"], {})
            rows.setdefault(record["row"], []).append(float(record["value"]))
            netlists = rows.setdefault("netlist", [])
            if record["netlist"] not in netlists:
                netlists.append(record["netlist"])
    return table


def largest_delta_above(freqs, s11, s12, s21, s22, low=DELTA_FROM):
    """Largest |delta| at or above low."""
    freqs = np.asarray(freqs, dtype=float)
    inside = freqs >= low
    if not np.any(inside):
        raise MeasurementError(f"no point at or above {low:.6g} Hz")
    return float(np.max(np.abs(delta(network(freqs, s11, s12, s21, s22)))[inside]))


def largest_delta_in(raw, low=DELTA_FROM):
    vectors, _ = read_raw(raw)
    freqs = need(vectors, "frequency", str(raw))
    s = [need(vectors, name, str(raw)) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")]
    try:
        return largest_delta_above(freqs, *s, low=low)
    except MeasurementError as error:
        raise MeasurementError(f"{raw}: {error}") from None


def provenance(folders, fallback):
    """"extracted NAME" for each cell that the runs took from a layout, else fallback.

    signoff names each cell in a comment at the head of cells.spice, with
    ", extracted" after a cell that comes from a layout. The netlist column of
    values.csv reads schematic while any cell stays schematic.
    """
    extracted = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise CrossingError(f"{cells}: missing")
        for line in cells.read_text().splitlines():
            match = re.match(r"\*\s+(\w+), extracted", line)
            if match:
                extracted.add(match.group(1))
    return "extracted " + ", ".join(sorted(extracted)) if extracted else fallback


def run_folder(out, bench, where):
    return Path(out) / "spec" / bench / re.sub(r"[ =]", "_", where)


def figures_at(table, where, out):
    rows = table.get(where)
    if rows is None:
        raise CrossingError(f"{out}: no figures at {where}")
    figures = {}
    for name in ("gain", "nf", "s11", "k", "delta") + LOW_GAIN_ROWS:
        if name not in rows:
            raise CrossingError(f"{out}: no {name} at {where}")
        figures[name] = rows[name][0]
    figures["netlist"] = provenance([run_folder(out, bench, where) for bench in ("ac", "sp")],
                                    ", ".join(rows["netlist"]))
    raw = run_folder(out, "sp", where) / "sp.raw"
    if not raw.is_file():
        raise CrossingError(f"{raw}: missing")
    figures["delta_1g"] = largest_delta_in(raw)
    return figures


# ---------------------------------------------------------------- judging

def misses(value, bound):
    side, *limit = bound
    if side == "range":
        return not limit[0] <= value <= limit[1]
    return value < limit[0] if side == "min" else value > limit[0]


def cell(value, form, limit, budget):
    text = form.format(value)
    if limit and misses(value, limit):
        return text + " (limit)"
    if budget and misses(value, budget):
        return text + " (budget)"
    return text


def table_lines(results):
    lines = ["| crossing | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    for label, figures, limits, budgets in results:
        cells = [cell(figures[name], form, limits.get(name), budgets.get(name))
                 if name in figures else "" for name, _, form in COLUMNS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="ac and sp benches at the corner crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics where a layout exists")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out = (out if out.is_absolute() else REPO / out).resolve()

    try:
        limits = locked_limits()
        lm = netlist_lm()
        results = []

        table = simulate(["ac", "sp"], out / "corners", CORNERS, args.jobs,
                         schematic=args.schematic)
        for corner in CORNERS:
            results.append((corner, figures_at(table, corner, out / "corners"), limits, BUDGETS))

        values = [f"{factor * lm * 1e9:.4g}n" for factor in LM_FACTORS]
        table = simulate(["ac", "sp"], out / "lm", [LM_CORNER], min(args.jobs, 2),
                         at="coil_lm=" + ",".join(values), schematic=args.schematic)
        for factor, value in zip(LM_FACTORS, values):
            where = f"{LM_CORNER} coil_lm={value}"
            results.append((f"{LM_CORNER}, Lm {factor:.1f} x {lm * 1e9:.4g} nH",
                            figures_at(table, where, out / "lm"), limits,
                            dict(BUDGETS, nf=("max", NF_SPREAD_BUDGET))))

        # gain_lv, not gain, is the locked row of the mismatch run
        table = simulate(["ac"], out / "mismatch", [LM_CORNER], args.jobs, samples=SAMPLES,
                         schematic=args.schematic)
        where = f"{LM_CORNER}, 3sigma of {SAMPLES} samples"
        rows = table.get(where, {})
        if "nf_mismatch" not in rows or "gain_lv" not in rows:
            raise CrossingError(f"{out / 'mismatch'}: no 3 sigma figures at {where}")
        results.append((f"{LM_CORNER}, {SAMPLES} samples, NF mean plus and gain mean less 3 sigma",
                        {"netlist": provenance([run_folder(out / "mismatch", "ac", LM_CORNER)],
                                               ", ".join(rows["netlist"])),
                         "nf": max(rows["nf_mismatch"]), "gain": min(rows["gain_lv"])},
                        dict(limits, gain=limits["gain_lv"]),
                        {"nf": ("max", NF_SPREAD_BUDGET), "gain": ("min", GAIN_LV_BUDGET)}))
    except (CrossingError, MeasurementError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 2

    text = "\n".join(table_lines(results)) + "\n"
    (out / "table.md").write_text(text)
    print(text, end="")
    print(f"From {out}. (limit) marks a miss of a locked limit, (budget) of a design budget.")

    missed = any(misses(value, limits[name]) for _, figures, limits, _ in results
                 for name, value in figures.items() if name in limits)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
