# ----------------------------------------------------------------------------
# lna_core.py: drawn core of gazlna from its netlist
# ----------------------------------------------------------------------------

import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SPICE   = ROOT / "spice"
CACHE   = ROOT / "build" / "layout" / "pcells"
GDS_OUT = ROOT / "build" / "gds" / "lna_core.gds"
PNG_OUT = ROOT / "layout" / "lna_core.png"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# ---------------------------------------------------------------- layers

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS   = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]

# via size, space and the margin kept to the edge of both metals
VIA_RULE = {(19, 0):  (0.19, 0.29, 0.05),
            (29, 0):  (0.19, 0.29, 0.05),
            (49, 0):  (0.19, 0.29, 0.05),
            (66, 0):  (0.19, 0.29, 0.05),
            (125, 0): (0.42, 0.42, 0.42)}

# ---------------------------------------------------------------- floorplan table

ROW_GAP      = 0.6      # between devices of the M1 and M2 rows
BIAS_GAP     = 3.2      # between bias devices, room for four stubs
BIAS_HEIGHT  = 16.0     # taller bias devices are split into parallel PCells
DUMMY_NG     = 2        # fingers of each end dummy
GATE_BUS     = 2.6      # Metal2 gate bus under each row
SOURCE_BUS   = 2.0      # Metal3 source bus under the gate bus
DRAIN_BUS    = 2.0      # Metal3 drain bus over the row
END_VIAS     = 2        # vias on each end contact of an M2 unit's strips
STRAP        = 3.0      # TopMetal1 straps to the pins
TRACK        = 0.5      # channel track width
POWER_TRACK  = 1.2
TRACK_SPACE  = 0.4
STUB         = 0.3
EDGE         = 2.0

ROW_M1    = {"units": r"xm1_\d+$", "block": "lna_input",   "replica": r"xm1r(_\d+)?$"}
ROW_M2    = {"units": r"xm2_(m|h\d+|s\d+)$", "block": "lna_cascode", "replica": r"xm2r(_\d+)?$"}
PLACED    = {"xcin", "xcd1", "xcs2", "xcbyp", "xrdeq", "xct", "xcc"}
OPTIONAL  = {"xcex"}
EDGE_PINS = {"iref", "en", "hg", "vdd", "vss"}
WIDE_NETS = {"vdd", "vss", "vb2", "vbh", "vbl"}
# The channel keeps the signal nodes at its foot under the vss track, and
# the control nets (the pins hg and en and the logic nets of lna_bias and
# lna_step, by their names in the schematic) at its head, under the bias
# devices that they switch, so bias nets and vss lie between the two.
SIGNAL_NETS  = {"g1", "lg", "d1", "s2", "d2"}
CONTROL_NETS = {"hg", "en", "enb", "hgn", "hgp", "nna"}


# ---------------------------------------------------------------- netlist

