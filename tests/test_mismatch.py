import pytest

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
    base = {"vout_step": 0, "pg_rise": 0.84, "pg_fall": 0.73}
    above = mismatch.figures(base | {"vout": 0.905, "vout_step": 0.9052}, nominal)
    below = mismatch.figures(base | {"vout": 0.895, "vout_step": 0.8952}, nominal)
    assert above["vout_error_mv"] == pytest.approx(5.0)
    assert below["vout_error_mv"] == pytest.approx(-5.0)
    assert above["line_step_mv"] == pytest.approx(0.2)


def test_regulating_needs_window_and_line_step():
    nominal = {"vout": 0.9}
    base = {"pg_rise": 0.84, "pg_fall": 0.73}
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
