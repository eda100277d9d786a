#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

# The parameter extraction lives beside the model
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP_DECK = ROOT / "bench/step.sp"
KICK_DECK = ROOT / "bench/kick.sp"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_MODELS = [ROOT / "build/rtl/kit_cells.v", KIT_VERILOG / "sg13g2_udp.v"]
MODEL_SOURCES = [ROOT / "model/ldo_model.sv", ROOT / "rtl/ldo_seq.sv", *KIT_MODELS]
STEP_FIGURES = ["undershoot_mv", "overshoot_mv"]
KICK_FIGURES = ["kick_settled_v", "kick_peak_v", "kick_end_v"]
TRIM_FIGURES = ["trim_used", "settled_v", "drift_mv"]
TRIM_CODES = [0, 16, 31]
SETTLED_DRIFT_MV = 0.1  # largest movement of a settled output over its last 2 us


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (10p, 1e-11, 2.2meg)."""
    found = re.fullmatch(rf"\s*({model_parameters.NUMBER})(meg|[fpnumkgt])?\s*", text, re.I)
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def domain_capacitance(environment, deck):
    """Load capacitance of the step: the row's cload when signoff passes one, else the step deck's default."""
    if "SIGNOFF_CLOAD" in environment:
        where, value = "SIGNOFF_CLOAD", environment["SIGNOFF_CLOAD"]
    else:
        defaults = re.findall(r"(?mi)^\.param\s+cload\s*=\s*(\S+)", deck)
        if len(defaults) != 1:
            raise ValueError(f"no row sets cload and the step deck gives {len(defaults)} defaults for it")
        where, value = "the step deck's .param cload", defaults[0]
    return load_capacitance(value, where)


def load_capacitance(value, where):
    """A domain capacitance as SPICE writes it, refused unless it lies between 0 and 1 uF."""
    capacitance = spice_number(value)
    if not 0 < capacitance < 1e-6:
        raise ValueError(f"{where} = {value} is no load capacitance")
    return capacitance


def kick_domain(deck):
    """Domain capacitance of the transistor kick bench, so that the model is kicked into the same load."""
    found = re.findall(r"(?mi)^CDOM\s+vout\s+0\s+(\S+)\s*$", deck)
    if len(found) != 1:
        raise ValueError(f"the kick deck gives {len(found)} domain capacitors")
    return load_capacitance(found[0], "the kick deck's CDOM")


def step_deck(header, netlist, cload):
    """The transistor step bench with this corner's header and cells, as signoff would run it."""
    lines = []
    for line in STEP_DECK.read_text().splitlines()[1:]:
        if re.match(r"(?i)\s*\.end\s*$", line):
            continue
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include and include.group(1).startswith("../ip/"):
            continue
        if include:
            line = f".include {(ROOT / 'bench' / include.group(1)).resolve()}"
        lines.append(line)
    body = "\n".join(lines)
    # The last .param wins, so the load goes after the deck's own default.
    return (f"* transistor load step for the model's comparison\n{header}\n.include {netlist}\n{body}\n"
            f".param cload={cload:.6g}\n.end\n")


def error_pct(model, transistor):
    """Model figure against the transistors', in percent of the transistors'."""
    if not transistor > 0:
        raise ValueError(f"the transistor figure {transistor} gives no base for a relative error")
    return 100 * abs(model - transistor) / transistor


def run(command, log, cwd=None):
    done = subprocess.run([str(word) for word in command], capture_output=True, text=True, cwd=cwd)
    output = done.stdout + done.stderr
    log.write_text(" ".join(map(str, command)) + "\n" + output)
    return done.returncode, output


