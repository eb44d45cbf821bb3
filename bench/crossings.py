#!/usr/bin/env python3
"""Block benches at the corner crossings, outside CI, through signoff sim."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/metlc.toml"
LIMITS = "signoff/metlc.limits.toml"
FOLDER = "build/cross"
COMMAND_BENCHES = ["vco"]
LOW_SUPPLY = 0.95

# The locked corners tie res and cap to the transistor corner, so the passive crossings
# are corners of a scratch configuration that includes the project's own.
PASSIVE_CORNERS = {"tt_passive_wcs": "wcs", "tt_passive_bcs": "bcs"}

# The divider chain on the core's own bias runs at every crossing of process, temperature
# and both supplies. Its bench and row live in the scratch configuration alone, because
# the run takes about 10 CPU-minutes a point.
CHAIN = "chain"
CHAIN_CELLS = ["refbuf", "pfd", "cp", "lpf", "v2i", "bias", "vco", "div2_hbt", "div2_cml", "cml2cmos",
               "div4_tspc", "outgate", "outbuf"]
CHAIN_ROW = {"name": "chain_count", "figure": "chain.count_errors", "max": 0,
             "about": "fdiv periods from 60 to 100 ns that do not hold 32 oscillator cycles, PFD held off"}
CHAIN_PROCESSES = ["tt", "ss", "ff"]
CHAIN_TEMPERATURES = [-40, 125]
CHAIN_SUPPLIES = [0.95, 1.05]

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]*): (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<detail>.*)$")
MORE = re.compile(r" and (\d+) more$")


class CrossingError(Exception):
    """The configuration or a run's output cannot be read."""


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def typical(limits):
    found = [corner for corner in limits.get("corner", []) if corner.get("name") == "tt"]
    if not found:
        raise CrossingError(f"{LIMITS} has no corner tt")
    return found[0]


def crossings(limits):
    """Crossing name to (corner, --at settings)."""
    tt = typical(limits)
    nominal = {"vdd": tt["vdd"], **tt.get("params", {})}
    if "vdd_osc" not in nominal:
        raise CrossingError("the tt corner sets no vdd_osc")
    low = {name: round(LOW_SUPPLY * value, 4) for name, value in nominal.items()}
    result = {
        "ss_cold": ("ss", {"temp": -40}),
        "ff_hot_low": ("ff", {"temp": 125, **low}),
    }
    for name in PASSIVE_CORNERS:
        result[name] = (name, {})
    return result


def chain_crossings(limits):
    """Crossing name to (corner, --at settings) for the chain bench."""
    tt = typical(limits)
    nominal = {"vdd": tt["vdd"], **tt.get("params", {})}
    if "vdd_osc" not in nominal:
        raise CrossingError("the tt corner sets no vdd_osc")
    result = {}
    for process in CHAIN_PROCESSES:
        for temp in CHAIN_TEMPERATURES:
            for low in CHAIN_SUPPLIES:
                for high in CHAIN_SUPPLIES:
                    name = f"{process}_t{temp}_vdd{low}_osc{high}"
                    at = {"temp": temp, "vdd": round(low * nominal["vdd"], 4),
                          "vdd_osc": round(high * nominal["vdd_osc"], 4)}
                    result[name] = (process, at)
    return result


def scratch_config(limits):
    """A configuration that adds the typical corner with both passives at one extreme, and the chain bench with its row."""
    tt = typical(limits)
    cells = ", ".join(f'"{cell}"' for cell in CHAIN_CELLS)
    text = f'''include = "{CONFIG}"

[[bench]]
name = "{CHAIN}"
command = "python3 bench/chain.py"
cell = [{cells}]
minutes = 60

[[spec]]
name = "{CHAIN_ROW['name']}"
figure = "{CHAIN_ROW['figure']}"
max = {CHAIN_ROW['max']}
about = "{CHAIN_ROW['about']}"
'''
    for name, extreme in PASSIVE_CORNERS.items():
        params = ", ".join(f"{key} = {value}" for key, value in tt.get("params", {}).items())
        text += f"""
[[corner]]
name = "{name}"
process = "{tt['process']}"
vdd = {tt['vdd']}
temp = {tt['temp']}
res = "{extreme}"
cap = "{extreme}"
params = {{{params}}}
"""
    return text


