# ----------------------------------------------------------------------------
# safe_input.py: largest safe input of each gain mode
# ----------------------------------------------------------------------------

import csv
import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gazlna import MeasurementError, print_figures
from gazlna.model_bench import NUMBER, corner_settings, deck, run, supplies, top_file
from gazlna.netlist import read_subckts
from gazlna.rawfile import need, read_raw
from gazlna.spectrum import source_emf, window_mean, window_points

# ---------------------------------------------------------------- circuit

ROOT         = Path(__file__).resolve().parent.parent
TOP          = ROOT / "spice" / "gazlna.spice"
TOP_CELL     = "gazlna"
DUT          = "xdut"
DUT_NODES    = ("rfin", "rfout", "iref", "en", "hg", "vdd", "0")
GROUND       = "0"
DEVICE_CELLS = ("lna_input", "lna_cascode")     # M1, M2
RESISTORS    = ("rppd", "rsil", "rhigh")

# ---------------------------------------------------------------- kit limits

PARM_FILE = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"

# kit device and rfmode, model card that the kit's subcircuit calls
CARDS = {("sg13_lv_nmos", 0): "sg13g2_lv_nmos_psp",
         ("sg13_lv_nmos", 1): "sg13g2_lv_nmos_psp_rf",
         ("sg13_lv_pmos", 0): "sg13g2_lv_pmos_psp",
         ("sg13_lv_pmos", 1): "sg13g2_lv_pmos_psp_rf"}

TERMINALS = ("d", "g", "s", "b")                # pin order of the kit's MOS
PAIRS = {"vgs": ("g", "s", "VGS_MAX"),
         "vgd": ("g", "d", "VGD_MAX"),
         "vgb": ("g", "b", "VGB_MAX"),
         "vds": ("d", "s", "VDS_MAX"),
         "vdb": ("d", "b", "VDB_MAX"),
         "vsb": ("s", "b", "VSB_MAX")}
WORDS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}

# ---------------------------------------------------------------- levels

F_RF        = 2.44e9                   # Hz
RS          = 50.0                     # ohm
LEVEL_LOW   = -40.0                    # dBm available
LEVEL_HIGH  = 6.0                      # dBm available
LEVEL_STEP  = 1.0                      # dB, width of the bracket
MODES       = ("high", "low")

# The tone rises over 5 ns, because a full step of the strongest levels into
# the coils stops the run on its first cycles. The window holds cycles 24 to
# 36 (9.8 to 14.8 ns): the input loop and the tank have settled well before,
# while the gate's bias, which the rectified current of M1 moves through Cin
# and Rb with a time constant near 50 ns, still creeps by a few mV at 0 dBm
# in low gain. Each level therefore carries an uncertainty, the gate's
# distance from its settled bias plus the drift of every peak between the
# halves of the window, and counts as safe only when every peak plus that
# uncertainty stays within its limit.
RAMP        = 5e-9                     # s
WINDOW      = (24 / F_RF, 36 / F_RF)   # s
# With a largest step of 5 ps the run at +6 dBm stopped on the extraction at
# tt ("timestep too small" at Lg's inner node, 4.19 ns); 1 ps carries it
# through in 48 s.
TIME_STEP   = 1e-12                    # s, largest step, 410 points a cycle

RUN_OPTIONS = "option reltol=1e-3"

LEVELS_CSV  = "safe_input_levels.csv"
SUMMARY     = "safe_input.txt"


# ---------------------------------------------------------------- kit limits

@dataclass
class Limit:
    parameter: str
    value:     float
    card:      str
    path:      Path
    line:      int

    def source(self):
        return f"{self.parameter} of {self.card}, line {self.line} of {self.path}"


def parm_file():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's parameter file cannot be read")
    return Path(root) / PARM_FILE


