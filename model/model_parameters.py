#!/usr/bin/env python3
import math
import re
from pathlib import Path

from spice_run import NUMBER, read_values, read_wrdata, simulate

BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K
FREQUENCY = 1e6  # AC point for capacitances and lags
# Above about 0.5 V/us a stage's bias unit can no longer carry C_B's current, so its node drifts and
# no steady current exists (stage A at ss_1p08V_m40C). The table stops at 0.4 V/us for that reason.
SLOPES = [0.01, 0.03, 0.06, 0.1, 0.2, 0.3, 0.4]  # V/us, both signs
RAMP_LAGS = 6  # slope ramp, in the slowest suppressor lag
LAG_SLOPE = 0.3  # V/us, near the output's slope in a 1 us load edge
LAG_RAMP = 2e-6  # ten times the slowest lag, 0.6 V of travel at VSENSE
MODEL_STEP = 1e-9  # fixed time step of model/ldo_model.sv
SETTLED = 0.02  # largest share of a change still moving in the last fifth of its record
PULL_UP_SPAN = 0.1  # V below VDD over which the pass-gate pull-up is fitted
OVERDRIVE = 0.01  # V past a power-good trip for its delay
SLOPE_START = 0.2e-6
SLOPE_HOLD = 0.05e-6  # rest before each steady-slope ramp, which starts from its operating point

# FIT BOUNDS
# Two to three times the worst of the four corners. A corner whose curves no longer take the model's
# shape then stops the extraction instead of handing the model skewed parameters.
PASS_FIT_LIMIT = 0.05  # rms of the log current ratio
PULL_DOWN_FIT_LIMIT = 0.06  # rms of the log current ratio
GATE_FIT_LIMIT = 0.03  # rms in the largest gate change
BLEED_SLOPE_FIT_LIMIT = 0.2  # rms in the standing bleed


# SIMULATOR OUTPUT
def read_table(path, columns):
    rows = read_wrdata(path, columns)
    if len(rows) < 3:
        raise ValueError(f"{path}: too few rows")
    return rows


# TRIM
CODES, MIDDLE_CODE, BITS = 32, 16, 5
RATIO_AGREEMENT = 1e-5  # code 16 of the sweep against the operating point, relative


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


# DECKS
# trim code 16, the untrimmed ratio
TRIM = "".join(f"VTRIM{bit} trims{bit} 0 {'{vdd}' if high else 0}\nRTRIM{bit} trims{bit} trim{bit} 1k\n"
               for bit, high in enumerate(code_bits(MIDDLE_CODE)))
BIAS = """VDD vdd 0 {vdd}
VREFS vref 0 {vref}
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
VPD pd 0 0
VBE bias_en 0 {vdd}
XBIAS vdd 0 ibias pd bias_en pbias nbias ldo_bias
""" + TRIM


def closed_loop(title, header, netlist, load):
    """The core regulating with its ramp released, VSENSE tied to VOUT and a current load."""
    return f"""* {title}
{header}
.include {netlist}
{BIAS}
VRAMP vramp 0 {{vdd}}
XDUT vdd 0 vout vsense vref vramp pd pbias nbias vpg gate vfb trim0 trim1 trim2 trim3 trim4 ldo_core
VLINK vsense vout 0
ILOAD vout 0 {load}
"""


def regulation_deck(header, netlist):
    """Closed loop, ramp released, at no load and at 0.5 mA."""
    return closed_loop("model parameters: operating points of the core", header, netlist, 0) + """.control
op
let vout_light = v(vout)
let gate_light = v(gate)
let vfb_light = v(vfb)
print vout_light gate_light vfb_light
alter ILOAD dc = 0.5m
op
let vout_full = v(vout)
let gate_full = v(gate)
let vfb_full = v(vfb)
let feedback_ratio = v(vfb)/v(vsense)
let pg_ratio = v(vpg)/v(vsense)
print vout_full gate_full vfb_full feedback_ratio pg_ratio
.endc
.end
"""


def trim_deck(header, netlist, vdd):
    """Closed loop at 0.5 mA through every trim code. The ratio is read at each code's own output, so the
    resistors' voltage coefficient is taken at the level that they regulate at."""
    lines = [closed_loop("model parameters: feedback ratio of every trim code", header, netlist, "0.5m").rstrip(),
             ".control"]
    for code in range(CODES):
        lines += [f"alter VTRIM{bit} dc = {vdd if high else 0:.6g}" for bit, high in enumerate(code_bits(code))]
        lines += ["op", f"let ratio_code{code} = v(vfb)/v(vsense)", f"let vout_code{code} = v(vout)",
                  f"print ratio_code{code} vout_code{code}"]
    return "\n".join(lines + [".endc", ".end", ""])


