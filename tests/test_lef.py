import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import lef  # noqa: E402

ACTIV, GATPOLY, CONT, POLYRES = (1, 0), (5, 0), (6, 0), (128, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0)]
VIA = [(19, 0), (29, 0), (49, 0)]


def gate_to_pin(resistor=False):
    """A 0.5 x 0.5 um gate whose poly runs to a contact, stacked up to a Metal4 pin. With `resistor`, a
    PolyRes body interrupts the poly between the gate and the contact."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ldo_top")

    def box(layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    box(ACTIV, 0, 0, 0.5, 2)                  # diffusion, 2 um wide channel
    box(GATPOLY, -0.5, 0.75, 6, 1.25)         # 0.5 um gate over it, running right
    if resistor:
        box(POLYRES, 3, 0.7, 4, 1.3)
    box(CONT, 5.42, 0.92, 5.58, 1.08)
    for metal in METAL:
        box(metal, 5.2, 0.7, 5.8, 1.3)
    for via in VIA:
        box(via, 5.405, 0.905, 5.595, 1.095)
    return layout, cell, {"PD": [db.DBox(5.2, 0.7, 5.8, 1.3)]}


def test_gate_area_behind_a_pin():
    gate, diffusion = lef.antenna(*gate_to_pin())["PD"]
    assert gate == pytest.approx(0.5 * 0.5)
    assert diffusion == 0.0


def test_poly_resistor_does_not_join_its_heads():
    gate, diffusion = lef.antenna(*gate_to_pin(resistor=True))["PD"]
    assert gate == 0.0


def test_pin_on_no_metal_fails():
    layout, cell, _ = gate_to_pin()
    with pytest.raises(SystemExit):
        lef.antenna(layout, cell, {"PD": [db.DBox(20, 20, 21, 21)]})


def test_obstruction_covers_only_the_drawn_layer():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ldo_top")
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 20, 20))     # frame on Metal2
    cell.shapes(layout.layer(30, 0)).insert(db.DBox(5.1, 5.1, 5.5, 5.5))
    blocked = lef.obstructions(layout, cell, {})
    assert blocked["Metal3"] == [db.DBox(4, 4, 6, 6)]
    assert blocked["Metal4"] == [] and blocked["TopMetal1"] == []
    assert sum(box.area() for box in blocked["Metal2"]) == pytest.approx(400)


def test_pin_is_left_out_of_its_obstruction():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ldo_top")
    cell.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 20, 20))
    cell.shapes(layout.layer(50, 0)).insert(db.DBox(9.85, 0, 10.15, 12))
    blocked = lef.obstructions(layout, cell, {"PD": [db.DBox(9.85, 0, 10.15, 1)]})
    area = db.Region()
    for box in blocked["Metal4"]:
        area.insert(box.to_itype(0.001))
    assert (area & db.Region(db.DBox(9.85, 0, 10.15, 1).to_itype(0.001))).is_empty()
    assert not (area & db.Region(db.DBox(9.85, 5, 10.15, 6).to_itype(0.001))).is_empty()


def test_every_pin_has_a_direction():
    assert set(lef.PINS + lef.POWER_PINS) <= set(lef.DIRECTION)
    assert all(lef.DIRECTION[net] == ("INPUT", "SIGNAL") for net in lef.TRIM)


def test_committed_trim_pins_carry_their_gate_area():
    text = (Path(__file__).resolve().parents[1] / "lef" / "ldo_top.lef").read_text()
    for net in lef.TRIM:
        pin = text.split(f"  PIN {net}\n", 1)[1].split(f"  END {net}\n", 1)[0]
        assert "DIRECTION INPUT ;" in pin and "LAYER Metal4 ;" in pin
        assert float(pin.split("ANTENNAGATEAREA ", 1)[1].split()[0]) > 0
