import cmath
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

from metlc import decks, measure, spice

REFERENCE = 312.5e6
PERIOD = 1 / REFERENCE
VMID = 0.575
# band 8 also at vmid, where the band search holds vc1 and the divider deck takes its swing
FIT_POINTS = [(band, v) for band in (0, 8, 15) for v in (0.35, 0.50, 0.65, 0.80)] + [(8, VMID)]
# middle bands inside the window, where the loop locks, and off the fit's voltages
HELD_OUT = [(5, 0.425), (10, 0.725)]
PUMP_CODES = (1, 2, 4, 8, 16, 24, 31)
PUMP_VOLTAGES = (0.35, 0.425, 0.50, 0.575, 0.65, 0.725, 0.80)
TEST_CODE = 3
FORCE_PROBE = 5e-6
# The tank's frequency settles for tens of ns after the start, mostly as vbias_var recovers
# (about 2.5 ns) from the charge the varactors draw while the swing builds. The run is read as
# an exponential through the mean frequency of each 0.5 ns window from 2 to 5.5 ns. Against
# 20 to 30 ns of 30 ns runs (14 runs at tt, ss and ff) that read within 89 ppm (45 ppm rms),
# where the mean from 6 to 8.5 ns of an 8.5 ns run read up to 288 ppm high.
OSC_STOP = 5.5e-9
OSC_READ = 2e-9
OSC_WINDOW = 0.5e-9
OSC_TAUS = (1.5e-9, 4e-9)
OSC_DRIFT = 1e-3  # step the exponential still has at the end of the run
OSC_RESIDUAL = 1e-4  # rms of the windows about the exponential
FILTER_FREQUENCIES = (0.5e6, 1e6, 2.5e6, 5e6, 10e6)
TAIL_VOLTAGES = (0.35, 0.575, 0.80)
EDGE_STOP = 15e-9
EDGE_CYCLES = (1, 4)


class BlockError(Exception):
    """A block run gave a result that cannot be used."""


def _control(body):
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{body}
echo "{spice.DONE}"
.endc
.end
"""


def _table(folder, name, columns):
    values = spice.read_table(os.path.join(folder, name), columns)
    return {column: values[index] for index, column in enumerate(columns)}


# OSCILLATOR

def oscillator_job(corner, root, band, vctrl):
    folder = os.path.join(root, f"osc_b{band:02d}_{vctrl:.4f}")
    deck = decks.oscillator_run(corner, band, vctrl, OSC_STOP, ["tank_p", "tank_n"],
                                f"model fit: oscillator band {band} at vctrl {vctrl:.4f} V")
    return (deck, folder, "osc"), folder


def settled_frequency(edges, start=OSC_READ, stop=OSC_STOP, window=OSC_WINDOW, taus=OSC_TAUS, steps=60):
    """(settled frequency, step left at stop, rms about the fit), the last two as shares.

    The mean frequency of each window between start and stop is fitted with
    f + a exp(-(t - stop) / tau), tau searched between taus.
    """
    bounds = numpy.arange(start, stop + window / 2, window)
    if len(bounds) < 5:
        raise BlockError(f"fewer than four windows of {window:.2e} s between {start:.2e} and {stop:.2e} s")
    edges = numpy.asarray(edges)
    middles, means = [], []
    for low, high in zip(bounds, bounds[1:]):
        inside = edges[(edges >= low) & (edges <= high)]
        if len(inside) < 3:
            raise BlockError(f"only {len(inside)} rising crossings between {low:.3e} and {high:.3e} s")
        middles.append(0.5 * (inside[0] + inside[-1]))
        means.append((len(inside) - 1) / (inside[-1] - inside[0]))
    middles, means = numpy.array(middles), numpy.array(means)
    best = None
    for tau in numpy.geomspace(taus[0], taus[1], steps):
        basis = numpy.vstack([numpy.ones_like(middles), numpy.exp(-(middles - stop) / tau)]).T
        coefficients = numpy.linalg.lstsq(basis, means, rcond=None)[0]
        residual = float(numpy.sum((basis @ coefficients - means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, coefficients)
    residual, (settled, step) = best
    return float(settled), float(step / settled), (residual / len(means)) ** 0.5 / float(settled)


def oscillator_frequency(folder):
    """Settled frequency of an oscillator run and the step it had left at its end, as a share."""
    table = _table(folder, "wave.txt", ["time", "v(tank_p)", "v(tank_n)"])
    time = table["time"]
    if time[-1] < OSC_STOP * 0.999:
        raise BlockError(f"{folder}: run stopped at {time[-1]:.3e} s")
    differential = [p - n for p, n in zip(table["v(tank_p)"], table["v(tank_n)"])]
    swing = max(differential[len(differential) // 2:]) - min(differential[len(differential) // 2:])
    if swing < 0.05:
        raise BlockError(f"{folder}: the tank does not oscillate ({swing:.3f} V peak to peak)")
    frequency, step, rms = settled_frequency(measure.crossings(time, differential, 0.0, "rise"))
    if rms > OSC_RESIDUAL:
        raise BlockError(f"{folder}: the frequency does not settle as one exponential ({rms * 100:.3f}% rms about it)")
    if abs(step) > OSC_DRIFT:
        raise BlockError(f"{folder}: the frequency is still {step * 100:+.3f}% from settled at the end of the run")
    return frequency, step


# PUMP

def pump_deck(corner):
    lines = [decks.head("model fit: pump current against code, force buffer", corner), decks.supplies(corner)]
    lines.append(decks.BIAS_LINE)
    lines.append("""* UP AND DOWN, STATIC THROUGH 100 OHM
