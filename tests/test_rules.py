import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def write(path, shapes, top="top", offset=(0.0, 0.0), labels=(), child_labels=()):
    # shapes in a child cell, so that the top cell is flattened; labels as (metal, text, x, y)
    layout = db.Layout()
    layout.dbu = 0.001
    parent, child = layout.create_cell(top), layout.create_cell("child")
    for layer, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[layer])
        for box in boxes:
            child.shapes(index).insert(db.DBox(*box))
    for cell, found in ((parent, labels), (child, child_labels)):
        for metal, text, x, y in found:
            index = layout.layer(rules.LAYERS[metal][0], rules.TEXT_DATATYPE)
            cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*offset)))
    layout.write(str(path))
    return path


def wide_metal(path):
    return rules.wide_metal(rules.regions(*rules.load(path)), 0.001)


def measured(path, topcell=None):
    figures, lines = rules.check(*rules.load(path, topcell))
    return dict(figures), lines


def ptap_and_nplus(distance):
    # 1 um ptap, N+ strip ending at distance
    return {"Activ": [(0, 0, 1, 1), (2, 0, 1 + distance, 1)], "pSD": [(-0.5, -0.5, 1.5, 1.5)]}


# The limit cases were also run once through the kit's deck (run_drc.py with the latchup, metal1, metaln
# and topmetal2 tables). It flags the same ones except the 20.1 um strip and the U-shaped Metal2 line,
# where rules.py is stricter. That run is not part of these tests.
@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_limit(tmp_path, distance, violations):
    figures, lines = measured(write(tmp_path / "a.gds", ptap_and_nplus(distance)))
    assert figures["lu_b_nplus_polygons"] == 1 and figures["lu_b_ptap_polygons"] == 1
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_distance_um"] == pytest.approx(distance, abs=0.01)


def test_lu_b_place_of_the_far_part(tmp_path):
    # last 0.1 um of the strip, in top-cell coordinates
    path = write(tmp_path / "a.gds", ptap_and_nplus(20.1), offset=(100.0, 50.0))
    layers = rules.regions(*rules.load(path))
    far, worst = rules.lu_b(*rules.nplus_and_ptap(layers), 0.001)
    assert far.count() == 1
    place = far.bbox().to_dtype(0.001)
    corners = (place.left, place.bottom, place.right, place.top)
    assert corners == pytest.approx((121.0, 50.0, 121.1, 51.0), abs=0.002)
    assert worst == pytest.approx(20.1, abs=0.01)


def test_lu_b_nplus_in_nwell_is_exempt(tmp_path):
    shapes = ptap_and_nplus(60.0)
    shapes["NWell"] = [(1.5, -1, 70, 2)]
    figures, lines = measured(write(tmp_path / "a.gds", shapes))
    assert figures["lu_b_nplus_polygons"] == 0 and figures["lu_b_violations"] == 0 and lines == []
    assert math.isnan(figures["lu_b_worst_distance_um"])


def test_lu_b_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = ptap_and_nplus(5.0)
    shapes["NWell"] = [(-1, -1, 1.5, 2)]
    figures, lines = measured(write(tmp_path / "a.gds", shapes))
    assert figures["lu_b_ptap_polygons"] == 0 and figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_distance_um"] == math.inf


def lines_pair(layer, width, run, gap, neighbour=0.2):
    # wide line, neighbour of length run at gap
    return {layer: [(0, -1, width, run + 1), (width + gap, 0, width + gap + neighbour, run)]}


@pytest.mark.parametrize("layer, width, run, gap, neighbour, rule", [
    ("Metal1", 0.31, 2.0, 0.21, 0.2, "M1.e"),
    ("Metal1", 0.31, 2.0, 0.23, 0.2, None),
    ("Metal2", 0.5, 2.0, 0.23, 0.2, "M2.e"),
    ("Metal2", 0.5, 2.0, 0.25, 0.2, None),
    ("Metal2", 0.5, 0.9, 0.23, 0.2, None),  # run not above 1 um
    ("Metal2", 0.39, 2.0, 0.23, 0.2, None),  # not wider than 0.39 um
    ("Metal5", 0.5, 2.0, 0.23, 0.2, "M5.e"),
    ("Metal3", 10.5, 12.0, 0.55, 0.2, "M3.f"),
    ("Metal3", 10.5, 12.0, 0.65, 0.2, None),
    ("Metal3", 10.5, 9.9, 0.55, 0.2, None),  # run not above 10 um
    ("TopMetal2", 6.0, 60.0, 4.9, 2.0, "TM2.bR"),
    ("TopMetal2", 6.0, 60.0, 5.1, 2.0, None),
])
def test_wide_metal_limits(tmp_path, layer, width, run, gap, neighbour, rule):
    found = wide_metal(write(tmp_path / "a.gds", lines_pair(layer, width, run, gap, neighbour)))
    assert [violation[0] for violation in found] == ([rule] if rule else [])
    if rule:
        assert found[0][1] == layer and found[0][2] == pytest.approx(gap, abs=0.001)


