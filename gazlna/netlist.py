# ----------------------------------------------------------------------------
# netlist.py: subcircuit reader, flattener and writer
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from gazlna import MeasurementError

PRIMITIVES = {"c": 2, "r": 2, "l": 2}        # letter -> node count


@dataclass
class Device:
    name:   str
    nets:   list
    model:  str = ""                          # empty for C, R and L lines
    params: list = field(default_factory=list)

    @property
    def primitive(self):
        return not self.model

    def line(self):
        words = [self.name, *self.nets]
        if self.model:
            words.append(self.model)
        return " ".join(words + self.params)


@dataclass
class Subckt:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)


# ---------------------------------------------------------------- reading

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_device(line, where):
    words = line.split()
    letter = words[0][0].lower()
    if letter in PRIMITIVES:
        count = PRIMITIVES[letter]
        if len(words) < count + 2:
            raise MeasurementError(f"{where}: {words[0]} has no value: {line!r}")
        return Device(words[0], words[1:1 + count], "", words[1 + count:])
    if letter == "x":
        plain = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        if len(plain) < 2:
            raise MeasurementError(f"{where}: {words[0]} has no model: {line!r}")
        return Device(words[0], plain[:-1], plain[-1], params)
    raise MeasurementError(f"{where}: cannot read the device line {line!r}")


def read_subckts(text, where="netlist"):
    """Every .subckt of a netlist text, by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise MeasurementError(f"{where}: .subckt {words[1]} inside {current.name}")
            ports = [w for w in words[2:] if "=" not in w]
            current = Subckt(words[1], ports)
            found[words[1]] = current
        elif key == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends without .subckt")
            current = None
        elif current is not None:
            if key.startswith("."):
                raise MeasurementError(f"{where}: {words[0]} inside {current.name} is not read")
            current.devices.append(parse_device(line, f"{where}: {current.name}"))
    if current is not None:
        raise MeasurementError(f"{where}: .subckt {current.name} has no .ends")
    return found


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist not found")
    return read_subckts(path.read_text(), str(path))


# ---------------------------------------------------------------- flattening

def flatten(subckts, top, leaves=()):
    """The devices of top with every project subcircuit but leaves expanded.

    An inner net takes the instance path as a prefix (xcore_xbias_nt), which
    is how the extraction names the nets of the drawn core under its
    instance, so both views cut the same way. Kit devices and leaves stay
    subcircuit calls.
    """
    if top not in subckts:
        raise MeasurementError(f"no subcircuit {top} in the netlist")

    def expand(name, nets, prefix, depth):
        if depth > 10:
            raise MeasurementError(f"subcircuit {name} nests too deep")
        cell = subckts[name]
        if len(nets) != len(cell.ports):
            raise MeasurementError(f"{prefix or top}: {name} takes {len(cell.ports)} nets, "
                                   f"got {len(nets)}")
        mapping = dict(zip(cell.ports, nets))
        devices = []
        for device in cell.devices:
            mapped = [mapping.get(net) or (net if net == "0" else f"{prefix}{net}")
                      for net in device.nets]
            if device.model in subckts and device.model not in leaves:
                devices += expand(device.model, mapped, f"{prefix}{device.name}_", depth + 1)
            else:
                rename = device.name if not prefix else f"{device.name}_{prefix.rstrip('_')}"
                devices.append(Device(rename, mapped, device.model, list(device.params)))
        return devices

    cell = subckts[top]
    return Subckt(top, list(cell.ports), expand(top, list(cell.ports), "", 0))


# ---------------------------------------------------------------- writing

def subckt_text(cell, banner=""):
    lines = [f"* {banner}"] if banner else []
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    lines += [device.line() for device in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
