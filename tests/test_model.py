import math

import pytest

import model
import model_parameters as mp

THERMAL = 0.02586
PASS = {"specific": 1e-4, "threshold": 0.37, "slope_factor": 1.2, "modulation": 0.5}


def pass_current(vsg, vsd):
    return mp.ekv(vsg, vsd, PASS["specific"], PASS["threshold"], PASS["slope_factor"], PASS["modulation"], THERMAL)


# SIMULATOR OUTPUT
def test_values_are_read_by_exact_name():
    log = "real(y) = 2.5e-06\nimag(y) = -1e-05\nx = 3\n"
    assert mp.read_values(log, ["imag(y)", "x"]) == {"imag(y)": -1e-05, "x": 3.0}


def test_a_missing_or_repeated_value_fails():
    with pytest.raises(ValueError):
        mp.read_values("x = 1\n", ["y"])
    with pytest.raises(ValueError):
        mp.read_values("x = 1\nx = 2\n", ["x"])
    with pytest.raises(ValueError):
        mp.read_values("x = nan\n", ["x"])


def test_table_reads_pairs_and_rejects_garbled_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1e-6\n 0.1 2e-6\n 0.2 4e-6\n")
    assert mp.read_table(good, 1)[2] == [0.2, 4e-6]
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0 1e-6\n 0.1\n 0.2 4e-6\n")
    with pytest.raises(ValueError):
        mp.read_table(bad, 1)
    with pytest.raises(OSError):
        mp.read_table(tmp_path / "missing.txt", 1)
    short = tmp_path / "short.txt"
    short.write_text(" 0 1e-6\n")
    with pytest.raises(ValueError):
        mp.read_table(short, 1)


def test_header_gives_each_value_once():
    header = ".temp -40\n.param vdd=1.08\n.param vref=0.25\n"
    assert mp.header_value(header, r"(?mi)^\.temp\s+(\S+)\s*$", "temp") == -40
    with pytest.raises(ValueError):
        mp.header_value(header + ".param vdd=1.2\n", r"(?mi)^\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd")
    with pytest.raises(ValueError):
        mp.header_value(".temp 27\n", r"(?mi)^\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd")


# FITS
def test_pass_fit_recovers_a_known_device():
    vdd, vout, gate = 1.2, 0.9, 0.7
    bleed = 20e-6
    off = [(0.005 * i, -bleed) for i in range(240)]
    gate_rows = [(gate - 0.25 + 0.005 * i, pass_current(vdd - (gate - 0.25 + 0.005 * i), vdd - vout) - bleed)
                 for i in range(100)]
    drain_rows = [(vout - 0.15 + 0.005 * i, pass_current(vdd - gate, vdd - (vout - 0.15 + 0.005 * i)) - bleed)
                  for i in range(85)]
    fit = mp.fit_pass(gate_rows, drain_rows, off, vdd, vout, gate, THERMAL)
    assert fit["pass_specific_a"] == pytest.approx(PASS["specific"], rel=0.02)
    assert fit["pass_threshold_v"] == pytest.approx(PASS["threshold"], abs=0.005)
    assert fit["pass_slope_factor"] == pytest.approx(PASS["slope_factor"], rel=0.02)
    assert fit["pass_modulation_per_v"] == pytest.approx(PASS["modulation"], rel=0.05)


def test_pass_fit_needs_points():
    with pytest.raises(ValueError):
        mp.fit_pass([(0.7, 1e-4)], [(0.9, 1e-4)], [(0.0, 0.0), (1.2, 0.0)], 1.2, 0.9, 0.7, THERMAL)


def test_pass_current_falls_in_triode_and_reverses_with_the_drain():
    assert pass_current(0.5, 0.3) > pass_current(0.5, 0.05) > 0
    assert pass_current(0.5, -0.05) < 0
    assert pass_current(0.5, 0.0) == pytest.approx(0.0, abs=1e-15)


def ota_rows(gm, source, sink, vfb):
    rows = []
    for i in range(251):
        x = gm * (vfb - 0.25 + 0.002 * i - vfb)
        rows.append((vfb - 0.25 + 0.002 * i, source * math.tanh(x / source) if x > 0 else sink * math.tanh(x / sink)))
    return rows


def test_ota_fit_keeps_source_and_sink_apart():
    output = [(0.65 + 0.001 * i, -1e-6 * (0.65 + 0.001 * i - 0.7)) for i in range(101)]
    fit = mp.fit_ota(ota_rows(80e-6, 8e-6, 4e-6, 0.25), output, 0.25, 0.7)
    assert fit["ota_gm_s"] == pytest.approx(80e-6, rel=0.02)
    assert fit["ota_source_a"] == pytest.approx(8e-6, rel=0.02)
    assert fit["ota_sink_a"] == pytest.approx(4e-6, rel=0.02)
    assert fit["ota_output_s"] == pytest.approx(1e-6, rel=0.01)
    swapped = mp.fit_ota(ota_rows(80e-6, 4e-6, 8e-6, 0.25), output, 0.25, 0.7)
    assert swapped["ota_source_a"] == pytest.approx(4e-6, rel=0.02)
    assert swapped["ota_sink_a"] == pytest.approx(8e-6, rel=0.02)