def test_wide_metal_place(tmp_path):
    path = write(tmp_path / "a.gds", lines_pair("Metal2", 0.5, 2.0, 0.23), offset=(10.0, 20.0))
    figures, lines = measured(path)
    assert figures["wide_metal_violations"] == figures["wide_metal_violations_metal2"] == 1
    (_, _, space, place), = wide_metal(path)
    assert space == pytest.approx(0.23, abs=0.001)
    # The Euclidean pair reaches 0.069 um past both ends of the run.
    assert (place.left, place.right) == pytest.approx((10.5, 10.73), abs=0.001)
    assert place.bottom == pytest.approx(20.0, abs=0.1) and place.top == pytest.approx(22.0, abs=0.1)
    assert lines == ["violation M2.e Metal2 space 0.230 um, box um (10.500, 19.931) (10.730, 22.069)"]


def test_wide_metal_branch_of_the_same_polygon(tmp_path):
    shapes = lines_pair("Metal2", 0.5, 2.0, 0.23)
    shapes["Metal2"].append((0, 2.0, 0.93, 3.0))  # U shape
    assert [violation[0] for violation in wide_metal(write(tmp_path / "a.gds", shapes))] == ["M2.e"]


def test_tm2_wide_line_under_ind_is_exempt(tmp_path):
    shapes = lines_pair("TopMetal2", 6.0, 60.0, 4.9, 2.0)
    shapes["IND"] = [(-1, -2, 6.5, 62)]
    assert wide_metal(write(tmp_path / "a.gds", shapes)) == []


def test_unreadable_inputs(tmp_path):
    with pytest.raises(rules.InputError, match="no such file"):
        rules.load(tmp_path / "missing.gds")
    (tmp_path / "text.gds").write_text("not a layout\n")
    with pytest.raises(rules.InputError, match="not a GDS"):
        rules.load(tmp_path / "text.gds")
    whole = write(tmp_path / "whole.gds", lines_pair("Metal2", 0.5, 2.0, 0.25)).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rules.InputError):
        rules.load(tmp_path / "cut.gds")
    empty = write(tmp_path / "empty.gds", {})
    with pytest.raises(rules.InputError, match="no Activ and no metal"):
        rules.regions(*rules.load(empty))
    with pytest.raises(rules.InputError, match="no cell nokit"):
        rules.load(empty, "nokit")


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(rules.InputError, match="2 top cells"):
        rules.load(tmp_path / "two.gds")
    layout, cell = rules.load(tmp_path / "two.gds", "two")
    assert cell.name == "two"


