#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ldo_top import PIN_DEPTH, PINS, POWER_PINS, TRIM  # noqa: E402

GRID_NM = 5
CELL = "ldo_top"
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
DIRECTION = {
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VOUT": ("OUTPUT", "POWER"),
    "VSENSE": ("INPUT", "ANALOG"), "VREF": ("INPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"),
    "PD": ("INPUT", "SIGNAL"), "BIAS_EN": ("INPUT", "SIGNAL"), "SS_RELEASE": ("INPUT", "SIGNAL"),
    "PG_RAW": ("OUTPUT", "SIGNAL"),
} | {net: ("INPUT", "SIGNAL") for net in TRIM}

# OBSTRUCTIONS
# layer, GDS layer, least space (um). Each layer is blocked where the macro draws on it, grown by its
# spacing and rounded out to a grid, so a chip's router and grid can use the rest.
OBSTRUCTED = [("Metal1", (8, 0), 0.18), ("Metal2", (10, 0), 0.21), ("Metal3", (30, 0), 0.21),
              ("Metal4", (50, 0), 0.21), ("Metal5", (67, 0), 0.21), ("TopMetal1", (126, 0), 1.64)]
OBSTRUCTION_GRID = 2.0

# ANTENNA
# conductors from diffusion and poly up to TopMetal2, joined through their cuts; a poly resistor's body
# (PolyRes) does not join its two heads
ACTIV, GATPOLY, CONT, POLYRES = (1, 0), (5, 0), (6, 0), (128, 0)
CONDUCTORS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]


