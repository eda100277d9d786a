import math
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(log, names):
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
        if len(matches) != 1:
            raise ValueError(f"{name}: expected one value in the simulator output, found {len(matches)}")
        found[name] = float(matches[0])
    return found


def simulate(folder, name, text, names):
    """Runs one deck in folder, keeps its log beside it, and returns the named values that it printed."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise RuntimeError(f"ngspice failed on {path}")
    return read_values(log, names)


def read_wrdata(path, count):
    """Rows of a wrdata file of count vectors, each written as scale, value: [scale, value, ...]."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ValueError(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
        row = [float(word) for word in words]
        if not all(map(math.isfinite, row)) or any(row[index] != row[0] for index in range(0, 2 * count, 2)):
            raise ValueError(f"{path}:{number}: garbled row")
        rows.append([row[0]] + row[1::2])
    return rows
