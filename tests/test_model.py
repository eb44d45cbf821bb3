import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import blocks, drift, fit, loop, runs, stage
from model.blocks import spice

TAIL_60MHZ = 1 / (2 * math.pi * 60e6)
HALF_PERIOD = 0.5 / 312.5e6


def review_loop(**changes):
    values = dict(current=100e-6, gain=440e6, r1=14.5e3, c1=16e-12, c2=0.8e-12, ratio=32)
    values.update(changes)
    return loop.Loop(**values)


def plan_loop(**changes):
    # pump current for a 2.5 MHz crossover at 530 MHz/V, Icp R1 Kv / (2 pi N)
    values = dict(current=2 * math.pi * 32 * 2.5e6 / (14.5e3 * 530e6), gain=530e6, r1=14.5e3, c1=16e-12,
                  c2=0.64e-12, ratio=32, tau_tail=TAIL_60MHZ, delay=HALF_PERIOD)
    values.update(changes)
    return loop.Loop(**values)


class LoopEquations(unittest.TestCase):
    def test_review_values_with_tail_pole_and_sampling_delay(self):
        # the first review's case: 3.0 MHz, 61 degrees, 4.9 MHz
        result = loop.analyse(review_loop(tau_tail=TAIL_60MHZ, delay=HALF_PERIOD))
        self.assertAlmostEqual(result["crossover"] / 1e6, 3.0, delta=0.1)
        self.assertAlmostEqual(result["phase_margin"], 61, delta=1)
        self.assertAlmostEqual(result["bandwidth"] / 1e6, 4.9, delta=0.1)

    def test_review_values_without_tail_pole_or_delay(self):
        # the margin is then the zero's lead less the C2 pole's lag, in closed form
        result = loop.analyse(review_loop())
        omega = 2 * math.pi * result["crossover"]
        series = 16e-12 * 0.8e-12 / 16.8e-12
        expected = math.degrees(math.atan(omega * 14.5e3 * 16e-12) - math.atan(omega * 14.5e3 * series))
        self.assertAlmostEqual(result["phase_margin"], expected, delta=0.05)
        self.assertAlmostEqual(result["phase_margin"], 65.4, delta=0.2)
        self.assertAlmostEqual(result["crossover"] / 1e6, 3.03, delta=0.03)
        magnitude = 100e-6 * 440e6 / (32 * omega) * math.hypot(1, omega * 14.5e3 * 16e-12) / (
            omega * 16.8e-12 * math.hypot(1, omega * 14.5e3 * series))
        self.assertAlmostEqual(magnitude, 1, delta=1e-6)
        self.assertAlmostEqual(result["bandwidth"] / 1e6, 4.47, delta=0.05)

    def test_plan_values(self):
        result = loop.analyse(plan_loop())
        self.assertAlmostEqual(result["crossover"] / 1e6, 2.5, delta=0.05)
        self.assertAlmostEqual(result["bandwidth"] / 1e6, 3.8, delta=0.1)
        self.assertAlmostEqual(result["phase_margin"], 63, delta=1)

    def test_a_factor_of_two_is_caught(self):
        for name in ("current", "gain", "r1"):
            doubled = plan_loop(**{name: 2 * getattr(plan_loop(), name)})
            self.assertGreater(abs(loop.bandwidth(doubled) / 1e6 - 3.8), 0.1, name)
            self.assertGreater(abs(loop.crossover(doubled) / 1e6 - 2.5), 0.05, name)
        self.assertGreater(abs(loop.phase_margin(plan_loop(c1=8e-12)) - 63), 1)

    def test_delay_and_tail_pole_cost_margin(self):
        plain = loop.phase_margin(plan_loop(tau_tail=0, delay=0))
        delayed = loop.phase_margin(plan_loop(tau_tail=0))
        tailed = loop.phase_margin(plan_loop(delay=0))
        fc = loop.crossover(plan_loop())
        self.assertAlmostEqual(plain - delayed, 360 * fc * HALF_PERIOD, delta=0.05)
        self.assertAlmostEqual(plain - tailed, math.degrees(math.atan(2 * math.pi * fc * TAIL_60MHZ)), delta=0.05)

    def test_loop_delay(self):
        self.assertAlmostEqual(loop.loop_delay(312.5e6, 300e-12, 500e-12), 1.6e-9 + 0.8e-9, delta=1e-15)
        with self.assertRaises(loop.LoopError):
            loop.loop_delay(0)

    def test_bad_values_fail(self):
        for bad in (dict(current=-1e-6), dict(gain=float("nan")), dict(c2=0), dict(delay=-1e-9), dict(r1="14.5k")):
            with self.assertRaises(loop.LoopError):
                loop.analyse(review_loop(**bad))


