from pathlib import Path

import pytest

import standin

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def fet(tmp_path_factory):
    return standin.compile_va(CASES / "standin_fet.va", tmp_path_factory.mktemp("osdi"))


def circuit(pass_drain=0.9, pass_gate=1.08, bleed=True, diode=True, finger=True):
    """Each probed device of the macro as a stand-in whose ids, vds and vdss are set by sources.

    The suppressor's drains step down and the pass finger's drain and gate step up between 20 and
    21 us, from levels reached at 10 us, so every read at the wrong time gives another answer.
    """
    suppressor = ["VBLG blg 0 0.5"]
    if bleed:
        suppressor += ["VBLD bld 0 pwl(0 0 10u 0.24 20u 0.24 21u 0.2)", "XMBL bld blg 0 0 bleed"]
    if diode:
        suppressor += ["VBND bnd 0 pwl(0 0 10u 0.25 20u 0.25 21u 0.2)", "XMBN bnd blg 0 0 diode"]
    finger_lines = [f"VPD pd 0 pwl(0 1.2 10u {pass_drain} 20u {pass_drain} 21u 1.15)",
                    f"VPG pg 0 pwl(0 1.2 10u {pass_gate} 20u {pass_gate} 21u 1.0)",
                    "XMP1 pd pg vdd vdd finger"] if finger else ["RPASS pd 0 1k"]
    newline = "\n"
    return f"""
.model standin_bleed standin_fet gds=1e-4
.model standin_diode standin_fet gds=1e-5
.model standin_pass standin_fet gds=1e-3
.subckt bleed d g s b
Nsg13_lv_nmos d g s b standin_bleed
.ends
.subckt diode d g s b
Nsg13_lv_nmos d g s b standin_diode
.ends
.subckt finger d g s b
Nsg13_lv_pmos d g s b standin_pass
.ends
.model standin_small standin_fet gds=1e-7
.model standin_feed standin_fet gds=1e-7
.subckt small d g s b
Nsg13_lv_pmos d g s b standin_small
.ends
.subckt feed d g s b
Nsg13_lv_pmos d g s b standin_feed
.ends
.subckt feed_sink d g s b
Nsg13_lv_nmos d g s b standin_feed
.ends
.subckt suppressor
{newline.join(suppressor)}
.ends
.subckt pass vdd
{newline.join(finger_lines)}
.ends
* the gate clamp: its pull-up 0.05 uA, four feedforward sources of 0.5 uA against four sinks of 0.48 uA,
* the detector at 1.15 V until 20 us; from 21 us the sinks take 0.2 uA each, the detector's two 0.3 and
* 0.4 uA and the feedforward's bias 0.15 uA
.subckt clamp vdd
VPU pu 0 pwl(0 0 10u -0.5 20u -0.5 21u -1)
XMC pu pu 0 0 small
VFS fs 0 pwl(0 0 10u -5 20u -5 21u -9)
XMFB1 fs fs 0 0 feed
XMFB2 fs fs 0 0 feed
XMFB3 fs fs 0 0 feed
XMFB4 fs fs 0 0 feed
VFK fk 0 pwl(0 0 10u 4.8 20u 4.8 21u 2)
XMFC1 fk fk 0 0 feed_sink
XMFC2 fk fk 0 0 feed_sink
XMFC3 fk fk 0 0 feed_sink
XMFC4 fk fk 0 0 feed_sink
VDETECT detect 0 pwl(0 0 10u 1.15 20u 1.15 21u 0.3)
VDN1 dn1 0 pwl(0 0 10u 1 20u 1 21u 3)
XMN1 dn1 dn1 0 0 feed_sink
VDN2 dn2 0 pwl(0 0 10u 1 20u 1 21u 4)
XMN2 dn2 dn2 0 0 feed_sink
VDFN dfn 0 pwl(0 0 10u 1 20u 1 21u 1.5)
XMFN dfn dfn 0 0 feed_sink
.ends
.subckt core vdd
XSUP suppressor
XPASS vdd pass
XCLAMP vdd clamp
.ends
.subckt top vdd
XCORE vdd core
.ends
VDD vdd 0 1.2
VOUT vout 0 0.9
XDUT vdd top
"""


def run(tmp_path, fet, **stand_in):
    return standin.run(tmp_path, "bleed.sp", circuit(**stand_in), osdi=[fet])


# KNOWN ANSWERS
@pytest.mark.parametrize("pass_drain, pass_gate, margin_mv", [(0.9, 1.08, 180.0), (1.1, 1.04, -60.0)],
                         ids=["saturated", "out_of_saturation"])
def test_pass_margin(tmp_path, fet, pass_drain, pass_gate, margin_mv):
    printed = run(tmp_path, fet, pass_drain=pass_drain, pass_gate=pass_gate).clean()
    assert printed["pass_margin_mv"] == pytest.approx(margin_mv, abs=1e-3)


def test_bleed_and_diode_currents(tmp_path, fet):
    printed = run(tmp_path, fet).clean()
    assert printed["bleed_full_ua"] == pytest.approx(24.0, abs=1e-4)
    assert printed["bleed_ua"] == pytest.approx(20.0, abs=1e-4)
    assert printed["diode_ua"] == pytest.approx(2.0, abs=1e-5)
    assert printed["bleed_ratio"] == pytest.approx(10.0, rel=1e-5)


def test_clamp_current_into_the_gate(tmp_path, fet):
    printed = run(tmp_path, fet).clean()
    assert printed["feedforward_ua"] == pytest.approx(2.0, abs=1e-6)
    assert printed["clamp_ua"] == pytest.approx(0.05 + 2.0 - 1.92, abs=1e-6)
    assert printed["detect_v"] == pytest.approx(1.15, abs=1e-9)


def test_clamp_supply_at_no_load(tmp_path, fet):
    printed = run(tmp_path, fet).clean()
    assert printed["clamp_supply_ua"] == pytest.approx(4 * 0.2 + 0.3 + 0.4 + 0.15, abs=1e-6)


# GARBLED STAND-INS
@pytest.mark.parametrize("missing", ["bleed", "diode", "finger"])
def test_no_figures_without_a_probed_device(tmp_path, fet, missing):
    done = run(tmp_path, fet, **{missing: False})
    assert "pass_margin_mv" not in done.printed
    assert "bleed_ua" not in done.printed
