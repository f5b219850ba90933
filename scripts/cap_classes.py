# ----------------------------------------------------------------------------
# cap_classes.py: ac bench with classes of wiring capacitance removed
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/lna_core_pcells.spice"
CONFIG    = ROOT / "signoff/gazlna.toml"
FIGURES   = ("gain_db", "step_db", "nf_db", "nf_low_db", "re_zin", "re_zin_low", "re_zin_gap")

# Each class is a list of net pairs whose every capacitor is removed.
CLASSES = {
    "as drawn":            [],
    "d2 to s2":            [("d2", "s2")],
    "off-unit gates":      [("d2", "vbh"), ("d2", "vbl"), ("s2", "vbh"), ("s2", "vbl")],
    "s2 to vdd":           [("s2", "vdd")],
    "d1 to s2 and d2":     [("d1", "s2"), ("d1", "d2")],
}

CAP_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


# ---------------------------------------------------------------- netlist copies

def without(text, pairs):
    """The netlist with every capacitor between the given net pairs dropped."""
    wanted = {frozenset(pair) for pair in pairs}
    kept, removed = [], 0.0
    for line in text.split("\n"):
        match = CAP_LINE.match(line)
        if match and frozenset(match.group(2, 3)) in wanted:
            removed += float(match.group(4))
            continue
        kept.append(line)
    return "\n".join(kept), removed


def config_copy(folder, netlist):
    text = CONFIG.read_text()
    text = text.replace('include = "signoff/gazlna.limits.toml"',
                        f'include = "{ROOT / "signoff/gazlna.limits.toml"}"')
    text, count = re.subn(r'(?m)^extracted\s*=.*$', f'extracted  = "{netlist}"', text)
    if count != 1:
        raise SystemExit(f"{CONFIG}: expected one extracted key, found {count}")
    text = re.sub(r'(?m)^(layout\s*=\s*)"(build/[^"]+)"', rf'\1"{ROOT}/\2"', text)
    text = re.sub(r'(?m)^(deck\s*=\s*)"(benches/[^"]+)"', rf'\1"{ROOT}/\2"', text)
    text = re.sub(r'(?m)^(schematic\s*=\s*)"(spice/[^"]+)"', rf'\1"{ROOT}/\2"', text)
    path = folder / "gazlna.toml"
    path.write_text(text)
    return path


def run_class(out, name, pairs, corners):
    folder = out / re.sub(r"\W+", "_", name).strip("_")
    folder.mkdir(parents=True, exist_ok=True)
    text, removed = without(EXTRACTED.read_text(), pairs)
    missing = [pair for pair in pairs if not removed]
    if pairs and missing:
        raise SystemExit(f"{name}: no capacitor between {pairs} in {EXTRACTED}")
    netlist = folder / "lna_core_pcells.spice"
    netlist.write_text(text)
    config = config_copy(folder, netlist)
    done = subprocess.run(["signoff", "sim", str(config), "ac", "--corner", corners, "--samples", "0",
                           "--out", str(folder / "run"), "-j", "2"],
                          cwd=ROOT, capture_output=True, text=True)
    values = {}
    for log in sorted((folder / "run/spec/ac").glob("*/run.log")):
        corner = log.parent.name
        for line in log.read_text().splitlines():
            match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
            if match and match.group(1) in FIGURES:
                values.setdefault(corner, {})[match.group(1)] = float(match.group(2))
        post = log.parent / "post.log"
        if post.is_file():
            for line in post.read_text().splitlines():
                match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
                if match and match.group(1) in FIGURES:
                    values.setdefault(corner, {})[match.group(1)] = float(match.group(2))
    if done.returncode not in (0, 1) or not values:
        raise SystemExit(f"{name}: signoff sim gave no figures\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return removed, values


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="ac bench with classes of wiring capacitance removed")
    parser.add_argument("--out", default=str(ROOT / "build/cap_classes"))
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    if not EXTRACTED.is_file():
        raise SystemExit(f"{EXTRACTED} not found: run make extract first")
    out = Path(arguments.out).resolve()
    shutil.rmtree(out, ignore_errors=True)

    print(f"{'class removed':<18} {'fF':>7} {'corner':<8} " + " ".join(f"{name:>10}" for name in FIGURES))
    for name, pairs in CLASSES.items():
        removed, values = run_class(out, name, pairs, arguments.corner)
        for corner, figures in sorted(values.items()):
            missing = [figure for figure in FIGURES if figure not in figures]
            if missing:
                raise SystemExit(f"{name} at {corner}: no {', '.join(missing)}")
            print(f"{name:<18} {removed * 1e15:7.1f} {corner:<8} "
                  + " ".join(f"{figures[figure]:10.3f}" for figure in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
