#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "ip")]

import klayout.db as db  # noqa: E402
import ldo_bias  # noqa: E402
import ldo_core  # noqa: E402
from ldo_core import METAL, ROW_GAP, TEXT, TRACK, TRACK_SPACE, Block, new_layout, via_array  # noqa: E402

# MACRO FLOORPLAN (um)
# The small blocks stand in one column, the core to its right with its ports on its left edge, and a
# channel of Metal4 verticals between them joins the two. Column ports reach the verticals on Metal3, core
# ports on Metal5, so the two sides never cross. The logic nets leave the column on its left edge into a
# channel of their own, so that the column and its supplies lie between them and VREF, VSENSE and VPG,
# which run between grounded shields. Every signal port of the macro is a vertical run down to the bottom
# edge. VDD, VSS and VOUT are the core's straps, run on TopMetal1 from the bottom edge to the top.
BOTTOM = 3.0              # clear of the pins along the bottom edge
BLOCK_GAP = 3.0
STACK = 1.0               # Metal5 to Metal3 via stack, this far left of the core's edge
PIN_DEPTH = 1.0
SHIELD_TIE = 1.5          # Metal3 line that ties the shields to VSS, below the blocks
TRIM = [f"TRIM{bit}" for bit in range(ldo_core.ldo_divider.BITS)]
LOGIC = [("PD", 0.3), ("BIAS_EN", 0.3), ("SS_RELEASE", 0.3), ("PG_RAW", 0.3)] + [(net, 0.3) for net in TRIM]
CHANNEL = [                # left to right
    ("PASS_OFF", 0.3), ("VDD", 3.0), ("NBIAS", 0.3), ("PBIAS", 0.3), ("IBIAS", 0.3), ("VRAMP", 0.3),
    ("VSS", 3.0), ("VREF", 0.3), ("SHIELD1", 0.3), ("VSENSE", 0.3), ("SHIELD2", 0.3), ("VPG", 0.3),
    ("SHIELD3", 0.3), ("VOUT", 3.0),
]
SHIELDED = ["VREF", "VSENSE", "VPG"]
PINS = ["VSENSE", "VREF", "IBIAS", "PD", "BIAS_EN", "SS_RELEASE", "PG_RAW"] + TRIM
POWER_PINS = ldo_core.STRAP_NETS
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
    bias.pins(["VDD", "VSS", "IBIAS", "PBIAS", "NBIAS"], "right")
    bias.pins(["PD", "BIAS_EN"], "left")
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
    block.pins(["VDD", "VSS", "VPG", "VREF", "PBIAS"], "right")
    block.pins(["PG_RAW"], "left")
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
    block.pins(["VDD", "VSS", "PBIAS", "VRAMP", "PASS_OFF"], "right")
    block.pins(["PD", "SS_RELEASE"], "left")
    return block


