# ----------------------------------------------------------------------------
# cut.py: flat gazlna cut into the blocks of the signal path
# ----------------------------------------------------------------------------
# The signal passes the input (Lg, Ls and M1 with its match), the cascode
# (Lm, M2 and Cs2) and the tank (Ld and the load), which meet at d1 and d2.
# Every device of gazlna, with lna_core flattened under its instance xcore
# and the coils kept whole, goes to one block by the nets it touches. The
# bias network, with the gain-step switches that pass vb2 to the cascode
# groups, goes whole into the runs of both blocks that it biases; its noise
# then reaches each block's output by that block's own path, and only the
# correlation between the two paths is lost. The steering units of M2 go
# to the cascode, because their drains sit on vdd. A capacitor that joins two blocks other than at d1 or d2
# cannot sit in a cascade, so it is split into a capacitor to vss at each
# end, and the total so split is reported.

import re
from dataclasses import dataclass, field

from gazlna import MeasurementError
from gazlna.netlist import Device, Subckt

BLOCKS = ("input", "cascode", "tank")
BIASED = ("input", "cascode")
GROUND = {"vdd", "vss", "0"}

NET_CLASSES = (
    ("input",   r"^(rfin|lg|ls|xcore_xinput_.*)$"),
    ("cascode", r"^(s2|xcore_xcascode_.*)$"),
    ("tank",    r"^(rfout|xcore_xtank_.*)$"),
    ("bias",    r"^(iref|en|hg|xcore_(vb1|vb2|vbh|vbl|xbias_.*|xstep_.*))$"),
)

# cut nets, the blocks on either side, and the block that takes a shunt
CUTS  = {"d1": ("input", "cascode"), "d2": ("cascode", "tank")}
SHUNT = {"d1": "input", "d2": "tank"}

PORTS = {"input":   ["rfin", "d1", "iref", "en", "hg", "vdd", "vss"],
         "cascode": ["d1", "d2", "iref", "en", "hg", "vdd", "vss"],
         "tank":    ["d2", "rfout", "vdd", "vss"]}

CAPACITORS = ("cap_cmim", "cap_rfcmim")
MOS        = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass
class Cut:
    blocks:   dict                                  # block -> Subckt
    gate:     str                                   # net of M1's gate
    source:   str                                   # net of M1's source
    m1:       list                                  # M1's devices
    split_f:  float = 0.0                           # capacitance split to vss
    split:    list = field(default_factory=list)    # names of split capacitors
    dropped:  list = field(default_factory=list)    # on supplies or floating islands only


# ---------------------------------------------------------------- nets

def net_class(net):
    for name, pattern in NET_CLASSES:
        if re.match(pattern, net):
            return name
    return None


def classify_nets(devices):
    """Class of every net; a net that no name places takes the class of the
    named nets on its devices, and nets reached by no class are islands."""
    classes = {}
    for device in devices:
        for net in device.nets:
            if net in GROUND or net in CUTS:
                continue
            classes.setdefault(net, net_class(net))

    changed = True
    while changed:
        changed = False
        for device in devices:
            unknown = [n for n in device.nets if n in classes and classes[n] is None]
            known = {classes[n] for n in device.nets if classes.get(n)}
            if not known:
                known = {SHUNT[n] for n in device.nets if n in CUTS}
            if unknown and len(known) == 1:
                for net in unknown:
                    classes[net] = next(iter(known))
                changed = True
    return {net: (value or "island") for net, value in classes.items()}


# ---------------------------------------------------------------- devices

def capacitance(device):
    if not device.primitive or device.name[0].lower() != "c":
        return None
    text = device.params[0].lower()
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise MeasurementError(f"{device.name}: cannot read the capacitance {device.params[0]!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def home(device, classes):
    """(block, None) with block one of BLOCKS, bias, island or supply, or (None, reason)."""
    nets = [n for n in device.nets if n not in GROUND]
    kinds = {classes[n] for n in nets if n not in CUTS}
    cuts = {n for n in nets if n in CUTS}
    if "island" in kinds:
        return "island", None
    blocks = kinds - {"bias"}

    if len(blocks) > 1:
        return None, f"joins {', '.join(sorted(blocks))}"
    if len(blocks) == 1:
        block = blocks.pop()
        if not cuts <= set(PORTS[block]):
            return None, f"joins {block} to {', '.join(sorted(cuts))}"
        if "bias" in kinds and block not in BIASED:
            return None, f"joins {block} to the bias"
        return block, None

    if "bias" in kinds:
        if not cuts:
            return "bias", None
        for block in BIASED:
            if cuts <= set(PORTS[block]):
                return block, None
        return None, f"joins the bias to {', '.join(sorted(cuts))}"

    if len(cuts) == 1:
        return SHUNT[cuts.pop()], None
    if cuts:
        for block in BLOCKS:
            if cuts <= set(PORTS[block]):
                return block, None
    return "supply", None


def end_block(net, classes):
    if net in CUTS:
        return SHUNT[net]
    return classes[net]


# ---------------------------------------------------------------- cut

def cut(top):
    """Split the flat gazlna into its input, cascode and tank blocks."""
    missing = [p for p in ("rfin", "rfout", "iref", "en", "hg", "vdd", "vss") if p not in top.ports]
    nets = {net for device in top.devices for net in device.nets}
    missing += [net for net in CUTS if net not in nets]
    if missing:
        raise MeasurementError(f"{top.name} lacks the nets {', '.join(missing)}")

    classes = classify_nets(top.devices)
    parts = {name: [] for name in (*BLOCKS, "bias")}
    result = Cut(blocks={}, gate="", source="", m1=[])

    for device in top.devices:
        block, reason = home(device, classes)
        if block in ("island", "supply"):
            result.dropped.append(device.name)
            continue
        if block is not None:
            parts[block].append(device)
            continue

        value = capacitance(device)
        if value is None:
            raise MeasurementError(f"{device.name} ({device.model or 'primitive'}) {reason}, "
                                   "and only a wiring capacitor can be split")
        result.split_f += value
        result.split.append(device.name)
        for end, net in enumerate(device.nets):
            if net in GROUND:
                continue
            part = end_block(net, classes)
            parts[part].append(Device(f"{device.name}_{end}", [net, "vss"], "", list(device.params)))

    # M1: the input block's transistors on d1
    # The extraction may write drain and source the other way round.
    result.m1 = [d for d in parts["input"] if d.model in MOS and "d1" in (d.nets[0], d.nets[2])]
    terminals = {(d.nets[1], d.nets[2] if d.nets[0] == "d1" else d.nets[0]) for d in result.m1}
    if len(terminals) != 1:
        raise MeasurementError(f"M1 (drain d1) has {len(terminals)} gate and source pairs: "
                               f"{sorted(terminals)}")
    result.gate, result.source = terminals.pop()

    for block in BLOCKS:
        devices = parts[block] + (parts["bias"] if block in BIASED else [])
        probes = [result.gate, result.source] if block == "input" else []
        ports = list(PORTS[block]) + [net for net in probes if net not in PORTS[block]]
        if not parts[block]:
            raise MeasurementError(f"the {block} block holds no device")
        result.blocks[block] = Subckt(f"core_{block}", ports, devices)
    return result
