import math
import os
import resource
import sys

from . import blocks, fit, loop, runs
from .blocks import spice, measure

RATIO = 32
REFERENCES = {"300": 300e6, "312p5": 312.5e6, "315": 315e6}
BANDWIDTH_LIMITS = (3e6, 5e6)
STEP = 1e-12
# the logic is not placed yet, so its clock tree is an estimate; the bench sweeps t_sample itself
T_COUNT = 300e-12
T_SAMPLE = 0.0
NOMINAL_CODE = 16
# the fit holds between the window's ends; beyond them it is extrapolated to show how far vctrl went
SEARCH = (0.20, 0.95)
VCTRL_AGREEMENT = 5e-3
HELD_OUT_LIMIT = 0.003  # a held-out run this far off the fit is a fault of a run, not of the fit


class StageError(Exception):
    """The model bench cannot give a figure."""


# BLOCK RUNS

def measure_blocks(corner, folder):
    """Every block deck at the corner, at most spice.workers() ngspice runs at a time."""
    jobs = [(blocks.pump_deck(corner), os.path.join(folder, "pump"), "pump"),
            (blocks.edge_deck(corner), os.path.join(folder, "edges"), "edges"),
            (blocks.tail_deck(corner), os.path.join(folder, "tail"), "tail"),
            (blocks.filter_deck(corner), os.path.join(folder, "filter"), "filter")]
    oscillator_folders = {}
    for band, vctrl in blocks.FIT_POINTS + blocks.HELD_OUT:
        job, where = blocks.oscillator_job(corner, folder, band, vctrl)
        jobs.append(job)
        oscillator_folders[(band, vctrl)] = where
    logs = spice.run_all(jobs, spice.workers())

    # the divider chain is driven with the swing of band 8 at vmid
    swing = blocks.tank_swing(oscillator_folders[(8, blocks.VMID)])
    spice.run(blocks.divider_deck(corner, *swing), os.path.join(folder, "divider"), "divider")

    vdd = corner["vdd"]
    measured = {
        "divider": blocks.divider_result(os.path.join(folder, "divider"), vdd),
        "pump": blocks.pump_result(os.path.join(folder, "pump"), logs[0]),
        "edges": blocks.edge_result(os.path.join(folder, "edges"), vdd),
        "v2i": blocks.v2i_result(os.path.join(folder, "tail")),
        "tail": blocks.tail_result(os.path.join(folder, "tail")),
        "filter": blocks.filter_result(os.path.join(folder, "filter")),
        "oscillator": {key: blocks.oscillator_frequency(oscillator_folders[key]) for key in blocks.FIT_POINTS},
        "held_out": {key: blocks.oscillator_frequency(oscillator_folders[key]) for key in blocks.HELD_OUT},
    }
    return measured


# FIT

def _near(values, target):
    index = min(range(len(values)), key=lambda k: abs(values[k] - target))
    if abs(values[index] - target) > 1e-6:
        raise StageError(f"no pump point at {target} V")
    return index