vup up_src 0 0
rup up_src up 100
vup_b up_b_src 0 {vdd}
rup_b up_b_src up_b 100
vdn dn_src 0 0
rdn dn_src dn 100
vdn_b dn_b_src 0 {vdd}
rdn_b dn_b_src dn_b 100

* CODE AND FORCE
""")
    lines.append(decks.code_bits("icp", 16, 5) + decks.code_bits("force", 0, 2))
    lines.append("""
xcp up up_b dn dn_b icp4 icp3 icp2 icp1 icp0 force1 force0 ib_cp vmid pump vc1 vdd 0 cp
vmeas pump out 0
xlpf out vc1 0 lpf
xwire out 0 cparasitic c=20f

* HOLD AND PROBE
rhold out hold 1
vhold hold 0 0.575
itest 0 vc1 0
""")
    body = []

    def code_lines(code):
        return [f"alter vicp{bit} = {corner['vdd'] if code >> bit & 1 else 0}" for bit in range(5)]

    start, stop = PUMP_VOLTAGES[0], PUMP_VOLTAGES[-1]
    step = PUMP_VOLTAGES[1] - PUMP_VOLTAGES[0]
    for side in ("up", "dn"):
        on = side
        off = "dn" if side == "up" else "up"
        body += [f"alter v{on} = {corner['vdd']}", f"alter v{on}_b = 0", f"alter v{off} = 0", f"alter v{off}_b = {corner['vdd']}"]
        for code in PUMP_CODES:
            body += code_lines(code)
            body += ["destroy all", f"dc vhold {start} {stop + step / 10:.4f} {step:.4f}",
                     f"wrdata pump_{side}_{code:02d}.txt i(vmeas)"]
    body += ["alter vup = 0", f"alter vup_b = {corner['vdd']}", "alter vdn = 0", f"alter vdn_b = {corner['vdd']}",
             "alter rhold = 1e12"]
    body += code_lines(TEST_CODE)

    # force modes: 01 holds both nodes, 10 and 11 drive R1 from vc1
    for mode, (high, low) in {"hold": (0, 1), "source": (1, 0), "sink": (1, 1)}.items():
        body += [f"alter vforce1 = {corner['vdd'] * high}", f"alter vforce0 = {corner['vdd'] * low}"]
        for probe, current in (("", 0.0), ("_plus", FORCE_PROBE), ("_minus", -FORCE_PROBE)):
            if mode != "hold" and probe:
                continue
            body += [f"alter itest = {current}", "destroy all", "op",
                     "let out_now = v(out)", "let vc1_now = v(vc1)", "let vmid_now = v(vmid)",
                     f'echo "{mode}{probe}_out = $&out_now"', f'echo "{mode}{probe}_vc1 = $&vc1_now"',
                     f'echo "{mode}{probe}_vmid = $&vmid_now"']
    return "".join(lines) + _control("\n".join(body))


def pump_result(folder, log):
    values = spice.figures(log)
    currents = {}
    for side in ("up", "dn"):
        for code in PUMP_CODES:
            table = _table(folder, f"pump_{side}_{code:02d}.txt", ["v-sweep", "i(vmeas)"])
            sweep = table["v-sweep"]
            if len(sweep) != len(PUMP_VOLTAGES) or any(abs(a - b) > 1e-6 for a, b in zip(sweep, PUMP_VOLTAGES)):
                raise BlockError(f"pump sweep {side} code {code} ran over {sweep}")
            sign = 1 if side == "up" else -1
            currents[(side, code)] = [sign * value for value in table["i(vmeas)"]]
    for key, row in currents.items():
        if min(row) <= 0:
            raise BlockError(f"pump {key[0]} at code {key[1]} gives no current of the right sign: {row}")
    needed = [f"{mode}_{node}" for mode in ("hold", "source", "sink") for node in ("out", "vc1", "vmid")]
    needed += [f"hold_{probe}_vc1" for probe in ("plus", "minus")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BlockError("pump run printed no " + ", ".join(missing))
    return {"currents": currents, "voltages": list(PUMP_VOLTAGES), "force": values}


# FILTER

def filter_deck(corner):
    return decks.head("model fit: loop filter admittance", corner) + f"""
