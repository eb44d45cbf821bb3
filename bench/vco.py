#!/usr/bin/env python3
"""vco bench: every band at both ends of the control window, with the HBT divider as load."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metlc import decks, measure, spice

WINDOW = (0.35, 0.80)
STOP = 10e-9
SETTLED = 5e-9
PROBES = ["tank_p", "tank_n", "vbias_var", "xvco.em", "xvco.bp", "xvco.vbase",
          "xvco.gate0", "xvco.gate1", "xvco.gate2", "xvco.gate3"]


def deck(corner, code, vctrl):
    return decks.oscillator_run(corner, code, vctrl, STOP, PROBES, f"vco band {code} at vctrl {vctrl} V")


def analyse(folder, corner, code):
    names = ["time"] + [f"v({name})" for name in PROBES]
    columns = dict(zip(names, spice.read_table(os.path.join(folder, "wave.txt"), names)))
    time = columns["time"]
    window = [index for index, t in enumerate(time) if t >= SETTLED]
    if len(window) < 100:
        raise measure.MeasureError(f"{folder}: too few points after {SETTLED} s")

    def part(name):
        return [columns[f"v({name})"][index] for index in window]

    t = [time[index] for index in window]
    tank_p, tank_n = part("tank_p"), part("tank_n")
    differential = [p - n for p, n in zip(tank_p, tank_n)]
    result = {"frequency": measure.frequency(t, differential)}

    # R10: core collector-emitter and collector-base, base current sign
    emitter, base, vbase = part("xvco.em"), part("xvco.bp"), part("xvco.vbase")
    result["vce_peak"] = max(c - e for c, e in zip(tank_p, emitter))
    result["vcb_least"] = min(c - b for c, b in zip(tank_p, base))
    result["base_drop"] = sum(vbase) / len(vbase) - sum(base) / len(base)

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
        results[(code, vctrl)] = analyse(folder, corner, code)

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


if __name__ == "__main__":
    spice.bench("vco", main)
