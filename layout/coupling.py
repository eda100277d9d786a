#!/usr/bin/env python3
import re
import sys
from pathlib import Path

SENSITIVE = ["VREF", "VSENSE", "vpg", "vfb", "nbias", "pbias"]
LOGIC = ["PD", "BIAS_EN", "SS_RELEASE", "PG_RAW", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "pass_off"]
CAPACITOR = re.compile(r"C\S*\s+(\S+)\s+(\S+)\s+(\S+)(\s.*)?", re.IGNORECASE)
VALUE = re.compile(r"([-+0-9.eE]+)([fpnum]?)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def couplings(text):
    """{(sensitive, logic): farads} over every capacitor between the two groups, zero where none."""
    found = {(net, logic): 0.0 for net in SENSITIVE for logic in LOGIC}
    seen = set()
    for line in text.splitlines():
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.fullmatch(line.strip())
        if not match:
            raise NetlistError(f"unreadable capacitor line {line!r}")
        # an extraction with wire resistance splits a net into nodes named NET__...
        first, second = (name.split("__", 1)[0] for name in match.group(1, 2))
        value = farads(match.group(3))
        seen.update((first, second))
        for pair in ((first, second), (second, first)):
            if pair in found:
                found[pair] += value
    missing = sorted(set(SENSITIVE + LOGIC) - seen)
    if missing:
        raise NetlistError(f"no capacitor names {', '.join(missing)}, so the netlist is not the macro's")
    return found


def main(arguments):
    if len(arguments) != 1:
        print("usage: coupling.py EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        found = couplings(path.read_text())
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2
    print("net " + " ".join(f"{logic:>10s}" for logic in LOGIC) + "   (fF)")
    for net in SENSITIVE:
        print(f"{net} " + " ".join(f"{found[net, logic] * 1e15:10.3f}" for logic in LOGIC))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
