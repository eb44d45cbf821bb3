import importlib.util
import os
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SPEC = importlib.util.spec_from_file_location("cpu_time", os.path.join(ROOT, ".ci", "cpu_time.py"))
cpu_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_time)


class ProcessStat(unittest.TestCase):
    def test_own_time_and_start_from_a_stat_line(self):
        # pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime cutime cstime ... starttime
        fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", "250", "50", "9000", "9000",
                  "20", "0", "1", "0", "123456"]
        line = "4242 (ng spice) (x)) " + " ".join(fields) + " 0 0\n"
        comm, start, seconds = cpu_time.stat_fields(line)
        self.assertEqual(comm, "ng spice) (x)")
        self.assertEqual(start, 123456)
        # children's time (cutime, cstime) is not the process's own
        self.assertAlmostEqual(seconds, 300 / cpu_time.TICK)

    def test_a_garbled_stat_line_fails(self):
        with self.assertRaises(ValueError):
            cpu_time.stat_fields("4242 ngspice S 1 2")


class RunKey(unittest.TestCase):
    def test_a_bench_run_of_the_project(self):
        key = cpu_time.run_key(os.path.join(ROOT, "build/signoff/metlc/spec/loop/tt/check"), ROOT)
        self.assertEqual(key, ("ci", "metlc", "spec/loop/tt"))

    def test_a_planted_fault(self):
        key = cpu_time.run_key(os.path.join(ROOT, "build/signoff/metlc/faults/lpf_c2_unsized/run/spec/model/ss"), ROOT)
        self.assertEqual(key, ("ci", "metlc", "faults/lpf_c2_unsized"))

    def test_a_run_of_another_copy(self):
        key = cpu_time.run_key(os.path.join(os.path.dirname(ROOT), "clone", "build/signoff/metlc/spec/model/ss"), ROOT)
        self.assertEqual(key, ("copy clone", "metlc", "spec/model/ss"))

    def test_another_check_of_a_configuration(self):
        key = cpu_time.run_key(os.path.join(ROOT, "build/signoff/div2_hbt/cells/div2_hbt"), ROOT)
        self.assertEqual(key, ("ci", "div2_hbt", "cells"))

    def test_a_folder_outside_signoff(self):
        self.assertIsNone(cpu_time.run_key(os.path.join(ROOT, "build/layout"), ROOT))


class Table(unittest.TestCase):
    def totals(self):
        return {"ci\tmetlc\tspec/loop/tt": 600.0, "ci\tmetlc\tspec/loop/ss": 1200.0,
                "ci\tmetlc\tspec/output/tt_sample_3": 60.0, "ci\tmetlc\tspec/output/tt": 30.0,
                "ci\tdiv2_hbt\tcells": 90.0, "ci\tmetlc\tfaults/lpf_c2_unsized": 120.0}

    def test_minutes_by_bench_corner_and_fault(self):
        lines = cpu_time.table(self.totals(), whole=2400.0)
        loop = next(line for line in lines if " loop " in line).split()
        self.assertEqual(loop[2:], ["10.0", "20.0", "30.0"])
        output = next(line for line in lines if " output " in line).split()
        self.assertEqual(output[2:], ["1.5", "1.5"])
        fault = next(line for line in lines if "lpf_c2_unsized" in line).split()
        self.assertEqual(fault[-1], "2.0")
        self.assertEqual(lines[-3].split()[-1], "35.0")
        self.assertEqual(lines[-2].split()[-1], "5.0")
        self.assertEqual(lines[-1].split()[-1], "40.0")

    def test_corners_in_sign_off_order(self):
        header = cpu_time.table({"ci\tm\tspec/a/ff": 1.0, "ci\tm\tspec/a/tt": 1.0, "ci\tm\tspec/a/ss": 1.0}, None)[1]
        self.assertEqual(header.split()[2:], ["tt", "ss", "ff", "all"])

    def test_runs_over_the_whole_fail(self):
        with self.assertRaises(cpu_time.WatchError):
            cpu_time.table(self.totals(), whole=100.0)

    def test_an_empty_record_fails(self):
        with self.assertRaises(cpu_time.WatchError):
            cpu_time.table({}, 60.0)

    def test_an_unreadable_entry_fails(self):
        with self.assertRaises(cpu_time.WatchError):
            cpu_time.table({"metlc spec/loop/tt": 1.0}, None)


if __name__ == "__main__":
    unittest.main()
