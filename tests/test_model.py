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



def test_kick_load_comes_from_the_kick_deck():
    assert model.kick_domain(model.KICK_DECK.read_text()) == pytest.approx(1e-11)
    assert model.kick_domain("XDUT vdd 0 vout ldo_top\nCDOM vout 0 4.7p\n") == pytest.approx(4.7e-12)


def test_a_missing_repeated_or_garbled_kick_load_fails():
    for deck in ("XDUT vdd 0 vout ldo_top\n", "CDOM vout 0 10p\nCDOM vout 0 20p\n", "CDOM vout 0 {cdom}\n",
                 "CDOM vout 0 0\n", "CDOM vout 0 1\n"):
        with pytest.raises(ValueError):
            model.kick_domain(deck)


# MODEL AT POWER-DOWN
# parameters extracted at tt_1p20V_27C, with the kick bench's 10 pF domain
TYPICAL = {
    "a_gain_s_per_v": 1.047e-05, "a_limit_a": 1.369e-05, "b_gain_s_per_v": 7.580e-06, "b_limit_a": 2.534e-06,
    "bias_delay_s": 7.037e-08, "bleed_fall_lag_s": 8.679e-08, "bleed_half_v": 0.42406, "bleed_limit_a": 1.755e-04,
    "bleed_rise_lag_s": 2.106e-07, "bleed_slope_per_v": 0.5599, "bleed_standing_a": 2.212e-05,
    "bleed_width_v": 0.036531, "copy_standing_a": 5.175e-07, "divider_ohm": 177199.0, "domain_f": 1e-11,
    "gate_down_lag_s": 2.157e-07, "gate_f": 3.935e-13, "gate_full_v": 0.731479,
    "gate_up_lag_s": 1.730e-07, "miller_f": 4.318e-12, "ota_gm_s": 1.1063e-04, "ota_lag_s": 4.046e-08,
    "ota_offset_v": -1.44e-04, "ota_output_s": 9.023e-07, "ota_sink_a": 8.601e-06, "ota_source_a": 8.567e-06,
    "output_f": 4.355e-12, "pass_modulation_per_v": 0.56312, "pass_slope_factor": 1.18957,
    "pass_specific_a": 1.49417e-04, "pass_threshold_v": 0.374202, "pg_fall_delay_s": 3.331e-07, "pg_fall_v": 0.22325,
    "pg_ratio": 0.296297, "pg_rise_delay_s": 2.177e-07, "pg_rise_v": 0.25025, "pull_down_modulation_per_v": 0.3764,
    "pull_down_pinch_v": 0.40819, "pull_down_specific_a": 9.639e-06, "pull_up_s": 1.8935e-03,
    "ramp_slope_v_per_s": 281367.0, "thermal_v": 0.025865, "vdd_v": 1.2, "vout_full_v": 0.899481, "vref_v": 0.25,
}
# the divider's step of 1/56 of two units in 53.93, about the extracted ratio at code 16
TRIM_STEP = 6.3937e-4
TRIM_RATIOS = [0.277778 + (16 - code) * TRIM_STEP for code in range(32)]
TYPICAL |= mp.ratio_parameters(TRIM_RATIOS)


def kick(folder, params):
    log = model.run_testbench(folder, model.ROOT / "model/ldo_model_kick.sv", mp.plusargs(params))
    return mp.read_values(log, model.KICK_FIGURES)


def test_model_pulls_the_output_down_when_pd_rises(tmp_path):
    figures = kick(tmp_path, TYPICAL)
    assert figures["kick_settled_v"] == pytest.approx(0.9036, abs=0.002)
    assert figures["kick_peak_v"] < figures["kick_settled_v"] + 0.002
    assert abs(figures["kick_end_v"]) < 0.005


def test_model_without_the_pull_down_is_kicked_and_held_up(tmp_path):
    figures = kick(tmp_path, TYPICAL | {"pull_down_specific_a": 1e-18})
    assert figures["kick_peak_v"] > 0.95
    assert figures["kick_end_v"] > 0.3


