# ----------------------------------------------------------------------------
# merge_fingers.py: extracted fingers as the schematic's devices
# ----------------------------------------------------------------------------
# Magic writes every drawn finger as its own one-finger device. With
# --as-pcells the fingers are written back as the schematic's devices, one
# line per device with its ng fingers, which is the view the kit's RF model
# was made for: the model puts one gate resistance offset on each PCell, not
# on each finger. Fingers are matched to devices by their four nets, model,
# finger width and length, and the finger counts must add up to the
# schematic's ng exactly, or the script stops. Shorted dummies (every
# terminal on one net) are left out, as LVS leaves them out. The other
# devices (MIM capacitors, poly resistors) keep Magic's lines under the flat
# name of the one schematic instance of the same model, size and nets, so
# the extracted netlist reads like the schematic and the noise groups of
# gazlna.noise find them. A device that matches no instance or several, and
# an instance that no device matches, stop the script as well.
#
# Without --as-pcells, fingers on the same four nets with the same model,
# size and mode are written as one line with m = count, the comparison view.
# m scales every current, charge and conductance of the device, so the gate
# resistance stays that of one finger. The kit's mismatch divides its
# threshold and mobility spread by sqrt(m w l), so one draw for m fingers
# has the spread of their sum.
#
# In both views junction areas are averaged over the group, with drain and
# source swapped on fingers drawn the other way round, so the total junction
# capacitance of each net is kept. Every other line (Magic's capacitances
# among them) is copied.

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS  = ("rsil", "rppd", "rhigh")
AREA_KEYS  = ("ad", "as", "pd", "ps")
SWAPPED    = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SCHEMATIC  = Path(__file__).resolve().parent.parent / "spice" / "lna_core.spice"
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- values

