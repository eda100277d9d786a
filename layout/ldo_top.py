#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "ip")]

import klayout.db as db  # noqa: E402
import ldo_bias  # noqa: E402
import ldo_core  # noqa: E402
from ldo_core import METAL, ROW_GAP, TEXT, TRACK, TRACK_SPACE, VIA, VIA_SIZE, Block, new_layout  # noqa: E402

# MACRO FLOORPLAN (um)
# The small blocks stand in one column with their ports on its right edge, the core stands to the right
# with its ports on its left edge, and a channel of Metal4 verticals between them joins the two. Ports
# of the column reach the verticals on Metal3, those of the core on Metal5, so the two sides never
# cross. Every port of the macro is a vertical run down to the bottom edge.
BOTTOM = 3.0              # clear of the pins along the bottom edge
BLOCK_GAP = 3.0
STACK = 1.0               # Metal5 to Metal3 via stack, this far left of the core's edge
PIN_DEPTH = 1.0
VIA_PITCH = 0.48
CHANNEL = [                # left to right; the bias lines sit between VSS and VDD, away from the rest
    ("VSS", 3.0), ("NBIAS", 0.3), ("PBIAS", 0.3), ("VDD", 3.0), ("IBIAS", 0.3), ("BIAS_EN", 0.3), ("PD", 0.3),
    ("SS_RELEASE", 0.3), ("PG_RAW", 0.3), ("VREF", 0.3), ("VSENSE", 0.3), ("VPG", 0.3), ("VRAMP", 0.3),
    ("PASS_OFF", 0.3), ("VOUT", 3.0),
]
PINS = ["VDD", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS", "PD", "BIAS_EN", "SS_RELEASE", "PG_RAW"]
CORE_NETS = {"PD": "PASS_OFF"}   # the core's power-down pin is driven by the soft-start block

def centroid(counts):
    """Unit labels in a palindrome: each label's pairs mirrored about the middle, odd units in the middle."""
    remaining = {label: count // 2 for label, count in counts.items()}
    half = []
    while any(remaining.values()):
        for label in counts:
            if remaining[label]:
                half.append(label)
                remaining[label] -= 1
    middle = [label for label, count in counts.items() if count % 2]
    return half + middle + half[::-1]


# BIAS
def draw_bias(layout):
    bias = Block(layout, "ldo_bias")
    x0 = 2.0

    # NMOS MIRROR ROW
    # reference diodes and branch units common-centroid between dummies, each cascode beside its side
    tie_y = bias.y + 1.0
    y = tie_y + 2.0
    units = {"reference": ("VSS", "reference", "reference"), "branch": ("VSS", "NBIAS", "mirror")}
    order = centroid({"reference": ldo_bias.REFERENCE_UNITS, "branch": ldo_bias.BRANCH_UNITS})
    dummy = ("nmos", 1, 2, 1, ("VSS", "VSS", "VSS"))
    row = [("nmos", 4, 1, 1, ("reference", "IBIAS", "IBIAS"))]  # reference cascode
    row += [dummy] + [("nmos", 1, 2, 1, units[label]) for label in order] + [dummy]
    row += [("nmos", 6, 1, 1, ("mirror", "IBIAS", "PBIAS"))]    # branch cascode
    x, top = bias.row(row, x0, y)
    bias.substrate_tie(0.0, x + 1.0, tie_y)
    bias.channel(top)

    # PMOS DIODE ROW
    well_y = bias.y
    y = bias.y + 2.2
    dummy = ("pmos", 2, 2, 1, ("VDD", "VDD", "VDD"))
    row = [dummy] + [("pmos", 2, 2, 1, ("VDD", "PBIAS", "PBIAS"))] * ldo_bias.PBIAS_UNITS + [dummy]
    x, top = bias.row(row, x0, y)
    bias.pmos_well(well_y, y, x, top)
    bias.channel(top)

    # NMOS LOGIC AND SWITCHES
    tie_y = bias.y
    y = bias.y + 2.0
    row = [
        ("nmos", 0.5, 0.13, 1, ("VSS", "BIAS_EN", "bias_off")),   # XM1
        ("nmos", 0.5, 0.13, 1, ("VSS", "PD", "enable")),          # XM3
        ("nmos", 0.5, 0.13, 1, ("VSS", "bias_off", "enable")),    # XM4
        ("nmos", 0.5, 0.13, 1, ("VSS", "enable", "disable")),     # XM7
        ("nmos", 1, 0.13, 1, ("reference", "enable", "NBIAS")),   # XM12
        ("nmos", 0.5, 0.13, 1, ("VSS", "disable", "NBIAS")),      # XM13
    ]
    x, top = bias.row(row, x0, y)
    bias.substrate_tie(0.0, x + 1.0, tie_y)
    bias.channel(top)

    # PMOS LOGIC AND PULL-UP
    well_y = bias.y
    y = bias.y + 2.2
    row = [
        ("pmos", 1, 0.13, 1, ("VDD", "BIAS_EN", "bias_off")),     # XM2
        ("pmos", 1, 0.13, 1, ("VDD", "PD", "nor_stack")),         # XM5
        ("pmos", 1, 0.13, 1, ("nor_stack", "bias_off", "enable")),  # XM6
        ("pmos", 1, 0.13, 1, ("VDD", "enable", "disable")),       # XM8
        ("pmos", 1, 0.13, 1, ("VDD", "enable", "PBIAS")),         # XM21
    ]
    x, top = bias.row(row, x0, y)
    bias.pmos_well(well_y, y, x, top)
    bias.channel(top)

    bias.verticals()
    bias.pins(["VDD", "VSS", "IBIAS", "PD", "BIAS_EN", "PBIAS", "NBIAS"], "right")
    return bias


# OUTPUT CAPACITOR
def draw_cout(layout):
    cout = Block(layout, "ldo_cout", wide=["VSS"])
    tie_y = 1.0
    x, top = cout.row([("nmos", 10, 10, 1, ("VSS", "VOUT", "VSS"))], 2.0, tie_y + 2.0)
    cout.substrate_tie(0.0, x + 1.0, tie_y)
    cout.channel(top)
    cout.verticals()
    cout.pins(["VOUT", "VSS"], "right")
    return cout


# POWER-GOOD COMPARATOR
def draw_pgcomp(layout):
    block = Block(layout, "ldo_pgcomp")
    x0 = 2.0
    pmos_dummy = ("pmos", 10, 2, 1, ("VDD", "VDD", "VDD"))
    load_dummy = ("nmos", 2, 10, 1, ("VSS", "VSS", "VSS"))

    # INPUT PAIR AND BIAS UNITS
    # XM1 and XM2 in halves, ABBA between dummies, at the right end of a row that ends under the NMOS
    # rows' right end, so that VREF and VPG run a short way to their pins
    well_y = 0.5
    y = well_y + 2.2
    row_x = 18.0
    half = {"A": ("S1", "VREF", "DA"), "B": ("S2", "VPG", "O1")}
    row = [
        ("pmos", 2, 2, 1, ("VDD", "PBIAS", "ST")),   # XMT
        ("pmos", 2, 2, 1, ("VDD", "PBIAS", "H")),    # XMH
        ("pmos", 1, 2, 1, ("VDD", "PBIAS", "O2")),   # XMP
        ("pmos", 0.3, 1, 1, ("H", "VSS", "ST")),     # XMS2
        ("pmos", 2, 0.13, 1, ("H", "PGB", "T1")),    # XMS1
    ]
    row += [pmos_dummy] + [("pmos", 10, 2, 1, half[side]) for side in "ABBA"] + [pmos_dummy]
    x, top = block.row(row, row_x, y)
    block.pmos_well(well_y, y, x, top, left=row_x - 1.0)
    block.channel(top)

    # DEGENERATION RESISTORS
    # XRA and XRB side by side between dummies, in a column left of the NMOS rows, each as its long piece
    # with the short one above, joined in Metal1 at the tap. The lower heads go to the first NMOS channel,
    # the taps to the channel that reaches past them and the upper heads to the channel nearest above them.
    # The short piece starts 1.1 um above the long one (0.24 um between the heads' poly, Gat.b asks 0.18),
    # so that the column gives back the track that T1 adds to the PMOS channel and the cell keeps its height.
    resistor_y = block.y + 1.0
    resistor_nets = [("VSS", "VSS"), ("S1", "T1"), ("S2", None), ("VSS", "VSS")]
    upper, taps = [], []
    for index, (net, tap) in enumerate(resistor_nets):
        x = x0 + index * 1.6
        low_heads, _ = block.resistor(x, resistor_y, w=0.5, l=29.7)
        heads, resistor_top = block.resistor(x, resistor_y + 30.8, w=0.5, l=14)
        block.box(METAL[1], x + 0.02, low_heads[1][1], x + 0.48, heads[0][1])
        block.terminals.append((net, *low_heads[0]))
        block.via(1, *low_heads[0])
        block.via(1, *heads[1])
        upper.append(("VSS" if net == "VSS" else "ST", *heads[1]))
        if tap:
            tap_x, tap_y = low_heads[1][0], (low_heads[1][1] + heads[0][1]) / 2
            block.via(1, tap_x, tap_y)
            taps.append((tap, tap_x, tap_y))
    rows_x = x0 + len(resistor_nets) * 1.6 + 1.5

    # NMOS LOADS AND PULL-DOWN STACK
    # the four loads as a cross-quad over two rows between dummies (stack 1 at the upper left and lower
    # right), then the 60 um pull-down stack, the gain stage and the output buffer
    rows = [
        [load_dummy,
         ("nmos", 2, 10, 1, ("N1", "DA", "DA")),    # XN1A
         ("nmos", 2, 10, 1, ("N2", "DA", "O1")),    # XN2A
         load_dummy],
        [load_dummy,
         ("nmos", 2, 10, 1, ("VSS", "DA", "N2")),   # XN2B
         ("nmos", 2, 10, 1, ("VSS", "DA", "N1")),   # XN1B
         load_dummy],
        [("nmos", 0.4, 8, 1, ("VSS", "O1", "O2")),  # XN3
         ("nmos", 0.15, 10, 1, ("L1", "PBIAS", "O2")),   # XL1
         ("nmos", 0.15, 10, 1, ("L2", "PBIAS", "L1")),   # XL2
         ("nmos", 0.15, 10, 1, ("L3", "PBIAS", "L2"))],  # XL3
        [("nmos", 0.15, 10, 1, ("L4", "PBIAS", "L3")),   # XL4
         ("nmos", 0.15, 10, 1, ("L5", "PBIAS", "L4")),   # XL5
         ("nmos", 0.15, 10, 1, ("VSS", "PBIAS", "L5")),  # XL6
         ("nmos", 0.5, 0.5, 1, ("VSS", "O2", "PGB")),    # XN5
         ("nmos", 0.5, 0.5, 1, ("VSS", "PGB", "PG_RAW"))],  # XN6
    ]
    # the buffer's PMOS get a well of their own at the end of the last row, so that PG_RAW stays in
    # the top channel, far from VPG and VREF
    buffer = [
        ("pmos", 1, 0.5, 1, ("VDD", "O2", "PGB")),       # XP5
        ("pmos", 1, 0.5, 1, ("VDD", "PGB", "PG_RAW")),   # XP6
    ]
    for index, devices in enumerate(rows):
        last = index == len(rows) - 1
        tie_y = block.y
        y = tie_y + 2.0
        x, top = block.row(devices, rows_x, y)
        block.substrate_tie(rows_x - 1.0, x + 1.0, tie_y)
        if last:
            well_x = x + 3.3
            x, well_top = block.row(buffer, well_x, y)
            block.pmos_well(tie_y, y, x, well_top, left=well_x - 1.0)
            top = max(top, well_top)
        reach = top + ROW_GAP + len({terminal[0] for terminal in block.terminals + taps}) * (TRACK + TRACK_SPACE)
        if taps and reach > taps[0][2]:   # this channel's tracks will pass the taps
            block.terminals += taps
            taps = []
        if upper and (top + ROW_GAP > resistor_top or last):
            block.terminals += upper
            upper = []
        block.channel(max(top, resistor_top) if last else top)

    block.verticals()
    block.pins(["VDD", "VSS", "VPG", "VREF", "PBIAS", "PG_RAW"], "right")
    return block


# SOFT START
def draw_softstart(layout):
    block = Block(layout, "ldo_softstart")
    x0 = 1.0
    side = 36.0
    rows_x = x0 + side + 2.0

    # DISCHARGE AND HOLD LOGIC
    tie_y = 0.5
    y = tie_y + 2.0
    row = [
        ("nmos", 0.5, 0.13, 1, ("VSS", "SS_RELEASE", "SSB")),  # XMIN
        ("nmos", 1, 0.13, 1, ("VSS", "SSB", "VRAMP")),         # XMD1
        ("nmos", 1, 0.13, 1, ("VSS", "PD", "VRAMP")),          # XMD2
        ("nmos", 0.5, 0.13, 1, ("VSS", "PD", "RUN")),          # XMRN1
        ("nmos", 0.5, 0.13, 1, ("VSS", "SSB", "RUN")),         # XMRN2
        ("nmos", 0.5, 0.13, 1, ("VSS", "RUN", "PASS_OFF")),    # XMON
    ]
    x, top = block.row(row, rows_x, y)
    block.substrate_tie(rows_x - 1.0, x + 1.0, tie_y)
    block.channel(top)

    # CHARGE DEVICE AND PMOS LOGIC
    well_y = block.y
    y = well_y + 2.2
    row = [
        ("pmos", 1, 2, 1, ("VDD", "PBIAS", "VRAMP")),          # XMC
        ("pmos", 1, 0.13, 1, ("VDD", "SS_RELEASE", "SSB")),    # XMIP
        ("pmos", 1, 0.13, 1, ("VDD", "PD", "RUN_STACK")),      # XMRP1
        ("pmos", 1, 0.13, 1, ("RUN_STACK", "SSB", "RUN")),     # XMRP2
        ("pmos", 1, 0.13, 1, ("VDD", "RUN", "PASS_OFF")),      # XMOP
    ]
    x, top = block.row(row, rows_x, y)
    block.pmos_well(well_y, y, x, top, left=rows_x - 1.0)
    block.channel(top)

    # RAMP CAPACITOR
    # left of the rows; its plates come up to a channel of their own above it
    x, height = block.capacitor(("VRAMP", "VSS"), x0, 1.0, side)
    block.channel(max(height, block.y - ROW_GAP))

    block.verticals()
    block.pins(["VDD", "VSS", "PBIAS", "PD", "SS_RELEASE", "VRAMP", "PASS_OFF"], "right")
    return block


# MACRO
def via_array(cell, lower, x1, y1, x2, y2):
    """Vias from metal `lower` up, as many as fit in the overlap of two wires, at least one."""
    layer = cell.shapes(cell.layout().layer(*VIA[lower]))
    margin = VIA_SIZE / 2 + 0.06
    columns = max(1, int((x2 - x1 - 2 * margin) / VIA_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin) / VIA_PITCH) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * VIA_PITCH / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * VIA_PITCH / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * VIA_PITCH, y0 + row * VIA_PITCH
            layer.insert(db.DBox(x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2))


def draw(layout):
    core = ldo_core.draw(layout)
    column = [draw_cout(layout), draw_bias(layout), draw_softstart(layout), draw_pgcomp(layout)]
    top = layout.create_cell("ldo_top")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(block, x, y):
        top.insert(db.DCellInstArray(block.top.cell_index(), db.DTrans(db.DVector(x, y))))
        return {net: (track_y + y, width) for net, (track_y, width) in block.ports.items()}

    # COLUMN
    column_right = max(block.top.dbbox().width() for block in column)
    left, y = [], BOTTOM
    for block in column:
        frame = block.top.dbbox()
        ports = place(block, column_right - frame.right, y - frame.bottom)
        left += [(net, port_y, width) for net, (port_y, width) in ports.items()]
        y += frame.height() + BLOCK_GAP

    # CHANNEL AND CORE
    verticals, x = {}, column_right + 1.5
    for net, width in CHANNEL:
        verticals[net] = (x + width / 2, width)
        x += width + TRACK_SPACE
    frame = core.top.dbbox()
    core_left = x + STACK + 1.0
    ports = place(core, core_left - frame.left, BOTTOM - frame.bottom)
    right = [(CORE_NETS.get(net, net), port_y, width) for net, (port_y, width) in ports.items()
             if CORE_NETS.get(net, net) in verticals]

    for net, (vertical_x, vertical_width) in verticals.items():
        ends = [(port_y, width) for name, port_y, width in left + right if name == net]
        low = 0.0 if net in PINS else min(port_y - width / 2 for port_y, width in ends) - 0.3
        high = max(port_y + width / 2 for port_y, width in ends) + 0.3
        x1, x2 = vertical_x - vertical_width / 2, vertical_x + vertical_width / 2
        box(METAL[4], x1, low, x2, high)
        label_y = PIN_DEPTH / 2 if net in PINS else (low + high) / 2
        top.shapes(layout.layer(*TEXT[4])).insert(db.DText(net, db.DTrans(db.DVector(vertical_x, label_y))))

        # column ports on Metal3
        for name, port_y, width in left:
            if name == net:
                box(METAL[3], column_right, port_y - width / 2, x2, port_y + width / 2)
                via_array(top, 3, x1, port_y - width / 2, x2, port_y + width / 2)

        # core ports on Metal5, down a via stack to the core's Metal3 port
        for name, port_y, width in right:
            if name == net:
                height = max(width, 0.3)
                y1, y2 = port_y - height / 2, port_y + height / 2
                stack = core_left - STACK - 0.5
                box(METAL[5], x1, y1, stack + STACK, y2)
                via_array(top, 4, x1, y1, x2, y2)
                box(METAL[4], stack, y1, stack + STACK, y2)
                via_array(top, 4, stack, y1, stack + STACK, y2)
                via_array(top, 3, stack, y1, stack + STACK, y2)
                box(METAL[3], stack, y1, core_left + 0.1, y2)
    return top


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/ldo_top.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    draw(layout)
    layout.write(str(target))