def trim_names():
    return [f"{quantity}_code{code}" for code in range(CODES) for quantity in ("ratio", "vout")]


def trim_table(values):
    """Feedback ratio and output of every code from the sweep's values. Each code up must lower the ratio,
    as the tap moves one fine unit toward VSS."""
    missing = [name for name in trim_names() if name not in values]
    if missing:
        raise ValueError(f"the trim sweep lacks {', '.join(missing)}")
    ratios = [values[f"ratio_code{code}"] for code in range(CODES)]
    outputs = [values[f"vout_code{code}"] for code in range(CODES)]
    for code, ratio in enumerate(ratios):
        if not 0 < ratio < 1:
            raise ValueError(f"code {code} gives a feedback ratio of {ratio:.6g}")
    for code in range(1, CODES):
        if not ratios[code] < ratios[code - 1]:
            raise ValueError(f"code {code} gives a ratio of {ratios[code]:.6g}, not below code {code - 1}'s "
                             f"{ratios[code - 1]:.6g}, so the switch tree does not follow the code")
    return ratios, outputs


def ratio_parameters(ratios):
    """The table as one plusarg a code, zero-padded so that the sorted list is in code order."""
    if len(ratios) != CODES:
        raise ValueError(f"a ratio table of {len(ratios)} codes, not {CODES}")
    return {f"feedback_ratio_{code:02d}": ratio for code, ratio in enumerate(ratios)}


def core_ports(title, header, netlist, point, sense):
    """The core with every port held at the full-load operating point, VSENSE driven by the given source."""
    return f"""* {title}
{header}
.include {netlist}
{BIAS}
.param vout0={point["vout_full"]} gate0={point["gate_full"]} vfb0={point["vfb_full"]} slope=0.1 ramp=1u
VRAMP vramp 0 {{vdd}}
VPASSOFF pass_off 0 0
XDUT vdd 0 vout vsense vref vramp pass_off pbias nbias vpg gate vfb trim0 trim1 trim2 trim3 trim4 ldo_core
VOUTF vout 0 {{vout0}}
{sense}
VGATE gate 0 {{gate0}}
VFBF vfb 0 {{vfb0}}
"""


def core_deck(header, netlist, point, vdd):
    """Every port of the core held at the full-load operating point, then swept or stepped one at a time."""
    vout, gate, vfb = point["vout_full"], point["gate_full"], point["vfb_full"]
    sense = (f"VSENF vsense 0 pwl(0 {{vout0}} {SLOPE_START:.4g} {{vout0}} "
             f"{{{SLOPE_START:.4g} + ramp}} {{vout0 + slope*1e6*ramp}})")
    return core_ports("model parameters: the core through its ports", header, netlist, point, sense) + f""".control
op
let sense_current = i(VSENF)
print sense_current

* pass device and standing bleed
dc VGATE {gate - 0.25} {vdd} 5m
wrdata pass_gate.txt i(VOUTF)
alter VGATE dc = {vdd}
dc VOUTF 0 {vdd - 0.005} 5m
wrdata bleed_drain.txt i(VOUTF)

* output pull-down, the output current with PD high less that with PD low, pass device off
alter VPASSOFF dc = {vdd}
dc VOUTF 0 {vdd - 0.005} 5m
wrdata pull_down_on.txt i(VOUTF)
alter VPASSOFF dc = 0
alter VGATE dc = {gate}
dc VOUTF {vout - 0.15} {vdd - 0.005} 5m
wrdata pass_drain.txt i(VOUTF)
alter VOUTF dc = {vout}

* pass-gate pull-up, the gate current with PD high less that with PD low
alter VPASSOFF dc = {vdd}
dc VGATE {vdd - 2 * PULL_UP_SPAN:.6g} {vdd} 5m
wrdata pull_up_on.txt i(VGATE)
alter VPASSOFF dc = 0
dc VGATE {vdd - 2 * PULL_UP_SPAN:.6g} {vdd} 5m
wrdata pull_up_off.txt i(VGATE)

* error amplifier
dc VFBF {vfb - 0.26} {vfb + 0.26} 2m
wrdata ota_input.txt i(VGATE)
dc VGATE {gate - 0.06} {gate + 0.06} 1m
wrdata ota_output.txt i(VGATE)

* capacitances and lags
alter VGATE ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let gate_admittance = i(VGATE)
let miller_admittance = i(VOUTF)
print real(gate_admittance) imag(gate_admittance) real(miller_admittance) imag(miller_admittance)
alter VGATE ac = 0
alter VOUTF ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let output_admittance = i(VOUTF)
print real(output_admittance) imag(output_admittance)
alter VOUTF ac = 0
alter VFBF ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let ota_admittance = i(VGATE)
print real(ota_admittance) imag(ota_admittance)
alter VFBF ac = 0
alter VSENF ac = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let sense_admittance = i(VSENF)
print real(sense_admittance) imag(sense_admittance)

* suppressor lags: a slope of {LAG_SLOPE} V/us from 0.2 us, each way
alterparam ramp={LAG_RAMP:.4g}
alterparam slope=-{LAG_SLOPE}
reset
tran 2n {SLOPE_START + LAG_RAMP:.4g}
wrdata lag_down.txt i(VGATE) i(VOUTF)
alterparam slope={LAG_SLOPE}
reset
tran 2n {SLOPE_START + LAG_RAMP:.4g}
wrdata lag_up.txt i(VGATE) i(VOUTF)
.endc
.end
"""


