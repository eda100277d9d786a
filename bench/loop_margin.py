#!/usr/bin/env python3
import cmath
import math
import sys
from pathlib import Path


def read(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, found {len(words)}")
        frequency, real, again, imaginary = map(float, words)
        if frequency != again or not all(map(math.isfinite, (frequency, real, imaginary))):
            raise ValueError(f"{path}:{number}: garbled row")
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 2:
        raise ValueError(f"{path}: no loop gain")
    return rows


def unwrapped(rows):
    phases, last = [], None
    for _, gain in rows:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase -= 360 * round((phase - last) / 360)
        phases.append(phase)
        last = phase
    return phases


def at_level(level, y0, y1, x0, x1):
    """x where the straight line through (x0, y0) and (x1, y1) reaches y = level."""
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


def margins(rows):
    """Least phase margin over every 0 dB crossing, and least gain margin over every -180 degree crossing."""
    if abs(rows[0][1]) <= 1:
        raise ValueError("the loop gain is below 1 at the lowest frequency")
    phases = unwrapped(rows)
    decibels = [20 * math.log10(abs(gain)) for _, gain in rows]
    logs = [math.log10(frequency) for frequency, _ in rows]
    phase_margins, gain_margins, unity = [], [], []
    for index in range(len(rows) - 1):
        d0, d1 = decibels[index], decibels[index + 1]
        p0, p1 = phases[index], phases[index + 1]
        if (d0 >= 0) != (d1 >= 0):
            phase_margins.append(180 + at_level(0, d0, d1, p0, p1))
            unity.append(10 ** at_level(0, d0, d1, logs[index], logs[index + 1]))
        for level in range(-180, -181 - 360 * 4, -360):
            if (p0 > level) != (p1 > level):
                gain_margins.append(-at_level(level, p0, p1, d0, d1))
    if not phase_margins:
        raise ValueError("the loop gain never crosses 0 dB")
    return {"pm_deg": min(phase_margins), "crossings": len(phase_margins), "ugf_hz": unity[0],
            "gain_margin_db": min(gain_margins) if gain_margins else math.inf}


def main(arguments):
    found = margins(read(arguments[0] if arguments else "loop.txt"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
