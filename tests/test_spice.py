import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

from metlc import spice

DIVIDER = """* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
echo "{done}"
.endc
.end
"""


class Runs(unittest.TestCase):
    def test_a_finished_run_returns_its_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = spice.run(DIVIDER.format(done=spice.DONE), folder)
            self.assertIn("v(b) = 9.000000e-01", log)

    def test_a_deck_that_stops_early_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                spice.run(DIVIDER.format(done="other words"), folder)

    def test_an_error_fails(self):
        broken = DIVIDER.replace("r2 b 0 3k", "x2 b 0 nosuchcell")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                spice.run(broken.format(done=spice.DONE), folder)


    def test_an_error_before_the_end_fails_but_not_one_after(self):
        before = DIVIDER.replace("op\n", "op\necho \"error: injected\"\n")
        after = DIVIDER.replace('echo "{done}"', 'echo "{done}"\necho "error: injected"')
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                spice.run(before.format(done=spice.DONE), folder)
            self.assertIn("error: injected", spice.run(after.format(done=spice.DONE), folder))


class Environment(unittest.TestCase):
    def test_outside_signoff_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(spice.SimulationError):
                spice.corner()
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