def test_ota_fit_refuses_an_inverted_amplifier():
    inverted = [(vfb, -current) for vfb, current in ota_rows(80e-6, 8e-6, 8e-6, 0.25)]
    output = [(0.65 + 0.001 * i, 0.0) for i in range(101)]
    with pytest.raises(ValueError):
        mp.fit_ota(inverted, output, 0.25, 0.7)


SUPPRESSOR = {"a_standing": 0.3e-6, "a_gain": 1.0e-5, "a_limit": 12e-6,
              "b_standing": 0.3e-6, "b_gain": 7e-6, "b_limit": 2e-6, "bleed": 22e-6, "bleed_limit": 150e-6}


def suppressor_data():
    s = SUPPRESSOR
    slopes = [sign * magnitude * 1e6 for magnitude in mp.SLOPES for sign in (1, -1)]
    gate = [(s["a_standing"] - mp.clamped_exponential(s["a_standing"], s["a_gain"], s["a_limit"], -x))
            + (mp.clamped_exponential(s["b_standing"], s["b_gain"], s["b_limit"], x) - s["b_standing"])
            for x in slopes]
    bleed = [mp.clamped_exponential(s["bleed"], s["b_gain"], s["bleed_limit"], x) - s["bleed"] for x in slopes]
    return slopes, gate, bleed


def test_suppressor_fit_recovers_both_stages():
    slopes, gate, bleed = suppressor_data()
    fit = mp.fit_suppressor(slopes, gate, bleed, SUPPRESSOR["bleed"])
    assert fit["b_gain_s_per_v"] == pytest.approx(SUPPRESSOR["b_gain"], rel=0.02)
    assert fit["bleed_limit_a"] == pytest.approx(SUPPRESSOR["bleed_limit"], rel=0.05)
    assert fit["a_gain_s_per_v"] == pytest.approx(SUPPRESSOR["a_gain"], rel=0.1)
    assert fit["a_limit_a"] == pytest.approx(SUPPRESSOR["a_limit"], rel=0.1)
    assert fit["b_limit_a"] == pytest.approx(SUPPRESSOR["b_limit"], rel=0.1)
    assert fit["copy_standing_a"] == pytest.approx(SUPPRESSOR["a_standing"], rel=0.1)
    assert fit["suppressor_gate_fit_rms"] < 0.01


def test_clamped_exponential_sits_at_its_standing_current_and_limit():
    assert mp.clamped_exponential(1e-6, 1e-5, 10e-6, 0.0) == pytest.approx(1e-6)
    assert mp.clamped_exponential(1e-6, 1e-5, 10e-6, 1e7) == pytest.approx(10e-6, rel=1e-3)
    assert mp.clamped_exponential(1e-6, 1e-5, 10e-6, -1e7) < 1e-9


def test_suppressor_fit_refuses_bad_input():
    slopes, gate, bleed = suppressor_data()
    with pytest.raises(ValueError):
        mp.fit_suppressor(slopes[:-1], gate, bleed, 22e-6)
    with pytest.raises(ValueError):
        mp.fit_suppressor([abs(x) for x in slopes], gate, bleed, 22e-6)


def test_lag_of_a_single_pole():
    tau, frequency = 40e-9, 1e6
    w = 2 * math.pi * frequency
    response = 1 / complex(1, w * tau)
    assert mp.lag(response.real, response.imag, frequency) == pytest.approx(tau, rel=1e-6)
    lead = complex(1, w * tau)
    assert mp.lag(lead.real, lead.imag, frequency) == pytest.approx(-tau, rel=1e-6)


BLEED = {"half": 0.42, "width": 0.037, "slope": 0.55}


def bleed_rows(vout=0.9, standing=22e-6, vdd=1.2):
    return [(0.005 * i, -mp.bleed_curve(0.005 * i, vout, standing, BLEED["half"], BLEED["width"], BLEED["slope"]))
            for i in range(int(vdd / 0.005))]


def test_bleed_fit_recovers_a_known_curve():
    fit = mp.fit_bleed(bleed_rows(), 0.9, 22e-6)
    assert fit["bleed_half_v"] == pytest.approx(BLEED["half"], abs=0.002)
    assert fit["bleed_width_v"] == pytest.approx(BLEED["width"], rel=0.02)
    assert fit["bleed_slope_per_v"] == pytest.approx(BLEED["slope"], rel=0.02)
    assert fit["bleed_fit_rms"] < 0.01


