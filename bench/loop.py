#!/usr/bin/env python3
"""loop bench: the PLL from a preset band and pump code with a phase error.

The whole transistor deck runs 0.8 us with --full (--stop for a timed slice).
By default, since that takes over 30 minutes a corner, two runs serve in its
place: a settling run with the oscillator and dividers behavioural, fitted to
the tuning runs at this corner, and ten reference cycles of the whole transistor
deck started in lock, which show the count and the sign of the correction.
"""

import argparse
import os
import sys
import time as clock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metlc import decks, measure, spice

REFERENCE = 312.5e6
PERIOD = 1 / REFERENCE
RATIO = 32
TARGET = RATIO * REFERENCE
R1 = 14.5e3
CROSSOVER = 2.5e6
PUMP_UNIT = 4e-6
VMID = 0.575
SPREAD = 0.1
START_OFFSET = 450e-12
CHECK_OFFSET = 100e-12
CHECK_CYCLES = 10
LOCK_CYCLES = 32
SETTLE_STOP = 0.8e-6
REFERENCE_START = 2e-9
TUNE_STOP = 8e-9
TUNE_SETTLED = 4e-9


# TUNING

TUNE_PROBES = ["tank_p", "tank_n", "xvco.tail_gate"]


def tuning_deck(corner, code, vctrl):
    return decks.oscillator_run(corner, code, vctrl, TUNE_STOP, TUNE_PROBES, f"tuning, band {code} at vctrl {vctrl} V")


def tuned(folder):
    """Frequency and mean tail gate voltage of a tuning run."""
    names = ["time", "v(tank_p)", "v(tank_n)", "v(xvco.tail_gate)"]
    time, tank_p, tank_n, gate = spice.read_table(os.path.join(folder, "wave.txt"), names)
    differential = [p - n for p, n in zip(tank_p, tank_n)]
    settled = [value for t, value in zip(time, gate) if t >= TUNE_SETTLED]
    return measure.frequency(time, differential, start=TUNE_SETTLED), sum(settled) / len(settled)


def tune(corner):
    """Band nearest the target at vmid, its gain, the preset vctrl and the fitted curve."""
    root = os.path.join(corner["folder"], "tuning")
    jobs = [(tuning_deck(corner, code, VMID), os.path.join(root, f"band{code:02d}"), "tune") for code in range(16)]
    spice.run_all(jobs, spice.workers())
    at_vmid = {code: tuned(os.path.join(root, f"band{code:02d}")) for code in range(16)}
    band = measure.nearest_band({code: value[0] for code, value in at_vmid.items()}, TARGET)

    points = [VMID - SPREAD, VMID + SPREAD]
    jobs = [(tuning_deck(corner, band, v), os.path.join(root, f"gain_{v:.3f}"), "tune") for v in points]
    spice.run_all(jobs, spice.workers())
    low, high = (tuned(os.path.join(root, f"gain_{v:.3f}")) for v in points)
    curve = [(points[0],) + low, (VMID,) + at_vmid[band], (points[1],) + high]
    preset = measure.interpolate([(v, f) for v, f, _ in curve], TARGET)

    # the loop runs on the local slope at the preset, which the curvature of
    # swing-averaged tuning moves well away from the chord
    middle, slope, bend, centre = measure.quadratic([(v, f) for v, f, _ in curve])
    gain = slope + 2 * bend * (preset - centre)
    if gain <= 0:
        raise measure.MeasureError(f"band {band}: frequency does not rise with vctrl at {preset:.3f} V")
    fit = measure.quadratic([(gate, f) for _, f, gate in curve])
    code = measure.pump_code(gain, R1, RATIO, CROSSOVER, PUMP_UNIT)
    return {"band": band, "code": code, "gain": gain, "preset": preset, "fit": fit, "curve": curve}


# DECKS

def bits(name, value, width):
    return "".join(f"v{name}{bit} {name}{bit} 0 {{{'vdd' if value >> bit & 1 else 0}}}\n" for bit in range(width))


def reference(corner, delay):
    return f"""* REFERENCE: 50 ohm source, 100 ps edges
vref ref_source 0 pulse(0 {corner['vdd']} {delay} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rref ref_source ref 50
"""


