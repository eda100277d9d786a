#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

from spice_run import read_values, simulate

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "ip"))
import ldo_divider  # noqa: E402

STEP_V = 0.01  # supply step of the regulation test
WINDOW_V = (0.85, 0.95)
REGULATION_V = 1e-3
TARGET_V = 0.9  # trimmed output


def nominal_header(text):
    """The header with every mismatch model section replaced by its plain one."""
    lines, replaced = [], 0
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.lib\s", line) and re.search(r"_mismatch\s*$", line):
            line, replaced = re.sub(r"_mismatch\s*$", "", line), replaced + 1
        lines.append(line)
    if not replaced:
        raise ValueError("the header loads no mismatch models")
    return "\n".join(lines) + "\n"




def figures(sample, nominal):
    """Figures of one sample from its own and the nominal operating points (volts)."""
    vout = sample["vout"]
    moved = abs(sample["vout_step"] - vout)
    regulating = WINDOW_V[0] <= vout <= WINDOW_V[1] and moved < REGULATION_V
    return {
        "vout_v": vout,
        "vout_error_mv": 1000 * (vout - nominal["vout"]),
        "line_step_mv": 1000 * moved,
        "regulating": 1 if regulating else 0,
        "pg_rise_v": sample["pg_rise"],
        "pg_fall_v": sample["pg_fall"],
        "trim_code": sample["trim_code"],
        "trimmed_error_mv": 1000 * (sample["vout_trimmed"] - TARGET_V),
    }


def trim_search(ratios):
    """Control lines that pick the code whose ratio, scaled from the output at code 16, lands nearest
    the target, as a tester would from the design's ratio table. The code and the supply are kept as
    variables, since every later operating point makes a plot of its own."""
    middle = ldo_divider.MIDDLE_CODE
    values = " ".join(f"{ratio:.9f}" for ratio in ratios)
    return f"""compose ratio values {values}
let least = 1
let best = {middle}
let candidate = 0
while candidate < {len(ratios)}
  let miss = abs(vout*ratio[{middle}]/ratio[candidate] - {TARGET_V})
  if miss < least
    let least = miss
    let best = candidate
  end
  let candidate = candidate + 1
end
let trim_code = best
print trim_code
set code = "$&best"
let supply = v(vdd)
set supply = "$&supply"
"""


def trimmed_point():
    """Control lines that set the trim sources to the picked code at the corner's supply and read the output."""
    bits = "".join(f"alter VTRIM{bit} dc = $supply*(floor($code/{2 ** bit}) - 2*floor($code/{2 ** (bit + 1)}))\n"
                   for bit in range(ldo_divider.BITS))
    return f"""alter VDD dc = $supply
{bits}op
let vout_trimmed = v(vout)
print vout_trimmed
"""


def operating_deck(header, netlist, top, ratios=None):
    """Output at code 16 and after a supply step; with a ratio table, also at the code that the
    sample's own output picks."""
    search, trimmed = (trim_search(ratios), trimmed_point()) if ratios else ("", "")
    return f"""* mismatch sample, operating points
{header}
.include {netlist}
.include {top}
VLINK vsense vout 0
.control
op
let vout = v(vout)
print vout
{search}alter VDD dc = {{vdd + {STEP_V}}}
op
let vout_step = v(vout)
print vout_step
{trimmed}.endc
.end
"""


def power_good_deck(header, netlist, top):
    """VSENSE forced and swept both ways: the comparator's rising and falling trips, referred to VOUT."""
    return f"""* mismatch sample, power-good trips
{header}
.include {netlist}
.include {top}
VFORCE vsense 0 0.78
* A few samples stop the sweep at the comparator's switching point with the time step collapsed
* (seed 44 at ss_1p08V_m40C, node vref); a gmin below the default 1e-12 S carries it through. Seed 54
* on the strapped layout needs more than the default 50 iterations a sweep point there as well.
.option gmin=1e-15 itl2=200
* The sweeps took two thirds of a sample's time from 0.70 to 0.90 V. They now start below the
* falling trip's limit, so the comparator starts low, and turn above every rising trip seen.
.control
dc VFORCE 0.78 0.87 0.5m
meas dc pg_rise when v(pg_raw)={{vdd/2}} rise=1
dc VFORCE 0.87 0.78 -0.5m
meas dc pg_fall when v(pg_raw)={{vdd/2}} fall=1
.endc
.end
"""




def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    top = Path(__file__).with_name("mismatch_top.sp").resolve()
    params = f".param iload={os.environ['SIGNOFF_ILOAD']} vref={os.environ['SIGNOFF_VREF']}\n"
    levels = ["vout", "vout_step"]
    sample = simulate(folder, "sample", operating_deck(header + params, netlist, top, ldo_divider.ratios()),
                      levels + ["trim_code", "vout_trimmed"])
    sample |= simulate(folder, "trips", power_good_deck(header + params, netlist, top), ["pg_rise", "pg_fall"])
    nominal = simulate(folder, "nominal", operating_deck(nominal_header(header) + params, netlist, top), levels)
    for name, value in figures(sample, nominal).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
