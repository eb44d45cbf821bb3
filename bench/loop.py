#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

from metlc import decks, measure, spice

REFERENCE = 312.5e6
PERIOD = 1 / REFERENCE
RATIO = 32
TARGET = RATIO * REFERENCE
LABEL = "312p5"
LOCK_CYCLES = 32
FIT_CYCLES = 96
CHECK_CYCLES = 10
VMID = 0.575
SLICE_BAND = 8
SLICE_CODE = 16

# first reference edge; the reference buffer's divider is started so that clk_ctrl rises on it
REFERENCE_START = 0.5e-9
REFERENCE_EDGE = 100e-12

# fdiv leads at the first compared pair by these, so the enable, which follows a clk_ctrl
# edge by under a nanosecond, comes before both edges of that pair
SETTLE_START_ERROR = 400e-12
CHECK_START_ERROR = 175e-12
FULL_START_ERROR = 400e-12
PROBE_MARGIN = 20e-12

# a settled run has under this much transient left at the start of its lock window, and the
# first reading comes where the model has settled that far
SETTLED = 2e-12
MODEL_BAND = 2e-12
MODEL_STOP = 2.5e-6
# the settling run is first read where the model has settled, then every LOCK_CYCLES
# until it has settled too and the logic holds lock, for at most this long past the
# first reading
SETTLE_EXTRA = 0.6e-6
FULL_EXTRA = 0.8e-6

# oscillator settled at the enable
UNSETTLED_PPM = 1000
TANK_SETTLED = 5e-4
TANK_SPAN = 8

# tuning runs, read well after the oscillator has settled from its start (its frequency
# relaxes with a time constant near 2.5 ns); 10 to 20 ns read within 12 ppm of 15 to 30 ns
# in the tt and ss tuning runs of an earlier loop bench
TUNE_SPREAD = 0.06
TUNE_STOP = 20e-9
TUNE_SETTLED = 10e-9

# register writes: (clk_ctrl edge, address, data); edge 1 is the first, and the reset
# synchroniser releases the registers after edge 2. The band written on edge 3 reaches
# the bank on edge 4 and settles within about 7 ns. The windows follow on edge 5, because
# with the reset windows of 256 cycles the lock flag needs 3.3 us of steady phase, so the
# preset start comes on edge 6.
WHOLE_PRESET_EDGE = 6
WINDOWS = 0x96  # lock windows of 64 cycles, calibration window of 512
CONTROL = 0x1C  # auto_restart, out5g_en, out2g5_en as after reset
PRESET_START = 0x02


class LoopError(Exception):
    """The loop bench's runs do not show what they must."""


def cpu_minutes():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60


def report_minutes(name, wall_start, cpu_start):
    print(f"{name}_minutes = {(clock.time() - wall_start) / 60:.2f}")
    print(f"{name}_cpu_minutes = {cpu_minutes() - cpu_start:.2f}")


# MODEL STAGE

def model_stage(corner, folder):
    from model import stage

    return stage.run(corner, folder, emit=print)


def model_step(corner, result, band, code, vctrl0, vc1_0, phase0, folder, stop):
    from model import stage

    errors, rows = stage.phase_step(result["args"], band, code, vctrl0, vc1_0, phase0, folder,
                                    reference=REFERENCE, stop=stop, binary=result["binary"])
    return errors, rows


def model_error(transistor, model):
    from model import loop

    count = min(len(transistor), len(model))
    if count < CHECK_CYCLES:
        raise LoopError(f"only {count} cycles to compare with the model")
    return loop.model_error_pct(transistor[:count], model[:count])


# TUNING OF THE BEHAVIOURAL OSCILLATOR

TUNE_PROBES = ["tank_p", "tank_n", "xvco.tail_gate"]


def tuned(folder):
    """Frequency and mean tail gate voltage of a tuning run."""
    names = ["time", "v(tank_p)", "v(tank_n)", "v(xvco.tail_gate)"]
    time, tank_p, tank_n, gate = spice.read_table(os.path.join(folder, "wave.txt"), names)
    differential = [p - n for p, n in zip(tank_p, tank_n)]
    settled = [value for t, value in zip(time, gate) if t >= TUNE_SETTLED]
    return measure.frequency(time, differential, start=TUNE_SETTLED), sum(settled) / len(settled)


def tune(corner, band, vlock):
    """Parabola of frequency against tail gate voltage through three runs bracketing vlock."""
    decks.check_copies(corner, decks.TAIL_COPIES + decks.DIVIDER_COPIES)
    root = os.path.join(corner["folder"], "tuning")
    points = [vlock - TUNE_SPREAD, vlock, vlock + TUNE_SPREAD]
    jobs = []
    for v in points:
        title = f"tuning, band {band} at vctrl {v:.4f} V"
        deck = decks.oscillator_run(corner, band, v, TUNE_STOP, TUNE_PROBES, title)
        jobs.append((deck, os.path.join(root, f"v{v:.4f}"), "tune"))
    spice.run_all(jobs, spice.workers())
    curve = [(v,) + tuned(folder) for v, (_, folder, _) in zip(points, jobs)]
    frequencies = [f for _, f, _ in curve]
    if not frequencies[0] < TARGET < frequencies[-1]:
        raise LoopError(f"band {band}: {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz over "
                        f"{points[0]:.3f} to {points[-1]:.3f} V does not bracket the target")
    preset = measure.interpolate([(v, f) for v, f, _ in curve], TARGET)
    fit = measure.quadratic([(gate, f) for _, f, gate in curve])
    for v, f, gate in curve:
        print(f"tuning_{v * 1000:.0f}mv_ghz = {f / 1e9:.5f}")
    return {"preset": preset, "fit": fit, "curve": curve}


# DECK PIECES

def reference_source(corner):
    width = PERIOD / 2 - REFERENCE_EDGE
    return f"""* REFERENCE: 50 ohm source, 100 ps edges
vref ref_source 0 pulse(0 {corner['vdd']} {REFERENCE_START} {REFERENCE_EDGE} {REFERENCE_EDGE} {width} {PERIOD})
rref ref_source ref 50
"""


def edge_time(index):
    """Nominal time of clk_ctrl rising edge index (1 is the first)."""
    return REFERENCE_START + REFERENCE_EDGE / 2 + (index - 1) * 4 * PERIOD


