Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and who worked concrete cases through it by hand. A second review of the plan added cases S1 to S4. The first loop's runs were then read at every corner (L1 to L7), and the plan as changed by the fixes was given, with the specification alone, to a reviewer who had not seen the project, who worked cases C1 to C10 through it by hand. A reading of the project after the logic, the model and the drawn divider added M1 to M8, and a review of the plan as changed for them added N1 to N5. A run of the divider chain at the crossings added M9. Each row below gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering test comes with a part that is not built yet, the row says so and the part is on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - R1 14.5 kohm, C1 16 pF, C2 0.8 pF, 100 uA and 440 MHz/V cross at 3.0 MHz with 61 degrees and a -3 dB bandwidth of 4.9 MHz, since f3dB is about 1.6 fc at that margin.
     - blocking
     - Crossover lowered to 2.5 MHz with C2 = 0.64 pF: 3.8 MHz and 63 degrees.
     - lpf holds 14.5 kohm, 16 pF and 0.64 pF (cp bench, force step of Icp R1). The loop bench sets the pump code for a 2.5 MHz crossover from the gain it measures (tests/test_measure.py checks that calculation). The logic bench's bandwidth case checks the model's -3 dB function against the closed form of the second-order loop and checks that C2, the tail pole and the delay each raise it. The model bench prints the bandwidth at every corner (loop_bandwidth).
   * - R2
     - Kv alone leaves R1, the MIM and the bias current uncorrected, so the bandwidth reaches 5.4 to 7 MHz at ss.
     - blocking
     - Calibrate the product Kv Icp R1 with the pump driving R1 against vc1 held at vmid.
     - The pump's force modes are built and give vmid +-177 mV at code 3 (cp bench). The logic calibrates Icp R1 Kv through the force modes. The model bench at tt, ss and ff (loop_bandwidth, phase_margin), and the logic bench's count_error case with the counts forced by +-2.
   * - R3
     - Counts over 1024 cycles resolve Kv to only 12.7%.
     - serious
     - The count's low bits are the divide-by-4's Gray state q[1:0].
     - div4_tspc brings out q[1:0] as a Gray code (div4_tspc bench counts sequence errors). The logic bench's resolution case puts the reference 1.5 counts of 1024 either side of the middle of two bands and checks that the search keeps the nearer band.
   * - R4
     - A binary search ends on the band above the target, which can need vctrl outside the window.
     - blocking
     - A neighbour count keeps the nearer band; the calibration counts must bracket the target.
     - The logic bench's range case steps the reference over 300 to 315 MHz in eighths of a band step with the tt, ss and ff fits, and every locked vctrl must lie inside the window.
   * - R5
     - Range and overlap measured at 0.40 and 0.75 V read high.
     - blocking
     - Rows measured at the window's ends, 0.35 and 0.80 V; fine range aimed at 2.4% at tt.
     - vco bench runs every band at 0.35 and 0.80 V; tests/test_measure.py checks the overlap calculation on a known table in both band orders.
   * - R6
     - 1.2 us of the transistor loop at 2 ps is over the 30-minute run limit.
     - serious
     - Run 0.8 us; time a 20 ns slice first; use the two-run form for a corner over 30 minutes.
     - loop_slice bench at tt and ss, with the projection in the datasheet. The projection is over 30 minutes, so the loop bench uses the two-run form and prints each run's minutes.
   * - R7
     - A 1 us bias wait leaves too little closed loop in the transistor run.
     - serious
     - Preset start: codes from the overrides, PFD enabled at once.
     - The logic bench's preset case (PFD enabled on the edge that takes the write, codes from the registers). The loop bench's transistor runs use the logic's preset start through the metlc macro and print pfd_enable_ns.
   * - R8
     - The varactor bias came from the 1.2 V domain while the tank sits at vdd_osc, so Kv was near zero; bank switches tied to the tank never turned on.
     - blocking
     - vbias_var referred to vdd_osc; bank units are MIM to an hv NMOS switch to vss, biased off through rppd from the inverse gate drive.
     - vco bench prints the varactor's source-gate range over a cycle and the on and off switch gate voltages (varactor_vsg_min_v, varactor_vsg_max_v, switch_on_vgs_min_v, switch_off_vgs_max_v) at every corner.
   * - R9
     - A loose lock detector flags a loop slipping at a band edge.
     - serious
     - Lock from a never-cleared cumulative count difference; a slip is loss of lock (refined by S2).
     - The logic bench's cal_fail case (targets 0.3% beyond band 0 and band 15: cal_fail, no lock flag, outputs off), its slip case (one fdiv period swallowed in lock: lock cleared, outputs off, lock_lost held) and its stuck case (oscillator 0.1% off: no lock flag).
   * - R10
     - Vce of the core is over BVceo, and with a high-impedance base the base current reverses.
     - serious
     - Bases biased through at most 2 kohm from a low-impedance divider on vdd_osc, Vce at or below 1.6 V DC.
     - vco bench prints core_vce_peak_v, core_vcb_least_v and base_current_sign at every corner and at the largest tail.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Codes set at 27 C, then the chip warms to 125 C: a beta multiplier's current rises by a third, so the pump current, and with it the bandwidth, drifts out of 3 to 5 MHz, and the V2I offset moves the tail.
     - serious
     - ib_cp and ib_v2i sum a PTAT and a CTAT current and hold within 1% from -40 to 125 C. vbias_var takes its current from an rppd rather than the beta multiplier.
     - bias bench rows pump_bias_drift and v2i_bias_drift. The drift bench calibrates the model at -40 C and at 125 C, holds band and pump code, and checks bandwidth, margin and locked vctrl at the other extreme for every reference (rows drift_bandwidth_low, drift_bandwidth_high, drift_phase_margin, drift_window_low, drift_window_high). Its first run on the earlier oscillator failed (the bands fell 2.5% over temperature), which led to the rppd-fed vbias_var.
   * - S2
     - In lock the fdiv counter changes next to the clk_ctrl sampling edge, so its reading dithers by one and a cycle slip is reported with none.
     - serious
     - The logic compares a coherent quarter-cycle count with its value at lock and calls a slip only beyond two quarters.
     - The logic bench's sample_sweep case sweeps the sampling edge from 0 to 1000 ps past the counter's transition with 200 ps on q and 300 ps on the counter, and drifts it in lock: no false slip. The slip case shows a real slip is still caught.
   * - S3
     - q[1:0] and the upper count wrap at different times, so a sample in the gap reads four counts low and spoils the gain calibration.
     - serious
     - Two copies of the upper count half an fdiv period apart, chosen by q.
     - The logic bench's sample_sweep case. The planted fault logic_copy_select (the copy chosen by the inverted q[0]) fails logic_bench.
   * - S4
     - The calibration measures the chord over +-174 mV, but the loop runs on the local slope, up to 26% off near the edge of the window.
     - serious
     - A third count at vmid, a parabola through the three, and the code set from its slope at the target.
     - The logic bench's half_step case and the model bench, which cold-starts the fitted models at references half a band step either side of vmid, where the locked vctrl lies furthest from vmid (loop_bandwidth, phase_margin at every corner).