def test_bleed_curve_has_a_threshold_and_meets_the_standing_current():
    at = {v: mp.bleed_curve(v, 0.9, 22e-6, BLEED["half"], BLEED["width"], BLEED["slope"]) for v in (0.0, 0.3, 0.9)}
    assert at[0.9] == pytest.approx(22e-6)
    assert at[0.3] == pytest.approx(22e-6 / (1 + math.exp(0.12 / 0.037)) * (1 - 0.6 * 0.55), rel=0.01)
    assert at[0.0] < 1e-9


def test_bleed_fit_refuses_a_curve_without_a_threshold():
    with pytest.raises(ValueError):
        mp.fit_bleed([(v, -current) for v, current in bleed_rows()], 0.9, 22e-6)
    with pytest.raises(ValueError):
        mp.fit_bleed(bleed_rows()[:150], 0.9, 22e-6)
    with pytest.raises(ValueError):
        mp.fit_bleed(bleed_rows(), 0.9, 0.0)
    flat = [(0.005 * i, -22e-6) for i in range(240)]
    with pytest.raises(ValueError):
        mp.fit_bleed(flat, 0.9, 22e-6)


def pull_up_rows(conductance, vdd=1.2):
    """Gate current with PD high and with PD low: an OTA sink of 8 uA and a triode pull-up."""
    gates = [vdd - 0.2 + 0.005 * i for i in range(41)]
    off = [(vg, -8e-6) for vg in gates]
    on = [(vg, -8e-6 + conductance * (vdd - vg) * (1 - (vdd - vg) / 1.7)) for vg in gates]
    return on, off


def test_pull_up_conductance_near_vdd():
    on, off = pull_up_rows(2e-3)
    assert mp.fit_pull_up(on, off, 1.2) == pytest.approx(2e-3 * (1 - 0.075 / 1.7), rel=0.01)


def test_pull_up_with_the_wrong_sign_or_no_points_fails():
    on, off = pull_up_rows(-2e-3)
    with pytest.raises(ValueError):
        mp.fit_pull_up(on, off, 1.2)
    on, off = pull_up_rows(2e-3)
    with pytest.raises(ValueError):
        mp.fit_pull_up(on[:20], off, 1.2)


# LAGS
def first_order(tau, start=mp.SLOPE_START, end=mp.SLOPE_START + mp.LAG_RAMP, rest=1e-6, final=-5e-6, step=2e-9):
    rows = []
    for i in range(int(round(end / step)) + 1):
        t = i * step
        value = rest if t <= start else final + (rest - final) * math.exp(-(t - start) / tau)
        rows.append([t, value, -value])
    return rows


def test_settling_time_of_a_first_order_step():
    for tau in (20e-9, 150e-9, 400e-9):
        rows = first_order(tau)
        assert mp.settling_time(rows, 1, mp.SLOPE_START) == pytest.approx(tau, rel=0.015)
        assert mp.settling_time(rows, 2, mp.SLOPE_START) == pytest.approx(tau, rel=0.015)


def test_settling_time_refuses_a_record_that_has_not_settled():
    with pytest.raises(ValueError):
        mp.settling_time(first_order(400e-9, end=mp.SLOPE_START + 1e-6), 1, mp.SLOPE_START)


def test_settling_time_refuses_a_response_that_peaks():
    rows = first_order(100e-9)
    for row in rows:
        if row[0] > mp.SLOPE_START:
            row[1] += -12e-6 * math.exp(-(row[0] - mp.SLOPE_START) / 600e-9) * (1 - math.exp(-(row[0] - mp.SLOPE_START) / 50e-9))
    with pytest.raises(ValueError, match="peaks"):
        mp.settling_time(rows, 1, mp.SLOPE_START)


def test_settling_time_refuses_garbled_or_missing_records():
    with pytest.raises(ValueError):
        mp.settling_time([[t * 2e-9, 1e-6] for t in range(1000)], 1, mp.SLOPE_START)
    with pytest.raises(ValueError):
        mp.settling_time(first_order(100e-9)[150:], 1, mp.SLOPE_START)
    with pytest.raises(ValueError):
        mp.settling_time(first_order(100e-9)[:105], 1, mp.SLOPE_START)
    with pytest.raises(ValueError):
        mp.settling_time([], 1, mp.SLOPE_START)


def test_lags_under_two_model_steps_fail():
    assert mp.checked_time("lag", 2e-9) == 2e-9
    assert mp.checked_time("lag", 215e-9) == 215e-9
    for value in (-36e-9, 0.0, 1.5e-9, math.nan, math.inf):
        with pytest.raises(ValueError):
            mp.checked_time("lag", value)


def test_interpolation_outside_the_sweep_fails():
    rows = [(0.0, 0.0), (1.0, 2.0)]
    assert mp.interpolate(rows, 0.25) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        mp.interpolate(rows, 1.5)