def port_sources(corner, writes):
    """rst_n and the register port as 1.2 V signals through 100 ohm, each write held for one clk_ctrl period.

    Every change lies 1.5 reference periods before the edge that samples it, away from
    any reference rising edge.
    """
    vdd = corner["vdd"]
    edge = 50e-12
    windows = [(edge_time(index) - 1.5 * PERIOD, edge_time(index) + 2.5 * PERIOD, address, data)
               for index, address, data in writes]
    for (_, end, _, _), (start, _, _, _) in zip(windows, windows[1:]):
        if start < end - 1e-15:
            raise LoopError("register writes overlap")

    def pwl(levels):
        points = [(0.0, levels[0][2])]
        for start, end, value in levels[1:]:
            before = points[-1][1]
            if value != before:
                points += [(start, before), (start + edge, value)]
        return " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)

    def signal(name, node, bit_of):
        levels = [(0.0, 0.0, 0)]
        cursor = 0.0
        for start, end, address, data in windows:
            if start > cursor + 1e-15:
                levels.append((cursor, start, 0))
            levels.append((start, end, bit_of(address, data)))
            cursor = end
        levels.append((cursor, cursor, 0))
        return f"v{name} {name}_source 0 pwl({pwl(levels)})\nr{name} {name}_source {node} 100\n"

    text = f"""* RESET AND REGISTER PORT
vrst_n rst_n_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 0.3n 0 0.35n {vdd})
rrst_n rst_n_source rst_n 100
"""
    text += signal("reg_we", "reg_we", lambda address, data: 1)
    for bit in range(3):
        text += signal(f"reg_addr{bit}", f"reg_addr{bit}", lambda address, data, bit=bit: address >> bit & 1)
    for bit in range(8):
        text += signal(f"reg_wdata{bit}", f"reg_wdata{bit}", lambda address, data, bit=bit: data >> bit & 1)
    return text


def preset_writes(band, code, windows=None, preset_edge=None):
    """Band and pump overrides, optionally the windows, then the preset start.

    The logic drives band 0 from reset and the written band from edge 4, so a run on the
    schematic oscillator holds the preset start back until the bank has settled.
    """
    writes = [(3, 1, 0x10 | band), (4, 2, 0x20 | code)]
    if windows is not None:
        writes.append((5, 3, windows))
    edge = preset_edge or writes[-1][0] + 1
    if edge <= writes[-1][0]:
        raise LoopError(f"the preset start cannot come on edge {edge}, before the other writes")
    writes.append((edge, 0, CONTROL | PRESET_START))
    return writes


def control_section(vectors):
    """Saved vectors and run settings; the bench drives the transient through a Session."""
    return f""".save {' '.join(vectors)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
.endc
.end
"""


def shift_plan(probe, fdiv_last, reference_last, error):
    """Reference delay moves that make the reference edges follow fdiv's by error.

    The shift is made in two halves, each at the middle of the span in which the source
    is low both before and after the move, so no reference pulse is cut short or doubled.
    Returns the shift and a list of (time, new delay) after probe.
    """
    wanted = fdiv_last + error - reference_last
    shift = wanted - PERIOD * round(wanted / PERIOD)
    half = shift / 2
    middle = 0.75 * PERIOD + REFERENCE_EDGE / 2
    moves = []
    delay = REFERENCE_START
    index = math.ceil((probe + PROBE_MARGIN - delay - middle - half / 2) / PERIOD)
    for _ in range(2):
        moves.append((delay + index * PERIOD + middle + half / 2, (delay + half) % PERIOD))
        delay += half
        index += 1
    return shift, moves


def reference_level(time, delay):
    """1 where the reference pulse source with this delay is above zero, else 0."""
    phase = (time - delay) % PERIOD
    return 0 if phase >= PERIOD / 2 + REFERENCE_EDGE else 1


# SETTLING RUN: behavioural oscillator and dividers, the rest schematic, logic in d_cosim

SETTLE_VECTORS = ["v(ref_int)", "v(fdiv)", "v(vctrl)", "v(vc1)", "v(up)", "v(dn)", "v(enable)", "v(lock)",
                  "v(xosc.tail_gate)", "v(itail_ref)", "v(band3)", "v(band2)", "v(band1)", "v(band0)"]


def divider_start(prefix, vdd):
    """Initial state of the reference buffer's divide-by-4 (q1 high, clk_ctrl low) so that clk_ctrl rises on the first reference edge.

    The kit flip-flop's output follows its slave latch, so the latch's two nodes are set
    rather than the output.
    """
    return (f"+ v({prefix}x1.net5)={vdd} v({prefix}x1.net2)=0 v({prefix}x2.net5)=0 v({prefix}x2.net2)={vdd}\n")


def logic_instance(vss):
    return f"""xlogic rst_n clk_ctrl fdiv q1 q0 reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ enable force1 force0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0
+ out5g_en out2g5_en lock cal_fail
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ vdd {vss} metlc_control
"""


def phase_of_first_pair(error, enable_edge):
    """phase0 of osc_model that puts fdiv error ahead of the first reference edge after enable_edge."""
    # the divider model's buffer and the reference buffer add about the same delay
    first_reference = REFERENCE_START + REFERENCE_EDGE / 2 + (round((edge_time(enable_edge) - REFERENCE_START) / PERIOD) + 1) * PERIOD
    return (-(first_reference - error) / PERIOD) % 1.0


def settling_deck(corner, tuning, band, code):
    f0, k1, k2, v0 = tuning["fit"]
    writes = preset_writes(band, code, WINDOWS)
    phase0 = phase_of_first_pair(SETTLE_START_ERROR, writes[-1][0])
    loads = "".join(f"xw_{name} {node} 0 cparasitic c=10f\n" for name, node in
                    [("band3", "band3"), ("band2", "band2"), ("band1", "band1"), ("band0", "band0"),
                     ("en5", "out5g_en"), ("en25", "out2g5_en"), ("lock", "lock"), ("fail", "cal_fail")])
    return decks.head("metlc loop settling run: oscillator and dividers behavioural, fitted at this corner", corner) + f"""
.include "{corner['root']}/spice/osc_model.spice"
.include "{corner['root']}/spice/pll_core.spice"
.include "{corner['root']}/spice/metlc.spice"
""" + decks.supplies(corner) + reference_source(corner) + port_sources(corner, writes) + """
* LOOP
""" + decks.BIAS_LINE + f"""xrefbuf ref ref_int clk_ctrl vdd 0 refbuf
xpfd ref_int fdiv enable up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b icp4 icp3 icp2 icp1 icp0 force1 force0 ib_cp vmid vctrl vc1 vdd 0 cp
xlpf vctrl vc1 0 lpf
xv2i vctrl ib_v2i itail_ref vdd 0 v2i
xosc itail_ref fdiv q1 q0 vdd 0 osc_model f0={f0} v0={v0} k1={k1} k2={k2} fnom={TARGET} phase0={phase0}

* LOGIC AND ITS LOADS
""" + logic_instance("0") + loads + f"""
.ic v(vctrl)={tuning['preset']} v(vc1)={tuning['preset']} v(xosc.excess)=0
""" + divider_start("xrefbuf.", corner["vdd"]) + control_section(SETTLE_VECTORS)


# WHOLE DECK THROUGH METLC

