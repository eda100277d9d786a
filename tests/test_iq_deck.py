import pytest

import standin

# SUPPLY
# 50 uA on average from 5 to 8 us, after a start-up draw of 500 uA that the window must leave out
STARTUP = "pwl(0 500u 4u 500u 5u 40u 6.5u 40u 6.5001u 60u 8u 60u)"
PG_HIGH = "VPG seq_pg 0 1.2"


def circuit(vout, supply="RQ vmacro 0 24k", output=True, pg=PG_HIGH):
    lines = ["VDD vdd 0 1.2", "VMEAS vdd vmacro 0", supply, pg]
    if output:
        lines.append(f"VOUT vout 0 {vout}")
    return "\n".join(lines)


def run(tmp_path, vout, supply="RQ vmacro 0 24k", output=True, pg=PG_HIGH):
    return standin.run(tmp_path, "iq.sp", circuit(vout, supply, output, pg))


def excursion(low, high, low_first):
    """Output at 0 V until 4 us, then 0.9 V with a dip to low and a peak to high inside 5 to 8 us."""
    first, second = (low, high) if low_first else (high, low)
    return (f"pwl(0 0 4u 0 4.5u 0.9 5.5u 0.9 5.8u {first} 6.1u 0.9 "
            f"6.6u 0.9 6.9u {second} 7.2u 0.9 8u 0.9)")


# HELD OUTPUT
def test_current_is_printed_while_the_output_is_regulated(tmp_path):
    printed = run(tmp_path, 0.9).clean()
    assert printed["iq_ua"] == pytest.approx(50.0, rel=1e-3)
    assert printed["vout_low_v"] == pytest.approx(0.9)
    assert printed["vout_high_v"] == pytest.approx(0.9)


def test_no_current_when_the_output_is_not_regulated(tmp_path):
    for vout in (0.0, 0.84, 0.96):
        printed = run(tmp_path, vout).printed
        assert "iq_ua" not in printed
        assert printed["vout_low_v"] == pytest.approx(vout, abs=1e-9)


# MOVING OUTPUT
@pytest.mark.parametrize("low_first", [True, False])
def test_low_and_high_read_the_known_dip_and_peak(tmp_path, low_first):
    printed = run(tmp_path, excursion(0.87, 0.93, low_first)).clean()
    assert printed["vout_low_v"] == pytest.approx(0.87, abs=1e-6)
    assert printed["vout_high_v"] == pytest.approx(0.93, abs=1e-6)
    assert printed["iq_ua"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("low_first", [True, False])
@pytest.mark.parametrize("low, high", [(0.84, 0.93), (0.87, 0.96)], ids=["dip_below", "peak_above"])
def test_no_current_when_one_side_leaves_the_band(tmp_path, low, high, low_first):
    printed = run(tmp_path, excursion(low, high, low_first)).printed
    assert printed["vout_low_v"] == pytest.approx(low, abs=1e-6)
    assert printed["vout_high_v"] == pytest.approx(high, abs=1e-6)
    assert "iq_ua" not in printed


def test_current_is_averaged_over_the_window_alone(tmp_path):
    printed = run(tmp_path, excursion(0.87, 0.93, True), supply=f"IQ vmacro 0 {STARTUP}").clean()
    assert printed["iq_ua"] == pytest.approx(50.0, rel=1e-3)


# GARBLED STAND-INS
def test_no_current_without_an_output(tmp_path):
    done = run(tmp_path, 0.9, output=False)
    assert "iq_ua" not in done.printed
    assert "vout_low_v" not in done.printed


def test_no_current_while_power_good_is_low(tmp_path):
    # PG falling inside the window, and PG low all through it
    for pg in ("VPG seq_pg 0 pwl(0 1.2 6u 1.2 6.1u 0 8u 0)", "VPG seq_pg 0 0"):
        printed = run(tmp_path, 0.9, pg=pg).printed
        assert "iq_ua" not in printed
        assert printed["pg_low_v"] == pytest.approx(0.0, abs=1e-9)


def test_no_current_without_a_supply_current(tmp_path):
    circuit_text = "VDD vdd 0 1.2\nVOUT vout 0 0.9\n" + PG_HIGH
    done = standin.run(tmp_path, "iq.sp", circuit_text)
    assert "iq_ua" not in done.printed
