metlc datasheet
===============

metlc is an integer-N charge-pump PLL on IHP SG13G2 that clocks a high-speed ADC. It multiplies a 312.5 MHz reference by 32 in an HBT LC oscillator and gives 5.0 and 2.5 GHz sampling clocks. This sheet is written by hand for now. Every figure names the bench and run that made it, and says whether it comes from schematics, a behavioural model or an extracted layout. No layout is drawn yet, so no figure is extracted.

Operation
---------

The loop is a tri-state PFD, a cascode charge pump with a 5-bit current (code times 4 uA), a second-order passive filter (R1 14.5 kohm, C1 16 pF, C2 0.64 pF) and a V2I that sets the oscillator's tail current from the filter voltage. The window of the filter voltage is 0.35 to 0.80 V, and the V2I maps it to 2.5 to 5.0 mA of tail.

The oscillator is a cross-coupled npn13G2 pair on a 0.6 nH coil (Q 11 at 10 GHz, outside the cells). Its varactors are hv PMOS devices with source and drain on the tank and the gate at a fixed bias, 0.70 V below vdd_osc at tt, taken from a diode-connected hv PMOS that follows the varactor's threshold. The tail current sets the swing and the swing sets how much of each cycle the varactors spend in inversion, so the frequency rises with the tail current. A 4-bit bank of cap_cmim units switched to vss by hv NMOS devices sets the band; a set bit puts its capacitors in, so the frequency falls as the band code rises. The bank's level shifters and drivers run from vdd_osc.

The divider chain is an HBT CML divide-by-2 at 10 GHz with AC-coupled outputs into the 1.2 V domain, two sg13_lv CML divide-by-2 stages, a CML-to-CMOS converter and a TSPC divide-by-4 whose Gray state is brought out for the logic's frequency counter. Each output has a retiming CML gate, so enable and disable pass whole pulses, and a CML buffer into the sampler.

Pins
----

The core level, spice/pll_core.spice, has these pins. The logic that drives the codes is not built yet.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ref
     - in
     - reference clock, 300 to 315 MHz, 1.2 V CMOS
   * - enable
     - in
     - PFD enable
   * - force[1:0]
     - in
     - 00 normal, 01 both filter nodes at vmid, 10 vc1 at vmid and pump up, 11 vc1 at vmid and pump down
   * - icp[4:0]
     - in
     - pump current, code times 4 uA
   * - band[3:0]
     - in
     - oscillator band; the frequency falls as the code rises
   * - out5g_en, out2g5_en
     - in
     - output enables, asynchronous
   * - out5g_p/n, out2g5_p/n
     - out
     - CML sampling clocks into 50 fF a side
   * - clk_ctrl
     - out
     - reference divided by 4, the logic's clock
   * - fdiv, q[1:0]
     - out
     - divided clock and the divide-by-4's Gray state
   * - vdd, vdd_osc, vss
     - supply
     - 1.2 V, 2.5 V, ground

Closed loop
-----------

The whole deck of schematic transistors, run for 0.8 us at a 2 ps maximum step, is projected to take far over 30 minutes a corner:

.. list-table::
   :header-rows: 1

   * - run
     - 20 ns took
     - 0.8 us projected
   * - loop_slice bench at tt, first run
     - 5.6 min
     - 225 min
   * - loop_slice bench at ss
     - 5.3 min
     - 213 min
   * - loop_slice bench at tt, second run
     - 4.2 min
     - 167 min

These slices ran with one to three other ngspice runs on the machine, which is why the two tt slices differ. Nearly all the time goes into evaluating about 500 PSP transistors at every time step, so the kit's flip-flops, the pump's code logic and the bank drivers cost as much as the oscillator does. The loop bench therefore uses the two-run form at every corner. The settling run keeps the reference buffer, PFD, pump, filter, V2I and bias as schematic transistors and replaces the oscillator and dividers with spice/osc_model.spice. That model loads the V2I with the oscillator's own tail diode and gate filter, and its frequency follows a parabola fitted to three transistor runs of the oscillator, V2I and bias at the same corner. The check run is ten reference cycles of the whole schematic deck, started from the settled control voltage with the reference 100 ps late; it counts the oscillator cycles in every fdiv period and checks that the pump moves C1 against the phase error. `make loop CORNER=tt` runs the whole deck for 0.8 us.

Results of the loop bench, from `signoff run signoff/metlc.toml` (.ci/run in a clean clone, all three corners at once; schematics and, in the settling run, the fitted model):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - run
   * - band, pump code
     - 7, 12
     - 5, 17
     - 10, 12
     - tuning runs (schematic oscillator, V2I and bias)
   * - local gain at the preset
     - 713 MHz/V
     - 497 MHz/V
     - 718 MHz/V
     - tuning runs
   * - preset vctrl
     - 0.507 V
     - 0.708 V
     - 0.536 V
     - tuning runs
   * - starting phase error
     - 572 ps
     - 591 ps
     - 560 ps
     - settling run
   * - phase error, last 32 cycles
     - 9.3 ps
     - 57.8 ps
     - 0.8 ps
     - settling run
   * - mean phase error, last 32 cycles
     - -8.0 ps
     - -52.7 ps
     - 0.8 ps
     - settling run
   * - oscillator cycles in each of 10 fdiv periods
     - 32
     - 32
     - 32
     - check run (schematic)
   * - phase error at the check run's first and last edge
     - 222, 21 ps
     - 241, 116 ps
     - 209, -17 ps
     - check run (schematic)
   * - change of vc1 over the check run
     - -11.7 mV
     - -10.1 mV
     - -12.9 mV
     - check run (schematic)
   * - power, both supplies
     - 28.3 mW
     - 29.4 mW
     - 31.9 mW
     - check run (schematic)
   * - bench time
     - 33 min
     - 34 min
     - 34 min
     - whole bench, three corners at once

