#!/usr/bin/env python3
"""CPU time of each signoff bench, corner and fault, sampled from /proc while CI runs."""

import argparse
import json
import os
import re
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
RUN_FOLDER = re.compile(r"(?:^|/)build/signoff/([^/]+)/(.*)$")


class WatchError(Exception):
    """The sampler cannot read what it needs."""


def stat_fields(text):
    """comm, start time and own CPU seconds from the text of /proc/PID/stat."""
    close = text.rindex(")")
    comm = text[text.index("(") + 1:close]
    fields = text[close + 2:].split()
    # fields[0] is the state, so utime (field 14 of the whole line) is fields[11]
    utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    return comm, start, (utime + stime) / TICK


def run_key(path, root):
    """(origin, config, part) for a signoff run folder, or None for a path outside one.

    origin is "ci" for the project's own build and "copy NAME" for a run of another
    copy of the project; part is spec/BENCH/POINT for a bench run and the check's folder otherwise.
    """
    match = RUN_FOLDER.search(path)
    if not match:
        return None
    base = path[:match.start()].rstrip("/") if match.start() else ""
    origin = "ci" if os.path.realpath(base or ".") == os.path.realpath(root) else "copy " + os.path.basename(base)
    config, rest = match.group(1), match.group(2).split("/")
    if rest[0] == "spec" and len(rest) >= 3:
        part = "/".join(rest[:3])
    elif rest[0] == "faults" and len(rest) >= 2:
        part = "/".join(rest[:2])
    else:
        part = rest[0]
    return origin, config, part


def process_key(pid, root):
    """The run that a process works for: its SIGNOFF_DIR, else its working folder."""
    try:
        with open(f"/proc/{pid}/environ", "rb") as handle:
            environment = handle.read().split(b"\0")
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            key = run_key(entry[len("SIGNOFF_DIR="):].decode(errors="replace"), root)
            if key:
                return key
    return run_key(cwd, root)


def watch(out, root, period):
    seen = {}  # (pid, start) -> [key, cpu seconds]
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(1))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(1))
    me = os.getpid()
    while not stopping:
        for name in os.listdir("/proc"):
            if not name.isdigit() or int(name) == me:
                continue
            try:
                with open(f"/proc/{name}/stat") as handle:
                    _, start, cpu = stat_fields(handle.read())
            except (FileNotFoundError, ProcessLookupError):
                continue
            # a child is read again until it has its run's folder, which it gets at exec
            entry = seen.setdefault((name, start), [None, 0.0])
            if entry[0] is None:
                entry[0] = process_key(name, root)
            entry[1] = max(entry[1], cpu)
        time.sleep(period)
    totals = {}
    for key, cpu in seen.values():
        if key is not None:
            label = "\t".join(key)
            totals[label] = totals.get(label, 0.0) + cpu
    with open(out, "w") as handle:
        json.dump(totals, handle, indent=1, sort_keys=True)


def table(totals, whole):
    """Lines of the CPU table: each bench by corner, each other check, each fault, and the rest."""
    if not totals:
        raise WatchError("no process of a signoff run was seen")
    benches, checks, faults = {}, {}, {}
    for label, seconds in totals.items():
        parts = label.split("\t")
        if len(parts) != 3:
            raise WatchError(f"unreadable entry {label!r}")
        origin, config, part = parts
        pieces = part.split("/")
        if origin != "ci" or pieces[0] == "faults":
            label = "fault " + pieces[1] if origin == "ci" and len(pieces) == 2 else origin
            faults[(config, label)] = faults.get((config, label), 0.0) + seconds
            continue
        if pieces[0] == "spec" and len(pieces) == 3:
            point = pieces[2]
            corner = re.match(r"[a-z]+", point).group() if re.match(r"[a-z]+", point) else point
            row = benches.setdefault((config, pieces[1]), {})
            row[corner] = row.get(corner, 0.0) + seconds
        else:
            checks[(config, part)] = checks.get((config, part), 0.0) + seconds
    corners = sorted({corner for row in benches.values() for corner in row},
                     key=lambda name: (["tt", "ss", "ff"] + [name]).index(name))
    lines = ["CPU minutes by bench and corner"]
    lines.append(f"{'config':10} {'bench':24} " + " ".join(f"{name:>7}" for name in corners) + f" {'all':>7}")
    for (config, bench), row in sorted(benches.items()):
        cells = " ".join(f"{row[name] / 60:7.1f}" if name in row else f"{'':>7}" for name in corners)
        lines.append(f"{config:10} {bench:24} {cells} {sum(row.values()) / 60:7.1f}")
    for (config, part), seconds in sorted(checks.items()):
        lines.append(f"{config:10} {part:24} {'':>{8 * len(corners) - 1}} {seconds / 60:7.1f}")
    for (config, origin), seconds in sorted(faults.items()):
        lines.append(f"{config:10} {origin:24} {'':>{8 * len(corners) - 1}} {seconds / 60:7.1f}")
    attributed = sum(totals.values())
    width = 35 + 8 * len(corners)
    lines.append(f"{'benches, checks and faults':{width}} {attributed / 60:7.1f}")
    if whole is not None:
        if whole + 1.0 < attributed:
            raise WatchError(f"the runs add up to {attributed:.0f} s, over the {whole:.0f} s of the whole")
        lines.append(f"{'the rest (builds, tests, signoff)':{width}} {(whole - attributed) / 60:7.1f}")
        lines.append(f"{'whole run':{width}} {whole / 60:7.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("watch")
    sampler.add_argument("out")
    sampler.add_argument("--root", default=".")
    sampler.add_argument("--period", type=float, default=0.5)
    printer = commands.add_parser("table")
    printer.add_argument("totals")
    printer.add_argument("--whole", type=float, help="CPU seconds of the whole CI run")
    options = parser.parse_args()
    if options.command == "watch":
        watch(options.out, options.root, options.period)
        return
    try:
        with open(options.totals) as handle:
            totals = json.load(handle)
        print("\n".join(table(totals, options.whole)))
    except (OSError, ValueError, WatchError) as problem:
        print(f"error: no CPU table: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
