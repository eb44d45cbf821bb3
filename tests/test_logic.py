import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

from metlc import logic

FINISH = "- bench/logic/logic_tb.sv:900: Verilog $finish\n"

PASSED = """registers: 27 checks done
cold_start 312.5 MHz: band 7, code 12, lock flag 15.43 us
checks = 503
failures = 0
""" + FINISH

FAILED = """FAIL count_error: down count -2: bandwidth 3.329 MHz outside 8% of 3.8 MHz
range 302.844 MHz: cal_fail, reachable
FAIL range: 302.844 MHz: no lock (cal_fail 1)
checks = 175
failures = 2
""" + FINISH

STEP = """pfd_enable_s = 1.696900e-07
cycle 0 1.712900e-07 -2.999990e-10 0.530000 0.530000
cycle 1 1.744900e-07 -2.971750e-10 0.547780 0.530274
cycle 2 1.776900e-07 -2.917000e-10 0.560000 0.530600
lock = 0
""" + FINISH


class Failures(unittest.TestCase):
    def test_a_clean_run_reads_zero(self):
        self.assertEqual(logic.failures(PASSED), 0)

    def test_failures_are_counted_and_listed(self):
        self.assertEqual(logic.failures(FAILED), 2)
        self.assertEqual(logic.failure_lines(FAILED)[1], "range: 302.844 MHz: no lock (cal_fail 1)")

    def test_a_missing_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.failures(PASSED.replace("failures = 0\n", ""))

    def test_a_count_that_is_not_the_last_figure_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.failures(PASSED + "lock = 1\n")

    def test_a_count_that_disagrees_with_the_listed_failures_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.failures(FAILED.replace("failures = 2", "failures = 1"))
        with self.assertRaises(logic.LogicError):
            logic.failures(PASSED.replace("failures = 0", "failures = 3"))

    def test_a_garbled_count_fails(self):
        for garbled in ("failures = 1.5", "failures = -1", "failures = lots"):
            with self.assertRaises(logic.LogicError):
                logic.failures(PASSED.replace("failures = 0", garbled))

    def test_no_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.failures("")


class Figures(unittest.TestCase):
    def test_a_figure_is_read(self):
        self.assertEqual(logic.figure(PASSED, "checks"), 503)

    def test_a_missing_figure_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figure(PASSED, "lock_time_us")

    def test_unknown_outputs(self):
        text = "reset checks: 50\nwrong_reset_values = 0\nunknown_outputs = 3\n"
        self.assertEqual(logic.unknown_outputs(text), 3)
        with self.assertRaises(logic.LogicError):
            logic.unknown_outputs(text.replace("unknown_outputs = 3", "unknown_outputs: 3"))
        with self.assertRaises(logic.LogicError):
            logic.unknown_outputs(text.replace("= 3", "= 0.5"))


class Cycles(unittest.TestCase):
    def test_rows_in_order(self):
        rows = logic.cycles(STEP)
        self.assertEqual(len(rows), 3)
        self.assertEqual(rows[1][0], 1)
        self.assertAlmostEqual(rows[1][2], -2.97175e-10, delta=1e-16)
        self.assertAlmostEqual(rows[2][3], 0.56, delta=1e-9)

    def test_a_garbled_row_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.cycles(STEP.replace("cycle 1 1.744900e-07 -2.971750e-10", "cycle 1 1.744900e-07 nan?"))
        with self.assertRaises(logic.LogicError):
            logic.cycles(STEP.replace(" 0.547780 0.530274", ""))

    def test_a_missing_cycle_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.cycles(STEP.replace("cycle 1 1.744900e-07 -2.971750e-10 0.547780 0.530274\n", ""))
        with self.assertRaises(logic.LogicError):
            logic.cycles("lock = 0\n")


class Args(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "fit.args")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_comments_and_blank_lines_are_skipped(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "# provisional\n+vmid=0.575\n\n+r1=14.5e3\n")
            self.assertEqual(logic.read_args(path), ["+vmid=0.575", "+r1=14.5e3"])

    def test_a_garbled_line_fails(self):
        for text in ("vmid=0.575\n", "+vmid 0.575\n", "+vmid=low\n", "+vmid=0.575 +r1=1\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(logic.LogicError):
                    logic.read_args(self.write(folder, text))

    def test_a_missing_or_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic.LogicError):
                logic.read_args(os.path.join(folder, "none.args"))
            with self.assertRaises(logic.LogicError):
                logic.read_args(self.write(folder, "# nothing\n"))

    def test_plusargs_from_a_dict_or_a_list(self):
        self.assertEqual(logic.plusarg_list({"case": "cold", "fref": 312.5e6}), ["+case=cold", "+fref=312500000"])
        self.assertEqual(logic.plusarg_list(["+case=all"]), ["+case=all"])
        with self.assertRaises(logic.LogicError):
            logic.plusarg_list(["case=all"])


def write_script(folder, name, body):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body)
    os.chmod(path, 0o755)
    return path


class Runs(unittest.TestCase):
    def test_a_run_that_stops_early_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            script = write_script(folder, "early", "echo 'failures = 0'\n")
            with self.assertRaises(logic.LogicError):
                logic.run(script, ["+case=all"], folder)

    def test_a_run_that_exits_non_zero_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            script = write_script(folder, "crash", "echo '- x.sv:1: Verilog $finish'\nexit 3\n")
            with self.assertRaises(logic.LogicError):
                logic.run(script, ["+case=all"], folder)

    def test_a_finished_run_returns_its_output(self):
        with tempfile.TemporaryDirectory() as folder:
            script = write_script(folder, "fine", "echo \"$1\"\necho 'failures = 0'\necho '- x.sv:1: Verilog $finish'\n")
            text = logic.run(script, {"case": "all"}, folder)
            self.assertIn("+case=all", text)
            self.assertEqual(logic.failures(text), 0)


class ListedMisses(unittest.TestCase):
    def test_cases_are_read_from_the_pending_list(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pending")
            with open(path, "w") as handle:
                handle.write("metlc:spec:jitter   not built\nlogic:count_error   two counts\nbudget   not built\n")
            self.assertEqual(logic.listed_cases(path), {"count_error"})

    def test_a_garbled_case_key_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pending")
            with open(path, "w") as handle:
                handle.write("logic:Count-Error   two counts\n")
            with self.assertRaises(logic.LogicError):
                logic.listed_cases(path)

    def test_a_missing_pending_list_fails(self):
        with self.assertRaises(OSError):
            logic.listed_cases("/nonexistent/pending")

    def test_only_listed_cases_are_set_aside(self):
        lines = ["count_error: down count 2: bandwidth 4.173 MHz", "sample_sweep: false slip at 200 ps",
                 "count_errors: a case whose name only starts alike"]
        failed, missed = logic.split_misses(lines, {"count_error"})
        self.assertEqual(missed, [lines[0]])
        self.assertEqual(failed, [lines[1], lines[2]])
        failed, missed = logic.split_misses(lines, set())
        self.assertEqual((failed, missed), (lines, []))


if __name__ == "__main__":
    unittest.main()