def run_control(vectors, stop, step_limit, name):
    saved = " ".join(vectors)
    return f""".save {saved}
.tran 1p {stop} 0 {step_limit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage time
wrdata {name}.txt {saved}
echo "{spice.DONE}"
.endc
.end
"""


def whole_deck(corner, band, code, preset, reference_delay, stop, vectors):
    return decks.head("metlc closed loop on transistors", corner) + f"""
.include "{corner['root']}/spice/pll_core.spice"
.include "{corner['root']}/spice/sampler.spice"
""" + decks.supplies(corner) + reference(corner, reference_delay) + """
* PRESET CODES AND ENABLES, HELD BY THE LOGIC
""" + bits("icp", code, 5) + bits("band", band, 4) + bits("force", 0, 2) + """venable enable 0 {vdd}
ven5 out5g_en 0 {vdd}
ven25 out2g5_en 0 {vdd}

xcore ref enable force1 force0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 out5g_en out2g5_en
+ out5g_p out5g_n out2g5_p out2g5_n clk_ctrl fdiv q1 q0 vdd vdd_osc 0 pll_core

* LOADS
xs5 out5g_p out5g_n 0 sampler
xs25 out2g5_p out2g5_n 0 sampler
xw5p out5g_p 0 cparasitic c=20f
xw5n out5g_n 0 cparasitic c=20f
xw25p out2g5_p 0 cparasitic c=20f
xw25n out2g5_n 0 cparasitic c=20f
xwclk clk_ctrl 0 cparasitic c=50f
xwq1 q1 0 cparasitic c=20f
xwq0 q0 0 cparasitic c=20f

""" + f""".ic v(xcore.vctrl)={preset} v(xcore.vc1)={preset} v(xcore.up)=0 v(xcore.dn)=0
+ v(xcore.tank_p)={corner['vdd_osc'] + 0.1} v(xcore.tank_n)={corner['vdd_osc'] - 0.1}
""" + run_control(vectors, stop, "2p", "loop")


def settling_deck(corner, tuning, stop, vectors):
    f0, k1, k2, v0 = tuning["fit"]
    # the first fdiv edge leads the first reference edge by START_OFFSET
    phase0 = (1 - REFERENCE * (REFERENCE_START - START_OFFSET)) % 1
    return decks.head("metlc loop settling run: oscillator and dividers behavioural, fitted at this corner", corner) + f"""
.include "{corner['root']}/spice/osc_model.spice"
""" + decks.supplies(corner) + reference(corner, REFERENCE_START) + """
* PRESET PUMP CODE AND ENABLE, HELD BY THE LOGIC
""" + bits("icp", tuning["code"], 5) + bits("force", 0, 2) + """venable enable 0 {vdd}

""" + decks.BIAS_LINE + f"""xrefbuf ref ref_int clk_ctrl vdd 0 refbuf
xpfd ref_int fdiv enable up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b icp4 icp3 icp2 icp1 icp0 force1 force0 ib_cp vmid vctrl vc1 vdd 0 cp
xlpf vctrl vc1 0 lpf
xv2i vctrl ib_v2i itail_ref vdd 0 v2i
xosc itail_ref fdiv vdd 0 osc_model f0={f0} v0={v0} k1={k1} k2={k2} fnom={TARGET} phase0={phase0}
xwclk clk_ctrl 0 cparasitic c=50f

.ic v(vctrl)={tuning['preset']} v(vc1)={tuning['preset']} v(up)=0 v(dn)=0 v(xosc.excess)=0
""" + run_control(vectors, stop, "10p", "settle")


# MEASUREMENTS

def average(time, value, start):
    """Time average of value from start to the end, by trapezoids."""
    total = 0.0
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        left = max(time[index - 1], start)
        share = (left - time[index - 1]) / (time[index] - time[index - 1])
        value_left = value[index - 1] + share * (value[index] - value[index - 1])
        total += 0.5 * (value_left + value[index]) * (time[index] - left)
    span = time[-1] - start
    if span <= 0:
        raise measure.MeasureError("averaging window is empty")
    return total / span


def phase_pairs(time, reference_wave, feedback_wave, vdd):
    reference_edges = measure.crossings(time, reference_wave, vdd / 2, "rise")
    feedback_edges = measure.crossings(time, feedback_wave, vdd / 2, "rise")
    return measure.phase_errors(reference_edges, feedback_edges, PERIOD), feedback_edges