def slope_deck(header, netlist, point, ramp):
    """Steady output slopes of each sign, each ramp centred on the operating point."""
    sense = (f"VSENF vsense 0 pwl(0 {{vout0 - slope*0.5e6*ramp}} {SLOPE_HOLD:.4g} {{vout0 - slope*0.5e6*ramp}} "
             f"{{{SLOPE_HOLD:.4g} + ramp}} {{vout0 + slope*0.5e6*ramp}})")
    lines = [core_ports("model parameters: the suppressor under steady output slopes", header, netlist, point, sense),
             ".control", f"alterparam ramp={ramp:.4g}"]
    for name, slope in slope_runs():
        lines += [f"alterparam slope={slope / 1e6:.6g}", "reset", f"tran 2n {SLOPE_HOLD + ramp:.4g}",
                  f"wrdata {name}.txt i(VGATE) i(VOUTF)"]
    return "\n".join(lines + [".endc", ".end", ""])


def slope_runs():
    """Record name and slope (V/s) of each steady-slope run."""
    return [(f"slope_{label}{index}", sign * magnitude * 1e6)
            for index, magnitude in enumerate(SLOPES) for sign, label in ((1, "up"), (-1, "down"))]


def slope_ramp(lags):
    """Length of every steady-slope ramp: RAMP_LAGS of the slowest suppressor lag."""
    return RAMP_LAGS * max(lags)


def cout_deck(header, netlist, vout):
    return f"""* model parameters: output capacitor
{header}
.include {netlist}
VOUTF vout 0 {vout} ac 1
XCOUT vout 0 ldo_cout
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let cout_admittance = i(VOUTF)
print imag(cout_admittance)
.endc
.end
"""


def softstart_deck(header, netlist):
    """Ramp released at 1 us."""
    return f"""* model parameters: soft-start ramp
{header}
.include {netlist}
{BIAS}
VSR ss_release 0 pwl(0 0 1u 0 1.001u {{vdd}})
XSS vdd 0 pbias pd ss_release vramp pass_off ldo_softstart
CRAMP vramp 0 5f
.control
tran 5n 4u
meas tran ramp_low when v(vramp)=0.05 rise=1
meas tran ramp_high when v(vramp)=0.2 rise=1
let ramp_slope = 0.15/(ramp_high - ramp_low)
print ramp_slope
.endc
.end
"""


def pgcomp_deck(header, netlist):
    return f"""* model parameters: power-good comparator trips
{header}
.include {netlist}
{BIAS}
VPGF vpg 0 0.1
XPG vdd 0 vpg vref pbias pg_raw ldo_pgcomp
CPG pg_raw 0 5f
.control
dc VPGF 0.1 0.4 0.5m
wrdata pg_up.txt v(pg_raw)
dc VPGF 0.4 0.1 -0.5m
wrdata pg_down.txt v(pg_raw)
.endc
.end
"""


def pgcomp_delay_deck(header, netlist, vdd, rise, fall):
    """Response to a 10 mV overdrive past each trip, from well below the falling trip."""
    low, high = fall - 0.02, rise + OVERDRIVE
    below = fall - OVERDRIVE
    return f"""* model parameters: power-good comparator delays
{header}
.include {netlist}
{BIAS}
VPGF vpg 0 pwl(0 {low} 1u {low} 1.001u {high} 3u {high} 3.001u {below})
XPG vdd 0 vpg vref pbias pg_raw ldo_pgcomp
CPG pg_raw 0 5f
.control
tran 1n 5u
meas tran rise_at when v(pg_raw)={vdd / 2} rise=1 td=1u
meas tran fall_at when v(pg_raw)={vdd / 2} fall=1 td=3u
let rise_delay = rise_at - 1u
let fall_delay = fall_at - 3u
print rise_delay fall_delay
.endc
.end
"""


