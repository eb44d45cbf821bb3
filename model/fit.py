import math
import re

import numpy

ORDER = 3
SCALE = 1e20  # 1/f^2 near 1e-20 s^2, scaled to order one for the solve

BANDS = 16
FACTORS = [f"osc_c{band}" for band in range(BANDS)]
# the SystemVerilog models' plusargs, in the order of the interface table
PLUSARGS = ["step", "vmid", "r1", "c1", "c2", "icp_unit", "icp_offset", "icp_mismatch", "r_force",
            "t_pfd_reset", "t_refbuf", "t_ctrl", "tau_tail",
            "osc_a0", "osc_a1", "osc_a2", "osc_a3", "osc_b0", "osc_b1", "osc_b2", "osc_b3", *FACTORS,
            "t_fdiv", "t_q", "t_count", "t_sample"]
ARG_LINE = re.compile(r"^\+([a-z_][a-z0-9_]*)=([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")


class FitError(Exception):
    """A fit or an args file cannot be made from its input."""


# OSCILLATOR

def fit_oscillator(points, vmid):
    """1/f^2 = c_band sum_i (a_i + b_i band) (v - vmid)^i from (band, vctrl, frequency) points.

    A cubic through each band that has ORDER + 1 control voltages or more gives the shape,
    taken linear in the band code. The bank's steps shrink towards the high codes, so the
    line bows: every band's ratio to the line (at vmid for a shape band, at its own points
    for the others) puts the factors c_band on a parabola, once three bands are known.
    """
    for band, vctrl, value in points:
        if not (math.isfinite(value) and value > 0 and math.isfinite(vctrl)):
            raise FitError(f"band {band} at {vctrl} V has no valid frequency")
    if not all(0 <= band < BANDS for band, _, _ in points):
        raise FitError(f"band codes run from 0 to {BANDS - 1}")
    curves = {}
    for band in sorted({band for band, _, _ in points}):
        mine = [(v - vmid, SCALE / f ** 2) for b, v, f in points if b == band]
        if len({round(x, 6) for x, _ in mine}) > ORDER:
            curves[band] = _cubic(mine)
    if len(curves) < 2:
        raise FitError(f"the oscillator fit needs at least two bands with {ORDER + 1} control voltages")
    bands = numpy.array(sorted(curves), dtype=float)
    a, b = [0.0] * (ORDER + 1), [0.0] * (ORDER + 1)
    for i in range(ORDER + 1):
        b[i], a[i] = numpy.polyfit(bands, numpy.array([curves[band][i] for band in sorted(curves)]), 1)
    line = {"a": [float(value) / SCALE for value in a], "b": [float(value) / SCALE for value in b], "vmid": vmid}

    ratios = [(band, float(curve[0]) / SCALE / inverse_square(line, band, vmid)) for band, curve in curves.items()]
    ratios += [(band, f ** -2 / inverse_square(line, band, v)) for band, v, f in points if band not in curves]
    factors = [1.0] * BANDS
    if len({band for band, _ in ratios}) >= 3:
        x, y = numpy.array(ratios).T
        bow = numpy.polyfit(x, y, 2)
        factors = [float(numpy.polyval(bow, band)) for band in range(BANDS)]
    return dict(line, c=factors)


def _cubic(pairs):
    """Coefficients, lowest first, of a cubic through the (x, y) pair nearest x = 0 and the rest by least squares.

    The band search holds vc1 at vmid, so a band's frequency there must be its run's. A cubic
    through 0.35, 0.50, 0.65 and 0.80 V alone missed the runs at vmid by 46 to 95 ppm (tt at -40 C).
    """
    x, y = numpy.array(sorted(pairs)).T
    near = int(numpy.argmin(abs(x)))
    rest = numpy.arange(len(x)) != near
    powers = numpy.vstack([(x[rest] - x[near]) ** i for i in range(1, ORDER + 1)]).T
    shifted = numpy.linalg.lstsq(powers, y[rest] - y[near], rcond=None)[0]
    around = numpy.polynomial.Polynomial([y[near], *shifted])
    coefficients = around(numpy.polynomial.Polynomial([-x[near], 1.0])).coef
    return numpy.pad(coefficients, (0, ORDER + 1 - len(coefficients)))


def held_out_errors(oscillator, runs):
    """(band, vctrl, fitted, simulated, fitted / simulated - 1) of each run the fit did not use.

    runs maps (band, vctrl) to the simulated frequency.
    """
    if not runs:
        raise FitError("no held-out run to check the fit against")
    rows = []
    for (band, vctrl), simulated in sorted(runs.items()):
        if not (math.isfinite(simulated) and simulated > 0):
            raise FitError(f"held-out run of band {band} at {vctrl} V has no valid frequency")
        fitted = frequency(oscillator, band, vctrl)
        rows.append((band, vctrl, fitted, simulated, fitted / simulated - 1))
    return rows


