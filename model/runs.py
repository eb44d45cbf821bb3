import concurrent.futures
import os

from . import fit
from .blocks import spice

COLD_FIGURES = {"lock_time_us": float, "band": int, "pump_code": int, "vctrl_locked_v": float,
                "cal_fail": int, "lock": int}
# The models place every edge in real time, so a step below t_q and t_fdiv moves no edge:
# phase errors agree with those of 1 ps steps within 1 fs, at a thirtieth of the run time.
STEP = 50e-12


def _bench():
    try:
        from metlc import logic
    except ImportError as problem:
        raise LogicError(f"the logic bench's runner cannot be loaded: {problem}") from problem
    return logic


class LogicError(spice.SimulationError):
    """The logic bench's output does not give what the model bench needs."""


def build(folder):
    """The logic bench's binary, built in folder."""
    return _bench().build(folder)


def run_case(binary, plusargs, folder, name):
    """Output of one run of the logic bench's binary, kept in folder/name.log."""
    return _bench().run(binary, plusargs, folder, name)


# READING THE BENCH

def parse_cold(text):
    """Band, code, locked vctrl and lock time (s) of a cold start."""
    logic = _bench()
    found = {}
    for name, kind in COLD_FIGURES.items():
        if sum(1 for line in text.splitlines() if line.split("=")[0].strip() == name) > 1:
            raise LogicError(f"{name} is printed twice")
        value = logic.figure(text, name)
        if kind is int and value != int(value):
            raise LogicError(f"{name} = {value} is not a whole number")
        found[name] = kind(value)
    result = {"band": found["band"], "code": found["pump_code"], "vctrl": found["vctrl_locked_v"],
              "cal_fail": found["cal_fail"], "lock": found["lock"], "lock_time": found["lock_time_us"] * 1e-6}
    if result["lock"] and result["lock_time"] < 0:
        raise LogicError("lock is set but the phase error never settled")
    if not 0 <= result["band"] <= 15 or not 0 <= result["code"] <= 31:
        raise LogicError(f"band {result['band']} or code {result['code']} out of range")
    return result


def parse_step(text):
    """(cycle, time, error, vctrl, vc1) rows of a phase-step run, rising in time, and its lock flag."""
    logic = _bench()
    rows = logic.cycles(text)
    for earlier, later in zip(rows, rows[1:]):
        if not later[1] > earlier[1]:
            raise LogicError(f"cycle {later[0]} does not come later than the one before")
    return rows, int(logic.figure(text, "lock"))


# CASES

def _parallel(function, items):
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {key: pool.submit(function, *value) for key, value in items.items()}
        return {key: future.result() for key, future in futures.items()}


def cold_starts(binary, args, references, folder):
    """Cold start at each reference; labels map to parse_cold results."""
    def one(label, reference):
        where = os.path.join(folder, label)
        plusargs = fit.plusargs(dict(args, step=STEP)) + ["+case=cold", f"+fref={reference:.10g}"]
        return parse_cold(run_case(binary, plusargs, where, "cold"))

    return _parallel(one, {label: (label, reference) for label, reference in references.items()})


def retry_start(binary, args, reference, folder):
    """Cold start whose oscillator slows at the first up count, so the calibration takes its band step."""
    plusargs = fit.plusargs(dict(args, step=STEP)) + ["+case=cold", f"+fref={reference:.10g}", "+retry=1"]
    text = run_case(binary, plusargs, folder, "cold")
    result = parse_cold(text)
    steps = _bench().figure(text, "band_steps")
    if steps != int(steps):
        raise LogicError(f"band_steps = {steps} is not a whole number")
    return dict(result, band_steps=int(steps))


def step_trajectory(binary, args, band, code, vctrl0, vc1_0, phase0, reference, folder, stop=1e-6):
    """Per-cycle phase errors (s) of a preset start with the first compared pair at phase0."""
    plusargs = fit.plusargs(dict(args, step=STEP)) + [
        "+case=step", f"+fref={reference:.10g}", f"+band={band}", f"+code={code}", f"+vctrl0={vctrl0:.6f}",
        f"+vc1_0={vc1_0:.6f}", f"+phase0={phase0:.6e}", f"+stop={stop:.6e}"]
    rows, _ = parse_step(run_case(binary, plusargs, folder, "step"))
    return [row[2] for row in rows], rows