class Worst(unittest.TestCase):
    def test_bandwidth_nearest_a_limit_in_both_orders(self):
        self.assertEqual(loop.worst_bandwidth({"a": 3.2e6, "b": 4.9e6}), "b")
        self.assertEqual(loop.worst_bandwidth({"b": 4.9e6, "a": 3.2e6}), "b")
        self.assertEqual(loop.worst_bandwidth({"a": 3.05e6, "b": 4.8e6}), "a")
        self.assertEqual(loop.worst_bandwidth({"b": 4.8e6, "a": 3.05e6}), "a")
        self.assertEqual(loop.worst_bandwidth({"a": 2.9e6, "b": 4.0e6, "c": 5.05e6}), "a")
        self.assertEqual(loop.worst_bandwidth({"c": 5.2e6, "a": 2.9e6}), "c")

    def test_least_and_largest_in_both_orders(self):
        self.assertEqual(loop.least({"a": 58.0, "b": 61.0}), "a")
        self.assertEqual(loop.least({"b": 61.0, "a": 58.0}), "a")
        self.assertEqual(loop.largest({"a": 12e-6, "b": 15e-6}), "b")
        self.assertEqual(loop.largest({"b": 15e-6, "a": 12e-6}), "b")

    def test_nothing_to_compare_fails(self):
        for picker in (loop.worst_bandwidth, loop.least, loop.largest):
            with self.assertRaises(loop.LoopError):
                picker({})


class Agreement(unittest.TestCase):
    def test_known_answer(self):
        transistor = [300e-12, 200e-12, 100e-12, 40e-12]
        model = [300e-12, 180e-12, 110e-12, 40e-12]
        self.assertAlmostEqual(loop.model_error_pct(transistor, model), 100 * 20 / 300, delta=1e-9)

    def test_sign_swap_is_caught(self):
        transistor = [300e-12, 200e-12, 100e-12]
        self.assertAlmostEqual(loop.model_error_pct(transistor, [-e for e in transistor]), 200, delta=1e-9)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(loop.LoopError):
            loop.model_error_pct([300e-12, 200e-12], [300e-12])
        with self.assertRaises(loop.LoopError):
            loop.model_error_pct([300e-12], [300e-12, 200e-12])

    def test_missing_or_garbled_input_fails(self):
        for transistor, model in (([], []), ([0.0, 1e-12], [0.0, 1e-12]), ([300e-12, float("nan")], [300e-12, 0.0])):
            with self.assertRaises(loop.LoopError):
                loop.model_error_pct(transistor, model)


# coefficients near the oscillator's: 10 GHz at vmid for band 0, 1.2% lower a band step up
OSCILLATOR = {"a": [1.0e-20, -1.0e-20, 2e-21, 1e-21], "b": [2.4e-22, -2e-22, 0.0, 0.0], "vmid": 0.575}


