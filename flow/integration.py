#!/usr/bin/env python3
import os
import re
import resource
import sys
import time
from pathlib import Path

import lef2lib
import run as flow
from run import FlowError

ROOT = flow.ROOT
DESIGN = ROOT / "flow" / "integration"
CONFIG = DESIGN / "config.mk"
LIBERTY = DESIGN / "ldo_top.lib"
OPEN_PINS = ROOT / "flow" / "open_pins.py"
WORK = ROOT / "build" / "integration" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "ldo_chip" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "ldo_chip" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "ldo_chip" / "base"
MACRO = "regulator"
SUPPLIES = ("VDD", "VSS")

# LDO_TOP_LEF points the run at another abstract of the macro while it is redrawn.
LEF = Path(os.environ.get("LDO_TOP_LEF", ROOT / "build" / "layout" / "ldo_top.lef")).resolve()
GDS = ROOT / "build" / "layout" / "ldo_top.gds"

OPEN_COUNT = re.compile(r"open_pins = (\d+)", re.MULTILINE)
DROP = re.compile(r"^Worstcase voltage: .*", re.MULTILINE)


# CHECKS
def check_liberty():
    """The committed Liberty must be what lef2lib writes from the abstract in use."""
    try:
        fresh = lef2lib.generate(LEF, source="lef/ldo_top.lef")
    except (OSError, lef2lib.LefError) as error:
        raise FlowError(f"cannot read {LEF}: {error}") from error
    if fresh != flow.read_file(LIBERTY):
        raise FlowError(f"{LIBERTY.relative_to(ROOT)} differs from the pins of {LEF}, run make liberty")


def check_supply_analysis():
    # The final report skips its drop analysis without a word when a net is not listed.
    text = flow.read_file(LOGS / "6_report.log")
    found = len(DROP.findall(text))
    if found != len(SUPPLIES):
        raise FlowError(f"6_report.log holds {found} drop analyses, not one for each of {', '.join(SUPPLIES)}")


def open_pins(name, *damage):
    log = WORK / f"open_pins_{name}.log"
    flow.run(["openroad", "-python", "-no_splash", "-exit", str(OPEN_PINS), str(RESULTS / "6_final.odb"),
              "--instance", MACRO, *damage], log)
    counts = OPEN_COUNT.findall(flow.read_file(log))
    if len(counts) != 1:
        raise FlowError(f"{log} holds {len(counts)} counts of open pins")
    return int(counts[0])


def self_check():
    # Each damaged copy lives only in the counter's memory.
    for name, damage in (("open_pd", ("--open", "PD")), ("cut_vdd", ("--cut", "VDD"))):
        count = open_pins(name, *damage)
        if count != 1:
            raise FlowError(f"the counter finds {count} open pins in the copy {name}, not 1")


def main():
    start = time.monotonic()
    try:
        for view in (LEF, GDS):
            if not view.is_file():
                raise FlowError(f"{view} is missing, run make layout")
        check_liberty()
        flow.run_flow(CONFIG, WORK, RESULTS, [f"LDO_TOP_LEF={LEF}", f"LDO_TOP_GDS={GDS}"])
        check_supply_analysis()
        figures = {
            "route_violations": flow.route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.json"),
            "open_pins": open_pins("final"),
        }
        self_check()
    except FlowError as error:
        print(f"integration: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["run_wall_s"] = time.monotonic() - start
    figures["run_cpu_s"] = usage.ru_utime + usage.ru_stime
    print(f"integration: macro abstract {LEF}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