def bias_deck(header, netlist, vdd):
    """Bias enabled at 1 us in the whole macro, so that PBIAS carries every gate on it."""
    return f"""* model parameters: bias start-up
{header}
.include {netlist}
VDD vdd 0 {{vdd}}
VREFS vref 0 {{vref}}
IBIAS vdd ibias 2u
RIB vdd ibias 20meg
VPD pd 0 0
VBE bias_en 0 pwl(0 0 1u 0 1.001u {{vdd}})
VSR ss_release 0 0
XDUT vdd 0 vout vout vref ibias pd bias_en ss_release pg_raw trim0 trim1 trim2 trim3 trim4 ldo_top
{TRIM}RLOAD vout 0 1.8k
CDOM vout 0 10p
CPG pg_raw 0 5f
.control
tran 2n 4u
meas tran pbias_final find v(xdut.pbias) at=3.99u
let settled = {vdd} - 0.9*({vdd} - pbias_final)
meas tran bias_settled when v(xdut.pbias)=settled fall=1 td=1u
let bias_delay = bias_settled - 1u
print bias_delay
.endc
.end
"""


# FITTING
def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("singular system in the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(residuals, start, iterations=200):
    """Levenberg-Marquardt on a residual function of a parameter list, with a numeric Jacobian."""
    x = list(start)
    error = residuals(x)
    cost = sum(r * r for r in error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for index in range(len(x)):
            step = 1e-6 * max(abs(x[index]), 1e-3)
            trial = list(x)
            trial[index] += step
            jacobian.append([(a - b) / step for a, b in zip(residuals(trial), error)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(x))] for i in range(len(x))]
        gradient = [-sum(a * b for a, b in zip(jacobian[i], error)) for i in range(len(x))]
        largest = max(normal[i][i] for i in range(len(x)))
        for i in range(len(x)):
            normal[i][i] = normal[i][i] * (1 + damping) + 1e-9 * largest
        delta = solve(normal, gradient)
        trial = [a + b for a, b in zip(x, delta)]
        try:
            trial_error = residuals(trial)
            trial_cost = sum(r * r for r in trial_error)
        except (OverflowError, ZeroDivisionError):
            trial_cost = math.inf
        if trial_cost < cost:
            x, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 4
    return x, math.sqrt(cost / len(error))


def interpolate(rows, x):
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        if min(x0, x1) <= x <= max(x0, x1):
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} lies outside the swept range")


def slope_at(rows, x, span):
    return (interpolate(rows, x + span) - interpolate(rows, x - span)) / (2 * span)


def ekv(vsg, vsd, specific, threshold, slope_factor, modulation, thermal):
    """PMOS drain current, forward less reverse, with channel-length modulation."""
    def branch(v):
        return math.log1p(math.exp(min(v / (2 * thermal), 200))) ** 2 if v < 400 * thermal else (v / (2 * thermal)) ** 2

    pinch = (vsg - threshold) / slope_factor
    return specific * (branch(pinch) - branch(pinch - vsd)) * (1 + modulation * vsd)


def fit_pass(gate_rows, drain_rows, off_rows, vdd, vout, gate, thermal):
    """EKV parameters of the pass device from its gate and drain sweeps, less the bleed at the same output."""
    points = []
    standing = interpolate(off_rows, vout)
    for vg, current in gate_rows:
        if current - standing > 2e-6:
            points.append((vdd - vg, vdd - vout, current - standing))
    for vo, current in drain_rows:
        if vdd - vo > 0.01:
            points.append((vdd - gate, vdd - vo, current - interpolate(off_rows, vo)))
    if len(points) < 20:
        raise ValueError("too few points on the pass device's curves")

    def residuals(x):
        specific, threshold, slope_factor, modulation = math.exp(x[0]), x[1], x[2], x[3]
        return [math.log(max(ekv(vsg, vsd, specific, threshold, slope_factor, modulation, thermal), 1e-30) / current)
                for vsg, vsd, current in points]

    x, rms = least_squares(residuals, [math.log(1e-4), 0.35, 1.3, 0.3])
    fit = {"pass_specific_a": math.exp(x[0]), "pass_threshold_v": x[1], "pass_slope_factor": x[2],
           "pass_modulation_per_v": x[3], "pass_fit_rms": rms}
    bounded("pass_fit_rms", rms, PASS_FIT_LIMIT)
    return fit


