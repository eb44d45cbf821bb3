import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import chain
from metlc import measure


class CountErrors(unittest.TestCase):
    def test_a_whole_window_of_32(self):
        self.assertEqual(chain.count_errors([32] * 11, 40e-9, 10e9), 0)
        self.assertEqual(chain.count_errors([32] * 12, 40e-9, 10e9), 0)

    def test_a_wrong_count_and_a_missing_period(self):
        self.assertEqual(chain.count_errors([32] * 10 + [31], 40e-9, 10e9), 1)
        self.assertEqual(chain.count_errors([32] * 10, 40e-9, 10e9), 1)
        self.assertEqual(chain.count_errors([64] * 5, 40e-9, 10e9), 11)

    def test_a_stopped_chain_counts_every_period(self):
        self.assertEqual(chain.count_errors([], 40e-9, 10e9), 11)
        self.assertEqual(chain.count_errors([], 40e-9, 5e9), 5)

    def test_bad_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            chain.count_errors([32], 0.0, 10e9)
        with self.assertRaises(measure.MeasureError):
            chain.count_errors([32], 40e-9, -1.0)


if __name__ == "__main__":
    unittest.main()