def benches(config):
    """Every deck bench of the configuration, then the oscillator's and the chain's command benches, with its deck or None."""
    found = {entry["name"]: entry.get("deck") for entry in config.get("bench", [])}
    missing = [name for name in COMMAND_BENCHES if name not in found]
    if missing:
        raise CrossingError(f"{CONFIG} has no bench " + ", ".join(missing))
    names = [name for name, deck in found.items() if deck] + COMMAND_BENCHES
    result = {name: found[name] for name in names}
    result[CHAIN] = None
    return result


def settings(at, deck_text):
    """The --at settings a bench takes.

    signoff refuses a parameter that a deck never uses, so a deck gets only vdd, temp and
    the parameters it names. A command bench reads them all from its environment.
    """
    if deck_text is None:
        return dict(at)
    return {name: value for name, value in at.items() if name in ("vdd", "temp") or "{" + name + "}" in deck_text}


def rows_of(config, limits, bench):
    rows = config.get("spec", []) + limits.get("spec", []) + [CHAIN_ROW]
    return [row["name"] for row in rows if row.get("figure", "").split(".")[0] == bench and not row.get("samples")]


def namesakes(config, limits, bench, figures):
    """Rows whose bench is not built yet and whose figure this bench prints under the same name.

    They are quoted for the reader. signoff does not judge them here, because the row reads
    another bench.
    """
    built = {entry["name"] for entry in config.get("bench", [])}
    found = []
    for row in config.get("spec", []) + limits.get("spec", []):
        source, _, name = row.get("figure", "").partition(".")
        if source not in built and name in figures:
            bounds = ", ".join(f"{key} {row[key]}" for key in ("min", "max") if key in row)
            found.append(f"{row['name']} reads {row['figure']} ({bounds})")
    return found


def parse(text, bench):
    """Figures and row verdicts from the output of signoff sim for one bench at one point."""
    figures, rows, extra, lines = {}, {}, 0, 0
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match.group("bench") == bench and not line.startswith("row "):
            lines += 1
            words = match.group("figures")
            more = MORE.search(words)
            if more:
                extra = int(more.group(1))
                words = words[: more.start()]
            for word in words.split(", "):
                if "=" not in word:
                    raise CrossingError(f"cannot read figure {word!r} of {bench}")
                name, value = word.split("=", 1)
                figures[name] = value
            continue
        match = ROW.match(line)
        if match:
            rows[match.group("name")] = (match.group("status"), match.group("detail"))
    if lines > 1:
        raise CrossingError(f"{bench} printed {lines} lines of figures for one point")
    return figures, rows, extra


def judge(figures, rows, expected, code):
    """Problems of one run: a failed run, a missed or unreported row, a figure without a number."""
    problems = []
    if code != 0:
        problems.append(f"signoff sim exited with {code}")
    if not figures:
        problems.append("no figures")
    problems += [f"figure {name} has no number" for name, value in figures.items() if value == "none"]
    for name in expected:
        if name not in rows:
            problems.append(f"row {name} not reported")
        elif not rows[name][0].startswith("met"):
            problems.append(f"row {name} {rows[name][0]}")
    return problems


def run(bench, crossing, corner, at, config_path, keep=False):
    """Runs signoff sim once and returns its output, exit code, CPU seconds and folder.

    With keep, a run that finished earlier with a record of its exit code is read back.
    """
    out = os.path.join(FOLDER, bench, crossing)
    log, record = out + ".log", out + ".json"
    if keep and os.path.isfile(log) and os.path.isfile(record):
        with open(log) as handle:
            text = handle.read()
        with open(record) as handle:
            saved = json.load(handle)
        return text, saved["code"], saved["cpu"], out
    command = ["signoff", "sim", config_path, bench, "--corner", corner, "--out", out]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if os.path.isfile(record):
        os.remove(record)
    environment = dict(os.environ, METLC_WORKERS="1")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log) as handle:
        text = handle.read()
    with open(record, "w") as handle:
        json.dump({"code": process.returncode, "cpu": cpu}, handle)
    return text, process.returncode, cpu, out


