import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

import merge_fingers

EXTRACTION = """* test extraction
.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X4 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0
X5 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
XQ1 a b vss vss npn13g2 nx=1
C0 a vss 1.5e-15
.ends cell
"""


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


class MergeTest(unittest.TestCase):
    def merged(self, text=EXTRACTION):
        return merge_fingers.merge(text.splitlines())

    def test_parallel_fingers_become_one_instance(self):
        lines = self.merged()
        mos = [line for line in lines if merge_fingers.is_mos(line)]
        self.assertEqual(len(mos), 4)
        nodes, params = fields(mos[0])
        self.assertEqual(nodes, ["X0", "a", "g", "vss", "vss", "sg13_lv_nmos"])
        self.assertEqual(params["ng"], "3")
        self.assertAlmostEqual(merge_fingers.value(params["w"]), 6e-6)
        self.assertEqual(params["l"], "0.4u")
        self.assertEqual(params["pre_layout"], "0")

    def test_reversed_finger_adds_its_source_to_the_drain(self):
        nodes, params = fields([line for line in self.merged() if line.startswith("X0 ")][0])
        # X1 has its drain on vss, so its as (0.38p) goes to the drain side and its ad (0.68p) to the source
        self.assertAlmostEqual(merge_fingers.value(params["ad"]), (0.38 + 0.38 + 0.38) * 1e-12)
        self.assertAlmostEqual(merge_fingers.value(params["as"]), (0.38 + 0.68 + 0.68) * 1e-12)
        self.assertAlmostEqual(merge_fingers.value(params["pd"]), (2.38 + 2.38 + 2.38) * 1e-6)
        self.assertAlmostEqual(merge_fingers.value(params["ps"]), (2.38 + 4.68 + 4.68) * 1e-6)

    def test_other_nets_or_lengths_stay_apart(self):
        names = [line.split()[0] for line in self.merged() if merge_fingers.is_mos(line)]
        self.assertEqual(names, ["X0", "X3", "X4", "X5"])

    def test_other_lines_are_kept_in_order(self):
        lines = self.merged()
        self.assertEqual(lines[0], "* test extraction")
        self.assertIn("XQ1 a b vss vss npn13g2 nx=1", lines)
        self.assertIn("C0 a vss 1.5e-15", lines)
        self.assertEqual(lines[-1], ".ends cell")

    def test_garbled_device_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            self.merged(EXTRACTION.replace("w=2u l=0.4u pre_layout=0\nX1", "w=2x l=0.4u pre_layout=0\nX1"))
        with self.assertRaises(merge_fingers.NetlistError):
            self.merged(EXTRACTION.replace("X3 b g vss vss sg13_lv_nmos ad=0.38p", "X3 b g vss vss sg13_lv_nmos 0.38p"))
        with self.assertRaises(merge_fingers.NetlistError):
            self.merged(EXTRACTION.replace("X4 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
                                           "X4 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u"))

    def test_missing_or_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "out.spice")
            self.assertEqual(merge_fingers.main([os.path.join(folder, "none.spice"), target]), 1)
            empty = os.path.join(folder, "empty.spice")
            open(empty, "w").close()
            self.assertEqual(merge_fingers.main([empty, target]), 1)
            self.assertFalse(os.path.exists(target))

    def test_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "cell.spice")
            target = os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                handle.write(EXTRACTION)
            self.assertEqual(merge_fingers.main([source, target]), 0)
            text = open(target).read()
            self.assertTrue(text.startswith("* written by layout/merge_fingers.py"))
            self.assertIn("6 MOS fingers merged into 4 instances", text)


if __name__ == "__main__":
    unittest.main()