# samplers and wires on the macro's output pins, and clk_ctrl's wire
PIN_LOADS = """xs5 out5g_p out5g_n 0 sampler
xs25 out2g5_p out2g5_n 0 sampler
xw5p out5g_p 0 cparasitic c=20f
xw5n out5g_n 0 cparasitic c=20f
xw25p out2g5_p 0 cparasitic c=20f
xw25n out2g5_n 0 cparasitic c=20f
xwclk clk_ctrl 0 cparasitic c=20f
"""


def macro_instance():
    return """xmacro vdd vdd_osc 0 ref rst_n out5g_p out5g_n out2g5_p out2g5_n lock cal_fail
+ reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_we reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 clk_ctrl metlc

* LOADS
""" + PIN_LOADS + """xwlock lock 0 cparasitic c=10f
xwfail cal_fail 0 cparasitic c=10f
"""


# The tank starts off balance by twice the kick. The whole deck's operating point with the
# tank held there fails now and then (VBIC trouble in the oscillator core) for one kick and
# converges for its neighbours: at tt it failed with 0.05 V at vctrl 0.5610 V and with 0.1 V
# at 0.575 V. A start whose operating point fails is made again with the next kick.
TANK_KICKS = [0.05, 0.04, 0.06, 0.075, 0.1]
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated")

WHOLE_VECTORS = ["v(xmacro.xcore.ref_int)", "v(xmacro.fdiv)", "v(xmacro.xcore.vctrl)", "v(xmacro.xcore.vc1)",
                 "v(xmacro.xcore.up)", "v(xmacro.xcore.dn)", "v(xmacro.enable)", "v(lock)",
                 "v(xmacro.xcore.xvco.tail_gate)", "v(xmacro.xcore.itail_ref)",
                 "v(xmacro.xcore.tank_p)", "v(xmacro.xcore.tank_n)", "i(vdd)", "i(vdd_osc)"]


def whole_deck(corner, band, code, vctrl, vc1, title, kick):
    writes = preset_writes(band, code, WINDOWS, preset_edge=WHOLE_PRESET_EDGE)
    return decks.head(title, corner) + f"""
.include "{corner['root']}/spice/pll_core.spice"
.include "{corner['root']}/spice/metlc.spice"
.include "{corner['root']}/spice/sampler.spice"
""" + decks.supplies(corner) + reference_source(corner) + port_sources(corner, writes) + macro_instance() + f"""
.ic v(xmacro.xcore.vctrl)={vctrl} v(xmacro.xcore.vc1)={vc1}
+ v(xmacro.xcore.tank_p)={corner['vdd_osc'] + kick} v(xmacro.xcore.tank_n)={corner['vdd_osc'] - kick}
""" + divider_start("xmacro.xcore.xrefbuf.", corner["vdd"]) + control_section(WHOLE_VECTORS)


# CHECK RUN DECK: the core alone on transistors, its control lines from sources through kit buffers

CONTROL_EDGE = 50e-12
# The enable follows reference edge 8. The tank settles within about 10 ns of the start, but
# the dividers' AC-coupled stages, the CML to CMOS converter most, move fdiv by about 15 ps
# (tt) to 33 ps (ss) with a time constant of 3 to 5 ns. The reference shift can bring the
# enable up to half a period earlier, so edge 7 left 1.2 ps of move a period at ss.
CHECK_ENABLE_INDEX = 8
# the dividers' delay behind the tank moves by under this much in the last fdiv period before
# the enable. Each period's move is about half the one before, so less is still to come.
DIVIDER_SETTLED = 1e-12
CODE_LINES = ["icp4", "icp3", "icp2", "icp1", "icp0", "band3", "band2", "band1", "band0"]
CHECK_PINS = ["enable", "force1", "force0"] + CODE_LINES + ["out5g_en", "out2g5_en"]

CHECK_VECTORS = ["v(xcore.ref_int)", "v(fdiv)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(xcore.up)", "v(xcore.dn)",
                 "v(enable)", "v(xcore.xvco.tail_gate)", "v(xcore.itail_ref)", "v(xcore.tank_p)", "v(xcore.tank_n)",
                 "i(vdd)", "i(vdd_osc)"]


def control_levels(band, code):
    """Levels of the core's held control pins after a preset start, by pin name."""
    if not 0 <= band < 16:
        raise LoopError(f"band {band} is not a 4-bit code")
    if not 0 <= code < 32:
        raise LoopError(f"pump code {code} is not a 5-bit code")
    levels = {"force1": 0, "force0": 0, "out5g_en": 1, "out2g5_en": 1}
    levels.update({f"icp{bit}": code >> bit & 1 for bit in range(5)})
    levels.update({f"band{bit}": band >> bit & 1 for bit in range(4)})
    return levels


def control_lines(corner, band, code, enable_at):
    """Every control pin of the core from a 100 ohm source through a kit buffer.

    The enable rises at enable_at and every other line holds its level from the start.
    The code lines reach the core through the 10 ohm wire the macro gives them, and the
    other buffers drive their pins directly, as in the macro.
    """
    vdd = corner["vdd"]
    levels = control_levels(band, code)
    text = "* CONTROL LINES\n"
    for pin in CHECK_PINS:
        if pin == "enable":
            text += (f"venable enable_source 0 pulse(0 {vdd} {enable_at - CONTROL_EDGE / 2:.6e} {CONTROL_EDGE} "
                     f"{CONTROL_EDGE} 1 2)\n")
        else:
            text += f"v{pin} {pin}_source 0 {levels[pin] * vdd:g}\n"
        text += f"r{pin} {pin}_source {pin}_in 100\n"
        if pin in CODE_LINES:
            text += f"xb_{pin} b_{pin} {pin}_in vdd 0 sg13g2_buf_1\nxrb_{pin} b_{pin} {pin} Rparasitic r=10\n"
        else:
            text += f"xb_{pin} {pin} {pin}_in vdd 0 sg13g2_buf_1\n"
    return text


def core_instance():
    return """xcore ref enable force1 force0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 out5g_en out2g5_en
+ out5g_p out5g_n out2g5_p out2g5_n clk_ctrl fdiv q1 q0 vdd vdd_osc 0 pll_core

* LOADS
* the logic's inputs, with their wires
xrw_clk clk_ctrl i_clk Rparasitic r=10
xc_clk i_clk 0 cparasitic c=50f
xrw_fdiv fdiv i_fdiv Rparasitic r=10
xc_fdiv i_fdiv 0 cparasitic c=20f
xrw_q1 q1 i_q1 Rparasitic r=10
xc_q1 i_q1 0 cparasitic c=10f
xrw_q0 q0 i_q0 Rparasitic r=10
xc_q0 i_q0 0 cparasitic c=10f
* the macro's pins
""" + PIN_LOADS


