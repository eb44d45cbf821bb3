import cmath
import math
from dataclasses import dataclass


class LoopError(Exception):
    """The loop equations have no answer for these values."""


@dataclass
class Loop:
    current: float  # pump current, A
    gain: float  # oscillator gain at the locked point, Hz/V
    r1: float
    c1: float
    c2: float
    ratio: float = 32
    tau_tail: float = 0.0  # tail-gate pole, s
    delay: float = 0.0  # loop delay, s

    def check(self):
        for name in ("current", "gain", "r1", "c1", "c2", "ratio"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be positive, not {value!r}")
        for name in ("tau_tail", "delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise LoopError(f"{name} must be zero or positive, not {value!r}")


def loop_delay(reference, pfd=0.0, divider=0.0):
    """Half a reference period for the sampling, plus the PFD's and divider's propagation."""
    if not reference > 0:
        raise LoopError("reference must be positive")
    return 0.5 / reference + pfd + divider


def impedance(loop, s):
    """Filter impedance seen by the pump: R1 and C1 in series, C2 across them."""
    series = loop.r1 + 1 / (s * loop.c1)
    shunt = 1 / (s * loop.c2)
    return series * shunt / (series + shunt)


def open_loop(loop, frequency):
    """Icp Z(s) Kv / (N s), times the tail-gate pole and the loop delay."""
    s = 2j * math.pi * frequency
    tail = 1 / (1 + s * loop.tau_tail)
    return loop.current * impedance(loop, s) * loop.gain / (loop.ratio * s) * tail * cmath.exp(-s * loop.delay)


def closed_loop(loop, frequency):
    """Output phase over reference phase, normalised to N."""
    g = open_loop(loop, frequency)
    return g / (1 + g)


def _bisect(function, low, high, iterations=80):
    """Root of function between low and high on a log scale; the signs at the ends must differ."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise LoopError(f"no crossing between {low:.3e} and {high:.3e} Hz")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop, low=1e3, high=1e9):
    loop.check()
    return _bisect(lambda f: abs(open_loop(loop, f)) - 1, low, high)


def phase_margin(loop):
    """Degrees above -180 of the open loop at its crossover."""
    fc = crossover(loop)
    phase = math.degrees(cmath.phase(open_loop(loop, fc)))
    # unwrap from the type-2 loop's -180 at low frequency
    while phase > 0:
        phase -= 360
    return 180 + phase


def bandwidth(loop, points_per_decade=200):
    """First frequency above which the closed loop has fallen 3 dB below its low-frequency value."""
    loop.check()
    fc = crossover(loop)
    low = fc / 1000
    level = abs(closed_loop(loop, low)) / math.sqrt(2)
    previous = low
    for k in range(1, 5 * points_per_decade + 1):
        f = low * 10 ** (k / points_per_decade)
        if abs(closed_loop(loop, f)) < level:
            return _bisect(lambda x: abs(closed_loop(loop, x)) - level, previous, f)
        previous = f
    raise LoopError("the closed loop does not fall 3 dB within two decades above crossover")


def peaking_db(loop, points_per_decade=200):
    fc = crossover(loop)
    top = max(abs(closed_loop(loop, fc / 100 * 10 ** (k / points_per_decade))) for k in range(4 * points_per_decade))
    return 20 * math.log10(top)


def analyse(loop):
    return {"crossover": crossover(loop), "phase_margin": phase_margin(loop), "bandwidth": bandwidth(loop),
            "peaking_db": peaking_db(loop)}


# WORST OF THE REFERENCES

def worst_bandwidth(values, low=3e6, high=5e6):
    """Key of the bandwidth nearest to, or furthest beyond, either limit."""
    if not values:
        raise LoopError("no bandwidths to compare")
    return min(values, key=lambda key: min(values[key] - low, high - values[key]))


def least(values):
    if not values:
        raise LoopError("no values to compare")
    return min(values, key=lambda key: values[key])


def largest(values):
    if not values:
        raise LoopError("no values to compare")
    return max(values, key=lambda key: values[key])


# AGREEMENT WITH THE TRANSISTORS

def model_error_pct(transistor, model):
    """100 max_k |e_t(k) - e_m(k)| / |e_t(0)| over cycles compared one to one."""
    if len(transistor) != len(model):
        raise LoopError(f"{len(transistor)} transistor cycles against {len(model)} model cycles")
    if not transistor:
        raise LoopError("no cycles to compare")
    for value in list(transistor) + list(model):
        if not math.isfinite(value):
            raise LoopError("a phase error is not finite")
    if transistor[0] == 0:
        raise LoopError("the transistor run starts with no phase error")
    return 100 * max(abs(t - m) for t, m in zip(transistor, model)) / abs(transistor[0])
