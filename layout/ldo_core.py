#!/usr/bin/env python3
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python"), str(ROOT / "ip")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
# and deletes them, so two layout scripts at once (parallel fault builds) would race. Each process
# gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="ldo_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import ldo_divider  # noqa: E402

# LAYERS
ACTIV, GATPOLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 6: (126, 25)}
SUBSTRATE_TEXT = (40, 25)

# WIRING RULES (um)
VIA_SIZE = 0.19
VIA_PAD = 0.29            # via with 0.05 of metal on every side
TOP_VIA = 0.42
TOP_VIA_PITCH = 0.84
VIA_PITCH = 0.48
TRACK = 0.3
TRACK_SPACE = 0.9         # clear of every wide-metal rule below 10 um of width, and little coupling
POWER_TRACK = 2.0         # VDD and VOUT carry 0.5 mA
RISER = 0.2
POWER_NETS = {"VDD": POWER_TRACK, "VOUT": POWER_TRACK}
DEVICE_GAP = 1.3
PASS_UNITS = 12
ROW_GAP = 1.0

# SUPPLY STRAPS
# VSS, VDD and VOUT each run the core's full height on Metal4, Metal5 and TopMetal1 together, over the
# pass array and clear of the first MIM capacitor, and are the macro's power pins. Their width follows
# the full-load current. The core's leftmost 12 um stay free for the verticals of the suppressor, whose
# DB node loses phase margin with every femtofarad.
LOAD_CURRENT = 0.5e-3
STRAP_WIDTH = 6.0 * max(1.0, LOAD_CURRENT / 0.5e-3)
STRAP_GAP = 1.7
STRAP_RIGHT = 34.3        # TopMetal1 space short of the first capacitor's plate
STRAP_NETS = ["VSS", "VDD", "VOUT"]
STRAP_SEGMENT = 10.0      # Via4 and TopVia1 arrays, one block of STRAP_VIAS um every this many um
STRAP_VIAS = 2.0

# The pass devices' sources and drains rise through stacked Via1 and Via2 columns into two Metal3 bands
# over the array, drains over the lower half of the fingers and sources over the upper half and above.
PASS_BANDS = {"VOUT": (0.25, 2.2), "VDD": (2.8, 4.75)}   # via columns, from the device's bottom edge
PASS_BAND_TOP = 10.0


def strap_span(net):
    index = len(STRAP_NETS) - 1 - STRAP_NETS.index(net)
    right = STRAP_RIGHT - index * (STRAP_WIDTH + STRAP_GAP)
    return right - STRAP_WIDTH, right


