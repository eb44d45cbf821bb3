"""Waveform and table measurements used by the metlc benches."""

import math


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def _check_trace(time, value):
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    if len(time) < 2:
        raise MeasureError("trace has fewer than two points")
    for point in value:
        if not math.isfinite(point):
            raise MeasureError("trace holds a value that is not finite")
    for earlier, later in zip(time, time[1:]):
        if not later > earlier:
            raise MeasureError("time does not increase")


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    _check_trace(time, value)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    found = []
    for index in range(1, len(time)):
        before = value[index - 1] - level
        after = value[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and edge != "fall") or (falling and edge != "rise"):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def frequency(time, value, level=0.0, start=None, stop=None, least_cycles=8):
    """Mean frequency from the rising crossings of level between start and stop."""
    edges = crossings(time, value, level, "rise")
    if start is not None:
        edges = [t for t in edges if t >= start]
    if stop is not None:
        edges = [t for t in edges if t <= stop]
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"only {len(edges)} rising crossings in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_overlap(table):
    """Smallest overlap of adjacent bands as a share of their band step, in percent.

    table maps each band code to the frequencies at the two ends of the control
    window. Bands are ordered by their centre frequency, whichever way the code
    runs. The step between two adjacent bands is the distance of their centres.
    """
    if len(table) < 2:
        raise MeasureError("fewer than two bands")
    spans = []
    for code, ends in table.items():
        if len(ends) != 2:
            raise MeasureError(f"band {code} has {len(ends)} ends, not 2")
        low, high = sorted(ends)
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
            raise MeasureError(f"band {code} has no valid frequencies")
        spans.append((0.5 * (low + high), low, high, code))
    spans.sort()
    worst = None
    for (centre_a, low_a, high_a, code_a), (centre_b, low_b, high_b, code_b) in zip(spans, spans[1:]):
        step = centre_b - centre_a
        if step <= 0:
            raise MeasureError(f"bands {code_a} and {code_b} share a centre")
        share = 100.0 * (high_a - low_b) / step
        if worst is None or share < worst:
            worst = share
    return worst


