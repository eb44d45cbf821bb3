metlc datasheet
===============

metlc is an integer-N charge-pump PLL on IHP SG13G2 that clocks a high-speed ADC. It multiplies a 312.5 MHz reference by 32 in an HBT LC oscillator and gives 5.0 and 2.5 GHz sampling clocks. This sheet is written by hand for now. Every figure names the bench and run that made it, and says whether it comes from schematics, a behavioural model or an extracted layout. The HBT divide-by-2 is drawn, and every bench that uses it simulates its extraction. The other blocks are schematics with estimated wire loads.

Operation
---------

The loop is a tri-state PFD, a cascode charge pump with a 5-bit current (code times 4 uA), a second-order passive filter (R1 14.5 kohm, C1 16 pF, C2 0.64 pF) and a V2I that sets the oscillator's tail current from the filter voltage. The window of the filter voltage is 0.35 to 0.80 V, and the V2I maps it to a tail reference of 217 to 381 uA at tt, which the oscillator's tail mirror (ratio 8) makes 1.7 to 3.0 mA of tail (1.6 to 2.7 mA at ss, 1.9 to 3.4 mA at ff). The V2I's output mirror was cut from a ratio of 7 to 3 for this window.

The oscillator is a cross-coupled npn13G2 pair on a 0.6 nH coil (Q 11 at 10 GHz, outside the cells). Its varactors are hv PMOS devices with source and drain on the tank and the gate at a fixed bias, 0.70 V below vdd_osc at tt, taken from a diode-connected hv PMOS at 110 uA that follows the varactor's threshold and holds the node at 0.7 kohm. Its current comes from a 16 kohm rppd, so mirror noise stays off the node. The varactor is 15 rows of 20 fingers a side, and the schematic carries its n-well junction to the substrate with the substrate resistance. The tail current sets the swing and the swing sets how much of each cycle the varactors spend in inversion, so the frequency rises with the tail current. A 4-bit bank of cap_cmim units switched to vss by hv NMOS devices sets the band; a set bit puts its capacitors in, so the frequency falls as the band code rises. The bank's level shifters and drivers run from vdd_osc.

The divider chain is an HBT CML divide-by-2 at 10 GHz with AC-coupled outputs into the 1.2 V domain, two sg13_lv CML divide-by-2 stages, a CML-to-CMOS converter and a TSPC divide-by-4 whose Gray state is brought out for the logic's frequency counter. Each output has a retiming CML gate, so enable and disable pass whole pulses, and a CML buffer into the sampler.

The two CML dividers and the converter take their bias from a constant-swing reference in the bias cell. An OTA forces vref, 0.54 of vdd, across a 28 kohm rppd, and PMOS copies of that current (23.1 uA at tt, 19.6 uA at ss, 27.3 uA at ff, bias bench at each corner) feed each cell. The dividers' loads are rppd too, so each stage's tail current times its load resistance holds over process and temperature and follows vdd. The swings that the chain bench reads still move with the HBT divider's output, which follows the beta multiplier (table under Crossings). The HBT divider, the output gates and the buffers still take copies of the beta multiplier (review:M4 on the pending list).

Pins
----

The macro is spice/metlc.spice: the analog core (spice/pll_core.spice) with its control logic (rtl/, run through d_cosim in simulation).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ref
     - in
     - reference clock, 300 to 315 MHz, 1.2 V CMOS
   * - rst_n
     - in
     - asynchronous reset, active low, released on the second clk_ctrl edge
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - register port, taken on the rising clk_ctrl edge with reg_we high
   * - reg_rdata[7:0]
     - out
     - the register at reg_addr
   * - clk_ctrl
     - out
     - reference divided by 4, the logic's and the register port's clock
   * - lock, cal_fail
     - out
     - lock flag, calibration failure
   * - out5g_p/n, out2g5_p/n
     - out
     - CML sampling clocks into 50 fF a side, gated off until lock
   * - vdd, vdd_osc, vss
     - supply
     - 1.2 V, 2.5 V, ground

The core level has the logic's signals as pins: enable (PFD), force[1:0] (00 normal, 01 both filter nodes at vmid, 10 vc1 at vmid and pump up, 11 vc1 at vmid and pump down), icp[4:0] (pump current, code times 4 uA), band[3:0] (the frequency falls as the code rises), out5g_en and out2g5_en, and fdiv and q[1:0] (the divided clock and the divide-by-4's Gray state).

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - reset
   * - 0
     - control
     - 0 start (strobe, reads 0), 1 preset_start (strobe, reads 0), 2 auto_restart, 3 out5g_en, 4 out2g5_en
     - 0x1C
   * - 1
     - band
     - 4 override, 3:0 band
     - 0x00
   * - 2
     - pump
     - 5 override, 4:0 pump code
     - 0x10
   * - 3
     - windows
     - 3:0 search and lock window, 7:4 calibration window, each log2 of reference cycles, held to 6 to 12 on write
     - 0x98
   * - 4
     - status (read)
     - 0 lock, 1 cal_fail, 2 lock_lost (sticky until the next start), 3 busy, 4 osc_fail
     - 0x00
   * - 5
     - band result (read)
     - 3:0 band in use, 0 until the first start
     - 0x00
   * - 6
     - pump result (read)
     - 4:0 pump code in use, 0 until the first start
     - 0x00
   * - 7
     - none
     - reads 0
     - 0x00

Writes to addresses 4 to 7 are ignored. Start wins when start and preset_start are written together. The band and pump overrides (override bit and value) and the windows are latched by the start or preset_start write and hold through that start's retries and automatic restarts, so a write during a start acts at the next one. auto_restart and the two output enables act at once. In idle, after reset, the PFD is off, both outputs are gated off, and band and pump code follow their registers.

Start-up and lock
-----------------

A write of start runs the cold start. Times are for a 312.5 MHz reference and the default windows.