def value(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def spice_number(number):
    return f"{number:.6g}"


# ---------------------------------------------------------------- parsing

def parse_mos(line, where):
    """Return (nets, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1].lower() == "x" or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: device parameter without a value: {field!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: MOS line without {key}")
    if "m" in params or "ng" in params and value(params["ng"], where) != 1:
        raise NetlistError(f"{where}: expected one-finger devices without m, as Magic writes them")
    return fields[1:5], fields[5], params


def parse_device(line, where):
    """Return (name, nets, model, params) of an X line, or None for any other line."""
    words = line.split()
    if not words or words[0][:1].lower() != "x":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise NetlistError(f"{where}: device {words[0]} without nets and model")
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1].lower(), params


def passive_nets(model, nets):
    """Nets in the order that matching compares.

    The ends of a resistor swap, as the kit's netgen setup permutes them;
    every other device keeps its order.
    """
    if model in RESISTORS:
        return tuple(sorted(nets[:2])) + tuple(nets[2:])
    return tuple(nets)


def same_value(drawn, schematic):
    try:
        a, b = value(drawn, "drawn"), value(schematic, "schematic")
    except NetlistError:
        return drawn == schematic
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def merge(text, source="netlist", pcells=None, passives=None):
    """Merge parallel one-finger MOS lines of a flat extracted subcircuit.

    pcells maps a group key (drain, gate, source, bulk, model, finger w, l)
    to the schematic devices (flat name, ng) that the group stands for.
    passives lists the schematic's other devices as (flat name, nets, model,
    params); with pcells, every other X line takes the name of the one it
    matches.
    """
    lines  = text.splitlines()
    groups = OrderedDict()
    order  = []
    subckt = 0
    devices = 0

    for number, line in enumerate(lines, 1):
        where = f"{source}:{number}"
        stripped = line.strip()
        if stripped.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not expected in Magic's netlist")
        if stripped.lower().startswith(".subckt"):
            subckt += 1
        parsed = parse_mos(stripped, where) if stripped and not stripped.startswith("*") else None
        if parsed is None:
            order.append(line)
            continue

        devices += 1
        (drain, gate, source_net, bulk), model, params = parsed
        swapped = source_net < drain
        if swapped:
            drain, source_net = source_net, drain
        others = tuple((key, text) for key, text in params.items() if key not in AREA_KEYS)
        key = (drain, gate, source_net, bulk, model, others)
        if key not in groups:
            groups[key] = {"count": 0, "areas": {name: 0.0 for name in AREA_KEYS}, "name": stripped.split()[0]}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for name in AREA_KEYS:
            if name in params:
                target = SWAPPED[name] if swapped else name
                group["areas"][target] += value(params[name], where)

    if subckt != 1:
        raise NetlistError(f"{source}: expected one flat subcircuit, found {subckt}")
    if devices == 0:
        raise NetlistError(f"{source}: no MOS device found")

    if pcells is not None:
        return as_pcells(order, groups, pcells, source, passives) + (devices, len(groups))

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        drain, gate, source_net, bulk, model, others = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], drain, gate, source_net, bulk, model]
        fields += [f"{name}={spice_number(total / count)}" for name, total in group["areas"].items() if total > 0]
        fields += [f"{key}={text}" for key, text in others]
        fields.append(f"m={count}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", devices, len(groups)


def as_pcells(order, groups, pcells, source, passives=None):
    """The groups written as the schematic's devices, one line each with its ng."""
    out, left = [], {key: list(devices) for key, devices in pcells.items()}
    shorted = [key for key in groups if len(set(key[:4])) == 1]
    dummies = sum(groups[key]["count"] for key in shorted)
    claimed = {}
    for item in order:
        if isinstance(item, str):
            out.append(item if passives is None else named_passive(item, passives, claimed, source))
            continue
        drain, gate, source_net, bulk, model, others = item
        group = groups[item]
        count = group["count"]
        params = dict(others)
        if item in shorted:
            if item == shorted[0]:
                out.append(f"* {dummies} shorted dummy fingers left out")
            continue
        key = (drain, gate, source_net, bulk, model, params["w"], params["l"])
        devices = left.pop(key, None)
        if devices is None:
            raise NetlistError(f"{source}: {count} fingers {drain} {gate} {source_net} {bulk} {model} "
                               f"w={params['w']} l={params['l']} match no schematic device")
        fingers = sum(ng for _, ng in devices)
        if fingers != count:
            names = " ".join(name for name, _ in devices)
            raise NetlistError(f"{source}: {count} fingers drawn for {names}, "
                               f"whose ng add up to {fingers}")
        for name, ng in devices:
            fields = [name, drain, gate, source_net, bulk, model]
            fields += [f"{area}={spice_number(total / count * ng)}"
                       for area, total in group["areas"].items() if total > 0]
            for param, text in others:
                if param == "w":
                    text = f"{value(text, source) * ng * 1e6:.6g}u"
                fields.append(f"{param}={text}")
            fields.append(f"ng={ng}")
            out.append(" ".join(fields))
    if left:
        names = sorted(name for devices in left.values() for name, _ in devices)
        raise NetlistError(f"{source}: no fingers drawn for the schematic devices {' '.join(names)}")
    undrawn = sorted(name for name, *_ in passives or () if name not in claimed)
    if undrawn:
        raise NetlistError(f"{source}: no device drawn for the schematic devices {' '.join(undrawn)}")
    return ("\n".join(out) + "\n",)


def named_passive(line, passives, claimed, source):
    """An extracted X line that is no MOS, renamed after its schematic instance.

    claimed maps each schematic name taken so far to the extracted name.
    """
    stripped = line.strip()
    device = None if stripped.startswith("*") else parse_device(stripped, source)
    if device is None:
        return line
    name, nets, model, params = device
    key = passive_nets(model, nets)
    found = [flat for flat, schematic_nets, schematic_model, schematic_params in passives
             if schematic_model == model and schematic_nets == key
             and all(param in schematic_params and same_value(text, schematic_params[param])
                     for param, text in params.items())]
    drawn = " ".join([name, *nets, model, *(f"{param}={text}" for param, text in params.items())])
    if not found:
        raise NetlistError(f"{source}: {drawn} matches no schematic device")
    if len(found) > 1:
        raise NetlistError(f"{source}: {drawn} matches more than one schematic device: {' '.join(found)}")
    flat = found[0]
    if flat in claimed:
        raise NetlistError(f"{source}: {claimed[flat]} and {name} both match the schematic device {flat}")
    claimed[flat] = name
    return flat + stripped[len(name):]


