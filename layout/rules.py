#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT RULES
# Layers are from tech/sg13g2.lyp and tech/drc/rule_decks/layers_def.drc, derivations from
# tech/drc/ihp-sg13g2.drc and its feol/7_2_latchup.drc, beol/5_16_metal1.drc, beol/5_17_metaln.drc and
# beol/5_25_topmetal2.drc, values from python/sg13g2_pycell_lib/sg13g2_tech_mod.json (all under
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout).
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

LU_B_UM = 20.0  # LU_b
CIRCLE_POINTS = 128
WORST_STEP_UM = 0.005

# rule, layer, line wider than, parallel run longer than, least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


# INPUT
def load(path, topcell=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")

    # GDSII header record
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise InputError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: {error}") from None

    if topcell is not None:
        cell = layout.cell(topcell)
        if cell is None:
            raise InputError(f"{path}: no cell {topcell}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def regions(layout, cell):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    if all(found[name].is_empty() for name in ["Activ"] + METALS):
        raise InputError(f"cell {cell.name}: no Activ and no metal")
    return found


# LU.B
def nplus_and_ptap(layers):
    # nact_fet and ptap of the kit's deck
    outside_pwell = layers["NWell"] + layers["PWell.block"]
    nactiv = layers["Activ"] - (layers["pSD"] + layers["nSD.block"])
    pactiv = layers["Activ"] & layers["pSD"]
    return nactiv - outside_pwell, pactiv - outside_pwell


def grown(region, distance):
    # The circle is drawn inside the true one, so a point between its corners can be flagged up to
    # 0.03 % of the distance early (6 nm at 20 um) rather than passed late.
    if distance <= 0:
        return region.dup()
    points = [db.Point(int(distance * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       int(distance * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
              for step in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def lu_b(nplus, ptap, dbu, limit_um=LU_B_UM):
    """Parts of nplus farther than limit_um from ptap, and the worst distance in um (nan without N+)."""
    if nplus.is_empty():
        return db.Region(), math.nan
    if ptap.is_empty():
        return nplus.merged(), math.inf

    # Every portion of N+ is checked, as the rule is worded. The kit's deck flags only N+ polygons that
    # no grown ptap touches (not_interacting), so it passes a strip whose far end is beyond the limit.
    limit = round(limit_um / dbu)
    far = nplus - grown(ptap, limit)

    # worst distance by bisection
    low, high, rest = 0, limit, nplus
    if not far.is_empty():
        low, high, rest = limit, 2 * limit, far
        while not (far - grown(ptap, high)).is_empty():
            low, high = high, 2 * high
    while high - low > WORST_STEP_UM / dbu:
        middle = (low + high) // 2
        near = ptap.interacting(rest.sized(middle))
        left = rest - grown(near, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return far, high * dbu


# WIDE METAL
def wide_metal(layers, dbu, rules=WIDE_RULES):
    """Violations as (rule, layer, space in um, DBox in um)."""
    found = []
    for rule, layer, width, run, space in rules:
        metal = layers[layer]
        wide = metal - layers["IND"] if rule == "TM2.bR" else metal

        # wide part as in the kit's deck
        half = round(width / 2 / dbu)
        wide = wide.sized(-half).sized(half)

        # Shielding is turned off so that a narrow branch of the wide line's own polygon is checked. The
        # kit's deck keeps KLayout's shielding and passes such a U-shaped line.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            found.append((rule, layer, pair.distance() * dbu, pair.bbox().to_dtype(dbu)))
    return found


# REPORT
def check(layout, cell):
    dbu = layout.dbu
    layers = regions(layout, cell)
    nplus, ptap = nplus_and_ptap(layers)
    far, worst = lu_b(nplus, ptap, dbu)
    metal = wide_metal(layers, dbu)

    figures = [("lu_b_nplus_polygons", nplus.count()), ("lu_b_ptap_polygons", ptap.count()),
               ("lu_b_violations", far.count()), ("lu_b_worst_distance_um", worst),
               ("wide_metal_violations", len(metal))]
    figures += [(f"wide_metal_violations_{layer.lower()}", sum(1 for found in metal if found[1] == layer))
                for layer in METALS]

    lines = [f"violation LU.b N+ farther than {LU_B_UM:g} um from a ptap, box um "
             f"{box(polygon.bbox().to_dtype(dbu))}" for polygon in far.each()]
    lines += [f"violation {rule} {layer} space {space:.3f} um, box um {box(place)}"
              for rule, layer, space, place in metal]
    return figures, lines


def box(place):
    return f"({place.left:.3f}, {place.bottom:.3f}) ({place.right:.3f}, {place.top:.3f})"


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        figures, lines = check(*load(*arguments))
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for line in lines:
        print(line)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