vdrive drive 0 dc {VMID} ac 1
vmeas drive out 0
xlpf out vc1 0 lpf
""" + _control("ac dec 40 1e5 1e8\nwrdata filter.txt i(vmeas) v(vc1)")


def filter_result(folder):
    path = os.path.join(folder, "filter.txt")
    rows = _complex_table(path, 2)
    found = []
    for target in FILTER_FREQUENCIES:
        frequency, current, vc1 = min(rows, key=lambda row: abs(math.log(row[0] / target)))
        if abs(math.log(frequency / target)) > 0.03:
            raise BlockError(f"filter run has no point near {target:.3e} Hz")
        omega = 2 * math.pi * frequency
        if vc1.imag == 0:
            raise BlockError("filter run: vc1 has no quadrature part")
        c1 = -current.real / (omega * vc1.imag)
        c2 = (current.imag - omega * c1 * vc1.real) / omega
        r1 = (1 / vc1 - 1).imag / (omega * c1)
        found.append((frequency, r1, c1, c2))
    for _, r1, c1, c2 in found:
        if not (r1 > 0 and c1 > 0 and c2 > 0):
            raise BlockError(f"filter run gives R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return found


def _complex_table(path, vectors):
    """Rows of (frequency, complex...) from an ac wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise spice.SimulationError(f"{path} was not written")
    rows = []
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = [float(field) for field in line.split()]
            if len(fields) != 1 + 2 * vectors:
                raise BlockError(f"{path}:{number}: {len(fields)} fields, expected {1 + 2 * vectors}")
            values = [complex(fields[index], fields[index + 1]) for index in range(1, len(fields), 2)]
            rows.append((fields[0],) + tuple(values))
    if len(rows) < 2:
        raise BlockError(f"{path} holds fewer than two rows")
    return rows


# V2I AND TAIL GATE

def tail_deck(corner, band=8):
    """V2I into the oscillator's tail mirror: itail_ref against vctrl, then vctrl to tail gate in AC."""
    body = ["destroy all", "dc vin 0.30 0.85 0.01", "wrdata v2i.txt v(vctrl) i(vtail) v(xvco.tail_gate)"]
    for vctrl in TAIL_VOLTAGES:
        body += [f"alter vin dc = {vctrl}", "destroy all", "ac dec 40 1e5 3e9",
                 f"wrdata tail_{vctrl:.3f}.txt v(vctrl) v(xvco.tail_gate)"]
    return decks.head("model fit: V2I and the oscillator's tail-gate pole", corner) + decks.supplies(corner) + f"""
vin vin 0 dc {VMID} ac 1
rin vin vctrl 100
""" + decks.band_bits(band) + decks.BIAS_LINE + """xv2i vctrl ib_v2i itail_v2i vdd 0 v2i
vtail itail_v2i itail_ref 0
xvco itail_ref band3 band2 band1 band0 vbias_var tank_p tank_n vdd vdd_osc 0 vco
xcoil tank_p tank_n vdd_osc coil
xdiv2_hbt tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc 0 div2_hbt
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd 0 div2_cml
""" + _control("\n".join(body))


def v2i_result(folder):
    table = _table(folder, "v2i.txt", ["v-sweep", "v(vctrl)", "i(vtail)", "v(xvco.tail_gate)"])
    points = list(zip(table["v(vctrl)"], table["i(vtail)"]))
    if len(points) < 50:
        raise BlockError("V2I sweep is short")
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if not (v1 > v0 and i1 > i0):
            raise BlockError(f"itail_ref does not rise with vctrl near {v0:.3f} V")
    return points