class OscillatorFit(unittest.TestCase):
    def points(self, bands=(0, 8, 15), voltages=(0.35, 0.45, 0.55, 0.575, 0.65, 0.80)):
        return [(band, v, fit.frequency(OSCILLATOR, band, v)) for band in bands for v in voltages]

    def test_recovers_the_coefficients(self):
        result = fit.fit_oscillator(self.points(), 0.575)
        for key in ("a", "b"):
            for found, expected in zip(result[key], OSCILLATOR[key]):
                self.assertAlmostEqual(found, expected, delta=1e-26)
        for factor in result["c"]:
            self.assertAlmostEqual(factor, 1, delta=1e-9)

    def test_band_factors_follow_a_bowed_bank(self):
        # the middle bands sit 0.05% in 1/f^2 above the line through the ends
        bowed = dict(OSCILLATOR, c=[1 + 0.0005 * band * (15 - band) / 56.25 for band in range(16)])
        points = [(band, v, fit.frequency(bowed, band, v)) for band, v in blocks.FIT_POINTS]
        result = fit.fit_oscillator(points, 0.575)
        for band in range(16):
            for v in (0.40, 0.575, 0.75):
                self.assertAlmostEqual(fit.frequency(result, band, v) / fit.frequency(bowed, band, v), 1, delta=2e-5)
        self.assertAlmostEqual(fit.gain(result, 5, 0.6) / fit.gain(bowed, 5, 0.6), 1, delta=1e-4)
        line = dict(result, c=None)
        self.assertGreater(abs(fit.frequency(line, 5, 0.575) / fit.frequency(bowed, 5, 0.575) - 1), 1e-4)

    def test_a_band_passes_through_its_run_at_vmid(self):
        # band 8 at vmid 100 ppm above the cubic through its other four runs
        points = [(band, v, fit.frequency(OSCILLATOR, band, v) * (1.0001 if (band, v) == (8, blocks.VMID) else 1))
                  for band, v in blocks.FIT_POINTS]
        result = fit.fit_oscillator(points, blocks.VMID)
        self.assertAlmostEqual(fit.frequency(result, 8, blocks.VMID) / fit.frequency(OSCILLATOR, 8, blocks.VMID),
                               1.0001, delta=1e-9)

    def test_held_out_error_known_answer(self):
        # a run 0.2% below the curve: the fit reads high by 1 / 0.998 - 1
        truth = {key: fit.frequency(OSCILLATOR, *key) for key in blocks.HELD_OUT}
        runs = dict(truth)
        runs[blocks.HELD_OUT[0]] *= 0.998
        rows = fit.held_out_errors(OSCILLATOR, runs)
        self.assertEqual([(band, v) for band, v, _, _, _ in rows], sorted(blocks.HELD_OUT))
        errors = {(band, v): error for band, v, _, _, error in rows}
        self.assertAlmostEqual(errors[blocks.HELD_OUT[0]], 1 / 0.998 - 1, delta=1e-12)
        self.assertAlmostEqual(errors[blocks.HELD_OUT[1]], 0, delta=1e-12)
        for band, v, fitted, simulated, _ in rows:
            self.assertAlmostEqual(fitted, truth[(band, v)], delta=1e-3)
            self.assertAlmostEqual(simulated, runs[(band, v)], delta=1e-3)

    def test_held_out_missing_or_garbled_fails(self):
        for runs in ({}, {(5, 0.425): float("nan")}, {(5, 0.425): -9.8e9}):
            with self.assertRaises(fit.FitError):
                fit.held_out_errors(OSCILLATOR, runs)

    def test_gain_is_the_slope(self):
        for band, v in ((0, 0.4), (7, 0.575), (15, 0.78)):
            step = 1e-5
            slope = (fit.frequency(OSCILLATOR, band, v + step) - fit.frequency(OSCILLATOR, band, v - step)) / (2 * step)
            self.assertAlmostEqual(fit.gain(OSCILLATOR, band, v) / slope, 1, delta=1e-5)
        self.assertGreater(fit.gain(OSCILLATOR, 8, 0.575), 0)

    def test_control_voltage_inverts_the_tuning(self):
        target = fit.frequency(OSCILLATOR, 5, 0.62)
        self.assertAlmostEqual(fit.control_voltage(OSCILLATOR, 5, target, 0.35, 0.80), 0.62, delta=1e-9)
        self.assertIsNone(fit.control_voltage(OSCILLATOR, 5, 2 * target, 0.35, 0.80))

    def test_too_few_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_oscillator(self.points(bands=(8,)), 0.575)
        with self.assertRaises(fit.FitError):
            fit.fit_oscillator(self.points(voltages=(0.35, 0.575, 0.80)), 0.575)
        broken = self.points()
        broken[3] = (0, 0.575, float("nan"))
        with self.assertRaises(fit.FitError):
            fit.fit_oscillator(broken, 0.575)

    def test_half_step_references_straddle_vmid(self):
        args = {"vmid": 0.575}
        for i in range(4):
            args[f"osc_a{i}"] = OSCILLATOR["a"][i]
            args[f"osc_b{i}"] = OSCILLATOR["b"][i]
        references, band = stage.half_step_references(args)
        below = fit.frequency(OSCILLATOR, band, 0.575) - 32 * references["below"]
        above = 32 * references["above"] - fit.frequency(OSCILLATOR, band, 0.575)
        step = fit.frequency(OSCILLATOR, band - 1, 0.575) - fit.frequency(OSCILLATOR, band, 0.575)
        self.assertAlmostEqual(above / step, 0.5, delta=1e-9)
        self.assertGreater(below, 0)


class PumpFit(unittest.TestCase):
    def test_known_line(self):
        codes = [1, 2, 3, 4, 8, 16, 31]
        unit, offset, deviation = fit.fit_pump(codes, [0.1e-6 + 4e-6 * code for code in codes])
        self.assertAlmostEqual(unit, 4e-6, delta=1e-12)
        self.assertAlmostEqual(offset, 0.1e-6, delta=1e-12)
        self.assertLess(deviation, 1e-9)

    def test_bad_input_fails(self):
        for codes, currents in (([1], [4e-6]), ([1, 2], [4e-6]), ([1, 1], [4e-6, 4e-6]), ([1, 2], [4e-6, -8e-6]),
                                ([1, 2], [8e-6, 4e-6])):
            with self.assertRaises(fit.FitError):
                fit.fit_pump(codes, currents)