def bounded(name, rms, limit):
    if not rms <= limit:
        raise ValueError(f"{name} of {rms:.4g} is over its bound of {limit:g}, so the curve does not take "
                         f"the model's shape")


def pull_down_curve(v, specific, pinch, modulation, thermal):
    """NMOS with its gate at VDD: forward less reverse current at drain voltage v."""
    return ekv(pinch, v, specific, 0.0, 1.0, modulation, thermal)


def fit_pull_down(on_rows, off_rows, thermal):
    """Pinch-off voltage, specific current and output slope of the output pull-down, from the output
    current with PD low less that with PD high."""
    points = [(vo, interpolate(off_rows, vo) - current) for vo, current in on_rows if vo > 0.01]
    if len(points) < 20:
        raise ValueError("too few points on the pull-down's curve")
    for vo, pulled in points:
        if not pulled > 0:
            raise ValueError(f"PD does not pull the output down at {vo:.3g} V ({pulled:.3g} A)")
    largest = max(current for _, current in points)
    start_pinch = 0.4

    def residuals(x):
        return [math.log(max(pull_down_curve(v, math.exp(x[0]), x[1], x[2], thermal), 1e-30) / current)
                for v, current in points]

    x, rms = least_squares(residuals, [math.log(largest / (start_pinch / (2 * thermal)) ** 2), start_pinch, 0.3])
    fit = {"pull_down_specific_a": math.exp(x[0]), "pull_down_pinch_v": x[1], "pull_down_modulation_per_v": x[2],
           "pull_down_fit_rms": rms}
    if not fit["pull_down_pinch_v"] > 0:
        raise ValueError(f"the pull-down's fit has no channel (fit {fit})")
    bounded("pull_down_fit_rms", rms, PULL_DOWN_FIT_LIMIT)
    return fit


def clamped_exponential(standing, gain, limit, x):
    """A weak-inversion current around its standing value, exp(gain*x), limited softly at limit."""
    start = 1 / (1 / standing - 1 / limit)
    return 1 / (1 / (start * math.exp(min(gain * x, 200))) + 1 / limit)


def fit_suppressor(slopes, gate_change, bleed_change, bleed_standing):
    """Stage A (pull-down) and stage B (pull-up and bleed) from the currents at steady output slopes (V/s)."""
    if len(slopes) != len(gate_change) or len(slopes) != len(bleed_change) or len(slopes) < 6:
        raise ValueError("the suppressor needs equal lists of at least six slopes and currents")
    if not (min(slopes) < 0 < max(slopes)):
        raise ValueError("the suppressor needs slopes of both signs")
    scale = 1e-6

    def bleed_residuals(x):
        gain, limit = math.exp(x[0]) * scale, math.exp(x[1])
        return [(clamped_exponential(bleed_standing, gain, limit, s) - bleed_standing - change) / bleed_standing
                for s, change in zip(slopes, bleed_change)]

    x, bleed_rms = least_squares(bleed_residuals, [math.log(10.0), math.log(5 * bleed_standing)])
    b_gain, bleed_limit = math.exp(x[0]) * scale, math.exp(x[1])
    span = max(abs(c) for c in gate_change)

    def gate_residuals(x):
        standing, a_gain, a_limit, b_limit = math.exp(x[0]), math.exp(x[1]) * scale, math.exp(x[2]), math.exp(x[3])
        return [((standing - clamped_exponential(standing, a_gain, a_limit, -s))
                 + (clamped_exponential(standing, b_gain, b_limit, s) - standing) - change) / span
                for s, change in zip(slopes, gate_change)]

    # The pass-gate copies of the two stages are drawn to cancel at rest, so they share one standing current.
    # The fit has local minima with stage B's limit under its own data, so it starts from several points.
    starts = [[math.log(standing), math.log(gain), math.log(span), math.log(span * share)]
              for standing in (0.25e-6, 1e-6) for gain in (10.0, 30.0) for share in (0.1, 0.3)]
    x, gate_rms = min((least_squares(gate_residuals, start) for start in starts), key=lambda fit: fit[1])
    bounded("suppressor_gate_fit_rms", gate_rms, GATE_FIT_LIMIT)
    bounded("suppressor_bleed_fit_rms", bleed_rms, BLEED_SLOPE_FIT_LIMIT)
    return {"copy_standing_a": math.exp(x[0]), "a_gain_s_per_v": math.exp(x[1]) * scale, "a_limit_a": math.exp(x[2]),
            "b_gain_s_per_v": b_gain, "b_limit_a": math.exp(x[3]),
            "bleed_standing_a": bleed_standing, "bleed_limit_a": bleed_limit,
            "suppressor_gate_fit_rms": gate_rms, "suppressor_bleed_fit_rms": bleed_rms}