def write_errors(path, pairs):
    with open(path, "w") as handle:
        handle.write("time_ns,phase_error_ps\n")
        for t, error in pairs:
            handle.write(f"{t * 1e9:.4f},{error * 1e12:.3f}\n")


def first_fdiv_edge(corner, tuning, preset, folder):
    """First fdiv edge with the reference held low: up to it the next run agrees."""
    vectors = ["v(fdiv)"]
    spice.run(whole_deck(corner, tuning["band"], tuning["code"], preset, 1.0, 10e-9, vectors), folder, "loop")
    time, fdiv = spice.read_table(os.path.join(folder, "loop.txt"), ["time"] + vectors)
    edges = measure.crossings(time, fdiv, corner["vdd"] / 2, "rise")
    if not edges:
        raise measure.MeasureError("fdiv has no rising edge in the first 10 ns")
    return edges[0]


def full_run(corner, tuning, stop):
    """The whole transistor deck from the preset, with a phase error, for stop seconds."""
    vdd = corner["vdd"]
    delay = first_fdiv_edge(corner, tuning, tuning["preset"], os.path.join(corner["folder"], "start")) + START_OFFSET
    vectors = ["v(xcore.ref_int)", "v(fdiv)", "v(xcore.vctrl)", "i(vdd)", "i(vdd_osc)"]
    folder = os.path.join(corner["folder"], "loop")
    started = clock.time()
    spice.run(whole_deck(corner, tuning["band"], tuning["code"], tuning["preset"], delay, stop, vectors), folder, "loop")
    minutes = (clock.time() - started) / 60
    time, reference_wave, fdiv, vctrl, current_vdd, current_osc = spice.read_table(os.path.join(folder, "loop.txt"), ["time"] + vectors)
    pairs, _ = phase_pairs(time, reference_wave, fdiv, vdd)
    write_errors(os.path.join(corner["folder"], "phase_error.csv"), pairs)
    print(f"run_minutes = {minutes:.2f}")
    print(f"run_ns = {stop * 1e9:.1f}")
    if stop < 0.5e-6:
        print(f"projected_minutes = {minutes * 0.8e-6 / stop:.1f}")
        return
    if len(pairs) < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"only {len(pairs)} reference cycles compared")
    window = pairs[-LOCK_CYCLES][0]
    power = [-(vdd * a + corner["vdd_osc"] * b) for a, b in zip(current_vdd, current_osc)]
    print("# whole transistor deck")
    print(f"start_error_ps = {abs(pairs[0][1]) * 1e12:.2f}")
    print(f"phase_error_ps = {max(abs(error) for _, error in pairs[-LOCK_CYCLES:]) * 1e12:.3f}")
    print(f"power_mw = {average(time, power, window) * 1e3:.3f}")
    print(f"vctrl_locked_v = {average(time, vctrl, window):.4f}")


def settling_run(corner, tuning):
    vdd = corner["vdd"]
    vectors = ["v(ref_int)", "v(fdiv)", "v(vctrl)"]
    folder = os.path.join(corner["folder"], "settle")
    started = clock.time()
    spice.run(settling_deck(corner, tuning, SETTLE_STOP, vectors), folder, "settle")
    time, reference_wave, fdiv, vctrl = spice.read_table(os.path.join(folder, "settle.txt"), ["time"] + vectors)
    pairs, _ = phase_pairs(time, reference_wave, fdiv, vdd)
    if len(pairs) < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"only {len(pairs)} reference cycles compared in the settling run")
    write_errors(os.path.join(corner["folder"], "phase_error.csv"), pairs)
    window = pairs[-LOCK_CYCLES][0]
    locked = average(time, vctrl, window)
    print("# settling run: oscillator and dividers behavioural (fitted at this corner), the rest transistors")
    print(f"start_error_ps = {abs(pairs[0][1]) * 1e12:.2f}")
    print(f"phase_error_ps = {max(abs(error) for _, error in pairs[-LOCK_CYCLES:]) * 1e12:.3f}")
    print(f"mean_error_ps = {sum(error for _, error in pairs[-LOCK_CYCLES:]) / LOCK_CYCLES * 1e12:.3f}")
    print(f"vctrl_locked_v = {locked:.4f}")
    print(f"settle_minutes = {(clock.time() - started) / 60:.2f}")
    return locked