def measured_blocks():
    """Block results as measure_blocks returns them, for a known set of model values."""
    unit, offset, r1, tau = 4e-6, 30e-9, 14.5e3, 4.5e-9
    currents = {}
    for code in blocks.PUMP_CODES:
        mean = offset + unit * code
        currents[("up", code)] = [mean * 1.002] * len(blocks.PUMP_VOLTAGES)
        currents[("dn", code)] = [mean * 0.998] * len(blocks.PUMP_VOLTAGES)
    step = (offset + unit * blocks.TEST_CODE) * r1
    force = {"hold_out": 0.575, "hold_vc1": 0.575, "hold_plus_vc1": 0.576, "hold_minus_vc1": 0.574,
             "source_out": 0.575 + step, "source_vc1": 0.575, "sink_out": 0.575 - step, "sink_vc1": 0.575}
    tuning = {(band, v): (fit.frequency(OSCILLATOR, band, v), 1e-5) for band, v in blocks.FIT_POINTS}
    held_out = {(band, v): (fit.frequency(OSCILLATOR, band, v), -2e-5) for band, v in blocks.HELD_OUT}
    return {
        "pump": {"currents": currents, "voltages": list(blocks.PUMP_VOLTAGES), "force": force},
        "filter": [(f, r1, 16e-12, 0.64e-12) for f in blocks.FILTER_FREQUENCIES],
        "tail": {0.575: {"tau": tau, "pole": 1 / (2 * math.pi * tau),
                         "phase_2m5": -math.degrees(math.atan(2 * math.pi * 2.5e6 * tau))}},
        "oscillator": tuning,
        "held_out": held_out,
        "edges": {"t_pfd_up": 300e-12, "t_pfd_dn": 320e-12, "t_pfd_reset": 160e-12, "t_refbuf": 90e-12, "t_ctrl": 430e-12},
        "divider": {"t_fdiv": 500e-12, "t_q": 470e-12, "q_spread": 60e-12},
        "v2i": [(0.30 + 0.01 * k, 300e-6 + 6e-6 * k) for k in range(56)],
    }


class StageFit(unittest.TestCase):
    def test_known_blocks_give_known_args(self):
        args, info = stage.fit_blocks(measured_blocks())
        self.assertAlmostEqual(args["icp_unit"] / 4e-6, 1, delta=1e-9)
        self.assertAlmostEqual(args["icp_offset"] / 30e-9, 1, delta=1e-6)
        self.assertAlmostEqual(args["icp_mismatch"], 0.004, delta=1e-9)
        self.assertAlmostEqual(args["r_force"], 200, delta=1e-6)
        self.assertAlmostEqual(args["tau_tail"] / 4.5e-9, 1, delta=1e-9)
        self.assertAlmostEqual(info["t_pfd"], 310e-12, delta=1e-15)
        self.assertLess(info["force_step_error"], 1e-6)
        for i in range(4):
            self.assertAlmostEqual(args[f"osc_a{i}"], OSCILLATOR["a"][i], delta=1e-26)
            self.assertAlmostEqual(args[f"osc_b{i}"], OSCILLATOR["b"][i], delta=1e-26)
        for name in fit.FACTORS:
            self.assertAlmostEqual(args[name], 1, delta=1e-9)
        self.assertLess(info["fit_error"], 1e-9)
        self.assertLess(info["held_out_error"], 1e-9)
        self.assertAlmostEqual(info["settling"], 2e-5, delta=1e-12)
        fit.parse_args(fit.format_args(args))

    def test_disagreeing_blocks_fail(self):
        measured = measured_blocks()
        measured["filter"][2] = (2.5e6, 14.5e3 * 1.05, 16e-12, 0.64e-12)
        with self.assertRaises(stage.StageError):
            stage.fit_blocks(measured)
        measured = measured_blocks()
        measured["pump"]["force"]["hold_plus_vc1"] = 0.573
        with self.assertRaises(stage.StageError):
            stage.fit_blocks(measured)

    def test_held_out_run_off_the_fit_fails(self):
        # an end of a shape band moves the held-out runs least, so the check is shown on inner points
        for key in [(0, 0.50), (8, 0.50), (15, 0.65)] + blocks.HELD_OUT:
            measured = measured_blocks()
            runs = measured["oscillator"] if key in measured["oscillator"] else measured["held_out"]
            frequency, step = runs[key]
            runs[key] = (frequency * 1.02, step)
            with self.assertRaises(stage.StageError, msg=key):
                stage.fit_blocks(measured)

    def test_missing_or_shared_held_out_run_fails(self):
        for runs in ({}, None):
            measured = measured_blocks()
            if runs is None:
                del measured["held_out"]
            else:
                measured["held_out"] = runs
            with self.assertRaises(stage.StageError):
                stage.fit_blocks(measured)
        measured = measured_blocks()
        measured["held_out"][blocks.FIT_POINTS[0]] = measured["oscillator"][blocks.FIT_POINTS[0]]
        with self.assertRaises(stage.StageError):
            stage.fit_blocks(measured)


