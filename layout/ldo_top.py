#!/usr/bin/env python3
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout"), str(ROOT / "ip")]

from ldo_core import POWER_NETS, POWER_TRACK, Block, new_layout  # noqa: E402
import ldo_bias  # noqa: E402


@contextmanager
def wide(*nets):
    """Tracks and verticals of these nets at the power width while a block is drawn. ldo_core reads
    POWER_NETS as a module global, so the entries are added in place and taken out again afterwards."""
    saved = dict(POWER_NETS)
    POWER_NETS.update({net: POWER_TRACK for net in nets})
    try:
        yield
    finally:
        POWER_NETS.clear()
        POWER_NETS.update(saved)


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
    cout = Block(layout, "ldo_cout")
    with wide("VSS"):
        tie_y = 1.0
        x, top = cout.row([("nmos", 10, 10, 1, ("VSS", "VOUT", "VSS"))], 2.0, tie_y + 2.0)
        cout.substrate_tie(0.0, x + 1.0, tie_y)
        cout.channel(top)
        cout.verticals()
        cout.pins(["VOUT", "VSS"], "right")
    return cout


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/ldo_top.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout = new_layout()
    draw_bias(layout)
    draw_cout(layout)
    layout.write(str(target))