def kit_limits(path, card):
    """The six safe-operating-area limits of a model card, by pair."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: kit parameter file not found")
    lines = path.read_text(errors="replace").splitlines()

    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.model\s+{re.escape(card)}\s", line + " ", re.IGNORECASE)]
    if not starts:
        raise MeasurementError(f"{path}: no .model {card}")
    if len(starts) > 1:
        raise MeasurementError(f"{path}: .model {card} is defined {len(starts)} times")

    # card body: its .model line and continuations
    body = [(starts[0] + 1, lines[starts[0]])]
    for index in range(starts[0] + 1, len(lines)):
        stripped = lines[index].strip()
        if stripped.startswith("+"):
            body.append((index + 1, lines[index]))
        elif stripped and not stripped.startswith("*"):
            break

    limits = {}
    for pair, (_, _, parameter) in PAIRS.items():
        name = rf"(?<![\w]){parameter}(?![\w])"
        found = [(number, line) for number, line in body
                 for _ in re.finditer(name, line, re.IGNORECASE)]
        if not found:
            raise MeasurementError(f"{path}: {parameter} is not set in .model {card}")
        if len(found) > 1:
            raise MeasurementError(f"{path}: {parameter} is set {len(found)} times in .model {card}")
        number, line = found[0]
        match = re.search(rf"{name}\s*=\s*({NUMBER})(?=\s|$)", line, re.IGNORECASE)
        if not match:
            raise MeasurementError(f"{path}:{number}: cannot read {parameter} from {line.strip()!r}")
        value = float(match.group(1))
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{path}:{number}: {parameter} = {value} is not a positive voltage")
        limits[pair] = Limit(parameter, value, card, path, number)
    return limits


# ---------------------------------------------------------------- devices

@dataclass
class Group:
    label:     str
    cell:      str
    devices:   list
    card:      str
    nodes:     dict                    # terminal -> node path, or GROUND
    gate_bias: str = ""                # node across a resistor from the gate

    def describe(self):
        terminals = ", ".join(f"{WORDS[terminal]} {node_name(self.nodes[terminal])}"
                              for terminal in TERMINALS)
        return f"{self.label}: {len(self.devices)} of {self.cell} ({terminals})"


def read_tree(path):
    """Every .subckt of a project netlist and of the project files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist not found")
    text = path.read_text()
    cells = read_subckts(text, str(path))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            child = path.parent / words[1].strip("'\"")
            # kit libraries lie outside the project and hold no M1 or M2
            if child.is_file():
                cells.update(read_tree(child))
    return cells


def parameter(device, name, default):
    for word in device.params:
        key, _, value = word.partition("=")
        if key.lower() == name:
            try:
                return int(float(value))
            except ValueError:
                raise MeasurementError(f"{device.name}: {word!r} is not a number") from None
    return default


def common_label(names):
    label = os.path.commonprefix(sorted(names)).rstrip("_")
    return label or sorted(names)[0]


def device_groups(schematic, simulated, top=TOP_CELL, cells=DEVICE_CELLS, nodes=DUT_NODES):
    """The kit MOS of cells, grouped by the nodes they share, as the deck names them.

    schematic holds the project's subcircuits, simulated the names of those
    that the simulated netlist keeps as subcircuits. A cell that it lacks was
    flattened by the extraction into its parent, whose nets then carry the
    instance path joined by underscores (xinput_g1).
    """
    if top not in schematic:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    if len(schematic[top].ports) != len(nodes):
        raise MeasurementError(f"{top} takes {len(schematic[top].ports)} nets, the deck gives {len(nodes)}")

    found = {}

    def walk(name, mapping, path, depth):
        if depth > 10:
            raise MeasurementError(f"subcircuit {name} nests too deep")
        cell = schematic[name]
        joint = "_" if name != top and name not in simulated else "."

        def address(net):
            if net in mapping:
                return mapping[net]
            return GROUND if net == GROUND else f"{path}{joint}{net}"

        for device in cell.devices:
            nets = [address(net) for net in device.nets]
            if device.model in schematic:
                child = schematic[device.model]
                if len(nets) != len(child.ports):
                    raise MeasurementError(f"{path}{joint}{device.name}: {device.model} takes "
                                           f"{len(child.ports)} nets, got {len(nets)}")
                walk(device.model, dict(zip(child.ports, nets)), f"{path}{joint}{device.name}",
                     depth + 1)
            elif name in cells and any(device.model == model for model, _ in CARDS):
                if len(nets) != len(TERMINALS):
                    raise MeasurementError(f"{path}{joint}{device.name}: {device.model} takes "
                                           f"{len(TERMINALS)} nets, got {len(nets)}")
                card = CARDS[(device.model, parameter(device, "rfmode", 0))]
                terminals = dict(zip(TERMINALS, nets))
                key = (name, card, tuple(nets))
                found.setdefault(key, {"devices": [], "bias": gate_bias(cell, device, address)})
                found[key]["devices"].append(device.name)

    walk(top, dict(zip(schematic[top].ports, nodes)), DUT, 0)
    for name in cells:
        if not any(key[0] == name for key in found):
            raise MeasurementError(f"no kit MOS found in {name}")

    groups = []
    for (cell, card, nets), entry in found.items():
        groups.append(Group(common_label(entry["devices"]), cell, entry["devices"], card,
                            dict(zip(TERMINALS, nets)), entry["bias"]))
    labels = [group.label for group in groups]
    for index, group in enumerate(groups):
        if labels.count(group.label) > 1:
            group.label = f"{group.label}_{index + 1}"
    return groups