# ---------------------------------------------------------------- schematic

def read_subckts(path, found=None):
    """Ports and instance lines of every subcircuit, following .include."""
    path = Path(path)
    found = {} if found is None else found
    current = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"{path}:{number}: continuation lines are not read in the schematic")
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(path.parent / words[1].strip("'\""), found)
        elif key == ".subckt":
            current = {"ports": [w for w in words[2:] if "=" not in w], "lines": [], "where": f"{path}:{number}"}
            found[words[1].lower()] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            current["lines"].append((words, f"{path}:{number}"))
    return found


def leaf_devices(schematic, cell):
    """Every device below cell as (flat name, nets, model, params, where).

    Nets are named as the extraction names them: a port of a subcircuit takes
    the net it is wired to, and an inner net n of instance x1 becomes x1_n.
    """
    subckts = read_subckts(schematic)
    if cell.lower() not in subckts:
        raise NetlistError(f"{schematic}: no subcircuit {cell}")
    leaves = []

    def walk(name, nets, prefix):
        for words, where in subckts[name]["lines"]:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            model = nodes.pop().lower()
            mapped = [nets.get(node, prefix + node) for node in nodes]
            flat = prefix + words[0]
            if model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(mapped):
                    raise NetlistError(f"{where}: {words[0]} has {len(mapped)} nets, {model} {len(ports)} ports")
                walk(model, dict(zip(ports, mapped)), flat + "_")
            else:
                leaves.append((flat, mapped, model, params, where))

    walk(cell.lower(), {port: port for port in subckts[cell.lower()]["ports"]}, "")
    return leaves


def schematic_pcells(schematic, cell):
    """Schematic MOS devices as (flat name, ng), keyed as the finger groups."""
    pcells = {}
    for flat, nets, model, params, where in leaf_devices(schematic, cell):
        if model not in MOS_MODELS:
            continue
        if len(nets) != 4:
            raise NetlistError(f"{where}: MOS {flat} needs four nets")
        drain, gate, source_net, bulk = nets
        if source_net < drain:
            drain, source_net = source_net, drain
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: MOS {flat} without {key}")
        ng = int(params.get("ng", "1"))
        finger = f"{value(params['w'], where) / ng * 1e6:.6g}u"
        key = (drain, gate, source_net, bulk, model, finger, params["l"])
        pcells.setdefault(key, []).append((flat, ng))
    if not pcells:
        raise NetlistError(f"{schematic}: {cell} holds no MOS device")
    return pcells


def schematic_passives(schematic, cell):
    """The schematic's other devices as (flat name, nets, model, params)."""
    return [(flat, passive_nets(model, nets), model, params)
            for flat, nets, model, params, _ in leaf_devices(schematic, cell)
            if model not in MOS_MODELS]


def subckt_name(text, source):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            return words[1]
    raise NetlistError(f"{source}: no .subckt line")


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(description="write extracted fingers as the schematic's devices or merged with m")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--as-pcells", action="store_true",
                        help="one line per schematic device with its ng fingers")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC,
                        help="schematic read with --as-pcells (default: spice/lna_core.spice)")
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        pcells = passives = None
        if args.as_pcells:
            cell = subckt_name(text, args.netlist)
            pcells = schematic_pcells(args.schematic, cell)
            passives = schematic_passives(args.schematic, cell)
        merged, devices, groups = merge(text, str(args.netlist), pcells, passives)
    except (OSError, UnicodeDecodeError, ValueError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    lines = sum(len(found) for found in pcells.values()) if args.as_pcells else groups
    named = f", {len(passives)} other devices named after the schematic" if args.as_pcells else ""
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(f"* {args.merged.name}: written by layout/merge_fingers.py from {args.netlist.name}\n" + merged)
    print(f"merge_fingers: {devices} fingers in {groups} groups written as {lines} devices{named}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