def tail_result(folder):
    """Single-pole time constant of vctrl to tail gate, from its -3 dB point, at each vctrl."""
    found = {}
    for vctrl in TAIL_VOLTAGES:
        rows = _complex_table(os.path.join(folder, f"tail_{vctrl:.3f}.txt"), 2)
        response = [(frequency, gate / control) for frequency, control, gate in rows]
        low = abs(response[0][1])
        if not low > 0:
            raise BlockError(f"tail gate does not follow vctrl at {vctrl} V")
        corner_frequency = None
        for (f0, h0), (f1, h1) in zip(response, response[1:]):
            a0, a1 = abs(h0) / low, abs(h1) / low
            if a0 >= 1 / math.sqrt(2) > a1:
                share = (a0 - 1 / math.sqrt(2)) / (a0 - a1)
                corner_frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
                break
        if corner_frequency is None:
            raise BlockError(f"tail gate response at {vctrl} V never falls by 3 dB")
        if abs(math.degrees(cmath.phase(response[0][1]))) > 2:
            raise BlockError(f"tail gate is not in phase with vctrl at low frequency, {vctrl} V")
        found[vctrl] = {"tau": 1 / (2 * math.pi * corner_frequency), "pole": corner_frequency,
                        "phase_2m5": _phase_at(response, 2.5e6)}
    return found


def _phase_at(response, target):
    """Phase in degrees at target, interpolated in log frequency."""
    for (f0, h0), (f1, h1) in zip(response, response[1:]):
        if f0 <= target <= f1:
            share = math.log(target / f0) / math.log(f1 / f0)
            p0, p1 = math.degrees(cmath.phase(h0)), math.degrees(cmath.phase(h1))
            return p0 + share * (p1 - p0)
    raise BlockError(f"response does not reach {target:.3e} Hz")


# REFERENCE BUFFER AND PFD

EDGE_PROBES = ["ref", "ref_int", "clk_ctrl", "fdiv", "up", "dn"]


def edge_deck(corner):
    """Reference into refbuf into the PFD, fdiv from a shaped source 300 ps later, the pump as load."""
    vdd = corner["vdd"]
    saved = " ".join(f"v({name})" for name in EDGE_PROBES)
    return decks.head("model fit: reference buffer delay and PFD reset pulse", corner) + decks.supplies(corner) + f"""
* REFERENCE: 50 ohm source, 100 ps edges
vref ref_source 0 pulse(0 {vdd} 1n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rref ref_source ref 50
xrefbuf ref ref_int clk_ctrl vdd 0 refbuf
xwclk clk_ctrl 0 cparasitic c=50f
xwref ref_int 0 cparasitic c=20f

* FDIV: 100 ohm source through two kit inverters
vfdiv fdiv_source 0 pulse(0 {vdd} 1.3n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rfdiv fdiv_source fdiv_in 100
xfa fdiv_mid fdiv_in vdd 0 sg13g2_inv_1
xfb fdiv fdiv_mid vdd 0 sg13g2_inv_2
xwfdiv fdiv 0 cparasitic c=20f

venable enable 0 {vdd}
xpfd ref_int fdiv enable up up_b dn dn_b vdd 0 pfd

* PUMP AND FILTER AS LOAD, CODE 16
""" + decks.BIAS_LINE + decks.code_bits("icp", 16, 5) + decks.code_bits("force", 0, 2) + f"""xcp up up_b dn dn_b icp4 icp3 icp2 icp1 icp0 force1 force0 ib_cp vmid vctrl vc1 vdd 0 cp
xlpf vctrl vc1 0 lpf
.ic v(vctrl)={VMID} v(vc1)={VMID}
.save {saved}
.tran 2p {EDGE_STOP} 0 10p
""" + _control(f"run\nwrdata edges.txt {saved}")


