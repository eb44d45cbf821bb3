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


def main(source, target, title, model=None):
    time, error = read(source)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.axhspan(-20, 20, color="0.9", label="+-20 ps")
    axis.plot(time, error, marker=".", markersize=2, linewidth=0.8, label="settling run")
    if model:
        model_time, model_error = read(model)
        axis.plot(model_time, model_error, linewidth=0.8, linestyle="--", label="model")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: lock_transient.py PHASE_ERROR_CSV PNG TITLE [MODEL_CSV]")
    main(*sys.argv[1:])
