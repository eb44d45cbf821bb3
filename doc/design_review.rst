Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and who worked concrete cases through it by hand. A second review of the plan added cases S1 to S4. Each row below gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering test comes with a part that is not built yet, the row says so and the part is on signoff/pending.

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
     - lpf holds 14.5 kohm, 16 pF and 0.64 pF (cp bench, force step of Icp R1). The loop bench sets the pump code for a 2.5 MHz crossover from the gain it measures (tests/test_measure.py checks that calculation). The model's bandwidth test on the old values comes with the model (pending).
   * - R2
     - Kv alone leaves R1, the MIM and the bias current uncorrected, so the bandwidth reaches 5.4 to 7 MHz at ss.
     - blocking
     - Calibrate the product Kv Icp R1 with the pump driving R1 against vc1 held at vmid.
     - The pump's force modes are built and give vmid +-177 mV at code 3 (cp bench). The calibration and its model and logic cases come with the logic (pending).
   * - R3
     - Counts over 1024 cycles resolve Kv to only 12.7%.
     - serious
     - The count's low bits are the divide-by-4's Gray state q[1:0].
     - div4_tspc brings out q[1:0] as a Gray code (div4_tspc bench counts sequence errors). The counter's resolution test comes with the logic (pending).
   * - R4
     - A binary search ends on the band above the target, which can need vctrl outside the window.
     - blocking
     - A neighbour count keeps the nearer band; the calibration counts must bracket the target.
     - Logic bench over the reference range (pending). The loop bench chooses the band nearest the target at vmid from all sixteen.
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
     - The loop bench starts from preset codes with the PFD enabled at time zero and prints pfd_enable_ns. The logic-bench case comes with the logic (pending).
   * - R8
     - The varactor bias came from the 1.2 V domain while the tank sits at vdd_osc, so Kv was near zero; bank switches tied to the tank never turned on.
     - blocking
     - vbias_var referred to vdd_osc; bank units are MIM to an hv NMOS switch to vss, biased off through rppd from the inverse gate drive.
     - vco bench prints the varactor's source-gate range over a cycle and the on and off switch gate voltages (varactor_vsg_min_v, varactor_vsg_max_v, switch_on_vgs_min_v, switch_off_vgs_max_v) at every corner.
   * - R9
     - A loose lock detector flags a loop slipping at a band edge.
     - serious
     - Lock from a never-cleared cumulative count difference; any slip is loss of lock.
     - Logic bench cases (pending).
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
     - ib_cp and ib_v2i sum a PTAT and a CTAT current and hold within -0.9% to +0.1% from -40 to 125 C.
     - bias bench at --at temp=-40 and 125 (ib_cp_ua, ib_v2i_ua). The model case that calibrates at one extreme and checks at the other comes with the model (pending).
   * - S2
     - In lock the fdiv counter changes next to the clk_ctrl sampling edge, so its reading dithers by one and a cycle slip is reported with none.
     - serious
     - Compare a coherent quarter-cycle count with its value at lock, and call a slip only beyond two quarters.
     - Logic bench with the sampling edge swept across the counter's transition (pending).
   * - S3
     - q[1:0] and the upper count wrap at different times, so a sample in the gap reads four counts low and spoils the gain calibration.
     - serious
     - Two copies of the upper count half an fdiv period apart, chosen by q.
     - Logic bench with delays and a swept sampling phase (pending).
   * - S4
     - The calibration measures the chord over +-174 mV, but the loop runs on the local slope, up to 26% off near the edge of the window.
     - serious
     - A third count at vmid, a parabola through the three, and the code set from its slope at the target.
     - The case holds for this oscillator, and more strongly: in the loop bench's tuning runs at ff (band 10) the local gain is 1030 MHz/V at 0.35 V, 650 at vmid and 270 at 0.80 V. The loop bench fits a parabola through vmid and vmid +-0.1 V and sets its pump code from the slope at the preset. The logic and model cases, with references that lock half a band step from vmid, come with the logic (pending).
