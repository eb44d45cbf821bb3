"""Building and running the logic benches, and reading what they print."""

import glob
import os
import re
import subprocess

from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOP = "logic_tb"
RESET_TOP = "reset_tb"
TIMEOUT = 1800  # s, a run that hangs is a failed run

ARG_LINE = re.compile(r"^\+([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
FAIL_LINE = re.compile(r"^FAIL (.+)$")
CYCLE_LINE = re.compile(r"^cycle (\d+) (\S+) (\S+) (\S+) (\S+)$")
FINISHED = "Verilog $finish"

# Verilator 5 options. Loops are not unrolled and modules not inlined, so the
# testbench's many cases compile in seconds rather than minutes.
VERILATOR_OPTIONS = ["--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-ZERODLY",
                     "--unroll-count", "1", "-fno-inline", "--build-jobs", "1", "-j", "1"]


class LogicError(spice.SimulationError):
    """A logic bench did not build or run, or printed what cannot be read."""


def sources(root=ROOT):
    """The logic, the models and the testbench, in a fixed order."""
    logic = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    models = sorted(glob.glob(os.path.join(root, "model", "*.sv")))
    bench = os.path.join(root, "bench", "logic", "logic_tb.sv")
    if not logic:
        raise LogicError(f"no logic in {os.path.join(root, 'rtl')}")
    if not models:
        raise LogicError(f"no models in {os.path.join(root, 'model')}")
    if not os.path.isfile(bench):
        raise LogicError(f"{bench} is missing")
    return logic + models + [bench]


def _environment():
    # one make job and no compiler cache, so no build shares anything with another
    environment = dict(os.environ, MAKEFLAGS="-j1", OBJCACHE="", CCACHE_DISABLE="1")
    environment.pop("MAKELEVEL", None)
    return environment


def build(folder, root=ROOT):
    """Builds the testbench with Verilator in folder and returns the binary's path."""
    os.makedirs(folder, exist_ok=True)
    objects = os.path.join(folder, "obj")
    command = ["verilator", *VERILATOR_OPTIONS, "--top-module", TOP, "-Mdir", objects, "-o", TOP, *sources(root)]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, env=_environment(), timeout=TIMEOUT)
    except FileNotFoundError as problem:
        raise LogicError(f"verilator is not installed: {problem}") from problem
    except subprocess.TimeoutExpired as problem:
        raise LogicError(f"the build took over {TIMEOUT} s") from problem
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    binary = os.path.join(objects, TOP)
    if result.returncode != 0:
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "%Error" in line]
        raise LogicError(f"verilator exited with {result.returncode}: " + ("; ".join(errors[:3]) or "see build.log"))
    if not os.access(binary, os.X_OK):
        raise LogicError(f"verilator wrote no {binary}")
    return binary


def read_args(path):
    """Plusargs of an args file, one '+name=value' a line, '#' lines and blank lines skipped."""
    if not os.path.isfile(path):
        raise LogicError(f"{path} is missing")
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            match = ARG_LINE.match(text)
            if not match:
                raise LogicError(f"{path}:{number}: {text!r} is not a +name=value plusarg")
            try:
                float(match.group(2))
            except ValueError:
                raise LogicError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
            found.append(text)
    if not found:
        raise LogicError(f"{path} holds no plusarg")
    return found


def plusarg_list(plusargs):
    """A dict {name: value} or a list of '+name=value' strings as command-line plusargs."""
    if isinstance(plusargs, dict):
        return [f"+{name}={value:.10g}" if isinstance(value, float) else f"+{name}={value}"
                for name, value in plusargs.items()]
    listed = list(plusargs)
    for item in listed:
        if not (isinstance(item, str) and item.startswith("+")):
            raise LogicError(f"{item!r} is not a plusarg")
    return listed