def check_deck(corner, band, code, vctrl, vc1, enable_at, kick, title):
    return decks.head(title, corner) + f"""
.include "{corner['root']}/spice/pll_core.spice"
.include "{corner['root']}/spice/sampler.spice"
""" + decks.supplies(corner) + reference_source(corner) + control_lines(corner, band, code, enable_at) + """
* CORE
""" + core_instance() + f"""
.ic v(xcore.vctrl)={vctrl} v(xcore.vc1)={vc1}
+ v(xcore.tank_p)={corner['vdd_osc'] + kick} v(xcore.tank_n)={corner['vdd_osc'] - kick}
""" + divider_start("xcore.xrefbuf.", corner["vdd"]) + control_section(CHECK_VECTORS)


def check_probe():
    """Half a period after the reference edge two before the one the enable follows."""
    return REFERENCE_START + (CHECK_ENABLE_INDEX - 1.5) * PERIOD


def check_enable(shift):
    """Halfway between reference edge CHECK_ENABLE_INDEX (0 the first) and the next, after the reference has moved by shift."""
    return REFERENCE_START + REFERENCE_EDGE / 2 + (CHECK_ENABLE_INDEX + 0.5) * PERIOD + shift


def check_end(shift):
    """Just after the reference edge that closes CHECK_CYCLES compared periods."""
    return REFERENCE_START + (CHECK_ENABLE_INDEX + 1 + CHECK_CYCLES) * PERIOD + shift + 0.4 * PERIOD


def check_plan(probe, fdiv_last, reference_last):
    """Reference shift, its moves and the enable time that give fdiv CHECK_START_ERROR of lead at the first compared pair."""
    shift, moves = shift_plan(probe, fdiv_last, reference_last, CHECK_START_ERROR)
    enable = check_enable(shift)
    if moves[0][0] <= probe or moves[-1][0] > enable - PERIOD / 4:
        raise LoopError("the reference moves before the probe or after the enable")
    return shift, moves, enable


def divider_delays(tank_edges, feedback_edges):
    """Delay of each fdiv edge behind every RATIO-th tank edge, counted from the last one before the first fdiv edge.

    A period that does not hold RATIO tank cycles shows as a jump of one tank period.
    """
    if not feedback_edges:
        raise LoopError("no fdiv edge to time against the tank")
    earlier = [index for index, t in enumerate(tank_edges) if t < feedback_edges[0]]
    if not earlier:
        raise LoopError("no tank edge before the first fdiv edge")
    anchor = earlier[-1]
    if anchor + RATIO * (len(feedback_edges) - 1) >= len(tank_edges):
        raise LoopError("the tank edges end before the last fdiv edge")
    return [t - tank_edges[anchor + RATIO * index] for index, t in enumerate(feedback_edges)]


def reference_index(enable_edge):
    """Index of the reference edge (0 the first) that makes clk_ctrl edge enable_edge."""
    return 4 * (enable_edge - 1)


def whole_start(corner, deck, folder, name, stop, first, vectors):
    """A Session of the whole deck run to first, with vectors read there.

    deck(kick) gives the deck for a kick. A start whose operating point fails keeps its
    log under the kick's name and is made again with the next kick.
    """
    for kick in TANK_KICKS:
        session = Session(deck(kick), folder, name, stop, "2p")
        try:
            session.advance(first)
            table = session.write(name + "_start", vectors)
            print(f"tank_kick_v = {kick}")
            return session, table
        except spice.SimulationError:
            log = session.quit()
            if not OP_FAILED.search(log):
                raise
            os.replace(session.log_path, os.path.join(folder, f"{name}_kick{kick}.log"))
        except BaseException:
            session.abandon()
            raise
    raise LoopError(f"the whole deck's operating point failed with every tank kick of {TANK_KICKS} V")


PROBE_VECTORS = ["v(xmacro.fdiv)", "v(xmacro.xcore.ref_int)"]
WHOLE_LOOK_VECTORS = ["v(xmacro.xcore.ref_int)", "v(xmacro.fdiv)", "v(xmacro.enable)", "v(lock)"]


def probe_time(enable_edge):
    """Half a period after the reference edge two before the enabling one, well after the bank has settled."""
    return REFERENCE_START + (reference_index(enable_edge) - 1.5) * PERIOD


def align_reference(session, table, corner, enable_edge, error):
    """Delays the reference so that the first compared pair after the enable has fdiv error ahead.

    table holds fdiv and ref_int up to the probe time, and both moves come before the enabling edge.
    """
    first = reference_index(enable_edge)
    probe = probe_time(enable_edge)
    vdd = corner["vdd"]
    fdiv = rising(table, "v(xmacro.fdiv)", vdd)
    reference = rising(table, "v(xmacro.xcore.ref_int)", vdd)
    if not fdiv or not reference:
        raise LoopError(f"no fdiv or ref_int edge before {probe * 1e9:.2f} ns")
    shift, moves = shift_plan(probe, fdiv[-1], reference[-1], error)
    if moves[-1][0] > REFERENCE_START + first * PERIOD + shift:
        raise LoopError("the reference moves after the enabling edge")
    move_reference(session, vdd, moves)
    print(f"reference_shift_ps = {shift * 1e12:.2f}")
    return shift


def move_reference(session, vdd, moves):
    """Runs to each (time, delay) of moves and gives the reference source that delay there."""
    width = PERIOD / 2 - REFERENCE_EDGE
    for instant, delay in moves:
        session.advance(instant)
        session.send(f"alter @vref[pulse] = [ 0 {vdd} {delay:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} {width} {PERIOD} ]")


# RUNS