def inward(box):
    """The box shrunk onto the manufacturing grid."""
    def up(value):
        return -(-round(value * 1000) // GRID_NM) * GRID_NM / 1000

    def down(value):
        return (round(value * 1000) // GRID_NM) * GRID_NM / 1000
    return db.DBox(up(box.left), up(box.bottom), down(box.right), down(box.top))


def labelled(layout, cell, metal, text, names):
    """{net: [wire, ...]}: the wires of `metal` in the top cell under each label of `names`."""
    found = {}
    wires = [shape.dbox for shape in cell.shapes(layout.layer(*metal)).each()]
    for shape in cell.shapes(layout.layer(*text)).each():
        if not shape.is_text() or shape.text_string not in names:
            continue
        x, y = shape.dtext.x, shape.dtext.y
        found.setdefault(shape.text_string, []).extend(
            wire for wire in wires if wire.left <= x <= wire.right and wire.bottom <= y <= wire.top)
    return found


def pins(layout, cell):
    """Each signal port: the Metal4 wire under its label, cut to the strip along the bottom edge. Each
    supply: the TopMetal1 straps under its labels, whole."""
    found = {}
    frame = cell.dbbox()
    for net, under in labelled(layout, cell, METAL4, METAL4_TEXT, PINS).items():
        edge = [wire for wire in under if wire.bottom == frame.bottom]
        if len(edge) != 1:
            raise SystemExit(f"lef: port {net} has {len(edge)} wires at the edge under its label")
        wire = edge[0]
        found[net] = [inward(db.DBox(wire.left, wire.bottom, wire.right, wire.bottom + PIN_DEPTH))]
    for net, under in labelled(layout, cell, TOPMETAL1, TOPMETAL1_TEXT, POWER_PINS).items():
        straps = [wire for wire in under if wire.bottom == frame.bottom and wire.top == frame.top]
        if not straps:
            raise SystemExit(f"lef: supply {net} has no strap from edge to edge under its label")
        found[net] = [inward(wire) for wire in straps]
    missing = sorted(set(PINS + POWER_PINS) - set(found))
    if missing:
        raise SystemExit(f"lef: no pin for {', '.join(missing)}")
    return found


def obstructions(layout, cell, boxes):
    """{layer: [DBox, ...]} in the cell's own coordinates."""
    dbu = layout.dbu
    frame = cell.bbox()
    step = round(OBSTRUCTION_GRID / dbu)
    grid = db.Region()
    grid.merged_semantics = False
    for x in range(frame.left, frame.right, step):
        for y in range(frame.bottom, frame.top, step):
            grid.insert(db.Box(x, y, x + step, y + step))

    blocked = {}
    for name, gds, space in OBSTRUCTED:
        index = layout.find_layer(*gds)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region = region.merged().sized(round(space / dbu))

        # grid squares that the grown shapes touch, cut to the frame
        area = (grid.interacting(region) & db.Region(frame)).merged()
        for net, pin_boxes in boxes.items():
            layer = "TopMetal1" if net in POWER_PINS else "Metal4"
            if layer == name:
                for pin in pin_boxes:
                    area -= db.Region(pin.to_itype(dbu))
        rectangles = area.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        blocked[name] = sorted((polygon.bbox().to_dtype(dbu) for polygon in rectangles.each()),
                               key=lambda box: (box.bottom, box.left))
    return blocked


def antenna(layout, cell, boxes):
    """{net: (gate area, diffusion area)} in um2 for each signal port."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(gds, name):
        index = layout.find_layer(*gds)
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    activ, poly, resistor = layer(ACTIV, "activ"), layer(GATPOLY, "poly"), layer(POLYRES, "polyres")
    contact = layer(CONT, "cont")
    conductor = poly - resistor
    diffusion = activ - poly
    l2n.register(conductor, "conductor")
    l2n.register(diffusion, "diffusion")
    metals = [layer(gds, f"metal{index}") for index, gds in enumerate(CONDUCTORS)]
    cuts = [layer(gds, f"cut{index}") for index, gds in enumerate(CUTS)]
    for region in [conductor, diffusion, contact] + metals + cuts:
        l2n.connect(region)
    l2n.connect(contact, conductor)
    l2n.connect(contact, diffusion)
    l2n.connect(contact, metals[0])
    for below, cut, above in zip(metals, cuts, metals[1:]):
        l2n.connect(below, cut)
        l2n.connect(cut, above)
    l2n.extract_netlist()

    gate = activ & poly
    dbu = layout.dbu
    found = {}
    for net, pin_boxes in boxes.items():
        if net in POWER_PINS:
            continue
        center = pin_boxes[0].center()
        probe = l2n.probe_net(metals[3], db.DPoint(center.x, center.y))
        if probe is None:
            raise SystemExit(f"lef: no net under pin {net}")
        gates = (l2n.shapes_of_net(probe, conductor, True) & gate).merged()
        drains = l2n.shapes_of_net(probe, diffusion, True).merged()
        found[net] = (gates.area() * dbu * dbu, drains.area() * dbu * dbu)
    return found


def write(gds, target):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    if cell is None:
        raise SystemExit(f"lef: no cell {CELL} in {gds}")
    frame = cell.dbbox()
    if frame.left != 0 or frame.bottom != 0:
        raise SystemExit(f"lef: {CELL} must have its origin at its lower left corner")
    boxes = pins(layout, cell)
    areas = antenna(layout, cell, boxes)

    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {CELL}", "  CLASS BLOCK ;",
             f"  FOREIGN {CELL} 0.000 0.000 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {frame.width():.3f} BY {frame.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net in POWER_PINS + PINS:
        direction, use = DIRECTION[net]
        layer = "TopMetal1" if net in POWER_PINS else "Metal4"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in areas:
            gate, diffusion = areas[net]
            if gate > 0:
                lines.append(f"    ANTENNAGATEAREA {gate:.4f} LAYER Metal4 ;")
            if diffusion > 0:
                lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal4 ;")
        lines += ["    PORT", f"      LAYER {layer} ;"]
        lines += [f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;" for box in boxes[net]]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for layer, rectangles in obstructions(layout, cell, boxes).items():
        if not rectangles:
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;" for box in rectangles]
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    Path(target).write_text("\n".join(lines))


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])