def gate_bias(cell, mos, address):
    """The node across a kit resistor from the gate of mos, or '' where none is."""
    gate = mos.nets[TERMINALS.index("g")]
    ends = set()
    for device in cell.devices:
        if device.model in RESISTORS and gate in device.nets[:2]:
            ends.update(address(net) for net in device.nets[:2] if net != gate)
    if len(ends) > 1:
        raise MeasurementError(f"{cell.name}: the gate {gate} has resistors to {sorted(ends)}")
    return ends.pop() if ends else ""


def node_name(node):
    return "ground" if node == GROUND else node


def vector(node):
    return f"v({node})"


def probed(groups):
    nodes = {node for group in groups for node in group.nodes.values()}
    nodes.update(group.gate_bias for group in groups if group.gate_bias)
    nodes.discard(GROUND)
    return [vector(node) for node in sorted(nodes)]


def view(simulated, cells=DEVICE_CELLS):
    return "schematic" if all(cell in simulated for cell in cells) else "extracted"


# ---------------------------------------------------------------- measurement

@dataclass
class Level:
    mode:        str
    level:       float                 # dBm available
    peaks:       dict                  # (group label, pair) -> V
    limits:      dict                  # (group label, pair) -> V
    uncertainty: float                 # V
    seconds:     float = 0.0
    margins:     dict = field(init=False)

    def __post_init__(self):
        missing = set(self.peaks) ^ set(self.limits)
        if missing:
            raise MeasurementError(f"peaks and limits differ in {sorted(missing)}")
        self.margins = {key: self.limits[key] - peak for key, peak in self.peaks.items()}

    @property
    def worst(self):
        """The pair with the least margin, first in order on a tie."""
        return min(self.margins, key=self.margins.get)

    @property
    def verdict(self):
        margin = self.margins[self.worst]
        if margin >= self.uncertainty:
            return "safe"
        return "breaks" if margin < -self.uncertainty else "undecided"


def pair_peak(time, first, second, t0, t1):
    """Largest |first - second| over [t0, t1]."""
    _, values = window_points(time, np.asarray(first) - np.asarray(second), t0, t1)
    return float(np.max(np.abs(values)))


def level_result(path, groups, limits, mode, level, window=WINDOW):
    """Peaks of every pair of every group over the window of one level's raw file."""
    path = Path(path)
    vectors, _ = read_raw(path)
    source = str(path)
    time = need(vectors, "time", source)
    t0, t1 = window
    middle = (t0 + t1) / 2

    def wave(node):
        return np.zeros_like(time) if node == GROUND else need(vectors, vector(node), source)

    peaks, bounds, drift, offset = {}, {}, 0.0, 0.0
    try:
        for group in groups:
            for pair, (first, second, _) in PAIRS.items():
                a, b = wave(group.nodes[first]), wave(group.nodes[second])
                key = (group.label, pair)
                peaks[key] = pair_peak(time, a, b, t0, t1)
                bounds[key] = limits[group.card][pair].value
                halves = [pair_peak(time, a, b, start, stop)
                          for start, stop in ((t0, middle), (middle, t1))]
                drift = max(drift, abs(halves[1] - halves[0]))
            if group.gate_bias:
                gate = window_mean(time, wave(group.nodes["g"]), t0, t1)
                bias = window_mean(time, wave(group.gate_bias), t0, t1)
                offset = max(offset, abs(gate - bias))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return Level(mode, level, peaks, bounds, drift + offset)


# ---------------------------------------------------------------- bracket