def run_script(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures, [line for line in done.stdout.splitlines() if line.startswith("violation")]


def test_script_exit_codes_and_figures(tmp_path):
    clean = ptap_and_nplus(12.0)
    clean.update(lines_pair("Metal2", 0.5, 2.0, 0.25))
    code, figures, violations = run_script(write(tmp_path / "clean.gds", clean, top="ldo_core"), "ldo_core")
    assert code == 0 and violations == []
    assert figures["lu_b_violations"] == "0" and figures["wide_metal_violations"] == "0"
    assert float(figures["lu_b_worst_distance_um"]) == pytest.approx(12.0, abs=0.01)

    bad = ptap_and_nplus(20.1)
    bad.update(lines_pair("Metal2", 0.5, 2.0, 0.23))
    code, figures, violations = run_script(write(tmp_path / "bad.gds", bad))
    assert code == 1 and len(violations) == 2
    assert figures["lu_b_violations"] == "1" and figures["wide_metal_violations_metal2"] == "1"
    assert figures["wide_metal_violations"] == "1" and figures["wide_metal_violations_metal1"] == "0"

    code, figures, violations = run_script(tmp_path / "missing.gds")
    assert code == 2 and figures == {} and violations == []
    code, figures, _ = run_script(write(tmp_path / "empty.gds", {}))
    assert code == 2 and figures == {}


# SUPPLY WIRING
def wiring(path):
    layout, cell = rules.load(path)
    layers = rules.regions(layout, cell)
    metals = rules.wiring_stack()
    return {name: layers[name] for name in metals + list(rules.VIAS)}, metals


def worst_drop(path, ports):
    """Worst voltage with ports as (metal, x, y, amperes drawn), amperes None for a point held at 0 V."""
    geometry, metals = wiring(path)
    found = {metal: [] for metal in metals}
    for metal, x, y, amperes in ports:
        found[metal].append((db.DPoint(x, y).to_itype(0.001), amperes))
    return rules.worst_drop(geometry, found, metals, 0.001)


@pytest.mark.parametrize("metal, ohm", [
    ("Metal1", 11.0), ("Metal2", 8.8), ("Metal4", 8.8), ("TopMetal1", 1.8), ("TopMetal2", 1.1),
])
def test_strap_squares(tmp_path, metal, ohm):
    # 100 x 1 um
    path = write(tmp_path / "a.gds", {metal: [(0, 0, 100, 1)]})
    drop = worst_drop(path, [(metal, 0, 0.5, None), (metal, 100, 0.5, 1.0)])
    assert drop == pytest.approx(ohm, rel=1e-6)


@pytest.mark.parametrize("via, size, cuts, ohm", [
    ("Via1", 0.19, 1, 9.0), ("Via2", 0.19, 1, 9.0), ("Via3", 0.19, 2, 4.5), ("Via3", 0.19, 16, 0.5625),
    ("Via4", 0.19, 1, 9.0), ("TopVia1", 0.42, 1, 2.2), ("TopVia2", 0.9, 1, 1.1),
])
def test_via_cuts(tmp_path, via, size, cuts, ohm):
    # A column of cuts in two pads that are long in x, so that the cuts and both ports share one x and no
    # metal is counted.
    bottom, top = rules.VIAS[via][:2]
    pitch = 2 * size
    height = cuts * pitch
    shapes = {bottom: [(0, 0, height + 10, height)], top: [(0, 0, height + 10, height)],
              via: [(5 - size / 2, (k + 0.25) * pitch, 5 + size / 2, (k + 0.25) * pitch + size)
                    for k in range(cuts)]}
    path = write(tmp_path / "a.gds", shapes)
    drop = worst_drop(path, [(bottom, 5, height / 2, None), (top, 5, height / 2, 1.0)])
    assert drop == pytest.approx(ohm, rel=1e-6)


@pytest.mark.parametrize("count", [1, 10, 50])
def test_uniformly_loaded_strap(tmp_path, count):
    # fed at one end, equal loads at every 100 / count um: the far end sees I R (count + 1) / (2 count)
    path = write(tmp_path / "a.gds", {"Metal4": [(0, 0, 100, 1)]})
    ports = [("Metal4", 0, 0.5, None)]
    ports += [("Metal4", 100 * k / count, 0.5, 1.0 / count) for k in range(1, count + 1)]
    assert worst_drop(path, ports) == pytest.approx(8.8 * (count + 1) / (2 * count), rel=1e-6)


def test_square_counting_takes_a_polygon_port_as_its_centre():
    # Half of a 100 x 1 um Metal4 strap held at 0 V, 1 A drawn at the far end: 4.4 ohm. Square counting
    # reads the port at its centre, so a pin is tied down at points of its own instead.
    dbu = 0.001
    readings = {}
    for algorithm in (pex.RExtractorTechConductor.SquareCounting, pex.RExtractorTechConductor.Tesselation):
        tech = pex.RExtractorTech()
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance, conductor.algorithm = 0, 0.088, algorithm
        conductor.triangulation_min_b, conductor.triangulation_max_area = 1.0, 1.0
        tech.add_conductor(conductor)
        strap, half = db.Region(db.Box(0, 0, 100000, 1000)), db.Polygon(db.Box(0, 0, 50000, 1000))
        network = pex.RNetExtractor(dbu).extract(tech, {0: strap}, {0: [db.Point(100000, 500)]}, {0: [half]})
        readings[algorithm] = sum(element.resistance() for element in network.each_element())
    assert readings[pex.RExtractorTechConductor.SquareCounting] == pytest.approx(6.6, rel=1e-6)
    assert readings[pex.RExtractorTechConductor.Tesselation] == pytest.approx(4.4, rel=0.005)


def pass_array(fingers=4, length=0.2):
    """PMOS fingers of W 5 um under NWell, source strips (even) contacted at y 1 um and drain strips (odd)
    at y 4 um, each contact under a Via1 on a 0.5 um Metal2 bus. VDD's bus runs left to x -20 um and
    VOUT's right to x 23.8 um, each ending in a 2 um pin stub drawn as a shape of its own."""
    pitch = 0.6 + length
    right = fingers * pitch + 0.6
    shapes = {"Activ": [(0, 0, right, 5)], "NWell": [(-1, -1, right + 1, 6)],
              "GatPoly": [(k * pitch + 0.6, -0.3, (k + 1) * pitch, 5.3) for k in range(fingers)],
              "Cont": [], "Metal1": [], "Via1": [],
              "Metal2": [(-20, 0.75, right, 1.25), (-22, 0.75, -20, 1.25),
                         (0, 3.75, 23.8, 4.25), (23.8, 3.75, 25.8, 4.25)]}
    for k in range(fingers + 1):
        x, y = k * pitch + 0.3, 4.0 if k % 2 else 1.0
        shapes["Cont"].append((x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        shapes["Metal1"].append((x - 0.18, y - 0.18, x + 0.18, y + 0.18))
        shapes["Via1"].append((x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    labels = [("Metal2", "VDD", -21, 1.0), ("Metal2", "VOUT", 24.8, 4.0)]
    return shapes, labels


# Four fingers draw I / 4 each. The sources at x 0.3, 1.9 and 3.5 um take I / 4, I / 2 and I / 4, the
# drains at 1.1 and 2.7 um I / 2 each, through one Via1 cut each. The worst are the middle source and
# the drain farther from its pin. The bus has 0.176 ohm a micrometre.
VDD_OHM = 0.176 * (20.3 + 1.6 * 3 / 4) + 9 / 2
VOUT_OHM = 0.176 * (21.1 + 1.6 / 2) + 9 / 2


def supply_wiring(path):
    layout, cell = rules.load(path)
    return rules.supply_wiring(layout, cell, rules.regions(layout, cell))


def test_pass_array_wiring(tmp_path):
    shapes, labels = pass_array()
    # labels inside the child cell are not the macro's pins
    child_labels = [("Metal2", "VDD", 3.5, 1.0), ("Metal2", "VOUT", 1.1, 4.0)]
    path = write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels, child_labels=child_labels)
    vdd, vout, budget = supply_wiring(path)
    assert vdd == pytest.approx(VDD_OHM, abs=1e-4) and vout == pytest.approx(VOUT_OHM, abs=1e-4)
    assert budget == 4.0

    # the figure is a resistance, so the 2 mA macro reads the same against its own budget
    path = write(tmp_path / "b.gds", shapes, "ldo_2ma_top", labels=labels)
    assert supply_wiring(path) == pytest.approx((VDD_OHM, VOUT_OHM, 1.0), abs=1e-4)

    path = write(tmp_path / "c.gds", shapes, "ldo_core", labels=labels)
    assert supply_wiring(path) is None


def test_wide_pin_strap_is_at_0_v(tmp_path):
    # VDD's bus rises at x -20.5 um through Via2 to TopVia1 (3 x 9 + 2.2 ohm at full load) into a
    # 200 x 10 um TopMetal1 strap, 99 um from the strap's centre, where a point port would add 0.18 ohm.
    shapes, labels = pass_array()
    shapes["Metal2"][:2] = [(-21, 0.75, 3.8, 1.25)]
    for via, size in [("Via2", 0.19), ("Via3", 0.19), ("Via4", 0.19), ("TopVia1", 0.42)]:
        shapes[via] = [(-20.5 - size / 2, 1 - size / 2, -20.5 + size / 2, 1 + size / 2)]
    for metal in ("Metal3", "Metal4", "Metal5"):
        shapes[metal] = [(-20.8, 0.7, -20.2, 1.3)]
    shapes["TopMetal1"] = [(-21.5, -4, 178.5, 6)]
    labels[0] = ("TopMetal1", "VDD", 100, 1.0)
    path = write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels)
    vdd, vout, _ = supply_wiring(path)
    assert vdd == pytest.approx(29.2 + 0.176 * (20.8 + 1.6 * 3 / 4) + 9 / 2, abs=1e-4)
    assert vout == pytest.approx(VOUT_OHM, abs=1e-4)


def test_script_reports_the_supply_wiring(tmp_path):
    shapes, labels = pass_array()
    path = write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels)
    code, figures, violations = run_script(path, "ldo_top")
    assert code == 1
    assert float(figures["supply_wiring_vdd_ohm"]) == pytest.approx(VDD_OHM, abs=0.001)
    assert float(figures["supply_wiring_vout_ohm"]) == pytest.approx(VOUT_OHM, abs=0.001)
    assert float(figures["supply_wiring_ohm"]) == pytest.approx(VDD_OHM + VOUT_OHM, abs=0.001)
    assert figures["supply_wiring_budget_ohm"] == "4.000"
    assert violations == ["violation supply wiring 16.638 ohm over the 4 ohm budget of ldo_top"]


def test_within_budget(tmp_path, monkeypatch):
    shapes, labels = pass_array()
    monkeypatch.setitem(rules.WIRING_BUDGETS, "ldo_top", (0.5e-3, 20.0))
    figures, lines = measured(write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels))
    assert figures["supply_wiring_ohm"] == pytest.approx(VDD_OHM + VOUT_OHM, abs=1e-4) and lines == []


def without(shapes, layer, *boxes):
    found = {name: list(found) for name, found in shapes.items()}
    found[layer] = [box for box in found[layer] if box not in boxes]
    return found


def pass_array_case(case):
    shapes, labels = pass_array()
    if case == "no VOUT label":
        labels = labels[:1]
    elif case == "label off the metal":
        labels[1] = ("Metal2", "VOUT", 24.8, 5.0)
    elif case == "no pass finger":
        shapes, labels = pass_array(length=0.25)
    elif case == "drains not reached":
        shapes = without(shapes, "Via1", *shapes["Via1"][1::2])
    elif case == "one drain not reached":
        shapes = without(shapes, "Via1", shapes["Via1"][3])
    elif case == "contact with no metal":
        shapes["Cont"].append((0.22, 2.42, 0.38, 2.58))
    elif case == "one net":
        shapes["Metal2"].append((3.65, 0.75, 3.8, 4.25))
    return shapes, labels


@pytest.mark.parametrize("case, message", [
    ("no VOUT label", "no VOUT label"),
    ("label off the metal", "VOUT label at .* has no Metal2 under it"),
    ("no pass finger", "no pass finger"),
    ("drains not reached", "VOUT reaches 0 of 4 pass fingers"),
    ("one drain not reached", "VOUT reaches 2 of 4 pass fingers"),
    ("contact with no metal", "loaded contact has no metal"),
    ("one net", "VDD and VOUT are one net"),
])
def test_supply_wiring_that_cannot_be_measured(tmp_path, case, message):
    shapes, labels = pass_array_case(case)
    path = write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels)
    with pytest.raises(rules.InputError, match=message):
        supply_wiring(path)