def phase_errors(reference_edges, feedback_edges, period):
    """Pairs each reference edge with the nearest feedback edge.

    Returns (time, error) with error = reference time minus feedback time, so a
    positive error means the feedback clock leads. An edge with no partner within
    half a period is an error of the measurement, not a phase error.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    if not reference_edges or not feedback_edges:
        raise MeasureError("no edges to compare")
    pairs = []
    index = 0
    for reference in reference_edges:
        while index + 1 < len(feedback_edges) and abs(feedback_edges[index + 1] - reference) <= abs(feedback_edges[index] - reference):
            index += 1
        error = reference - feedback_edges[index]
        if abs(error) > 0.5 * period:
            raise MeasureError(f"reference edge at {reference:.4e} s has no feedback edge within half a period")
        pairs.append((reference, error))
    return pairs


def cycles_per_period(fast_edges, slow_edges):
    """Rising edges of a fast clock inside each period of a slow clock derived from it.

    Each period runs from one slow edge to the next, and a fast edge at its start belongs
    to the period before.
    """
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two slow edges")
    for edges in (fast_edges, slow_edges):
        if any(not later > earlier for earlier, later in zip(edges, edges[1:])):
            raise MeasureError("edge times do not increase")
    if not fast_edges or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise MeasureError("the fast edges do not span the slow periods")
    counts = []
    index = 0
    for start, stop in zip(slow_edges, slow_edges[1:]):
        while index < len(fast_edges) and fast_edges[index] <= start:
            index += 1
        first = index
        while index < len(fast_edges) and fast_edges[index] <= stop:
            index += 1
        counts.append(index - first)
    return counts


def pump_code(gain_hz_per_volt, resistance, ratio, crossover_hz, unit_amp, codes=range(1, 32)):
    """Pump code whose current sets the crossover Icp * R1 * Kv / (2 pi N)."""
    if gain_hz_per_volt <= 0 or resistance <= 0 or ratio <= 0 or crossover_hz <= 0 or unit_amp <= 0:
        raise MeasureError("loop gain inputs must be positive")
    current = 2 * math.pi * ratio * crossover_hz / (resistance * gain_hz_per_volt)
    return min(codes, key=lambda code: abs(code * unit_amp - current))


def nearest_band(frequencies, target):
    """Band code whose frequency lies nearest the target."""
    if not frequencies:
        raise MeasureError("no band frequencies")
    for code, value in frequencies.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"band {code} has no valid frequency")
    return min(frequencies, key=lambda code: abs(frequencies[code] - target))


def interpolate(points, target):
    """x where the piecewise-linear curve through (x, y) points reaches y = target.

    The points must rise in y; a target outside their span is extrapolated from
    the nearest segment.
    """
    if len(points) < 2:
        raise MeasureError("fewer than two points")
    points = sorted(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if not y1 > y0:
            raise MeasureError("curve does not rise")
    segment = 0
    while segment < len(points) - 2 and target > points[segment + 1][1]:
        segment += 1
    (x0, y0), (x1, y1) = points[segment], points[segment + 1]
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def quadratic(points):
    """(y0, k1, k2, x0) of the parabola y = y0 + k1 (x - x0) + k2 (x - x0)^2 through three points, x0 the middle one."""
    if len(points) != 3:
        raise MeasureError("a parabola needs exactly three points")
    (xa, ya), (xb, yb), (xc, yc) = sorted(points)
    if not (xa < xb < xc):
        raise MeasureError("points share an abscissa")
    slope_left = (yb - ya) / (xb - xa)
    slope_right = (yc - yb) / (xc - xb)
    k2 = (slope_right - slope_left) / (xc - xa)
    k1 = slope_left + k2 * (xb - xa)
    return yb, k1, k2, xb


def value_at(time, value, instant):
    """value at instant, linearly interpolated; instant must lie inside the trace."""
    _check_trace(time, value)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4e} s lies outside the trace")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


def integral(time, value, start, stop):
    """Integral of value from start to stop by trapezoids; the span must lie inside the trace."""
    _check_trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start:.4e} to {stop:.4e} s does not lie inside the trace")
    total = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start or left >= stop:
            continue
        low, high = max(left, start), min(right, stop)
        slope = (value[index] - value[index - 1]) / (right - left)
        value_low = value[index - 1] + slope * (low - left)
        value_high = value[index - 1] + slope * (high - left)
        total += 0.5 * (value_low + value_high) * (high - low)
    return total


def exponential_tail(times, values, shortest=5e-9, longest=5e-6, steps=400):
    """(offset, amplitude, tau) of values = offset + amplitude exp(-(t - t0) / tau), t0 the first time.

    tau is searched on a log grid between shortest and longest, the other two by least squares.
    """
    if len(times) != len(values) or len(times) < 4:
        raise MeasureError("an exponential fit needs at least four points")
    for value in list(times) + list(values):
        if not math.isfinite(value):
            raise MeasureError("the fit's input holds a value that is not finite")
    if not 0 < shortest < longest:
        raise MeasureError("the time constant's search range is empty")
    start = times[0]
    best = None
    for step in range(steps + 1):
        tau = shortest * (longest / shortest) ** (step / steps)
        basis = [math.exp(-(t - start) / tau) for t in times]
        count = len(times)
        sum_b, sum_bb = sum(basis), sum(b * b for b in basis)
        sum_v, sum_bv = sum(values), sum(b * v for b, v in zip(basis, values))
        determinant = count * sum_bb - sum_b * sum_b
        if determinant <= 1e-12 * count * sum_bb:
            continue
        amplitude = (count * sum_bv - sum_b * sum_v) / determinant
        offset = (sum_v - amplitude * sum_b) / count
        residual = sum((v - offset - amplitude * b) ** 2 for v, b in zip(values, basis))
        if best is None or residual < best[0]:
            best = (residual, offset, amplitude, tau)
    if best is None:
        raise MeasureError("no time constant fits the points")
    return best[1], best[2], best[3]


SLOWEST_TAIL = 1e-6


def settling(times, errors, fit_cycles, lock_cycles):
    """How far a phase error is from settled at the start of its last lock_cycles.

    Fits an exponential and an offset to the last fit_cycles errors. Returns (offset,
    tail, tau, drift): tail is the fit's remaining transient at the start of the lock
    window, drift the mean of the window's second half minus that of its first half.
    """
    if fit_cycles < lock_cycles or lock_cycles < 2:
        raise MeasureError("the fit must span the lock window, which needs at least two cycles")
    if len(errors) != len(times) or len(errors) < fit_cycles:
        raise MeasureError(f"{len(errors)} cycles, fewer than the {fit_cycles} the fit needs")
    fit_times, fit_errors = times[-fit_cycles:], errors[-fit_cycles:]
    # On a record that has settled, a time constant far beyond the record lets the fit trade
    # offset against amplitude on a trace of slope; the loop's slowest pole is well under 1 us.
    offset, amplitude, tau = exponential_tail(fit_times, fit_errors, longest=SLOWEST_TAIL)
    window = times[-lock_cycles]
    tail = amplitude * math.exp(-(window - fit_times[0]) / tau)
    half = lock_cycles // 2
    last = errors[-lock_cycles:]
    drift = sum(last[half:]) / (lock_cycles - half) - sum(last[:half]) / half
    return offset, tail, tau, drift


def settle_time(times, errors, band, final_cycles):
    """Time from the first error to the first cycle after which every error stays within band of the final mean."""
    if len(times) != len(errors) or len(errors) <= final_cycles:
        raise MeasureError("too few cycles to find where the error settles")
    final = sum(errors[-final_cycles:]) / final_cycles
    outside = [index for index, error in enumerate(errors) if abs(error - final) > band]
    if not outside:
        return 0.0, final
    last = outside[-1]
    if last >= len(errors) - final_cycles:
        raise MeasureError("the error is still outside its band within the final cycles")
    return times[last + 1] - times[0], final
