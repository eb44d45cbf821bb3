"""Deck text shared by the command benches."""

import os

from . import spice

BIAS_PORTS = "ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25 vmid vcm vbias_var"


BIAS_LINE = f"xbias {BIAS_PORTS} vdd vdd_osc 0 bias\n"


def head(title, corner):
    return f"""* {title}
.include "{corner['header']}"
.include "{corner['netlist']}"
.include "{corner['root']}/spice/coil.spice"
"""


def supplies(corner):
    return f"""vdd vdd 0 {corner['vdd']}
vdd_osc vdd_osc 0 {corner['vdd_osc']}
"""


def band_bits(code, prefix="band"):
    """Band code bits tied to the rails, as the logic holds them."""
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} out of range")
    return "".join(f"v{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n" for bit in range(4))


def code_bits(prefix, value, width):
    """A code's bits as rail sources through 100 ohm, as a bench drives a block's control pins."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"{prefix} code {value} does not fit {width} bits")
    return "".join(f"v{prefix}{bit} {prefix}{bit}_src 0 {{{'vdd' if value >> bit & 1 else 0}}}\n"
                   f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 100\n" for bit in range(width))


def oscillator(code):
    """Bias, V2I, oscillator, coil and the HBT divider with its first CML load."""
    return band_bits(code) + BIAS_LINE + f"""xv2i vctrl ib_v2i itail_ref vdd 0 v2i
xvco itail_ref band3 band2 band1 band0 vbias_var tank_p tank_n vdd vdd_osc 0 vco
xcoil tank_p tank_n vdd_osc coil
xdiv2_hbt tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc 0 div2_hbt
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd 0 div2_cml
"""


def oscillator_run(corner, code, vctrl, stop, probes, title):
    """The oscillator with its load at a fixed vctrl, writing the probes to wave.txt."""
    vectors = " ".join(f"v({name})" for name in probes)
    return head(title, corner) + supplies(corner) + f"""vctrl vctrl 0 {vctrl}
""" + oscillator(code) + f"""
* start the tank off balance; every other node starts at its operating point
.ic v(tank_p)={corner['vdd_osc'] + 0.1} v(tank_n)={corner['vdd_osc'] - 0.1}
.save {vectors}
.tran 2p {stop} 0 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata wave.txt {vectors}
echo "{spice.DONE}"
.endc
.end
"""


def cell_text(corner, cell):
    """The subcircuit of one cell, read from the netlist that signoff hands the bench."""
    paths = [corner["netlist"]]
    with open(corner["netlist"]) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                paths.append(words[1].strip('"'))
    for path in paths:
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            lines = handle.read().splitlines()
        start = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
        if start:
            end = next((index for index in range(start[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
            if end is None:
                raise spice.SimulationError(f"{path}: subcircuit {cell} has no .ends")
            return "\n".join(lines[start[0]: end + 1]) + "\n"
    raise spice.SimulationError(f"no netlist of {corner['netlist']} holds subcircuit {cell}")


def probed(text, cell, name, probes):
    """A copy of a subcircuit, renamed, with a 0 V ammeter in series with chosen device pins.

    probes maps a device name to (pin index, ammeter name); the ammeter's current flows
    from the device's pin to the net it was on.
    """
    lines = text.splitlines()
    header = lines[0].split()
    if header[:2] != [".subckt", cell]:
        raise spice.SimulationError(f"text does not open subcircuit {cell}")
    lines[0] = " ".join([".subckt", name] + header[2:])
    found = set()
    extra = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in probes:
            continue
        pin, ammeter = probes[words[0]]
        net = words[1 + pin]
        inner = f"{ammeter}_pin"
        words[1 + pin] = inner
        lines[index] = " ".join(words)
        extra.append(f"v{ammeter} {inner} {net} 0")
        found.add(words[0])
    missing = sorted(set(probes) - found)
    if missing:
        raise spice.SimulationError(f"subcircuit {cell} has no device " + ", ".join(missing))
    return "\n".join(lines[:-1] + extra + lines[-1:]) + "\n"


# devices of spice/osc_model.spice copied from the cells, which must keep their sizes
TAIL_COPIES = [("vco", "XMd", "xmd"), ("vco", "XRg", "xrg"), ("vco", "XCg", "xcg"), ("vco", "XMt", "xmt")]
DIVIDER_COPIES = [("div4_tspc", "XM23", "xmpa"), ("div4_tspc", "XM24", "xmna"),
                  ("div4_tspc", "XM25", "xmpb"), ("div4_tspc", "XM26", "xmnb"),
                  ("div4_tspc", "XM21", "xmp"), ("div4_tspc", "XM22", "xmn")]


def sizes(line):
    return sorted(word.lower() for word in line.split() if word.split("=")[0].lower() in ("w", "l", "ng"))


def check_copies(corner, copies):
    """The devices of osc_model named in copies must have the sizes of their originals in the cells."""
    with open(os.path.join(corner["root"], "spice", "osc_model.spice")) as handle:
        model = {line.split()[0].lower(): line for line in handle if line.split()}
    cells = {}
    for cell, device, copy in copies:
        if cell not in cells:
            cells[cell] = {line.split()[0]: line for line in cell_text(corner, cell).splitlines() if line.split()}
        if device not in cells[cell] or copy not in model:
            raise spice.SimulationError(f"{cell} device {device} or its copy {copy} in osc_model is missing")
        if sizes(cells[cell][device]) != sizes(model[copy]):
            raise spice.SimulationError(f"osc_model's {copy} {sizes(model[copy])} differs from "
                                        f"{cell}'s {device} {sizes(cells[cell][device])}")