.. list-table::
   :header-rows: 1

   * - step
     - state
     - time
   * - bias wait
     - force 01, PFD off, band 8 or the override
     - 1.02 us
   * - band search, binary from band 8, four counts of 256 cycles
     - force 01
     - 4.25 us
   * - neighbour count, the nearer band kept
     - force 01
     - 1.06 us
   * - gain counts at code 3, pump up, down, then both nodes at vmid, 512 cycles each
     - force 10, 11, 01
     - 5.64 us
   * - code from the slope of the parabola through the three counts at the target
     - force 01
     - 0.23 us
   * - release
     - force 00, PFD on
     - about 12.2 us after the start
   * - lock flag, outputs ungated
     - the coherent phase within one count of its anchor for four windows of 256 cycles
     - 3.3 us later
   * - one band step when the up and down counts do not bracket the target
     - repeat of the gain counts
     - 3.8 us more

The search also checks that the oscillator runs. Band 8 to band 4 or 12 moves the count by 2.9 to 4.4% over the tt, ss and ff fits, so the second search count must differ from the first by 1/64 to 1/16 of the count, upward for band 4 and downward for band 12. A divider that runs free with no input gives a count in range that does not move with the band, and this check stops it. A count window in which any clk_ctrl cycle adds fewer than 8 counts (16 is nominal) is not taken as a reading. Either fault sends the start back to the bias wait, eight attempts in all, which waits 16.7 us for a silent oscillator and 25.2 us for a free-running divider before osc_fail is set. With the band override the search is skipped, and the up count must instead lie at least 1/256 of the count above the down count. The checks use the search's own counts, so a cold start takes no longer.

The code is set so that the crossover Icp R1 Kv / (2 pi N) is fref/125, which puts the closed-loop -3 dB bandwidth near 3.7 MHz. cal_fail is set when no band brackets the target or the code would leave 1 to 31, and osc_fail when the oscillator has not answered after the eighth attempt. Either leaves the PFD off with force 01 and the outputs off until the next start, and auto_restart does not act on it.

After lock the logic compares its coherent quarter-cycle phase (the fvco/8 count less 16 a clk_ctrl cycle, never cleared) with its value at lock. A change of more than two quarters is a cycle slip. It gates both outputs off, clears lock and sets lock_lost, and with auto_restart the cold start runs again. A change of one quarter is the counter's own dither near its sampling edge and is not a slip.

The reference is watched from the fdiv domain, which keeps running while the oscillator does. A flip-flop toggled by clk_ctrl reaches the fdiv domain through two flip-flops, and eight fdiv edges with no change of it set a stall flag. That is 35.9 ns after the last clk_ctrl edge at 312.5 MHz (the eleventh fdiv edge). The flag clears lock and gates both outputs off at once, without waiting for clk_ctrl, and lock_lost reads as set. When clk_ctrl returns, the flag reaches the clk_ctrl domain through a two-flip-flop synchroniser, the sequencer takes it, and only then is the flag in the fdiv domain released. After lock, auto_restart then runs the cold start again; without it the logic stays lost with the outputs off. A stall during a start restarts that start from the bias wait without setting lock_lost, because a gap in a count window corrupts the count. A clk_ctrl period holds 4 fdiv periods in lock and 3.6 to 4.5 at any band, force mode and reference, so no band change or force mode can reach eight. Reset clears both domains, and the count is armed only by the first clk_ctrl edge after reset, since the clk_ctrl domain leaves reset after the fdiv domain. Gaps too short for the watchdog are caught by the counter: a clk_ctrl cycle that adds more than 24 counts (14 to 18 at any band) restarts the start, which covers gaps over about 6 ns. After lock the slip detector sees gaps over about 2 ns. When the oscillator stops, fdiv stops with it and the watchdog is silent, and the slip detector clears lock within 45 ns. The restart that follows waits for the oscillator as a first start does.

A preset start skips the search and the calibration. It takes band and pump code from the registers, releases the force and enables the PFD on the clk_ctrl edge that takes the write. The loop bench uses it.

The logic bench (bench/logic/logic_tb.sv, Verilator around the real-number models with the tt fit) holds the start against a stopped reference, late register writes and a silent oscillator. Its figures are deterministic, and these are from its run in the sign-off run below.

.. list-table::
   :header-rows: 1

   * - case
     - what happens
     - result
   * - reference held still 1 us and 5 us after lock
     - lock and outputs off, lock_lost set, cold start again when it returns
     - off 35.9 ns after the last clk_ctrl edge, relocked at band 5, code 15 after 15.7 and 15.6 us
   * - the same with auto_restart off
     - the logic stays lost
     - outputs off, lock_lost set, busy clear
   * - 60 ns gap of the reference in each of the eight count windows, and a 10 ns gap in the up count
     - the start restarts
     - every start locks at band 5, code 15, with no lock_lost
   * - each writable register written during each of seven steps of a start (28 starts)
     - the write acts at the next start
     - every start ends at band 5, code 15, within 0.1 us of the undisturbed lock flag
   * - oscillator stopped for 5 us after lock
     - outputs off, relock after it returns
     - off after 44.8 ns, relocked at band 5, code 15 14.8 us after it returns
   * - oscillator starting 1, 4, 8 and 15 us late
     - lock at the undisturbed point
     - band 5, code 15 in every case
   * - oscillator starting 30 us late
     - osc_fail
     - osc_fail at 16.7 us, never a lock
   * - divider running free with no input, with and without the band override
     - osc_fail
     - osc_fail, never a lock, no cal_fail

The logic synthesises to 3938 cells of the kit's standard cells (61,024 um2, 543 flip-flops, no latch), from a Yosys run (read_slang, synth, mapping to the typical 1.2 V library) made outside CI and not kept. The flow (timing, routing) is not built yet.

Loop model
----------

