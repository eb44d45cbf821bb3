#!/usr/bin/env python3

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(source):
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{source} holds no cycles")
    return [float(row["time_ns"]) for row in rows], [float(row["phase_error_ps"]) for row in rows]


def main(target, title, traces):
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.axhspan(-20, 20, color="0.9", label="+-20 ps")
    for index, (label, source) in enumerate(traces):
        time, error = read(source)
        if index == 0:
            axis.plot(time, error, marker=".", markersize=2, linewidth=0.8, label=label)
        else:
            axis.plot(time, error, linewidth=0.8, linestyle=["--", ":", "-."][(index - 1) % 3], label=label)
    axis.set_xlabel("time after the start of the run (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    pairs = [argument.split("=", 1) for argument in sys.argv[3:]]
    if len(sys.argv) < 4 or any(len(pair) != 2 for pair in pairs):
        sys.exit("usage: lock_transient.py PNG TITLE LABEL=PHASE_ERROR_CSV [LABEL=PHASE_ERROR_CSV ...]")
    main(sys.argv[1], sys.argv[2], pairs)