def via_array(cell, lower, x1, y1, x2, y2, size=VIA_SIZE, pitch=VIA_PITCH, margin=None):
    """Cuts from metal `lower` up, as many as fit in the box, at least one; lower 5 is TopVia1."""
    margin = size / 2 + 0.06 if margin is None else margin
    layer = cell.shapes(cell.layout().layer(*VIA[lower]))
    columns = max(1, int((x2 - x1 - 2 * margin) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            layer.insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    return columns * rows


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Block:
    """One named cell of rows, channels and verticals, drawn into a shared layout."""

    def __init__(self, layout, name, wide=()):
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.power = POWER_NETS | {net: POWER_TRACK for net in wide}  # track width of each wide net
        self.terminals = []        # (net, x, y) of one row, each lifted by a riser to its track
        self.channels = []         # {net: (track y, width, [x, ...])}
        self.blocked = []
        self.risers = []           # Metal4 risers of capacitors: (x, width, low, high)
        self.ports = {}            # {net: (track y, width)} of the labelled ports
        self.port_sides = {}
        self.straps = {}           # {net: (x1, x2)} of the supply straps
        self.band_xs = {}          # {net: [x, ...]} of the pass array's source and drain columns
        self.fixed = {}            # {net: x} of verticals drawn where given
        self.preferred = {}        # {net: x} of verticals placed nearest this x, after all others
        self.reach = {}            # {net: x} that a net's tracks will be run to, such as a pin's edge
        self.y = 0.0

    # PRIMITIVES
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(x, y))))
        return cell

    def via(self, lower, x, y):
        """A via from metal `lower` to the metal above, with its two pads."""
        self.square(VIA[lower], x, y, VIA_SIZE)
        self.square(METAL[lower], x, y, VIA_PAD)
        self.square(METAL[lower + 1], x, y, VIA_PAD)

    # DEVICES
    def mos(self, kind, w, l, ng, nets, x, y, bands=None):
        """Kit MOS with its fingers joined by a poly bar above the channel and a gate contact on its left.
        nets = (source, gate, drain): strips alternate source and drain from the left. A net in `bands`
        rises from its strips through via columns instead of a riser to its track."""
        source, gate, drain = nets
        finger = w / ng
        pitch = l + 0.38
        right = ng * pitch + 0.3
        self.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)

        # gate bar and contact
        pad_x, pad_y = x - 0.57, y + finger + 0.33
        self.box(GATPOLY, pad_x - 0.15, y + finger + 0.12, x + 0.34 + (ng - 1) * pitch + l, y + finger + 0.48)
        self.box(GATPOLY, pad_x - 0.15, pad_y - 0.15, pad_x + 0.15, pad_y + 0.15)
        self.square(CONT, pad_x, pad_y, 0.16)
        self.box(METAL[1], pad_x - 0.15, pad_y - 0.18, pad_x + 0.15, pad_y + 0.18)
        self.via(1, pad_x, pad_y)
        self.terminals.append((gate, pad_x, pad_y))

        # source and drain strips
        strip_y = y + (finger - 0.2 if finger >= 0.4 else finger / 2)
        for index in range(ng + 1):
            strip_x = x + 0.15 + index * pitch
            net = source if index % 2 == 0 else drain
            if bands and net in bands:
                self.via_column(strip_x, y + bands[net][0], y + bands[net][1])
                self.band_xs.setdefault(net, []).append(strip_x)
                continue
            self.via(1, strip_x, strip_y)
            self.terminals.append((net, strip_x, strip_y))
        return x + right, y + finger + 0.75

    def via_column(self, x, low, high):
        """Stacked Via1 and Via2 cuts along a source or drain strip, on Metal1 and Metal2 bars."""
        half = VIA_PAD / 2
        for layer in (METAL[1], METAL[2]):
            self.box(layer, x - half, low - half, x + half, high + half)
        count = int((high - low) / VIA_PITCH + 1e-9) + 1
        start = round(((low + high) / 2 - (count - 1) * VIA_PITCH / 2) / 0.005) * 0.005
        for index in range(count):
            self.square(VIA[1], x, start + index * VIA_PITCH, VIA_SIZE)
            self.square(VIA[2], x, start + index * VIA_PITCH, VIA_SIZE)

    def narrow_mos(self, kind, w, l, nets, x, y):
        """Kit MOS of one finger of 0.3 um or less, wired from the PCell's own Activ and poly. The PCell widens
        the ends of a narrower finger to 0.3 um squares, so the gate bar sits low on the poly end cap, 0.08 um
        above the squares (Gat.d)."""
        source, gate, drain = nets
        cell = self.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1}, x, y)
        active = cell.dbbox_per_layer(self.layout.layer(*ACTIV))
        poly = cell.dbbox_per_layer(self.layout.layer(*GATPOLY))

        # gate bar and contact
        bar_low, bar_high = y + 0.38, y + 0.74
        pad_x, pad_y = x - 0.57, y + 0.56
        self.box(GATPOLY, pad_x - 0.15, bar_low, x + poly.right, bar_high)
        self.square(CONT, pad_x, pad_y, 0.16)
        self.box(METAL[1], pad_x - 0.15, pad_y - 0.18, pad_x + 0.15, pad_y + 0.18)
        self.via(1, pad_x, pad_y)
        self.terminals.append((gate, pad_x, pad_y))

        # source and drain squares
        # Each gets more Metal1 than the via pad, since the pad and the PCell's square alone are under M1.d.
        for net, strip_x in ((source, x + 0.15), (drain, x + active.right - 0.15)):
            self.box(METAL[1], strip_x - 0.15, y - 0.03, strip_x + 0.15, y + 0.33)
            self.via(1, strip_x, y + 0.15)
            self.terminals.append((net, strip_x, y + 0.15))
        return x + active.right, bar_high + 0.05

    def row(self, devices, x, y, bands=None):
        """MOS devices (kind, w, l, ng, nets) side by side from x; returns the right edge and the top.
        A single finger of 0.3 um or less is drawn by narrow_mos."""
        top = y
        for kind, w, l, ng, nets in devices:
            if ng == 1 and w <= 0.3:
                x, height = self.narrow_mos(kind, w, l, nets, x + DEVICE_GAP, y)
            else:
                x, height = self.mos(kind, w, l, ng, nets, x + DEVICE_GAP, y, bands)
            top = max(top, height)
        return x, top

    def resistor(self, x, y, w=1.0, l=12.5, bends=0):
        """Kit rppd with its lower left corner near (x, y). A straight unit has a head at its bottom and
        one at its top; a bent one is turned over so that both heads lie at its top."""
        if not bends:
            self.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x, y)
            return [(x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)], y + l + 0.43
        # the kit's bent rppd spans l + 1.33 um in height (l is one segment) and 13.62 um in width
        # at 19 bends of 0.5 um strips; turned over, its heads lie 0.28 and 0.38 um above its top
        top = y + l + 1.33
        self.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": bends}, x + 13.62, top, rotation=2)
        return [(x + 13.37, top + 0.28), (x + 0.45, top + 0.38)], top + 0.71

    def capacitor(self, nets, x, y, side):
        """Kit cmim, square, of `side` um; nets = (top plate, bottom plate). Both plates are brought up
        to Metal3 above the capacitor, the top plate through TopVia1 outside the MIM."""
        top_net, bottom_net = nets
        self.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
        edge = y + side + 0.6

        # bottom plate tab
        tab_x = x + side * 0.25
        self.box(METAL[5], tab_x - 0.5, y + side - 1.0, tab_x + 0.5, edge + 1.6)
        # top plate tab to an isolated Metal5 landing
        land_x, land_y = x + side * 0.75, edge + 1.5
        self.box(METAL[6], land_x - 0.82, y + side - 1.0, land_x + 0.82, land_y + 0.82)
        self.square(VIA[5], land_x, land_y, TOP_VIA)
        self.box(METAL[5], land_x - 0.5, land_y - 0.5, land_x + 0.5, land_y + 0.5)
        self.via(4, tab_x, edge + 1.3)
        self.via(4, land_x, land_y)
        self.block(x - 0.6, x + side + 0.6, y - 0.6, y + side + 0.6)
        self.terminals.append((bottom_net, tab_x, edge + 1.3, 3))
        self.terminals.append((top_net, land_x, land_y, 3))
        return x + side, land_y + 0.82

    # TAPS
    def substrate_tie(self, x1, x2, y):
        """A ptap strip along a row, tied up to the row's VSS track at its left end."""
        self.pcell("ptap1", {"w": "1u", "l": f"{x2 - x1:g}u"}, x2, y, rotation=1)
        self.label(SUBSTRATE_TEXT, "VSS", x1 + 2.0, y + 0.5)
        self.terminals.append(("VSS", x1 + 1.0, y + 0.5))
        self.via(1, x1 + 1.0, y + 0.5)

    def well_tie(self, x1, x2, y):
        self.pcell("ntap1", {"w": "1u", "l": f"{x2 - x1:g}u"}, x2, y, rotation=1)
        self.terminals.append(("VDD", x1 + 1.0, y + 0.5))
        self.via(1, x1 + 1.0, y + 0.5)

    def pmos_well(self, tie_y, row_y, right, top, left=0.0):
        """One NWell and one pSD over a PMOS row from `left`, with its ntap strip below the devices. A tie's
        riser sits 1 um in from its strip's left end, so a row that starts inside the cell starts 1 um
        right of its tie to keep the riser clear of the first gate contact."""
        self.well_tie(left, right + 1.0, tie_y)
        self.box(NWELL, left, tie_y - 0.5, right + 1.0, top + 0.3)
        self.box(PSD, left + 0.5, row_y - 0.3, right + 0.2, top)

    # CHANNELS
    def plan(self, terminals, base, packed=False, supply_width=None):
        """Track of each net above `base`, as {net: (track y, width, [])}, and the y above the last track.
        A packed channel puts nets whose wires do not overlap on one track, leaving TRACK_SPACE between
        their ends. Supplies and nets with a vertical still to be placed keep their own, the supplies
        `supply_width` wide where given."""
        spans = {}
        for terminal in terminals:
            spans.setdefault(terminal[0], []).append(terminal[1])
        nets = sorted(spans, key=lambda net: (net not in self.power, net))
        shared = [] if not packed else [net for net in nets if net not in self.power
                                        and (net in self.fixed or net not in self.preferred)]
        tracks, y = {}, base
        for net in nets:
            if net in shared:
                continue
            width = self.power.get(net, TRACK) if supply_width is None else supply_width
            tracks[net] = (y + width / 2, width, [])
            y += width + TRACK_SPACE

        # left-edge packing of the rest, each wire 0.3 um past its outer terminals
        lanes = []
        for net in shared:
            spans[net] += [place[net] for place in (self.fixed, self.reach) if net in place]
        for net in sorted(shared, key=lambda net: (min(spans[net]), net)):
            xs = spans[net]
            left, right = min(xs) - 0.3, max(xs) + 0.3
            lane = next((index for index, end in enumerate(lanes) if left - end >= TRACK_SPACE), len(lanes))
            if lane == len(lanes):
                lanes.append(right)
            lanes[lane] = right
            tracks[net] = (y + lane * (TRACK + TRACK_SPACE) + TRACK / 2, TRACK, [])
        return tracks, y + len(lanes) * (TRACK + TRACK_SPACE)

    def channel(self, row_top, packed=False, supply_width=None):
        """Metal3 tracks above a row, one for each net of the row, and Metal2 (or stacked) risers to them.
        A terminal above the channel (a row drawn upside down) is joined by a riser down to its track."""
        tracks, y = self.plan(self.terminals, row_top + ROW_GAP, packed, supply_width)
        spans = [(terminal[0], terminal[1], *sorted((terminal[2], tracks[terminal[0]][0])))
                 for terminal in self.terminals if len(terminal) == 3]
        for index, (net, x, low, high) in enumerate(spans):
            for other, other_x, other_low, other_high in spans[index + 1:]:
                if net != other and abs(x - other_x) < RISER + 0.21 and low < other_high and other_low < high:
                    raise SystemExit(f"layout: risers of {net} and {other} meet at x = {x:g} um")
        for terminal in self.terminals:
            net, x, start = terminal[:3]
            track_y, width, xs = tracks[net]
            xs.append(x)
            if len(terminal) == 3:
                # a riser from below and one from above can meet on nearly one x; they share a via
                self.box(METAL[2], x - RISER / 2, start, x + RISER / 2, track_y)
                if all(abs(x - other) >= RISER for other in xs[:-1]):
                    self.via(2, x, track_y)
            else:
                self.box(METAL[4], x - 0.3, start, x + 0.3, track_y)
                self.via(3, x, track_y)
                self.risers.append((x, 0.6, start, track_y + VIA_PAD / 2))
        self.channels.append(tracks)
        self.terminals = []
        self.y = y + ROW_GAP
        return self.y

    def block(self, x1, x2, y1, y2):
        """Keep Metal4 verticals out of this area (a capacitor's plates)."""
        self.blocked.append((x1, x2, y1, y2))

    def verticals(self):
        """A Metal4 vertical for each net found in several channels, placed near the net's leftmost
        riser and clear of the straps, the other verticals and the capacitors; tracks are run to it.
        A net with a strap has no vertical: its tracks are run across the strap instead."""
        placed = list(self.risers)
        placed += [((x1 + x2) / 2, x2 - x1, 0.0, self.y) for x1, x2 in self.straps.values()]
        reach = {}
        for tracks in self.channels:
            for net, (track_y, width, xs) in tracks.items():
                reach.setdefault(net, []).append((track_y, width, xs))

        # fixed verticals first, the preferred ones last, so that neither moves the others
        def order(net):
            group = 0 if net in self.fixed else 2 if net in self.preferred else 1
            return group, min(min(xs) for _, _, xs in reach[net])

        for net in sorted(reach, key=order):
            rows = reach[net]
            if len(rows) == 1 or net in self.straps:
                continue
            width = self.power.get(net, TRACK)
            low = min(y - max(0.5, w / 2 + 0.2) for y, w, _ in rows)
            high = max(y + max(0.5, w / 2 + 0.2) for y, w, _ in rows)
            x = min(min(xs) for _, _, xs in rows) + width / 2

            def clear(x):
                for other_x, other_width, other_low, other_high in placed:
                    if (abs(x - other_x) < (width + other_width) / 2 + TRACK_SPACE
                            and low - TRACK_SPACE < other_high and other_low < high + TRACK_SPACE):
                        return False
                return all(not (x1 - 1.0 < x < x2 + 1.0 and low < y2 and y1 < high) for x1, x2, y1, y2 in self.blocked)

            if net in self.fixed:
                x = self.fixed[net]
                if not clear(x):
                    raise SystemExit(f"layout: the vertical of {net} at x = {x:g} um is not clear")
            elif net in self.preferred:
                start = self.preferred[net]
                x = next(start + sign * step / 10 for step in range(10000) for sign in (-1, 1)
                         if clear(start + sign * step / 10))
            else:
                while not clear(x):
                    x += 0.1
            x = round(x, 2)
            placed.append((x, width, low, high))
            self.box(METAL[4], x - width / 2, low, x + width / 2, high)
            for track_y, track_width, xs in rows:
                xs.extend([x - width / 2, x + width / 2])
                if width >= 1.0:
                    via_array(self.top, 3, x - width / 2, track_y - track_width / 2, x + width / 2, track_y + track_width / 2)
                else:
                    self.via(3, x, track_y)
        self.draw_straps()
        for tracks in self.channels:
            for net, (track_y, width, xs) in tracks.items():
                self.box(METAL[3], min(xs) - 0.3, track_y - width / 2, max(xs) + 0.3, track_y + width / 2)

    def draw_straps(self):
        """Each strap on Metal4, Metal5 and TopMetal1 over the block's height, tied down to every track of
        its net, whose track is run across it."""
        for net, (x1, x2) in self.straps.items():
            for layer in (METAL[4], METAL[5], METAL[6]):
                self.box(layer, x1, 0.0, x2, self.y)
            for tracks in self.channels:
                if net not in tracks:
                    continue
                track_y, width, xs = tracks[net]
                xs.extend([x1 + 0.3, x2 - 0.3])
                via_array(self.top, 3, x1, track_y - width / 2, x2, track_y + width / 2)
            y = STRAP_SEGMENT / 2
            while y + STRAP_VIAS < self.y:
                via_array(self.top, 4, x1, y, x2, y + STRAP_VIAS)
                via_array(self.top, 5, x1 + 0.32, y, x2 - 0.32, y + STRAP_VIAS, TOP_VIA, TOP_VIA_PITCH, 0.42)
                y += STRAP_SEGMENT

    def pins(self, ports, side=None):
        """A Metal3 label for each port on its lowest track; with a side, the track is first run out to
        that edge of the cell and labelled there."""
        box = self.top.dbbox()
        for net in ports:
            track_y, width, xs = next(tracks[net] for tracks in self.channels if net in tracks)
            self.ports[net] = (track_y, width)
            self.port_sides[net] = side
            if side == "left":
                self.box(METAL[3], box.left, track_y - width / 2, min(xs), track_y + width / 2)
                self.label(TEXT[3], net, box.left + 0.15, track_y)
            elif side == "right":
                self.box(METAL[3], max(xs), track_y - width / 2, box.right, track_y + width / 2)
                self.label(TEXT[3], net, box.right - 0.15, track_y)
            else:
                self.label(TEXT[3], net, min(xs), track_y)