def test_plusargs_carry_every_parameter():
    assert mp.plusargs({"b": 2e-6, "a": 0.25}) == ["+a=0.25", "+b=2e-06"]


# COMPARISON
def test_error_is_relative_to_the_transistors_either_way():
    assert model.error_pct(24.0, 20.0) == pytest.approx(20.0)
    assert model.error_pct(16.0, 20.0) == pytest.approx(20.0)
    assert model.error_pct(20.0, 40.0) == pytest.approx(50.0)
    assert model.error_pct(40.0, 20.0) == pytest.approx(100.0)


def test_error_needs_a_positive_transistor_figure():
    with pytest.raises(ValueError):
        model.error_pct(20.0, 0.0)
    with pytest.raises(ValueError):
        model.error_pct(20.0, -5.0)


def test_step_deck_keeps_the_bench_and_takes_the_corner():
    deck = model.step_deck("* header\n.param vdd=1.2", "/run/cells.spice", 1e-11)
    assert ".param vdd=1.2" in deck and ".include /run/cells.spice" in deck
    assert "ldo_core.spice" not in deck and "ldo_top.spice" not in deck
    assert str(model.ROOT / "bench/inputs.sp") in deck
    assert "ILOAD vout 0 pwl(0 0 15u 0 16u 0.5m 30u 0.5m 31u 0)" in deck
    assert deck.rstrip().endswith(".param cload=1e-11\n.end")
    assert deck.lower().count("\n.end\n") == 1


# LOAD CAPACITANCE
def test_spice_numbers_with_suffixes():
    assert model.spice_number("10p") == pytest.approx(1e-11)
    assert model.spice_number("1e-11") == pytest.approx(1e-11)
    assert model.spice_number("2.2MEG") == pytest.approx(2.2e6)
    assert model.spice_number("0.1u") == pytest.approx(1e-7)
    for garbled in ("", "p", "ten", "10 p", "10q", "1e-11x"):
        with pytest.raises(ValueError):
            model.spice_number(garbled)


def test_load_comes_from_the_row_or_the_step_deck():
    deck = model.STEP_DECK.read_text()
    assert model.domain_capacitance({}, deck) == pytest.approx(1e-11)
    assert model.domain_capacitance({"SIGNOFF_CLOAD": "1e-10"}, deck) == pytest.approx(1e-10)
    assert model.domain_capacitance({"SIGNOFF_CLOAD": "4p"}, "") == pytest.approx(4e-12)


def test_a_missing_or_garbled_load_fails():
    with pytest.raises(ValueError):
        model.domain_capacitance({}, "CDOM vout 0 {cload}\n")
    with pytest.raises(ValueError):
        model.domain_capacitance({}, ".param cload=10p\n.param cload=20p\n")
    for value in ("", "-1e-11", "0", "1", "ten"):
        with pytest.raises(ValueError):
            model.domain_capacitance({"SIGNOFF_CLOAD": value}, ".param cload=10p\n")


# POWER-GOOD TRIPS
def comparator(rising_at, falling_at, vdd=1.2):
    up = [(0.1 + 0.001 * i, vdd if 0.1 + 0.001 * i > rising_at else 0.0) for i in range(301)]
    down = [(0.4 - 0.001 * i, vdd if 0.4 - 0.001 * i > falling_at else 0.0) for i in range(301)]
    return up, down


def test_trips_are_read_in_each_direction():
    up, down = comparator(0.2505, 0.2235)
    trips = mp.power_good_trips(up, down, 1.2)
    assert trips["pg_rise_v"] == pytest.approx(0.2505, abs=0.001)
    assert trips["pg_fall_v"] == pytest.approx(0.2235, abs=0.001)
    assert mp.crossing([(0.0, 1.0), (1.0, 0.0)], 0.25) == pytest.approx(0.75)


def test_a_comparator_that_never_switches_fails():
    up, down = comparator(9.0, 9.0)
    with pytest.raises(ValueError, match="does not switch"):
        mp.power_good_trips(up, down, 1.2)
    up, _ = comparator(0.2505, 0.2235)
    _, down = comparator(0.2505, 0.0)
    with pytest.raises(ValueError, match="does not fall"):
        mp.power_good_trips(up, down, 1.2)


def test_a_comparator_high_at_the_start_fails():
    up, down = comparator(0.0, 0.0)
    with pytest.raises(ValueError):
        mp.power_good_trips(up, down, 1.2)


def test_ramps_are_long_and_short_enough():
    assert mp.ramp_time(0.01) == pytest.approx(5e-6)
    assert mp.ramp_time(0.3) == pytest.approx(0.4e-6)
    assert mp.ramp_time(1.0) == pytest.approx(0.3e-6)
