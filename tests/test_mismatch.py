import shutil
import subprocess

import pytest

import ldo_divider
import mismatch

HEADER = """.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=7
.param vdd=1.08"""


def test_nominal_header_drops_only_the_mismatch_sections():
    text = mismatch.nominal_header(HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/cornerRES.lib res_wcs\n" in text
    assert "_mismatch" not in text
    assert ".option seed=7" in text and ".param vdd=1.08" in text


def test_header_without_mismatch_fails():
    with pytest.raises(ValueError):
        mismatch.nominal_header(".lib /kit/cornerMOSlv.lib mos_ss\n")


def test_error_is_sample_less_nominal():
    nominal = {"vout": 0.900}
    base = {"vout_step": 0, "pg_rise": 0.84, "pg_fall": 0.73, "trim_code": 16, "vout_trimmed": 0.9}
    above = mismatch.figures(base | {"vout": 0.905, "vout_step": 0.9052}, nominal)
    below = mismatch.figures(base | {"vout": 0.895, "vout_step": 0.8952}, nominal)
    assert above["vout_error_mv"] == pytest.approx(5.0)
    assert below["vout_error_mv"] == pytest.approx(-5.0)
    assert above["line_step_mv"] == pytest.approx(0.2)


def test_regulating_needs_window_and_line_step():
    nominal = {"vout": 0.9}
    base = {"pg_rise": 0.84, "pg_fall": 0.73, "trim_code": 16, "vout_trimmed": 0.9}
    assert mismatch.figures(base | {"vout": 0.90, "vout_step": 0.9005}, nominal)["regulating"] == 1
    assert mismatch.figures(base | {"vout": 0.90, "vout_step": 0.9015}, nominal)["regulating"] == 0
    assert mismatch.figures(base | {"vout": 0.90, "vout_step": 0.8985}, nominal)["regulating"] == 0
    assert mismatch.figures(base | {"vout": 0.96, "vout_step": 0.96}, nominal)["regulating"] == 0
    assert mismatch.figures(base | {"vout": 0.84, "vout_step": 0.84}, nominal)["regulating"] == 0


def test_read_values_needs_each_name_once():
    log = "vout = 9.0e-01\nvout_step = 9.001e-01\n"
    assert mismatch.read_values(log, ["vout", "vout_step"]) == {"vout": 0.9, "vout_step": 0.9001}
    with pytest.raises(ValueError):
        mismatch.read_values(log, ["pg_rise"])
    with pytest.raises(ValueError):
        mismatch.read_values(log + "vout = 8.0e-01\n", ["vout"])
    with pytest.raises(ValueError):
        mismatch.read_values("vout = garbled\n", ["vout"])


def test_trimmed_error_is_against_the_target_not_the_nominal():
    nominal = {"vout": 0.8985}
    base = {"vout": 0.895, "vout_step": 0.895, "pg_rise": 0.84, "pg_fall": 0.81, "trim_code": 18}
    assert mismatch.figures(base | {"vout_trimmed": 0.9012}, nominal)["trimmed_error_mv"] == pytest.approx(1.2)
    assert mismatch.figures(base | {"vout_trimmed": 0.8991}, nominal)["trimmed_error_mv"] == pytest.approx(-0.9)


def picked_code(tmp_path, vout, ratios):
    """The code that the mismatch deck's own control lines pick for an output read at code 16."""
    deck = tmp_path / "search.sp"
    deck.write_text(f"""trim search alone
V1 vdd 0 1.08
R1 vdd 0 1k
.control
op
let vout = {vout}
{mismatch.trim_search(ratios)}echo code $code supply $supply
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    found = mismatch.read_values(log, ["trim_code"])
    assert f"supply 1.08" in log
    return round(found["trim_code"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_trim_search_picks_the_nearest_code_both_ways(tmp_path):
    ratios = ldo_divider.ratios()
    # about 2.07 mV a code: 5 mV low wants two codes up, 5 mV high two codes down
    assert picked_code(tmp_path, 0.895, ratios) == 18
    assert picked_code(tmp_path, 0.905, ratios) == 14
    assert picked_code(tmp_path, 0.900, ratios) == 16
    # beyond the range the search stops at the end codes
    assert picked_code(tmp_path, 0.850, ratios) == 31
    assert picked_code(tmp_path, 0.950, ratios) == 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_trim_search_follows_the_table(tmp_path):
    # a table with a step of 1 % a code picks about half as many codes as one of 0.5 %
    coarse = [0.2775 * (1 - 0.01 * (code - 16)) for code in range(32)]
    fine = [0.2775 * (1 - 0.005 * (code - 16)) for code in range(32)]
    assert picked_code(tmp_path, 0.891, coarse) == 17
    assert picked_code(tmp_path, 0.891, fine) == 18