# DIVIDER AND TRIM TREE
def string(core, x, y, units):
    """Equal rppd units at a 2 um pitch with a dummy at each end, joined into a string in Metal1; the heads
    of every position and the row's top."""
    heads = []
    for index in range(units + 2):
        pads, top = core.resistor(x + index * 2.0, y)
        heads.append(pads)
    for node in range(1, units):
        side = node % 2
        left, right = heads[node][side], heads[node + 1][side]
        core.box(METAL[1], left[0] - 0.48, left[1] - 0.15, right[0] + 0.48, right[1] + 0.15)
    return heads, top


def node_pad(heads, node):
    return heads[max(node, 1)][node % 2]


def tree_switches():
    """{(level, index): (gate, child, parent)} of every switch, as ldo_divider writes them."""
    switches = {}
    for level in range(1, ldo_divider.BITS + 1):
        bit = ldo_divider.LEVEL_BITS[level - 1]
        for index in range(ldo_divider.CODES >> level):
            for high in (0, 1):
                child = 2 * index + high
                switches[level, child] = (ldo_divider.select(bit, high), ldo_divider.tree_node(level - 1, child),
                                          ldo_divider.tree_node(level, index))
    return switches


def preorder(switches):
    """Keys of the switches above level 1, each node's pair ahead of its subtrees and the subtree of the
    lower taps first, so that the root lies at the left end."""
    def leaves(level, index):
        return [ldo_divider.tap(code) for code in range(index << level, (index + 1) << level)]

    def below(level, index):
        if level < 2:
            return []
        children = sorted((2 * index, 2 * index + 1), key=lambda child: min(leaves(level - 1, child)))
        keys = [(level, child) for child in children]
        for child in children:
            keys += below(level - 1, child)
        return keys
    return below(ldo_divider.BITS, 0)