def run(binary, plusargs, folder, name="run"):
    """Runs the testbench once; returns what it printed, also kept in folder/name.log.

    A run that exits non-zero, reports an error or does not reach its $finish fails.
    """
    os.makedirs(folder, exist_ok=True)
    try:
        result = subprocess.run([binary, *plusarg_list(plusargs)], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as problem:
        raise LogicError(f"{binary} cannot be run: {problem}") from problem
    except subprocess.TimeoutExpired as problem:
        raise LogicError(f"{binary} ran over {TIMEOUT} s") from problem
    text = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise LogicError(f"{binary} exited with {result.returncode} (see {name}.log)")
    for line in text.splitlines():
        if line.startswith("%Error") or line.startswith("%Fatal"):
            raise LogicError(f"{name}: {line.strip()}")
    if FINISHED not in text:
        raise LogicError(f"{name}: the run did not reach its $finish")
    return text


def failures(text):
    """N of the line 'failures = N', which must be the last figure printed.

    Every failed check prints one 'FAIL' line, so their number must agree.
    """
    lines = [line for line in text.splitlines() if spice.FIGURE.match(line)]
    if not lines:
        raise LogicError("no figure printed")
    match = spice.FIGURE.match(lines[-1])
    if match.group(1) != "failures":
        raise LogicError(f"the last figure is {match.group(1)}, not failures")
    value = float(match.group(2))
    if value < 0 or value != int(value):
        raise LogicError(f"failures = {match.group(2)} is not a count")
    count = int(value)
    listed = len(failure_lines(text))
    if listed != count:
        raise LogicError(f"failures = {count} but {listed} FAIL lines")
    return count


def failure_lines(text):
    return [match.group(1) for match in map(FAIL_LINE.match, text.splitlines()) if match]


def listed_cases(path=os.path.join(ROOT, "signoff", "pending")):
    """Testbench cases that signoff/pending lists as known misses, under keys 'logic:CASE'."""
    cases = set()
    with open(path) as handle:
        for line in handle:
            key = line.split()[0] if line.strip() and not line.startswith("#") else ""
            if key.startswith("logic:"):
                case = key[len("logic:"):]
                if not re.fullmatch(r"[a-z_]+", case):
                    raise LogicError(f"{path}: {key} does not name a testbench case")
                cases.add(case)
    return cases


def split_misses(lines, listed):
    """Failed checks in two lists: those of cases not listed, and those listed as known misses.

    A check's case is the word before its first colon.
    """
    failed, missed = [], []
    for line in lines:
        case = line.split(":", 1)[0].strip()
        (missed if case in listed else failed).append(line)
    return failed, missed


def figure(text, name):
    """Last value printed as 'name = number'; a missing one fails."""
    found = spice.figures(text)
    if name not in found:
        raise LogicError(f"{name} was not printed")
    return found[name]


def cycles(text):
    """Rows (cycle, time, error, vctrl, vc1) of a phase-step run, in order."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("cycle "):
            continue
        match = CYCLE_LINE.match(line.strip())
        if not match:
            raise LogicError(f"garbled cycle line {line!r}")
        try:
            row = (int(match.group(1)),) + tuple(float(match.group(index)) for index in range(2, 6))
        except ValueError:
            raise LogicError(f"garbled cycle line {line!r}") from None
        if row[0] != len(rows):
            raise LogicError(f"cycle {row[0]} follows cycle {len(rows) - 1}")
        rows.append(row)
    if not rows:
        raise LogicError("no cycle printed")
    return rows


# RESET TEST

def run_reset(folder, root=ROOT):
    """Compiles and runs the Icarus reset test in folder; returns what it printed."""
    os.makedirs(folder, exist_ok=True)
    logic = sorted(glob.glob(os.path.join(root, "rtl", "*.sv")))
    bench = os.path.join(root, "bench", "logic", "reset_tb.sv")
    if not logic or not os.path.isfile(bench):
        raise LogicError("the logic or bench/logic/reset_tb.sv is missing")
    compiled = os.path.join(folder, RESET_TOP + ".vvp")
    steps = [["iverilog", "-g2012", "-s", RESET_TOP, "-o", compiled, *logic, bench], ["vvp", "-n", compiled]]
    text = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError as problem:
            raise LogicError(f"{command[0]} is not installed: {problem}") from problem
        except subprocess.TimeoutExpired as problem:
            raise LogicError(f"{command[0]} ran over {TIMEOUT} s") from problem
        text += result.stdout + result.stderr
        if result.returncode != 0:
            with open(os.path.join(folder, "reset.log"), "w") as handle:
                handle.write(text)
            raise LogicError(f"{command[0]} exited with {result.returncode} (see reset.log)")
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(text)
    return text


def unknown_outputs(text):
    """N of 'unknown_outputs = N' from the reset test."""
    value = figure(text, "unknown_outputs")
    if value < 0 or value != int(value):
        raise LogicError(f"unknown_outputs = {value} is not a count")
    return int(value)
