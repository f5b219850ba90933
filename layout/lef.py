# ----------------------------------------------------------------------------
# lef.py: LEF abstract of lna_core from its GDS
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

ROOT     = Path(__file__).resolve().parent.parent
CELL     = "lna_core"
GDS      = ROOT / "build" / "gds" / "lna_core.gds"
SPICE    = ROOT / "spice" / "lna_core.spice"
LEF_OUT  = ROOT / "build" / "lef" / "lna_core.lef"
TECH_LEF = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
            / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef")

sys.path.insert(0, str(ROOT))

from gazlna import MeasurementError          # noqa: E402
from gazlna.netlist import read_file         # noqa: E402

# ---------------------------------------------------------------- pins

PINS = [("lg",    "INPUT",  "SIGNAL"),
        ("ls",    "INOUT",  "SIGNAL"),
        ("d1",    "INOUT",  "SIGNAL"),
        ("s2",    "INOUT",  "SIGNAL"),
        ("d2",    "INOUT",  "SIGNAL"),
        ("rfout", "OUTPUT", "SIGNAL"),
        ("iref",  "INPUT",  "SIGNAL"),
        ("en",    "INPUT",  "SIGNAL"),
        ("hg",    "INPUT",  "SIGNAL"),
        ("vdd",   "INOUT",  "POWER"),
        ("vss",   "INOUT",  "GROUND")]

# The block may be mirrored, but not turned, so that its rows and straps
# keep the routing layers' preferred directions.
SYMMETRY = "X Y"

# ---------------------------------------------------------------- layers

METALS = {"Metal1":    8,
          "Metal2":    10,
          "Metal3":    30,
          "Metal4":    50,
          "Metal5":    67,
          "TopMetal1": 126,
          "TopMetal2": 134}

# The core draws nothing on TopMetal2, and a wire routed there over it
# would couple into the RF nodes on TopMetal1, so the whole block is
# obstructed on that layer.
BLOCKED = ("TopMetal2",)

METAL_TYPES = (0, 2)           # drawing and pin
LABEL_TYPES = (25, 2)          # pin text
PRECISION   = 1e-4             # um, grid of the gdstk booleans
DECIMALS    = 3                # DATABASE MICRONS 1000


class AbstractError(Exception):
    """The layout cannot give a complete abstract."""


# ---------------------------------------------------------------- tech LEF

def least_spacing(path):
    """Least spacing of each routing layer of the tech LEF, by layer name."""
    if not path.is_file():
        raise AbstractError(f"{path}: tech LEF not found")
    spacing, layer, routing, table = {}, None, False, False
    for raw in path.read_text().splitlines():
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer, routing, table, values = words[1], False, False, []
        elif layer is None:
            continue
        elif words[:2] == ["END", layer]:
            if routing:
                if not values:
                    raise AbstractError(f"{path}: {layer} gives no spacing")
                spacing[layer] = min(values)
            layer = None
        elif words[:2] == ["TYPE", "ROUTING"]:
            routing = True
        elif words[0] == "SPACINGTABLE":
            table = True
        elif words[0] == "SPACING":
            values.append(float(words[1]))
        elif table and words[0] == "WIDTH":
            # the first row and column hold the narrowest line at the shortest run
            values.append(float(words[2]))
            table = False
    missing = sorted(set(METALS) - set(spacing))
    if missing:
        raise AbstractError(f"{path}: no routing layer {', '.join(missing)}")
    return spacing


# ---------------------------------------------------------------- geometry

def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def rectangles(polygons):
    """Rectangles that tile the polygons, and the pieces that are no rectangle."""
    polygons = merged(polygons)
    xs = sorted({round(float(x), 6) for polygon in polygons for x, _ in polygon.points})
    sections = gdstk.slice(polygons, xs[1:-1], "x", precision=PRECISION) if len(xs) > 2 else [polygons]
    strips = []
    for section in sections:
        for piece in section:
            (x0, y0), (x1, y1) = piece.bounding_box()
            strips.append((piece, (x0, y0, x1, y1)))
    boxes, others = [], []
    for piece, box in strips:
        if math.isclose(piece.area(), (box[2] - box[0]) * (box[3] - box[1]), rel_tol=1e-9, abs_tol=PRECISION ** 2):
            boxes.append(tuple(round(value, DECIMALS) for value in box))
        else:
            others.append(piece)

    # strips of one height side by side become one rectangle
    boxes.sort(key=lambda b: (b[1], b[3], b[0]))
    joined = []
    for box in boxes:
        last = joined[-1] if joined else None
        if last and last[1] == box[1] and last[3] == box[3] and abs(last[2] - box[0]) < PRECISION:
            joined[-1] = (last[0], last[1], box[2], last[3])
        else:
            joined.append(box)
    joined.sort(key=lambda b: (b[0], b[1]))
    return joined, others