def edge_result(folder, vdd):
    names = ["time"] + [f"v({name})" for name in EDGE_PROBES]
    table = _table(folder, "edges.txt", names)
    time = table["time"]
    if time[-1] < EDGE_STOP * 0.999:
        raise BlockError(f"edge run stopped at {time[-1]:.3e} s")
    start, stop = EDGE_CYCLES[0] * PERIOD, EDGE_CYCLES[1] * PERIOD

    def edges(name, kind):
        found = measure.crossings(time, table[f"v({name})"], vdd / 2, kind)
        return [t for t in found if start <= t <= stop]

    reference, ref_int, fdiv = edges("ref", "rise"), edges("ref_int", "rise"), edges("fdiv", "rise")
    up_rise, up_fall = edges("up", "rise"), edges("up", "fall")
    dn_rise, dn_fall = edges("dn", "rise"), edges("dn", "fall")

    # clk_ctrl rises once in four reference cycles, at a phase set by its divider's start state,
    # so its edges are taken up to the end of the run
    clk_rise = [t for t in measure.crossings(time, table["v(clk_ctrl)"], vdd / 2, "rise") if t >= start]
    cycles = EDGE_CYCLES[1] - EDGE_CYCLES[0]
    for name, found in (("ref", reference), ("ref_int", ref_int), ("fdiv", fdiv), ("up", up_rise), ("dn", dn_rise)):
        if len(found) < cycles - 1:
            raise BlockError(f"edge run: {len(found)} rising edges of {name} in {cycles} cycles")
    if not clk_rise:
        raise BlockError("edge run: clk_ctrl does not rise")

    def after(t, candidates, within):
        later = [c for c in candidates if t <= c <= t + within]
        if not later:
            raise BlockError(f"edge run: no edge within {within:.2e} s after {t:.4e} s")
        return later[0]

    refbuf = [after(t, ref_int, PERIOD / 2) - t for t in reference if t + PERIOD / 2 <= stop]
    to_up = [after(t, up_rise, PERIOD / 2) - t for t in ref_int if t + PERIOD / 2 <= stop]
    to_dn = [after(t, dn_rise, PERIOD / 2) - t for t in fdiv if t + PERIOD / 2 <= stop]
    dn_width = [after(t, dn_fall, PERIOD / 2) - t for t in dn_rise if t + PERIOD / 2 <= stop]
    up_width = [after(t, up_fall, PERIOD / 2) - t for t in up_rise if t + PERIOD / 2 <= stop]
    offset = [after(t, fdiv, PERIOD / 2) - t for t in ref_int if t + PERIOD / 2 <= stop]
    ctrl = []
    for t in clk_rise:
        earlier = [r for r in measure.crossings(time, table["v(ref)"], vdd / 2, "rise") if r <= t]
        if earlier:
            ctrl.append(t - earlier[-1])
    if not ctrl:
        raise BlockError("edge run: no reference edge before a clk_ctrl edge")

    def mean(values):
        return sum(values) / len(values)

    result = {"t_refbuf": mean(refbuf), "t_ctrl": mean(ctrl), "t_pfd_up": mean(to_up), "t_pfd_dn": mean(to_dn),
              "t_pfd_reset": mean(dn_width), "up_width": mean(up_width), "offset": mean(offset)}
    # up is on for the offset and the reset pulse, dn for the reset pulse alone
    excess = result["up_width"] - result["t_pfd_reset"] - result["offset"]
    if abs(excess) > 20e-12:
        raise BlockError(f"PFD widths disagree with the input offset by {excess * 1e12:.1f} ps")
    result["width_error"] = excess
    return result


# DIVIDER CHAIN

DIVIDER_STOP = 17e-9
DIVIDER_SETTLED = 9e-9
# a 4 ps step limit moves t_fdiv and t_q by 0.3 ps against 2 ps, at half the run time
DIVIDER_STEP = 4e-12
DIVIDER_PROBES = ["tank_p", "tank_n", "o5_p", "o5_n", "o25_p", "o25_n", "o125_p", "o125_n", "clk125", "fdiv", "q1", "q0"]


def tank_swing(folder):
    """Frequency, amplitude of each side and common level of the tank in an oscillator run."""
    frequency, _ = oscillator_frequency(folder)
    table = _table(folder, "wave.txt", ["time", "v(tank_p)", "v(tank_n)"])
    settled = [index for index, t in enumerate(table["time"]) if t >= 0.5 * (OSC_READ + OSC_STOP)]
    sides = [[table[name][index] for index in settled] for name in ("v(tank_p)", "v(tank_n)")]
    amplitude = sum(max(side) - min(side) for side in sides) / 4
    common = sum(p + n for p, n in zip(*sides)) / (2 * len(settled))
    return frequency, amplitude, common


