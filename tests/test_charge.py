import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import charge
from metlc import measure, spice

STEP = 1e-12


def pulse(t, start, width):
    return 1.0 if start <= t < start + width else 0.0


def write_run(folder, up_width, down_width, lag, cycles=charge.SKIPPED + charge.COUNTED + 1):
    """A run with up and down currents of 30 uA for the given widths each cycle, fdiv lag after ref_int."""
    stop = charge.START + cycles * charge.PERIOD
    count = int(stop / STEP)
    with open(os.path.join(folder, "charge.txt"), "w") as handle:
        handle.write(" ".join(["time"] + charge.VECTORS) + "\n")
        for k in range(count):
            t = k * STEP
            phase = (t - charge.START) % charge.PERIOD
            ref_int = 1.2 if phase < charge.PERIOD / 2 and t >= charge.START else 0.0
            fdiv_phase = (t - charge.START - lag) % charge.PERIOD
            fdiv = 1.2 if fdiv_phase < charge.PERIOD / 2 and t >= charge.START + lag else 0.0
            up = 30e-6 * pulse(phase, 100e-12, up_width)
            down = 30e-6 * pulse(phase, 100e-12, down_width)
            values = {"v(ref_int)": ref_int, "v(fdiv)": fdiv, "v(up)": 0.0, "v(dn)": 0.0, "v(out)": 0.575,
                      "v(vc1)": 0.575, "v(xcp.rep)": 0.575, "v(xcp.xp)": 0.7, "v(xcp.xn)": 0.4,
                      "i(vfilter)": up - down, "i(v.xcp.vprobe_up)": up, "i(v.xcp.vprobe_dn)": -down}
            handle.write(" ".join([f"{t:.6e}"] + [f"{values[name]:.6e}" for name in charge.VECTORS]) + "\n")


class Charge(unittest.TestCase):
    def test_each_side_and_the_net(self):
        with tempfile.TemporaryDirectory() as folder:
            # the rectangles are sampled every 1 ps, so their widths are whole steps
            write_run(folder, 200e-12, 180e-12, 0.0)
            found = charge.measured(folder, 1.2)
            self.assertAlmostEqual(found["up"] / 6.0e-15, 1.0, delta=0.01)
            self.assertAlmostEqual(found["down"] / 5.4e-15, 1.0, delta=0.01)
            self.assertAlmostEqual(found["net"] / 0.6e-15, 1.0, delta=0.03)
            self.assertAlmostEqual(found["other"], 0.0, delta=0.005e-15)
            self.assertAlmostEqual(found["skew"], 0.0, delta=0.1e-12)

    def test_down_heavy_run_is_negative_and_lag_is_negative_skew(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, 180e-12, 200e-12, 20e-12)
            found = charge.measured(folder, 1.2)
            self.assertAlmostEqual(found["net"] / -0.6e-15, 1.0, delta=0.03)
            self.assertAlmostEqual(found["skew"], -20e-12, delta=1.5e-12)

    def test_missing_or_short_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                charge.measured(folder, 1.2)
            write_run(folder, 200e-12, 180e-12, 0.0, cycles=charge.SKIPPED + 2)
            with self.assertRaises(measure.MeasureError):
                charge.measured(folder, 1.2)


if __name__ == "__main__":
    unittest.main()
