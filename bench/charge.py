#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from metlc import decks, measure, spice

REFERENCE = 312.5e6
PERIOD = 1 / REFERENCE
PUMP_UNIT = 4e-6
START = 2e-9
# Read again on the waveforms of a sign-off run made with 6 skipped and 12 counted cycles,
# 4 and 8 give the net charge within 0.01 fC at every corner and vctrl (0.003 fC at the
# worst case, tt and 0.80 V).
SKIPPED = 4
COUNTED = 8
SKEW_SKIPPED = 2
SKEW_COUNTED = 4
# The net charge is a small difference of two 5 fC pulses. At tt, 0.80 V, 10 ps steps read
# it 11% low and 5 ps steps 2% low against 2 ps, so the step is held to 5 ps.
MAX_STEP = "5p"

# Code 8 is half the nominal code and below every code the calibration picks, so a given
# net charge leaves its largest static offset there.
LOWEST_CODE = 8
VMID = 0.575
ENDS = [0.35, 0.80]

PROBES = {"XMPU": (0, "probe_up"), "XMNU": (0, "probe_dn")}
VECTORS = ["v(ref_int)", "v(fdiv)", "v(up)", "v(dn)", "v(out)", "v(vc1)", "v(xcp.rep)", "v(xcp.xp)", "v(xcp.xn)",
           "i(vfilter)", "i(v.xcp.vprobe_up)", "i(v.xcp.vprobe_dn)"]


def clock(name, node, delay):
    return f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})\nr{name} {name}_src {node} 50\n"


def deck(corner, pump, vctrl, code, offset, cycles):
    stop = START + (cycles + 0.5) * PERIOD
    saved = " ".join(VECTORS)
    return decks.head(f"pump charge per cycle at vctrl {vctrl} V, code {code}, fdiv {offset * 1e12:+.1f} ps", corner) + f"""
.include "{corner['root']}/spice/osc_model.spice"
{pump}
""" + decks.supplies(corner) + decks.BIAS_LINE + """
* REFERENCE AND FEEDBACK EDGES
* fdiv comes through a copy of the divider's output stage, so the PFD sees both edge rates
""" + clock("ref", "ref", START) + clock("feedback", "feedback", START + offset) + f"""xrefbuf ref ref_int clk_ctrl vdd 0 refbuf
xdivider feedback fdiv vdd 0 divider_output
xwclk clk_ctrl 0 cparasitic c=50f
xwfdiv fdiv 0 cparasitic c=20f

* CODES AND ENABLE
""" + decks.code_bits("icp", code, 5) + decks.code_bits("force", 0, 2) + f"""venable enable_src 0 {{vdd}}
renable enable_src enable 100

xpfd ref_int fdiv enable up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b icp4 icp3 icp2 icp1 icp0 force1 force0 ib_cp vmid out vc1 vdd 0 cp_probe

* FILTER AND V2I
* the wire's 10 ohm keeps the ammeter out of a loop of capacitors
vfilter out sense 0
xwsense sense filter Rparasitic r=10
xlpf filter vc1 0 lpf
xv2i filter ib_v2i itail_ref vdd 0 v2i
xtail itail_ref spare_fdiv spare_q1 spare_q0 vdd 0 osc_model

.ic v(out)={vctrl} v(filter)={vctrl} v(vc1)={vctrl} v(xtail.excess)=0
.save {saved}
.tran 1p {stop} 0 {MAX_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata charge.txt {saved}
echo "{spice.DONE}"
.endc
.end
"""