def bracket(levels):
    """(largest safe level, the next level above it) of one mode, in any order.

    The first is None when no level is safe, the second when every level is.
    """
    ordered = sorted(levels, key=lambda result: result.level)
    values = [result.level for result in ordered]
    if len(set(values)) != len(values):
        raise MeasurementError(f"a level was run twice: {values}")
    if len({result.mode for result in ordered}) > 1:
        raise MeasurementError("levels of both modes given together")

    safe   = [result for result in ordered if result.verdict == "safe"]
    unsafe = [result for result in ordered if result.verdict != "safe"]
    if safe and unsafe and safe[-1].level > unsafe[0].level:
        raise MeasurementError(f"{safe[-1].level:g} dBm is safe above {unsafe[0].level:g} dBm, "
                               f"which {unsafe[0].verdict}: the peaks do not rise with level")
    return (safe[-1] if safe else None), (unsafe[0] if unsafe else None)


def sweep(measure, low=LEVEL_LOW, high=LEVEL_HIGH, step=LEVEL_STEP):
    """Bisect the levels from low to high in steps; measure(level) gives a Level.

    The top level is run first and the bottom one last, only when no level
    between was safe, so a mode takes at most 2 + ceil(log2(count)) runs.
    """
    count = round((high - low) / step)
    if count < 1 or not math.isclose(low + count * step, high, abs_tol=1e-9):
        raise MeasurementError(f"levels {low:g} to {high:g} dBm are not whole steps of {step:g} dB")

    results = {}

    def at(index):
        if index not in results:
            results[index] = measure(low + index * step)
        return results[index]

    if at(count).verdict != "safe":
        safe, unsafe = 0, count
        while unsafe - safe > 1:
            middle = (safe + unsafe) // 2
            if at(middle).verdict == "safe":
                safe = middle
            else:
                unsafe = middle
        at(safe)
    if len(results) > most_runs(low, high, step):
        raise MeasurementError(f"{len(results)} levels run, more than {most_runs(low, high, step)}")
    return [results[index] for index in sorted(results)]


def most_runs(low=LEVEL_LOW, high=LEVEL_HIGH, step=LEVEL_STEP):
    return 2 + math.ceil(math.log2(round((high - low) / step)))


# ---------------------------------------------------------------- decks

def level_tag(mode, level):
    sign = "m" if level < 0 else "p"
    return f"{mode}_{sign}{abs(level):g}".replace(".", "p")


def level_deck(settings, top, mode, level, vectors, raw_name):
    emf = source_emf(level)
    omega = 2.0 * math.pi * F_RF
    body = supplies(settings["vdd"], mode) + f"""\
bs    src  0   v = {emf:.9g} * sin({omega:.12g} * time) * min(1, time / {RAMP:.6g})
rs    src  rfin {RS:g}
{DUT}  {' '.join(DUT_NODES)} {TOP_CELL}
xmixer rfout lo cm 0 mixer_fixture
"""
    control = (f"{RUN_OPTIONS}\n"
               f"save {' '.join(vectors)}\n"
               f"tran {TIME_STEP:.6g} {WINDOW[1]:.9g} 0 {TIME_STEP:.6g}\n"
               f"write {raw_name} {' '.join(vectors)}")
    title = f"gazlna safe input: {level:g} dBm available at 2.44 GHz, {mode} gain"
    return deck(title, body, control, settings["header"], settings["netlist"], top)


# ---------------------------------------------------------------- report

def level_lines(result, groups, corner):
    lines = [f"{corner}, {result.mode} gain, {result.level:g} dBm: {result.verdict}, "
             f"least margin {result.margins[result.worst]:.4f} V at {pair_name(result.worst)}, "
             f"uncertainty {result.uncertainty:.4f} V, {result.seconds:.0f} s"]
    lines.append("  peak (V)      " + "".join(f"{pair:>8}" for pair in PAIRS))
    for group in groups:
        lines.append(f"  {group.label:<14}" + "".join(
            f"{result.peaks[(group.label, pair)]:8.4f}" for pair in PAIRS))
        lines.append(f"  {'limit':<14}" + "".join(
            f"{result.limits[(group.label, pair)]:8.4f}" for pair in PAIRS))
    return lines


def pair_name(key):
    label, pair = key
    return f"{pair.upper()} of {label}"


