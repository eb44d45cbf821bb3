#!/usr/bin/env python3
"""logic bench: the Icarus reset test and the Verilator testbench around the real-number models."""

import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metlc import logic, spice

# The models resolve edges to 1 fs with any step under the divider's delays; 50 ps
# gives the same phase errors as 1 ps within 1 fs at a fiftieth of the run time.
# Given first, it overrides the args file's own step.
STEP = "+step=50e-12"


def folder_of(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise logic.LogicError("no folder: give --folder or run under signoff, which sets SIGNOFF_DIR")
    return os.path.abspath(folder)


def testbench(folder, runs):
    plusargs = {label: logic.read_args(args) for label, _, args in runs}
    listed = logic.listed_cases()
    binary = logic.build(os.path.join(folder, "build"))
    total = 0
    missed_cases = set()
    for label, case, args in runs:
        started = time.monotonic()
        text = logic.run(binary, [STEP, f"+case={case}", *plusargs[label]], folder, label)
        count = logic.failures(text)
        checks = logic.figure(text, "checks")
        failed, missed = logic.split_misses(logic.failure_lines(text), listed)
        for line in failed:
            print(f"{label}: FAIL {line}")
        for line in missed:
            print(f"{label}: LISTED MISS {line}")
        missed_cases.update(line.split(":", 1)[0].strip() for line in missed)
        print(f"{label}: {count} of {checks:.0f} checks failed, {len(missed)} of them listed misses, "
              f"{os.path.relpath(args, logic.ROOT)}, {time.monotonic() - started:.0f} s")
        total += len(failed)

    # a listed case that no longer fails must come off signoff/pending
    for case in sorted(listed - missed_cases):
        print(f"note: logic:{case} is on signoff/pending but none of its checks failed")
    print(f"listed_misses = {len(missed_cases)}")
    print(f"failures = {total}")


def reset_test(folder):
    text = logic.run_reset(os.path.join(folder, "reset"))
    print(f"unknown_outputs = {logic.unknown_outputs(text)}")


def main():
    parser = argparse.ArgumentParser(description="logic bench; with no argument the reset test and then the testbench")
    parser.add_argument("what", nargs="?", choices=["bench", "reset"], help="one of the two only")
    parser.add_argument("--folder", help="work folder when run by hand (else $SIGNOFF_DIR)")
    parser.add_argument("--args", default=os.path.join(logic.ROOT, "model", "fit_tt.args"),
                        help="model plusargs for every case (default model/fit_tt.args)")
    options = parser.parse_args()
    folder = folder_of(options.folder)

    # the reference range again with the slow and fast band tables (R4)
    runs = [("all", "all", os.path.abspath(options.args))]
    for corner in ("ss", "ff"):
        runs.append((f"range_{corner}", "range", os.path.join(logic.ROOT, "model", f"fit_{corner}.args")))

    if options.what in (None, "reset"):
        reset_test(folder)
    if options.what in (None, "bench"):
        testbench(folder, runs)


if __name__ == "__main__":
    spice.bench("logic", main)
