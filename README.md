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

The HBT divide-by-2 is drawn (doc/div2_hbt_layout.png), and every bench that uses it simulates its extraction. The other blocks are schematics at transistor level with estimated wire loads, and the model is fitted to them. Each figure names its bench and corner. They are the figures of `signoff run` on signoff/metlc.toml and signoff/div2_hbt.toml as .ci/run makes it in a clean clone (29 min of wall time and 123.6 CPU-minutes on 8 cores, against 150), and doc/datasheet.rst lists the runs and each bench's CPU time.

| figure | tt | ss | ff | limit | bench, source |
|---|---|---|---|---|---|
| closed-loop bandwidth, worst of five references | 3.75 MHz | 3.87 MHz | 3.54 MHz | 3 to 5 MHz | model, fitted to the blocks (extracted divider, the rest schematic) |
| phase margin, worst | 60.0 deg | 59.2 deg | 58.7 deg | at least 55 deg | model |
| lock time from cold start, worst, with a 300 MHz start that takes the calibration's band step | 17.36 us | 16.88 us | 17.12 us | at most 20 us | model, with the logic |
| phase error, last 32 reference cycles | 1.4 ps | 4.9 ps | 0.3 ps | at most 20 ps | loop, settling run: behavioural oscillator and dividers, the rest schematic, logic in d_cosim |
| starting phase error | 386 ps | 371 ps | 393 ps | at least 300 ps | the same run |
| model against transistors, same phase step | 4.3% | 8.4% | 7.5% | at most 20% | loop, worse of the settling and check runs |
| oscillator cycles in each fdiv period, sign of the correction | 32 in all 10, right | 32, right | 32, right | 32, right | loop, check run: the core on transistors from the settled point, control lines through kit buffers, extracted divider, the rest schematic |
| power, both supplies, locked, both outputs running | 37.1 mW | 34.8 mW | 41.9 mW | at most 40 mW (tt) | the same run; analog core (pll_core) alone; the control logic's power is not included |
| oscillator range | 9.06 to 10.64 GHz | 9.00 to 10.69 GHz | 9.14 to 10.60 GHz | 9.60 to 10.08 GHz covered | vco, extracted divider as load |
| smallest band overlap | 171% | 80% | 265% | at least 25% | vco |
| divider duty at 9.60 and 10.08 GHz, least tank swing | 49.91% | 49.82% | 49.90% | 48 to 52% | div2_hbt (signoff/div2_hbt.toml), extracted |
| 5 GHz output duty | 49.60% | 49.55% | 49.44% | 48 to 52% | output, extracted divider with schematic gate and buffer |
| 5 GHz duty over 20 mismatch samples | 46.84 to 52.71% over 11, 9 unsettled | | | 48 to 52% | output, unmet (pending) |
| shortest pulse through enable and disable, 5 and 2.5 GHz | 93.0%, 98.6% | 92.7%, 99.0% | 89.3%, 98.1% | at least 90% | enable, extracted divider; 5 GHz at ff unmet (pending) |
| pump net charge a cycle in lock, code 8 | 0.353 fC | 0.089 fC | 0.238 fC | at most 0.40 fC | charge, schematic |
| bandwidth and window with codes held from -40 to 125 C | 3.23 to 4.66 MHz, 0.451 to 0.698 V | | | 3 to 5 MHz, 0.35 to 0.80 V | drift, model at tt |
| logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | logic, Verilator around the models and Icarus, with the stopped reference, late writes and silent oscillator cases |

The whole schematic deck takes hours a corner (it needs about 1 us after its enable to settle, at 5 to 9 ns of circuit time a CPU-minute), so the loop bench uses the two-run form: a settling run with the oscillator and dividers behavioural, fitted at the corner, and the logic in d_cosim, then ten reference cycles of the core on transistors alone from the settled point, with its control lines driven through kit buffers. `make loop` runs the whole deck through the macro until it has settled. The rows still open, the listed misses and every part not built yet are in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (read `signoff help`). `signoff run signoff/metlc.toml` judges every row of the specification at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

## Getting started

A machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout's Python module (for the layout plot), `signoff`, Verilator, Icarus Verilog, a C++ compiler, Python 3 and make. Two commands do the rest:

```
make loop CORNER=tt     # netlists and the divider's extraction, then the whole closed loop on transistors until it settles
make test               # the tests of the measurement code and the set-up
```

`make model CORNER=ss` refits the real-number models from the block benches at that corner, writes model/fit_ss.args and runs the logic bench on them. `python3 bench/logic.py --folder DIR` runs the logic's reset test and testbench alone, which needs Verilator 5 and Icarus Verilog (5.046 and 13 are used here). `make layout` draws div2_hbt with Magic (layout/div2_hbt.tcl), extracts it, redraws doc/div2_hbt_layout.png, runs `signoff run signoff/div2_hbt.toml` (DRC, LVS, extraction and the divider's duty at every corner) and then the loop bench on the extracted divider. The drawn divider is 98.4 um by 44.4 um (4369 um2). `make drift CORNER=ff` runs the codes-held drift case at another process corner. `make crossings` runs each block's bench at the crossings of the specification's ranges, and the divider chain on the core's own bias at every crossing of process, temperature and both supplies (about 355 CPU-minutes, one run a core).

`make loop` also takes a temperature and a supply as a share of nominal, as in `make loop CORNER=ss TEMP=125 SUPPLY=0.95`. It prints a progress line at each reading of the run (circuit time, CPU time and where the next reading and the longest run fall at the pace so far), and its runs are in build/loop/. The whole deck took 3 h 56 min at tt on one core here. `.ci/run` is what CI runs: it installs what it needs, rebuilds every netlist and checks it against the committed one, draws and extracts the divider, runs `make test` and then `signoff run` on each configuration in signoff/. It ends with the CPU time of every bench at every corner and of each planted fault, which .ci/cpu_time.py samples from /proc while the run goes on.

## Repository

| folder | holds |
|---|---|
| cells/ | xschem leaf cells and their netlists, written by `make netlists` |
| layout/ | the Magic script that draws div2_hbt, the finger merge of its extraction and the layout plot's generator |
| spice/ | the core level (pll_core), the macro (metlc, with the logic through d_cosim), the coil model, the sampler load and the behavioural oscillator of the settling run |
| rtl/ | the control logic in SystemVerilog |
| model/ | the block fits, the loop equations and the real-number SystemVerilog models |
| bench/ | block benches (ngspice decks), the command benches (vco, loop, charge, logic) and the crossings script |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the set-up |
| doc/ | datasheet, design review, design failures, plots and their generators |

The schematics are kept as xschem text, with the reason for each size beside the device. Some were first laid out by a one-off script that placed net labels on pin coordinates; that script is not kept, and the files are edited as text since.