def measured(folder, vdd, skipped=SKIPPED, counted=COUNTED):
    columns = spice.read_table(os.path.join(folder, "charge.txt"), ["time"] + VECTORS)
    table = dict(zip(["time"] + VECTORS, columns))
    time = table["time"]
    start = START + skipped * PERIOD - PERIOD / 4
    stop = start + counted * PERIOD
    per_cycle = lambda name: measure.integral(time, table[name], start, stop) / counted
    up = per_cycle("i(v.xcp.vprobe_up)")
    down = -per_cycle("i(v.xcp.vprobe_dn)")
    net = per_cycle("i(vfilter)")
    reference_edges = [t for t in measure.crossings(time, table["v(ref_int)"], vdd / 2, "rise") if start <= t <= stop]
    feedback_edges = [t for t in measure.crossings(time, table["v(fdiv)"], vdd / 2, "rise") if start - PERIOD / 2 <= t <= stop + PERIOD / 2]
    pairs = measure.phase_errors(reference_edges, feedback_edges, PERIOD)
    if len(pairs) != counted:
        raise measure.MeasureError(f"{folder}: {len(pairs)} reference edges in the window, expected {counted}")
    skew = sum(error for _, error in pairs) / len(pairs)
    return {"up": up, "down": down, "net": net, "other": net - (up - down), "skew": skew,
            "vctrl": measure.value_at(time, table["v(out)"], stop)}


def run_cases(corner, pump, cases, skipped=SKIPPED, counted=COUNTED):
    jobs = []
    for vctrl, code, offset in cases:
        folder = os.path.join(corner["folder"], f"v{vctrl:.3f}_code{code:02d}_{offset * 1e12:+.1f}ps")
        jobs.append((deck(corner, pump, vctrl, code, offset, skipped + counted), folder, "charge"))
    spice.run_all(jobs, spice.workers())
    return [measured(folder, corner["vdd"], skipped, counted) for _, folder, _ in jobs]


def main():
    corner = spice.corner()
    decks.check_copies(corner, decks.DIVIDER_COPIES)
    pump = decks.probed(decks.cell_text(corner, "cp"), "cp", "cp_probe", PROBES)

    # fdiv's output stage is slower than the reference buffer: a short first run finds by
    # how much, and the others move fdiv's source by it
    first = run_cases(corner, pump, [(VMID, LOWEST_CODE, 0.0)], SKEW_SKIPPED, SKEW_COUNTED)[0]
    lead = first["skew"]
    print(f"input_skew_ps = {lead * 1e12:.3f}")
    cases = [(v, LOWEST_CODE, lead) for v in [VMID] + ENDS]
    results = run_cases(corner, pump, cases)

    # the charge's slope against fdiv's lag is the pump current that the loop sees
    middle = results[0]
    gain = (first["net"] - middle["net"]) / (middle["skew"] - first["skew"])
    print(f"pump_gain_ua = {gain * 1e6:.3f}")
    if not 0.5 < gain / (LOWEST_CODE * PUMP_UNIT) < 1.5:
        raise measure.MeasureError(f"net charge moves {gain * 1e6:.2f} uA with fdiv's lag, far from code {LOWEST_CODE}")

    # every charge is taken to exact alignment on that slope
    worst = 0.0
    for (vctrl, code, _), found in zip(cases, results):
        aligned = found["net"] + gain * found["skew"]
        tag = f"code{code:02d}_{vctrl * 1000:.0f}mv"
        print(f"up_fc_{tag} = {found['up'] * 1e15:.4f}")
        print(f"down_fc_{tag} = {found['down'] * 1e15:.4f}")
        print(f"skew_ps_{tag} = {found['skew'] * 1e12:.3f}")
        print(f"net_fc_{tag} = {aligned * 1e15:.4f}")
        # the loop cancels the charge by leading or lagging: an excess of up charge makes fdiv lead
        print(f"offset_ps_{tag} = {aligned / (code * PUMP_UNIT) * 1e12:.3f}")
        if abs(aligned) > abs(worst):
            worst = aligned
    print(f"net_fc = {abs(worst) * 1e15:.4f}")
    print(f"offset_ps = {abs(worst) / (LOWEST_CODE * PUMP_UNIT) * 1e12:.3f}")


if __name__ == "__main__":
    spice.bench("charge", main)