def read_subckts(path, found=None):
    found = {} if found is None else found
    current = None
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(Path(path).parent / words[1].strip("'\""), found)
        elif key == ".subckt":
            current = {"ports": words[2:], "lines": []}
            found[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            current["lines"].append(words)
    return found


def split_instance(words):
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    plain = [w for w in words[1:] if "=" not in w]
    return words[0], plain[:-1], plain[-1], params


def flat_devices():
    subckts = read_subckts(SPICE / "lna_core.spice")
    core = subckts["lna_core"]
    devices, owner = [], {}
    for words in core["lines"]:
        name, nodes, model, _ = split_instance(words)
        child = subckts[model]
        nets = dict(zip(child["ports"], nodes))
        for inner in child["lines"]:
            dname, dnodes, dmodel, params = split_instance(inner)
            mapped = []
            for node in dnodes:
                if node not in nets:
                    if owner.setdefault(node, model) != model:
                        raise SystemExit(f"net {node} is internal to both {owner[node]} and {model}")
                    nets[node] = node
                mapped.append(nets[node])
            devices.append({"name": dname, "block": model, "model": dmodel,
                            "nets": mapped, "params": params})
    return core["ports"], devices


def micron(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    value = value.strip().lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


# ---------------------------------------------------------------- kit PCells
# Each PCell is made in a process of its own, because the kit's PCell code
# misbehaves when one process makes several.

def make_pcell_process(name, params, out):
    os.environ["KLAYOUT_PATH"] = str(KLAYOUT)
    sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name("SG13_dev")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise SystemExit(f"no PCell {name} in SG13_dev")
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(params)
    pcell = layout.create_cell(name, "SG13_dev", values)
    if pcell is None or pcell.bbox().empty():
        raise SystemExit(f"PCell {name} {params} drew nothing")
    top = layout.create_cell(Path(out).stem)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    part = str(out).replace(".gds", ".part.gds")
    layout.write(part)
    os.replace(part, out)


def pcell(name, **params):
    import gdstk
    params = {k: str(v) for k, v in params.items()}
    digest = hashlib.sha1(json.dumps([name, params], sort_keys=True).encode()).hexdigest()[:10]
    tag = "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    cellname = re.sub(r"[^A-Za-z0-9_]", "p", f"{name}_{tag}")[:60] + "_" + digest[:4]
    path = CACHE / f"{cellname}.gds"
    if not path.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        run = subprocess.run([sys.executable, __file__, "--pcell", name, json.dumps(params), str(path)],
                             capture_output=True, text=True)
        if run.returncode != 0 or not path.exists():
            raise SystemExit(f"PCell {name} {params} failed:\n{run.stdout}{run.stderr}")
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    cell.name = cellname
    # The PCells' own texts on 63/0 are dropped, so that only the core's pins carry labels.
    for label in list(cell.labels):
        cell.remove(label)
    return cell


# ---------------------------------------------------------------- drawing

class Canvas:
    def __init__(self, gdstk, name):
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
        self.children = {}
        self.labels = set()

    def rect(self, layer, x0, y0, x1, y1):
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def vias(self, layer, x0, y0, x1, y1):
        size, space, margin = VIA_RULE[layer]
        pitch = size + space
        spans = []
        for lo, hi in ((x0, x1), (y0, y1)):
            room = hi - lo - 2 * margin
            if room < size - 1e-6:
                raise ValueError(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
            count = int((room - size) / pitch + 1e-6) + 1
            start = lo + (hi - lo - (count - 1) * pitch - size) / 2
            spans.append([start + i * pitch for i in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.rect(layer, snap(x), snap(y), snap(x + size), snap(y + size))

    def via_row(self, layer, x0, x1, yc):
        self.vias(layer, x0, yc - 0.15, x1, yc + 0.15)

    def via_at(self, layer, xc, yc):
        half = VIA_RULE[layer][0] / 2
        self.rect(layer, snap(xc - half), snap(yc - half), snap(xc + half), snap(yc + half))

    def stack(self, x0, y0, x1, y1, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.rect(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            self.vias(VIAS[index], x0, y0, x1, y1)

    def place(self, child, x, y, rotation=0.0):
        self.children[child.name] = child
        self.cell.add(self.gdstk.Reference(child, (x, y), rotation=rotation))

    def label(self, text, layer, x, y):
        self.labels.add(text)
        self.cell.add(self.gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def snap(value):
    return round(value * 200) / 200


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1, len(polygon.points)))
    return found


class Mos:
    """One kit RF MOS PCell with the positions of its terminals."""

    def __init__(self, device=None, kind="rfnmos", w=None, l=None, ng=None, m2_pads=True):
        if device is not None:
            kind = "rfpmos" if "pmos" in device["model"] else "rfnmos"
            w, l = device["params"]["w"], device["params"]["l"]
            ng = device["params"].get("ng", "1")
        self.device = device
        self.kind = kind
        # Without its Metal2 pads (Met2Cont No) the PCell leaves each source
        # and drain as a bare Metal1 strip, and the row contacts the strips
        # at their ends only (Row.draw_end_contacts), which halves the
        # coupling between drain and source inside the device.
        self.m2_pads = m2_pads
        if m2_pads:
            self.cell = pcell(kind, w=w, l=l, ng=ng)
        else:
            self.cell = pcell(kind, w=w, l=l, ng=ng, Met2Cont="No")
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        if abs(x0) > 1e-6 or abs(y0) > 1e-6:
            raise SystemExit(f"{kind} PCell does not start at the origin")
        self.width, self.height = x1, y1
        metal1 = boxes(self.cell, M1)
        frames = [b for b in metal1 if b[4] > 4]
        if len(frames) != 1:
            raise SystemExit(f"{kind} {w} {ng}: unexpected PCell shapes")
        self.frame = frames[0][:4]
        if m2_pads:
            self.pads = sorted(boxes(self.cell, M2), key=lambda b: b[1])
        else:
            # the source and drain strips: flat Metal1 bars inside the gate frame
            fx0, fy0, fx1, fy1 = self.frame
            self.pads = sorted((b[:4] for b in metal1 if b[4] == 4 and b[2] - b[0] > b[3] - b[1]
                                and fx0 < b[0] and b[2] < fx1 and fy0 < b[1] and b[3] < fy1),
                               key=lambda b: b[1])
        if len(self.pads) != int(ng) + 1:
            raise SystemExit(f"{kind} {w} {ng}: unexpected PCell shapes")
        self.ring_top = max((b for b in metal1 if b[4] == 4), key=lambda b: b[3])[:4]
        self.ring_bottom = min((b for b in metal1 if b[4] == 4), key=lambda b: b[1])[:4]
        self.source_pads = self.pads[0::2]
        self.drain_pads = self.pads[1::2]
        self.x = self.y = 0.0


# ---------------------------------------------------------------- channel, Metal4 tracks and Metal3 stubs

def track_rank(net):
    """Signal nodes, vss, vdd, bias nets and control nets, foot to head."""
    if net in SIGNAL_NETS:
        return (0, net)
    if net in ("vss", "vdd"):
        return (1, net != "vss")
    return (3 if net in CONTROL_NETS else 2, net)


class Channel:
    def __init__(self):
        self.stubs = []

    def stub(self, net, x, y, side):
        self.stubs.append((net, snap(x), y, side))

    def check(self, centre):
        spans = []
        for net, x, yend, side in self.stubs:
            yc = centre[net][0]
            spans.append((net, x, min(yend, yc) - 0.3, max(yend, yc) + 0.3))
        for index, (net, x, low, high) in enumerate(spans):
            for other, ox, olow, ohigh in spans[index + 1:]:
                if other != net and abs(x - ox) < STUB + 0.25 and low < ohigh and olow < high:
                    raise SystemExit(f"stubs of {net} and {other} meet at x = {x}")

    def draw(self, canvas, y0, nets, x_edge):
        order = sorted({s[0] for s in self.stubs} | set(nets), key=track_rank)
        y, centre = y0, {}
        for net in order:
            width = POWER_TRACK if net in WIDE_NETS else TRACK
            centre[net] = (y + width / 2, width)
            y += width + TRACK_SPACE
        self.check(centre)
        for net in order:
            yc, width = centre[net]
            xs = [s[1] for s in self.stubs if s[0] == net] or [x_edge + 1.0]
            left = x_edge if net in EDGE_PINS else min(xs) - 0.4
            canvas.rect(M4, left, yc - width / 2, max(xs) + 0.4, yc + width / 2)
            if net in EDGE_PINS:
                canvas.label(net, M4, left + 0.3, yc)
        for net, x, yend, side in self.stubs:
            yc = centre[net][0]
            canvas.rect((49, 0), x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
            if side == "below":
                canvas.rect(M3, x - STUB / 2, yend - STUB / 2, x + STUB / 2, yc + 0.25)
            else:
                canvas.rect(M3, x - STUB / 2, yc - 0.25, x + STUB / 2, yend + STUB / 2)
        return y


# ---------------------------------------------------------------- unit order

def replica_gaps(units, replicas):
    """Index of the unit that each replica goes before, mirrored about the centre."""
    half = [round((index + 1) * units / (replicas + 1) + 1e-9) for index in range(replicas // 2)]
    gaps = half + [units - gap for gap in reversed(half)]
    if replicas % 2:
        gaps.insert(len(half), (units + 1) // 2)
    return sorted(gaps)


def slot_centres(units, gaps, unit_width, replica_width):
    centres, x = [], 0.0
    for index in range(units):
        x += gaps.count(index) * (replica_width + ROW_GAP)
        centres.append(x + unit_width / 2)
        x += unit_width + ROW_GAP
    middle = centres[units // 2]
    return [c - middle for c in centres]


def centroid_order(units, gaps, replicas):
    """Units ordered so that every gate group has its centroid on the centre
    unit, which keeps the groups' ratio under a linear gradient along the row.
    Among such orders the one with the fewest neighbours of one group wins."""
    groups = {}
    for mos in units:
        groups.setdefault(tuple(mos.device["nets"][:2]), []).append(mos)
    if len(groups) == 1:
        return units
    singles = [key for key, members in groups.items() if len(members) == 1]
    if len(units) % 2 == 0 or len(singles) != 1 or len(groups) != 3:
        raise SystemExit(f"no common-centroid order for groups {[len(m) for m in groups.values()]}")
    centre_key = singles[0]
    first, second = [key for key in groups if key != centre_key]
    replica_width = replicas[0].width if replicas else 0.0
    centres = slot_centres(len(units), gaps, units[0].width, replica_width)
    middle = len(units) // 2
    places = [index for index in range(len(units)) if index != middle]
    best = None
    for chosen in itertools.combinations(places, len(groups[first])):
        if abs(sum(centres[index] for index in chosen)) > 1e-6:
            continue
        kinds = [first if index in chosen else second for index in range(len(units))]
        kinds[middle] = centre_key
        alike = sum(a == b for a, b in zip(kinds, kinds[1:]))
        moment = abs(sum(centres[i] ** 2 for i in chosen) - sum(centres[i] ** 2 for i in places if i not in chosen))
        score = (alike, round(moment, 6), chosen)
        if best is None or score < best[0]:
            best = (score, kinds)
    if best is None:
        raise SystemExit("no common-centroid order of the row units")
    pools = {key: iter(members) for key, members in groups.items()}
    return [next(pools[key]) for key in best[1]]


# ---------------------------------------------------------------- M1 and M2 rows

def end_contact_width():
    size, space, margin = VIA_RULE[(19, 0)]
    return snap(2 * margin + END_VIAS * size + (END_VIAS - 1) * space)


class Row:
    """Units sharing a source bus, with the gate and drain buses of the
    centre unit, replica fingers spread among them and a dummy at each end.
    Units on other gate or drain nets reach the channel on their own."""

    def __init__(self, units, replicas, end_contacts=False):
        self.units = [Mos(d, m2_pads=not end_contacts) for d in units]
        if len({d["nets"][2] for d in units}) != 1:
            raise SystemExit(f"row units differ in source: {[d['name'] for d in units]}")
        unit = units[0]["params"]
        if any(d["params"] != unit for d in units):
            raise SystemExit(f"row units differ in size: {[d['name'] for d in units]}")
        finger = micron(unit["w"]) / int(unit.get("ng", "1"))
        dummy_w = f"{finger * DUMMY_NG:.3f}u"
        self.replicas = [Mos(d) for d in replicas]
        self.dummies = [Mos(kind="rfnmos", w=dummy_w, l=unit["l"], ng=DUMMY_NG) for _ in range(2)]

        gaps = replica_gaps(len(self.units), len(self.replicas))
        self.units = centroid_order(self.units, gaps, self.replicas)
        centre = self.units[len(self.units) // 2]
        self.drain, self.gate, self.source = centre.device["nets"][:3]
        order = []
        replicas = iter(self.replicas)
        for index, mos in enumerate(self.units):
            order += [next(replicas) for _ in range(gaps.count(index))]
            order.append(mos)
        self.order = [self.dummies[0]] + order + [self.dummies[1]]
        self.unit_height = max(m.height for m in self.units)

    def names(self):
        return " ".join(mos.device["name"] if mos.device else "dummy" for mos in self.order)

    def width(self):
        return sum(m.width for m in self.order) + ROW_GAP * (len(self.order) - 1)

    def draw(self, canvas, channel, x0, y0):
        self.x0, self.y0 = x0, y0
        x = x0
        for mos in self.order:
            mos.x, mos.y = x, y0
            canvas.place(mos.cell, x, y0)
            x += mos.width + ROW_GAP
        self.x1 = x - ROW_GAP

        centres = {}
        for mos in self.units:
            centres.setdefault(tuple(mos.device["nets"][:2]), []).append(mos.x + mos.width / 2)
        middle = (self.units[0].x + self.units[-1].x + self.units[-1].width) / 2
        for nets, xs in centres.items():
            if abs(sum(xs) / len(xs) - middle) > 1e-3:
                raise SystemExit(f"units on {nets} are not centred on the row")
        self.gate_y = (y0 - GATE_BUS + 1.0, y0 + 0.71)
        self.source_y = (self.gate_y[0] - 0.4 - SOURCE_BUS, self.gate_y[0] - 0.4)
        self.drain_y = (y0 + self.unit_height + 0.5, y0 + self.unit_height + 0.5 + DRAIN_BUS)
        self.foot_y = self.drain_y[1] + 1.0
        canvas.rect(M1, x0, y0 - 0.35, self.x1, y0 + 0.35)

        for mos in self.order:
            if mos in self.dummies:
                self.draw_dummy(canvas, mos)
            else:
                self.draw_device(canvas, channel, mos)

        first = min(m.x for m in self.units)
        last = max(m.x + m.width for m in self.units)
        self.bus_x = (first, last)
        canvas.rect(M2, first, self.gate_y[0], last, self.gate_y[1])
        canvas.rect(M3, first, self.source_y[0], last, self.source_y[1])
        canvas.rect(M3, first, self.drain_y[0], last, self.drain_y[1])

    def straps(self, mos):
        px0, px1 = mos.pads[0][0], mos.pads[0][2]
        if not mos.m2_pads:
            # source at the left end of the strips, drain at the right end
            width = end_contact_width()
            if 2 * width + 1.0 > px1 - px0:
                raise SystemExit(f"{mos.device['name']}: fingers too short for end contacts")
            return (mos.x + px0, mos.x + px0 + width), (mos.x + px1 - width, mos.x + px1)
        width = (px1 - px0 - 0.3) / 2
        return (mos.x + px0, mos.x + px0 + width), (mos.x + px1 - width, mos.x + px1)

    def draw_end_contacts(self, canvas, mos, pads, x0, x1):
        """Via1 and Via2 stacks on the ends of bare Metal1 strips, each under a
        Metal2 stub no longer than the strap above it, as the PCell's own pads
        but over the strap's width only."""
        size, space, margin = VIA_RULE[(19, 0)]
        for pad in pads:
            yc = mos.y + (pad[1] + pad[3]) / 2
            canvas.rect(M2, x0, yc - 0.1, x1, yc + 0.1)
            for index in range(END_VIAS):
                vx = x0 + margin + index * (size + space)
                for layer in ((19, 0), (29, 0)):
                    canvas.rect(layer, snap(vx), snap(yc - size / 2), snap(vx + size), snap(yc + size / 2))

    def draw_device(self, canvas, channel, mos):
        drain, gate, source = mos.device["nets"][:3]
        (sx0, sx1), (dx0, dx1) = self.straps(mos)
        y = mos.y
        fx0, fy0, fx1, fy1 = mos.frame

        for pads, (ax0, ax1), net, bus in ((mos.source_pads, (sx0, sx1), source, self.source),
                                           (mos.drain_pads, (dx0, dx1), drain, self.drain)):
            if mos.m2_pads:
                for pad in pads:
                    canvas.via_row((29, 0), ax0, ax1, y + (pad[1] + pad[3]) / 2)
            else:
                self.draw_end_contacts(canvas, mos, pads, ax0, ax1)
            low, high = y + pads[0][1] - 0.1, y + pads[-1][3] + 0.1
            if net == bus and bus == self.source:
                canvas.rect(M3, ax0, self.source_y[0], ax1, high)
            elif net == bus:
                canvas.rect(M3, ax0, low, ax1, self.drain_y[1])
            else:
                canvas.rect(M3, ax0, low, ax1, high)
                xc = (ax0 + ax1) / 2
                canvas.vias((49, 0), xc - 0.15, high - 0.4, xc + 0.15, high)
                canvas.rect(M4, xc - 0.15, high - 0.4, xc + 0.15, self.foot_y + 0.15)
                self.foot(canvas, channel, net, xc)

        if gate == self.gate:
            canvas.rect(M2, mos.x + fx0, y + fy0 - 0.1, mos.x + fx1, y + fy0 + 0.3)
            canvas.via_row((19, 0), mos.x + fx0 + 0.3, mos.x + fx1 - 0.3, y + fy0 + 0.15)
        else:
            # The gate escapes at the top left, into the gap beside the device.
            xg = mos.x - 0.2
            canvas.rect(M2, xg - 0.15, y + fy1 - 0.3, mos.x + fx1, y + fy1)
            canvas.via_row((19, 0), mos.x + fx0 + 0.3, mos.x + fx1 - 0.3, y + fy1 - 0.15)
            canvas.rect(M3, xg - 0.15, y + fy1 - 0.45, xg + 0.15, y + fy1 + 0.15)
            canvas.via_at((29, 0), xg, y + fy1 - 0.15)
            canvas.via_at((49, 0), xg, y + fy1 - 0.15)
            canvas.rect(M4, xg - 0.15, y + fy1 - 0.35, xg + 0.15, self.foot_y + 0.15)
            self.foot(canvas, channel, gate, xg)

    def foot(self, canvas, channel, net, x):
        canvas.rect(M3, x - 0.15, self.foot_y - 0.15, x + 0.15, self.foot_y + 0.15)
        canvas.vias((49, 0), x - 0.15, self.foot_y - 0.15, x + 0.15, self.foot_y + 0.15)
        channel.stub(net, x, self.foot_y, "below")

    def draw_dummy(self, canvas, mos):
        x, y = mos.x, mos.y
        fx0, fy0, fx1, fy1 = mos.frame
        rx0 = mos.ring_bottom[0]
        for pad in mos.pads:
            canvas.rect(M1, x + fx0 + 0.1, y + pad[1] - 0.04, x + pad[0] + 0.3, y + pad[3] + 0.04)
        canvas.rect(M1, x + rx0 + 0.1, y + (fy0 + fy1) / 2 - 0.2, x + fx0 + 0.2, y + (fy0 + fy1) / 2 + 0.2)


# ---------------------------------------------------------------- bias devices

def draw_bias_mos(canvas, channel, mos, x, y, side="above"):
    canvas.place(mos.cell, x, y)
    drain, gate, source, bulk = mos.device["nets"]
    fx0, fy0, fx1, fy1 = mos.frame
    rx0, ry0, rx1, ry1 = mos.ring_top
    legs = {"source": (x - 0.5, source), "gate": (x - 1.1, gate),
            "bulk": (x - 1.7, bulk), "drain": (x + mos.width + 0.5, drain)}

    for pad in mos.source_pads:
        canvas.rect(M2, legs["source"][0] - 0.15, y + pad[1], x + pad[0] + 0.3, y + pad[3])
        canvas.via_at((29, 0), legs["source"][0], y + (pad[1] + pad[3]) / 2)
    for pad in mos.drain_pads:
        canvas.rect(M2, x + pad[2] - 0.3, y + pad[1], legs["drain"][0] + 0.15, y + pad[3])
        canvas.via_at((29, 0), legs["drain"][0], y + (pad[1] + pad[3]) / 2)

    canvas.rect(M2, legs["gate"][0] - 0.15, y + fy1 - 0.3, x + fx1, y + fy1)
    canvas.via_row((19, 0), x + fx0 + 0.3, x + fx1 - 0.3, y + fy1 - 0.15)
    canvas.via_at((29, 0), legs["gate"][0], y + fy1 - 0.15)
    canvas.rect(M2, legs["bulk"][0] - 0.15, y + ry0, x + rx1, y + ry1)
    canvas.via_row((19, 0), x + rx0 + 0.3, x + rx1 - 0.3, y + (ry0 + ry1) / 2)
    canvas.via_at((29, 0), legs["bulk"][0], y + (ry0 + ry1) / 2)

    if side == "above":
        ends = {"source": y + mos.source_pads[-1][3] - 0.15, "drain": y + mos.drain_pads[-1][3] - 0.15,
                "gate": y + fy1 - 0.15, "bulk": y + ry1 - 0.15}
    else:
        ends = {"source": y + (mos.source_pads[0][1] + mos.source_pads[0][3]) / 2,
                "drain": y + (mos.drain_pads[0][1] + mos.drain_pads[0][3]) / 2,
                "gate": y + fy1 - 0.15, "bulk": y + (ry0 + ry1) / 2}
    for leg, (xs, net) in legs.items():
        channel.stub(net, xs, ends[leg], side)


def resistor_pads(cell, rotation):
    pads = []
    for x0, y0, x1, y1, _ in boxes(cell, M1):
        corners = [(x0, y0), (x1, y1)]
        if rotation:
            corners = [(-py, px) for px, py in corners]
        xs, ys = zip(*corners)
        pads.append((min(xs), min(ys), max(xs), max(ys)))
    return sorted(pads)


def resistor_cell(device):
    p = device["params"]
    return pcell("rppd", w=p["w"], l=p["l"], b=p.get("b", "0"))


def draw_bias_resistor(canvas, channel, device, cell, x, y):
    pads = resistor_pads(cell, True)
    left = min(p[0] for p in pads)
    bottom = min(p[1] for p in pads)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    ox, oy = x + by1, y - bx0
    canvas.place(cell, ox, oy, rotation=math.pi / 2)
    for (px0, py0, px1, py1), net in zip(pads, device["nets"][:2]):
        px0, px1, py0, py1 = px0 + ox, px1 + ox, py0 + oy, py1 + oy
        xc = (px0 + px1) / 2
        canvas.rect(M2, px0 - 0.1, py0, px1 + 0.1, py1)
        canvas.vias((19, 0), px0, py0, px1, py1)
        canvas.via_at((29, 0), xc, (py0 + py1) / 2)
        channel.stub(net, xc, (py0 + py1) / 2, "above")
    return by1 - by0


def split_tall(device):
    """Parallel parts of at most BIAS_HEIGHT each, which LVS merges again."""
    whole = Mos(device)
    fingers = int(device["params"].get("ng", "1"))
    if whole.height <= BIAS_HEIGHT or fingers == 1:
        return [whole]
    pitch = (whole.height - 2.8) / fingers
    per_part = max(1, int((BIAS_HEIGHT - 2.8) / pitch))
    parts = math.ceil(fingers / per_part)
    finger_w = micron(device["params"]["w"]) / fingers
    split = []
    for index in range(parts):
        count = fingers // parts + (1 if index < fingers % parts else 0)
        params = dict(device["params"], w=f"{finger_w * count:.3f}u", ng=str(count))
        split.append(Mos(dict(device, params=params)))
    return split


def bias_zones(width, x):
    return [x - 1.7, x - 1.1, x - 0.5, x + width + 0.5]


def place_free(x, stubs_x, width):
    while True:
        legs = bias_zones(width, x)
        if not any(abs(s - leg) < STUB + 0.35 for s in stubs_x for leg in legs):
            return x
        x += 0.5


# ---------------------------------------------------------------- core

def build():
    import gdstk

    ports, devices = flat_devices()
    by_name = {d["name"]: d for d in devices}
    canvas = Canvas(gdstk, "lna_core")
    channel = Channel()

    def pick(rule):
        units = [d for d in devices if d["block"] == rule["block"] and re.match(rule["units"], d["name"])]
        replicas = [d for d in devices if d["block"] == "lna_bias" and re.match(rule["replica"], d["name"])]
        return units, replicas

    m1_units, m1_replicas = pick(ROW_M1)
    m2_units, m2_replicas = pick(ROW_M2)
    rows = {id(d) for d in m1_units + m1_replicas + m2_units + m2_replicas}
    bias_mos = [d for d in devices if "sg13_lv_" in d["model"] and id(d) not in rows]
    bias_res = [d for d in devices if d["model"] == "rppd" and d["name"] not in PLACED | OPTIONAL]
    missing = PLACED - set(by_name)
    if missing:
        raise SystemExit(f"netlist lacks {sorted(missing)}")
    others = [d for d in devices if d["model"] not in ("rppd", "cap_cmim") and "sg13_lv_" not in d["model"]]
    if others:
        raise SystemExit(f"no PCell for {[d['name'] for d in others]}")

    def cap(name):
        p = by_name[name]["params"]
        cell = pcell("cmim", w=p["w"], l=p["l"])
        return cell, micron(p["w"]), micron(p["l"])

    # M2's units, on d2 and s2, are contacted at the ends of their strips.
    row1, row2 = Row(m1_units, m1_replicas), Row(m2_units, m2_replicas, end_contacts=True)
    cin, cin_w, cin_l = cap("xcin")
    cex, cex_w, cex_l = cap("xcex") if "xcex" in by_name else (None, 0.0, 0.0)
    cd1, cd1_w, cd1_l = cap("xcd1")
    cs2, cs2_w, cs2_l = cap("xcs2")
    cbyp, cbyp_w, cbyp_l = cap("xcbyp")
    ct, ct_w, ct_l = cap("xct")
    cc, cc_w, cc_l = cap("xcc")
    rdeq = resistor_cell(by_name["xrdeq"])

    # ------------------------------------------------------------ heights
    low = EDGE + 1.0
    bus_depth = 4.0 + GATE_BUS + SOURCE_BUS
    y_row = low + max(cin_l + 0.6, cbyp_l + 0.6, cex_l + 6.0, max(cd1_l, cs2_l) - 2.0 - bus_depth) + bus_depth

    # ------------------------------------------------------------ input: Cin, Cex, M1
    x1 = EDGE + 4.0
    row1.draw(canvas, channel, x1, y_row)
    canvas.place(cin, x1, low)
    canvas.rect(TM1, x1 + cin_w / 2 - 2.5, 0, x1 + cin_w / 2 + 2.5, low + 2.0)
    canvas.label("lg", TM1, x1 + cin_w / 2, 0.8)

    canvas.rect(M5, x1 - 4.0, low, x1, row1.gate_y[1])
    canvas.rect(M2, x1 - 3.5, row1.gate_y[0], row1.bus_x[0], row1.gate_y[1])
    canvas.stack(x1 - 3.5, row1.gate_y[0], x1 - 1.4, row1.gate_y[1], M2, M5)
    channel.stub(row1.gate, x1 - 2.45, row1.gate_y[1] - 0.2, "below")

    # Cex's top plate reaches back over a tongue of Cin's bottom plate, clear of Cin's top plate.
    cex_x = x1 + cin_w + 4.2
    ls_x = cex_x
    if cex is not None:
        cex_y = min(row1.source_y[0] - 4.0 - cex_l, low + cin_l - cex_l)
        if cex_y < low:
            raise SystemExit("no room for Cex under the M1 row")
        canvas.place(cex, cex_x, cex_y)
        canvas.rect(M5, x1 + cin_w, cex_y + 1, x1 + cin_w + 2.8, cex_y + cex_l - 1)
        canvas.rect(TM1, x1 + cin_w + 1.7, cex_y + 1, cex_x + 2, cex_y + cex_l - 1)
        canvas.vias((125, 0), x1 + cin_w + 1.7, cex_y + 1, x1 + cin_w + 3.0, cex_y + cex_l - 1)
        ls_x = cex_x + cex_w + 2.0
        canvas.rect(M5, cex_x + cex_w, cex_y, ls_x + STRAP, cex_y + cex_l / 2)
        canvas.vias((125, 0), ls_x, cex_y, ls_x + STRAP, cex_y + cex_l / 2)
    canvas.rect(TM1, ls_x, 0, ls_x + STRAP, row1.source_y[1])
    canvas.stack(ls_x, row1.source_y[0], ls_x + STRAP, row1.source_y[1], M3, TM1)
    canvas.label("ls", TM1, ls_x + STRAP / 2, 0.8)
    if ls_x + STRAP > row1.bus_x[1]:
        raise SystemExit("M1 row too short for the ls strap")

    # ------------------------------------------------------------ interstage: Cd1, Cs2
    # Each plate top sits 2 um over the row, where the row's vss strap is stacked down to it.
    cd1_y, cs2_y = y_row + 2.0 - cd1_l, y_row + 2.0 - cs2_l
    cd1_x = row1.x1 + 2.0
    canvas.place(cd1, cd1_x, cd1_y)
    d1_x = cd1_x + cd1_w + 2.0
    s2_x = d1_x + STRAP + 2.0
    cs2_x = s2_x + STRAP + 2.0
    x2 = cs2_x + cs2_w + 3.0

    canvas.rect(M1, row1.x1, y_row - 0.35, cd1_x + 3.0, y_row + 0.35)
    canvas.stack(cd1_x + 1.0, y_row - 0.35, cd1_x + 3.0, y_row + 0.35, M1, M5)
    canvas.rect(M1, row1.x1 + 0.6, y_row - 0.35, row1.x1 + 1.2, row1.foot_y)
    canvas.stack(row1.x1 + 0.6, row1.foot_y - 0.6, row1.x1 + 1.2, row1.foot_y, M1, M3)
    channel.stub("vss", row1.x1 + 0.9, row1.foot_y - 0.3, "below")

    canvas.rect(M3, row1.bus_x[1] - 1, row1.drain_y[0], d1_x + STRAP, row1.drain_y[1])
    canvas.stack(d1_x, row1.drain_y[0], d1_x + STRAP, row1.drain_y[1], M3, TM1)
    canvas.rect(TM1, d1_x, 0, d1_x + STRAP, row1.drain_y[1])
    canvas.rect(TM1, cd1_x + cd1_w - 2, cd1_y + 3, d1_x + 1, cd1_y + cd1_l - 3)
    canvas.label("d1", TM1, d1_x + STRAP / 2, 0.8)

    canvas.place(cs2, cs2_x, cs2_y)
    canvas.rect(TM1, s2_x, 0, s2_x + STRAP, y_row - GATE_BUS + 0.6)
    canvas.rect(TM1, s2_x + 1, cs2_y + 3, cs2_x + 2, cs2_y + cs2_l - 3)
    canvas.label("s2", TM1, s2_x + STRAP / 2, 0.8)

    # ------------------------------------------------------------ cascode: M2, Cbyp
    row2.draw(canvas, channel, x2, y_row)
    canvas.rect(M3, s2_x, row2.source_y[0], row2.bus_x[0] + 1, row2.source_y[1])
    canvas.stack(s2_x, row2.source_y[0], s2_x + STRAP, row2.source_y[1], M3, TM1)

    canvas.rect(M1, cs2_x + cs2_w - 3.0, y_row - 0.35, x2, y_row + 0.35)
    canvas.stack(cs2_x + cs2_w - 3.0, y_row - 0.35, cs2_x + cs2_w - 1.0, y_row + 0.35, M1, M5)
    canvas.rect(M1, x2 - 2.6, y_row - 0.35, x2 - 2.0, row2.foot_y)
    canvas.stack(x2 - 2.6, row2.foot_y - 0.6, x2 - 2.0, row2.foot_y, M1, M3)
    channel.stub("vss", x2 - 2.3, row2.foot_y - 0.3, "below")
    canvas.rect(M2, x2 - 1.5, row2.gate_y[0], row2.bus_x[0], row2.gate_y[1])
    canvas.rect(M2, x2 - 1.5, row2.gate_y[0], x2 - 1.1, row2.foot_y)
    canvas.rect(M3, x2 - 1.45, row2.foot_y - 0.3, x2 - 1.15, row2.foot_y)
    canvas.vias((29, 0), x2 - 1.45, row2.foot_y - 0.3, x2 - 1.15, row2.foot_y)
    channel.stub(row2.gate, x2 - 1.3, row2.foot_y - 0.15, "below")

    cbyp_x = x2 + 1.0
    canvas.place(cbyp, cbyp_x, low)
    canvas.rect(M5, cs2_x + cs2_w, cs2_y, cbyp_x, min(cs2_y + cs2_l, low + cbyp_l))
    vb2_x = max(row2.x1, cbyp_x + cbyp_w) + 0.5
    canvas.rect(M2, row2.bus_x[1], row2.gate_y[0], vb2_x + STRAP, row2.gate_y[1])
    canvas.stack(vb2_x, row2.gate_y[0], vb2_x + STRAP, row2.gate_y[1], M2, TM1)

    # A Metal4 riser takes vb2 from the bypass straight to the channel, so
    # the gain-step switches see Cbyp without the length of the gate bus.
    riser = vb2_x + STRAP / 2
    canvas.rect(M4, riser - 0.3, row2.gate_y[0], riser + 0.3, row2.foot_y + 0.15)
    row2.foot(canvas, channel, row2.gate, riser)
    canvas.rect(TM1, vb2_x, low + cbyp_l - 8, vb2_x + STRAP, row2.gate_y[1])
    canvas.rect(TM1, cbyp_x + cbyp_w - 4, low + cbyp_l - 8, vb2_x + STRAP, low + cbyp_l - 2)

    # ------------------------------------------------------------ tank: Ct, Rdeq, Cc
    xt = vb2_x + STRAP + 3.0
    canvas.rect(M3, row2.bus_x[1] - 1, row2.drain_y[0], xt + 4, row2.drain_y[1])
    canvas.stack(xt, row2.drain_y[0], xt + 4, row2.drain_y[1], M3, TM1)
    canvas.rect(TM1, xt, 0, xt + 4, row2.drain_y[1])
    canvas.label("d2", TM1, xt + 2, 0.8)

    ct_x = xt + 6.0
    canvas.place(ct, ct_x, low)
    canvas.rect(TM1, xt + 3, low + 3, ct_x + 2, low + ct_l - 3)

    rdeq_pads = resistor_pads(rdeq, False)
    (rx0, ry0), (rx1, ry1) = rdeq.bounding_box()
    rdeq_x, rdeq_y = ct_x + 1.0 - rx0, low + ct_l + 3.0 - ry0
    canvas.place(rdeq, rdeq_x, rdeq_y)
    vdd_pad, d2_pad = sorted(rdeq_pads, key=lambda p: p[1])
    if by_name["xrdeq"]["nets"][:2] != ["vdd", "d2"]:
        raise SystemExit("Rdeq is drawn from vdd at its foot to d2 at its head")
    px0, py0, px1, py1 = (vdd_pad[0] + rdeq_x, vdd_pad[1] + rdeq_y, vdd_pad[2] + rdeq_x, vdd_pad[3] + rdeq_y)
    canvas.stack(px0, py0, px1, py1, M1, M5)
    canvas.rect(M5, px0, low + ct_l, px1, py1)
    px0, py0, px1, py1 = (d2_pad[0] + rdeq_x, d2_pad[1] + rdeq_y, d2_pad[2] + rdeq_x, d2_pad[3] + rdeq_y)
    canvas.stack(px0, py0, px1, py1, M1, M4)
    head = (min(px0, (px0 + px1) / 2 - 1.0), py0 - 1.5, max(px1, (px0 + px1) / 2 + 1.0), py1 + 0.6)
    canvas.stack(head[0], head[1], head[2], head[3], M4, TM1)
    canvas.rect(TM1, xt + 2, head[1], head[2], head[3])

    vdd_x = ct_x + ct_w + 1.0
    canvas.rect(M5, ct_x + ct_w - 2, low + ct_l - 2, vdd_x + 1.0, low + ct_l + 0.6)
    canvas.stack(vdd_x - 0.3, low + ct_l - 0.4, vdd_x + 0.3, low + ct_l + 0.2, M3, M5)
    channel.stub("vdd", vdd_x, low + ct_l - 0.1, "below")

    cc_x = vdd_x + 4.0
    canvas.place(cc, cc_x, low)
    canvas.rect(TM1, ct_x + ct_w - 2, low + 3, cc_x + 2, low + ct_l - 3)
    right = cc_x + cc_w + 5.0
    canvas.rect(M5, cc_x + cc_w, low + cc_l / 2 - 4, right, low + cc_l / 2 + 4)
    canvas.rect(TM1, cc_x + cc_w + 2.0, low + cc_l / 2 - 4, right, low + cc_l / 2 + 4)
    canvas.vias((125, 0), cc_x + cc_w + 2.0, low + cc_l / 2 - 4, right, low + cc_l / 2 + 4)
    canvas.label("rfout", TM1, right - 0.8, low + cc_l / 2)

    # ------------------------------------------------------------ gain-step switches
    # The transmission gates and pull-downs of vbh and vbl hang under the
    # channel beside d2, over the tank, which keeps the bias row no longer
    # than the capacitors below.
    switches = [d for d in bias_mos if d["block"] == "lna_step" and {"vbh", "vbl"} & set(d["nets"][:3])]
    bias_mos = [d for d in bias_mos if d not in switches]
    hanging = [mos for device in switches for mos in split_tall(device)]
    floor = max(low + cc_l + 0.6, low + ct_l + 0.6, rdeq_y + ry1) + 1.5
    row_tops = [row1.foot_y, row2.foot_y, low + cin_l + 0.6, floor + max((m.height for m in hanging), default=0)]
    y_channel = max(row_tops) + 1.5
    x = xt + 4.0 + 2.5
    for mos in hanging:
        x = place_free(x, [s[1] for s in channel.stubs], mos.width)
        draw_bias_mos(canvas, channel, mos, x, y_channel - 1.0 - mos.height, "below")
        x += mos.width + BIAS_GAP

    # ------------------------------------------------------------ bias devices
    below_x = [s[1] for s in channel.stubs]
    nets = {d["nets"][i] for d in bias_mos + switches for i in range(4)} | {n for d in bias_res for n in d["nets"][:2]}
    nets |= EDGE_PINS
    tracks = nets | {s[0] for s in channel.stubs}
    y_bias = y_channel + len(tracks) * (TRACK + TRACK_SPACE) + len(tracks & WIDE_NETS) * (POWER_TRACK - TRACK) + 2.0

    def place_resistor(device, x):
        cell = resistor_cell(device)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        length = by1 - by0
        while any(abs(s - leg) < STUB + 0.35 for s in below_x for leg in (x + 0.6, x + length - 0.6)):
            x += 1.0
        draw_bias_resistor(canvas, channel, device, cell, x, y_bias)
        return x + length + BIAS_GAP

    # A resistor on a signal node (Rb on g1) comes first, its signal end to
    # the left, over the row's gate stub, so that node's track stays short.
    # Its ends are interchangeable, as LVS takes them. The other resistors
    # follow, and the MOS devices last, where they fit among the stubs that
    # reach down to the rows and the hanging switches.
    front = [d for d in bias_res if SIGNAL_NETS & set(d["nets"][:2])]
    x = EDGE + 4.0
    for device in front:
        first, second = device["nets"][:2]
        if first not in SIGNAL_NETS:
            device = dict(device, nets=[second, first] + device["nets"][2:])
        x = place_resistor(device, x)
    for device in bias_res:
        if device not in front:
            x = place_resistor(device, x)
    for device in bias_mos:
        for mos in split_tall(device):
            x = place_free(x, below_x, mos.width)
            draw_bias_mos(canvas, channel, mos, x, y_bias)
            x += mos.width + BIAS_GAP

    top_channel = channel.draw(canvas, y_channel, EDGE_PINS, 0.0)
    if top_channel > y_bias - 1.0:
        raise SystemExit("channel overlaps the bias devices")

    # ------------------------------------------------------------ finish
    if canvas.labels != set(ports):
        raise SystemExit(f"pins drawn {sorted(canvas.labels)} differ from the ports {ports}")
    (cx0, cy0), (cx1, cy1) = canvas.cell.bounding_box()
    canvas.rows = {"M1": row1.names(), "M2": row2.names()}
    return canvas, (cx0, cy0, cx1, cy1), ports


def write(canvas):
    import gdstk
    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    library.add(canvas.cell, *canvas.children.values())
    GDS_OUT.parent.mkdir(parents=True, exist_ok=True)
    part = GDS_OUT.with_suffix(".part.gds")
    library.write_gds(str(part))
    os.replace(part, GDS_OUT)


def render_png(extent):
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    pixels = f"{1200}x{round(1200 * height / width) + 40}"
    run = subprocess.run([sys.executable, __file__, "--png", pixels], capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"PNG failed:\n{run.stdout}{run.stderr}")


def render_png_process(pixels):
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS_OUT), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    part = PNG_OUT.with_suffix(".part.png")
    width, height = (int(v) for v in pixels.split("x"))
    view.save_image_with_options(str(part), width, height, 0, 0, 0, db.DBox(), False)
    os.replace(part, PNG_OUT)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--pcell":
        make_pcell_process(sys.argv[2], json.loads(sys.argv[3]), sys.argv[4])
        return
    if len(sys.argv) > 1 and sys.argv[1] == "--png":
        render_png_process(sys.argv[2])
        return
    try:
        canvas, extent, ports = build()
        write(canvas)
    except BaseException:
        if GDS_OUT.exists():
            GDS_OUT.unlink()
        raise
    render_png(extent)
    width, height = extent[2] - extent[0], extent[3] - extent[1]
    for row, names in canvas.rows.items():
        print(f"{row} row: {names}")
    print(f"lna_core: {width:.1f} um x {height:.1f} um = {width * height:.0f} um2, written to {GDS_OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
