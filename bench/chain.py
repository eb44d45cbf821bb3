#!/usr/bin/env python3
"""chain bench: the divider chain from the tank to fdiv on the core's own bias, PFD held off."""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import loop
from metlc import decks, measure, spice

BAND = 5
VCTRL = 0.60
PUMP_CODE = 16
SUPPLY_WIRE = 0.1
# vctrl must stay this close to VCTRL over the whole run, as the PFD is held off
VCTRL_HELD = 2e-3
STOP = 100e-9
SETTLED = 60e-9

VECTORS = ["v(xcore.tank_p)", "v(xcore.tank_n)", "v(xcore.o5_p)", "v(xcore.o5_n)", "v(xcore.o25_p)",
           "v(xcore.o25_n)", "v(xcore.o125_p)", "v(xcore.o125_n)", "v(xcore.clk125)", "v(fdiv)",
           "v(xcore.ib_div5)", "v(xcore.ib_div25)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(xcore.up)",
           "v(xcore.dn)", "i(vsupply)", "i(vsupply_osc)"]


def supplies(corner):
    """Both supplies through the wire resistance of the macro's pins."""
    return f"""* SUPPLIES
vsupply vdd_source 0 {corner['vdd']}
rsupply vdd_source vdd {SUPPLY_WIRE}
vsupply_osc vdd_osc_source 0 {corner['vdd_osc']}
rsupply_osc vdd_osc_source vdd_osc {SUPPLY_WIRE}
"""


def deck(corner, kick, band):
    # The PFD enable is set far past the stop, so the pump stays off and vctrl holds. At ss
    # and -40 C the operating point converges only with Sparse rather than KLU, a 1 Tohm
    # shunt on every node and both supply nodes started at their sources.
    title = f"chain bench: band {band}, vctrl {VCTRL} V held, PFD off"
    return decks.head(title, corner) + f"""
.include "{corner['root']}/spice/pll_core.spice"
.include "{corner['root']}/spice/sampler.spice"
""" + supplies(corner) + loop.reference_source(corner) + loop.control_lines(corner, band, PUMP_CODE, 1.0) + """
* CORE
""" + loop.core_instance() + f"""
.ic v(vdd)={corner['vdd']} v(vdd_osc)={corner['vdd_osc']} v(xcore.vctrl)={VCTRL} v(xcore.vc1)={VCTRL}
+ v(xcore.tank_p)={corner['vdd_osc'] + kick} v(xcore.tank_n)={corner['vdd_osc'] - kick}
""" + loop.divider_start("xcore.xrefbuf.", corner["vdd"]) + f""".option rshunt=1e12
.save {' '.join(VECTORS)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {STOP:.6e} 0 2p
wrdata chain.txt {' '.join(VECTORS)}
echo "{spice.DONE}"
.endc
.end
"""


def simulate(corner, band):
    """The run with the first tank kick whose operating point converges."""
    folder = os.path.join(corner["folder"], "chain")
    for kick in loop.TANK_KICKS:
        try:
            spice.run(deck(corner, kick, band), folder, "chain")
            print(f"tank_kick_v = {kick}")
            return loop.read_run(folder, "chain", VECTORS)
        except spice.SimulationError as problem:
            with open(os.path.join(folder, "chain.log")) as handle:
                if not loop.OP_FAILED.search(handle.read()):
                    raise
            print(f"# operating point failed with a kick of {kick} V: {problem}")
    raise spice.SimulationError("no tank kick gave an operating point")


def count_errors(counts, window, frequency):
    """fdiv periods that do not hold RATIO tank cycles, and those missing from the window.

    A chain that stops counting gives fewer periods than the window holds. The window's
    first and last periods may be cut, so one fewer than it holds is expected.
    """
    if window <= 0 or frequency <= 0:
        raise measure.MeasureError("the window and the frequency must be positive")
    expected = int(window * frequency / loop.RATIO) - 1
    return sum(1 for count in counts if count != loop.RATIO) + max(0, expected - len(counts))


def peak(table, positive, negative, start):
    """Half the peak-to-peak of a differential pair after start, V."""
    values = [p - n for t, p, n in zip(table["time"], table[positive], table[negative]) if t >= start]
    return (max(values) - min(values)) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=BAND, help=f"band code (default {BAND}, the tank near 10.0 GHz at tt)")
    options = parser.parse_args()
    if not 0 <= options.band < 16:
        raise spice.SimulationError(f"band {options.band} is not a 4-bit code")
    corner = spice.corner()
    vdd = corner["vdd"]
    table = simulate(corner, options.band)
    time = table["time"]
    if time[-1] < STOP * 0.999:
        raise spice.SimulationError(f"the run stopped at {time[-1] * 1e9:.2f} ns")

    # the PFD must stay off, so vctrl holds
    for vector in ("v(xcore.up)", "v(xcore.dn)"):
        if max(table[vector]) > vdd / 2:
            raise spice.SimulationError(f"{vector} rose with the PFD held off")
    vctrl = table["v(xcore.vctrl)"]
    moved = max(abs(value - VCTRL) for value in vctrl)
    if moved > VCTRL_HELD:
        raise spice.SimulationError(f"vctrl moved {moved * 1e3:.1f} mV from {VCTRL} V with the PFD held off")
    vctrl_end = measure.value_at(time, vctrl, time[-1])

    # CYCLES IN EACH FDIV PERIOD
    tank = [p - n for p, n in zip(table["v(xcore.tank_p)"], table["v(xcore.tank_n)"])]
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    fdiv_edges = [t for t in measure.crossings(time, table["v(fdiv)"], vdd / 2, "rise") if t >= SETTLED]
    counts = measure.cycles_per_period(tank_edges, fdiv_edges) if len(fdiv_edges) >= 2 else []
    clock_edges = [t for t in measure.crossings(time, table["v(xcore.clk125)"], vdd / 2, "rise") if t >= SETTLED]
    clock_periods = [b - a for a, b in zip(clock_edges, clock_edges[1:])]

    frequency = measure.frequency(time, tank, start=SETTLED)
    errors = count_errors(counts, time[-1] - SETTLED, frequency)

    print(f"tank_ghz = {frequency / 1e9:.4f}")
    print(f"tank_side_v = {peak(table, 'v(xcore.tank_p)', 'v(xcore.tank_n)', SETTLED) / 2:.4f}")
    print(f"o5_peak_v = {peak(table, 'v(xcore.o5_p)', 'v(xcore.o5_n)', SETTLED):.4f}")
    print(f"o25_peak_v = {peak(table, 'v(xcore.o25_p)', 'v(xcore.o25_n)', SETTLED):.4f}")
    print(f"o125_peak_v = {peak(table, 'v(xcore.o125_p)', 'v(xcore.o125_n)', SETTLED):.4f}")
    if clock_periods:
        print(f"clk125_period_min_ps = {min(clock_periods) * 1e12:.1f}")
        print(f"clk125_period_max_ps = {max(clock_periods) * 1e12:.1f}")
    print(f"fdiv_periods = {len(counts)}")
    if counts:
        print(f"cycles_min = {min(counts)}")
        print(f"cycles_max = {max(counts)}")
    print(f"vctrl_end_v = {vctrl_end:.4f}")
    print(f"count_errors = {errors}")


if __name__ == "__main__":
    spice.bench("chain", main)