def summary(results, counts, related):
    lines = ["| bench | crossing | rows | figures | CPU min | run | result |", "|---" * 7 + "|"]
    missed = []
    for (bench, crossing), result in results.items():
        figures, rows, extra, problems, cpu, out = result
        if counts[bench] != len(figures) + extra and not problems:
            problems.append(f"{len(figures) + extra} figures against {counts[bench]} at another crossing")
        row_text = "; ".join(f"{name} {status}: {detail}" for name, (status, detail) in rows.items()) or "no row"
        others = related(bench, figures)
        if others:
            row_text += " (not judged here: " + "; ".join(others) + ")"
        figure_text = ", ".join(f"{name}={value}" for name, value in figures.items()) + (f" and {extra} more" if extra else "")
        verdict = "miss: " + "; ".join(problems) if problems else "pass"
        lines.append(f"| {bench} | {crossing} | {row_text} | {figure_text} | {cpu / 60:.1f} | {out} | {verdict} |")
        missed += [f"{bench} at {crossing}: {problem}" for problem in problems]
    lines += ["", "Missed:" if missed else "Missed: none"] + [f"- {line}" for line in missed]
    return "\n".join(lines) + "\n", missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="signoff runs at once, each one ngspice run at a time (default: the cores found)")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--keep", action="store_true", help="read back runs that finished earlier")
    parser.add_argument("--summary", default=os.path.join(FOLDER, "summary.md"))
    args = parser.parse_args()

    config, limits = load(CONFIG), load(LIMITS)
    points, chain_points = crossings(limits), chain_crossings(limits)
    decks = benches(config)
    names = list(decks)
    for chosen, known in ((args.bench, names), (args.crossing, list(points) + list(chain_points))):
        unknown = [name for name in chosen or [] if name not in known]
        if unknown:
            raise CrossingError("unknown " + ", ".join(unknown) + "; there are " + ", ".join(known))
    names = [name for name in names if name in (args.bench or names)]
    chosen = [name for name in points if name in (args.crossing or points)]
    chain_chosen = [name for name in chain_points if name in (args.crossing or chain_points)]

    # rewrite the scratch configuration only when it changes, since another invocation may be reading it
    os.makedirs(FOLDER, exist_ok=True)
    config_path = os.path.join(FOLDER, "crossings.toml")
    text, written = scratch_config(limits), None
    if os.path.isfile(config_path):
        with open(config_path) as handle:
            written = handle.read()
    if written != text:
        with open(config_path, "w") as handle:
            handle.write(text)

    # chain and oscillator first: they are the longest and set the finish
    jobs = [(CHAIN, crossing) for crossing in chain_chosen if CHAIN in names]
    jobs += [(bench, crossing) for bench in sorted(names, key=lambda name: name not in COMMAND_BENCHES)
             if bench != CHAIN for crossing in chosen]
    if not jobs:
        raise CrossingError("no chosen bench runs at the chosen crossings")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for bench, crossing in jobs:
            corner, at = (chain_points if bench == CHAIN else points)[crossing]
            text = None
            if decks[bench]:
                with open(decks[bench]) as handle:
                    text = handle.read()
            futures[pool.submit(run, bench, crossing, corner, settings(at, text), config_path, args.keep)] = (bench, crossing)
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            text, code, cpu, out = future.result()
            try:
                figures, rows, extra = parse(text, bench)
                problems = judge(figures, rows, rows_of(config, limits, bench), code)
            except CrossingError as problem:
                figures, rows, extra, problems = {}, {}, 0, [f"signoff sim exited with {code}", str(problem)]
            results[(bench, crossing)] = (figures, rows, extra, problems, cpu, out)
            print(f"{bench} at {crossing}: {'pass' if not problems else 'miss'} ({cpu / 60:.1f} CPU min, {out})", flush=True)

    ordered = {job: results[job] for job in jobs}
    counts = {bench: max(len(result[0]) + result[2] for job, result in ordered.items() if job[0] == bench) for bench in names}
    text, missed = summary(ordered, counts, lambda bench, figures: namesakes(config, limits, bench, figures))
    with open(args.summary, "w") as handle:
        handle.write(text)
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        sys.exit(1)
