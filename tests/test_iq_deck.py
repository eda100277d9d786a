import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "bench/iq.sp"


def run_control(tmp_path, vout, supply_ohms):
    """The iq deck's control block on a stand-in macro: a resistor on the measured supply and a held output."""
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", DECK.read_text())
    assert control, "bench/iq.sp has no control block"
    deck = tmp_path / "iq.sp"
    deck.write_text(f"iq control block on a stand-in\nVDD vdd 0 1.2\nVMEAS vdd vmacro 0\nRQ vmacro 0 {supply_ohms}\n"
                    f"VOUT vout 0 {vout}\n.option num_threads=1\n{control.group(0)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_current_is_printed_while_the_output_is_regulated(tmp_path):
    printed = run_control(tmp_path, 0.9, "24k")
    assert printed["iq_ua"] == pytest.approx(50.0, rel=1e-3)
    assert printed["vout_low_v"] == pytest.approx(0.9)
    assert printed["vout_high_v"] == pytest.approx(0.9)


def test_no_current_when_the_output_is_not_regulated(tmp_path):
    for vout in (0.0, 0.84, 0.96):
        printed = run_control(tmp_path, vout, "24k")
        assert "iq_ua" not in printed
        assert printed["vout_low_v"] == pytest.approx(vout, abs=1e-9)
