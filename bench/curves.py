#!/usr/bin/env python3
import argparse
import io
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

import loop_margin
import mismatch_table
from spice_run import NUMBER, read_wrdata

COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
SIZE = (9, 5)  # inches at 100 dpi
DPI = 100
TRIMMED_LIMIT_MV = 3


# RUN FOLDERS

def netlist_words(runs):
    """What the run simulated for the macro, from the netlists that signoff wrote beside the runs."""
    folder = Path(runs) / "netlists"
    extracted, schematic = folder / "ldo_top.spice", folder / "ldo_top.schematic.spice"
    if extracted.exists():
        if "extracted" not in extracted.read_text().split("\n", 1)[0]:
            raise ValueError(f"{extracted}: not an extraction")
        return "macro extracted"
    if schematic.exists():
        return "schematic"
    raise FileNotFoundError(f"{folder}: no netlist of ldo_top")


def parameters(name, corner):
    """Parameters of a run folder named CORNER or CORNER_NAME_VALUE..., or None for another corner."""
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_")
    if len(words) % 2:
        raise ValueError(f"{name}: unpaired parameter")
    return {words[index]: float(words[index + 1]) for index in range(0, len(words), 2)}


def run_folder(runs, bench, corner, **wanted):
    """The one run of a bench at a corner whose parameters include the wanted values."""
    found = []
    for folder in sorted((Path(runs) / "spec" / bench).glob(f"{corner}*")):
        given = parameters(folder.name, corner)
        if given is not None and all(given.get(key) == value for key, value in wanted.items()):
            found.append(folder)
    if len(found) != 1:
        raise FileNotFoundError(f"{runs}: {len(found)} runs of {bench} at {corner} {wanted or ''}")
    return found[0]


def printed(folder, name):
    """A figure that the deck printed once into run.log."""
    log = (Path(folder) / "run.log").read_text()
    values = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})(?:\s|$)", log)
    if len(values) != 1:
        raise ValueError(f"{folder}: {name} printed {len(values)} times")
    return float(values[0])


def read_columns(path, count):
    """Scale and values of a wrdata file of count vectors, the scale rising."""
    rows = read_wrdata(path, count)
    for number, (before, after) in enumerate(zip(rows, rows[1:]), 2):
        if after[0] <= before[0]:
            raise ValueError(f"{path}: scale does not rise at data row {number}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data")
    return [row[0] for row in rows], [[row[index] for row in rows] for index in range(1, count + 1)]


# FIGURES

def figure(rows=1, ratios=None, shared=True):
    drawing, axes = plt.subplots(rows, 1, sharex=shared, figsize=SIZE, height_ratios=ratios, squeeze=False)
    return drawing, list(axes[:, 0])


def finish(drawing, axes, title, note, target):
    axes[0].set_title(title, fontsize=11)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    drawing.text(0.01, 0.01, note, fontsize=7, color="dimgray")
    drawing.tight_layout(rect=(0, 0.03, 1, 1))
    picture = io.BytesIO()
    drawing.savefig(picture, dpi=DPI)
    plt.close(drawing)

    # A palette of 64 colours keeps each picture near 25 kB with no visible loss.
    picture.seek(0)
    Image.open(picture).convert("RGB").quantize(colors=64).save(target, optimize=True)


def microseconds(time):
    return [value * 1e6 for value in time]


# CURVES

def step_curve(runs, corners, note, target):
    drawing, (upper, lower) = figure(2, [3, 1])
    for colour, corner in zip(COLOURS, corners):
        folder = run_folder(runs, "step", corner, cload=1e-11)
        time, (vout, load) = read_columns(folder / "step.txt", 2)
        label = (f"{corner}: {printed(folder, 'undershoot_mv'):.1f} mV under, "
                 f"{printed(folder, 'overshoot_mv'):.1f} mV over")
        upper.plot(microseconds(time), vout, color=colour, linewidth=1, label=label)
        lower.plot(microseconds(time), [1e3 * value for value in load], color=colour, linewidth=1)
    upper.set_ylabel("VOUT (V)")
    upper.legend(fontsize=8, loc="upper left")
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    finish(drawing, [upper, lower], "Load transient, 0 to 0.5 mA and back in 1 us, 10 pF", note, target)


def line_curve(runs, corners, note, target):
    drawing, (upper, lower) = figure(2, [3, 1])
    supply = []
    for colour, corner in zip(COLOURS, corners):
        folder = run_folder(runs, "line", corner)
        time, (vdd, vout) = read_columns(folder / "line.txt", 2)
        supply += [min(vdd), max(vdd)]
        label = (f"{corner}: {printed(folder, 'line_up_mv'):+.1f} mV up, "
                 f"{printed(folder, 'line_down_mv'):+.1f} mV down")
        upper.plot(microseconds(time), vout, color=colour, linewidth=1, label=label)
        lower.plot(microseconds(time), vdd, color=colour, linewidth=1)
    upper.set_ylabel("VOUT (V)")
    upper.legend(fontsize=8, loc="upper left")
    lower.set_ylabel("VDD (V)")
    lower.set_xlabel("time (us)")
    title = f"Line transient, VDD {min(supply):.2f} to {max(supply):.2f} V and back in 1 us, 0.5 mA, 10 pF"
    finish(drawing, [upper, lower], title, note, target)


def worst_corner(margins):
    """The corner with the least phase margin of any of its loads."""
    return min(margins, key=lambda corner: min(margins[corner].values()))


LOADS = {0.0: ("no load", "--"), 5e-4: ("0.5 mA", "-")}


