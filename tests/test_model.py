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


def test_knee_of_the_bleed():
    rows = [(0.01 * i, -20e-6 * (1 - math.exp(-0.01 * i / 0.3))) for i in range(120)]
    assert mp.knee(rows, 20e-6) == pytest.approx(0.3, rel=0.01)
    with pytest.raises(ValueError):
        mp.knee([(0.0, 0.0), (1.0, -1e-6)], 20e-6)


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
    deck = model.step_deck("* header\n.param vdd=1.2", "/run/cells.spice")
    assert ".param vdd=1.2" in deck and ".include /run/cells.spice" in deck
    assert "ldo_core.spice" not in deck
    assert str(model.ROOT / "ip/ldo_top.spice") in deck
    assert str(model.ROOT / "bench/inputs.sp") in deck
    assert "ILOAD vout 0 pwl(0 0 15u 0 16u 0.5m 30u 0.5m 31u 0)" in deck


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


def test_a_comparator_that_never_rises_keeps_the_tap_below_its_trips():
    up, down = comparator(9.0, 9.0)
    assert mp.power_good_trips(up, down, 1.2) == {"pg_rise_v": 1.2, "pg_fall_v": 1.2}


def test_a_comparator_high_at_the_start_fails():
    up, down = comparator(0.0, 0.0)
    with pytest.raises(ValueError):
        mp.power_good_trips(up, down, 1.2)


def test_ramps_are_long_and_short_enough():
    assert mp.ramp_time(0.01) == pytest.approx(5e-6)
    assert mp.ramp_time(0.3) == pytest.approx(0.4e-6)
    assert mp.ramp_time(1.0) == pytest.approx(0.3e-6)
