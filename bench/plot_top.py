#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    columns = [[] for _ in range(6)]
    for line in open(path):
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"{path}: expected 6 columns, found {len(words)}")
        for column, word in zip(columns, words):
            column.append(float(word))
    if not columns[0]:
        raise ValueError(f"{path}: no samples")
    return columns[0], columns[1], columns[3], columns[5]


def main(source, target):
    time, vout, pg, pd = read(source)
    microseconds = [value * 1e6 for value in time]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    upper.plot(microseconds, vout, color="tab:blue")
    upper.set_ylabel("VOUT (V)")
    upper.set_ylim(-0.05, 1.0)
    upper.grid(True, alpha=0.3)
    for start, text in ((1, "PD falls"), (11, "sink 0.5 mA"), (16, "no load"), (26, "0.5 mA"), (33, "PD rises")):
        upper.annotate(text, (start, 0.05), fontsize=8, rotation=90, va="bottom")
    lower.plot(microseconds, pg, label="PG", color="tab:green")
    lower.plot(microseconds, pd, label="PD", color="tab:red", linestyle="--")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(loc="center right", fontsize=8)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