def test_model_refuses_a_missing_pull_down_parameter(tmp_path):
    params = dict(TYPICAL)
    del params["pull_down_pinch_v"]
    with pytest.raises(RuntimeError):
        kick(tmp_path, params)


# TRIM
def trim_log(ratios, outputs):
    return "".join(f"ratio_code{code} = {ratio:.10e}\nvout_code{code} = {output:.10e}\n"
                   for code, (ratio, output) in enumerate(zip(ratios, outputs)))


def trim_outputs(ratios):
    return [0.25 / ratio for ratio in ratios]


def test_trim_deck_runs_every_code_at_full_load():
    deck = mp.trim_deck("* header", "/run/cells.spice", 1.2)
    assert deck.count("\nop\n") == 32
    assert "ILOAD vout 0 0.5m" in deck
    assert "XDUT vdd 0 vout vsense vref vramp pd pbias nbias vpg gate vfb trim0 trim1 trim2 trim3 trim4 ldo_core" in deck
    # code 19 is 10011, least significant bit on TRIM0
    code = deck.index("print ratio_code19 vout_code19")
    assert deck[deck.rindex("print ratio_code18", 0, code):code].count("alter") == 5
    for bit, level in enumerate(("1.2", "1.2", "0", "0", "1.2")):
        assert f"alter VTRIM{bit} dc = {level}\n" in deck[deck.rindex("print ratio_code18", 0, code):code]
    assert "VTRIM4 trims4 0 {vdd}" in deck and "VTRIM0 trims0 0 0" in deck


def test_ratio_table_is_read_in_code_order():
    outputs = trim_outputs(TRIM_RATIOS)
    ratios, read = mp.trim_table(mp.read_values(trim_log(TRIM_RATIOS, outputs), mp.trim_names()))
    assert ratios == pytest.approx(TRIM_RATIOS, rel=1e-9)
    assert read == pytest.approx(outputs, rel=1e-9)
    assert ratios[0] == pytest.approx(0.288008, abs=1e-6) and ratios[31] == pytest.approx(0.268187, abs=1e-6)
    assert read[31] - read[0] == pytest.approx(0.0641, abs=0.0005)


def test_a_short_or_garbled_ratio_table_fails():
    outputs = trim_outputs(TRIM_RATIOS)
    log = trim_log(TRIM_RATIOS, outputs)
    with pytest.raises(ValueError):
        mp.read_values(trim_log(TRIM_RATIOS[:31], outputs[:31]), mp.trim_names())
    with pytest.raises(ValueError):
        mp.read_values(log.replace("ratio_code7 = ", "ratio_code7 = x"), mp.trim_names())
    values = mp.read_values(log, mp.trim_names())
    del values["vout_code31"]
    with pytest.raises(ValueError, match="lacks vout_code31"):
        mp.trim_table(values)
    with pytest.raises(ValueError, match="lacks"):
        mp.trim_table({})


def test_a_ratio_table_out_of_code_order_fails():
    for ratios in (TRIM_RATIOS[::-1], TRIM_RATIOS[:5] + [TRIM_RATIOS[6], TRIM_RATIOS[5]] + TRIM_RATIOS[7:],
                   [TRIM_RATIOS[16]] * 32):
        values = mp.read_values(trim_log(ratios, trim_outputs(ratios)), mp.trim_names())
        with pytest.raises(ValueError, match="does not follow the code"):
            mp.trim_table(values)
    for bad in (0.0, 1.0, -0.28):
        ratios = list(TRIM_RATIOS)
        ratios[0] = bad
        with pytest.raises(ValueError, match="code 0 gives"):
            mp.trim_table(mp.read_values(trim_log(ratios, trim_outputs(TRIM_RATIOS)), mp.trim_names()))


