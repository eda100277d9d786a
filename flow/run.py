#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
CONFIG = ROOT / "flow" / "ldo_seq" / "config.mk"
SDC = ROOT / "flow" / "ldo_seq" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "ldo_seq" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "ldo_seq" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "ldo_seq" / "base"
CORES = 2

# The same Liberty that the flow repairs against at each corner
CORNER_LIBERTY = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATION = re.compile(r"violation type: \S.*")
DETAIL = re.compile(r"\t(srcs: .*|comment: .*|bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+)")
SLACK = re.compile(r"(setup|hold)_slack_ns = (\S+)")


class FlowError(Exception):
    pass


# PARSERS
# The router leaves its report empty when the route is clean.
def count_violations(text):
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line):
            if count > boxes:
                raise FlowError(f"violation before line {number} has no bbox")
            count += 1
        elif DETAIL.fullmatch(line) and count:
            if line.startswith("\tbbox"):
                boxes += 1
        else:
            raise FlowError(f"unreadable DRC report line {number}: {line!r}")
    if count != boxes:
        raise FlowError("last violation has no bbox")
    return count


def metric_violations(text):
    metrics = json.loads(text)
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError("detailedroute__route__drc_errors missing from the route metrics")
    return value


def read_slack(text):
    slack = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        value = float(match.group(2))
        # OpenSTA gives 1e30 when no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{match.group(1)} slack is {match.group(2)}, so no path was timed")
        slack[match.group(1)] = value
    if set(slack) != {"setup", "hold"}:
        raise FlowError(f"slack report lacks {sorted({'setup', 'hold'} - set(slack))}")
    return slack


def worst_slack(slack):
    return min(slack["setup"], slack["hold"])


# STEPS
def run(command, log, environment=None):
    # A make above this script would hand its jobserver and overrides down to the stock flow.
    environment = {name: value for name, value in (environment or os.environ).items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from error
    if result.returncode:
        errors = [line for line in Path(log).read_text(errors="replace").splitlines() if line.startswith("[ERROR")]
        first = f" after {errors[0]}" if errors else ""
        raise FlowError(f"{command[0]} exited with {result.returncode}{first}, see {log}")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(config=CONFIG, work=WORK, results=RESULTS, variables=()):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", *variables, "finish"], work / "flow.log")
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")


def route_violations(report, metrics):
    count = count_violations(read_file(report))
    metric = metric_violations(read_file(metrics))
    if count != metric:
        raise FlowError(f"DRC report lists {count} violations and the route metrics {metric}")
    return count


def corner_slack(corner):
    out = WORK / "sta" / corner
    environment = dict(os.environ, STA_ODB=str(RESULTS / "6_final.odb"), STA_LIBERTY=str(CORNER_LIBERTY[corner]),
                       STA_SDC=str(SDC), STA_RCX=str(PLATFORM / "rcx_patterns.rules"), STA_OUT=str(out))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(STA_SCRIPT)],
        WORK / f"sta_{corner}.log", environment)
    return worst_slack(read_slack(read_file(out / "slack.txt")))


def main():
    try:
        run_flow()
        figures = {"route_violations": route_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.json")}
        for corner in CORNER_LIBERTY:
            figures[f"slack_{corner}_ns"] = corner_slack(corner)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
