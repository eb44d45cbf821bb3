"""Running ngspice decks and reading what they write."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

DONE = "deck finished"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small|singular matrix", re.IGNORECASE)


class SimulationError(Exception):
    """An ngspice run failed or did not finish."""


def corner():
    """The corner's environment as signoff sets it for a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD_OSC"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise SimulationError(f"{name} names no file")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdd_osc": float(os.environ["SIGNOFF_VDD_OSC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "root": os.getcwd(),
    }


def run(deck, folder, name="run"):
    """Writes deck into folder, runs ngspice there and returns its log.

    The deck must echo DONE as its last action: a run that stops early, prints
    an error or leaves a measure unset is a failure.
    """
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}")
    if DONE not in log:
        raise SimulationError(f"{path}: the deck did not finish")

    # After the control section ngspice sets up the deck's own analysis line once
    # more and can warn on its operating point; nothing we read comes from that.
    for line in log[: log.index(DONE)].splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{path}: {line.strip()}")
    return log


def workers():
    """ngspice runs a bench may start at once.

    signoff already runs benches and corners side by side, one job a core, so a
    bench runs its own decks one at a time unless METLC_WORKERS says otherwise.
    """
    text = os.environ.get("METLC_WORKERS", "1")
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"METLC_WORKERS={text!r} is not a whole number")
    if count < 1:
        raise SimulationError(f"METLC_WORKERS={count} must be at least 1")
    return min(count, os.cpu_count() or 1)


def run_all(jobs, workers):
    """Runs (deck, folder, name) jobs, at most workers at a time, in order of the list."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def figures(log):
    """Lines 'name = number' of a log, as a dict; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        if header[: len(names)] != list(names):
            raise SimulationError(f"{path}: columns {header} are not {list(names)}")
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) < len(names):
                raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            for column, field in zip(columns, fields):
                value = float(field)
                if not math.isfinite(value):
                    raise SimulationError(f"{path}:{number}: value is not finite")
                column.append(value)
    if len(columns[0]) < 2:
        raise SimulationError(f"{path} holds fewer than two rows")
    return columns


def bench(name, function):
    """Runs a command bench's main function; a failed run or measure exits non-zero."""
    from . import measure

    try:
        function()
    except (SimulationError, measure.MeasureError) as problem:
        print(f"{name} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
