#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ldo_top import PIN_DEPTH, PINS  # noqa: E402

GRID_NM = 5
CELL = "ldo_top"
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
OBSTRUCTED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
DIRECTION = {
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "VOUT": ("OUTPUT", "ANALOG"),
    "VSENSE": ("INPUT", "ANALOG"), "VREF": ("INPUT", "ANALOG"), "IBIAS": ("INPUT", "ANALOG"),
    "PD": ("INPUT", "SIGNAL"), "BIAS_EN": ("INPUT", "SIGNAL"), "SS_RELEASE": ("INPUT", "SIGNAL"),
    "PG_RAW": ("OUTPUT", "SIGNAL"),
}


def inward(box):
    """The box shrunk onto the manufacturing grid."""
    def up(value):
        return -(-round(value * 1000) // GRID_NM) * GRID_NM / 1000

    def down(value):
        return (round(value * 1000) // GRID_NM) * GRID_NM / 1000
    return db.DBox(up(box.left), up(box.bottom), down(box.right), down(box.top))


def pins(layout, cell):
    """Each labelled port: the Metal4 wire under its label, cut to the strip along the bottom edge."""
    found = {}
    wires = [shape.dbox for shape in cell.shapes(layout.layer(*METAL4)).each()]
    for shape in cell.shapes(layout.layer(*METAL4_TEXT)).each():
        if not shape.is_text() or shape.text_string not in PINS:
            continue
        x, y = shape.dtext.x, shape.dtext.y
        under = [wire for wire in wires if wire.left <= x <= wire.right and wire.bottom <= y <= wire.top]
        edge = [wire for wire in under if wire.bottom == cell.dbbox().bottom]
        if len(edge) != 1:
            raise SystemExit(f"lef: port {shape.text_string} has {len(edge)} wires at the edge under its label")
        wire = edge[0]
        found[shape.text_string] = inward(db.DBox(wire.left, wire.bottom, wire.right, wire.bottom + PIN_DEPTH))
    missing = sorted(set(PINS) - set(found))
    if missing:
        raise SystemExit(f"lef: no pin for {', '.join(missing)}")
    return found


def write(gds, target):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    if cell is None:
        raise SystemExit(f"lef: no cell {CELL} in {gds}")
    frame = cell.dbbox()
    shift = db.DVector(-frame.left, -frame.bottom)
    frame = frame.moved(shift)
    boxes = {net: box.moved(shift) for net, box in pins(layout, cell).items()}

    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {CELL}", "  CLASS BLOCK ;",
             f"  FOREIGN {CELL} {-shift.x:.3f} {-shift.y:.3f} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {frame.width():.3f} BY {frame.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net in PINS:
        box = boxes[net]
        direction, use = DIRECTION[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER Metal4 ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;",
                  "    END", f"  END {net}"]

    # OBSTRUCTIONS
    # every routing layer that the macro uses, whole, but for the pin strip on Metal4
    lines.append("  OBS")
    for layer in OBSTRUCTED:
        bottom = PIN_DEPTH if layer == "Metal4" else 0.0
        lines += [f"    LAYER {layer} ;",
                  f"      RECT 0.000 {bottom:.3f} {frame.width():.3f} {frame.height():.3f} ;"]
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    Path(target).write_text("\n".join(lines))


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])
