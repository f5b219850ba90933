# ----------------------------------------------------------------------------
# coupling.py: wiring capacitance from the control nets to the signal nodes
# ----------------------------------------------------------------------------
# Kit devices written as X lines are not wiring and are not summed.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONTROL = ["hg", "en", "xbias_enb", "xstep_hgn", "xstep_hgp", "xstep_nna"]
SIGNAL  = ["xinput_g1", "lg", "d1", "s2", "d2"]
PAIRS   = [("d2", "s2"), ("s2", "vdd"), ("d2", "vbh"), ("d2", "vbl")]

CONTROL_LIMIT = 2.0            # fF, most from a control net to a signal node

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")
ELEMENT  = re.compile(r"^[a-z][\w.\[\]<>:/#$-]*$")
# Two-terminal elements whose third field is a value; every other element's
# nets are read as the fields up to its model or value.
TWO_TERMINAL = set("crl")
KNOWN        = set("bcdefghijklmoqrstuvwxyz")


class NetlistError(Exception):
    """The netlist cannot be read, or lacks a net that the tables name."""


def number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES[match.group(2) or ""]


def logical_lines(text):
    """(line number, line) with continuation lines joined and comments dropped."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"(?:^|\s)\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {index}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((index, line))
    return lines


def read(text):
    """Nets of the netlist and the capacitance in F summed over each unordered pair."""
    nets, caps = set(), {}
    for index, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"line {index}: .subckt without a name: {line!r}")
                nets.update(f.lower() for f in fields[2:] if "=" not in f)
            continue
        if not ELEMENT.match(head) or head[0] not in KNOWN:
            raise NetlistError(f"line {index}: not an element line: {line!r}")
        plain = [f for f in fields[1:] if "=" not in f]
        if head[0] in TWO_TERMINAL:
            if len(plain) != 3:
                raise NetlistError(f"line {index}: {fields[0]} needs two nets and a value: {line!r}")
            a, b = plain[0].lower(), plain[1].lower()
            try:
                farad = number(plain[2])
            except ValueError:
                raise NetlistError(f"line {index}: cannot read the value {plain[2]!r}: {line!r}") from None
            nets.update((a, b))
            if head[0] == "c" and a != b:
                key = tuple(sorted((a, b)))
                caps[key] = caps.get(key, 0.0) + farad
        else:
            if len(plain) < 2:
                raise NetlistError(f"line {index}: {fields[0]} has no nets: {line!r}")
            nets.update(f.lower() for f in plain[:-1])
    if not nets:
        raise NetlistError("no nets found")
    return nets, caps


def between(caps, a, b):
    """Capacitance in fF between two nets, every capacitor in both orders."""
    return caps.get(tuple(sorted((a.lower(), b.lower()))), 0.0) * 1e15


def report(text, control=CONTROL, signal=SIGNAL, pairs=PAIRS, limit=CONTROL_LIMIT):
    """(printed lines, list of broken limits); raises NetlistError."""
    nets, caps = read(text)
    named = list(dict.fromkeys(list(control) + list(signal) + [n for p in pairs for n in p]))
    missing = [n for n in named if n.lower() not in nets]
    if missing:
        raise NetlistError(f"nets missing from the netlist: {', '.join(missing)}")

    lines, broken = [], []
    width = max(len(n) for n in control)
    lines.append(f"control net to signal node, fF (limit {limit:g} fF)")
    lines.append(" ".join([" " * width] + [f"{n:>10}" for n in signal]))
    for net in control:
        cells = []
        for node in signal:
            value = between(caps, net, node)
            over = round(value, 6) > limit
            cells.append(f"{value:9.3f}{'!' if over else ' '}")
            if over:
                broken.append(f"{net} to {node}: {value:.3f} fF, more than {limit:g} fF")
        lines.append(" ".join([f"{net:<{width}}"] + cells))
    lines.append("")
    lines.append("pair, fF")
    for a, b in pairs:
        value = between(caps, a, b)
        lines.append(f"{a + ' to ' + b:<{2 * width + 4}} {value:9.3f}")
    return lines, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance from the control nets to the signal nodes")
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build/extracted/lna_core_pcells.spice"))
    parser.add_argument("--limit", type=float, default=CONTROL_LIMIT, help="fF, control net to signal node")
    args = parser.parse_args(argv)

    path = Path(args.netlist)
    try:
        text = path.read_text()
    except OSError as error:
        print(f"coupling: cannot read {path}: {error.strerror}")
        return 2
    try:
        lines, broken = report(text, limit=args.limit)
    except NetlistError as error:
        print(f"coupling: {path}: {error}")
        return 2
    print(f"coupling: {path}")
    for line in lines:
        print(line)
    for line in broken:
        print(f"over: {line}")
    print("coupling over the limit" if broken else "coupling within the limit")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