class Starts(unittest.TestCase):
    def args(self):
        args = sample_args()
        for i in range(4):
            args[f"osc_a{i}"] = OSCILLATOR["a"][i]
            args[f"osc_b{i}"] = OSCILLATOR["b"][i]
        return args

    def test_reference_set(self):
        references, band = stage.reference_set(self.args())
        self.assertEqual(sorted(references), sorted(["300", "312p5", "315", "above", "below"]))
        self.assertGreater(references["above"], references["below"])
        self.assertTrue(1 <= band <= 14)

    def test_retry_start_must_take_one_band_step(self):
        good = {"band": 10, "code": 16, "vctrl": 0.52, "cal_fail": 0, "lock": 1, "band_steps": 1}
        stage.check_retry(good)
        for bad in (dict(good, band_steps=0), dict(good, band_steps=2), dict(good, cal_fail=1), dict(good, lock=0)):
            with self.assertRaises(stage.StageError):
                stage.check_retry(bad)

    def test_retry_start_in_the_lock_time_row(self):
        lines = []
        results = {label: {"band": 5, "code": 15, "vctrl": 0.57, "gain": 600e6, "crossover": 2.5e6, "bandwidth": 3.8e6,
                           "phase_margin": 60.0, "peaking_db": 1.5, "lock_time": time}
                   for label, time in (("300", 13.2e-6), ("315", 12.8e-6))}
        retry = {"band": 10, "code": 16, "band_steps": 1, "lock_time": 17.3e-6}
        stage.report_references(results, lines.append, retry)
        self.assertIn("lock_time_us = 17.3000", lines)
        self.assertIn("band_steps_300_retry = 1", lines)
        lines.clear()
        stage.report_references(results, lines.append)
        self.assertIn("lock_time_us = 13.2000", lines)

    def test_start_must_sit_on_its_fit(self):
        args = self.args()
        reference = fit.frequency(OSCILLATOR, 7, 0.60) / 32
        good = {"band": 7, "code": 15, "vctrl": 0.601, "cal_fail": 0, "lock": 1}
        stage.check_start(args, good, reference)
        for bad in (dict(good, vctrl=0.61), dict(good, vctrl=0.59), dict(good, band=8), dict(good, cal_fail=1),
                    dict(good, lock=0)):
            with self.assertRaises(stage.StageError):
                stage.check_start(args, bad, reference)


def sample_args():
    values = {name: 1e-12 for name in fit.PLUSARGS}
    values.update(vmid=0.575, r1=14.5e3, c1=16e-12, c2=0.64e-12, icp_unit=4e-6, icp_offset=0.0)
    values.update({name: 1.0 for name in fit.FACTORS})
    return values


class ArgsFiles(unittest.TestCase):
    def test_round_trip(self):
        values = sample_args()
        text = fit.format_args(values, ["model fit at corner tt"])
        self.assertTrue(text.startswith("# model fit at corner tt\n"))
        self.assertEqual(fit.parse_args(text), {name: float(f"{value:.10g}") for name, value in values.items()})
        self.assertEqual(len(fit.plusargs(values)), len(fit.PLUSARGS))

    def test_fits_without_band_factors_take_one(self):
        text = "\n".join(line for line in fit.format_args(sample_args()).splitlines() if not line.startswith("+osc_c"))
        values = fit.parse_args(text)
        self.assertEqual([values[name] for name in fit.FACTORS], [1.0] * 16)

    def test_committed_fits_are_complete(self):
        root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model")
        for corner in ("tt", "ss", "ff"):
            with open(os.path.join(root, f"fit_{corner}.args")) as handle:
                text = handle.read()
            self.assertTrue(text.startswith("# written by make model from "), corner)
            values = fit.parse_args(text)
            self.assertGreater(fit.frequency(fit.oscillator_of(values), 8, values["vmid"]), 9e9, corner)

    def test_garbled_or_incomplete_files_fail(self):
        good = fit.format_args(sample_args())
        for bad in (good.replace("+r1=", "+r1 ="), good.replace("+c1=1.6e-11", "+c1=16p"),
                    good + "+r1=1\n", good.replace("+vmid", "+vmidd"), good + "r2=3\n",
                    "\n".join(line for line in good.splitlines() if not line.startswith("+c2"))):
            with self.assertRaises(fit.FitError):
                fit.parse_args(bad)
        with self.assertRaises(fit.FitError):
            fit.format_args({name: 1.0 for name in fit.PLUSARGS[1:]})
        with self.assertRaises(fit.FitError):
            fit.parse_args("\n".join(line for line in good.splitlines() if not line.startswith("+osc_c7=")))
        values = sample_args()
        values["r1"] = float("inf")
        with self.assertRaises(fit.FitError):
            fit.format_args(values)


COLD = """- V e r i l a t i o n   R e p o r t
lock_time_us = 12.6847
band = 7
pump_code = 12
vctrl_locked_v = 0.5286
cal_fail = 0
lock = 1
"""

STEP = """pfd_enable_s = 2.000000e-08
cycle 0 2.100000e-08 3.000000e-10 0.575000 0.575000
cycle 1 2.420000e-08 2.500000e-10 0.571000 0.574900
cycle 2 2.740000e-08 2.000000e-10 0.569000 0.574700
lock = 0
"""