def bounds(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


def metal_of(cell):
    """Merged metal of the flattened cell, by LEF layer name."""
    flat = cell.copy(cell.name + "_flat").flatten()
    shapes = {name: [] for name in METALS}
    layers = {number: name for name, number in METALS.items()}
    for polygon in flat.polygons:
        if polygon.layer in layers and polygon.datatype in METAL_TYPES:
            shapes[layers[polygon.layer]].append(polygon)
    return {name: merged(polygons) for name, polygons in shapes.items() if polygons}


# ---------------------------------------------------------------- pins and obstructions

def port_names(spice, cell):
    try:
        subckts = read_file(spice)
    except MeasurementError as error:
        raise AbstractError(str(error)) from None
    if cell not in subckts:
        raise AbstractError(f"{spice}: no .subckt {cell}")
    ports = subckts[cell].ports
    table = [pin for pin, _, _ in PINS]
    for port in ports:
        if port not in table:
            raise AbstractError(f"port {port} of {cell} is not in the pin table")
    for pin in table:
        if pin not in ports:
            raise AbstractError(f"pin {pin} of the table is no port of {cell}")
    return ports


def pin_shapes(cell, ports, metal):
    """Metal pieces under each port's labels, by port and layer."""
    layers = {number: name for name, number in METALS.items()}
    shapes = {port: {} for port in ports}
    owner = {}
    for label in cell.labels:
        if label.text not in shapes:
            raise AbstractError(f"label {label.text} names no port of {cell.name}")
        x, y = label.origin
        where = f"label {label.text} at ({x:g}, {y:g}) on {label.layer}/{label.texttype}"
        if label.layer not in layers or label.texttype not in LABEL_TYPES:
            raise AbstractError(f"{where} is not a metal pin text")
        layer = layers[label.layer]
        pieces = [index for index, polygon in enumerate(metal.get(layer, []))
                  if gdstk.inside([label.origin], [polygon])[0]]
        if not pieces:
            raise AbstractError(f"{where} has no {layer} under it")
        for index in pieces:
            other = owner.setdefault((layer, index), label.text)
            if other != label.text:
                raise AbstractError(f"labels {other} and {label.text} lie on one piece of {layer}")
            shapes[label.text].setdefault(layer, {})[index] = metal[layer][index]
    for port in ports:
        if not shapes[port]:
            raise AbstractError(f"port {port} of {cell.name} has no label")
    return {port: {layer: list(pieces.values()) for layer, pieces in by_layer.items()}
            for port, by_layer in shapes.items()}


def obstructions(metal, pins, spacing):
    """Each layer's metal bounds, less its pins and their spacing, with all other metal kept."""
    # The layer's least spacing is kept clear around each pin, so that a
    # router can land on the pin without a spacing error against the OBS.
    found = {}
    for layer, polygons in metal.items():
        own = [polygon for by_layer in pins.values() for polygon in by_layer.get(layer, [])]
        region = [gdstk.rectangle(*bounds(polygons))]
        if own:
            keep_out = gdstk.offset(own, spacing[layer], join="miter", precision=PRECISION)
            region = gdstk.boolean(region, keep_out, "not", precision=PRECISION)
            others = gdstk.boolean(polygons, own, "not", precision=PRECISION)
            region = merged(region + others)
        if region:
            found[layer] = region
    return found


# ---------------------------------------------------------------- LEF text

def number(value):
    return f"{value:.{DECIMALS}f}"


def shape_lines(shapes, indent):
    boxes, others = shapes
    lines = [f"{indent}RECT {' '.join(number(v) for v in box)} ;" for box in boxes]
    for piece in others:
        points = " ".join(f"{number(x)} {number(y)}" for x, y in piece.points)
        lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(cell_name, extent, pins, obs, source):
    """obs holds each layer's rectangles and other pieces."""
    x0, y0, x1, y1 = extent
    lines = [f"# Generated by layout/lef.py from {source}. Do not edit.",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {cell_name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  ORIGIN {number(0.0 - x0)} {number(0.0 - y0)} ;",
             f"  SIZE {number(x1 - x0)} BY {number(y1 - y0)} ;",
             f"  SYMMETRY {SYMMETRY} ;"]

    for name, direction, use in PINS:
        lines += [f"  PIN {name}",
                  f"    DIRECTION {direction} ;",
                  f"    USE {use} ;",
                  "    PORT"]
        for layer in METALS:
            if layer in pins[name]:
                lines.append(f"      LAYER {layer} ;")
                lines += shape_lines(rectangles(pins[name][layer]), "        ")
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    for layer in METALS:
        if layer in obs:
            lines.append(f"    LAYER {layer} ;")
            lines += shape_lines(obs[layer], "      ")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- main

def build(gds, spice, tech_lef):
    if not gds.is_file():
        raise AbstractError(f"{gds}: GDS not found")
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if CELL not in cells:
        raise AbstractError(f"{gds}: no cell {CELL}")
    cell = cells[CELL]

    ports = port_names(spice, CELL)
    spacing = least_spacing(tech_lef)
    metal = metal_of(cell)
    pins = pin_shapes(cell, ports, metal)
    obs = {layer: rectangles(region) for layer, region in obstructions(metal, pins, spacing).items()}

    (x0, y0), (x1, y1) = cell.bounding_box()
    for layer in BLOCKED:
        if layer not in obs:
            obs[layer] = ([(x0, y0, x1, y1)], [])
    return lef_text(CELL, (x0, y0, x1, y1), pins, obs, shown(gds)), (x1 - x0, y1 - y0), obs


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of lna_core from its GDS")
    parser.add_argument("--gds",   type=Path, default=GDS)
    parser.add_argument("--spice", type=Path, default=SPICE)
    parser.add_argument("--tech",  type=Path, default=TECH_LEF)
    parser.add_argument("--out",   type=Path, default=LEF_OUT)
    args = parser.parse_args(argv)

    # A LEF left from an earlier layout would stand in for the one that failed, so it goes first.
    if args.out.exists():
        args.out.unlink()
    try:
        text, size, obs = build(args.gds.resolve(), args.spice, args.tech)
    except AbstractError as error:
        print(f"lef.py: {error}, no LEF written", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    part = args.out.with_suffix(".part")
    part.write_text(text)
    os.replace(part, args.out)
    counts = ", ".join(f"{layer} {len(boxes) + len(others)}" for layer, (boxes, others) in obs.items())
    print(f"{CELL}: {size[0]:.3f} um x {size[1]:.3f} um, {len(PINS)} pins, OBS shapes {counts}, "
          f"written to {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