Review of the first loop
------------------------

The first loop's runs at tt, ss and ff were read with their PFD outputs, vctrl and vc1 saved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The check run started with dn high for 4.9 ns, about 235 fC that pulled vctrl from 0.507 to 0.296 V, so the error fell because the oscillator ran slow, not through the loop.
     - serious
     - Every transistor run holds the PFD off through the logic's enable until the oscillator and dividers have settled, and the logic's preset start enables it with fdiv leading by a set error. The model steps from each run's own start.
     - Loop bench: check_start and the fdiv period check before the enable, loop_start, and model_agreement (the model's phase step against the settling and check runs at every corner).
   * - L2
     - At ss the settling run ended on an unsettled tail with a -53 ps error, with its tuning extrapolated outside the fitted points.
     - serious
     - The tuning runs sit at the locked vctrl and 60 mV either side. The settling run lasts until an exponential fit leaves under 2 ps of transient. The remaining offset came from the pump's replica buffer running out of headroom at ss (4.75 fC a cycle at 0.80 V), now a two-stage buffer.
     - Loop bench (lock_corners at ss and ff, the settling criterion fails a run that has not settled). Charge bench row pump_offset at every corner.
   * - L3
     - The bands overlapped by 8.4% at ss, with the fine range 1.40% against 2.25% at tt and the bit-3 step a third larger than its neighbours.
     - serious
     - Unit-cell bank bits, wider switches, larger varactor, half of the V2I's bottom current from a flat offset, smaller step.
     - vco bench, band_overlap at every corner (78% at ss), and make crossings.
   * - L4
     - The loop and vco benches started 4 ngspice workers each at three corners, 24 runs on 8 cores.
     - moderate
     - Benches run one deck at a time unless METLC_WORKERS says otherwise, and CI runs one signoff job a core.
     - .ci/run prints the cores, the CPU time and the wall time, and the datasheet records them.
   * - L5
     - The varactors' n-well junction to the substrate, lossy through the substrate, is in neither the MOS model nor the extraction.
     - serious
     - ddnwpsub diodes sized from the well's area and perimeter for 15 rows of 20 fingers, with their substrate resistance, in the vco schematic.
     - vco bench at tt, ss and ff (osc_low, osc_high, band_overlap, swing) and make crossings.
   * - L6
     - The 5 GHz output reaches 0.19 V a side, and the 5 GHz gate's shortest pulse is 74% of a half period at ss.
     - serious
     - The gate's AND now sinks 1.6 mA into 250 ohm, 0.4 V a side at the buffer's input, and the buffer runs 1.6 mA into 250 ohm (was 1.2 mA into 333 ohm), so it settles within a 5 GHz half period. The 5 GHz output is 273 mV a side at tt and 224 mV at ss. The gate and every latch of its flip-flop share one clock from a two-stage preamplifier, so the enable can change only after the AND has seen its own clock fall. Its shortest 5 GHz pulse at ss is 92.7% (was 74%). At ff it is 89.2%, still short by the slave's 45 ps settling, which stays on the pending list.
     - Output bench (duty_cycle at every corner, duty_cycle_mismatch) and enable bench (enable_pulse_5g, enable_pulse_2g5 at every corner), both with the extracted divider. enable_pulse_5g at ff is listed as metlc:spec:enable_pulse_5g.
   * - L7
     - The V2I's and tail mirror's noise is frequency noise up to the tail-gate filter, and the tank is about 175 ohm, not 410.
     - serious
     - Not built yet. The noise budget carries both from the simulated circuit.
     - Noise budget (pending: jitter).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Codes calibrated at ss and 125 C, then cooled to -40 C: the fine range left beyond the target is about 0.3%, and a few mV of drift between the vbias_var replica and the varactor, or of the V2I's Vgs, would take vctrl out of the window.
     - serious
     - The replica and the V2I were left as built, and the drift bench checks the case on the fitted model.
     - The drift bench at tt (drift rows): calibrated at -40 C and at 125 C, checked at the other extreme for every reference including those half a band step from vmid, the locked vctrl stays within 0.455 to 0.690 V and the bandwidth within 3.16 to 4.57 MHz. At ss and ff the drift bench has not run: at ss and -40 C its divider-delay deck fails its operating point. Listed as review:C1.
   * - C2
     - The plan's lock-time budget counted two calibration counts where there are three, and a one-band retry at 300 MHz would then pass 20 us.
     - serious
     - The budget line is replaced by the model's cold starts: release at 12.2 us and the phase within 20 ps about 0.7 us later. A retry adds 3.8 us.
     - The model bench's cold starts (lock_time at every corner, 13.3 to 13.6 us). The logic bench's retry case moves the oscillator 0.84 of a band step slow as the first gain count starts, so the counts miss the target and the band steps once: the phase is within 20 ps 16.8 us after the start write and the lock flag comes at 19.75 us (tt fit).
   * - C3
     - On a preset start the enable comes just after ref_int, so with fdiv lagging the PFD pairs the wrong edges and starts from a 2.8 ns lead rather than a 0.4 ns lag.
     - serious
     - The loop bench opens the PFD with fdiv leading, measures the first compared pair after the enable and starts the model's phase step from it. A user's preset start can begin anywhere within a reference period, which the tri-state PFD acquires.
     - Loop bench: check_start at every corner, start_error_ps, and model_agreement from the measured first pair.
   * - C4
     - At the slow library the update of the chosen upper-count copy can take about 0.94 ns against the quarter fdiv period (0.79 ns at 315 MHz), so the copy is read while it changes and lock is lost falsely.
     - serious
     - Not built yet. The flow must bound the path from fdiv through the copies to the sampling flip-flops (about 0.5 ns at the slow corner), and a gate-level run with delays must sweep the sampling phase.
     - Pending with the flow (setup_slack, hold_slack) and listed as review:C4.
   * - C5
     - Two copies of the upper count that count on their own would be offset by where reset is released.
     - moderate
     - Already so: the falling-edge copy is a register of the rising-edge copy.
     - The logic bench's sample_sweep case and the planted fault logic_copy_select.
   * - C6
     - The settling run's behavioural oscillator was fitted over 60 mV either side of the locked vctrl, while the start moves vctrl by about 100 mV.
     - moderate
     - Still open. The tuning runs sit at the locked vctrl and 60 mV either side, and at tt vctrl falls to 0.457 V in the settling run against 0.561 V locked, so the lowest 44 mV of the transient runs on the extrapolated parabola.
     - Loop bench, model_agreement (6.7% at tt, 9.3% at ss, 5.1% at ff). Listed as review:C6.
   * - C7
     - The drift rows run at tt only, and the bandwidth after calibration can sit near 3.3 MHz, so an 8% fall of Kv with temperature would fail 3 MHz.
     - moderate
     - The drift bench is to run at ss and ff outside CI. It has not run there yet.
     - The drift rows at tt (least bandwidth 3.16 MHz, margin 58.9 deg). The ss and ff cases are not run yet and stand with C1 on the pending list.
   * - C8
     - vbias_var noise, 3.5 nV/rtHz at 6 GHz/V, is the largest line of the jitter budget (about 300 fs) and is missing from it.
     - minor
     - Not built yet. The noise budget carries vbias_var and the supply pushing through its replica.
     - Pending with the budget (jitter).
   * - C9
     - The charge row runs at code 8 only, while the calibrated codes are 13 to 20.
     - minor
     - Still open. Code 8 gives the largest offset in time for a given charge, but the charge itself has not been measured at codes 13 to 20.
     - Charge bench (pump_offset at code 8: 0.356 fC at tt, 0.099 at ss, 0.237 at ff). Listed as review:C9.
   * - C10
     - Figures of the plan that do not agree: Kv given as 530 and 610 MHz/V, an oscillator power line under its top-of-window value, the overlap and swing taken from older cuts.
     - minor
     - The datasheet quotes the benches' own figures, each with its run, and not the plan's estimates.
     - vco bench (overlap, swing), loop bench (power).


Review of the logic, the model, the corners and the drawn divider
-----------------------------------------------------------------

The project was read again after the logic, the fitted model and the drawn HBT divider had landed: its configurations, pending list, netlists and datasheet, a clean-clone CI run, the bias bench at two crossings, the model's loop figures recomputed by an independent closed-loop calculation, and logic cases run around the real-number models that the logic bench did not hold. The plan as changed for these cases was then given, with the specification alone, to one reviewer who worked cases through the changed parts by hand (N1 to N5). M4, M5 and N5 concern the bias and the output path, whose rework is not in this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The reference held low for 5 us after lock leaves lock high and both outputs on for the whole 5 us while the oscillator runs 3.7% low, because the logic runs on the reference divided by 4 and sees nothing until it returns.
     - serious
     - A reference watchdog in the fdiv domain. Eight fdiv edges with no clk_ctrl edge clear lock and gate both outputs from the fdiv domain, and set lock_lost, 35.9 ns after the last clk_ctrl edge. The flag reaches the clk_ctrl domain through a synchroniser and is released only after the sequencer has taken it.
     - Logic bench, case ref_stop: the reference held for 1 us and 5 us after lock, outputs off within the threshold, lock_lost set, relock within 20 us of its return, and the same with auto_restart off. The transistor runs were not extended to a stopped reference, since no transistor run reaches lock within CI's time. The output and enable benches show that the gates stop both outputs when their enables fall.
   * - M2
     - A pump override written during the band search skips the gain calibration and locks at code 1 (0.55 MHz of bandwidth). A band override written during the bias wait ends in cal_fail, and one written during the second search count turns the retry's band step into cal_fail.
     - moderate
     - Band and pump overrides are latched with the windows at each start and held through its retries and restarts. The register table says so.
     - Logic bench, case late_write: each writable register written during each of seven steps of a start (28 starts), every one ending at the undisturbed band and code.
   * - M3
     - With vdd_osc late, zero counts walk the search to band 0 and end in cal_fail at 13.9 us, which reads the same as a target out of range. A 3 us delay locks at 0.412 V.
     - moderate
     - A count window in which a clk_ctrl cycle adds fewer than 8 counts is never a reading, and the first search step must move the count the expected way. Either fault returns to the bias wait, eight attempts in all, and then sets osc_fail, a status bit of its own.
     - Logic bench, case osc_late: the oscillator 1, 4, 8 and 15 us late locks at the undisturbed band and code, and 30 us late gives osc_fail at 16.7 us.
   * - M4
     - Every CML and HBT stage current is a plain copy of the beta multiplier: 12.9 uA at ss and -40 C, 20.2 uA at tt, 34.0 uA at ff and 125 C. At ss and cold the divider outputs fall to about 0.09 V a side and the enable bench's shortest pulses to 59% and 44%, and at ff and hot every stage burns 1.7 times its tt current.
     - serious
     - For the two CML dividers and the converter, vref forced across an rppd (M9). The rest is not in this revision. A bias that forces half of vdd across a 30 kohm rppd through an OTA, with PMOS copies for the eight stages and vcm, holds its own I R replica within -6.0 to +6.6% of tt over the corners and crossings. The clocked tails of div2_cml followed the coupled clock rather than the bias, so each latch got a tail mirrored from ibias under its clock pair. The 2.5 GHz divider's swing then stays within 8% of tt at the crossings and the 5 GHz divider's within 13%, except at ss and 125 C (23% low), where its latches run out of speed. At ss the unit current is 17.1 uA against 24.0 uA on the beta multiplier, and the present gate's shortest 5 GHz pulse there falls to 65.1%, so the rework waits for a gate that is fast enough at that current.
     - review:M4 and crossing:enable_ss_cold on the pending list. Design runs outside this revision: the bias, div2_cml and cml2cmos benches at the crossings through bench/crossings.py, and the enable bench at ss, ff and ss -40 C.
   * - M5
     - Each output path draws 7.3 mA, the 5 GHz output is 273 mV a side, the 5 GHz gate's shortest pulse is 89.2% at ff, and the 5 GHz duty spreads 48.3 to 52.5% over 15 mismatch samples with 5 more unsettled. The HBT divider's coupled output is 0.15 V a side with 9 mV/ps edges and settles in about 20 ns.
     - serious
     - Not in this revision. A stronger HBT divider output (2.2 mA into 530 ohm from vdd_osc, 390 fF with 2 kohm to vcm) was drawn and passes its own sign-off (DRC, LVS, divider_duty at every corner). Extracted, it gives 0.34 V a side with 23.8 mV/ps edges at tt, 0.26 V with 16 mV/ps at ss and 0.39 V with 31 mV/ps at ff, settled within 3 ns. A lean gate (front and retime latches ahead of a CML master-slave flip-flop and AND, 3.0 mA an output with the buffer) met both enable rows at tt, ff and ss -40 C, but on the constant-swing bias and these dividers it gave 50.9% and 11.8% at ss, where its latch tails sit at 0.1 to 0.2 V and each latch needs 50 to 60 ps to track. It was not kept, and with the present gates the stronger divider takes the macro to 40.54 mW at tt.
     - review:M5, duty_cycle_mismatch and enable_pulse_5g on the pending list. Design runs outside this revision: signoff/div2_hbt.toml on the redrawn divider, the enable bench at tt, ss, ff and both crossings, and one check run at tt for the power.
   * - M6
     - CI took 400.8 CPU-minutes and 97 minutes of wall time on 8 cores, against 120 minutes a run on a machine that may have 2 cores.
     - blocking
     - .ci/run prints the CPU time of every bench at every corner and of each fault. The check run starts from a settled tank on transistors alone (N3), the model stage uses fewer and shorter oscillator runs, the tuning runs are shorter, the settling run is first read where the model has settled within 2 ps, and the charge bench reads fewer cycles.
     - .ci/run's CPU table, recorded in the datasheet's sign-off section: 123.6 CPU-minutes and 29 min of wall time in the clean-clone run on 8 cores, the loop bench 15.7 to 18.6 CPU-minutes a corner.
   * - M7
     - The codes-held drift case runs at tt only, since at ss and -40 C its divider-delay deck fails its operating point (review:C1).
     - moderate
     - The divider-delay deck shunts every node with 1 Tohm and now converges there (its delay at tt moves by under 0.001 ps). make drift runs the case at another process corner.
     - The drift bench at ff (make drift's command, run outside CI) meets every drift row (3.27 to 4.20 MHz, 57.3 deg, 0.507 to 0.696 V). At ss the case gives no figure. On the constant-swing divider bias (M9) the -40 C divider-delay deck's clk125 is regular, but the model's edge deck fails its own width check by 22.0 ps, because its fdiv stand-in has a slower edge than the counter (109 against 67 ps at ss and -40 C). With the counter's own output inverter in the deck and the reworked bias and dividers of M4 and M5, the ss case met every row (3.07 to 4.66 MHz, 59.6 deg, 0.540 to 0.690 V), outside this revision. review:C1 on the pending list keeps it open.
   * - M8
     - The oscillator stopping after lock is seen within 45 ns, but the automatic restart calibrates on counts with no edge, ends in cal_fail and never relocks when the oscillator returns.
     - serious
     - A restart waits for the oscillator as a first start does, and a count with no edge is never a reading.
     - Logic bench, case osc_stop: outputs off 44.8 ns after the oscillator stops, and a relock at the undisturbed band and code 14.8 us after it returns.
   * - M9
     - At -40 C with tt or ss transistors the chain stops dividing by 32, as the dividers' beta-multiplier currents fall to 13 to 15 uA.
     - serious
     - Divider currents are vref across an rppd.
     - chain_count at 24 crossings, make crossings.
   * - N1
     - A CML divide-by-2 with no input can run free near its own rate, giving a count inside the range that band 8 spans, so a check of the count's value passes a dead oscillator.
     - serious
     - The second search count must move from the first by 1/64 to 1/16 of the count in the direction the band step gives (band 8 to 4 or 12 moves it 2.9 to 4.4% over the fits). With the band override, the up count must lie 1/256 of the count above the down count.
     - Logic bench, case free_divider: a count that never changes with the band, with and without the band override, gives osc_fail and never lock or cal_fail.
   * - N2
     - A separate 256-cycle check of the oscillator adds 0.85 us, which puts a 300 MHz cold start with a band step in the calibration at 19.9 us.
     - serious
     - The checks use the search's own counts and add no window.
     - The model bench's lock_time row at every corner holds a 300 MHz cold start whose calibration takes its band step (17.36, 16.88 and 17.12 us at tt, ss and ff), and the logic bench's retry case makes the same start on the committed tt fit (17.32 us).
   * - N3
     - A preset start through the register path needs 4 to 6 clk_ctrl cycles before the PFD is enabled, so the ten-cycle check run stays at 83 to 109 ns and 21 to 34 CPU-minutes a corner.
     - serious
     - The check run is on transistors alone and drives band, code, force and enable from sources through kit buffers, from a settled start. The settling run keeps the logic in d_cosim.
     - Loop bench, check run at every corner (check_count, check_correction, power, model_agreement), about 63 ns with the enable near 28 ns, 5.2 to 6.9 CPU-minutes a corner in the clean-clone run. The divider delay behind the tank must change by under 1 ps in the last fdiv period before the enable.
   * - N4
     - A 60 ns reference gap inside the gain calibration's up count reads the gain 2.5 times high, and the loop locks at code 3 with about 1 MHz of bandwidth and no cal_fail.
     - serious
     - A reference stall during a start restarts the start without setting lock_lost, and a clk_ctrl cycle that adds more than 24 counts (a gap over about 6 ns) restarts it too. lock_lost is set only after lock.
     - Logic bench, case ref_gap: a 60 ns gap in each of the eight count windows and a 10 ns gap in the up count, each start ending at the undisturbed band and code with no lock_lost.
   * - N5
     - A stronger HBT divide-by-2 output stage drives about 66 fF a side, so edges twice as fast need 1.2 to 2.4 mA more, and the power table lacked it: 33 to 36 mW at tt against the 32 mW aim.
     - moderate
     - Not in this revision. The stronger stage draws 4.13 mA from vdd_osc at tt (extracted) against 2.69 mA before, and with the present gates the check run at tt reads 40.54 mW, over the power row. The margin must come from the output gates, and the lean gate that would give it missed the enable rows at ss (M5).
     - review:M5 on the pending list.