class LogicOutput(unittest.TestCase):
    def test_cold_start(self):
        result = runs.parse_cold(COLD)
        self.assertEqual((result["band"], result["code"], result["lock"], result["cal_fail"]), (7, 12, 1, 0))
        self.assertAlmostEqual(result["vctrl"], 0.5286)
        self.assertAlmostEqual(result["lock_time"], 12.6847e-6)

    def test_retry_start_reads_its_band_steps(self):
        with tempfile.TemporaryDirectory() as folder:
            original = runs.run_case
            try:
                runs.run_case = lambda binary, plusargs, where, name: COLD + "band_steps = 1\n"
                self.assertEqual(runs.retry_start("bench", sample_args(), 300e6, folder)["band_steps"], 1)
                for bad in (COLD, COLD + "band_steps = 1.5\n"):
                    runs.run_case = lambda binary, plusargs, where, name, text=bad: text
                    with self.assertRaises(spice.SimulationError):
                        runs.retry_start("bench", sample_args(), 300e6, folder)
            finally:
                runs.run_case = original

    def test_cold_start_missing_or_garbled_fails(self):
        for bad in (COLD.replace("band = 7\n", ""), COLD.replace("= 0.5286", "= x0.5"), COLD + "band = 8\n",
                    COLD.replace("band = 7", "band = 19"), COLD.replace("12.6847", "-1.0000"), ""):
            with self.assertRaises(spice.SimulationError):
                runs.parse_cold(bad)

    def test_step(self):
        rows, lock = runs.parse_step(STEP)
        self.assertEqual([row[0] for row in rows], [0, 1, 2])
        self.assertAlmostEqual(rows[1][2], 250e-12)
        self.assertEqual(lock, 0)

    def test_step_missing_or_garbled_fails(self):
        for bad in (STEP.replace("cycle 1", "cycle 3"), STEP.replace("2.500000e-10 0.571000", "2.5e-10"),
                    STEP.replace("lock = 0\n", ""), "lock = 1\n", STEP.replace("2.420000e-08", "2.000000e-08")):
            with self.assertRaises(spice.SimulationError):
                runs.parse_step(bad)


def write_ac(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for frequency, *values in rows:
            handle.write(f" {frequency:.12e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values) + "\n")


class BlockReadings(unittest.TestCase):
    def test_filter_known_answer(self):
        r1, c1, c2 = 14.5e3, 16e-12, 0.64e-12
        rows = []
        for k in range(121):
            frequency = 1e5 * 10 ** (k / 40)
            s = 2j * math.pi * frequency
            h = 1 / (1 + s * r1 * c1)
            rows.append((frequency, s * c2 + s * c1 * h, h))
        with tempfile.TemporaryDirectory() as folder:
            write_ac(os.path.join(folder, "filter.txt"), ["i(vmeas)", "v(vc1)"], rows)
            for _, found_r1, found_c1, found_c2 in blocks.filter_result(folder):
                self.assertAlmostEqual(found_r1 / r1, 1, delta=1e-6)
                self.assertAlmostEqual(found_c1 / c1, 1, delta=1e-6)
                self.assertAlmostEqual(found_c2 / c2, 1, delta=1e-6)
            write_ac(os.path.join(folder, "filter.txt"), ["i(vmeas)", "v(vc1)"], [(f, -i, h) for f, i, h in rows])
            with self.assertRaises(blocks.BlockError):
                blocks.filter_result(folder)
            with open(os.path.join(folder, "filter.txt"), "a") as handle:
                handle.write(" 1.0e8 2.0\n")
            with self.assertRaises(blocks.BlockError):
                blocks.filter_result(folder)

    def test_tail_pole_known_answer(self):
        tau = 1 / (2 * math.pi * 50e6)
        with tempfile.TemporaryDirectory() as folder:
            for vctrl in blocks.TAIL_VOLTAGES:
                rows = [(f, complex(1, 0), 0.4 / (1 + 2j * math.pi * f * tau))
                        for f in (1e5 * 10 ** (k / 40) for k in range(171))]
                write_ac(os.path.join(folder, f"tail_{vctrl:.3f}.txt"), ["v(vctrl)", "v(xvco.tail_gate)"], rows)
            found = blocks.tail_result(folder)
            for value in found.values():
                self.assertAlmostEqual(value["pole"] / 50e6, 1, delta=0.01)
                self.assertAlmostEqual(value["phase_2m5"], -math.degrees(math.atan(0.05)), delta=0.05)
            os.remove(os.path.join(folder, "tail_0.800.txt"))
            with self.assertRaises(Exception):
                blocks.tail_result(folder)


def write_waves(path, names, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in names]) + "\n")
        for index, instant in enumerate(time):
            handle.write(f"{instant:.6e} " + " ".join(f"{column[index]:.6e}" for column in columns) + "\n")


def square(time, rises, falls, high, edge=20e-12):
    """A clock of given rise and fall times (50% points) with linear edges."""
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = 1 - events[0][1]
    values = []
    index = 0
    for instant in time:
        while index < len(events) and instant >= events[index][0] + edge / 2:
            level = events[index][1]
            index += 1
        value = level
        if index < len(events) and instant > events[index][0] - edge / 2:
            share = (instant - events[index][0] + edge / 2) / edge
            value = level + (events[index][1] - level) * share
        values.append(high * value)
    return values