def test_ratio_table_is_written_one_plusarg_a_code():
    arguments = mp.plusargs(mp.ratio_parameters(TRIM_RATIOS) | {"pg_ratio": 0.2954})
    assert len(arguments) == 33
    assert arguments[0] == "+feedback_ratio_00=0.28800792"
    assert arguments[16] == "+feedback_ratio_16=0.277778"
    assert arguments[31] == "+feedback_ratio_31=0.26818745"
    assert arguments[32] == "+pg_ratio=0.2954"
    for code in range(32):
        assert arguments[code].startswith(f"+feedback_ratio_{code:02d}=")
    for ratios in (TRIM_RATIOS[:31], TRIM_RATIOS + [0.26]):
        with pytest.raises(ValueError):
            mp.ratio_parameters(ratios)


def trim_figures(used, settled, drift):
    return f"trim_used = {used}\nsettled_v = {settled}\ndrift_mv = {drift}\n"


def test_settled_output_is_read_at_its_own_code():
    assert model.settled_figures(trim_figures(31, 0.932029, 0.0), 31) == pytest.approx(0.932029)
    with pytest.raises(ValueError, match="not the 31"):
        model.settled_figures(trim_figures(16, 0.899843, 0.0), 31)
    with pytest.raises(ValueError, match="moves"):
        model.settled_figures(trim_figures(0, 0.867891, 0.5), 0)
    with pytest.raises(ValueError):
        model.settled_figures("trim_used = 0\nsettled_v = 0.867891\n", 0)


def test_model_output_follows_the_trim_code(tmp_path):
    plusargs = mp.plusargs(TYPICAL)
    output = {code: model.model_output(tmp_path, plusargs, code) for code in (0, 16, 31)}
    reference = TYPICAL["vref_v"] + TYPICAL["ota_offset_v"]
    for code in (0, 31):
        expected = reference * (1 / TRIM_RATIOS[code] - 1 / TRIM_RATIOS[16])
        assert output[code] - output[16] == pytest.approx(expected, abs=0.3e-3)
    assert output[0] - output[16] == pytest.approx(-0.0320, abs=0.001)
    assert output[31] - output[16] == pytest.approx(0.0321, abs=0.001)


def test_model_refuses_a_short_ratio_table(tmp_path):
    params = dict(TYPICAL)
    del params["feedback_ratio_31"]
    with pytest.raises(RuntimeError):
        kick(tmp_path, params)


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


def test_slope_ramp_is_six_of_the_slowest_lags():
    assert mp.slope_ramp([150e-9, 231e-9, 90e-9, 200e-9]) == pytest.approx(6 * 231e-9)
    assert mp.slope_ramp([231e-9, 90e-9, 150e-9, 20e-9]) == pytest.approx(6 * 231e-9)
    assert mp.slope_ramp([20e-9, 90e-9, 150e-9, 231e-9]) == pytest.approx(6 * 231e-9)


def test_slope_deck_runs_every_slope_over_one_centred_ramp():
    point = {"vout_full": 0.9, "gate_full": 0.73, "vfb_full": 0.25}
    deck = mp.slope_deck("* header", "/run/cells.spice", point, 1.1e-6)
    runs = mp.slope_runs()
    assert len(runs) == 2 * len(mp.SLOPES) and len({name for name, _ in runs}) == len(runs)
    assert sorted(slope for _, slope in runs) == sorted(sign * m * 1e6 for m in mp.SLOPES for sign in (1, -1))
    assert deck.count("alterparam ramp=1.1e-06") == 1
    assert deck.count("tran 2n 1.15e-06") == len(runs)
    for name, slope in runs:
        assert f"alterparam slope={slope / 1e6:.6g}\nreset\ntran 2n 1.15e-06\nwrdata {name}.txt" in deck
    assert ("pwl(0 {vout0 - slope*0.5e6*ramp} 5e-08 {vout0 - slope*0.5e6*ramp} {5e-08 + ramp} "
            "{vout0 + slope*0.5e6*ramp})") in deck


# STEADY SLOPES
def slope_record(tau, ramp, rest=1e-6, final=-5e-6, step=2e-9):
    """A first-order approach from rest toward final after SLOPE_START, over one ramp."""
    return first_order(tau, end=mp.SLOPE_START + ramp, rest=rest, final=final, step=step)