def places(devices, x):
    """Left edge of each device that Block.row draws from x, then the row's right edge."""
    found = []
    for kind, w, l, ng, nets in devices:
        if ng == 1 and w <= 0.3:
            raise ValueError("places() covers only devices drawn by Block.mos")
        x += DEVICE_GAP
        found.append(x)
        x += ng * (l + 0.38) + 0.3
    return found + [x]


def draw(layout):
    core = Block(layout, "ldo_core", wide=["VSS"])
    core.straps = {net: strap_span(net) for net in STRAP_NETS}
    x0 = 2.0

    # SUPPRESSOR RESISTORS AND CAPACITORS
    y = 1.0
    heads, top = core.resistor(x0, y, w=0.5, l=48, bends=19)
    core.terminals += [("XSUP_XA", *heads[0]), ("XSUP_DA", *heads[1])]
    heads, top_b = core.resistor(x0 + 16.0, y, w=0.5, l=34, bends=19)
    top = max(top, top_b)
    core.terminals += [("XSUP_XB", *heads[0]), ("XSUP_DB", *heads[1])]
    for net, x, head_y in core.terminals:
        core.via(1, x, head_y)
    x, height = core.capacitor(("VSENSE", "XSUP_XA"), x0 + 34.0, y, 36.5)
    x, height = core.capacitor(("VSENSE", "XSUP_XB"), x + 4.0, y, 36.5)
    x, height_f = core.capacitor(("XCLAMP_FEED", "VSS"), x + 4.0, y, 36.0)  # clamp feedforward
    core.channel(max(top, height, height_f))

    # NMOS ROW
    # suppressor stages first, beside their resistors, then the bleed, the pull-downs and the clamp
    tie_y = core.y
    y = core.y + 2.0
    row = [
        ("nmos", 0.5, 1, 1, ("VSS", "XSUP_XA", "XSUP_DA")),    # MA1
        ("nmos", 0.5, 1, 1, ("VSS", "XSUP_XA", "XSUP_DA")),    # MA2
        ("nmos", 0.5, 1, 1, ("VSS", "XSUP_DA", "GATE")),       # MPG, between its stage's units
        ("nmos", 0.5, 1, 1, ("VSS", "XSUP_XA", "XSUP_DA")),    # MA3
        ("nmos", 0.5, 1, 1, ("VSS", "XSUP_XA", "XSUP_DA")),    # MA4
        ("nmos", 1, 2, 1, ("VSS", "NBIAS", "XSUP_DB")),        # MYL
        ("nmos", 1, 1, 1, ("VSS", "XSUP_BLG", "XSUP_BLG")),    # MBN
        ("nmos", 12, 1, 12, ("VSS", "XSUP_BLG", "XSUP_BLD")),  # MBL
        ("nmos", 12, 0.13, 6, ("XSUP_BLD", "VOUT", "VOUT")),   # MBC
        ("nmos", 0.5, 0.13, 1, ("VSS", "PD", "XPASS_PDB")),    # MPDN
        ("nmos", 2, 0.13, 1, ("VSS", "PD", "VOUT")),           # MPD, output pull-down
        ("nmos", 0.4, 2, 1, ("VSS", "NBIAS", "XCLAMP_HEAD")),  # clamp MN1
        ("nmos", 0.4, 2, 1, ("VSS", "NBIAS", "XCLAMP_DETECT")),  # clamp MN2
        ("nmos", 0.4, 8, 1, ("VSS", "NBIAS", "XCLAMP_FEED")),  # clamp MFN
    ]
    row += [("nmos", 0.4, 8, 1, ("VSS", "NBIAS", "GATE"))] * 4  # clamp MFC
    row += [
        ("nmos", 0.5, 0.13, 1, ("XCLAMP_FSTART", "PD", "XCLAMP_FEED")),  # clamp MFS1
        ("nmos", 1, 2, 1, ("VSS", "NBIAS", "XCLAMP_FSTART")),  # clamp MFS2
        ("nmos", 1, 2, 1, ("VSS", "NBIAS", "XCLAMP_FSTART")),  # clamp MFS3
    ]
    x, top = core.row(row, x0, y)
    core.substrate_tie(0.0, x + 1.0, tie_y)
    core.channel(top)

    # OTA MIRROR ROW
    # the diode halves inside the M6 and M5 halves, so that all four centre on the middle of the row
    tie_y = core.y
    y = core.y + 2.0
    row = [
        ("nmos", 2, 8, 1, ("VSS", "VSS", "VSS")),             # dummy
        ("nmos", 2, 8, 1, ("VSS", "XOTA_DFB", "GATE")),        # M5A
        ("nmos", 2, 8, 1, ("VSS", "XOTA_DREF", "XOTA_DMIR")),  # M6A
        ("nmos", 1, 8, 1, ("VSS", "XOTA_DFB", "XOTA_DFB")),    # M3A
        ("nmos", 1, 8, 1, ("VSS", "XOTA_DREF", "XOTA_DREF")),  # M4A
        ("nmos", 1, 8, 1, ("VSS", "XOTA_DREF", "XOTA_DREF")),  # M4B
        ("nmos", 1, 8, 1, ("VSS", "XOTA_DFB", "XOTA_DFB")),    # M3B
        ("nmos", 2, 8, 1, ("VSS", "XOTA_DREF", "XOTA_DMIR")),  # M6B
        ("nmos", 2, 8, 1, ("VSS", "XOTA_DFB", "GATE")),        # M5B
        ("nmos", 2, 8, 1, ("VSS", "VSS", "VSS")),             # dummy
    ]
    x, top = core.row(row, x0, y)
    core.substrate_tie(0.0, x + 1.0, tie_y)
    core.channel(top)

    # PMOS ROW
    # suppressor and power-down devices, then the input pair ABC CBA between dummies, tail units
    # and mirror halves
    well_y = core.y
    y = core.y + 2.2
    pair = {"A": ("XOTA_TAIL", "VFB", "XOTA_DFB"), "B": ("XOTA_TAIL", "VREF", "XOTA_DREF"),
            "C": ("XOTA_TAIL", "VRAMP", "XOTA_DREF")}
    row = [
        ("pmos", 2, 2, 1, ("VDD", "PBIAS", "XSUP_DA")),        # MAL
        ("pmos", 2, 1, 1, ("VDD", "XSUP_XB", "XSUP_DB")),      # MY
        ("pmos", 0.5, 1, 1, ("VDD", "XSUP_DB", "GATE")),       # MPU
        ("pmos", 3, 1, 1, ("VDD", "XSUP_DB", "XSUP_BLG")),     # MB
        ("pmos", 1, 0.13, 1, ("VDD", "PD", "XPASS_PDB")),      # MPDP
        ("pmos", 4, 0.13, 1, ("VDD", "XPASS_PDB", "GATE")),    # power-down pull-up
        ("pmos", 4, 1, 1, ("VOUT", "XCLAMP_HEAD", "XCLAMP_HEAD")),  # clamp MQ1
        ("pmos", 0.5, 1, 1, ("VDD", "XCLAMP_HEAD", "XCLAMP_DETECT")),  # clamp MQ2
        ("pmos", 1, 1, 1, ("VDD", "XCLAMP_DETECT", "GATE")),   # clamp MC
        ("pmos", 1, 1, 1, ("VDD", "XCLAMP_FEED", "XCLAMP_FEED")),  # clamp MFA
    ]
    row += [("pmos", 1, 1, 1, ("VDD", "XCLAMP_FEED", "GATE"))] * 4  # clamp MFB
    row += [("pmos", 20, 1, 2, ("VDD", "VDD", "VDD"))]
    row += [("pmos", 20, 1, 2, pair[side]) for side in "ABCCBA"]
    row += [("pmos", 20, 1, 2, ("VDD", "VDD", "VDD"))]
    row += [("pmos", 2, 2, 1, ("VDD", "PBIAS", "XOTA_TAIL"))] * 4
    row += [
        ("pmos", 16, 4, 2, ("VDD", "XOTA_DMIR", "XOTA_DMIR")),  # M7A
        ("pmos", 16, 4, 2, ("VDD", "XOTA_DMIR", "GATE")),       # M8A
        ("pmos", 16, 4, 2, ("VDD", "XOTA_DMIR", "GATE")),       # M8B
        ("pmos", 16, 4, 2, ("VDD", "XOTA_DMIR", "XOTA_DMIR")),  # M7B
    ]
    x, top = core.row(row, x0, y)
    core.pmos_well(well_y, y, x, top)
    core.channel(top)

    # PASS ARRAY AND MILLER CAPACITOR
    well_y = core.y
    y = core.y + 2.2
    x, top = core.row([("pmos", 25, 0.2, 5, ("VDD", "GATE", "VOUT"))] * PASS_UNITS, x0, y, PASS_BANDS)
    core.pmos_well(well_y, y, x, top)
    left = min(min(xs) for xs in core.band_xs.values())
    right = max(max(xs) for xs in core.band_xs.values())
    middle = y + (PASS_BANDS["VOUT"][1] + PASS_BANDS["VDD"][0]) / 2
    bands = {"VOUT": (well_y - 0.5, middle - 0.15), "VDD": (middle + 0.15, y + PASS_BAND_TOP)}
    core.channels.append({net: ((low + high) / 2, high - low, [left, right]) for net, (low, high) in bands.items()})
    x, height = core.capacitor(("GATE", "VOUT"), x + 4.0, well_y, 52.0)
    core.channel(max(top, height))

    # DIVIDER
    # one row of equal units with a dummy at each end; unit k joins node k - 1 to node k, and node k
    # lies at the top of units k and k + 1 for odd k, at their bottom for even k
    tie_y = core.y
    y = core.y + 2.5
    units = ldo_divider.UNITS
    heads, top = string(core, x0, y, units)
    # The string's foot runs on Metal3 of its own into the VSS strap, so that no other current flows in
    # its return.
    foot_x, foot_y = heads[1][0]
    strap_left, strap_right = strap_span("VSS")
    for layer in (METAL[1], METAL[2]):
        core.box(layer, foot_x - 0.48, foot_y - VIA_PAD / 2, foot_x + 0.48, foot_y + VIA_PAD / 2)
    for lower in (1, 2):
        for offset in (-0.24, 0.24):
            core.square(VIA[lower], foot_x + offset, foot_y, VIA_SIZE)
    core.box(METAL[3], foot_x - 0.48, foot_y - VIA_PAD / 2, strap_right, foot_y + VIA_PAD / 2)
    via_array(core.top, 3, strap_left, foot_y - VIA_PAD / 2, strap_right, foot_y + VIA_PAD / 2)
    ends = [ldo_divider.fine_node(0), ldo_divider.fine_node(ldo_divider.FINE_UNITS)]
    taps = [("VSS", pad) for index in (0, units + 1) for pad in heads[index]]
    for node in range(1, units + 1):
        net = ldo_divider.node(node)
        if not net.startswith("N") or net in ends:
            taps.append((net, node_pad(heads, node)))
    for net, pad in taps:
        core.terminals.append((net, *pad))
        core.via(1, *pad)
    core.substrate_tie(0.0, x0 + (units + 2) * 2.0, tie_y)

    # SELECT ROW PLAN
    # planned first, since the trim string and the level-1 switches are placed to line up with it:
    # the buffers' PMOS in a well of their own, their NMOS, then the tree above level 1, root first
    fine_units = ldo_divider.FINE_UNITS
    switches = tree_switches()
    buffers = {kind: [(kind, width, 0.13, 1, (supply, gate, out)) for bit in range(ldo_divider.BITS)
                      for gate, out in ((f"TRIM{bit}", ldo_divider.select(bit, False)),
                                        (ldo_divider.select(bit, False), ldo_divider.select(bit, True)))]
               for kind, width, supply in (("pmos", ldo_divider.INVERTER_P, "VDD"),
                                           ("nmos", ldo_divider.INVERTER_N, "VSS"))}
    upper = []
    for key in preorder(switches):
        gate, child, parent = switches[key]
        upper.append(("nmos", ldo_divider.SWITCH_W, ldo_divider.SWITCH_L, 1, (child, gate, parent)))
    pmos_right = places(buffers["pmos"], x0)[-1]
    select_x = pmos_right + 3.3
    select_places = places(buffers["nmos"] + upper, select_x)[:-1]
    sources = {nets[0]: place + 0.15 for (*_, nets), place in zip(upper, select_places[2 * ldo_divider.BITS:])
               if nets[0] in (ldo_divider.tree_node(1, index) for index in range(ldo_divider.CODES >> 1))}

    # The trim string stands on the main string's columns, offset so that each level-1 pair lies near the
    # level-2 switch that it feeds, and each tap's riser meets its switch's source on one x.
    level_one = {index: switches[1, index] for index in range(ldo_divider.CODES)}

    def tap_x(index, offset):
        return offset + 2.0 * ldo_divider.tap(index) + 0.5

    pairs = {}
    for index, (gate, leaf, parent) in level_one.items():
        pairs.setdefault(parent, []).append(tap_x(index, 0.0) + 0.51)
    # The trim string's foot stands on the column of the main string's node that it joins.
    fine_x = x0 + 2.0 * (ldo_divider.FEEDBACK - 1)
    for net, xs in pairs.items():
        core.fixed[net] = round(min(max(sources[net], min(xs) + fine_x), max(xs) + fine_x), 2)

    # TRIM STRING
    # beside the main string, the same unit, its ends and dummies dropped into the main string's channel
    _, main_end = core.plan(core.terminals + [(net, 0.0) for net in ends], top + ROW_GAP)
    fine_tie = main_end + ROW_GAP
    fine_y = fine_tie + 2.5
    fine_heads, fine_top = string(core, fine_x, fine_y, fine_units)
    down = [("VSS", pad) for index in (0, fine_units + 1) for pad in fine_heads[index]]
    down += [(net, node_pad(fine_heads, node)) for net, node in zip(ends, (0, fine_units))]
    for net, pad in down:
        core.terminals.append((net, *pad))
        core.via(1, *pad)
    core.substrate_tie(0.0, fine_x + (fine_units + 2) * 2.0, fine_tie)
    core.channel(top)

    # LEVEL-1 SWITCHES
    # drawn upside down over the trim string, so that taps and switches share one channel; the select
    # row's substrate tie above them serves both rows
    leaves = Block(layout, "ldo_core_taps")
    for index, (gate, leaf, parent) in level_one.items():
        leaves.mos("nmos", ldo_divider.SWITCH_W, ldo_divider.SWITCH_L, 1, (leaf, gate, parent),
                   tap_x(index, fine_x) - 0.15, 0.0)
    height = ldo_divider.SWITCH_W + 0.75
    first = min(x for _, x, _ in leaves.terminals)
    bit = ldo_divider.LEVEL_BITS[0]
    for step, high in ((1, 1), (2, 0)):  # level-1 select verticals left of the row
        core.fixed[ldo_divider.select(bit, high)] = round(first - step * 1.5, 2)
    for index, (gate, leaf, parent) in level_one.items():
        pad = node_pad(fine_heads, ldo_divider.tap(index))
        core.terminals.append((leaf, *pad))
        core.via(1, *pad)
    _, fine_end = core.plan(core.terminals + leaves.terminals, fine_top + ROW_GAP, packed=True)
    leaves_y = round(fine_end - TRACK_SPACE + ROW_GAP + height, 3)
    core.top.insert(db.DCellInstArray(leaves.top.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, leaves_y))))
    core.terminals += [(net, x, leaves_y - y) for net, x, y in leaves.terminals]
    core.channel(fine_top, packed=True)

    # SELECT ROW
    tie_y = leaves_y + 1.0
    y = tie_y + 2.0
    x, top = core.row(buffers["pmos"], x0, y)
    core.pmos_well(tie_y, y, x, top)
    x, nmos_top = core.row(buffers["nmos"] + upper, select_x, y)
    core.substrate_tie(select_x - 1.0, x + 1.0, tie_y)
    root = ldo_divider.tree_node(ldo_divider.BITS, 0)
    core.preferred[root] = min(place + 0.66 for place, (*_, nets) in zip(select_places[2 * ldo_divider.BITS:], upper)
                               if nets[2] == root)
    core.reach.update({f"TRIM{bit}": 0.3 for bit in range(ldo_divider.BITS)})
    core.channel(max(top, nmos_top), packed=True, supply_width=TRACK)

    core.verticals()
    core.pins(["VDD", "VSS", "VOUT", "VSENSE", "VREF", "VRAMP", "PD", "PBIAS", "NBIAS", "VPG", "GATE", "VFB"]
              + [f"TRIM{bit}" for bit in range(ldo_divider.BITS)], "left")
    return core


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/ldo_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    draw(layout)
    layout.write(str(target))
