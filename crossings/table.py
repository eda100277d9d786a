#!/usr/bin/env python3
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from rst import list_table, paragraph  # noqa: E402

FIGURE_LINE = re.compile(r"^(\w+) (\S+)((?: \w+=\S+)*): (.*)$")
PAIR = re.compile(r"^(\w+)=([-+.\w]+)$")
ROW_LINE = re.compile(r"^row (\w+), (.*?): (.*)$")

# TABLES
# The loop's figure is the least over its load points.
TABLES = {
    "Regulator": [
        ("dc", "vout_v", "Output (V)", 4),
        ("dc", "tail_headroom_v", "Tail headroom (V)", 3),
        ("dc", "vout_noload_v", "Output at no load (V)", 4),
        ("step", "undershoot_mv", "Undershoot (mV)", 1),
        ("step", "overshoot_mv", "Overshoot (mV)", 1),
        ("loop", "pm_deg", "Least phase margin (deg)", 1),
        ("loop", "gain_margin_db", "Least gain margin (dB)", 1),
    ],
    "Trim": [
        ("codes", "trim_low_mv", "Code 16 down to 0 (mV)", 2),
        ("codes", "trim_high_mv", "Code 16 up to 31 (mV)", 2),
        ("codes", "trim_step_min_mv", "Least step (mV)", 3),
        ("codes", "trim_step_max_mv", "Greatest step (mV)", 3),
    ],
    "Bias": [
        ("bias", "tail_ua", "OTA tail (uA)", 3),
        ("bias", "nbias_ua", "NBIAS unit (uA)", 3),
        ("bias", "tail_supply_pct", "Tail, 1.08 to 1.32 V (%)", 2),
        ("bias", "nbias_supply_pct", "NBIAS unit, 1.08 to 1.32 V (%)", 2),
        ("bias", "ibias_headroom_v", "IBIAS source headroom at 1.08 V (V)", 3),
    ],
    "Power-good comparator": [
        ("pgcomp", "pg_rise_v", "Rising trip (V)", 4),
        ("pgcomp", "pg_fall_v", "Falling trip (V)", 4),
        ("pgcomp", "hysteresis_mv", "Hysteresis (mV)", 1),
        ("pgcomp", "rise_offset_mv", "Rising trip against VREF at the tap (mV)", 2),
    ],
    "Soft-start": [
        ("softstart", "ramp_held_mv", "Held before release (mV)", 2),
        ("softstart", "ramp_slope_v_per_us", "Slope, 50 to 200 mV (V/us)", 3),
        ("softstart", "t_250mv_us", "Release to 250 mV (us)", 3),
    ],
}

NOTES = {
    "Regulator": "The dc bench reads the output at 0.5 mA and the corner's own supply, the step bench "
                 "takes 0 to 0.5 mA and back with 1 us edges into 10 pF, and the loop bench runs its "
                 "eight load points (0, 10 uA, 100 uA and 0.5 mA, each with 10 and 100 pF) at trim code 16. "
                 "At ff_1p32V_m40C_wcs it also runs codes 0 and 31 at no load, 0.1 mA and 0.5 mA with "
                 "10 and 100 pF, and the least margin is taken over all of them.",
    "Trim": "The codes bench reads the output at 0.5 mA and the corner's own supply at each of the 32 "
            "codes, one operating point each.",
    "Bias": "The bias block drives four PBIAS units into a tail node held at 0.75 V, and one NBIAS unit "
            "under the suppressor's stage-B PMOS, with every other PBIAS gate of the macro on its net. "
            "The supply change is taken between 1.08 and 1.32 V at each corner.",
    "Power-good comparator": "The divider's schematic, standing alone outside the core, is swept at "
                             "0.5 mV/us at VSENSE, up and then down, with VREF "
                             "at 0.25 V through 50 kOhm and PBIAS from the bias block. The trips are "
                             "referred to VOUT through the tap's ratio. The divider's schematic carries no wire loads.",
    "Soft-start": "The ramp is released 2 us after the bias, into the closed regulator with a 1.8 kOhm "
                  "load, so that the OTA input loads it as in the macro.",
}


def read_runs(folder, benches, corners):
    """Figures, missed rows and failed runs of every bench at every corner."""
    figures, misses, failures, cpu = {}, [], [], {}
    for bench in benches:
        for corner in corners:
            run = folder / f"{bench}.{corner}"
            log = Path(f"{run}.log")
            if not log.exists():
                raise FileNotFoundError(f"{log}: the run is missing")
            exit_code = int(Path(f"{run}.rc").read_text().split()[0])
            cpu[bench, corner] = sum(map(float, Path(f"{run}.cpu").read_text().split()[-2:]))
            values, failed, rows = parse_log(log.read_text(), bench, corner)
            missed = [row for row in rows if row[1].startswith("missed")]
            if not failed:
                failed = [f"row {name} {verdict}: {detail}" for name, verdict, detail in rows
                          if not verdict.startswith(("met", "missed"))]
            if exit_code and not failed and not missed:
                failed = [f"signoff exited with {exit_code} and printed no reason"]
            figures[bench, corner] = values
            misses += [(bench, corner, *row) for row in missed]
            failures += [(bench, corner, reason) for reason in failed]
    return figures, misses, failures, cpu


