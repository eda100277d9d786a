#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import model
from model import model_parameters

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ldo_seq.sv"
LINT_CONTROL = ROOT / "tb" / "seq_lint.vlt"
BENCHES = {"seq_tb": "failures", "seq_reset_tb": "unknown_outputs"}


def read_count(log, name):
    """The one count that a bench prints as 'name = N'."""
    matches = re.findall(rf"(?m)^{name} = (.*)$", log)
    if len(matches) != 1:
        raise ValueError(f"{name}: expected one line in the bench output, found {len(matches)}")
    if not re.fullmatch(r"\d+", matches[0].strip()):
        raise ValueError(f"{name}: not a count: {matches[0]!r}")
    return int(matches[0])


def lint_clean(returncode, output):
    return returncode == 0 and not re.search(r"%(Warning|Error)", output)


def bench_arguments(environment):
    """Supply and reference of the corner for the benches' own plusargs."""
    vdd = float(environment["SIGNOFF_VDD"])
    vref = float(environment["SIGNOFF_VREF"])
    if not (0 < vdd < 2 and 0 < vref < vdd):
        raise ValueError(f"supply {vdd} V or reference {vref} V out of range")
    return [f"+bench_vdd={vdd:.6g}", f"+bench_vref={vref:.6g}"]


def lint(folder):
    # The RTL is linted as simulated and as synthesised.
    for name, defines in (("lint", []), ("lint_synthesis", ["-DSYNTHESIS"])):
        command = ["verilator", "--lint-only", "-Wall", *defines, "--top-module", "ldo_seq",
                   LINT_CONTROL, RTL, *model.KIT_MODELS]
        returncode, output = model.run(command, folder / f"{name}.log", folder)
        if not lint_clean(returncode, output):
            sys.stderr.write(output)
            raise RuntimeError(f"Verilator lint is not clean, see {folder / name}.log")


def simulate(folder, top, plusargs):
    output = model.run_testbench(folder, ROOT / "tb" / f"{top}.sv", plusargs)
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return read_count(output, BENCHES[top])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for needed in [LINT_CONTROL] + model.MODEL_SOURCES:
        if not needed.is_file():
            raise FileNotFoundError(f"missing {needed} (kit cell models: make rtl)")

    lint(folder)

    cload = model.domain_capacitance(os.environ, model.STEP_DECK.read_text())
    parameters = model_parameters.extract(folder, header, netlist) | {"domain_f": cload}
    plusargs = model_parameters.plusargs(parameters) + bench_arguments(os.environ)
    (folder / "plusargs.txt").write_text("\n".join(plusargs) + "\n")
    counts = {BENCHES[top]: simulate(folder, top, plusargs) for top in BENCHES}
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"seq: {error}")