def mode_lines(mode, levels):
    safe, unsafe = bracket(levels)
    if unsafe is None:
        return [f"{mode} gain: safe input above the range, every level up to "
                f"{safe.level:g} dBm is safe"]
    worst = unsafe.worst
    breaking = (f"{unsafe.level:g} dBm {unsafe.verdict} first at {pair_name(worst)}, "
                f"{unsafe.peaks[worst]:.4f} V against {unsafe.limits[worst]:.4f} V")
    if safe is None:
        return [f"{mode} gain: safe input below the range, {breaking}"]
    return [f"{mode} gain: safe input {safe.level:g} dBm, {breaking}"]


def mode_figures(mode, levels, step=LEVEL_STEP):
    safe, unsafe = bracket(levels)
    if safe is not None and unsafe is not None and unsafe.level - safe.level > step + 1e-9:
        raise MeasurementError(f"{mode} gain: {safe.level:g} and {unsafe.level:g} dBm are more "
                               f"than {step:g} dB apart")
    if unsafe is None:
        return {f"safe_{mode}_above_range": 1.0}
    label, pair = unsafe.worst
    figures = {}
    if safe is None:
        figures[f"safe_{mode}_below_range"] = 1.0
    else:
        figures[f"safe_{mode}_dbm"] = safe.level
    figures[f"break_{mode}_dbm"] = unsafe.level
    figures[f"break_{mode}_{label}_{pair}_v"] = unsafe.peaks[unsafe.worst]
    return figures


def write_levels(path, corner, groups, levels):
    columns = ["corner", "mode", "level_dbm", "verdict"]
    columns += [f"{group.label}_{pair}_v" for group in groups for pair in PAIRS]
    columns += ["worst_margin_v", "worst_pair", "uncertainty_v", "run_s"]
    with open(path, "w", newline="") as stream:
        stream.write("# generated by python -m gazlna.safe_input; peaks of |V| over the window, "
                     "margins against the kit's limits\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        for result in sorted(levels, key=lambda item: (MODES.index(item.mode), item.level)):
            label, pair = result.worst
            writer.writerow([corner, result.mode, f"{result.level:g}", result.verdict]
                            + [f"{result.peaks[(group.label, name)]:.6g}"
                               for group in groups for name in PAIRS]
                            + [f"{result.margins[result.worst]:.6g}", f"{label} {pair}",
                               f"{result.uncertainty:.6g}", f"{result.seconds:.1f}"])


# ---------------------------------------------------------------- bench

def measure(settings, corner):
    folder = settings["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / SUMMARY
    summary.write_text("")

    def say(*lines):
        with open(summary, "a") as stream:
            for line in lines:
                print(line)
                stream.write(line + "\n")
        sys.stdout.flush()

    simulated = set(read_tree(settings["netlist"]))
    schematic = read_tree(TOP)
    groups = device_groups(schematic, simulated)
    limits = {group.card: kit_limits(parm_file(), group.card) for group in groups}
    vectors = probed(groups)
    top = top_file(folder)

    say(f"safe input at {corner} ({settings['vdd']:g} V), lna_core {view(simulated)}, "
        f"levels {LEVEL_LOW:g} to {LEVEL_HIGH:g} dBm available in {LEVEL_STEP:g} dB steps, "
        f"window {WINDOW[0] * 1e9:.2f} to {WINDOW[1] * 1e9:.2f} ns")
    for card, pairs in limits.items():
        for pair, limit in pairs.items():
            say(f"limit {pair.upper()} {limit.value:g} V: {limit.source()}")
    say(*[group.describe() for group in groups])

    levels = []

    def run_level(mode, level):
        tag = level_tag(mode, level)
        raw_name = f"{tag}.raw"
        start = clock.monotonic()
        run(folder, tag, level_deck(settings, top, mode, level, vectors, raw_name))
        result = level_result(folder / raw_name, groups, limits, mode, level)
        result.seconds = clock.monotonic() - start
        levels.append(result)
        write_levels(folder / LEVELS_CSV, corner, groups, levels)
        say(*level_lines(result, groups, corner))
        return result

    figures = {}
    for mode in MODES:
        mode_levels = sweep(lambda level: run_level(mode, level))
        say(*mode_lines(mode, mode_levels))
        figures.update(mode_figures(mode, mode_levels))
    return figures


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "").strip() or "unnamed corner"
    return print_figures(lambda: measure(corner_settings(), corner))


if __name__ == "__main__":
    sys.exit(main())