def loop_curve(runs, corners, note, target):
    sweeps, margins = {}, {}
    for corner in corners:
        for load in LOADS:
            rows = loop_margin.read(run_folder(runs, "loop", corner, cload=1e-11, iload=load) / "loop.txt")
            sweeps[corner, load] = rows
            margins.setdefault(corner, {})[load] = loop_margin.margins(rows)["pm_deg"]
    typical, worst = corners[0], worst_corner(margins)
    drawing, (gain, phase) = figure(2, [1, 1])
    for colour, corner in zip(COLOURS, dict.fromkeys([typical, worst])):
        for load, (words, style) in LOADS.items():
            rows = sweeps[corner, load]
            frequency = [row[0] for row in rows]
            label = f"{corner}, {words}: {margins[corner][load]:.1f} deg margin"
            gain.semilogx(frequency, [20 * math.log10(abs(row[1])) for row in rows], color=colour,
                          linestyle=style, linewidth=1, label=label)
            phase.semilogx(frequency, loop_margin.unwrapped(rows), color=colour, linestyle=style, linewidth=1)
    gain.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8, loc="lower left")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    title = f"Loop gain, 10 pF, typical and least-margin corner of {len(corners)}"
    finish(drawing, [gain, phase], title, note, target)


def psrr_curve(runs, corners, note, target):
    drawing, (axis,) = figure()
    for colour, corner in zip(COLOURS, corners):
        folder = run_folder(runs, "psrr", corner, iload=5e-4)
        frequency, (rejection,) = read_columns(folder / "psrr.txt", 1)
        label = f"{corner}: {printed(folder, 'psrr_10k_db'):.1f} dB at 10 kHz"
        axis.semilogx(frequency, rejection, color=colour, linewidth=1, label=label)
    axis.axvline(1e4, color="black", linewidth=0.5)
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(fontsize=8, loc="lower left")
    finish(drawing, [axis], "Supply rejection, 0.5 mA, 10 pF", note, target)


def wake_curve(runs, corners, note, target):
    drawing, (output, good, down) = figure(3, [3, 1, 1])
    for colour, corner in zip(COLOURS, corners):
        folder = run_folder(runs, "wake", corner)
        time, (pd, vout, pg) = read_columns(folder / "wake.txt", 3)
        label = f"{corner}: PG {printed(folder, 't_pg_us'):.2f} us after PD"
        output.plot(microseconds(time), vout, color=colour, linewidth=1, label=label)
        good.plot(microseconds(time), pg, color=colour, linewidth=1)
        down.plot(microseconds(time), pd, color=colour, linewidth=1)
    output.set_ylabel("VOUT (V)")
    output.legend(fontsize=8, loc="lower right")
    good.set_ylabel("PG (V)")
    down.set_ylabel("PD (V)")
    down.set_xlabel("time (us)")
    finish(drawing, [output, good, down], "Wake-up from power-down, 1.8 kOhm load, 10 pF", note, target)


def error_histogram(axis, errors, bins, colour, label, digits, limit, span, xlabel):
    """Histogram of errors in mV with their 3 sigma about the mean and the limit both ways."""
    mean, sigma = statistics.mean(errors), statistics.stdev(errors)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    axis.hist(errors, bins=bins, color=colour, alpha=0.8, label=label)
    for value, line in ((low, f"3 sigma, {low:.{digits}f} to {high:.{digits}f} mV"), (high, None)):
        axis.axvline(value, color="tab:red", linestyle="--", linewidth=1, label=line)
    for value, line in ((-limit, f"limit, {limit} mV"), (limit, None)):
        axis.axvline(value, color="black", linewidth=1, label=line)
    axis.set_xlim(-span, span)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("samples")
    axis.legend(fontsize=8, loc="upper left")


def mismatch_curve(runs, corners, note, target, samples):
    if len(corners) != 1:
        raise ValueError("the histogram takes one corner")
    corner = corners[0]
    found, failed, seeds = mismatch_table.read_corner(Path(runs), corner, samples)
    if failed:
        raise ValueError(f"{corner}: samples {failed} gave no figures")
    untrimmed = [sample["vout_error_mv"] for sample in found.values()]
    trimmed = [sample.get("trimmed_error_mv") for sample in found.values()]
    if None in trimmed:
        raise ValueError(f"{corner}: samples without a trimmed error, a run from before the trim")
    drawing, (before, after) = figure(rows=2, shared=False)
    error_histogram(before, untrimmed, range(-30, 31), "tab:blue", f"{len(untrimmed)} samples", 1,
                    mismatch_table.ERROR_LIMIT_MV, 30, "untrimmed output error against the nominal models (mV)")
    error_histogram(after, trimmed, [step / 4 for step in range(-16, 17)], "tab:green", "each sample at its own code",
                    2, TRIMMED_LIMIT_MV, 4, "trimmed output error against 0.900 V (mV)")
    title = f"Output error at {corner}, 0.5 mA, untrimmed and trimmed"
    finish(drawing, [before, after], title, f"{note}, {mismatch_table.seed_words(seeds)}", target)


CURVES = {"step": step_curve, "line": line_curve, "loop": loop_curve, "psrr": psrr_curve, "wake": wake_curve}


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", choices=[*CURVES, "mismatch"])
    parser.add_argument("runs", help="folder that signoff sim or signoff run wrote")
    parser.add_argument("target")
    parser.add_argument("--corners", required=True, help="comma-separated, typical first")
    parser.add_argument("--note", required=True, help="how the runs were made")
    parser.add_argument("--samples", type=int, default=200)
    given = parser.parse_args(arguments)
    corners = given.corners.split(",")
    note = f"{given.note}, {netlist_words(given.runs)}"
    if given.curve == "mismatch":
        mismatch_curve(given.runs, corners, note, given.target, given.samples)
    else:
        CURVES[given.curve](given.runs, corners, note, given.target)


if __name__ == "__main__":
    main(sys.argv[1:])
