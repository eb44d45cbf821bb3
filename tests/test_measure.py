import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

from metlc import measure, spice


def sine(frequency, cycles, points_per_cycle=50, phase=0.0, amplitude=0.3):
    step = 1.0 / (frequency * points_per_cycle)
    count = cycles * points_per_cycle + 1
    time = [index * step for index in range(count)]
    value = [amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in time]
    return time, value


class Crossings(unittest.TestCase):
    def test_rising_edges_of_a_sine(self):
        time, value = sine(1e9, 5)
        edges = measure.crossings(time, value, 0.0, "rise")
        # sin rises through zero at whole periods; t = 0 itself is no crossing
        self.assertEqual(len(edges), 4)
        for number, edge in enumerate(edges, start=1):
            self.assertAlmostEqual(edge, number * 1e-9, delta=1e-13)

    def test_falling_edges_are_half_a_period_later(self):
        time, value = sine(1e9, 5)
        edges = measure.crossings(time, value, 0.0, "fall")
        self.assertAlmostEqual(edges[0], 0.5e-9, delta=1e-13)
        self.assertEqual(len(edges), 5)

    def test_level_is_honoured(self):
        time = [0.0, 1.0, 2.0]
        value = [0.0, 1.0, 2.0]
        self.assertEqual(measure.crossings(time, value, 1.5, "rise"), [1.5])

    def test_bad_traces_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0], [0.0], 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


class Frequency(unittest.TestCase):
    def test_ten_gigahertz(self):
        time, value = sine(10e9, 40)
        self.assertAlmostEqual(measure.frequency(time, value) / 10e9, 1.0, delta=1e-6)

    def test_window_and_doubling(self):
        time, value = sine(5e9, 40, phase=0.3)
        found = measure.frequency(time, value, start=1e-9, stop=7e-9)
        self.assertAlmostEqual(found / 5e9, 1.0, delta=1e-6)
        self.assertGreater(abs(found - 10e9), 1e9)

    def test_too_few_cycles_fail(self):
        time, value = sine(1e9, 4)
        with self.assertRaises(measure.MeasureError):
            measure.frequency(time, value)


class BandOverlap(unittest.TestCase):
    # step 100 MHz between centres, fine range 200 MHz: overlap 100 MHz, or 100% of a step
    def table(self, descending):
        table = {}
        for code in range(4):
            centre = 10.0e9 + (-1 if descending else 1) * code * 100e6
            table[code] = (centre - 100e6, centre + 100e6)
        return table

    def test_known_table_both_orders(self):
        self.assertAlmostEqual(measure.band_overlap(self.table(False)), 100.0, places=6)
        self.assertAlmostEqual(measure.band_overlap(self.table(True)), 100.0, places=6)

    def test_smallest_overlap_is_taken_in_either_order(self):
        for descending in (False, True):
            table = self.table(descending)
            low, high = table[2]
            table[2] = (low + 30e6, high - 30e6)
            # band 2 spans 140 MHz: 70 MHz reaches each neighbour, 100 + 70 - 100 = 70 MHz overlap
            self.assertAlmostEqual(measure.band_overlap(table), 70.0, places=6)
            ends_swapped = {code: (high, low) for code, (low, high) in table.items()}
            self.assertAlmostEqual(measure.band_overlap(ends_swapped), 70.0, places=6)

    def test_gap_is_negative(self):
        table = {0: (9.9e9, 9.95e9), 1: (10.0e9, 10.05e9)}
        self.assertAlmostEqual(measure.band_overlap(table), -50.0, places=6)

    def test_garbled_tables_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.band_overlap({0: (9.9e9, 10e9)})
        with self.assertRaises(measure.MeasureError):
            measure.band_overlap({0: (9.9e9, 10e9), 1: (10e9,)})
        with self.assertRaises(measure.MeasureError):
            measure.band_overlap({0: (9.9e9, 10e9), 1: (float("nan"), 10.1e9)})
        with self.assertRaises(measure.MeasureError):
            measure.band_overlap({0: (9.9e9, 10e9), 1: (9.9e9, 10e9)})


class PhaseErrors(unittest.TestCase):
    period = 3.2e-9

    def test_sign_and_size(self):
        feedback = [index * self.period for index in range(10)]
        reference = [t + 300e-12 for t in feedback]
        errors = measure.phase_errors(reference, feedback, self.period)
        self.assertEqual(len(errors), 10)
        for _, error in errors:
            self.assertAlmostEqual(error, 300e-12, delta=1e-15)
        leading = measure.phase_errors([t - 40e-12 for t in feedback], feedback, self.period)
        self.assertAlmostEqual(leading[3][1], -40e-12, delta=1e-15)

    def test_missing_partner_fails(self):
        feedback = [0.0, self.period]
        reference = [0.0, self.period, 5 * self.period]
        with self.assertRaises(measure.MeasureError):
            measure.phase_errors(reference, feedback, self.period)
        with self.assertRaises(measure.MeasureError):
            measure.phase_errors([], feedback, self.period)