# MACRO
def draw(layout):
    core = ldo_core.draw(layout)
    column = [draw_cout(layout), draw_bias(layout), draw_softstart(layout), draw_pgcomp(layout)]
    top = layout.create_cell("ldo_top")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(layer, net, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def place(block, x, y):
        top.insert(db.DCellInstArray(block.top.cell_index(), db.DTrans(db.DVector(x, y))))
        return {net: (track_y + y, width) for net, (track_y, width) in block.ports.items()}

    # LOGIC CHANNEL
    logic, x = {}, 0.0
    for net, width in LOGIC:
        logic[net] = (x + width / 2, width)
        x += width + TRACK_SPACE

    # COLUMN
    column_left = x + 1.0
    column_width = max(block.top.dbbox().width() for block in column)
    column_right = column_left + column_width
    left, logic_ports, y = [], [], BOTTOM
    for block in column:
        frame = block.top.dbbox()
        offset = column_right - frame.right
        ports = place(block, offset, y - frame.bottom)
        for net, (port_y, width) in ports.items():
            if block.port_sides[net] == "left":
                logic_ports.append((net, port_y, width, offset + frame.left))
            else:
                left.append((net, port_y, width))
        y += frame.height() + BLOCK_GAP


    # CHANNEL AND CORE
    verticals, x = {}, column_right + 1.5
    for net, width in CHANNEL:
        verticals[net] = (x + width / 2, width)
        x += width + TRACK_SPACE
    frame = core.top.dbbox()
    core_left = x + STACK + 1.0
    core_y = BOTTOM - frame.bottom
    ports = place(core, core_left - frame.left, core_y)
    right = [(CORE_NETS.get(net, net), port_y, width) for net, (port_y, width) in ports.items()
             if CORE_NETS.get(net, net) in verticals]

    # LOGIC VERTICALS
    # The trim pins of the core lie above the column and above every vertical of the channel, so their
    # Metal3 runs from the logic channel to the core's edge cross nothing.
    logic_ports += [(net, ports[net][0], ports[net][1], core_left + 0.1) for net in TRIM]
    for net, (vertical_x, width) in logic.items():
        ends = [port_y + port_width / 2 for name, port_y, port_width, _ in logic_ports if name == net]
        box(METAL[4], vertical_x - width / 2, 0.0, vertical_x + width / 2, max(ends) + 0.3)
        label(TEXT[4], net, vertical_x, PIN_DEPTH / 2)
        for name, port_y, port_width, edge in logic_ports:
            if name == net:
                box(METAL[3], vertical_x - width / 2, port_y - port_width / 2, edge, port_y + port_width / 2)
                via_array(top, 3, vertical_x - width / 2, port_y - port_width / 2, vertical_x + width / 2,
                          port_y + port_width / 2)

    # the VSS vertical reaches down to the Metal3 line that ties the shields to it, below the blocks
    shield_low = SHIELD_TIE - 0.15
    ends = {}
    for net, (vertical_x, vertical_width) in verticals.items():
        if net.startswith("SHIELD"):
            continue
        spans = [(port_y, width) for name, port_y, width in left + right if name == net]
        low = 0.0 if net in PINS else min(port_y - width / 2 for port_y, width in spans) - 0.3
        if net == "VSS":
            low = min(low, shield_low)
        high = max(port_y + width / 2 for port_y, width in spans) + 0.3
        ends[net] = (low, high)
        x1, x2 = vertical_x - vertical_width / 2, vertical_x + vertical_width / 2
        box(METAL[4], x1, low, x2, high)
        label(TEXT[4], net, vertical_x, PIN_DEPTH / 2 if net in PINS else (low + high) / 2)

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

    # SHIELDS
    # grounded lines beside VREF, VSENSE and VPG over their whole run, tied to the VSS vertical below the
    # blocks
    shield_high = max(ends[net][1] for net in SHIELDED)
    vss_x, vss_width = verticals["VSS"]
    last = vss_x
    for net, (vertical_x, width) in verticals.items():
        if net.startswith("SHIELD"):
            box(METAL[4], vertical_x - width / 2, shield_low, vertical_x + width / 2, shield_high)
            via_array(top, 3, vertical_x - width / 2, shield_low, vertical_x + width / 2, shield_low + 0.3)
            last = vertical_x + width / 2
    box(METAL[3], vss_x - vss_width / 2, shield_low, last, shield_low + 0.3)
    via_array(top, 3, vss_x - vss_width / 2, shield_low, vss_x + vss_width / 2, shield_low + 0.3)

    # SUPPLY STRAPS
    # the core's straps run on in TopMetal1 to both edges of the macro
    height = max(top.dbbox().top, core_y + frame.top)
    for net in POWER_PINS:
        x1, x2 = (core_left - frame.left + edge for edge in ldo_core.strap_span(net))
        box(METAL[6], x1, 0.0, x2, height)
        label(TEXT[6], net, (x1 + x2) / 2, height / 2)
    return top


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/ldo_top.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    draw(layout)
    layout.write(str(target))