def fit_blocks(measured):
    """Plusargs of the models and the figures behind them."""
    info = {}
    pump = measured["pump"]
    force = pump["force"]
    vmid = force["hold_vc1"]
    at_vmid = _near(pump["voltages"], blocks.VMID)
    codes = list(blocks.PUMP_CODES)
    means = [0.5 * (pump["currents"][("up", code)][at_vmid] + pump["currents"][("dn", code)][at_vmid]) for code in codes]
    unit, offset, deviation = fit.fit_pump(codes, means)
    up, dn = pump["currents"][("up", NOMINAL_CODE)], pump["currents"][("dn", NOMINAL_CODE)]
    mismatch = [(a - b) / (0.5 * (a + b)) for a, b in zip(up, dn)]
    spread = [max(abs(a / up[at_vmid] - 1), abs(b / dn[at_vmid] - 1)) for a, b in zip(up, dn)]
    r_force = (force["hold_plus_vc1"] - force["hold_minus_vc1"]) / (2 * blocks.FORCE_PROBE)
    if not r_force > 0:
        raise StageError(f"force buffer output resistance {r_force:.4g} ohm is not positive")
    info.update(pump_linearity=deviation, mismatch_window=max(abs(m) for m in mismatch),
                current_spread=max(spread))

    filters = measured["filter"]
    r1, c1, c2 = (sorted(row[k] for row in filters)[len(filters) // 2] for k in (1, 2, 3))
    for frequency, *values in filters:
        for value, middle in zip(values, (r1, c1, c2)):
            if abs(value / middle - 1) > 0.01:
                raise StageError(f"filter values at {frequency:.3g} Hz differ from the others by over 1%")

    # force modes drive R1 at the test code from vc1 held at vmid
    test_current = offset + unit * blocks.TEST_CODE
    info["force_step_error"] = max(abs((force["source_out"] - force["source_vc1"]) / (test_current * r1) - 1),
                                   abs((force["sink_vc1"] - force["sink_out"]) / (test_current * r1) - 1))

    # an equivalent single pole with the phase of the V2I and tail gate near crossover
    tail = measured["tail"][blocks.VMID]
    tau_tail = math.tan(math.radians(-tail["phase_2m5"])) / (2 * math.pi * 2.5e6)
    info.update(tail_pole=tail["pole"], tail_phase=tail["phase_2m5"],
                tail_taus=[value["tau"] for value in measured["tail"].values()])

    # shape and band line from the fit runs, checked against the runs held out
    tuning = measured["oscillator"]
    points = [(band, v, f) for (band, v), (f, _) in tuning.items()]
    held = measured.get("held_out")
    if not held:
        raise StageError("no held-out oscillator run")
    shared = sorted(set(held) & set(tuning))
    if shared:
        raise StageError(f"oscillator runs {shared} are both fitted and held out")
    oscillator = fit.fit_oscillator(points, vmid)
    held_out = fit.held_out_errors(oscillator, {key: f for key, (f, _) in held.items()})
    worst = max(held_out, key=lambda row: abs(row[4]))
    if abs(worst[4]) > HELD_OUT_LIMIT:
        band, vctrl, fitted, simulated, error = worst
        raise StageError(f"held-out oscillator run of band {band} at {vctrl:.3f} V: {simulated / 1e9:.4f} GHz, "
                         f"and the fit gives {fitted / 1e9:.4f} GHz ({error * 100:+.2f}%)")
    steps = [step for _, step in list(tuning.values()) + list(held.values())]
    info.update(fit_error=max(abs(fit.frequency(oscillator, b, v) / f - 1) for b, v, f in points),
                held_out=held_out, held_out_error=abs(worst[4]),
                band_bow=max(abs(factor ** -0.5 - 1) for factor in oscillator["c"]),
                settling=max(abs(step) for step in steps))

    edges, divider = measured["edges"], measured["divider"]
    info.update(t_pfd=0.5 * (edges["t_pfd_up"] + edges["t_pfd_dn"]), v2i=measured["v2i"], q_spread=divider["q_spread"])
    args = {"step": STEP, "vmid": vmid, "r1": r1, "c1": c1, "c2": c2,
            "icp_unit": unit, "icp_offset": offset, "icp_mismatch": mismatch[at_vmid], "r_force": r_force,
            "t_pfd_reset": edges["t_pfd_reset"], "t_refbuf": edges["t_refbuf"], "t_ctrl": edges["t_ctrl"],
            "tau_tail": tau_tail, "t_fdiv": divider["t_fdiv"], "t_q": divider["t_q"],
            "t_count": T_COUNT, "t_sample": T_SAMPLE}
    for i in range(fit.ORDER + 1):
        args[f"osc_a{i}"] = oscillator["a"][i]
        args[f"osc_b{i}"] = oscillator["b"][i]
    args.update(zip(fit.FACTORS, oscillator["c"]))
    return args, info


def args_text(args, corner, source):
    comments = [f"model fit at corner {corner['name']} ({corner['temp']:g} C), from {os.path.relpath(source, corner['root'])}",
                "+fref is given with each case",
                f"+t_count is an estimate ({T_COUNT * 1e12:.0f} ps), because the logic has no clock tree yet"]
    return fit.format_args(args, comments)


# LOOP AT A LOCKED POINT

def dynamics(args, info, band, code, vctrl, reference):
    oscillator = fit.oscillator_of(args)
    kv = fit.gain(oscillator, band, vctrl)
    if not kv > 0:
        raise StageError(f"band {band} has no positive gain at {vctrl:.4f} V")
    current = fit.pump_current(args, code)
    delay = loop.loop_delay(reference, pfd=info["t_pfd"], divider=args["t_fdiv"])
    result = loop.analyse(loop.Loop(current=current, gain=kv, r1=args["r1"], c1=args["c1"], c2=args["c2"],
                                    ratio=RATIO, tau_tail=args["tau_tail"], delay=delay))
    result.update(gain=kv, current=current)
    return result


def half_step_references(args):
    """References that put the target half a band step above and below vmid, on the band nearest 10 GHz."""
    oscillator = fit.oscillator_of(args)
    vmid = args["vmid"]
    centres = {band: fit.frequency(oscillator, band, vmid) for band in range(16)}
    band = min(range(1, 15), key=lambda b: abs(centres[b] - RATIO * REFERENCES["312p5"]))
    above = centres[band] + 0.5 * (centres[band - 1] - centres[band])
    below = centres[band] - 0.5 * (centres[band] - centres[band + 1])
    return {"above": above / RATIO, "below": below / RATIO}, band


# STAGE

def cpu_seconds():
    """CPU time of this process and of its children that have ended."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(corner=None, folder=None, emit=print):
    """Block fits, cold starts of the logic bench around the fitted models, and the loop equations."""
    corner = corner or spice.corner()
    folder = folder or corner["folder"]
    marks = [cpu_seconds()]
    measured = measure_blocks(corner, os.path.join(folder, "blocks"))
    args, info = fit_blocks(measured)
    path = os.path.join(folder, "fit.args")
    with open(path, "w") as handle:
        handle.write(args_text(args, corner, folder))
    report_fit(args, info, emit)
    marks.append(cpu_seconds())

    references, half_band = reference_set(args)
    emit(f"half_step_band = {half_band}")
    emit(f"reference_above_mhz = {references['above'] / 1e6:.4f}")
    emit(f"reference_below_mhz = {references['below'] / 1e6:.4f}")

    binary = runs.build(os.path.join(folder, "logic"))
    marks.append(cpu_seconds())
    starts = runs.cold_starts(binary, args, references, os.path.join(folder, "cold"))
    retry = runs.retry_start(binary, args, REFERENCES["300"], os.path.join(folder, "cold", "300_retry"))
    marks.append(cpu_seconds())
    results = {}
    for label, reference in references.items():
        start = starts[label]
        check_start(args, start, reference)
        results[label] = dict(start, **dynamics(args, info, start["band"], start["code"], start["vctrl"], reference))
    check_retry(retry)
    report_references(results, emit, retry)
    marks.append(cpu_seconds())

    emit("# CPU time of the stage")
    for name, begin, end in zip(("blocks", "logic_build", "cold_starts", "loop_equations"), marks, marks[1:]):
        emit(f"cpu_{name}_s = {end - begin:.1f}")
    return {"args": args, "info": info, "results": results, "fit_path": path, "binary": binary}


def check_retry(start):
    """The slowed start must lock after exactly one band step of its calibration."""
    if start["cal_fail"] or not start["lock"] or start["band_steps"] != 1:
        raise StageError(f"300 MHz start with the calibration's band step: cal_fail {start['cal_fail']}, "
                         f"lock {start['lock']}, band steps {start['band_steps']}")


def check_start(args, start, reference):
    """A cold start must have locked, and on the fit it was given."""
    if start["cal_fail"] or not start["lock"]:
        raise StageError(f"reference {reference / 1e6:.4f} MHz: cal_fail {start['cal_fail']}, lock {start['lock']}")
    # the binary must have tuned by this fit: its locked vctrl is where the fit reaches N fref
    expected = fit.control_voltage(fit.oscillator_of(args), start["band"], RATIO * reference, *SEARCH)
    if expected is None or abs(expected - start["vctrl"]) > VCTRL_AGREEMENT:
        raise StageError(f"reference {reference / 1e6:.4f} MHz locked at {start['vctrl']:.4f} V on band "
                         f"{start['band']}, where the fit puts {expected} V")


def reference_set(args):
    """The three references and the two half a band step either side of vmid, with the band of the latter."""
    references = dict(REFERENCES)
    half, band = half_step_references(args)
    references.update(half)
    return references, band


def load_fit(path):
    with open(path) as handle:
        return fit.parse_args(handle.read())


def phase_step(args, band, code, vctrl0, vc1_0, phase0, folder, reference=REFERENCES["312p5"], stop=1e-6,
               binary=None):
    """Per-cycle phase errors (s) of the models from a preset start, and the bench's whole rows."""
    binary = binary or runs.build(os.path.join(folder, "logic"))
    return runs.step_trajectory(binary, args, band, code, vctrl0, vc1_0, phase0, reference,
                                os.path.join(folder, "step"), stop)


def report_fit(args, info, emit):
    emit("# block fits")
    emit(f"vmid_v = {args['vmid']:.5f}")
    emit(f"r1_kohm = {args['r1'] / 1e3:.4f}")
    emit(f"c1_pf = {args['c1'] * 1e12:.4f}")
    emit(f"c2_pf = {args['c2'] * 1e12:.5f}")
    emit(f"icp_unit_ua = {args['icp_unit'] * 1e6:.5f}")
    emit(f"icp_offset_na = {args['icp_offset'] * 1e9:.3f}")
    emit(f"icp_linearity_pct = {info['pump_linearity'] * 100:.3f}")
    emit(f"icp_mismatch_pct = {args['icp_mismatch'] * 100:.3f}")
    emit(f"icp_mismatch_window_pct = {info['mismatch_window'] * 100:.3f}")
    emit(f"icp_window_spread_pct = {info['current_spread'] * 100:.3f}")
    emit(f"force_step_error_pct = {info['force_step_error'] * 100:.3f}")
    emit(f"r_force_ohm = {args['r_force']:.2f}")
    emit(f"t_pfd_reset_ps = {args['t_pfd_reset'] * 1e12:.2f}")
    emit(f"t_pfd_ps = {info['t_pfd'] * 1e12:.2f}")
    emit(f"t_refbuf_ps = {args['t_refbuf'] * 1e12:.2f}")
    emit(f"t_ctrl_ps = {args['t_ctrl'] * 1e12:.2f}")
    emit(f"t_fdiv_ps = {args['t_fdiv'] * 1e12:.2f}")
    emit(f"t_q_ps = {args['t_q'] * 1e12:.2f}")
    emit(f"t_q_spread_ps = {info['q_spread'] * 1e12:.2f}")
    emit(f"tail_pole_mhz = {info['tail_pole'] / 1e6:.3f}")
    emit(f"tail_phase_2m5_deg = {info['tail_phase']:.3f}")
    emit(f"tau_tail_ns = {args['tau_tail'] * 1e9:.4f}")
    v2i = dict(info["v2i"])
    for name, v in (("0v35", 0.35), ("0v575", 0.575), ("0v80", 0.80)):
        nearest = min(v2i, key=lambda x: abs(x - v))
        emit(f"itail_ref_{name}_ua = {v2i[nearest] * 1e6:.3f}")
    emit(f"osc_fit_error_pct = {info['fit_error'] * 100:.4f}")
    emit(f"osc_band_bow_pct = {info['band_bow'] * 100:.4f}")
    emit(f"osc_settling_pct = {info['settling'] * 100:.4f}")
    for band, vctrl, fitted, simulated, error in info["held_out"]:
        name = f"held_out_b{band:02d}_{vctrl:.3f}".replace(".", "v")
        emit(f"{name}_simulated_ghz = {simulated / 1e9:.5f}")
        emit(f"{name}_fitted_ghz = {fitted / 1e9:.5f}")
        emit(f"{name}_error_pct = {error * 100:.4f}")
    emit(f"fit_holdout_error_pct = {info['held_out_error'] * 100:.4f}")


def report_references(results, emit, retry=None):
    emit("# cold starts on the fitted models, loop equations at each locked point")
    for label, result in results.items():
        emit(f"band_{label} = {result['band']}")
        emit(f"pump_code_{label} = {result['code']}")
        emit(f"vctrl_{label}_v = {result['vctrl']:.4f}")
        emit(f"gain_{label}_mhz_per_v = {result['gain'] / 1e6:.2f}")
        emit(f"crossover_{label}_mhz = {result['crossover'] / 1e6:.4f}")
        emit(f"bandwidth_{label}_mhz = {result['bandwidth'] / 1e6:.4f}")
        emit(f"phase_margin_{label}_deg = {result['phase_margin']:.3f}")
        emit(f"peaking_{label}_db = {result['peaking_db']:.3f}")
        emit(f"lock_time_{label}_us = {result['lock_time'] * 1e6:.4f}")
    bandwidths = {label: result["bandwidth"] for label, result in results.items()}
    margins = {label: result["phase_margin"] for label, result in results.items()}
    times = {label: result["lock_time"] for label, result in results.items()}
    if retry is not None:
        # the oscillator runs slowed from the first up count, so this start gives a lock time alone
        emit(f"band_300_retry = {retry['band']}")
        emit(f"pump_code_300_retry = {retry['code']}")
        emit(f"band_steps_300_retry = {retry['band_steps']}")
        emit(f"lock_time_300_retry_us = {retry['lock_time'] * 1e6:.4f}")
        times["300_retry"] = retry["lock_time"]
    emit(f"bandwidth_mhz = {bandwidths[loop.worst_bandwidth(bandwidths, *BANDWIDTH_LIMITS)] / 1e6:.4f}")
    emit(f"phase_margin_deg = {margins[loop.least(margins)]:.3f}")
    emit(f"lock_time_us = {times[loop.largest(times)] * 1e6:.4f}")


def main():
    run()


if __name__ == "__main__":
    problems = (spice.SimulationError, measure.MeasureError, blocks.BlockError, fit.FitError, loop.LoopError,
                StageError, runs.LogicError)
    try:
        main()
    except problems as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
