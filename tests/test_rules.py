import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"


def write(path, shapes, top="top", offset=(0.0, 0.0)):
    # shapes in a child cell, so that the top cell is flattened
    layout = db.Layout()
    layout.dbu = 0.001
    parent, child = layout.create_cell(top), layout.create_cell("child")
    for layer, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[layer])
        for box in boxes:
            child.shapes(index).insert(db.DBox(*box))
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
