# metlc

metlc is a 10 GHz integer-N charge-pump PLL macro for IHP SG13G2. It clocks a high-speed ADC on a mixed-signal receiver. An HBT LC oscillator near 10 GHz is locked to 32 times a 312.5 MHz reference (300 to 315 MHz) and divided to sampling clocks of 5.0 and 2.5 GHz.

The oscillator is tuned through its tail current. The tail current sets the swing, the swing averages the capacitance of a varactor held at a fixed bias, and so the tank behaves as a current-controlled oscillator. A 4-bit capacitor bank sets the band. The design is carried over from a 90 nm CMOS clock generator (LC-oscillator as a clock for data conversion, conclusions).

```
 ref ─► refbuf ─► pfd ─up/dn─► cp ─► lpf ─vctrl─► v2i ─itail─► vco+coil ─10G─► div2_hbt ─5G─┬─► outgate ─► outbuf ─► out5g
          │ ÷4     ▲           ▲ icp[4:0]                        ▲ band[3:0]                 │
          │        │           │ force[1:0]                      │                           ▼
       clk_ctrl    └── fdiv ◄─ div4_tspc ◄─ cml2cmos ◄─ div2_cml ◄─2.5G─ div2_cml ◄──────────┘
                                                         └─► outgate ─► outbuf ─► out2g5
```

The oscillator and the HBT divider run from vdd_osc (2.5 V), everything else from vdd (1.2 V).

## Results

Every figure below comes from schematics (transistor level, with estimated wire loads); nothing is extracted yet. Each names its bench, run and corner. The loop and oscillator numbers are from `signoff run signoff/metlc.toml` as .ci/run makes it in a clean clone; doc/datasheet.rst lists every run.

| figure | value | limit | run |
|---|---|---|---|
| phase error, last 32 reference cycles | 9.26 ps | at most 20 ps | loop bench at tt, settling run: oscillator and dividers behavioural, fitted to the transistor oscillator at tt; reference buffer, PFD, pump, filter, V2I and bias as schematics |
| starting phase error | 572 ps | at least 300 ps | the same run |
| oscillator cycles in each fdiv period | 32 in all 10 periods | 32 | loop bench at tt, ten reference cycles of the whole schematic deck from lock |
| sign of the correction | right | right | the same run |
| power, both supplies, locked | 28.3 mW | at most 40 mW | the same run |
| oscillator range | 9.04 to 11.20 GHz | 9.60 to 10.08 GHz covered | vco bench at tt, schematic divider as load |
| smallest band overlap | 72% of a band step | at least 25% | the same run |
| pump and V2I bias drift, -40 to 125 C | 0.9% | at most 5% | bias bench at tt |
| phase error at ss and ff, last 32 cycles | 57.8 ps and 0.8 ps | at most 20 ps | loop bench at ss and ff, settling runs; ss is still open |
| smallest band overlap at ss and ff | 8.4% and 123% | at least 25% | vco bench at ss and ff; ss is still open |
| whole schematic loop, 0.8 us | projected 167 to 225 min (tt), 213 min (ss) | 30 min a corner | loop_slice bench, 20 ns at tt and ss |

The whole schematic deck takes far over 30 minutes a corner, so the loop bench uses the two-run form: the settling run with a behavioural oscillator and dividers fitted at the corner, and ten reference cycles of the whole deck from lock. `make loop` runs the whole deck for 0.8 us. The rows still open, and every part not built yet, are listed in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (read `signoff help`). `signoff run signoff/metlc.toml` judges every row of the specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Getting started

A machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, xschem, `signoff`, Python 3 and make. Two commands do the rest:

```
make loop CORNER=tt     # netlists from the schematics, then the whole closed loop on transistors
make test               # the tests of the measurement code and the set-up
```

`make loop` also takes a temperature and a supply as a share of nominal, as in `make loop CORNER=ss TEMP=125 SUPPLY=0.95`. The whole deck takes three to four hours a corner on one core. `.ci/run` is what CI runs: it installs what it needs, rebuilds every netlist and checks it against the committed one, runs `make test` and then `signoff run` on each configuration in signoff/.

## Repository

| folder | holds |
|---|---|
| cells/ | xschem leaf cells and their netlists, written by `make netlists` |
| spice/ | the core level (pll_core), the coil model, the sampler load and the behavioural oscillator of the settling run |
| bench/ | block benches (ngspice decks) and the command benches vco and loop |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the set-up |
| doc/ | datasheet, design review, design failures, plots and their generators |

The schematics are kept as xschem text, with the reason for each size beside the device. Some were first laid out by a one-off script that placed net labels on pin coordinates; that script is not kept, and the files are edited as text since.
