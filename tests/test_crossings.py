import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import crossings

ROWS = ["osc_low", "osc_high", "band_overlap"]

MET = """vco ss temp=-40.0: f_low_ghz=8.9431, f_high_ghz=10.682, overlap_pct=133.15, base_current_sign=1
row osc_low, met: 8.9431 GHz (at most 9.6) at ss temp=-40.0
row osc_high, met: 10.6817 GHz (at least 10.08) at ss temp=-40.0
row band_overlap, met: 133.15 % (at least 25) at ss temp=-40.0
Not a sign-off. Configured netlists; runs in build/cross/vco/ss_cold/spec
"""


class Parse(unittest.TestCase):
    def test_figures_and_rows_are_read(self):
        figures, rows, extra = crossings.parse(MET, "vco")
        self.assertEqual(figures["f_low_ghz"], "8.9431")
        self.assertEqual(figures["overlap_pct"], "133.15")
        self.assertEqual(len(figures), 4)
        self.assertEqual(extra, 0)
        self.assertEqual(rows["osc_high"][0], "met")
        self.assertIn("10.6817 GHz", rows["osc_high"][1])

    def test_all_met_passes(self):
        figures, rows, _ = crossings.parse(MET, "vco")
        self.assertEqual(crossings.judge(figures, rows, ROWS, 0), [])

    def test_a_missed_row_fails(self):
        text = MET.replace("row osc_high, met: 10.6817", "row osc_high, missed: 10.0517")
        figures, rows, _ = crossings.parse(text, "vco")
        self.assertEqual(crossings.judge(figures, rows, ROWS, 1), ["signoff sim exited with 1", "row osc_high missed"])

    def test_an_absent_row_fails(self):
        text = "\n".join(line for line in MET.splitlines() if "band_overlap" not in line)
        figures, rows, _ = crossings.parse(text, "vco")
        self.assertEqual(crossings.judge(figures, rows, ROWS, 0), ["row band_overlap not reported"])

    def test_a_failed_run_fails(self):
        text = "vco ss temp=-40.0: vco bench failed; see build/cross/vco/ss_cold/spec/vco/command.log\n"
        with self.assertRaises(crossings.CrossingError):
            crossings.parse(text, "vco")

    def test_no_output_fails(self):
        figures, rows, _ = crossings.parse("", "vco")
        self.assertIn("no figures", crossings.judge(figures, rows, [], 0))

    def test_a_figure_without_number_fails(self):
        figures, rows, _ = crossings.parse("refbuf tt_passive_wcs: t_ref_r=none, runs_passed=2\n", "refbuf")
        self.assertEqual(crossings.judge(figures, rows, [], 0), ["figure t_ref_r has no number"])

    def test_truncated_list_is_counted(self):
        text = "refbuf tt_passive_bcs: a=1..2, b=3 and 7 more\n"
        figures, _, extra = crossings.parse(text, "refbuf")
        self.assertEqual(figures, {"a": "1..2", "b": "3"})
        self.assertEqual(extra, 7)

    def test_other_benches_are_ignored(self):
        figures, _, _ = crossings.parse(MET, "bias")
        self.assertEqual(figures, {})


class Namesakes(unittest.TestCase):
    CONFIG = {"bench": [{"name": "vco"}, {"name": "model"}],
              "spec": [{"name": "enable_pulse_5g", "figure": "enable.min_pulse_5g_pct", "min": 90},
                       {"name": "osc_low", "figure": "vco.f_low_ghz", "max": 9.6},
                       {"name": "loop_bandwidth", "figure": "model.bandwidth_mhz", "min": 3, "max": 5}]}

    def test_a_row_of_another_bench_is_quoted(self):
        found = crossings.namesakes(self.CONFIG, {}, "outgate", {"min_pulse_5g_pct": "68.9"})
        self.assertEqual(found, ["enable_pulse_5g reads enable.min_pulse_5g_pct (min 90)"])

    def test_the_bench_own_rows_are_not_quoted(self):
        self.assertEqual(crossings.namesakes(self.CONFIG, {}, "vco", {"f_low_ghz": "9.1"}), [])

    def test_a_row_of_a_built_bench_is_not_quoted(self):
        self.assertEqual(crossings.namesakes(self.CONFIG, {}, "v2i", {"bandwidth_mhz": "151"}), [])


class Corners(unittest.TestCase):
    LIMITS = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vdd_osc": 2.5}}]}

    def test_low_supply_is_095_of_nominal(self):
        corner, at = crossings.crossings(self.LIMITS)["ff_hot_low"]
        self.assertEqual(corner, "ff")
        self.assertEqual(at, {"temp": 125, "vdd": 1.14, "vdd_osc": 2.375})

    def test_passive_corners_keep_typical_transistors(self):
        text = crossings.scratch_config(self.LIMITS)
        self.assertIn('name = "tt_passive_wcs"', text)
        self.assertIn('res = "bcs"', text)
        self.assertEqual(text.count('process = "tt"'), 2)
        self.assertNotIn("hbt =", text)
        self.assertIn("params = {vdd_osc = 2.5}", text)

    def test_a_deck_gets_only_the_parameters_it_uses(self):
        at = {"temp": 125, "vdd": 1.14, "vdd_osc": 2.375}
        self.assertEqual(crossings.settings(at, "vdd vdd 0 {vdd}\n"), {"temp": 125, "vdd": 1.14})
        self.assertEqual(crossings.settings(at, "vosc vdd_osc 0 {vdd_osc}\n"), at)
        self.assertEqual(crossings.settings(at, None), at)

    def test_missing_typical_corner_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.crossings({"corner": [{"name": "ss"}]})
        with self.assertRaises(crossings.CrossingError):
            crossings.chain_crossings({"corner": [{"name": "ss"}]})


class Chain(unittest.TestCase):
    LIMITS = Corners.LIMITS

    def test_every_process_temperature_and_supply_pair(self):
        points = crossings.chain_crossings(self.LIMITS)
        self.assertEqual(len(points), 24)
        self.assertEqual(points["ss_t-40_vdd0.95_osc0.95"], ("ss", {"temp": -40, "vdd": 1.14, "vdd_osc": 2.375}))
        self.assertEqual(points["ff_t125_vdd0.95_osc1.05"], ("ff", {"temp": 125, "vdd": 1.14, "vdd_osc": 2.625}))
        self.assertEqual(points["tt_t-40_vdd1.05_osc0.95"], ("tt", {"temp": -40, "vdd": 1.26, "vdd_osc": 2.375}))
        self.assertEqual({corner for corner, _ in points.values()}, {"tt", "ss", "ff"})

    def test_scratch_configuration_holds_the_bench_and_its_row(self):
        text = crossings.scratch_config(self.LIMITS)
        self.assertIn('command = "python3 bench/chain.py"', text)
        self.assertIn('figure = "chain.count_errors"', text)
        self.assertIn("max = 0", text)

    def test_the_row_is_judged(self):
        rows = crossings.rows_of({}, {}, "chain")
        self.assertEqual(rows, ["chain_count"])
        text = ("chain ss temp=-40.0 vdd=1.14 vdd_osc=2.375: tank_ghz=9.9, count_errors=11\n"
                "row chain_count, failed: 11 (at most 0) at ss temp=-40.0 vdd=1.14 vdd_osc=2.375\n")
        figures, found, _ = crossings.parse(text, "chain")
        self.assertEqual(crossings.judge(figures, found, rows, 0), ["row chain_count failed"])


if __name__ == "__main__":
    unittest.main()