def test_steady_change_of_a_ramp_five_lags_long():
    change = mp.steady_change(slope_record(200e-9, 1e-6), 1, mp.SLOPE_START)
    assert change == pytest.approx(-6e-6 * (1 - math.exp(-5)), rel=1e-3)
    assert mp.steady_change(slope_record(200e-9, 1e-6), 2, mp.SLOPE_START) == pytest.approx(-change)


def test_a_ramp_that_has_not_settled_fails():
    with pytest.raises(ValueError, match="still moving"):
        mp.steady_change(slope_record(200e-9, 0.6e-6), 1, mp.SLOPE_START)
    # a stage that slews and then collapses, as stage A does at 0.7 V/us
    rows = slope_record(100e-9, 1.2e-6)
    for row in rows:
        if row[0] > 0.6e-6:
            row[1] *= math.exp(-(row[0] - 0.6e-6) / 300e-9)
    with pytest.raises(ValueError, match="still moving"):
        mp.steady_change(rows, 1, mp.SLOPE_START)


def test_a_steady_record_without_rest_or_change_fails():
    with pytest.raises(ValueError):
        mp.steady_change(slope_record(200e-9, 1e-6)[150:], 1, mp.SLOPE_START)
    with pytest.raises(ValueError):
        mp.steady_change(slope_record(200e-9, 1e-6)[:105], 1, mp.SLOPE_START)
    with pytest.raises(ValueError, match="does not move"):
        mp.steady_change(slope_record(200e-9, 1e-6, rest=1e-6, final=1e-6), 1, mp.SLOPE_START)


def test_a_monotonic_table_passes_in_any_order():
    slopes, gate, bleed = suppressor_data()
    mp.monotonic("gate", slopes, gate)
    mp.monotonic("bleed", slopes, bleed)
    mp.monotonic("gate", slopes[::-1], gate[::-1])
    # saturated points a little apart, within the settling allowance
    mp.monotonic("bleed", [-0.4e6, -0.3e6, -0.2e6], [-18.290e-6, -18.295e-6, -17.95e-6])


def test_a_table_that_steps_back_fails():
    # gate falling at ss_1p08V_m40C from ramps shorter than the lags
    slopes = [-1.0e6, -0.7e6, -0.4e6, 0.4e6]
    gate = [-15.56e-6, -18.15e-6, -9.0e-6, 2.0e-6]
    with pytest.raises(ValueError, match="steps back"):
        mp.monotonic("gate", slopes, gate)
    with pytest.raises(ValueError, match="steps back"):
        mp.monotonic("gate", slopes[::-1], gate[::-1])
    with pytest.raises(ValueError, match="steps back"):
        mp.monotonic("bleed", [0.1e6, 0.2e6], [20e-6, 19.3e-6])


# FIT BOUNDS
def test_a_fit_error_within_its_bound_passes_and_over_it_fails():
    mp.bounded("fit", 0.049, 0.05)
    mp.bounded("fit", 0.05, 0.05)
    for rms in (0.051, 0.5, math.nan, math.inf):
        with pytest.raises(ValueError, match="over its bound"):
            mp.bounded("fit", rms, 0.05)


def test_pass_fit_over_its_bound_fails():
    vdd, vout, gate = 1.2, 0.9, 0.7
    off = [(0.005 * i, 0.0) for i in range(240)]
    # a device whose current doubles every 50 mV of drain voltage takes no EKV shape
    gate_rows = [(gate - 0.25 + 0.005 * i, pass_current(vdd - (gate - 0.25 + 0.005 * i), vdd - vout))
                 for i in range(100)]
    drain_rows = [(vout - 0.15 + 0.005 * i, 1e-4 * 2 ** ((0.15 - 0.005 * i) / 0.05)) for i in range(85)]
    with pytest.raises(ValueError, match="pass_fit_rms"):
        mp.fit_pass(gate_rows, drain_rows, off, vdd, vout, gate, THERMAL)