The model bench measures the blocks at the corner (oscillator at bands 0, 8 and 15 and 0.35, 0.50, 0.65 and 0.80 V with band 8 at vmid, pump current at seven codes, filter, V2I into the tail, PFD, reference buffer and divider delays), fits the real-number models in model/, cold-starts the logic on them at five references and puts each locked point through the loop equations. Each oscillator run lasts 5.5 ns and is read as an exponential through 0.5 ns window means from 2 ns, because the tank's frequency still relaxes (mostly vbias_var recovering, about 2.5 ns) where a plain window would read it. Against scratch runs of 30 ns at tt, ss and ff, made outside CI, this reads within 89 ppm of the settled frequency, where the earlier plain window of 6 to 8.5 ns read up to 288 ppm high. Each band's cubic passes through its run nearest vmid, where the band search holds vc1. Two more runs, band 5 at 0.425 V and band 10 at 0.725 V, are held out of the fit, and the bench prints the fit's error against them as fit_holdout_error_pct and fails above 0.3%. A single run is also rejected when it lies more than 0.01% rms off its exponential or is still more than 0.1% from settled at its end. A run wrong by 2% at a window end of band 0 or 15 would move the held-out error by only about 0.2%, so the held-out check is a weaker guard against a bad fit point than the outlier test of five points a band that it replaced. Bandwidth and margin come from the full closed-loop transfer with C2, the tail pole and the loop delay (half a reference period, the PFD and the divider). Lock time runs from the start write until the phase error enters and stays within 20 ps, band search included. The lock_time row also holds a 300 MHz cold start in which the oscillator slows at the first up count, as a supply or temperature step would, by enough that the up and down counts miss the target and the calibration takes its band step. Its locked point rests on the slowed oscillator rather than the fitted one, so it gives a lock time alone. Figures are from the model fitted to the blocks (schematics, with the extracted HBT divider), from the model bench of the sign-off run below.

.. list-table::
   :header-rows: 1

   * - reference
     - tt: band, code, vctrl
     - tt: bandwidth, margin, lock
     - ss: band, code, vctrl
     - ss: bandwidth, margin, lock
     - ff: band, code, vctrl
     - ff: bandwidth, margin, lock
   * - 300 MHz
     - 9, 15, 0.497 V
     - 3.78 MHz, 60.0 deg, 13.24 us
     - 9, 21, 0.618 V
     - 3.89 MHz, 59.4 deg, 13.68 us
     - 11, 16, 0.639 V
     - 3.54 MHz, 58.7 deg, 13.25 us
   * - 312.5 MHz
     - 5, 15, 0.573 V
     - 3.84 MHz, 60.1 deg, 12.90 us
     - 5, 18, 0.606 V
     - 3.87 MHz, 59.5 deg, 13.05 us
     - 6, 17, 0.672 V
     - 3.93 MHz, 59.4 deg, 12.77 us
   * - 315 MHz
     - 4, 14, 0.544 V
     - 3.82 MHz, 60.1 deg, 12.81 us
     - 4, 17, 0.539 V
     - 4.01 MHz, 59.4 deg, 12.69 us
     - 5, 16, 0.667 V
     - 3.79 MHz, 59.2 deg, 12.68 us
   * - half a band step above vmid
     - 5, 17, 0.667 V
     - 3.84 MHz, 60.1 deg, 12.87 us
     - 5, 20, 0.674 V
     - 4.13 MHz, 59.2 deg, 13.07 us
     - 5, 13, 0.540 V
     - 3.76 MHz, 59.2 deg, 12.79 us
   * - half a band step below vmid
     - 6, 17, 0.667 V
     - 3.75 MHz, 60.0 deg, 12.98 us
     - 5, 16, 0.432 V
     - 3.90 MHz, 59.4 deg, 12.92 us
     - 7, 17, 0.675 V
     - 3.84 MHz, 59.3 deg, 12.89 us
   * - 300 MHz, oscillator slowed at the first up count so that the calibration takes its band step
     - 8, 16
     - lock 17.36 us
     - 8, 18
     - lock 16.88 us
     - 10, 16
     - lock 17.12 us
   * - worst (rows loop_bandwidth, phase_margin, lock_time)
     -
     - 3.75 MHz, 60.0 deg, 17.36 us
     -
     - 3.87 MHz, 59.2 deg, 16.88 us
     -
     - 3.54 MHz, 58.7 deg, 17.12 us


The margin is 60 degrees rather than the 63 first planned, because the V2I and the tail pole lag by 4.3 degrees at 2.5 MHz at tt (6.1 at ss) and the PFD and divider add 0.8 degrees of delay. With the planted fault lpf_c2_unsized (C2 left at 4 pF), the margin at tt falls to 36.6 degrees (the model bench on a patched copy, run outside CI), while the calibration picks the same codes, since it measures Icp R1 at DC.

When the gain counts miss the target, the band steps once and the counts repeat. The logic bench's retry case, a 300 MHz cold start whose calibration needs that band step, reaches and stays within 20 ps 17.32 us after the start write with the committed tt fit, and the same start in the model bench gives 17.36, 16.88 and 17.12 us at tt, ss and ff, the worst of the lock_time row.

Band and pump code are held once calibrated. The drift bench calibrates the model at -40 C and at 125 C (tt process) and checks each locked point at the other extreme with the codes held (drift bench of the sign-off run below, model fitted to the blocks with the extracted divider).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - row
   * - least bandwidth
     - 3.23 MHz (calibrated at -40 C, checked at 125 C)
     - drift_bandwidth_low, at least 3 MHz
   * - largest bandwidth
     - 4.66 MHz (calibrated at 125 C, checked at -40 C)
     - drift_bandwidth_high, at most 5 MHz
   * - least margin
     - 59.0 deg
     - drift_phase_margin, at least 55 deg
   * - locked vctrl
     - 0.451 to 0.698 V
     - drift_window_low and high, 0.35 to 0.80 V