class CyclesPerPeriod(unittest.TestCase):
    def test_a_divide_by_32_and_a_slip(self):
        fast = [index * 0.1 for index in range(200)]
        slow = [0.05 + 3.2 * index for index in range(4)] + [0.05 + 3.2 * 3 + 3.1]
        self.assertEqual(measure.cycles_per_period(fast, slow), [32, 32, 32, 31])

    def test_an_edge_on_a_period_start_counts_in_the_period_before(self):
        self.assertEqual(measure.cycles_per_period([0, 1, 2, 3, 4, 5], [0, 2, 5]), [2, 3])

    def test_uneven_periods_in_both_orders(self):
        fast = list(range(0, 100))
        self.assertEqual(measure.cycles_per_period(fast, [0.5, 16.5, 80.5]), [16, 64])
        self.assertEqual(measure.cycles_per_period(fast, [0.5, 64.5, 80.5]), [64, 16])

    def test_bad_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.cycles_per_period([0, 1, 2], [0.5])
        with self.assertRaises(measure.MeasureError):
            measure.cycles_per_period([0, 2, 1, 3], [0.5, 2.5])
        with self.assertRaises(measure.MeasureError):
            measure.cycles_per_period([1, 2, 3], [0.5, 2.5])
        with self.assertRaises(measure.MeasureError):
            measure.cycles_per_period([0, 1, 2], [0.5, 2.5])


class LoopSettings(unittest.TestCase):
    def test_pump_code_for_the_planned_crossover(self):
        # 2 pi 32 2.5 MHz / (14.5 kohm 530 MHz/V) = 65.4 uA, nearest 4 uA step is code 16
        self.assertEqual(measure.pump_code(530e6, 14.5e3, 32, 2.5e6, 4e-6), 16)
        self.assertEqual(measure.pump_code(265e6, 14.5e3, 32, 2.5e6, 4e-6), 31)
        with self.assertRaises(measure.MeasureError):
            measure.pump_code(-530e6, 14.5e3, 32, 2.5e6, 4e-6)

    def test_nearest_band(self):
        frequencies = {0: 10.8e9, 1: 10.3e9, 2: 9.95e9, 3: 9.7e9}
        self.assertEqual(measure.nearest_band(frequencies, 10e9), 2)
        self.assertEqual(measure.nearest_band(dict(reversed(list(frequencies.items()))), 10e9), 2)
        with self.assertRaises(measure.MeasureError):
            measure.nearest_band({0: float("nan")}, 10e9)


class Curves(unittest.TestCase):
    def test_interpolate_on_the_right_segment(self):
        points = [(0.475, 9.90e9), (0.575, 10.00e9), (0.675, 10.20e9)]
        self.assertAlmostEqual(measure.interpolate(points, 9.95e9), 0.525, places=9)
        self.assertAlmostEqual(measure.interpolate(points, 10.10e9), 0.625, places=9)
        self.assertAlmostEqual(measure.interpolate(list(reversed(points)), 10.10e9), 0.625, places=9)

    def test_interpolate_needs_a_rising_curve(self):
        with self.assertRaises(measure.MeasureError):
            measure.interpolate([(0.4, 10.1e9), (0.6, 10.0e9)], 10.05e9)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate([(0.4, 10.1e9)], 10.05e9)

    def test_parabola_through_three_points(self):
        # y = 3 + 4 (x - 1) + 2 (x - 1)^2
        for order in ([(0, 1), (1, 3), (2, 9)], [(2, 9), (0, 1), (1, 3)]):
            self.assertEqual(measure.quadratic(order), (3, 4.0, 2.0, 1))
        with self.assertRaises(measure.MeasureError):
            measure.quadratic([(0, 1), (0, 2), (1, 3)])
        with self.assertRaises(measure.MeasureError):
            measure.quadratic([(0, 1), (1, 3)])


class ValueAt(unittest.TestCase):
    def test_interpolates_and_refuses_outside(self):
        time, value = [0.0, 1.0, 3.0], [0.0, 2.0, -2.0]
        self.assertAlmostEqual(measure.value_at(time, value, 0.5), 1.0)
        self.assertAlmostEqual(measure.value_at(time, value, 2.0), 0.0)
        self.assertAlmostEqual(measure.value_at(time, value, 3.0), -2.0)
        with self.assertRaises(measure.MeasureError):
            measure.value_at(time, value, 3.5)