def test_suppressor_fit_over_its_bounds_fails():
    slopes, gate, bleed = suppressor_data()
    # stage B's lift of the gate turned into a pull-down
    bent = [change if slope < 0 else -change for slope, change in zip(slopes, gate)]
    with pytest.raises(ValueError, match="suppressor_gate_fit_rms"):
        mp.fit_suppressor(slopes, bent, bleed, SUPPRESSOR["bleed"])
    # a bleed that rises with both signs of slope
    folded = [abs(change) for change in bleed]
    with pytest.raises(ValueError, match="suppressor_bleed_fit_rms"):
        mp.fit_suppressor(slopes, gate, folded, SUPPRESSOR["bleed"])


# OUTPUT PULL-DOWN
PULL_DOWN = {"specific": 9.7e-6, "pinch": 0.41, "modulation": 0.38}


def pull_down_rows(specific=PULL_DOWN["specific"], bleed=22e-6, vdd=1.2):
    """Output current with PD low (the bleed alone) and with PD high (bleed and pull-down)."""
    outputs = [0.005 * i for i in range(int(vdd / 0.005))]
    off = [(v, -bleed * min(v / 0.5, 1.0)) for v in outputs]
    on = [(v, current - mp.pull_down_curve(v, specific, PULL_DOWN["pinch"], PULL_DOWN["modulation"], THERMAL))
          for v, current in off]
    return on, off


def test_pull_down_fit_recovers_a_known_device():
    fit = mp.fit_pull_down(*pull_down_rows(), THERMAL)
    assert fit["pull_down_specific_a"] == pytest.approx(PULL_DOWN["specific"], rel=0.02)
    assert fit["pull_down_pinch_v"] == pytest.approx(PULL_DOWN["pinch"], abs=0.003)
    assert fit["pull_down_modulation_per_v"] == pytest.approx(PULL_DOWN["modulation"], rel=0.02)
    assert fit["pull_down_fit_rms"] < 0.01
    at = mp.pull_down_curve(0.9, PULL_DOWN["specific"], PULL_DOWN["pinch"], PULL_DOWN["modulation"], THERMAL)
    assert 0.5e-3 < at < 1.5e-3


def test_pull_down_curve_conducts_from_zero_and_saturates():
    def curve(v):
        return mp.pull_down_curve(v, PULL_DOWN["specific"], PULL_DOWN["pinch"], PULL_DOWN["modulation"], THERMAL)
    assert curve(0.0) == pytest.approx(0.0, abs=1e-15)
    assert curve(0.05) / 0.05 > 2 * (curve(0.9) - curve(0.6)) / 0.3 > 0
    assert curve(-0.05) < 0


def test_no_pull_down_or_one_that_pushes_fails():
    on, off = pull_down_rows(specific=0.0)
    with pytest.raises(ValueError, match="does not pull"):
        mp.fit_pull_down(on, off, THERMAL)
    on, off = pull_down_rows()
    with pytest.raises(ValueError, match="does not pull"):
        mp.fit_pull_down(off, on, THERMAL)


def test_pull_down_fit_over_its_bound_fails():
    on, off = pull_down_rows()
    # half the device drops out halfway up the sweep
    broken = [(v, current if v < 0.6 else (current + off_current) / 2)
              for (v, current), (_, off_current) in zip(on, off)]
    with pytest.raises(ValueError, match="pull_down_fit_rms"):
        mp.fit_pull_down(broken, off, THERMAL)
    # no pull-down over the top of the sweep
    opened = [(v, current if v < 0.6 else off_current) for (v, current), (_, off_current) in zip(on, off)]
    with pytest.raises(ValueError, match="does not pull"):
        mp.fit_pull_down(opened, off, THERMAL)
    on, _ = pull_down_rows()
    with pytest.raises(ValueError, match="too few"):
        mp.fit_pull_down(on[:20], off, THERMAL)