def _factor(oscillator, band):
    factors = oscillator.get("c")
    return 1.0 if factors is None else factors[band]


def inverse_square(oscillator, band, vctrl):
    x = vctrl - oscillator["vmid"]
    line = sum((a + b * band) * x ** i for i, (a, b) in enumerate(zip(oscillator["a"], oscillator["b"])))
    return _factor(oscillator, band) * line


def frequency(oscillator, band, vctrl):
    value = inverse_square(oscillator, band, vctrl)
    if not value > 0:
        raise FitError(f"the fit has no frequency for band {band} at {vctrl} V")
    return value ** -0.5


def gain(oscillator, band, vctrl):
    """Local d f / d vctrl in Hz/V."""
    x = vctrl - oscillator["vmid"]
    slope = sum(i * (a + b * band) * x ** (i - 1)
                for i, (a, b) in enumerate(zip(oscillator["a"], oscillator["b"])) if i > 0)
    return -0.5 * frequency(oscillator, band, vctrl) ** 3 * _factor(oscillator, band) * slope


def control_voltage(oscillator, band, target, low, high, steps=400):
    """vctrl in [low, high] where the band reaches target, nearest vmid if the curve folds; None if it never does."""
    grid = [low + (high - low) * k / steps for k in range(steps + 1)]
    error = [frequency(oscillator, band, v) - target for v in grid]
    roots = []
    for k in range(steps):
        if error[k] == 0:
            roots.append(grid[k])
        elif error[k] * error[k + 1] < 0:
            left, right = grid[k], grid[k + 1]
            for _ in range(60):
                middle = 0.5 * (left + right)
                if (frequency(oscillator, band, middle) - target) * error[k] <= 0:
                    right = middle
                else:
                    left = middle
            roots.append(0.5 * (left + right))
    if error[-1] == 0:
        roots.append(grid[-1])
    if not roots:
        return None
    return min(roots, key=lambda v: abs(v - oscillator["vmid"]))


# PUMP

def fit_pump(codes, currents):
    """(unit, offset, largest deviation as a share) of the line offset + unit * code."""
    if len(codes) != len(currents) or len(codes) < 2:
        raise FitError("the pump fit needs at least two codes, each with its current")
    if len(set(codes)) != len(codes):
        raise FitError("the pump fit has a code twice")
    for current in currents:
        if not (math.isfinite(current) and current > 0):
            raise FitError("the pump fit has a current that is not positive")
    unit, offset = numpy.polyfit(numpy.array(codes, dtype=float), numpy.array(currents), 1)
    deviation = max(abs(offset + unit * code - current) / current for code, current in zip(codes, currents))
    if not unit > 0:
        raise FitError("pump current does not rise with the code")
    return float(unit), float(offset), float(deviation)


def pump_current(args, code):
    return args["icp_offset"] + args["icp_unit"] * code


# ARGS FILES

def format_args(values, comments=()):
    missing = [name for name in PLUSARGS if name not in values]
    if missing:
        raise FitError("args lack " + ", ".join(missing))
    lines = [f"# {line}" for line in comments]
    for name in PLUSARGS:
        value = values[name]
        if not math.isfinite(value):
            raise FitError(f"+{name} is not finite")
        lines.append(f"+{name}={value:.10g}")
    return "\n".join(lines) + "\n"


def parse_args(text):
    """Plusargs of an args file as a dict; every name of the interface table must be there exactly once.

    Fits written before the per-band factors lack them, and the model then takes each as 1.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ARG_LINE.match(stripped)
        if not match:
            raise FitError(f"line {number} is not a +name=value plusarg: {stripped!r}")
        name, value = match.group(1), float(match.group(2))
        if name not in PLUSARGS:
            raise FitError(f"line {number}: +{name} is not a model plusarg")
        if name in values:
            raise FitError(f"line {number}: +{name} is given twice")
        values[name] = value
    if not any(name in values for name in FACTORS):
        values.update({name: 1.0 for name in FACTORS})
    missing = [name for name in PLUSARGS if name not in values]
    if missing:
        raise FitError("args lack " + ", ".join(missing))
    return values


def oscillator_of(args):
    return {"a": [args[f"osc_a{i}"] for i in range(ORDER + 1)],
            "b": [args[f"osc_b{i}"] for i in range(ORDER + 1)],
            "c": [args.get(name, 1.0) for name in FACTORS],
            "vmid": args["vmid"]}


def plusargs(values):
    """Command-line plusargs of a fit, in table order."""
    return [f"+{name}={values[name]:.10g}" for name in PLUSARGS]