def monotonic(name, slopes, changes):
    """Refuses a slope table whose current steps back as the slope rises. Saturated points sit within
    solver noise of each other, so a step back within the settling allowance passes."""
    table = sorted(zip(slopes, changes))
    for (slope, change), (next_slope, next_change) in zip(table, table[1:]):
        if next_change < change - SETTLED * max(abs(change), abs(next_change)):
            raise ValueError(f"the {name} current steps back from {change:.4g} A at {slope / 1e6:.3g} V/us "
                             f"to {next_change:.4g} A at {next_slope / 1e6:.3g} V/us")


def crossing(rows, level):
    """First input at which the output crosses level, or None."""
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return x0 + (x1 - x0) * (level - y0) / (y1 - y0)
    return None


def power_good_trips(up_rows, down_rows, vdd):
    """Rising and falling trips of the comparator, at the tap."""
    level = vdd / 2
    if up_rows[0][1] > level:
        raise ValueError("the power-good comparator is high at the bottom of its sweep")
    rise = crossing(up_rows, level)
    if rise is None:
        raise ValueError(f"the power-good comparator does not switch as VPG rises from {up_rows[0][0]:.3g} "
                         f"to {up_rows[-1][0]:.3g} V, so the model has no trips and PG is never judged")
    fall = crossing(down_rows, level)
    if fall is None:
        raise ValueError(f"the power-good comparator rises at {rise:.4g} V but does not fall as VPG falls "
                         f"to {down_rows[-1][0]:.3g} V")
    return {"pg_rise_v": rise, "pg_fall_v": fall}


def logistic(x):
    return 1 / (1 + math.exp(-x)) if x > -200 else 0.0


def bleed_curve(v, vout, standing, half, width, slope):
    """Bleed current at the output voltage v: a threshold-type turn-on times a linear output conductance,
    equal to the standing current at vout."""
    return (standing * logistic((v - half) / width) / logistic((vout - half) / width)
            * max(1 + slope * (v - vout), 0.0))


def fit_bleed(rows, vout, standing):
    """Turn-on voltage, width and output slope of the bleed from its drain sweep, weighted by ratio so that
    the region below its threshold counts as much as the regulated output."""
    if not standing > 0:
        raise ValueError(f"standing bleed of {standing} A")
    points = [(v, -current) for v, current in rows if -current > 0.002 * standing]
    if len(points) < 20 or max(v for v, _ in points) < vout:
        raise ValueError("too few points on the bleed's curve")

    def residuals(x):
        return [math.log(max(bleed_curve(v, vout, standing, x[0], math.exp(x[1]), x[2]), 1e-30) / current)
                for v, current in points]

    x, rms = least_squares(residuals, [vout / 2, math.log(0.04), 0.5])
    fit = {"bleed_half_v": x[0], "bleed_width_v": math.exp(x[1]), "bleed_slope_per_v": x[2], "bleed_fit_rms": rms}
    if not (0 < fit["bleed_half_v"] < vout and rms < 0.3):
        raise ValueError(f"the bleed's curve has no threshold below the output (fit {fit})")
    return fit


def fit_pull_up(on_rows, off_rows, vdd):
    """Conductance of the pass-gate pull-up, from the gate current with PD high less that with PD low,
    over the last PULL_UP_SPAN below VDD."""
    points = []
    for vg, current in on_rows:
        if 0.002 < vdd - vg <= PULL_UP_SPAN + 1e-9:
            points.append((vdd - vg, current - interpolate(off_rows, vg)))
    if len(points) < 10:
        raise ValueError("too few points on the pull-up's curve")
    conductance = sum(v * i for v, i in points) / sum(v * v for v, _ in points)
    if not conductance > 0:
        raise ValueError(f"the pass-gate pull-up conducts {conductance:.3g} S, so PD does not pull the gate up")
    return conductance


def tail_movement(rows, column, start):
    """Largest distance of a column from its last row over the last fifth of the record after start."""
    tail = [row for row in rows if row[0] >= rows[-1][0] - 0.2 * (rows[-1][0] - start)]
    return max(abs(row[column] - rows[-1][column]) for row in tail)


def steady_change(rows, column, start):
    """Change of a column from its value before start to its last row, which must be steady: the last
    fifth of the record moves by at most SETTLED of that change."""
    before = [row for row in rows if row[0] < start]
    after = [row for row in rows if row[0] > start]
    if not before or len(after) < 10:
        raise ValueError("the record does not span the start of the slope")
    change = rows[-1][column] - before[-1][column]
    if abs(change) < 1e-12:
        raise ValueError("the current does not move with the slope")
    if tail_movement(rows, column, start) > SETTLED * abs(change):
        raise ValueError(f"the current is still moving at the end of the ramp ({rows[-1][0]:.3g} s)")
    return change


