import os
import re
import sys

from . import blocks, fit, loop, runs, stage
from .blocks import spice, measure

TEMPERATURES = {"m40": -40.0, "125": 125.0}
DIRECTIONS = (("m40", "125"), ("125", "m40"))
WINDOW = (0.35, 0.80)
TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)


def corner_at(corner, temperature, folder):
    """The corner with its own copy of the header, the .temp line set to temperature."""
    with open(corner["header"]) as handle:
        lines = handle.read().splitlines()
    found = [index for index, line in enumerate(lines) if TEMP_LINE.match(line)]
    if len(found) != 1:
        raise stage.StageError(f"{corner['header']} has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return dict(corner, header=path, temp=temperature)


def held(args, info, band, code, reference):
    """Locked vctrl and loop of codes carried over to the blocks of another temperature.

    If the band cannot reach N fref even on the extrapolated fit, vctrl is None and short is the
    share by which the band's end of the window misses the target (positive: the band is too slow).
    """
    oscillator = fit.oscillator_of(args)
    target = stage.RATIO * reference
    vctrl = fit.control_voltage(oscillator, band, target, *stage.SEARCH)
    low, high = (fit.frequency(oscillator, band, v) for v in WINDOW)
    short = target / high - 1 if target > high else target / low - 1 if target < low else 0.0
    if vctrl is None:
        return {"vctrl": None, "short": short}
    return dict(stage.dynamics(args, info, band, code, vctrl, reference), vctrl=vctrl, short=short)


def run(corner=None, folder=None, emit=print):
    corner = corner or spice.corner()
    folder = folder or corner["folder"]
    fits = {}
    for label, temperature in TEMPERATURES.items():
        where = os.path.join(folder, f"temp_{label}")
        at = corner_at(corner, temperature, where)
        args, info = stage.fit_blocks(stage.measure_blocks(at, os.path.join(where, "blocks")))
        with open(os.path.join(where, "fit.args"), "w") as handle:
            handle.write(stage.args_text(args, at, where))
        fits[label] = (args, info)

    # every reference is calibrated at one extreme, then its codes are put on the other's fit
    binary = runs.build(os.path.join(folder, "logic"))
    cases = {}
    for calibrated, checked in DIRECTIONS:
        args = fits[calibrated][0]
        references, _ = stage.reference_set(args)
        starts = runs.cold_starts(binary, args, references, os.path.join(folder, f"cold_{calibrated}"))
        for label, reference in references.items():
            start = starts[label]
            try:
                stage.check_start(args, start, reference)
            except stage.StageError as problem:
                raise stage.StageError(f"calibration at {TEMPERATURES[calibrated]:g} C: {problem}") from None
            before = stage.dynamics(*fits[calibrated], start["band"], start["code"], start["vctrl"], reference)
            after = held(*fits[checked], start["band"], start["code"], reference)
            cases[(calibrated, checked, label)] = (reference, start, before, after)

    emit("# oscillator fit against its held-out runs at each temperature")
    for label, (_, info) in fits.items():
        emit(f"fit_holdout_error_{label}_pct = {info['held_out_error'] * 100:.4f}")
        emit(f"osc_settling_{label}_pct = {info['settling'] * 100:.4f}")

    emit("# codes set by a cold start at one temperature, held at the other")
    lost = []
    for (calibrated, checked, label), (reference, start, before, after) in cases.items():
        name = f"drift_{calibrated}_to_{checked}_{label}"
        emit(f"{name}_reference_mhz = {reference / 1e6:.4f}")
        emit(f"{name}_band = {start['band']}")
        emit(f"{name}_pump_code = {start['code']}")
        emit(f"{name}_vctrl_before_v = {start['vctrl']:.4f}")
        emit(f"{name}_bandwidth_before_mhz = {before['bandwidth'] / 1e6:.4f}")
        emit(f"{name}_short_pct = {after['short'] * 100:.3f}")
        if after["vctrl"] is None:
            lost.append(name)
            continue
        emit(f"{name}_vctrl_v = {after['vctrl']:.4f}")
        emit(f"{name}_bandwidth_mhz = {after['bandwidth'] / 1e6:.4f}")
        emit(f"{name}_phase_margin_deg = {after['phase_margin']:.3f}")
    emit(f"drift_unreachable = {len(lost)}")
    if lost:
        raise stage.StageError("with codes held the band cannot reach its target at all: " + ", ".join(lost))
    afters = [after for _, _, _, after in cases.values()]
    emit(f"drift_bandwidth_min_mhz = {min(a['bandwidth'] for a in afters) / 1e6:.4f}")
    emit(f"drift_bandwidth_max_mhz = {max(a['bandwidth'] for a in afters) / 1e6:.4f}")
    emit(f"drift_phase_margin_deg = {min(a['phase_margin'] for a in afters):.3f}")
    emit(f"drift_vctrl_min_v = {min(a['vctrl'] for a in afters):.4f}")
    emit(f"drift_vctrl_max_v = {max(a['vctrl'] for a in afters):.4f}")
    return cases


if __name__ == "__main__":
    problems = (spice.SimulationError, measure.MeasureError, blocks.BlockError, fit.FitError, loop.LoopError,
                stage.StageError, runs.LogicError)
    try:
        run()
    except problems as problem:
        print(f"drift bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
