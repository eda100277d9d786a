import pytest

import standin


def circuit(output_ohms, load, tail=True, sink=True):
    """A source behind output_ohms, so that the regulation is output_ohms in mV/mA.

    The source settles at 0.9 V by 19 us at full load and again by 40 us at no load, so that a read
    before either settles gives another answer.
    """
    core = "VTAIL xota_tail 0 pwl(0 0 19u 0.65 20u 0.65 21u 0.5)" if tail else "RCORE vdd 0 1meg"
    return f"""
.subckt core vdd
{core}
.ends
.subckt top vdd vout
XCORE vdd core
VREG reg 0 pwl(0 0 2u 0.95 10u 0.95 19u 0.9 21u 0.9 22u 0.92 40u 0.9)
ROUT reg vout {output_ohms}
.ends
VDD vdd 0 pwl(0 0 1u 1.08)
XDUT vdd vout top
{"VSINK vout sink 0" if sink else "RSINK vout sink 1m"}
ILOAD sink 0 pwl(0 {load} 20u {load} 21u 0)
"""


# KNOWN ANSWERS
@pytest.mark.parametrize("output_ohms, load", [(8, "0.5m"), (3, "2m"), (-4, "0.5m")],
                         ids=["drop_at_0p5ma", "drop_at_2ma", "rise_at_0p5ma"])
def test_load_regulation_is_the_output_resistance(tmp_path, output_ohms, load):
    printed = standin.run(tmp_path, "dc.sp", circuit(output_ohms, load)).clean()
    assert printed["load_regulation_mv_ma"] == pytest.approx(output_ohms, rel=1e-4)


def test_tail_headroom_at_full_load(tmp_path):
    printed = standin.run(tmp_path, "dc.sp", circuit(8, "0.5m")).clean()
    assert printed["tail_headroom_v"] == pytest.approx(1.08 - 0.65, abs=1e-6)


# GARBLED STAND-INS
def test_no_regulation_without_a_load(tmp_path):
    done = standin.run(tmp_path, "dc.sp", circuit(8, 0))
    assert "load_regulation_mv_ma" not in done.printed


def test_no_regulation_without_the_load_probe(tmp_path):
    done = standin.run(tmp_path, "dc.sp", circuit(8, "0.5m", sink=False))
    assert "load_regulation_mv_ma" not in done.printed


def test_no_figures_without_the_tail_node(tmp_path):
    done = standin.run(tmp_path, "dc.sp", circuit(8, "0.5m", tail=False))
    assert "tail_headroom_v" not in done.printed
    assert "load_regulation_mv_ma" not in done.printed