def settling_time(rows, column, start):
    """Time from start for a column to cover 1 - 1/e of its change up to the last row: a first-order lag.
    The record must end settled, so that the last row stands for the final value."""
    before = [row for row in rows if row[0] < start]
    after = [row for row in rows if row[0] > start]
    if not before or len(after) < 10:
        raise ValueError("the record does not span the start of the slope")
    rest, final = before[-1][column], rows[-1][column]
    change = final - rest
    if abs(change) < 1e-12:
        raise ValueError("the current does not move with the slope")
    peak = max((row[column] - rest) / change for row in after)
    if peak > 1 + SETTLED:
        raise ValueError(f"the current peaks at {peak:.3g} times its final change, so it is no first-order lag")
    if tail_movement(rows, column, start) > SETTLED * abs(change):
        raise ValueError(f"the current is still moving at the end of the record ({rows[-1][0]:.3g} s)")
    level = rest + (1 - math.exp(-1)) * change
    previous = before[-1]
    for row in after:
        if (row[column] - level) * change >= 0:
            share = (level - previous[column]) / (row[column] - previous[column])
            return previous[0] + share * (row[0] - previous[0]) - start
        previous = row
    raise ValueError("the current never settles")


def checked_time(name, value, shortest=2 * MODEL_STEP):
    """A lag or delay that the model can step through: finite and at least two model steps."""
    if not (math.isfinite(value) and value >= shortest):
        raise ValueError(f"{name} of {value:.4g} s is negative or under {shortest:.3g} s, "
                         f"which the model's {MODEL_STEP:.0e} s step cannot follow")
    return value


def lag(real, imaginary, frequency):
    """Time constant of a single pole from the phase of a response whose low-frequency phase is zero."""
    return math.tan(-math.atan2(imaginary, real)) / (2 * math.pi * frequency)


def fit_ota(input_rows, output_rows, vfb, gate):
    gm = slope_at(input_rows, vfb, 0.004)
    rest = interpolate(input_rows, vfb)
    source = interpolate(input_rows, vfb + 0.25) - rest
    sink = rest - interpolate(input_rows, vfb - 0.25)
    conductance = -slope_at(output_rows, gate, 0.01)
    if gm <= 0 or source <= 0 or sink <= 0 or conductance <= 0:
        raise ValueError("the error amplifier's curves have the wrong sign")
    return {"ota_gm_s": gm, "ota_source_a": source, "ota_sink_a": sink, "ota_output_s": conductance}


# PARAMETERS AT ONE CORNER
def header_value(header, pattern, name):
    found = re.findall(pattern, header)
    if len(found) != 1:
        raise ValueError(f"the header gives {name} {len(found)} times")
    return float(found[0])