class WaveReadings(unittest.TestCase):
    def settling_tank(self, time, settled, share, tau):
        """Tank whose frequency is settled (1 + share exp(-t / tau))."""
        return [0.2 * math.sin(2 * math.pi * settled * (t + share * tau * (1 - math.exp(-t / tau)))) for t in time]

    def test_settled_frequency_known_answer(self):
        # 0.3% high at the start, settling with 2.5 ns, so 332 ppm is left at 5.5 ns
        settled, tau = 9.8e9, 2.5e-9
        for share in (3e-3, -3e-3):
            edges = []
            for k in range(int(blocks.OSC_STOP * settled) + 2):
                edge = k / settled
                for _ in range(3):
                    edge = k / settled - share * tau * (1 - math.exp(-edge / tau))
                edges.append(edge)
            frequency, step, rms = blocks.settled_frequency(edges)
            self.assertAlmostEqual(frequency / settled - 1, 0, delta=5e-6)
            self.assertAlmostEqual(step, share * math.exp(-blocks.OSC_STOP / tau), delta=2e-5)
            self.assertLess(rms, 5e-6)
        with self.assertRaises(blocks.BlockError):
            blocks.settled_frequency([k / settled for k in range(30)])

    def test_oscillator_frequency(self):
        time = [k * 2e-12 for k in range(int(blocks.OSC_STOP / 2e-12) + 1)]
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "wave.txt")
            tank = self.settling_tank(time, 9.8e9, 3e-3, 2.5e-9)
            write_waves(wave, ["tank_p", "tank_n"], time, [[2.5 + v for v in tank], [2.5 - v for v in tank]])
            frequency, step = blocks.oscillator_frequency(folder)
            self.assertAlmostEqual(frequency / 9.8e9, 1, delta=1e-5)
            self.assertAlmostEqual(step, 3e-3 * math.exp(-blocks.OSC_STOP / 2.5e-9), delta=3e-5)
            write_waves(wave, ["tank_p", "tank_n"], time, [[2.5 + 0.01 * v for v in tank], [2.5] * len(time)])
            with self.assertRaises(blocks.BlockError):
                blocks.oscillator_frequency(folder)
            # still 1% from settled at the end of the run
            slow = self.settling_tank(time, 9.8e9, 0.1, 2.5e-9)
            write_waves(wave, ["tank_p", "tank_n"], time, [[2.5 + v for v in slow], [2.5 - v for v in slow]])
            with self.assertRaises(blocks.BlockError):
                blocks.oscillator_frequency(folder)
            # a frequency that jumps by 0.5% at 4 ns is no settling exponential
            jump = [0.2 * math.sin(2 * math.pi * 9.8e9 * (t + 0.005 * max(0.0, t - 4e-9))) for t in time]
            write_waves(wave, ["tank_p", "tank_n"], time, [[2.5 + v for v in jump], [2.5 - v for v in jump]])
            with self.assertRaises(blocks.BlockError):
                blocks.oscillator_frequency(folder)
            short = time[: len(time) // 2]
            write_waves(wave, ["tank_p", "tank_n"], short, [[2.5 + v for v in tank[: len(short)]], [2.5] * len(short)])
            with self.assertRaises(blocks.BlockError):
                blocks.oscillator_frequency(folder)
            os.remove(wave)
            with self.assertRaises(spice.SimulationError):
                blocks.oscillator_frequency(folder)

    def edge_waves(self, folder, swap=False):
        period, vdd = blocks.PERIOD, 1.2
        time = [k * 2e-12 for k in range(int(blocks.EDGE_STOP / 2e-12) + 1)]
        starts = [1e-9 + k * period for k in range(7)]
        ref_int = [t + 90e-12 for t in starts]
        fdiv = [t + 350e-12 for t in starts]
        up = [t + 330e-12 for t in ref_int]
        dn = [t + 330e-12 for t in fdiv]
        reset = [max(a, b) + 160e-12 for a, b in zip(up, dn)]
        if swap:
            up, dn = dn, up
        waves = {
            "ref": square(time, starts, [t + period / 2 for t in starts], vdd),
            "ref_int": square(time, ref_int, [t + period / 2 for t in ref_int], vdd),
            "clk_ctrl": square(time, [starts[k] + 430e-12 for k in (0, 4)], [starts[k] + 430e-12 for k in (2, 6)], vdd),
            "fdiv": square(time, fdiv, [t + period / 2 for t in fdiv], vdd),
            "up": square(time, up, reset, vdd),
            "dn": square(time, dn, reset, vdd),
        }
        write_waves(os.path.join(folder, "edges.txt"), blocks.EDGE_PROBES, time, [waves[n] for n in blocks.EDGE_PROBES])

    def test_edges_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            self.edge_waves(folder)
            result = blocks.edge_result(folder, 1.2)
            for name, expected in (("t_refbuf", 90e-12), ("t_ctrl", 430e-12), ("t_pfd_up", 330e-12),
                                   ("t_pfd_dn", 330e-12), ("t_pfd_reset", 160e-12), ("offset", 260e-12)):
                self.assertAlmostEqual(result[name] * 1e12, expected * 1e12, delta=1.0, msg=name)

    def test_swapped_pump_edges_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.edge_waves(folder, swap=True)
            with self.assertRaises(blocks.BlockError):
                blocks.edge_result(folder, 1.2)


    def test_divider_latency_known_answer(self):
        step, f0 = 1e-12, 10e9
        time = [k * step for k in range(int(blocks.DIVIDER_STOP / step) + 1)]
        tank_rises = [k / f0 for k in range(int(blocks.DIVIDER_STOP * f0) + 1)]

        def halve(input_rises, delay):
            toggles = [t + delay for t in input_rises]
            return toggles[0::2], toggles[1::2]

        o5 = halve(tank_rises, 30e-12)
        o25 = halve(o5[0], 50e-12)
        o125 = halve(o25[0], 60e-12)
        clock = [t + 100e-12 for t in o125[0]], [t + 100e-12 for t in o125[1]]
        # Gray count 00, 01, 11, 10 on clk125: q0 on edges 1 and 3, q1 on edges 2 and 4
        q0 = [t + 150e-12 for t in clock[0][0::4]], [t + 140e-12 for t in clock[0][2::4]]
        q1 = [t + 200e-12 for t in clock[0][1::4]], [t + 185e-12 for t in clock[0][3::4]]
        fdiv = [t + 20e-12 for t in q1[1]], [t + 20e-12 for t in q1[0]]

        def differential(rises, falls):
            level = square(time, rises, falls, 0.4)
            return [1.0 + v - 0.2 for v in level], [1.0 - v + 0.2 for v in level]

        tank = [1.0 + 0.3 * math.sin(2 * math.pi * f0 * t - 1e-3) for t in time]
        waves = {"tank_p": tank, "tank_n": [2.0 - v for v in tank]}
        for name, (rises, falls) in (("o5", o5), ("o25", o25), ("o125", o125)):
            waves[f"{name}_p"], waves[f"{name}_n"] = differential(rises, falls)
        for name, (rises, falls) in (("clk125", clock), ("fdiv", fdiv), ("q1", q1), ("q0", q0)):
            waves[name] = square(time, rises, falls, 1.2)
        with tempfile.TemporaryDirectory() as folder:
            write_waves(os.path.join(folder, "divider.txt"), blocks.DIVIDER_PROBES, time,
                        [waves[name] for name in blocks.DIVIDER_PROBES])
            result = blocks.divider_result(folder, 1.2)
        self.assertAlmostEqual(result["latency"] * 1e12, 240, delta=2)
        self.assertAlmostEqual(result["t_fdiv"] * 1e12, 445, delta=2)
        self.assertAlmostEqual(result["t_q"] * 1e12, 240 + (150 + 140 + 200 + 185) / 4, delta=2)
        self.assertAlmostEqual(result["q_spread"] * 1e12, 60, delta=2)


class Temperature(unittest.TestCase):
    def test_header_copy_sets_the_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* ss\n.lib models mos_ss\n.temp 125\n.param vdd=1.14\n")
            corner = {"header": header, "temp": 125.0, "vdd": 1.14}
            cold = drift.corner_at(corner, -40, os.path.join(folder, "cold"))
            with open(cold["header"]) as handle:
                text = handle.read()
            self.assertIn(".temp -40\n", text)
            self.assertNotIn("125", text)
            self.assertIn(".param vdd=1.14", text)
            self.assertEqual((cold["temp"], cold["vdd"]), (-40, 1.14))

    def test_held_codes(self):
        args = sample_args()
        args.update(tau_tail=4.5e-9, t_fdiv=500e-12)
        for i in range(4):
            args[f"osc_a{i}"] = OSCILLATOR["a"][i]
            args[f"osc_b{i}"] = OSCILLATOR["b"][i]
        reference = fit.frequency(OSCILLATOR, 8, 0.62) / 32
        result = drift.held(args, {"t_pfd": 300e-12}, 8, 16, reference)
        self.assertAlmostEqual(result["vctrl"], 0.62, delta=1e-6)
        self.assertEqual(result["short"], 0.0)
        self.assertGreater(result["phase_margin"], 0)
        slow = drift.held(args, {"t_pfd": 300e-12}, 8, 16, 1.5 * reference)
        self.assertIsNone(slow["vctrl"])
        self.assertAlmostEqual(slow["short"], 1.5 * reference * 32 / fit.frequency(OSCILLATOR, 8, 0.80) - 1, delta=1e-9)
        fast = drift.held(args, {"t_pfd": 300e-12}, 8, 16, 0.7 * reference)
        self.assertIsNone(fast["vctrl"])
        self.assertLess(fast["short"], 0)

    def test_header_without_one_temp_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            for text in ("* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n.TEMP 30\n"):
                with open(header, "w") as handle:
                    handle.write(text)
                with self.assertRaises(stage.StageError):
                    drift.corner_at({"header": header, "temp": 27.0}, 125, os.path.join(folder, "hot"))


if __name__ == "__main__":
    unittest.main()