def parse_log(text, bench, corner):
    """Figures by name (a list over the load points), failure reasons and row verdicts of one run."""
    values, failed, rows = {}, [], []
    for line in text.splitlines():
        found = ROW_LINE.match(line)
        if found:
            rows.append(found.groups())
            continue
        found = FIGURE_LINE.match(line)
        if not found or found.group(1) != bench or found.group(2) != corner:
            continue
        point, body = found.group(3).strip(), found.group(4)
        pairs = [PAIR.match(item) for item in body.split(", ")]
        try:
            numbers = [(pair.group(1), float(pair.group(2))) for pair in pairs]
        except (AttributeError, ValueError):
            failed.append(f"{point} {body}".strip())
            continue
        for name, number in numbers:
            values.setdefault(name, []).append((number, point))
    if not values and not failed:
        failed.append("the log holds no figure")
    return values, failed, rows


def least(points):
    """The least value of a figure over its points, with the point."""
    return min(points, key=lambda item: item[0])


def cell(values, figure, decimals, missed):
    points = values.get(figure)
    if not points:
        return "no value"
    value, point = least(points) if len(points) > 1 else points[0]
    text = f"{value:.{decimals}f}"
    if len(points) > 1:
        text += f" ({point})"
    return f"{text} missed" if missed else text


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    return f"at least {row['min']}{unit}" if "min" in row else f"at most {row['max']}{unit}"


def document(config, figures, misses, failures, cpu, commit):
    corners = config["corner"]
    rows_by_name = {row["name"]: row for row in config.get("spec", [])}
    missed_rows = {(bench, corner, rows_by_name[name]["figure"].split(".")[1])
                   for bench, corner, name, _, _ in misses if name in rows_by_name}
    lines = [
        ".. Generated by crossings/table.py from the runs of make crossings. Edit the generator, not this file.",
        "",
        "Range crossings",
        "===============",
        "",
        paragraph(
            "The regulator and its bias, power-good and soft-start blocks were simulated once at each "
            "crossing of process, supply, temperature and passives below, outside CI. Every figure on this "
            f"page was written by ``make crossings`` on commit {commit} through ``signoff sim`` on "
            "``crossings/ldo.toml``, with the drawn macro (``ldo_top``) from its flat extraction, "
            "capacitance only, and each block bench on its block's cell of the same layout, extracted alone. "
            "A figure marked missed fails a row of that configuration, and a run "
            "that gave no figure is listed under Misses with the reason that signoff printed."),
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += list_table(
        ["Corner", "Transistors", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
        [[c["name"], c["process"], f"{c['vdd']:.2f}", str(c["temp"]), c.get("res", "typical")]
         for c in corners])
    lines += [
        paragraph(
            "Every row below is held at every corner. The output window and the tail headroom are the "
            "specification's, which gives them at 1.08 V (the headroom at ss and -40 C alone). Undershoot, "
            "overshoot and phase margin are the specification's rows as they stand. The rising power-good "
            "trip must lie below the lowest output in the window so that power good can be asserted. The "
            "falling trip must stay at or above 0.80 V, so that power good means the window, and below the "
            "worst droop of the specified step (0.874 V) by the 3 sigma of its mismatch. The bias and "
            "soft-start figures have no limit."),
        "",
    ]
    lines += list_table(["Row", "Figure", "Limit", "What it holds"],
                        [[row["name"], f"``{row['figure']}``", limit(row), row["about"]]
                         for row in config.get("spec", [])])
    for title, columns in TABLES.items():
        lines += [title, "-" * len(title), "", paragraph(NOTES[title]), ""]
        body = []
        for corner in corners:
            name = corner["name"]
            body.append([name] + [cell(figures[bench, name], figure, decimals,
                                       (bench, name, figure) in missed_rows)
                                  for bench, figure, _, decimals in columns])
        lines += list_table(["Corner"] + [heading for _, _, heading, _ in columns], body)
    lines += ["Misses", "------", ""]
    if not misses and not failures:
        lines += ["Every run gave its figures and met every row.", ""]
    for bench, corner, name, verdict, detail in misses:
        lines.append(f"- ``{bench}`` at {corner}, row ``{name}`` {verdict}: {detail}")
    for bench, corner, reason in failures:
        lines.append(f"- ``{bench}`` at {corner} failed: {reason}")
    if misses or failures:
        lines.append("")
    total = sum(cpu.values())
    lines += ["CPU time", "--------", "",
              paragraph(f"The {len(cpu)} runs took {total / 60:.1f} CPU minutes in all, signoff and ngspice "
                        "included, with one thread for each ngspice run."), ""]
    by_bench = {}
    for (bench, _), seconds in cpu.items():
        by_bench[bench] = by_bench.get(bench, 0) + seconds
    lines += list_table(["Bench", "CPU for every corner (s)"],
                        [[bench, f"{seconds:.0f}"] for bench, seconds in by_bench.items()])
    return "\n".join(lines).rstrip() + "\n"


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: table.py CONFIG RUNS OUTPUT COMMIT")
    config_path, folder, output, commit = arguments
    config = tomllib.loads(Path(config_path).read_text())
    benches = list(dict.fromkeys(bench for columns in TABLES.values() for bench, *_ in columns))
    corners = [corner["name"] for corner in config["corner"]]
    figures, misses, failures, cpu = read_runs(Path(folder), benches, corners)
    Path(output).write_text(document(config, figures, misses, failures, cpu, commit))


if __name__ == "__main__":
    main(sys.argv[1:])