@pytest.mark.parametrize("table, name, value, message", [
    ("LAYERS", "Via1", (18, 0), "VDD reaches 0 of 4 pass fingers"),  # no shapes there
    ("LAYERS", "Via1", (10, 0), "two wiring layers on one GDS layer"),
    ("LAYERS", "Metal2", None, "no GDS layer for Metal2"),
    ("VIAS", "Via3", None, "no via from Metal3 to Metal4"),
    ("SHEET_OHM", "TopMetal1", None, "TopVia1 joins a metal with no sheet resistance"),
])
def test_garbled_layer_map_fails(tmp_path, monkeypatch, table, name, value, message):
    shapes, labels = pass_array()
    layout, cell = rules.load(write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels))
    layers = rules.regions(layout, cell)
    if value is None:
        monkeypatch.delitem(getattr(rules, table), name)
    else:
        monkeypatch.setitem(getattr(rules, table), name, value)
        layers = rules.regions(layout, cell)
    with pytest.raises(rules.InputError, match=message):
        rules.supply_wiring(layout, cell, layers)


def test_script_without_a_pin_or_a_budget(tmp_path):
    shapes, labels = pass_array()
    code, figures, _ = run_script(write(tmp_path / "a.gds", shapes, "ldo_top", labels=labels[:1]), "ldo_top")
    assert code == 2 and figures == {}

    # no wiring figures for a cell without a budget
    path = write(tmp_path / "b.gds", shapes, "ldo_core", labels=labels[:1])
    code, figures, _ = run_script(path, "ldo_core")
    assert code == 0 and not any(name.startswith("supply_wiring") for name in figures)
