import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import coupling  # noqa: E402

CASE = ROOT / "tests" / "cases" / "coupling.spice"


def test_known_couplings():
    found = coupling.couplings(CASE.read_text())
    assert found["VREF", "PG_RAW"] == pytest.approx(10e-15)
    assert found["vpg", "PD"] == pytest.approx(0.25e-15)
    assert found["nbias", "pass_off"] == pytest.approx(6e-15)
    assert found["pbias", "BIAS_EN"] == pytest.approx(0.3e-15)
    assert found["VSENSE", "PD"] == 0.0
    assert found["vpg", "TRIM0"] == pytest.approx(0.5e-15)
    assert found["VREF", "TRIM4"] == 0.0


def test_supply_coupling_is_not_counted():
    found = coupling.couplings(CASE.read_text())
    assert sum(found[net, logic] for net, logic in found if net == "VSENSE") == 0.0


def test_unreadable_value_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.couplings(CASE.read_text() + "C9 VREF PD 3x\n")


def test_netlist_without_the_macro_nets_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.couplings("C0 a b 1f\n")


def test_script_prints_the_table():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(CASE)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    row = next(line for line in result.stdout.splitlines() if line.startswith("VREF "))
    assert row.split()[4] == "10.000"


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "coupling.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_nodes_of_a_net_are_summed():
    found = coupling.couplings((ROOT / "tests" / "cases" / "coupling_rc.spice").read_text())
    assert found["VREF", "PG_RAW"] == pytest.approx(6e-15)
    assert found["nbias", "pass_off"] == pytest.approx(4e-15)
    assert found["vpg", "PD"] == pytest.approx(0.1e-15)
    assert found["vpg", "TRIM0"] == pytest.approx(0.3e-15)


def test_trim_pins_are_logic_nets():
    text = CASE.read_text().replace("TRIM4 VSS", "TRIMX VSS")
    with pytest.raises(coupling.NetlistError):
        coupling.couplings(text)