The sign-off run holds the drift rows at tt. `make drift CORNER=ff` runs the same case on the ff process. Its command (`signoff sim signoff/metlc.toml drift --corner ff`, run outside CI on this revision's circuits) meets every drift row: 3.27 to 4.20 MHz, at least 57.3 deg, and vctrl from 0.507 to 0.696 V. At ss the divider-delay deck at -40 C needed a 1 Tohm shunt on every node to reach its operating point. On the constant-swing divider bias its clk125 is regular after its first period, which the start cuts short, and every fdiv period holds 32 cycles, but the model's edge deck then fails its own check of the PFD's pulse widths by 22.0 ps, so the ss case gives no figure (review:C1 on the pending list).

The logic bench's count_error case misses the plan's expectation of 8% around 3.8 MHz when a calibration count is forced by two counts with the refitted ss model (4.51 MHz) and ff model (3.44 and 4.34 MHz), run by make model. With the tt fit it stays within 8%. It is on the pending list as a listed miss.

Closed loop
-----------

The whole deck of schematic transistors runs 5 to 9 ns of circuit time a CPU-minute at tt on this machine (a 20 ns slice of the loop_slice bench projects 151 min for 0.8 us, and make loop's run below averaged 8.7 ns), and from a 400 ps start it needs about 1 us after the enable to settle, so it takes hours a corner. The loop bench therefore uses the two-run form at every corner.

- The settling run keeps the reference buffer, PFD, pump, filter, V2I and bias as schematic transistors, with the logic in d_cosim, and replaces the oscillator and dividers with spice/osc_model.spice, whose frequency follows a parabola fitted to three runs of the schematic oscillator at the locked vctrl and 60 mV either side. The logic's preset start enables the PFD with fdiv about 390 ps ahead. The run is first read where the model, started alike, has settled within 2 ps, and then every 32 cycles until an exponential fitted to the error leaves under 2 ps of transient at the start of the last 32 cycles and the lock flag has risen.
- The check run is the pll_core level on transistors alone, with the extracted HBT divider. Nothing of the logic acts in it but the PFD's enable, so its control lines (band, pump code, force, the PFD enable and both output enables) come from sources with 50 ps edges through 100 ohm into kit buffers (sg13g2_buf_1), and the code lines then pass the same 10 ohm wires as in the macro. Band and code are set from the start, force is 00 and both outputs run, as in lock. vctrl and vc1 start at the settled run's values and the tank is kicked. The run stops at 22.9 ns, reads fdiv and ref_int, moves the reference in two halves while it is low, and times the enable between reference edges 8 and 9 so that fdiv leads by about 175 ps at the first compared pair. Before the enable the fdiv period, the tank frequency and the dividers' delay behind the tank (under 1 ps of change over the last fdiv period) must have settled. It then runs ten reference cycles, about 63 ns in all, counts the oscillator cycles in every fdiv period, checks that the pump moves C1 against the error and reads the power of both supplies.
- The model starts a phase step from each run's own band, code, vctrl, vc1 and first compared pair, and model_agreement is the worse of the two runs.

The tank settles within about 10 ns of the start, but the dividers' delay behind it keeps shrinking for longer (about 15 ps at tt and 33 ps at ss in the sign-off run's check runs, with a time constant of 3 to 5 ns, mostly the CML-to-CMOS converter and the bias of the second CML divider's clock inputs), which puts the enable at about 28 ns. The check run through the macro, which it replaces, needed 51 to 54 ns before the enable for the register writes and the logic's reset synchroniser. That run also held both outputs off, since the logic gates them until lock, and read 37.08 mW at tt. With both outputs running, as the power row asks, the new deck read 36.74 mW on the revision that brought it in, and 37.09 mW with them held off. On the constant-swing divider bias it reads 37.13 mW.

Figures are from the loop bench of the sign-off run below (`signoff run signoff/metlc.toml` in a clean clone). The check run has the extracted HBT divider and the rest schematic, and the settling run has no HBT divider. At ff the power is 41.9 mW, where the power row does not apply.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - row
   * - band and pump code (model stage, 312.5 MHz)
     - 5, 15
     - 5, 18
     - 6, 17
     -
   * - starting phase error (settling run)
     - 386 ps
     - 371 ps
     - 393 ps
     - loop_start, at least 300 ps
   * - largest phase error, last 32 cycles (settling run)
     - 1.4 ps
     - 4.9 ps
     - 0.3 ps
     - lock_typical, lock_corners, at most 20 ps
   * - end of the settling run, readings
     - 1069 ns, 2
     - 1169 ns, 1
     - 1009 ns, 3
     -
   * - settled vctrl, vc1
     - 0.5732, 0.5730 V
     - 0.6040, 0.6036 V
     - 0.6681, 0.6681 V
     -
   * - model against transistors, settling and check run
     - 4.07%, 4.27%
     - 8.44%, 6.00%
     - 7.51%, 6.96%
     - model_agreement (the worse), at most 20%
   * - check run: enable, end
     - 27.6, 62.4 ns
     - 26.6, 61.4 ns
     - 27.5, 62.3 ns
     -
   * - check run: settled at the enable (fdiv period drift, tank span, divider delay step)
     - 14 ppm, 8 ppm, 0.07 ps
     - 182 ppm, 15 ppm, -0.57 ps
     - -13 ppm, 9 ppm, 0.05 ps
     -
   * - check run: error at the first and last compared pair
     - 174.7, 131.1 ps
     - 176.4, 141.9 ps
     - 174.9, 120.7 ps
     -
   * - oscillator cycles in each of 10 fdiv periods (check run)
     - 32
     - 32
     - 32
     - check_count
   * - pump moves C1 against the error (check run)
     - yes
     - yes
     - yes
     - check_correction
   * - power, both supplies, both outputs running (check run; analog core (pll_core) alone; the control logic's power is not included)
     - 37.1 mW
     - 34.8 mW
     - 41.9 mW
     - power (tt), at most 40 mW
   * - bench CPU time (model stage, tuning, settling, check)
     - 16.3 min (2.7, 1.3, 6.7, 5.6)
     - 15.7 min (2.7, 1.4, 6.5, 5.2)
     - 18.6 min (3.1, 1.6, 7.0, 6.9)
     -

The settling run limits its step to 20 ps, against 2 ps in the check run. The charge bench's deck run at a 20 ps step (tt, code 8, a scratch run outside CI) reads the pump's net charge 0.13 fC lower at 0.575 V and 0.18 fC lower at 0.80 V than at its own 5 ps, which at the settled codes (60 to 72 uA) is a static offset 2 to 3 ps lower than the circuit's. The settling run's phase errors carry that uncertainty, which the lock rows hold with margin. The settling run's logic asserts and holds its lock flag before the run ends at every corner. The waveforms of a tt check run of the new deck, a design run outside CI with the same figures as the sign-off run to 0.3 ps, were read with PFD outputs, vctrl, vc1, the tail gate, the tank and fdiv saved. vctrl and vc1 hold at 0.5729 V and up and dn stay low until the enable. The tank settles at 9.9998 GHz with 0.217 V a side from about 13 ns, and the tail gate at 0.4646 V. The reference's two half moves show as two periods of 3.5 ns with no pulse cut short. After the enable the up pulses hold at 169 ps while dn shrinks from 337 to 292 ps, vctrl falls from 0.5729 to 0.5346 V as the proportional step, and the error falls from 175.0 to 131.2 ps. In the settling run vctrl ripples by 3 mV peak to peak over the last 32 cycles. 

The whole deck through the macro, with the logic in d_cosim and the extracted divider, ran once at tt as `make loop CORNER=tt` in a new clone, outside CI, on the revision before the logic's watchdog and the shorter model stage went in. Its circuits are those of the sign-off run. It took 3 h 56 min of wall time in all, 212 CPU-minutes of it for the 1.84 us transient, about 8.7 ns of circuit time a CPU-minute on average and 5 ns over its first 20 ns. The preset start enabled the PFD at 51.2 ns with fdiv 400.4 ps ahead, the error undershot to -71.8 ps at 255 ns, and over the last 32 cycles it lay within 1.47 ps (mean 1.39 ps), with 1.1 ps of fitted transient left and vctrl at 0.5731 V against the settling run's 0.5732 V. The model, started from the same point, agrees within 7.4% over the whole run. Its power, 37.38 mW, was read with both outputs gated off, since the logic had not flagged lock. The run did not write the windows register, so the lock detector kept its reset windows of 256 cycles, which need 3.3 us of steady phase, and the bench ended on its own check with no lock flag by 1.84 us. The whole deck now writes the windows as the settling run does, and that run to the lock flag has not been made yet (loop:whole_deck_lock on the pending list). lock_transient.png shows the whole deck's error, its model's and the settling run's of the loop bench at tt, drawn by plots/lock_transient.py from the runs' phase_error.csv and phase_error_model.csv.

The pump's net charge a reference cycle with ref_int and fdiv aligned at the PFD (charge bench, schematic reference buffer, PFD, pump, filter and V2I, code 8, worst of vctrl 0.35, 0.575 and 0.80 V) is 0.353 fC at tt, 0.089 fC at ss and 0.238 fC at ff (the sign-off run's charge bench, 8 cycles read after 4; row pump_offset, at most 0.40 fC). At code 8 (32 uA) 0.353 fC is a static offset of 11 ps. The worst case at every corner is the top of the window.

Oscillator
----------

From the vco bench in the sign-off run below: every band at the two ends of the control window, with the V2I, the bias and the extracted HBT divider (with its first CML divider) as load, read over 4 to 6.5 ns after the start. The oscillator is schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lowest frequency (band 15 at 0.35 V)
     - 9.059 GHz
     - 8.997 GHz
     - 9.145 GHz
   * - highest frequency (band 0 at 0.80 V)
     - 10.642 GHz
     - 10.688 GHz
     - 10.604 GHz
   * - fine range, smallest
     - 2.20%
     - 1.55%
     - 2.74%
   * - smallest overlap of adjacent bands
     - 171%
     - 80%
     - 265%
   * - swing a side, least
     - 0.146 V
     - 0.115 V
     - 0.179 V
   * - varactor source-gate voltage over a cycle
     - 0.35 to 0.93 V
     - 0.33 to 0.86 V
     - 0.30 to 0.96 V
   * - bank switch gate, on and off
     - 2.50, 0.00 V
     - 2.38, 0.00 V
     - 2.63, 0.00 V
   * - core Vce peak, Vcb least
     - 1.64, 0.18 V
     - 1.56, 0.22 V
     - 1.71, 0.13 V
   * - core base current
     - into the base
     - into the base
     - into the base
   * - band change 15 to 0, to within 0.05%
     - 5.6 ns
     - 7.2 ns
     - 4.5 ns
   * - frequency change from the read window to 30 to 40 ns
     - 0.030%
     - 0.022%
     - 0.031%

The extracted divider lowers the band edges by 5 to 9 MHz against the schematic divider with its estimated wire loads, and leaves the overlap within 0.1 point. Band steps are about 0.9% and lie within 1.4% of the mean of their neighbours at every corner. The window-average gain of band 7 is about 610 MHz/V at tt, 445 at ss and 685 at ff. The read window starts while the frequency still relaxes with a time constant near 2.5 ns, so the overlap reads about 2 points higher than a read over 5 to 10 ns.

HBT divider
-----------

div2_hbt is the one drawn block (layout/div2_hbt.tcl, a Magic script). The two latches and their emitter followers are placed symmetrically about the clock lines, with the master above and the slave below. The tank inputs and the bias diode enter from the left, which is the oscillator's side, and the level followers, the output pair and the two coupling capacitors sit on the right, toward the 1.2 V domain. vdd_osc runs as Metal3 straps along the top and bottom edges, and vss as Metal5 straps tied to a guard ring around every NMOS and to substrate straps beside the transistor rows. The cell is 98.4 um by 44.4 um (4369 um2). It passes the kit's DRC deck with no marker and matches its schematic in netgen (45 devices, 8 ports). The layout plot, doc/div2_hbt_layout.png, is drawn from the GDS by layout/plot.py.

Every bench that uses div2_hbt simulates its extraction, which is Magic's capacitance-only netlist (`make layout-extract`). Magic gives one device a finger, 122 NMOS fingers in all, and they are merged back into the schematic's 8 instances by layout/merge_fingers.py, with their junction areas and perimeters summed. The merge leaves every extracted capacitor in place. One oscillator run (band 7 at 0.35 V, tt) took 37 s of CPU with the netlist finger by finger and 21 s merged, against 24 s with the schematic divider. The extracted clock lines carry 8.9 and 9.2 fF, against the 5 fF estimate that the schematic carried before the cell was drawn.

The divider bench (`signoff run signoff/div2_hbt.toml` in the sign-off run below, extracted) drives the tank inputs with a sine around vdd_osc through 90 ohm a side and 25 fF of tank wire. It loads the outputs with the first CML divider, the 5 GHz output gate and 20 fF of route a side. The drive is 114 mV a side at every corner, which is the least tank swing that the vco bench finds over all corners (at ss; 146 mV at tt and 179 mV at ff). Duty is read over 20 output cycles from 9 ns. The coupling capacitors have not fully settled by then: in the waveforms of the ss run (a design run of the same deck, div_ss) the duty rises from 49.73% at 4 ns to 49.87% at 13 ns, by about 0.01 point a nanosecond at the end, so the settled duty lies up to about 0.1 point nearer 50% than the figure. The bench prints the change from its 4 ns window as duty_drift_pct (0.08 to 0.11 point).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - duty at 9.60 and 10.08 GHz (row divider_duty, 48 to 52%)
     - 49.91, 49.91%
     - 49.85, 49.82%
     - 49.90, 49.93%
   * - output a side at 9.60 and 10.08 GHz
     - 150, 144 mV
     - 167, 160 mV
     - 142, 138 mV
   * - least drive that still divides by exactly 2
     - 22.8 mV
     - 28.5 mV
     - 22.8 mV
   * - least drive with 90% of the output
     - 47.9 mV
     - 47.9 mV
     - 34.2 mV
   * - vdd_osc current
     - 2.80 mA
     - 3.09 mA
     - 2.77 mA

The divider divides at a quarter of the least tank swing and keeps 90% of its output at 0.42 of it, at every corner. At ss the clock reaches the latches at only about 0.56 of the tank swing at 9.6 GHz, because the level-shift resistors and the clock pairs' input capacitance filter it. A 10 um MIM across each level-shift resistor would raise that to 0.82 and the 90% point to 0.42 of the least swing on the schematic at ss, where it is 0.6. It is not drawn, since the extracted divider already reaches 0.42.

Outputs
-------

Each output is an outgate and an outbuf. In the gate a two-stage preamplifier (0.8 mA into 500 ohm, then 1.6 mA into 375 ohm) brings the divided clock to every latch and to the AND. The enable is compared with a 0.86 V reference in a static CML stage and then passes a master, a relay, a retiming latch and a slave, all on that one clock, so it changes only after the AND has seen its own clock fall and a late capture has three half periods to resolve. The AND sinks 1.6 mA into 250 ohm with its clock pair on top, and while the clock is low it takes the whole tail whatever the enable, so the gated level equals the running low level. The buffer is a 36 um pair at 1.6 mA into 250 ohm.

The output bench drives the extracted divider from the same tank source as the divider bench (114 mV a side), with both CML dividers, the enabled gate, the buffer, the sampler and 20 fF of wire a side, and steps the input from 10.0 to 9.60 and 10.08 GHz without a phase jump. The enable bench runs both outputs from the real dividers and toggles each enable from a kit inverter every 4 1/40 periods at 5 GHz (2 1/40 at 2.5 GHz), so 20 enable and 20 disable edges fall at 20 phases of an output period. It measures every pulse after the first enable, from 5 ns, while the divider's coupling capacitors are still settling. The divider bench's duty moves by 0.14 point from 4 to 13 ns, which is small against the 10% of a half period that the enable rows allow. The enable bench's own drift was not measured. Figures are from the benches output and enable in the sign-off run below (extracted divider, the rest schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - 5 GHz duty, worst of 9.60, 10.0 and 10.08 GHz (row duty_cycle)
     - 49.60%
     - 49.55%
     - 49.44%
   * - 5 GHz output a side
     - 274 mV
     - 224 mV
     - 269 mV
   * - shortest 5 GHz pulse through enable and disable (row enable_pulse_5g)
     - 93.0%
     - 92.7%
     - 89.3%
   * - shortest 2.5 GHz pulse (row enable_pulse_2g5)
     - 98.6%
     - 99.0%
     - 98.1%
   * - outgate and outbuf current, each output
     - 5.63, 1.63 mA
     - 5.53, 1.85 mA
     - 5.65, 1.60 mA

At ff the 5 GHz gate's slave settles with about 45 ps and runs into the next high phase, so its shortest pulse is 89.3%, short of the 90% row. Over 20 mismatch samples at tt (the same run) 11 samples read 46.84 to 52.71%, and samples 6, 9 and 13 are out of the row's 48 to 52%. Nine samples give no figure, because their duty moves 0.21 to 0.40% between the bench's early and late windows at 10 GHz, against the 0.2% it accepts. The run before the constant-swing divider bias read 48.34 to 52.52% over 15 samples with one out and five without a figure. The difference was not traced, and the bias cell's new devices also change every sample's mismatch draw. In one traced sample of an earlier revision the preamplifier added 1.4% of duty error, the AND 0.85% and the buffer 0.45%, since the first stage sees the divider's slow edge (about 9 mV/ps). Both rows are on the pending list. The rework raised each output path from 2.87 to 7.26 mA at tt.

Crossings
---------

`make crossings` runs each block's bench once at ss and -40 C, at ff and 125 C with both supplies at 0.95 of nominal, and at tt with the passives at wcs and at bcs. It also runs the chain bench at the 24 crossings of tt, ss and ff transistors with -40 and 125 C and each supply at 0.95 or 1.05 of nominal (bench/crossings.py, 72 runs, about 355 CPU-min, outside CI).

The block benches feed each block an ideal bias current and a clean input, so the chain bench checks the dividers together. It runs pll_core on transistors with its own bias block, band 5 and vctrl held at 0.60 V through the filter with the PFD off, the codes through kit buffers, both outputs enabled into the sampler loads, fdiv and q[1:0] loaded as in the macro, and both supplies through 0.1 ohm. It counts the oscillator cycles in every fdiv period from 60 to 100 ns, and its row chain_count allows no period that does not hold 32. The table is from `bench/crossings.py --bench chain` on this revision (schematics, with the extracted HBT divider). Each line covers the four supply pairs, and every fdiv period holds 32 cycles at every crossing. At -40 C, 1.14 V and 2.375 V the tank was also set below and above the oscillator's span, band 9 and band 4 at ss (9.582 and 10.093 GHz) and band 10 and band 4 at tt (9.584 and 10.123 GHz), and every period holds 32 there too (`bench/chain.py --band N` through signoff sim, design runs outside the script).

.. list-table::
   :header-rows: 1

   * - transistors, temperature
     - tank
     - HBT divider out, differential peak
     - first CML divider out
     - second CML divider out
     - fdiv periods, cycles each
   * - tt, -40 C
     - 10.000 to 10.031 GHz
     - 0.261 to 0.308 V
     - 0.337 to 0.438 V
     - 0.537 to 0.677 V
     - 45, 32
   * - tt, 125 C
     - 10.010 to 10.048 GHz
     - 0.484 to 0.536 V
     - 0.396 to 0.516 V
     - 0.484 to 0.630 V
     - 45, 32
   * - ss, -40 C
     - 9.957 to 9.990 GHz
     - 0.224 to 0.270 V
     - 0.313 to 0.409 V
     - 0.536 to 0.678 V
     - 46, 32
   * - ss, 125 C
     - 9.963 to 10.002 GHz
     - 0.418 to 0.470 V
     - 0.343 to 0.461 V
     - 0.466 to 0.613 V
     - 45, 32
   * - ff, -40 C
     - 10.038 to 10.067 GHz
     - 0.297 to 0.345 V
     - 0.370 to 0.471 V
     - 0.548 to 0.685 V
     - 48, 32
   * - ff, 125 C
     - 10.050 to 10.087 GHz
     - 0.548 to 0.597 V
     - 0.446 to 0.559 V
     - 0.503 to 0.643 V
     - 48, 32

Each block bench works at every crossing, and every row that its bench feeds holds, except the output gate's shortest pulse. The table below is the run of the circuits before the output gate and buffer were reworked and before the divider was drawn. The reworked gate's block bench gives 81.6% at ss and -40 C and 84.0% at ff, 125 C and 1.14 V. The enable bench at ss and -40 C gives 61.0% (5 GHz) and 93.6% (2.5 GHz) on this revision (bench/crossings.py, extracted HBT divider), where the 5 GHz gate, its buffer and the HBT divider take copies of the beta multiplier at 12.9 uA. That case is listed as crossing:enable_ss_cold.

.. list-table::
   :header-rows: 1

   * - bench
     - ss, -40 C
     - ff, 125 C, low supply
     - tt, wcs passives
     - tt, bcs passives
   * - vco: low, high, overlap
     - 8.941, 10.684 GHz, 136%
     - 9.235, 10.656 GHz, 200%
     - 8.874, 10.579 GHz, 134%
     - 9.272, 10.733 GHz, 215%
   * - vco: band change, late drift
     - 6.4 ns, 0.033%
     - 5.2 ns, 0.033%
     - 6.2 ns, 0.028%
     - 5.0 ns, 0.029%
   * - bias: pump and V2I bias drift
     - 0.91%
     - 0.66%
     - 2.18%
     - 0.67%
   * - cp: code 16 over the window, mismatch
     - 62.9 to 63.3 uA, 0.58%
     - 64.7 to 65.9 uA, 1.94%
     - 64.0 to 64.5 uA, 0.50%
     - 64.0 to 64.7 uA, 0.77%
   * - v2i: itail_ref at 0.35, 0.575, 0.80 V
     - 200, 277, 359 uA
     - 234, 317, 407 uA
     - 196, 269, 346 uA
     - 243, 331, 424 uA
   * - div2_hbt: least output
     - 246 mV
     - 260 mV
     - 278 mV
     - 253 mV
   * - div2_cml: swing at 5 GHz
     - 453 mV
     - 339 mV
     - 462 mV
     - 414 mV
   * - div4_tspc: fdiv duty, edges
     - 48.3%, 67/62 ps
     - 50.3%, 51/50 ps
     - 49.6%, 55/50 ps
     - 49.6%, 51/47 ps
   * - outgate: shortest 5 GHz pulse
     - 68.9%
     - 78.5%
     - 83.9%
     - 95.6%
   * - outbuf: swing a side
     - 0.165 V
     - 0.161 V
     - 0.184 V
     - 0.201 V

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
     - 217, 297, 381 uA
   * - bias
     - ib_cp over -40 to 125 C from 27 C
     - -0.9% to +0.1%
   * - div2_hbt (extracted)
     - duty at 9.60 and 10.08 GHz with 114 mV a side; current
     - 49.90%; 2.8 mA
   * - div2_cml
     - swing at 5.0 GHz in; duty; current
     - 443 mV; 50.0%; 1.22 mA
   * - div4_tspc
     - fdiv edges; sequence errors
     - 53 ps and 49 ps; 0
   * - outgate
     - shortest 5 GHz and 2.5 GHz pulse through enable and disable
     - 94.3% and 99.1% of a half period
   * - outbuf
     - duty; swing a side; current
     - 49.7%; 0.29 V; 1.60 mA

Known shortfalls
----------------

- With a calibration count forced by two, the calibrated bandwidth leaves the plan's 8% around 3.8 MHz with the ss and ff fits (3.44 to 4.51 MHz, logic bench count_error run by make model, a listed miss). With the tt fit, which the sign-off run's logic bench uses, it stays within. One count step of the pump code is 5 to 7% near the calibrated codes, and at ss the force modes already span the control window.
- The 5 GHz gate's shortest pulse through enable and disable is 89.3% of a half period at ff, and it falls to 61% at ss and -40 C (enable bench).
- Over 20 mismatch samples at tt the 5 GHz duty spreads from 46.8 to 52.7%, with three samples out of 48 to 52%, and nine samples do not settle within the bench's window.
- The 5 GHz output is 274 mV a side at tt, against about 0.4 V for a fully switched buffer.
- The settling run's behavioural oscillator is fitted 60 mV either side of the locked vctrl, and the transient from a 390 ps start reaches about 100 mV below it.
- Band and pump code are checked with the codes held over temperature at tt in the sign-off run and at ff by make drift. The ss case gives no figure yet, because the model's edge deck fails its own check of the PFD's pulse widths at ss and -40 C by 22.0 ps (review:C1). At tt the 300 MHz start at -40 C sits almost midway between bands 9 and 10 (42.8 MHz above and 40.8 MHz below 9.6 GHz at vmid), and the fit must place band 10 about 1.3 MHz nearer for the logic to keep it. The refitted model places it 1.78 MHz nearer, so drift_bandwidth_low rests on about 0.5 MHz of fit accuracy. With band 9 the codes held to 125 C give 2.80 MHz.
- The oscillator stopping after the PFD is enabled and before the lock flag is not detected. The start then waits in lock detection with the outputs off and busy set.
- A reference gap shorter than about 6 ns during a start is seen neither by the watchdog nor by the counter's check and can move a count by up to 8 counts. Repeated reference gaps restart a start without bound, so a reference that keeps stopping is never reported as osc_fail or cal_fail.
- The oscillator checks' bounds (1/64 to 1/16 of the count for the first search step) come from the three fits at vmid and have not been checked at the crossings of temperature and supply.
- The settling run's 20 ps step reads the static phase offset 2 to 3 ps low (see Closed loop).
- The PFD's pulse in lock is 171 ps rather than 150 ps, set by the kit flip-flop's clock-to-Q and reset-to-Q delays.
- The V2I's gain follows its resistor, and its slope at 0.80 V is 25% above mid-window at ff and 125 C.

Sign-off run
------------

`.ci/run` in a clean clone, with an empty HOME, on an 8-core machine of the kind CI runs on, rebuilt every netlist, drew and extracted the divider, ran `make test` and then `signoff run` on both configurations with one job a core. signoff/div2_hbt.toml ended SIGNOFF PASS (DRC, LVS, extraction, divider_duty at every corner, and the layout fault caught by lvs). signoff/metlc.toml ended SIGNOFF OPEN, with 27 of 34 spec items passed and every failing row on signoff/pending, and both of its planted faults caught. The spec check took 23.2 min and the faults 3.2 min. The whole run took 29 min of wall time and 123.6 CPU-minutes, and exited 0, with nothing else on the machine.

.ci/run samples the CPU time of every process that works for a signoff run from /proc (.ci/cpu_time.py) and prints it by bench, corner and fault. A process that lives under half a second can be missed, and the difference from the shell's own total is printed as the rest. The table below is that print of the run above, with each bench's allocation. The allocations keep the whole run within 150 CPU-minutes on 8 cores, which lets a machine with 2 cores finish within CI's 120 minutes, and they leave 6 CPU-minutes for the parts not built yet (the logic's flow, the noise budget and the spur bench).

.. list-table::
   :header-rows: 1

   * - bench or check
     - tt
     - ss
     - ff
     - all, CPU-minutes
     - allocation
   * - loop
     - 16.2
     - 15.6
     - 18.5
     - 50.4
     - 56
   * - vco
     - 5.6
     - 5.6
     - 6.9
     - 18.1
     - 21
   * - output (tt with 20 mismatch samples)
     - 8.9
     - 0.4
     - 0.5
     - 9.8
     - 11
   * - model
     - 2.5
     - 2.6
     - 3.1
     - 8.2
     - 10
   * - fault lpf_c2_unsized (model bench at every corner)
     -
     -
     -
     - 8.2
     - 9
   * - fault logic_copy_select (logic bench)
     -
     -
     -
     - 2.2
     - 2.5
   * - div2_hbt (signoff/div2_hbt.toml, with DRC, LVS and its layout fault)
     - 2.3
     - 2.4
     - 2.4
     - 7.2
     - 8
   * - charge
     - 2.1
     - 2.1
     - 2.0
     - 6.2
     - 8.5
   * - drift
     - 5.4
     -
     -
     - 5.4
     - 7
   * - enable
     - 0.8
     - 0.8
     - 0.9
     - 2.5
     - 3.5
   * - logic
     - 2.1
     -
     -
     - 2.1
     - 3
   * - bias
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.5
   * - builds, tests and signoff's own work
     -
     -
     -
     - 3.4
     - 4
   * - whole run
     -
     -
     -
     - 123.6
     - 144

The first clean-clone run of this revision, 30 min and 130.6 CPU-minutes, failed at ss: its check run, then under KLU, was refused by its run check on a singular matrix during gmin stepping (see the failure notes).

Before the cuts, the previous revision's metlc configuration took 231 CPU-minutes on this machine (a run made while other simulations shared the cores, so each figure reads high). Its loop bench took 34.6 to 39.9 CPU-minutes a corner, of which the check run through the macro took 14.8 to 18.3 and the model stage 5.6 to 7.0. The earlier clean-clone run on another machine took 400.8 CPU-minutes and 97 min of wall time. The cuts are the check run on transistors alone from a settled start (N3 in the design review), then under KLU, the model stage's 13 shorter oscillator runs read through their settling, tuning runs of 20 ns, the settling run's first reading where the model has settled within 2 ps, and the charge bench's 8 counted cycles.

The whole deck (make loop) ran once at tt in a new clone outside CI, on an earlier revision. See Closed loop.

Porting note
------------

The original is a 90 nm CMOS clock generator whose current-controlled ring oscillator set the jitter. Its LC replacement kept the current-controlled interface by tuning through the tail current, and that interface is kept here. Two things change on SG13G2. The core and the first divide-by-2 are npn13G2 HBTs, whose transit frequency makes a 10 GHz tank and a 10 GHz first divider easy, but whose BVceo of 1.4 V asks for a low-impedance base drive and a controlled Vce. The oscillator and the HBT divider therefore run from their own 2.5 V supply, vdd_osc, which also gives the tank headroom above the tail and keeps the divider chain's switching off the oscillator's supply. The varactor bias and the bank drivers are referred to vdd_osc, so supply noise stays common mode, as in the original. Fractional-N operation, for finer frequency steps, would follow.

Area
----

The drawn HBT divide-by-2 is 98.4 um by 44.4 um, 4369 um2 (signoff's lvs of signoff/div2_hbt.toml). The other blocks are not drawn, and no area is estimated for them yet.