def check_run(corner, tuning, locked):
    """Ten reference cycles of the whole transistor deck, started in lock with a small lag."""
    vdd = corner["vdd"]
    edge = first_fdiv_edge(corner, tuning, locked, os.path.join(corner["folder"], "check_start"))
    delay = edge + CHECK_OFFSET
    stop = delay + (CHECK_CYCLES + 0.5) * PERIOD
    vectors = ["v(xcore.ref_int)", "v(fdiv)", "v(xcore.vc1)", "v(xcore.tank_p)", "v(xcore.tank_n)", "i(vdd)", "i(vdd_osc)"]
    folder = os.path.join(corner["folder"], "check")
    started = clock.time()
    spice.run(whole_deck(corner, tuning["band"], tuning["code"], locked, delay, stop, vectors), folder, "loop")
    columns = spice.read_table(os.path.join(folder, "loop.txt"), ["time"] + vectors)
    time, reference_wave, fdiv, vc1, tank_p, tank_n, current_vdd, current_osc = columns
    pairs, feedback_edges = phase_pairs(time, reference_wave, fdiv, vdd)
    if len(pairs) != CHECK_CYCLES + 1:
        raise measure.MeasureError(f"{len(pairs)} reference edges in the check run, expected {CHECK_CYCLES + 1}")

    # count: every fdiv period between the compared edges holds 32 oscillator cycles
    tank_edges = measure.crossings(time, [p - n for p, n in zip(tank_p, tank_n)], 0.0, "rise")
    used = [t for t in feedback_edges if pairs[0][0] - PERIOD / 2 <= t <= pairs[-1][0] + PERIOD / 2]
    counts = [sum(1 for t in tank_edges if a <= t < b) for a, b in zip(used, used[1:])]
    if len(counts) != CHECK_CYCLES:
        raise measure.MeasureError(f"{len(counts)} fdiv periods in the check run, expected {CHECK_CYCLES}")
    count_errors = sum(1 for count in counts if count != RATIO)

    # correction: the charge on C1 must move against the starting error
    # (a reference that lags means a fast oscillator, so vc1 must fall)
    vc1_start = measure.value_at(time, vc1, pairs[0][0] - PERIOD / 4)
    vc1_end = measure.value_at(time, vc1, pairs[-1][0] - PERIOD / 4)
    first, last = pairs[0][1], pairs[-1][1]
    change = vc1_end - vc1_start
    wrong_sign = 0 if change != 0 and (change > 0) == (first < 0) else 1

    power = [-(vdd * a + corner["vdd_osc"] * b) for a, b in zip(current_vdd, current_osc)]
    print("# check run: whole transistor deck, ten reference cycles from lock")
    print(f"check_start_error_ps = {first * 1e12:.2f}")
    print(f"check_end_error_ps = {last * 1e12:.2f}")
    print(f"vc1_change_mv = {change * 1e3:.4f}")
    print(f"wrong_sign = {wrong_sign}")
    print(f"count_errors = {count_errors}")
    print(f"power_mw = {average(time, power, pairs[-5][0]) * 1e3:.3f}")
    print(f"check_minutes = {(clock.time() - started) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="run the whole transistor deck for 0.8 us")
    parser.add_argument("--stop", type=float, help="run the whole transistor deck for this long, s")
    options = parser.parse_args()
    corner = spice.corner()
    began = clock.time()

    tuning = tune(corner)
    print(f"band = {tuning['band']}")
    print(f"pump_code = {tuning['code']}")
    print(f"gain_mhz_per_v = {tuning['gain'] / 1e6:.2f}")  # at the preset
    print(f"vctrl_preset_v = {tuning['preset']:.4f}")
    print(f"pfd_enable_ns = 0")
    print(f"tuning_minutes = {(clock.time() - began) / 60:.2f}")

    if options.full or options.stop:
        full_run(corner, tuning, options.stop or 0.8e-6)
    else:
        locked = settling_run(corner, tuning)
        check_run(corner, tuning, locked)
    print(f"bench_minutes = {(clock.time() - began) / 60:.2f}")


if __name__ == "__main__":
    spice.bench("loop", main)
