#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy

# KIT RULES
# Layers are from tech/sg13g2.lyp and tech/drc/rule_decks/layers_def.drc, derivations from
# tech/drc/ihp-sg13g2.drc and its feol/7_2_latchup.drc, beol/5_16_metal1.drc, beol/5_17_metaln.drc and
# beol/5_25_topmetal2.drc, values from python/sg13g2_pycell_lib/sg13g2_tech_mod.json (all under
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout).
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD.block": (7, 21), "pSD": (14, 0),
    "NWell": (31, 0), "PWell.block": (46, 21), "IND": (27, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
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

# Typical values of $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf: sheet resistance of a
# metal (ohm a square), and for a via its two metals, the resistance of one cut (ohm) and the cut's area
# (um2).
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
VIAS = {
    "Via1": ("Metal1", "Metal2", 9.0, 0.0361), "Via2": ("Metal2", "Metal3", 9.0, 0.0361),
    "Via3": ("Metal3", "Metal4", 9.0, 0.0361), "Via4": ("Metal4", "Metal5", 9.0, 0.0361),
    "TopVia1": ("Metal5", "TopMetal1", 2.2, 0.1764), "TopVia2": ("TopMetal1", "TopMetal2", 1.1, 0.81),
}
TEXT_DATATYPE = 25  # Metal4.text is 50/25

# macro cell: full-load current (A), budget for the VDD and VOUT wiring together (ohm)
WIRING_BUDGETS = {"ldo_top": (0.5e-3, 4.0), "ldo_2ma_top": (2e-3, 1.0)}
SUPPLIES = ["VDD", "VOUT"]
PASS_LENGTH_UM = 0.2
PASS_FINGER_UM = 5.0
PIN_STEP_UM = 0.5  # tie points along the edge of a pin
SHORT_OHM = 1e-6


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
    if all(found[name].is_empty() for name in ["Activ"] + METALS + ["TopMetal1"]):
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


# SUPPLY WIRING
def wiring_stack():
    """Metals bottom up, once the layer map and the resistance tables are found complete."""
    metals = list(SHEET_OHM)
    wiring = metals + list(VIAS)
    missing = [name for name in wiring + ["Activ", "GatPoly", "NWell", "Cont"] if name not in LAYERS]
    if missing:
        raise InputError(f"no GDS layer for {', '.join(missing)}")
    numbers = [LAYERS[name] for name in wiring]
    if len(set(numbers)) != len(numbers):
        raise InputError("two wiring layers on one GDS layer")
    for name, (bottom, top, _, _) in VIAS.items():
        if bottom not in SHEET_OHM or top not in SHEET_OHM:
            raise InputError(f"{name} joins a metal with no sheet resistance")
    for bottom, top in zip(metals, metals[1:]):
        if not any(via[:2] == (bottom, top) for via in VIAS.values()):
            raise InputError(f"no via from {bottom} to {top}")
    return metals


def pass_fingers(layers, dbu):
    """Pass gates, the diffusion strips beside them, and for each gate the indexes of its strips."""
    gates = (layers["Activ"] & layers["GatPoly"]).inside(layers["NWell"])
    activ_edges, poly_edges = layers["Activ"].edges(), layers["GatPoly"].edges()
    fingers = []
    for gate in gates.each():
        # L on the edges along Activ's border, W on those along GatPoly's
        edges = db.Region(gate).edges()
        length = (edges & activ_edges).length() * dbu / 2
        width = (edges & poly_edges).length() * dbu / 2
        if abs(length - PASS_LENGTH_UM) < dbu and abs(width - PASS_FINGER_UM) < dbu:
            fingers.append(gate)
    if not fingers:
        raise InputError(f"no pass finger (PMOS gate of L {PASS_LENGTH_UM:g} um and W {PASS_FINGER_UM:g} um)")

    strips = list((layers["Activ"] - layers["GatPoly"]).interacting(db.Region(fingers)).each())
    beside = []
    for gate in fingers:
        near = [index for index, strip in enumerate(strips) if strip.bbox().touches(gate.bbox())]
        beside.append([index for index in near
                       if not db.Region(strips[index]).interacting(db.Region(gate)).is_empty()])
    return fingers, strips, beside


def pins(layout, cell, net, metals):
    """(metal, label point, drawn metal under it) for each of the cell's own labels of net."""
    # The core carries labels of the same nets at its edge, so labels of child cells are left out.
    found = []
    for metal in metals:
        text = layout.find_layer(LAYERS[metal][0], TEXT_DATATYPE)
        if text is None:
            continue
        drawn = layout.find_layer(*LAYERS[metal])
        for shape in cell.shapes(text).each():
            if not shape.is_text() or shape.text_string != net:
                continue
            point = db.Point(shape.text.x, shape.text.y)
            marker = db.Box(point, point).enlarged(1, 1)
            under = db.Region() if drawn is None else db.Region(cell.begin_shapes_rec_touching(drawn, marker))
            under.merged_semantics = False
            under = under.interacting(db.Region(marker))
            if under.is_empty():
                place = point.to_dtype(layout.dbu)
                raise InputError(f"{net} label at ({place.x:.3f}, {place.y:.3f}) has no {metal} under it")
            found.append((metal, point, under))
    if not found:
        raise InputError(f"cell {cell.name}: no {net} label on a metal text layer")
    return found


def connectivity(layers, cell, dbu, metals):
    """Nets of the flattened cell: the metals through their vias, Cont to Metal1 and to the diffusion."""
    l2n = db.LayoutToNetlist(cell.name, dbu)
    registered = {name: layers[name].dup() for name in metals + list(VIAS) + ["Cont"]}
    registered["diffusion"] = layers["Activ"] - layers["GatPoly"]
    for name, region in registered.items():
        l2n.register(region, name)
        l2n.connect(region)
    for via, (bottom, top, _, _) in VIAS.items():
        l2n.connect(registered[bottom], registered[via])
        l2n.connect(registered[via], registered[top])
    l2n.connect(registered["Cont"], registered[metals[0]])
    l2n.connect(registered["Cont"], registered["diffusion"])
    l2n.extract_netlist()
    return l2n, registered


def loads(contacts, fingers, strips, beside, current, net):
    """(point, amperes) at each contact over a pass strip, every finger drawing its share of current."""
    over = [[contact.bbox().center() for contact in contacts.overlapping(db.Region(strip)).each()]
            for strip in strips]
    reached = [[index for index in near if over[index]] for near in beside]
    missing = sum(1 for near in reached if not near)
    if missing:
        raise InputError(f"{net} reaches {len(fingers) - missing} of {len(fingers)} pass fingers")

    strip_current = [0.0] * len(strips)
    for near in reached:
        for index in near:
            strip_current[index] += current / len(fingers) / len(near)
    return [(point, strip_current[index] / len(points))
            for index, points in enumerate(over) for point in points]


def pin_ties(geometry, labels, dbu):
    """Points held at 0 V on each pin metal: the via cuts inside the pins and the pins' edges into the
    rest of the metal."""
    # Square counting reads a polygon port as the point at its centre, which would add the strap's own
    # resistance. The pin is held down at these points instead.
    ties = {}
    for metal in {metal for metal, _, _ in labels}:
        pin = db.Region()
        for other, _, under in labels:
            if other == metal:
                pin += under
        pin.merge()
        points = ties.setdefault(metal, [])
        for via, (bottom, top, _, _) in VIAS.items():
            if metal in (bottom, top):
                points += [cut.bbox().center() for cut in geometry[via].overlapping(pin).each()]
        for edge in (pin.edges() - geometry[metal].edges()).each():
            steps = max(1, math.ceil(edge.length() * dbu / PIN_STEP_UM))
            for step in range(steps):
                part = (step + 0.5) / steps
                points.append(db.Point(round(edge.x1 + (edge.x2 - edge.x1) * part),
                                       round(edge.y1 + (edge.y2 - edge.y1) * part)))
    return ties


def extract(geometry, points, metals, dbu):
    """Square-counted network of the wiring with a vertex port at each of points[metal], and the ids
    of its layers."""
    index = {name: number for number, name in enumerate(metals + list(VIAS))}
    tech = pex.RExtractorTech()
    for metal in metals:
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance = index[metal], SHEET_OHM[metal]
        conductor.algorithm = pex.RExtractorTechConductor.SquareCounting
        tech.add_conductor(conductor)
    for name, (bottom, top, ohm, area) in VIAS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = index[name], index[bottom], index[top]
        via.resistance = ohm * area  # ohm um2, divided by each drawn cut's area
        tech.add_via(via)
    network = pex.RNetExtractor(dbu).extract(
        tech, {index[name]: region for name, region in geometry.items()},
        {index[name]: found for name, found in points.items()}, {})
    return network, index


def worst_drop(geometry, ports, metals, dbu):
    """Highest voltage (V) at a loaded port. ports[metal] lists (point, amperes drawn there), amperes
    None for a point held at 0 V."""
    network, index = extract(geometry, {name: [point for point, _ in found] for name, found in ports.items()},
                             metals, dbu)
    return solve(network, {index[name]: [amperes for _, amperes in found] for name, found in ports.items()})


def solve(network, drawn):
    """Highest voltage (V) at a vertex port drawing drawn[layer][port] amperes, with every port whose
    entry is None held at 0 V."""
    nodes, current, ground = {}, {}, []
    for node in network.each_node():
        number = nodes.setdefault(node.object_id(), len(nodes))
        if node.type() == pex.RNode.VertexPort:
            amperes = drawn[node.layer()][node.port_index()]
            if amperes is None:
                ground.append(number)
            else:
                current[number] = amperes
    if not ground:
        raise InputError("the pin is not in the extracted network")
    if len(current) != sum(1 for found in drawn.values() for amperes in found if amperes is not None):
        raise InputError("a loaded contact has no metal over it")

    # pin and shorts joined
    parent = list(range(len(nodes)))

    def root(number):
        while parent[number] != number:
            parent[number] = parent[parent[number]]
            number = parent[number]
        return number

    elements = [(nodes[element.a().object_id()], nodes[element.b().object_id()], element.resistance())
                for element in network.each_element()]
    for number in ground[1:]:
        parent[root(number)] = root(ground[0])
    for a, b, ohm in elements:
        if ohm < SHORT_OHM:
            parent[root(a)] = root(b)
    pin = root(ground[0])

    # Metal that the pin does not reach carries no current, unless a load is on it.
    neighbours = {}
    for a, b, _ in elements:
        a, b = root(a), root(b)
        if a != b:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
    reached, stack = {pin}, [pin]
    while stack:
        for other in neighbours.get(stack.pop(), []):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    if any(root(number) not in reached for number in current):
        raise InputError("a loaded contact is not joined to the pin through the metal")

    # nodal equations
    column = {number: place for place, number in enumerate(sorted(reached - {pin}))}
    conductance = numpy.zeros((len(column), len(column)))
    sources = numpy.zeros(len(column))
    for a, b, ohm in elements:
        a, b = root(a), root(b)
        if a == b or a not in reached:
            continue
        for one, other in ((a, b), (b, a)):
            if one != pin:
                conductance[column[one], column[one]] += 1 / ohm
                if other != pin:
                    conductance[column[one], column[other]] -= 1 / ohm
    for number, amperes in current.items():
        if root(number) != pin:
            sources[column[root(number)]] += amperes
    try:
        voltage = numpy.linalg.solve(conductance, sources)
    except numpy.linalg.LinAlgError:
        raise InputError("singular wiring network") from None
    return max((voltage[column[root(number)]] for number in current if root(number) != pin), default=0.0)


def effective_resistance(net, layout, cell, l2n, registered, pass_devices, current, metals):
    """Drop to the worst pass finger at full load over the full-load current (ohm), and the net ids."""
    labels = pins(layout, cell, net, metals)
    nets = {}
    for metal, point, _ in labels:
        found = l2n.probe_net(registered[metal], point)
        if found is None:
            raise InputError(f"no {metal} net under the {net} label")
        nets[found.cluster_id] = found

    def shapes(name):
        region = db.Region()
        for found in nets.values():
            region += l2n.shapes_of_net(found, registered[name], True)
        return region.merged()

    # Cont is no part of the wiring, each contact is a port on Metal1
    geometry = {name: shapes(name) for name in metals + list(VIAS)}
    ports = {metal: [] for metal in metals}
    ports[metals[0]] += loads(shapes("Cont"), *pass_devices, current, net)
    for metal, points in pin_ties(geometry, labels, layout.dbu).items():
        ports[metal] += [(point, None) for point in points]
    return worst_drop(geometry, ports, metals, layout.dbu) / current, set(nets)


def supply_wiring(layout, cell, layers):
    """VDD and VOUT wiring resistance (ohm) and the budget of a macro in WIRING_BUDGETS, else None."""
    if cell.name not in WIRING_BUDGETS:
        return None
    current, budget = WIRING_BUDGETS[cell.name]
    metals = wiring_stack()
    pass_devices = pass_fingers(layers, layout.dbu)
    l2n, registered = connectivity(layers, cell, layout.dbu, metals)
    (vdd, vdd_nets), (vout, vout_nets) = [
        effective_resistance(net, layout, cell, l2n, registered, pass_devices, current, metals)
        for net in SUPPLIES]
    if vdd_nets & vout_nets:
        raise InputError(f"{' and '.join(SUPPLIES)} are one net")
    return float(vdd), float(vout), budget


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

    wiring = supply_wiring(layout, cell, layers)
    if wiring is not None:
        vdd, vout, budget = wiring
        figures += [("supply_wiring_vdd_ohm", vdd), ("supply_wiring_vout_ohm", vout),
                    ("supply_wiring_ohm", vdd + vout), ("supply_wiring_budget_ohm", budget)]
        if vdd + vout > budget:
            lines.append(f"violation supply wiring {vdd + vout:.3f} ohm over the {budget:g} ohm budget "
                         f"of {cell.name}")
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
