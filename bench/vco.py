#!/usr/bin/env python3
"""vco bench: every band at both ends of the control window, with the HBT divider as load."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metlc import decks, measure, spice

WINDOW = (0.35, 0.80)

# The start leaves a transient with a time constant near 2.5 ns, so this window reads
# about 0.03% off the settled frequency. The late-drift run measures that error. Each half
# of the window must hold nine rising crossings at the lowest band.
SETTLED = 4.0e-9
STOP = 6.5e-9
PROBES = ["tank_p", "tank_n", "vbias_var", "xvco.em", "xvco.bp", "xvco.vbase",
          "xvco.gate0", "xvco.gate1", "xvco.gate2", "xvco.gate3"]

# SETTLING RUNS
# One sweep run goes on to a late window, and another changes band at the end of
# the bench window. Both are read over the bench window for the band table like the rest.
LONG_RUN = (7, 0.80)
LONG_STOP = 40e-9
LATE = 30e-9
STEP_RUN = (15, 0.35)
STEP_TO = 0
STEP_AT = STOP
STEP_FINAL = STEP_AT + 11e-9
STEP_STOP = STEP_AT + 15e-9
STEP_EDGE = 50e-12
STEP_CYCLES = 8
TOLERANCE = 5e-4


def stepped(text, corner, start, end):
    """A deck whose band bits change from start to end at STEP_AT, driven as a logic output would."""
    tied = decks.band_bits(start)
    if tied not in text:
        raise spice.SimulationError("the deck does not tie its band bits as expected")
    drive = ""
    for bit in range(4):
        before = corner["vdd"] if start >> bit & 1 else 0.0
        after = corner["vdd"] if end >> bit & 1 else 0.0
        drive += f"vband{bit} band{bit}_drive 0 pwl(0 {before} {STEP_AT} {before} {STEP_AT + STEP_EDGE} {after})\n"
        drive += f"rband{bit} band{bit}_drive band{bit} 100\n"
    return text.replace(tied, drive)


def deck(corner, code, vctrl):
    stop = STOP
    if (code, vctrl) == LONG_RUN:
        stop = LONG_STOP
    if (code, vctrl) == STEP_RUN:
        stop = STEP_STOP
    text = decks.oscillator_run(corner, code, vctrl, stop, PROBES, f"vco band {code} at vctrl {vctrl} V")
    if (code, vctrl) == STEP_RUN:
        text = stepped(text, corner, code, STEP_TO)
    return text


def load(folder):
    names = ["time"] + [f"v({name})" for name in PROBES]
    columns = dict(zip(names, spice.read_table(os.path.join(folder, "wave.txt"), names)))
    differential = [p - n for p, n in zip(columns["v(tank_p)"], columns["v(tank_n)"])]
    return columns, differential


def analyse(columns, differential, code):
    time = columns["time"]
    window = [index for index, t in enumerate(time) if SETTLED <= t <= STOP]
    if len(window) < 100:
        raise measure.MeasureError(f"too few points from {SETTLED} to {STOP} s")

    def part(name):
        return [columns[f"v({name})"][index] for index in window]

    t = [time[index] for index in window]
    tank_p, tank_n = part("tank_p"), part("tank_n")
    result = {"frequency": measure.frequency(time, differential, start=SETTLED, stop=STOP)}

    # drift across the window: a slow node shows as a change between its halves
    middle = 0.5 * (SETTLED + STOP)
    first = measure.frequency(time, differential, start=SETTLED, stop=middle)
    second = measure.frequency(time, differential, start=middle, stop=STOP)
    result["window_drift"] = (second - first) / result["frequency"]

    # R10: core collector-emitter and collector-base, base current sign
    emitter, base, vbase = part("xvco.em"), part("xvco.bp"), part("xvco.vbase")
    result["vce_peak"] = max(c - e for c, e in zip(tank_p, emitter))
    result["vcb_least"] = min(c - b for c, b in zip(tank_p, base))

    # The base swings about 0.3 V while its DC drop across Rb is near 1 mV, so the
    # mean must span whole cycles or a part cycle swamps it.
    edges = measure.crossings(time, differential, 0.0, "rise")
    edges = [edge for edge in edges if SETTLED <= edge <= STOP]
    whole = [index for index, instant in enumerate(t) if edges[0] <= instant <= edges[-1]]
    result["base_drop"] = sum(vbase[index] - base[index] for index in whole) / len(whole)

    # R8: varactor source-gate voltage over a cycle; switch gate drive
    vbias = part("vbias_var")
    vsg = [p - g for p, g in zip(tank_p, vbias)]
    result["vsg_min"], result["vsg_max"] = min(vsg), max(vsg)
    for bit in range(4):
        gate = part(f"xvco.gate{bit}")
        level = sum(gate) / len(gate)
        result[f"gate{bit}"] = level
        expected_on = bool(code >> bit & 1)
        result[f"gate{bit}_on"] = expected_on
    result["amplitude"] = 0.5 * (max(tank_p) - min(tank_p))
    return result


def late_drift(columns, differential, early):
    """Frequency of the bench window against a late window of the same run, relative."""
    late = measure.frequency(columns["time"], differential, start=LATE, stop=LONG_STOP)
    return (early - late) / late


def step_settle(columns, differential):
    """Time from the band change until the frequency stays within TOLERANCE of its final value.

    The frequency is taken over STEP_CYCLES cycles at a time and stamped at the end of
    each span, so the figure is an upper bound by at most one span.
    """
    time = columns["time"]
    final = measure.frequency(time, differential, start=STEP_FINAL, stop=STEP_STOP)
    edges = [edge for edge in measure.crossings(time, differential, 0.0, "rise") if edge >= STEP_AT]
    stamps, errors = [], []
    for index in range(len(edges) - STEP_CYCLES):
        span = edges[index + STEP_CYCLES] - edges[index]
        stamps.append(edges[index + STEP_CYCLES])
        errors.append(STEP_CYCLES / span / final - 1)
    final_count = sum(1 for stamp in stamps if stamp >= STEP_FINAL)
    if final_count < STEP_CYCLES:
        raise measure.MeasureError(f"only {final_count} frequency samples after {STEP_FINAL} s")
    settle, _ = measure.settle_time(stamps, errors, TOLERANCE, final_count)
    return stamps[0] - STEP_AT + settle, final


def main():
    corner = spice.corner()
    jobs, keys = [], []
    for code in range(16):
        for vctrl in WINDOW:
            folder = os.path.join(corner["folder"], f"band{code:02d}_{vctrl:.2f}")
            jobs.append((deck(corner, code, vctrl), folder, "vco"))
            keys.append((code, vctrl, folder))
    spice.run_all(jobs, spice.workers())

    results = {}
    for code, vctrl, folder in keys:
        columns, differential = load(folder)
        result = analyse(columns, differential, code)
        if (code, vctrl) == LONG_RUN:
            result["late_drift"] = late_drift(columns, differential, result["frequency"])
        if (code, vctrl) == STEP_RUN:
            result["step_settle"], result["step_final"] = step_settle(columns, differential)
        results[(code, vctrl)] = result

    table = {code: (results[(code, WINDOW[0])]["frequency"], results[(code, WINDOW[1])]["frequency"]) for code in range(16)}
    with open(os.path.join(corner["folder"], "bands.csv"), "w") as handle:
        handle.write("band,f_at_0.35V_ghz,f_at_0.80V_ghz,amplitude_0.35V_v,amplitude_0.80V_v\n")
        for code in range(16):
            low, high = results[(code, WINDOW[0])], results[(code, WINDOW[1])]
            handle.write(f"{code},{low['frequency'] / 1e9:.5f},{high['frequency'] / 1e9:.5f},{low['amplitude']:.4f},{high['amplitude']:.4f}\n")

    every = list(results.values())
    on_gates = [r[f"gate{bit}"] for r in every for bit in range(4) if r[f"gate{bit}_on"]]
    off_gates = [r[f"gate{bit}"] for r in every for bit in range(4) if not r[f"gate{bit}_on"]]
    least_drop = min(r["base_drop"] for r in every)
    worst_window_drift = max((r["window_drift"] for r in every), key=abs)
    long_run, step_run = results[LONG_RUN], results[STEP_RUN]
    print(f"f_low_ghz = {min(min(pair) for pair in table.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(max(pair) for pair in table.values()) / 1e9:.4f}")
    print(f"overlap_pct = {measure.band_overlap(table):.2f}")
    print(f"fine_range_min_pct = {min(100 * abs(b - a) / (0.5 * (a + b)) for a, b in table.values()):.3f}")
    print(f"varactor_vsg_min_v = {min(r['vsg_min'] for r in every):.4f}")
    print(f"varactor_vsg_max_v = {max(r['vsg_max'] for r in every):.4f}")
    print(f"switch_on_vgs_min_v = {min(on_gates):.4f}")
    print(f"switch_off_vgs_max_v = {max(off_gates):.4f}")
    print(f"core_vce_peak_v = {max(r['vce_peak'] for r in every):.4f}")
    print(f"core_vcb_least_v = {min(r['vcb_least'] for r in every):.4f}")
    # drop from vbase to the base across Rb: positive means base current flows in
    print(f"base_current_sign = {1 if least_drop > 0 else -1}")
    print(f"base_drop_least_mv = {1e3 * least_drop:.4f}")
    print(f"amplitude_min_v = {min(r['amplitude'] for r in every):.4f}")
    # settling: change across the window (worst run), the window against 30 to 40 ns
    # (band 7, 0.80 V), and the time to 0.05% after a change from band 15 to band 0,
    # whose final frequency is checked against band 0's own run
    print(f"window_drift_pct = {100 * worst_window_drift:.4f}")
    print(f"late_drift_pct = {100 * long_run['late_drift']:.4f}")
    print(f"late_drift_size_pct = {100 * abs(long_run['late_drift']):.4f}")
    print(f"band_step_settle_ns = {1e9 * step_run['step_settle']:.2f}")
    band_zero = results[(STEP_TO, STEP_RUN[1])]["frequency"]
    print(f"band_step_error_pct = {100 * (step_run['step_final'] / band_zero - 1):.4f}")


if __name__ == "__main__":
    spice.bench("vco", main)