At ss the phase error settles to a static offset near -50 ps, with the loop at 0.71 V and 125 C. It grows as the pump current falls (49.9 ps at code 19 in an earlier run, 57.8 ps at code 17), so a fixed charge of about 2.5 fC a cycle is out of balance. The pump's leakage into out and vc1 at that point is 0.25 nA and 15 pA (a DC run of cp at ss), which is far too small; the switches' charge injection at the top of the window is the next suspect.

The lock transient of the settling run at tt is in lock_transient.png, drawn by plots/lock_transient.py from the phase_error.csv that the loop bench writes.

Oscillator
----------

From the vco bench (signoff sim): every band at the two ends of the control window, with the V2I, the bias and the schematic HBT divider (with its first CML divider) as load.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lowest frequency (band 15 at 0.35 V)
     - 9.04 GHz
     - 8.73 GHz
     - 9.37 GHz
   * - highest frequency (band 0 at 0.80 V)
     - 11.20 GHz
     - 10.83 GHz
     - 11.52 GHz
   * - fine range, smallest
     - 2.25%
     - 1.40%
     - 2.71%
   * - smallest overlap of adjacent bands
     - 72%
     - 8.4%
     - 123%
   * - swing a side, least
     - 0.136 V
     - 0.102 V
     - 0.149 V
   * - varactor source-gate voltage over a cycle
     - 0.35 to 0.96 V
     - 0.38 to 0.91 V
     - 0.28 to 0.99 V
   * - bank switch gate, on and off
     - 2.50, 0.00 V
     - 2.38, 0.00 V
     - 2.63, 0.00 V
   * - core Vce peak
     - 1.68 V
     - 1.61 V
     - 1.74 V
   * - core Vcb, least
     - 0.17 V
     - 0.24 V
     - 0.10 V
   * - core base current
     - into the base
     - into the base
     - into the base

Band steps near 10 GHz are 116 to 150 MHz at tt. The step from band 7 to band 8, where bit 3 switches, is about a third larger than its neighbours, and at ss that step and the narrower fine range leave only 8.4% of overlap.

Blocks
------

Block benches at tt (signoff sim), schematics. More corners are in the failure notes and in the benches' own runs.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - tt
   * - refbuf
     - ref_int delay, clk_ctrl
     - 92 ps, 78.125 MHz at 49.6% duty
   * - pfd
     - output pulse in lock; up minus dn for fdiv 20 ps late
     - 171 ps; 23.5 ps
   * - cp
     - current at code 16 over 0.35 to 0.80 V; up and down mismatch
     - 64.0 to 64.6 uA; 0.58%
   * - cp
     - force step at code 3
     - +177 mV, -178 mV
   * - v2i
     - itail_ref at 0.35, 0.575, 0.80 V
     - 313, 467, 625 uA
   * - bias
     - ib_cp over -40 to 125 C from 27 C
     - -0.9% to +0.1%
   * - div2_hbt
     - divides 9.2 to 10.6 GHz at 0.1 to 0.3 V a side; current
     - yes; 2.8 mA
   * - div2_cml
     - swing at 5.0 GHz in; duty; current
     - 443 mV; 50.0%; 1.22 mA
   * - div4_tspc
     - fdiv edges; sequence errors
     - 53 ps and 49 ps; 0
   * - outgate
     - shortest 5 GHz and 2.5 GHz pulse through enable and disable
     - 91.5% and 99.9% of a half period
   * - outbuf
     - duty; swing single-ended
     - 49.9%; 0.19 V

Known shortfalls
----------------

- At ss the loop settles on a static phase offset near -50 ps (lock_corners, open), and the bands overlap by only 8.4% of a step (band_overlap, open).

- The 5 GHz output swing is 0.19 V single-ended, about half of what the buffer was sized for, because the gate cannot drive the buffer's large input pair. At ss the 5 GHz gate's shortest pulse falls to 74% of a half period.
- The PFD's pulse in lock is 171 ps rather than 150 ps, set by the kit flip-flop's clock-to-Q and reset-to-Q delays.
- fdiv's edges reach 77 ps at ss against 60 ps.
- The V2I's gain follows its resistor: -13% at ss and +20% at ff.

Porting note
------------

The original is a 90 nm CMOS clock generator whose current-controlled ring oscillator set the jitter. Its LC replacement kept the current-controlled interface by tuning through the tail current, and that interface is kept here. Two things change on SG13G2. The core and the first divide-by-2 are npn13G2 HBTs, whose transit frequency makes a 10 GHz tank and a 10 GHz first divider easy, but whose BVceo of 1.4 V asks for a low-impedance base drive and a controlled Vce. The oscillator and the HBT divider therefore run from their own 2.5 V supply, vdd_osc, which also gives the tank headroom above the tail and keeps the divider chain's switching off the oscillator's supply. The varactor bias and the bank drivers are referred to vdd_osc, so supply noise stays common mode, as in the original. Fractional-N operation, for finer frequency steps, would follow.

Area
----

Not yet reported: no block is drawn.