def extract(folder, header, netlist):
    folder = Path(folder)
    vdd = header_value(header, rf"(?mi)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", "vdd")
    vref = header_value(header, rf"(?mi)^\.param\s+vref\s*=\s*({NUMBER})\s*$", "vref")
    temp = header_value(header, rf"(?mi)^\.temp\s+({NUMBER})\s*$", "the temperature")
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    omega = 2 * math.pi * FREQUENCY

    point = simulate(folder, "regulation", regulation_deck(header, netlist),
                     ["vout_light", "gate_light", "vfb_light", "vout_full", "gate_full", "vfb_full",
                      "feedback_ratio", "pg_ratio"])

    def rows(name):
        return [(row[0], row[1]) for row in read_table(folder / name, 1)]

    # The comparator goes first, since a model without its trips is of no use.
    simulate(folder, "pgcomp", pgcomp_deck(header, netlist), [])
    params = {"vdd_v": vdd, "vref_v": vref, "thermal_v": thermal}
    params |= power_good_trips(rows("pg_up.txt"), rows("pg_down.txt"), vdd)
    delays = simulate(folder, "pgcomp_delay",
                      pgcomp_delay_deck(header, netlist, vdd, params["pg_rise_v"], params["pg_fall_v"]),
                      ["rise_delay", "fall_delay"])
    params["pg_rise_delay_s"] = checked_time("the power-good rise delay", delays["rise_delay"])
    params["pg_fall_delay_s"] = checked_time("the power-good fall delay", delays["fall_delay"])

    admittances = [f"{part}({name})" for name in ("gate_admittance", "miller_admittance", "output_admittance",
                                                  "ota_admittance", "sense_admittance") for part in ("real", "imag")]
    core = simulate(folder, "core", core_deck(header, netlist, point, vdd),
                    ["sense_current"] + admittances)
    cout = simulate(folder, "cout", cout_deck(header, netlist, point["vout_full"]), ["imag(cout_admittance)"])
    # The step deck's nested include of bench/trim.sp would find a trim.sp in this folder first.
    trim = simulate(folder, "trim_sweep", trim_deck(header, netlist, vdd), trim_names())
    ratios, outputs = trim_table(trim)
    if abs(ratios[MIDDLE_CODE] / point["feedback_ratio"] - 1) > RATIO_AGREEMENT:
        raise ValueError(f"code {MIDDLE_CODE} of the trim sweep gives a ratio of {ratios[MIDDLE_CODE]:.6g}, "
                         f"the operating point {point['feedback_ratio']:.6g}")
    ramp = simulate(folder, "softstart", softstart_deck(header, netlist), ["ramp_slope"])
    bias = simulate(folder, "bias", bias_deck(header, netlist, vdd), ["bias_delay"])

    params |= fit_pass(rows("pass_gate.txt"), rows("pass_drain.txt"), rows("bleed_drain.txt"), vdd,
                       point["vout_full"], point["gate_full"], thermal)
    params["pull_up_s"] = fit_pull_up(rows("pull_up_on.txt"), rows("pull_up_off.txt"), vdd)
    params |= fit_pull_down(rows("pull_down_on.txt"), rows("bleed_drain.txt"), thermal)
    params |= fit_ota(rows("ota_input.txt"), rows("ota_output.txt"), point["vfb_full"], point["gate_full"])
    params["ota_lag_s"] = checked_time("the error amplifier's lag",
                                       lag(core["real(ota_admittance)"], core["imag(ota_admittance)"], FREQUENCY))
    params["ota_offset_v"] = point["vfb_full"] - vref
    params["gate_full_v"] = point["gate_full"]

    down = read_table(folder / "lag_down.txt", 2)
    up = read_table(folder / "lag_up.txt", 2)
    for name, record, column in (("gate_down_lag_s", down, 1), ("gate_up_lag_s", up, 1),
                                 ("bleed_fall_lag_s", down, 2), ("bleed_rise_lag_s", up, 2)):
        try:
            params[name] = checked_time(name, settling_time(record, column, SLOPE_START))
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None

    lags = [params[name] for name in ("gate_down_lag_s", "gate_up_lag_s", "bleed_fall_lag_s", "bleed_rise_lag_s")]
    simulate(folder, "slopes", slope_deck(header, netlist, point, slope_ramp(lags)), [])
    slopes, gate_change, bleed_change = [], [], []
    for name, slope in slope_runs():
        record = read_table(folder / f"{name}.txt", 2)
        try:
            gate_change.append(steady_change(record, 1, SLOPE_HOLD))
            bleed_change.append(-steady_change(record, 2, SLOPE_HOLD))
        except ValueError as error:
            raise ValueError(f"{name} at {slope / 1e6:.3g} V/us: {error}") from None
        slopes.append(slope)
    monotonic("gate", slopes, gate_change)
    monotonic("bleed", slopes, bleed_change)
    standing = -interpolate(rows("bleed_drain.txt"), point["vout_full"])
    params |= fit_bleed(rows("bleed_drain.txt"), point["vout_full"], standing)
    params |= fit_suppressor(slopes, gate_change, bleed_change, standing)

    miller = core["imag(miller_admittance)"] / omega
    params["miller_f"] = miller
    params["gate_f"] = -core["imag(gate_admittance)"] / omega - miller
    params["output_f"] = -(core["imag(output_admittance)"] + cout["imag(cout_admittance)"]
                           + core["imag(sense_admittance)"]) / omega - miller
    ratio = point["feedback_ratio"]
    params |= ratio_parameters(ratios)
    params |= {f"vout_code{code:02d}_v": output for code, output in enumerate(outputs)}
    params["pg_ratio"] = point["pg_ratio"]
    params["divider_ohm"] = (point["vout_full"] - point["vfb_full"]) / -core["sense_current"] / (1 - ratio)
    params["ramp_slope_v_per_s"] = ramp["ramp_slope"]
    params["bias_delay_s"] = checked_time("the bias delay", bias["bias_delay"])
    params["vout_light_v"] = point["vout_light"]
    params["vout_full_v"] = point["vout_full"]
    return params


def plusargs(params):
    return [f"+{name}={value:.9g}" for name, value in sorted(params.items())]