class Integral(unittest.TestCase):
    def test_ramp_and_partial_spans(self):
        time, value = [0.0, 1.0, 2.0, 4.0], [0.0, 2.0, 2.0, -2.0]
        # triangle 1, then 2, then a ramp from 2 to -2 that cancels itself
        self.assertAlmostEqual(measure.integral(time, value, 0.0, 4.0), 3.0)
        # 0.75 under the rising half, then 1 under the flat half
        self.assertAlmostEqual(measure.integral(time, value, 0.5, 1.5), 1.75)
        self.assertAlmostEqual(measure.integral(time, value, 3.0, 4.0), -1.0)

    def test_span_outside_or_empty_fails(self):
        time, value = [0.0, 1.0], [1.0, 1.0]
        with self.assertRaises(measure.MeasureError):
            measure.integral(time, value, -0.5, 1.0)
        with self.assertRaises(measure.MeasureError):
            measure.integral(time, value, 0.5, 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.integral(time, [1.0], 0.0, 1.0)


class Settling(unittest.TestCase):
    period = 3.2e-9

    def trace(self, offset, amplitude, tau, cycles=200):
        times = [k * self.period for k in range(cycles)]
        return times, [offset + amplitude * math.exp(-t / tau) for t in times]

    def test_exponential_tail_is_found(self):
        times, errors = self.trace(3e-12, 80e-12, 150e-9)
        offset, amplitude, tau = measure.exponential_tail(times[-96:], errors[-96:])
        self.assertAlmostEqual(offset, 3e-12, delta=0.05e-12)
        self.assertAlmostEqual(tau / 150e-9, 1.0, delta=0.02)
        # the fit starts at the first point of its window
        self.assertAlmostEqual(amplitude, 80e-12 * math.exp(-times[-96] / 150e-9), delta=0.02e-12)

    def test_settled_and_unsettled_runs(self):
        times, errors = self.trace(-4e-12, 300e-12, 100e-9, cycles=400)
        offset, tail, tau, drift = measure.settling(times, errors, 96, 32)
        self.assertAlmostEqual(offset, -4e-12, delta=0.05e-12)
        self.assertLess(abs(tail), 0.01e-12)
        # a slow tail: 20 ps left 350 ns before the end, falling with 342 ns
        times, errors = self.trace(-10e-12, 60e-12, 342e-9, cycles=250)
        offset, tail, tau, drift = measure.settling(times, errors, 96, 32)
        expected = 60e-12 * math.exp(-times[-32] / 342e-9)
        self.assertAlmostEqual(tail / expected, 1.0, delta=0.05)
        self.assertGreater(tail, 2e-12)
        self.assertLess(drift, 0)
        # the same tail falling the other way has the other sign
        _, rising, _, rising_drift = measure.settling(times, [-e for e in errors], 96, 32)
        self.assertAlmostEqual(rising, -tail, delta=0.01e-12)
        self.assertGreater(rising_drift, 0)

    def test_flat_record_reads_as_settled(self):
        # -1.3 ps with a 0.3 ps creep over the fit window and a 0.35 ps blip every fourth cycle
        times = [k * self.period for k in range(300)]
        errors = [-1.5e-12 + 0.3e-12 * k / 300 + (0.35e-12 if k % 4 == 0 else 0.0) for k in range(300)]
        offset, tail, tau, drift = measure.settling(times, errors, 96, 32)
        self.assertLess(abs(tail), 1.5e-12)
        self.assertLess(abs(drift), 0.1e-12)

    def test_too_few_cycles_fail(self):
        times, errors = self.trace(0.0, 10e-12, 100e-9, cycles=50)
        with self.assertRaises(measure.MeasureError):
            measure.settling(times, errors, 96, 32)
        with self.assertRaises(measure.MeasureError):
            measure.settling(times, errors, 16, 32)
        with self.assertRaises(measure.MeasureError):
            measure.exponential_tail(times[:3], errors[:3])
        with self.assertRaises(measure.MeasureError):
            measure.exponential_tail(times, errors[:-1] + [float("nan")])

    def test_settle_time(self):
        times, errors = self.trace(2e-12, 400e-12, 100e-9, cycles=400)
        settle, final = measure.settle_time(times, errors, 1e-12, 32)
        # 400 exp(-t / 100 ns) falls to 1 ps after 100 ns ln 400 = 599 ns, within one cycle
        self.assertAlmostEqual(settle, 100e-9 * math.log(400), delta=self.period)
        self.assertAlmostEqual(final, 2e-12, delta=0.01e-12)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times[:100], errors[:100], 1e-12, 32)


class Reading(unittest.TestCase):
    def test_figures(self):
        log = "noise\nf_low_ghz = 9.5\n  amplitude = -3.2e-1 \nnot = a number\n"
        self.assertEqual(spice.figures(log), {"f_low_ghz": 9.5, "amplitude": -0.32})

    def test_table_and_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wave.txt")
            with open(path, "w") as handle:
                handle.write("time v(a)\n0 1\n1e-9 2\n")
            self.assertEqual(spice.read_table(path, ["time", "v(a)"]), [[0.0, 1e-9], [1.0, 2.0]])
            with self.assertRaises(spice.SimulationError):
                spice.read_table(path, ["time", "v(b)"])
            with open(path, "w") as handle:
                handle.write("time v(a)\n0 1\n1e-9\n")
            with self.assertRaises(spice.SimulationError):
                spice.read_table(path, ["time", "v(a)"])
            with self.assertRaises(spice.SimulationError):
                spice.read_table(os.path.join(folder, "none.txt"), ["time"])


if __name__ == "__main__":
    unittest.main()