def build_logic(corner, folder):
    """metlc_logic.so from the cosim shell and the RTL, compiled in the run's own folder."""
    os.makedirs(folder, exist_ok=True)
    sources = [os.path.join(corner["root"], "spice", "metlc_logic.v")]
    rtl = os.path.join(corner["root"], "rtl")
    if not os.path.isdir(rtl):
        raise LoopError("rtl/ is missing")
    sources += sorted(os.path.join(rtl, name) for name in os.listdir(rtl) if name.endswith(".sv"))
    for path in sources:
        if not os.path.isfile(path):
            raise LoopError(f"{path} is missing")
    # one make job and no compiler cache, so the build shares nothing with another
    environment = dict(os.environ, MAKEFLAGS="-j1", OBJCACHE="", CCACHE_DISABLE="1")
    environment.pop("MAKELEVEL", None)
    result = subprocess.run(["ngspice", "--", "vlnggen"] + sources, cwd=folder, capture_output=True, text=True,
                            env=environment)
    with open(os.path.join(folder, "vlnggen.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    library = os.path.join(folder, "metlc_logic.so")
    if result.returncode != 0 or not os.path.isfile(library):
        raise LoopError(f"vlnggen did not build {library}; see vlnggen.log")


PAUSE = re.compile(r"condition met: stop")
# ngspice reports a stop with the last error message it stored, if any, in place of "pause
# requested": that can be the note of a time step it had cut and retried long before
PAUSED = re.compile(r"^(doAnalyses: (pause requested|Too many iterations without convergence)|"
                    r"tran simulation interrupted|simulation interrupted)$")
PROMPT = re.compile(r"^ngspice \d+ -> ")
FLAG = "step_done_"


def check_log(log, path, stops):
    """Fails on any error line of an ngspice log, except the lines that report a stop right after one."""
    seen = 0
    after_stop = False
    for line in log.splitlines():
        text = PROMPT.sub("", line.strip())
        if not text:
            continue
        if PAUSE.search(text):
            seen += 1
            after_stop = True
            continue
        if after_stop and PAUSED.match(text):
            continue
        after_stop = False
        if spice.FAILURE.search(text):
            raise spice.SimulationError(f"{path}: {text}")
    if seen != stops:
        raise spice.SimulationError(f"{path}: {seen} stops, expected {stops}")
    if spice.DONE not in log:
        raise spice.SimulationError(f"{path}: the deck did not finish")


class Session:
    """One transient in ngspice's pipe mode, advanced by the bench from stop to stop.

    Each batch of commands ends with a shell command that leaves a flag file, which
    the bench waits for, because ngspice buffers what it prints into a pipe.
    """

    def __init__(self, deck, folder, name, stop, step):
        os.makedirs(folder, exist_ok=True)
        for entry in os.listdir(folder):
            if entry.startswith(FLAG):
                os.remove(os.path.join(folder, entry))
        self.folder = folder
        self.path = os.path.join(folder, name + ".sp")
        with open(self.path, "w") as handle:
            handle.write(deck)
        self.log_path = os.path.join(folder, name + ".log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", name + ".sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.run = f"tran 1p {stop:.6e} 0 {step}"
        self.stop = stop
        self.time = 0.0
        self.stops = 0
        self.batches = 0

    def send(self, *commands):
        self.batches += 1
        flag = f"{FLAG}{self.batches}"
        try:
            self.process.stdin.write("\n".join(commands + (f"shell touch {flag}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        while not os.path.exists(os.path.join(self.folder, flag)):
            if self.process.poll() is not None:
                self.log.close()
                raise spice.SimulationError(f"{self.path}: ngspice ended with {self.process.returncode} "
                                            f"before '{commands[-1]}' was done")
            clock.sleep(0.2)

    def advance(self, until):
        """Runs on to until, which must lie before the transient's own stop."""
        if not self.time < until < self.stop:
            raise LoopError(f"cannot advance from {self.time:.4e} to {until:.4e} s in a run to {self.stop:.4e} s")
        self.send(f"stop when time = {until:.9e}", "resume" if self.time else self.run)
        self.time = until
        self.stops += 1

    def write(self, name, vectors):
        self.send(f"wrdata {name}.txt {' '.join(vectors)}")
        return read_run(self.folder, name, vectors)

    def cpu_seconds(self):
        """CPU time of the running ngspice, which the bench's own count of ended children does not hold yet."""
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        """Ends the run and checks its log."""
        self.send(f'echo "{spice.DONE}"')
        log = self.quit()
        if self.process.returncode != 0:
            raise spice.SimulationError(f"{self.path}: ngspice exited with {self.process.returncode}")
        check_log(log, self.path, self.stops)
        return log

    def quit(self):
        """Ends ngspice without checks and returns its log."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()
        with open(self.log_path) as handle:
            return handle.read()

    def abandon(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.close()


def read_run(folder, name, vectors):
    columns = spice.read_table(os.path.join(folder, name + ".txt"), ["time"] + vectors)
    return dict(zip(["time"] + vectors, columns))


def rising(table, vector, vdd, after=None):
    edges = measure.crossings(table["time"], table[vector], vdd / 2, "rise")
    return [t for t in edges if after is None or t > after]


def enable_time(table, vector, vdd):
    edges = rising(table, vector, vdd)
    if len(edges) != 1:
        raise LoopError(f"the PFD enable rises {len(edges)} times, not once")
    return edges[0]


def compared_pairs(table, reference, feedback, vdd, enabled):
    """Phase errors of the reference edges after the enable, each with its nearest fdiv edge."""
    reference_edges = rising(table, reference, vdd, enabled)
    feedback_edges = rising(table, feedback, vdd)
    if not reference_edges:
        raise LoopError("no reference edge after the enable")
    return measure.phase_errors(reference_edges, feedback_edges, PERIOD)


def check_start(table, up, down, vctrl, vc1, vdd, enabled, expected):
    """The PFD must be quiet before its enable and the filter at its starting voltages."""
    for vector in (up, down):
        before = [v for t, v in zip(table["time"], table[vector]) if t < enabled]
        if max(before) > vdd / 2:
            raise LoopError(f"{vector} rose before the PFD enable")
    for vector, value in ((vctrl, expected[0]), (vc1, expected[1])):
        found = measure.value_at(table["time"], table[vector], enabled)
        if abs(found - value) > 2e-3:
            raise LoopError(f"{vector} is {found:.4f} V at the enable, not its starting {value:.4f} V")


def check_band(table, vdd, band, when):
    code = sum((measure.value_at(table["time"], table[f"v(band{bit})"], when) > vdd / 2) << bit for bit in range(4))
    if code != band:
        raise LoopError(f"the logic drives band {code}, where the oscillator was fitted for band {band}")


def mean_over(table, vector, start):
    time = table["time"]
    return measure.integral(time, table[vector], start, time[-1]) / (time[-1] - start)


def tank_spans(edges, start, stop):
    """Durations of successive TANK_SPAN-cycle spans of the tank between start and stop."""
    inside = [t for t in edges if start <= t <= stop]
    spans = [b - a for a, b in zip(inside[::TANK_SPAN], inside[TANK_SPAN::TANK_SPAN])]
    if len(spans) < 2:
        raise LoopError(f"fewer than two spans of {TANK_SPAN} tank cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return spans


def write_errors(path, pairs):
    with open(path, "w") as handle:
        handle.write("time_ns,phase_error_ps\n")
        for t, error in pairs:
            handle.write(f"{t * 1e9:.4f},{error * 1e12:.3f}\n")


def settled(table, vdd):
    """Phase errors after the enable and the settling fit of the last FIT_CYCLES, or no fit while they are fewer."""
    enabled = enable_time(table, "v(enable)", vdd)
    pairs = compared_pairs(table, "v(ref_int)", "v(fdiv)", vdd, enabled)
    if len(pairs) < FIT_CYCLES:
        return enabled, pairs, None
    times = [t for t, _ in pairs]
    errors = [e for _, e in pairs]
    return enabled, pairs, measure.settling(times, errors, FIT_CYCLES, LOCK_CYCLES)


def held_lock(table, vdd):
    """1 when the logic's lock flag is up at the end and has not fallen since it first rose."""
    rises = rising(table, "v(lock)", vdd)
    falls = measure.crossings(table["time"], table["v(lock)"], vdd / 2, "fall")
    return int(bool(rises) and table["v(lock)"][-1] > vdd / 2 and not [t for t in falls if t > rises[0]])


def next_look(look, longest, fit, locked):
    """Time of the settling run's next reading, or None once it has settled and locked or reached its longest."""
    if fit is not None and abs(fit[1]) < SETTLED and locked or look >= longest:
        return None
    return min(look + LOCK_CYCLES * PERIOD, longest)


LOOK_VECTORS = ["v(ref_int)", "v(fdiv)", "v(enable)", "v(lock)"]


def settling_run(corner, result, band, code):
    wall, cpu = clock.time(), cpu_minutes()
    tuning = tune(corner, band, result["results"][LABEL]["vctrl"])
    report_minutes("tuning", wall, cpu)
    preset = tuning["preset"]
    folder = os.path.join(corner["folder"], "settle")
    enable_edge = preset_writes(band, code, WINDOWS)[-1][0]
    vdd = corner["vdd"]

    # the first reading comes where the model, started alike, has settled
    model_errors, model_rows = model_step(corner, result, band, code, preset, preset, SETTLE_START_ERROR,
                                          os.path.join(folder, "model_planned"), MODEL_STOP)
    times = [row[1] for row in model_rows]
    settle, _ = measure.settle_time(times, model_errors, MODEL_BAND, LOCK_CYCLES)
    look = edge_time(enable_edge) + settle + (LOCK_CYCLES + 4) * PERIOD
    longest = look + SETTLE_EXTRA
    print(f"vctrl_preset_v = {preset:.4f}")
    print(f"model_settle_ns = {settle * 1e9:.1f}")

    # RUN UNTIL SETTLED
    wall, cpu = clock.time(), cpu_minutes()
    build_logic(corner, folder)
    session = Session(settling_deck(corner, tuning, band, code), folder, "settle", longest + PERIOD, "20p")
    looks = 0
    try:
        while True:
            session.advance(look)
            looks += 1
            reading = session.write("look", LOOK_VECTORS)
            _, _, fit = settled(reading, vdd)
            following = next_look(look, longest, fit, held_lock(reading, vdd))
            if following is None:
                break
            look = following
        table = session.write("settle", SETTLE_VECTORS)
        session.close()
    except BaseException:
        session.abandon()
        raise

    enabled, pairs, fit = settled(table, vdd)
    check_band(table, vdd, band, enabled)
    check_start(table, "v(up)", "v(dn)", "v(vctrl)", "v(vc1)", vdd, enabled, (preset, preset))
    write_errors(os.path.join(corner["folder"], "phase_error.csv"), pairs)
    if fit is None:
        raise LoopError(f"only {len(pairs)} reference cycles after the enable")
    times = [t for t, _ in pairs]
    errors = [e for _, e in pairs]
    offset, tail, tau, drift = fit
    window = times[-LOCK_CYCLES]

    print("# settling run: oscillator and dividers behavioural (fitted at this corner), the rest schematic, logic in d_cosim")
    print(f"pfd_enable_ns = {enabled * 1e9:.3f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"phase_error_ps = {max(abs(e) for e in errors[-LOCK_CYCLES:]) * 1e12:.3f}")
    print(f"mean_error_ps = {sum(errors[-LOCK_CYCLES:]) / LOCK_CYCLES * 1e12:.3f}")
    print(f"settle_offset_ps = {offset * 1e12:.3f}")
    print(f"settle_tail_ps = {abs(tail) * 1e12:.3f}")
    print(f"settle_tau_ns = {tau * 1e9:.1f}")
    print(f"settle_drift_ps = {drift * 1e12:.3f}")
    print(f"settle_stop_ns = {look * 1e9:.1f}")
    print(f"settle_readings = {looks}")
    print(f"settle_cycles = {len(pairs)}")
    vctrl = mean_over(table, "v(vctrl)", window)
    vc1 = mean_over(table, "v(vc1)", window)
    print(f"vctrl_locked_v = {vctrl:.4f}")
    print(f"vc1_locked_v = {vc1:.4f}")
    locked = held_lock(table, vdd)
    print(f"lock_flag_settle = {locked}")
    report_minutes("settle", wall, cpu)
    if abs(tail) >= SETTLED:
        raise LoopError(f"the settling run has not settled by {look * 1e9:.0f} ns: {abs(tail) * 1e12:.2f} ps of "
                        f"transient left (time constant {tau * 1e9:.0f} ns) at the start of its last {LOCK_CYCLES} cycles")
    if not locked:
        raise LoopError(f"the logic has not asserted and held lock by {look * 1e9:.0f} ns")

    # the model from the very start the transistors had
    model_errors, _ = model_step(corner, result, band, code, preset, preset, errors[0],
                                 os.path.join(folder, "model"), times[-1] - times[0] + 2 * PERIOD)
    settle_error = model_error(errors, model_errors)
    count = min(len(pairs), len(model_errors))
    write_errors(os.path.join(corner["folder"], "phase_error_model.csv"), list(zip(times[:count], model_errors[:count])))
    print(f"model_error_settle_pct = {settle_error:.2f}")
    return {"vctrl": vctrl, "vc1": vc1, "error": settle_error}


def check_run(corner, result, band, code, vctrl, vc1):
    vdd = corner["vdd"]
    folder = os.path.join(corner["folder"], "check")
    title = "metlc check run: the core on transistors, control lines through kit buffers, ten cycles from the settled point"
    wall, cpu = clock.time(), cpu_minutes()
    probe = check_probe()
    deck = lambda kick: check_deck(corner, band, code, vctrl, vc1, check_enable(0.0), kick, title)
    session, start = whole_start(corner, deck, folder, "check", check_end(PERIOD / 2) + PERIOD, probe,
                                 ["v(fdiv)", "v(xcore.ref_int)"])
    try:
        fdiv = rising(start, "v(fdiv)", vdd)
        reference = rising(start, "v(xcore.ref_int)", vdd)
        if not fdiv or not reference:
            raise LoopError(f"no fdiv or ref_int edge before {probe * 1e9:.2f} ns")
        shift, moves, planned = check_plan(probe, fdiv[-1], reference[-1])
        session.send(f"alter @venable[pulse] = [ 0 {vdd} {planned - CONTROL_EDGE / 2:.6e} {CONTROL_EDGE} "
                     f"{CONTROL_EDGE} 1 2 ]")
        move_reference(session, vdd, moves)
        session.advance(check_end(shift))
        table = session.write("check", CHECK_VECTORS)
        session.close()
    except BaseException:
        session.abandon()
        raise
    print(f"reference_shift_ps = {shift * 1e12:.2f}")
    enabled = enable_time(table, "v(enable)", vdd)
    if abs(enabled - planned) > 0.1e-9:
        raise LoopError(f"the PFD enable rose at {enabled * 1e9:.3f} ns, not at the planned {planned * 1e9:.3f} ns")
    check_start(table, "v(xcore.up)", "v(xcore.dn)", "v(xcore.vctrl)", "v(xcore.vc1)", vdd, enabled, (vctrl, vc1))
    pairs = compared_pairs(table, "v(xcore.ref_int)", "v(fdiv)", vdd, enabled)
    if len(pairs) < CHECK_CYCLES + 1:
        raise LoopError(f"{len(pairs)} reference edges after the enable, expected {CHECK_CYCLES + 1}")
    pairs = pairs[:CHECK_CYCLES + 1]
    time = table["time"]

    # count: every fdiv period between the compared edges holds 32 oscillator cycles
    feedback_edges = rising(table, "v(fdiv)", vdd)
    tank = [p - n for p, n in zip(table["v(xcore.tank_p)"], table["v(xcore.tank_n)"])]
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    used = [t for t in feedback_edges if pairs[0][0] - PERIOD / 2 <= t <= pairs[-1][0] + PERIOD / 2]
    counts = [sum(1 for t in tank_edges if a <= t < b) for a, b in zip(used, used[1:])]
    if len(counts) != CHECK_CYCLES:
        raise LoopError(f"{len(counts)} fdiv periods in the check run, expected {CHECK_CYCLES}")

    # settled at the enable: the fdiv periods no longer move, the tank holds its frequency from
    # the alignment on, and the dividers' delay behind the tank has stopped moving
    before = [t for t in feedback_edges if t < enabled][-3:]
    if len(before) < 3:
        raise LoopError("fewer than three fdiv edges before the enable")
    periods = [b - a for a, b in zip(before, before[1:])]
    offset_ppm = (sum(periods) / len(periods) / PERIOD - 1) * 1e6
    drift_ppm = (periods[-1] - periods[0]) / PERIOD * 1e6
    if abs(drift_ppm) > UNSETTLED_PPM:
        raise LoopError(f"the oscillator is still moving at the enable: fdiv period changed {drift_ppm:.0f} ppm over 2 cycles")
    spans = tank_spans(tank_edges, probe - TANK_SPAN / TARGET, enabled)
    tank_ppm = max(abs(span / spans[-1] - 1) for span in spans) * 1e6
    if tank_ppm > TANK_SETTLED * 1e6:
        raise LoopError(f"the tank frequency still moves by {tank_ppm:.0f} ppm between the alignment and the enable")
    delays = divider_delays(tank_edges, before)
    divider_step = delays[-1] - delays[-2]
    if abs(divider_step) > DIVIDER_SETTLED:
        raise LoopError(f"the dividers' delay behind the tank still moves by {divider_step * 1e12:.2f} ps a period at the enable")

    # correction: a fast oscillator (fdiv leading, positive error) must pull vc1 down
    first, last = pairs[0][1], pairs[-1][1]
    vc1_start = measure.value_at(time, table["v(xcore.vc1)"], pairs[0][0] - PERIOD / 4)
    vc1_end = measure.value_at(time, table["v(xcore.vc1)"], pairs[-1][0] - PERIOD / 4)
    change = vc1_end - vc1_start
    wrong_sign = 0 if change != 0 and (change > 0) == (first < 0) else 1
    power = [-(vdd * a + corner["vdd_osc"] * b) for a, b in zip(table["i(vdd)"], table["i(vdd_osc)"])]
    check_errors = [e for _, e in pairs]
    write_errors(os.path.join(corner["folder"], "check_error.csv"), pairs)

    print("# check run: the core on transistors, control lines from sources through kit buffers, ten reference cycles")
    print(f"check_enable_ns = {enabled * 1e9:.3f}")
    print(f"check_stop_ns = {time[-1] * 1e9:.3f}")
    print(f"check_fdiv_period_offset_ppm = {offset_ppm:.1f}")
    print(f"check_fdiv_period_drift_ppm = {drift_ppm:.1f}")
    print(f"check_tank_settle_ppm = {tank_ppm:.1f}")
    print(f"check_divider_step_ps = {divider_step * 1e12:.3f}")
    print(f"check_start_error_ps = {first * 1e12:.2f}")
    print(f"check_end_error_ps = {last * 1e12:.2f}")
    print(f"vc1_change_mv = {change * 1e3:.4f}")
    print(f"wrong_sign = {wrong_sign}")
    print(f"count_errors = {sum(1 for count in counts if count != RATIO)}")
    print(f"power_mw = {measure.integral(time, power, pairs[-5][0], time[-1]) / (time[-1] - pairs[-5][0]) * 1e3:.3f}")
    report_minutes("check", wall, cpu)

    model_errors, _ = model_step(corner, result, band, code, vctrl, vc1, first, os.path.join(folder, "model"),
                                 (CHECK_CYCLES + 2) * PERIOD)
    check_error = model_error(check_errors, model_errors[:len(check_errors)])
    print(f"model_error_check_pct = {check_error:.2f}")
    return check_error


def progress(session, wall, cpu, look, longest):
    """A line on how far the whole deck has come, and where its next reading and its longest run end at its pace so far."""
    used = cpu_minutes() - cpu + session.cpu_seconds() / 60
    pace = used / session.time
    print(f"# progress: {session.time * 1e9:.0f} ns of circuit time after {used:.1f} CPU-minutes and "
          f"{(clock.time() - wall) / 60:.1f} min of wall time; next reading at {look * 1e9:.0f} ns near "
          f"{pace * look:.0f} CPU-minutes, longest run {longest * 1e9:.0f} ns near {pace * longest:.0f}", flush=True)


def full_slice(corner, stop):
    """The whole deck on the middle band and code for stop seconds, which times it."""
    folder = os.path.join(corner["folder"], "loop")
    title = "metlc closed loop: the whole schematic deck through metlc, timed slice"
    wall, cpu = clock.time(), cpu_minutes()
    build_logic(corner, folder)
    deck = lambda kick: whole_deck(corner, SLICE_BAND, SLICE_CODE, VMID, VMID, title, kick)
    session, _ = whole_start(corner, deck, folder, "loop", stop + PERIOD, stop, PROBE_VECTORS)
    try:
        session.close()
    except BaseException:
        session.abandon()
        raise
    minutes = (clock.time() - wall) / 60
    report_minutes("run", wall, cpu)
    print(f"run_ns = {stop * 1e9:.1f}")
    print(f"projected_minutes = {minutes * 0.8e-6 / stop:.1f}")


def full_run(corner, result, band, code, vctrl):
    """The whole schematic deck through metlc from a preset start, run until it has settled and locked."""
    vdd = corner["vdd"]
    folder = os.path.join(corner["folder"], "loop")
    title = "metlc closed loop: the whole schematic deck through metlc from a preset start"
    wall, cpu = clock.time(), cpu_minutes()

    # the first reading comes where the model, started alike, has settled
    model_errors, model_rows = model_step(corner, result, band, code, vctrl, vctrl, FULL_START_ERROR,
                                          os.path.join(folder, "model_planned"), MODEL_STOP)
    settle, _ = measure.settle_time([row[1] for row in model_rows], model_errors, MODEL_BAND, LOCK_CYCLES)
    look = edge_time(WHOLE_PRESET_EDGE) + settle + (LOCK_CYCLES + 4) * PERIOD
    longest = look + FULL_EXTRA
    print(f"model_settle_ns = {settle * 1e9:.1f}")

    build_logic(corner, folder)
    deck = lambda kick: whole_deck(corner, band, code, vctrl, vctrl, title, kick)
    session, start = whole_start(corner, deck, folder, "loop", longest + PERIOD, probe_time(WHOLE_PRESET_EDGE),
                                 PROBE_VECTORS)
    looks = 0
    try:
        align_reference(session, start, corner, WHOLE_PRESET_EDGE, FULL_START_ERROR)
        progress(session, wall, cpu, look, longest)
        while True:
            session.advance(look)
            looks += 1
            reading = session.write("look", WHOLE_LOOK_VECTORS)
            reading = {"time": reading["time"], "v(ref_int)": reading["v(xmacro.xcore.ref_int)"],
                       "v(fdiv)": reading["v(xmacro.fdiv)"], "v(enable)": reading["v(xmacro.enable)"],
                       "v(lock)": reading["v(lock)"]}
            _, _, fit = settled(reading, vdd)
            following = next_look(look, longest, fit, held_lock(reading, vdd))
            if following is None:
                break
            look = following
            progress(session, wall, cpu, look, longest)
        session.write("loop", WHOLE_VECTORS)
        session.close()
    except BaseException:
        session.abandon()
        raise
    report_minutes("run", wall, cpu)

    table = read_run(folder, "loop", WHOLE_VECTORS)
    enabled = enable_time(table, "v(xmacro.enable)", vdd)
    check_start(table, "v(xmacro.xcore.up)", "v(xmacro.xcore.dn)", "v(xmacro.xcore.vctrl)", "v(xmacro.xcore.vc1)",
                vdd, enabled, (vctrl, vctrl))
    pairs = compared_pairs(table, "v(xmacro.xcore.ref_int)", "v(xmacro.fdiv)", vdd, enabled)
    write_errors(os.path.join(corner["folder"], "phase_error.csv"), pairs)
    if len(pairs) < FIT_CYCLES:
        raise LoopError(f"only {len(pairs)} reference cycles after the enable")
    times, errors = [t for t, _ in pairs], [e for _, e in pairs]
    offset, tail, tau, drift = measure.settling(times, errors, FIT_CYCLES, LOCK_CYCLES)
    time = table["time"]
    power = [-(vdd * a + corner["vdd_osc"] * b) for a, b in zip(table["i(vdd)"], table["i(vdd_osc)"])]
    window = times[-LOCK_CYCLES]
    lowest = min(range(len(errors)), key=lambda index: errors[index])
    print("# whole schematic deck through metlc, logic in d_cosim")
    print(f"pfd_enable_ns = {enabled * 1e9:.3f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"least_error_ps = {errors[lowest] * 1e12:.2f}")
    print(f"least_error_ns = {times[lowest] * 1e9:.1f}")
    print(f"phase_error_ps = {max(abs(e) for e in errors[-LOCK_CYCLES:]) * 1e12:.3f}")
    print(f"mean_error_ps = {sum(errors[-LOCK_CYCLES:]) / LOCK_CYCLES * 1e12:.3f}")
    print(f"settle_offset_ps = {offset * 1e12:.3f}")
    print(f"settle_tail_ps = {abs(tail) * 1e12:.3f}")
    print(f"settle_tau_ns = {tau * 1e9:.1f}")
    print(f"settle_drift_ps = {drift * 1e12:.3f}")
    print(f"settle_stop_ns = {look * 1e9:.1f}")
    print(f"settle_readings = {looks}")
    print(f"power_mw = {measure.integral(time, power, window, time[-1]) / (time[-1] - window) * 1e3:.3f}")
    print(f"vctrl_locked_v = {mean_over(table, 'v(xmacro.xcore.vctrl)', window):.4f}")
    locked = held_lock(table, vdd)
    print(f"lock_flag = {locked}")

    # the model from the very start the transistors had
    model_errors, _ = model_step(corner, result, band, code, vctrl, vctrl, errors[0], os.path.join(folder, "model"),
                                 times[-1] - times[0] + 2 * PERIOD)
    count = min(len(pairs), len(model_errors))
    write_errors(os.path.join(corner["folder"], "phase_error_model.csv"), list(zip(times[:count], model_errors[:count])))
    print(f"model_error_pct = {model_error(errors, model_errors):.2f}")
    if abs(tail) >= SETTLED:
        raise LoopError(f"the loop has not settled by {look * 1e9:.0f} ns: {abs(tail) * 1e12:.2f} ps of transient "
                        f"left at the start of its last {LOCK_CYCLES} cycles")
    if not locked:
        raise LoopError(f"the logic has not asserted and held lock by {look * 1e9:.0f} ns")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="run the model stage only")
    parser.add_argument("--full", action="store_true", help="run the whole schematic deck until it has settled")
    parser.add_argument("--stop", type=float, help="time a slice of the whole schematic deck this long, s")
    options = parser.parse_args()
    corner = spice.corner()
    wall, cpu = clock.time(), cpu_minutes()

    # a timed slice measures the deck's speed alone, on the middle band and code
    if options.stop:
        print(f"band = {SLICE_BAND}")
        print(f"pump_code = {SLICE_CODE}")
        full_slice(corner, options.stop)
        return

    result = model_stage(corner, os.path.join(corner["folder"], "model"))
    report_minutes("model_stage", wall, cpu)
    if options.model:
        return
    chosen = result["results"][LABEL]
    band, code = chosen["band"], chosen["code"]
    print(f"band = {band}")
    print(f"pump_code = {code}")

    if options.full:
        full_run(corner, result, band, code, chosen["vctrl"])
    else:
        settle = settling_run(corner, result, band, code)
        check_error = check_run(corner, result, band, code, settle["vctrl"], settle["vc1"])
        worst = "settling" if settle["error"] >= check_error else "check"
        print(f"# model error: worse of the settling run ({settle['error']:.2f}%) and the check run ({check_error:.2f}%), the {worst} run")
        print(f"model_error_pct = {max(settle['error'], check_error):.2f}")
    report_minutes("bench", wall, cpu)


if __name__ == "__main__":
    try:
        main()
    except LoopError as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
    except Exception as problem:
        names = {"SimulationError", "MeasureError", "StageError", "FitError", "LogicError", "BlockError"}
        if type(problem).__name__ in names:
            print(f"loop bench failed: {problem}", file=sys.stderr)
            sys.exit(1)
        raise