def divider_deck(corner, frequency, amplitude, common):
    """The divider chain driven with the tank's swing at this corner, fdiv and q loaded as in the core.

    A sine of the measured swing stands in for the tank, so the chain's operating point does not
    hang on the oscillator's.
    """
    saved = " ".join(f"v({name})" for name in DIVIDER_PROBES)
    return decks.head("model fit: divider chain latency", corner) + decks.supplies(corner) + f"""
* TANK SWING: 100 ohm a side, about the tank's own impedance at resonance
vtank_p tank_p_source 0 sin({common:.6f} {amplitude:.6f} {frequency:.6e} 0 0 0)
vtank_n tank_n_source 0 sin({common:.6f} {amplitude:.6f} {frequency:.6e} 0 0 180)
rtank_p tank_p_source tank_p 100
rtank_n tank_n_source tank_n 100

""" + decks.BIAS_LINE + f"""xdiv2_hbt tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc 0 div2_hbt
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd 0 div2_cml
xdiv25 o25_p o25_n ib_div25 o125_p o125_n vdd 0 div2_cml
xc2c o125_p o125_n ib_c2c clk125 vdd 0 cml2cmos
xdiv4 clk125 fdiv q1 q0 vdd 0 div4_tspc

* LOADS: PFD clock pin, logic inputs and wires
xpfd_clock load_q load_qn fdiv vdd vdd vdd 0 sg13g2_dfrbp_1
xwfdiv fdiv 0 cparasitic c=20f
xwq1 q1 0 cparasitic c=20f
xwq0 q0 0 cparasitic c=20f

* The HBT latches' operating point does not converge at ss and -40 C without a shunt.
* 1 Tohm from each node to ground moves no delay of the chain.
.option rshunt=1e12
.save {saved}
.tran {DIVIDER_STEP} {DIVIDER_STOP} 0 {DIVIDER_STEP}
""" + _control(f"run\nwrdata divider.txt {saved}")


def divider_result(folder, vdd):
    """Latency from the tank crossing that clocks the chain to fdiv rising and to each q change."""
    names = ["time"] + [f"v({name})" for name in DIVIDER_PROBES]
    table = _table(folder, "divider.txt", names)
    time = table["time"]
    if time[-1] < DIVIDER_STOP * 0.999:
        raise BlockError(f"divider run stopped at {time[-1]:.3e} s")

    def differential(name):
        return [p - n for p, n in zip(table[f"v({name}_p)"], table[f"v({name}_n)"])]

    stages = [measure.crossings(time, differential(name), 0.0, "both") for name in ("tank", "o5", "o25", "o125")]
    clock = measure.crossings(time, table["v(clk125)"], vdd / 2, "rise")
    fdiv = [t for t in measure.crossings(time, table["v(fdiv)"], vdd / 2, "rise") if t >= DIVIDER_SETTLED]
    q_changes = {(bit, edge): [t for t in measure.crossings(time, table[f"v({bit})"], vdd / 2, edge) if t >= DIVIDER_SETTLED]
                 for bit in ("q1", "q0") for edge in ("rise", "fall")}
    if len(fdiv) < 2 or min(len(found) for found in q_changes.values()) < 2:
        raise BlockError(f"divider run: too few fdiv edges or q changes after {DIVIDER_SETTLED} s")

    def before(t, candidates, least=2e-12):
        earlier = [c for c in candidates if c <= t - least]
        if not earlier:
            raise BlockError(f"divider run: no earlier edge before {t:.4e} s")
        return earlier[-1]

    def source(t):
        """Tank crossing that starts the chain behind a clk125 rising edge at t."""
        step = before(t, stages[3])
        for crossings in (stages[2], stages[1], stages[0]):
            step = before(step, crossings)
        return step

    latency = [t - source(t) for t in clock if t >= DIVIDER_SETTLED]
    to_fdiv = [t - before(t, clock) for t in fdiv]
    to_q = {key: [t - before(t, clock) for t in found] for key, found in q_changes.items()}

    # a wrong edge shows as a jump of a period or half of one; rise and fall, q[1] and q[0] differ by tens of ps
    for name, values in [("clk125", latency), ("fdiv", to_fdiv)] + [(" ".join(key), v) for key, v in to_q.items()]:
        if max(values) - min(values) > 10e-12:
            raise BlockError(f"divider run: the delay to {name} varies by {(max(values) - min(values)) * 1e12:.1f} ps")

    def mean(values):
        return sum(values) / len(values)

    q_means = [mean(values) for values in to_q.values()]
    return {"t_fdiv": mean(latency) + mean(to_fdiv), "t_q": mean(latency) + mean(q_means),
            "q_spread": max(q_means) - min(q_means), "latency": mean(latency)}
