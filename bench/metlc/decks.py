"""Deck text shared by the command benches."""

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
