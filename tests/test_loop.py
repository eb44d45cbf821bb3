import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))

import loop
from metlc import decks, spice

CELL = """* a netlist
.subckt other a b
r1 a b 1k
.ends
.subckt cp up out vdd vss
XMPU out up xp vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMNU out dn xn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMR1 rdiode rep rtail vss sg13_lv_nmos w=48u l=1u ng=8 m=1
.ends
"""


class CellText(unittest.TestCase):
    def test_finds_the_cell_through_includes(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = os.path.join(folder, "cp.spice")
            with open(cell, "w") as handle:
                handle.write(CELL)
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(f'* cells\n.include "{cell}"\n')
            text = decks.cell_text({"netlist": netlist}, "cp")
            self.assertTrue(text.startswith(".subckt cp up out vdd vss"))
            self.assertTrue(text.rstrip().endswith(".ends"))
            self.assertNotIn("r1 a b", text)
            with self.assertRaises(spice.SimulationError):
                decks.cell_text({"netlist": netlist}, "pfd")

    def test_probes_go_in_series_with_the_named_pins(self):
        text = CELL[CELL.index(".subckt cp"):]
        probed = decks.probed(text, "cp", "cp_probe", {"XMPU": (0, "probe_up"), "XMNU": (0, "probe_dn")})
        lines = probed.splitlines()
        self.assertEqual(lines[0], ".subckt cp_probe up out vdd vss")
        self.assertIn("XMPU probe_up_pin up xp vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1", lines)
        # current flows from the device's pin to out
        self.assertIn("vprobe_up probe_up_pin out 0", lines)
        self.assertIn("vprobe_dn probe_dn_pin out 0", lines)
        self.assertIn("XMR1 rdiode rep rtail vss sg13_lv_nmos w=48u l=1u ng=8 m=1", lines)
        self.assertEqual(lines[-1], ".ends")

    def test_missing_device_or_wrong_cell_fails(self):
        text = CELL[CELL.index(".subckt cp"):]
        with self.assertRaises(spice.SimulationError):
            decks.probed(text, "cp", "cp_probe", {"XMPX": (0, "probe")})
        with self.assertRaises(spice.SimulationError):
            decks.probed(text, "pfd", "pfd_probe", {"XMPU": (0, "probe")})


class Copies(unittest.TestCase):
    def setup_files(self, folder, model_width):
        os.makedirs(os.path.join(folder, "spice"))
        with open(os.path.join(folder, "spice", "osc_model.spice"), "w") as handle:
            handle.write(f".subckt osc_model a b\nxmd a a b b sg13_lv_nmos w={model_width} l=0.5u ng=2\n.ends\n")
        netlist = os.path.join(folder, "cells.spice")
        with open(netlist, "w") as handle:
            handle.write(".subckt vco a b\nXMd a a b b sg13_lv_nmos w=20u l=0.5u ng=2 m=1\n.ends\n")
        return {"root": folder, "netlist": netlist}

    def test_equal_sizes_pass_and_others_fail(self):
        copies = [("vco", "XMd", "xmd")]
        with tempfile.TemporaryDirectory() as folder:
            decks.check_copies(self.setup_files(folder, "20u"), copies)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                decks.check_copies(self.setup_files(folder, "10u"), copies)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                decks.check_copies(self.setup_files(folder, "20u"), [("vco", "XMt", "xmt")])


class RegisterPort(unittest.TestCase):
    corner = {"vdd": 1.2}

    @staticmethod
    def level_at(source, instant):
        """Value of a 'pwl(t v t v ...)' source line at instant."""
        values = [float(word) for word in source[source.index("pwl(") + 4: source.rindex(")")].split()]
        points = list(zip(values[::2], values[1::2]))
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t1 < t0:
                raise AssertionError("pwl time runs backwards")
            if t0 <= instant <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
        return points[-1][1]

    def sources(self, writes):
        text = loop.port_sources(self.corner, writes)
        return {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}

    def test_each_write_is_seen_on_its_own_edge_only(self):
        writes = loop.preset_writes(band=6, code=13, windows=0x96)
        self.assertEqual([edge for edge, _, _ in writes], [3, 4, 5, 6])
        sources = self.sources(writes)
        for edge in range(1, 9):
            instant = loop.edge_time(edge)
            written = [w for w in writes if w[0] == edge]
            we = self.level_at(sources["vreg_we"], instant)
            address = sum((self.level_at(sources[f"vreg_addr{bit}"], instant) > 0.6) << bit for bit in range(3))
            data = sum((self.level_at(sources[f"vreg_wdata{bit}"], instant) > 0.6) << bit for bit in range(8))
            if written:
                self.assertAlmostEqual(we, 1.2)
                self.assertEqual((address, data), written[0][1:])
            else:
                self.assertAlmostEqual(we, 0.0)
        # band 6 with its override, code 13 with its override, then the preset start
        self.assertEqual(writes[0][1:], (1, 0x16))
        self.assertEqual(writes[1][1:], (2, 0x2D))
        self.assertEqual(writes[-1][1:], (0, 0x1E))

    def test_no_change_near_a_reference_edge(self):
        writes = loop.preset_writes(band=9, code=20, preset_edge=loop.WHOLE_PRESET_EDGE)
        for name, line in self.sources(writes).items():
            if name == "vrst_n":
                continue
            values = [float(word) for word in line[line.index("pwl(") + 4: line.rindex(")")].split()]
            for t in values[::2][1:]:
                phase = (t - loop.REFERENCE_START) % loop.PERIOD / loop.PERIOD
                self.assertGreater(min(phase, 1 - phase), 0.25, f"{name} changes at {t:.4e} s")

    def test_preset_before_the_other_writes_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.preset_writes(band=1, code=2, preset_edge=4)


class FirstPair(unittest.TestCase):
    def test_fdiv_leads_the_first_reference_edge_after_the_enable(self):
        phase = loop.phase_of_first_pair(400e-12, 6)
        first_reference = loop.edge_time(6) + loop.PERIOD
        # osc_model's fdiv rises where fnom t / 32 + phase is whole
        cycles = first_reference / loop.PERIOD + phase
        lead = (round(cycles) - cycles) * loop.PERIOD
        self.assertAlmostEqual(-lead, 400e-12, delta=1e-15)
        self.assertNotAlmostEqual(loop.phase_of_first_pair(200e-12, 6), phase)


class Sessions(unittest.TestCase):
    DECK = """* session
v1 a 0 pulse(0 1 1n 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.save v(a) v(b)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""

    def test_advances_from_stop_to_stop(self):
        with tempfile.TemporaryDirectory() as folder:
            session = loop.Session(self.DECK, folder, "run", 20e-9, "10p")
            session.advance(5e-9)
            early = session.write("early", ["v(a)", "v(b)"])
            session.advance(12e-9)
            late = session.write("late", ["v(a)", "v(b)"])
            log = session.close()
            self.assertIn(spice.DONE, log)
            self.assertAlmostEqual(early["time"][-1], 5e-9, delta=20e-12)
            self.assertAlmostEqual(late["time"][-1], 12e-9, delta=20e-12)
            self.assertEqual(late["time"][: len(early["time"])], early["time"])

    def test_going_back_or_past_the_end_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            session = loop.Session(self.DECK, folder, "run", 20e-9, "10p")
            try:
                session.advance(5e-9)
                with self.assertRaises(loop.LoopError):
                    session.advance(4e-9)
                with self.assertRaises(loop.LoopError):
                    session.advance(25e-9)
            finally:
                session.abandon()

    def test_an_error_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            session = loop.Session(self.DECK, folder, "run", 20e-9, "10p")
            session.advance(5e-9)
            session.send("echo error: a measure failed")
            with self.assertRaises(spice.SimulationError):
                session.close()

    def test_a_dead_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            session = loop.Session(self.DECK, folder, "run", 20e-9, "10p")
            with self.assertRaises(spice.SimulationError):
                session.send("quit")
            session.abandon()

    def test_stop_lines_pass_only_after_a_stop(self):
        stopped = "1 : condition met: stop  when time = 5e-09\ndoAnalyses: pause requested\nsimulation interrupted\n"
        loop.check_log(stopped + spice.DONE, "run.sp", 1)
        with self.assertRaises(spice.SimulationError):
            loop.check_log(stopped + spice.DONE, "run.sp", 2)
        with self.assertRaises(spice.SimulationError):
            loop.check_log("simulation interrupted\n" + spice.DONE, "run.sp", 0)
        with self.assertRaises(spice.SimulationError):
            loop.check_log(stopped, "run.sp", 1)


class ReferenceShift(unittest.TestCase):
    def plan(self, shift):
        probe = loop.REFERENCE_START + 14.5 * loop.PERIOD
        fdiv_last = 45.1e-9
        reference_last = fdiv_last + loop.CHECK_START_ERROR - shift
        return probe, fdiv_last, loop.shift_plan(probe, fdiv_last, reference_last, loop.CHECK_START_ERROR)

    def test_edges_follow_fdiv_by_the_error(self):
        for wanted in (-1.2e-9, -0.3e-9, 0.25e-9, 1.5e-9):
            probe, fdiv_last, (shift, moves) = self.plan(wanted)
            self.assertAlmostEqual(shift, wanted, delta=1e-15)
            # the source ends delayed by the whole shift, in two equal moves
            first = (moves[0][1] - loop.REFERENCE_START) % loop.PERIOD
            total = (moves[1][1] - loop.REFERENCE_START) % loop.PERIOD
            self.assertAlmostEqual(first, (wanted / 2) % loop.PERIOD, delta=1e-15)
            self.assertAlmostEqual(total, wanted % loop.PERIOD, delta=1e-15)
        # a reference edge that already follows fdiv by the error is left alone
        shift, _ = loop.shift_plan(50e-9, 45e-9, 45e-9 + loop.CHECK_START_ERROR - 2 * loop.PERIOD,
                                   loop.CHECK_START_ERROR)
        self.assertAlmostEqual(shift, 0.0, delta=1e-15)

    def test_moves_come_after_the_probe_while_the_source_is_low(self):
        for wanted in (-1.6e-9, -0.8e-9, 0.0, 0.6e-9, 1.59e-9):
            probe, _, (shift, moves) = self.plan(wanted)
            self.assertEqual(len(moves), 2)
            self.assertGreater(moves[0][0], probe)
            self.assertGreater(moves[1][0], moves[0][0])
            delay = loop.REFERENCE_START
            for instant, new in moves:
                for offset in (-0.3e-9, 0.0, 0.3e-9):
                    self.assertEqual(loop.reference_level(instant + offset, delay), 0)
                    self.assertEqual(loop.reference_level(instant + offset, new), 0)
                delay = new

    def test_level_of_the_source(self):
        self.assertEqual(loop.reference_level(loop.REFERENCE_START + 1e-9, loop.REFERENCE_START), 1)
        self.assertEqual(loop.reference_level(loop.REFERENCE_START + 2.5e-9, loop.REFERENCE_START), 0)


class TankSpans(unittest.TestCase):
    def test_spans_and_too_few(self):
        edges = [k * 1e-10 for k in range(100)]
        spans = loop.tank_spans(edges, 1e-9, 5e-9)
        self.assertEqual(len(spans), 5)
        for span in spans:
            self.assertAlmostEqual(span, loop.TANK_SPAN * 1e-10, delta=1e-18)
        with self.assertRaises(loop.LoopError):
            loop.tank_spans(edges, 1e-9, 2e-9)


class SettlingReadings(unittest.TestCase):
    def table(self, cycles, amplitude, tau):
        """Reference and fdiv sine waves, the error decaying from amplitude, the PFD enabled at 5 ns."""
        period = loop.PERIOD
        time, reference, feedback, enable = [], [], [], []
        for k in range(cycles * 64):
            t = k * period / 64
            time.append(t)
            enable.append(1.2 if t > 5e-9 else 0.0)
            reference.append(0.6 + 0.6 * math.sin(2 * math.pi * t / period))
            error = amplitude * math.exp(-t / tau)
            feedback.append(0.6 + 0.6 * math.sin(2 * math.pi * (t + error) / period))
        return {"time": time, "v(ref_int)": reference, "v(fdiv)": feedback, "v(enable)": enable}

    def test_decayed_error_reads_as_settled(self):
        _, pairs, fit = loop.settled(self.table(200, 300e-12, 30e-9), 1.2)
        self.assertGreater(pairs[0][1], 0)
        self.assertLess(abs(fit[1]), loop.SETTLED)
        self.assertIsNone(loop.next_look(1e-6, 1.5e-6, fit, 1))
        # settled, but the logic has not asserted lock yet
        self.assertAlmostEqual(loop.next_look(1e-6, 1.5e-6, fit, 0), 1e-6 + loop.LOCK_CYCLES * loop.PERIOD, delta=1e-15)

    def test_slow_error_asks_for_another_reading(self):
        _, _, fit = loop.settled(self.table(200, 300e-12, 400e-9), 1.2)
        self.assertGreater(abs(fit[1]), loop.SETTLED)
        self.assertAlmostEqual(loop.next_look(1e-6, 1.5e-6, fit, 1), 1e-6 + loop.LOCK_CYCLES * loop.PERIOD, delta=1e-15)
        self.assertAlmostEqual(loop.next_look(1.49e-6, 1.5e-6, fit, 1), 1.5e-6, delta=1e-15)
        self.assertIsNone(loop.next_look(1.5e-6, 1.5e-6, fit, 0))

    def test_too_few_cycles_give_no_fit(self):
        _, pairs, fit = loop.settled(self.table(60, 300e-12, 30e-9), 1.2)
        self.assertIsNone(fit)
        self.assertIsNotNone(loop.next_look(1e-6, 1.5e-6, fit, 1))

    def test_lock_must_rise_and_stay(self):
        time = [k * 1e-9 for k in range(10)]
        for levels, expected in (([0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2], 1),
                                 ([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2], 0),
                                 ([0, 0, 0, 0, 0, 0, 0, 0, 0, 0], 0),
                                 ([0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 0, 0], 0)):
            self.assertEqual(loop.held_lock({"time": time, "v(lock)": levels}, 1.2), expected)


class WholeStart(unittest.TestCase):
    class FakeSession:
        failing = {}

        def __init__(self, deck, folder, name, stop, step):
            self.deck = deck
            self.log_path = os.path.join(folder, name + ".log")
            with open(self.log_path, "w") as handle:
                handle.write(deck)

        def advance(self, until):
            pass

        def write(self, name, vectors):
            if self.deck in self.failing:
                raise spice.SimulationError("not written")
            return {"deck": self.deck}

        def quit(self):
            return self.failing[self.deck]

        def abandon(self):
            pass

    def start(self, failing):
        self.FakeSession.failing = failing
        original = loop.Session
        loop.Session = self.FakeSession
        try:
            with tempfile.TemporaryDirectory() as folder:
                session, table = loop.whole_start({}, lambda kick: f"kick {kick}", folder, "check", 1e-6, 1e-9, [])
                return table["deck"], sorted(os.listdir(folder))
        finally:
            loop.Session = original

    def test_a_failed_operating_point_is_retried_with_the_next_kick(self):
        failed = "Error: The operating point could not be simulated successfully."
        deck, files = self.start({"kick 0.05": failed})
        self.assertEqual(deck, f"kick {loop.TANK_KICKS[1]}")
        self.assertIn("check_kick0.05.log", files)
        self.assertEqual(self.start({})[0], f"kick {loop.TANK_KICKS[0]}")

    def test_other_failures_and_no_kick_left_fail(self):
        with self.assertRaises(spice.SimulationError):
            self.start({"kick 0.05": "Error: singular matrix"})
        with self.assertRaises(loop.LoopError):
            self.start({f"kick {kick}": "Transient op failed" for kick in loop.TANK_KICKS})


class Edges(unittest.TestCase):
    def table(self, enable):
        time = [k * 1e-10 for k in range(200)]
        return {"time": time, "v(enable)": enable(time),
                "v(ref)": [1.2 if (t % 3.2e-9) > 1.6e-9 else 0.0 for t in time]}

    def test_enable_must_rise_once(self):
        table = self.table(lambda time: [1.2 if t > 5e-9 else 0.0 for t in time])
        self.assertAlmostEqual(loop.enable_time(table, "v(enable)", 1.2), 5.05e-9, delta=1e-12)
        twice = self.table(lambda time: [1.2 if 5e-9 < t < 8e-9 or t > 12e-9 else 0.0 for t in time])
        with self.assertRaises(loop.LoopError):
            loop.enable_time(twice, "v(enable)", 1.2)
        never = self.table(lambda time: [0.0 for t in time])
        with self.assertRaises(loop.LoopError):
            loop.enable_time(never, "v(enable)", 1.2)


if __name__ == "__main__":
    unittest.main()


class CodeBits(unittest.TestCase):
    def test_bits_in_order_with_their_source_resistance(self):
        text = decks.code_bits("icp", 0b10010, 5)
        self.assertIn("vicp1 icp1_src 0 {vdd}\nricp1 icp1_src icp1 100\n", text)
        self.assertIn("vicp4 icp4_src 0 {vdd}\n", text)
        self.assertIn("vicp0 icp0_src 0 {0}\n", text)
        self.assertIn("vicp3 icp3_src 0 {0}\n", text)
        self.assertEqual(text.count("\nr"), 5)

    def test_a_code_that_does_not_fit_fails(self):
        with self.assertRaises(ValueError):
            decks.code_bits("icp", 32, 5)
        with self.assertRaises(ValueError):
            decks.code_bits("force", -1, 2)


class CheckDeck(unittest.TestCase):
    corner = {"vdd": 1.2}

    @staticmethod
    def lines(text):
        return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and not line.startswith("*")}

    def test_each_bit_drives_its_own_buffer_and_core_pin(self):
        band, code = 0b0101, 0b10011
        devices = self.lines(loop.control_lines(self.corner, band, code, 20e-9))
        expected = {f"band{bit}": band >> bit & 1 for bit in range(4)}
        expected.update({f"icp{bit}": code >> bit & 1 for bit in range(5)})
        expected.update({"force1": 0, "force0": 0, "out5g_en": 1, "out2g5_en": 1})
        for pin, level in expected.items():
            self.assertEqual(devices[f"v{pin}"], [f"{pin}_source", "0", f"{level * 1.2:g}"], pin)
            self.assertEqual(devices[f"r{pin}"], [f"{pin}_source", f"{pin}_in", "100"], pin)
            buffer = devices[f"xb_{pin}"]
            self.assertEqual(buffer[1:], [f"{pin}_in", "vdd", "0", "sg13g2_buf_1"], pin)
            if pin in loop.CODE_LINES:
                self.assertEqual(devices[f"xrb_{pin}"], [buffer[0], pin, "Rparasitic", "r=10"], pin)
            else:
                self.assertEqual(buffer[0], pin)
        self.assertEqual(devices["xb_enable"], ["enable", "enable_in", "vdd", "0", "sg13g2_buf_1"])

    def test_enable_rises_once_with_a_real_edge(self):
        devices = self.lines(loop.control_lines(self.corner, 3, 7, 20e-9))
        source = " ".join(devices["venable"])
        values = [float(word) for word in source[source.index("pulse(") + 6: source.rindex(")")].split()]
        self.assertEqual(values[:2], [0, 1.2])
        self.assertAlmostEqual(values[2] + values[3] / 2, 20e-9, delta=1e-15)
        self.assertEqual(values[3], loop.CONTROL_EDGE)
        self.assertGreater(values[5], 1e-3)

    def test_core_pins_in_the_order_of_pll_core(self):
        with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "pll_core.spice")) as handle:
            text = handle.read().replace("\n+", " ")
        header = next(line for line in text.splitlines() if line.lower().startswith(".subckt pll_core"))
        ports = [word.replace("[", "").replace("]", "") for word in header.split()[2:]]
        instance = loop.core_instance().replace("\n+", " ").splitlines()[0].split()
        self.assertEqual(instance[-1], "pll_core")
        nodes = ["vss" if node == "0" else node for node in instance[1:-1]]
        self.assertEqual(nodes, ports)

    def test_codes_that_do_not_fit_fail(self):
        for band, code in ((16, 3), (-1, 3), (4, 32), (4, -1)):
            with self.assertRaises(loop.LoopError):
                loop.control_lines(self.corner, band, code, 20e-9)


class CheckTiming(unittest.TestCase):
    def test_moves_and_enable_come_before_the_first_compared_pair(self):
        probe = loop.check_probe()
        # ref_int's last edge before the probe, 60 ps behind its source
        reference_last = loop.REFERENCE_START + loop.REFERENCE_EDGE / 2 + (loop.CHECK_ENABLE_INDEX - 2) * loop.PERIOD + 60e-12
        for fdiv_last in [probe - k * 0.29e-9 for k in range(12)]:
            shift, moves, enable = loop.check_plan(probe, fdiv_last, reference_last)
            self.assertGreater(moves[0][0], probe)
            self.assertLess(moves[-1][0], enable - loop.PERIOD / 4)
            # the first ref_int edge after the enable comes half a period later, with fdiv ahead by the error
            first = reference_last + 3 * loop.PERIOD + shift
            self.assertAlmostEqual(first - enable, loop.PERIOD / 2 + 60e-12, delta=1e-15)
            cycles = (first - loop.CHECK_START_ERROR - fdiv_last) / loop.PERIOD
            self.assertAlmostEqual(cycles, round(cycles), delta=1e-9)
            self.assertGreater(first - loop.CHECK_START_ERROR - enable, 1e-9)
            self.assertAlmostEqual(loop.check_end(shift) - first, (loop.CHECK_CYCLES + 0.4) * loop.PERIOD - 110e-12,
                                   delta=1e-15)

    def test_the_run_is_short(self):
        self.assertLess(loop.check_end(loop.PERIOD / 2), 65e-9)
        self.assertGreater(loop.check_probe(), 10e-9)


class DividerDelay(unittest.TestCase):
    tank = [k * 100e-12 for k in range(400)]

    def test_delay_behind_every_32nd_tank_edge(self):
        feedback = [1.05e-9 + k * 3.2e-9 + 0.5e-12 * k for k in range(10)]
        delays = loop.divider_delays(self.tank, feedback)
        self.assertAlmostEqual(delays[0], 50e-12, delta=1e-18)
        self.assertAlmostEqual(delays[-1] - delays[0], 4.5e-12, delta=1e-18)

    def test_a_missing_tank_cycle_shows_as_a_period(self):
        feedback = [1.05e-9 + k * 3.2e-9 for k in range(5)] + [1.05e-9 + k * 3.2e-9 - 100e-12 for k in range(5, 10)]
        delays = loop.divider_delays(self.tank, feedback)
        self.assertAlmostEqual(delays[-1] - delays[0], -100e-12, delta=1e-18)

    def test_too_few_edges_fail(self):
        with self.assertRaises(loop.LoopError):
            loop.divider_delays(self.tank, [])
        with self.assertRaises(loop.LoopError):
            loop.divider_delays(self.tank, [0.0])
        with self.assertRaises(loop.LoopError):
            loop.divider_delays(self.tank, [39.0e-9, 42.2e-9])


class ReferenceMoves(unittest.TestCase):
    class Recorder:
        def __init__(self):
            self.calls = []

        def advance(self, until):
            self.calls.append(("advance", until))

        def send(self, *commands):
            self.calls.append(("send",) + commands)

    def test_each_move_is_made_at_its_time(self):
        session = self.Recorder()
        loop.move_reference(session, 1.2, [(10e-9, 0.7e-9), (13.2e-9, 0.9e-9)])
        self.assertEqual([call[0] for call in session.calls], ["advance", "send", "advance", "send"])
        self.assertEqual(session.calls[0][1], 10e-9)
        self.assertEqual(session.calls[2][1], 13.2e-9)
        words = session.calls[3][1].split()
        self.assertEqual(words[:3], ["alter", "@vref[pulse]", "="])
        self.assertAlmostEqual(float(words[6]), 0.9e-9, delta=1e-15)
        self.assertAlmostEqual(float(words[-2]), loop.PERIOD, delta=1e-15)