def run_testbench(folder, testbench, plusargs, label=None):
    """Compiles a testbench with the model, the sequencer and the kit's cell models, runs it in folder,
    and returns what it printed. The label names its files, by default the testbench's."""
    for source in [testbench] + MODEL_SOURCES:
        if not source.exists():
            raise FileNotFoundError(f"{source} is missing (make rtl builds the kit cell models)")
    top = testbench.stem
    label = label or top
    image = folder / f"{label}.vvp"
    returncode, output = run(["iverilog", "-g2012", "-s", top, "-o", image, testbench, *MODEL_SOURCES],
                             folder / f"{label}_compile.log")
    if returncode != 0 or re.search(r"(?mi)\b(error|sorry)\b", output):
        raise RuntimeError(f"iverilog failed on {top}, see {folder / label}_compile.log")
    returncode, output = run(["vvp", "-n", image, *plusargs], folder / f"{label}.log", cwd=folder)
    if returncode != 0 or re.search(r"(?m)^\s*(FATAL|ERROR)\b", output):
        raise RuntimeError(f"{top} failed, see {folder / label}.log")
    return output


def settled_figures(log, code):
    """The model's settled output from the trim testbench's log, refused unless the sequencer took the
    code and the output had stopped moving."""
    figures = model_parameters.read_values(log, TRIM_FIGURES)
    if figures["trim_used"] != code:
        raise ValueError(f"the model ran at code {figures['trim_used']:.0f}, not the {code} on TRIM_IN")
    if not 0 <= figures["drift_mv"] <= SETTLED_DRIFT_MV:
        raise ValueError(f"the model's output at code {code} moves {figures['drift_mv']:.4g} mV over its last "
                         f"2 us, more than the {SETTLED_DRIFT_MV} mV of a settled output")
    return figures["settled_v"]


def model_output(folder, plusargs, code):
    log = run_testbench(folder, ROOT / "model/ldo_model_trim.sv", plusargs + [f"+trim_code={code}"],
                        f"ldo_model_trim_code{code}")
    return settled_figures(log, code)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    cload = domain_capacitance(os.environ, STEP_DECK.read_text())

    params = model_parameters.extract(folder, header, netlist)
    (folder / "parameters.txt").write_text("\n".join(model_parameters.plusargs(params)) + "\n")
    transistor = model_parameters.simulate(folder, "step", step_deck(header, netlist, cload), STEP_FIGURES)
    plusargs = model_parameters.plusargs(params | {"domain_f": cload})
    model = model_parameters.read_values(run_testbench(folder, ROOT / "model/ldo_model_step.sv", plusargs),
                                         STEP_FIGURES)
    wake_log = run_testbench(folder, ROOT / "model/ldo_model_wake.sv", plusargs)
    wake = model_parameters.read_values(wake_log, ["pg_seen"])
    if wake["pg_seen"]:
        wake |= model_parameters.read_values(wake_log, ["t_pg_us"])
    kick_plusargs = model_parameters.plusargs(params | {"domain_f": kick_domain(KICK_DECK.read_text())})
    kick = model_parameters.read_values(run_testbench(folder, ROOT / "model/ldo_model_kick.sv", kick_plusargs),
                                        KICK_FIGURES)

    print(f"undershoot_error_pct = {error_pct(model['undershoot_mv'], transistor['undershoot_mv']):.4g}")
    print(f"overshoot_error_pct = {error_pct(model['overshoot_mv'], transistor['overshoot_mv']):.4g}")
    for name in STEP_FIGURES:
        print(f"{name} = {model[name]:.4g}")
        print(f"transistor_{name} = {transistor[name]:.4g}")
    print(f"pg_seen = {wake['pg_seen']:.0f}")
    if wake["pg_seen"]:
        print(f"t_pg_us = {wake['t_pg_us']:.4g}")
    for name in KICK_FIGURES:
        print(f"{name} = {kick[name]:.5g}")
    for code in TRIM_CODES:
        transistor_v = params[f"vout_code{code:02d}_v"]
        model_v = model_output(folder, plusargs, code)
        print(f"model_vout_code{code}_v = {model_v:.6f}")
        print(f"transistor_vout_code{code}_v = {transistor_v:.6f}")
        print(f"vout_difference_code{code}_mv = {1000 * (model_v - transistor_v):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(f"model: {error}")
