Design failures
===============

Each note gives what failed, why, and what changed. The runs named are block benches at tt unless a corner is given.

Oscillator
----------

- The first varactor, an hv PMOS with 5 um fingers, had a Q near 4 at 10 GHz, and the tank swing fell to a third of the coil's figure. Fingers of 1 um at the minimum length of 0.45 um helped less than expected. The kit's hv PMOS model lumps a 15 ohm gate resistance and 1 to 2 kohm of well and bulk resistance into each instance whatever its finger count, so one instance of 200 fingers had a Q of 2.5 in inversion, and with the core off the tank measured 146 ohm differential against the coil's 414 ohm. The varactor is now 15 rows of 20 fingers a side, one instance a row as a layout draws them, with a Q of 23 in inversion.
- The bit-3 band step was a third larger than its neighbours (review finding L3). Each bit had one switch and one bias resistor, and the per-instance bulk resistance and the resistor's own capacitance made the off-state capacitance of the small bits relatively larger, so the bits ran 1 : 2.05 : 4.21 : 8.67. Bit k is now 2^k unit cells with a MIM sized for 2^k LSBs including its edge capacitance, 1 : 2.000 : 4.003 : 8.004 at tt, and every step lies within 1.4% of its neighbours' mean at every corner.
- The fine range fell from 2.25% at tt to 1.40% at ss, and the bands overlapped by 8.4% there (L3). The V2I's whole output scaled with 1/R (-11% at ss), the bank switches' on-state Q fell to 8.8 at 125 C, and the varactor's C-V transition widens with temperature. Half of the V2I's bottom current now comes from a flat offset, the unit switch is wider (Q 13 at ss), the fixed MIMs are gone, the varactor grew to 300 fingers a side and the step is smaller. The smallest overlap at ss is 78%.
- With the new varactor the old 2.5 to 5 mA tail would have swung 0.6 V a side at ff, well past Vcb = 0. The V2I's output mirror went from a ratio of 7 to 3, so the tail is now 1.7 to 3.0 mA at tt through the unchanged tail mirror of 8.
- Cutting the V2I's output device from 280 to 120 um took most of the capacitance off its gate node, and the forcing loop peaked by 7 dB at ff. A 1.2 pF MIM from the gate to vdd and a 10 uA amplifier tail bring it to 1.2 dB at tt and 2.9 dB at ff.
- The bench printed a reversed base current at ff because its mean ran over part of a cycle of a 0.3 V base swing. It now averages over whole cycles of the differential signal.
- The tank frequency kept moving for 200 ns after a start or a band change, so a read over 5 to 10 ns was 0.19% high. The varactor gates take a charge that depends on the swing, and vbias_var, fed through 23 kohm into 3.3 pF, recovered with about 90 ns at 6 GHz/V. A 110 uA hv PMOS diode (0.7 kohm) now drives vbias_var directly and the node recovers in about 2 ns.
- The first low-impedance vbias_var took its 100 uA from a mirror of the beta multiplier and brought the mirror's flicker noise onto the node (33 nV/rtHz at 1 MHz, about -77 dBc/Hz of phase noise at 1 MHz). Its current now comes from a 16 kohm rppd to vss (3.5 nV/rtHz at 1 MHz, .noise of the bias cell).
- A band change took 30 to 35 ns, because the level shifter's 0.5 um hv PMOS charged the switch gates (2.4 pF for bit 3) and the unit resistors directly. Drivers of 2 um per unit after the level shifter bring it to 4.5 to 7.1 ns.
- Taking the switch gate from the drain-bias node through an inverter made a latch, because the unit resistors load that node while the switches hold the drains low. Both nodes are now driven in parallel from the two sides of the level shifter.
- The varactors' n-well junction to the substrate is in neither the MOS model nor the extraction (L5). It is now in the schematic as ddnwpsub diodes sized from the well's area and perimeter for 15 rows of 20 fingers, with 32 ohm and 830 ohm of substrate resistance. A diode with zero area stopped the operating point, because the model divides its series resistance by the area.
- The first bank had 5 um wide switches on 42 fF units, a switch Q near 1, and the swing collapsed at the middle bands. The switch width was set from the on-state Q (about 15 at 10 GHz), and the unit shrunk to 29 fF so that the step came back to 1.2%.
- With the varactor bias 0.5 V below vdd_osc the fine tuning ran the wrong way (frequency falling with tail current), and with 0.6 V it vanished. The transition sits near a source-gate voltage of 0.7 V, so the bias is now taken from a diode-connected hv PMOS replica that follows the varactor's threshold.
- An hv NMOS tail mirror needed over 1.1 V of gate drive at 625 uA, more than a 1.2 V V2I can deliver. The emitters sit near 1.0 V, so an sg13_lv_nmos mirror with L = 0.5 um serves without a cascode.

HBT divide-by-2
---------------

- The duty cycle read 34% in the first runs. An initial condition on both latches charged the two output coupling capacitors unequally, and they were still settling through 20 kohm when measured. Only the master is now set off balance.
- The latch swing doubled with 0.3 V of input and the holding pairs' Vbc reached 0.53 V. The clock pair kicked current into the drain capacitance of the tail sinks. A 600 ohm rppd between each tail and its sink fixed it.
- The first cut drew 3.3 mA against 3 mA. Tails were cut to 0.5 mA and the output buffer to 0.7 mA.

HBT divider layout
------------------

- Every current sink failed pSD.j in the kit's deck. With the bottom gate contact turned off, Magic's nmos generator puts its guard ring 0.22 um from the gates, where 0.30 um is needed. Both gate straps are kept, and sources and drains leave on two Metal3 bars.
- The bias diode and the buffer sink had the same generator setting and failed the same rule, and the buffer sink's gate via broke V2.c1 because it was placed for an earlier version of that cell.
- Wires of 0.4 um meeting 0.42 um via pads left small notches (M3.b, M4.b). Those wires are now 0.42 um wide.
- A Metal1 tie from a ptap strap landed on R3's lower contact and shorted clk_sink_p to vss, which lvs reported and DRC also flagged (M1.b). The ties now stop short of the resistor column.
- Via boxes under 0.2 um got no cut in the GDS that Magic writes, so every via box is 0.26 um.

CML dividers, cml2cmos and TSPC
-------------------------------

- A separate tail under an AC-coupled clock pair left that pair in triode at ss, and the second divider stopped. Each clock device is now its own mirrored tail with its source at vss.
- With equal latches the first divider's output reached only 0.23 V into its load. The slave now has twice the master's current at half its load.
- A perfectly symmetric divider stayed balanced in the noiseless simulation and never started. One master load is 1% longer. At ss the hold pairs' gain was still below one, so they were widened as well.
- Charge sharing in the TSPC output stage pulled the held-high node to 0.79 V. The evaluate stage was widened, the output stage narrowed and the output inverters given a low trip point.
- cml2cmos gave 52% duty until its input PMOS was trimmed from 2 to 1.6 um.
- The model's divider-delay deck failed its operating point at ss and -40 C (review:C1). Newton, gmin and source stepping all failed at a clock transistor of the HBT divider's master latch. A 1 Tohm shunt from every node to ground (`.option rshunt`) lets it converge and moves the chain's delay at tt by under 0.001 ps. The run then showed the converter's clk125 irregular until 10.6 ns, so the ss drift case still gives no figure.
- At -40 C with tt or ss transistors the chain stopped dividing by 32, so the loop had no usable feedback clock. The CML dividers' currents were copies of the beta multiplier, which falls to 12.9 uA at ss and -40 C against 20.2 uA at tt, and their swings fell with it, while the block benches fed each divider an ideal 20 uA. In the chain bench at ss, -40 C, 1.14 V and 2.375 V the first CML divider's output was 0.18 V differential peak and the second's 0.09 V, clk125 ran at 11.7 ns, and no fdiv period came in 40 ns. At tt there clk125 ran at 7.2 ns. Copies scaled to 15.3 and 16.6 uA at that crossing still failed and 17.8 uA divided, so a current that follows temperature leaves little margin there. The two CML dividers and the converter now take vref (0.54 of vdd) forced across a 28 kohm rppd by an OTA, the loads' own kind of resistor, so each stage's current times its load resistance holds over process and temperature. It is 23.1 uA at tt, which raises the check run's power there from 36.74 to 37.13 mW, and 19.6 uA at ss and 125 C. The chain bench now counts 32 in every fdiv period at all 24 crossings of process, temperature and both supplies, with 0.31 V or more out of the first CML divider. The irregular clk125 of the ss divider-delay deck at -40 C was the same fault and is gone.

Pump and filter
---------------

- A force-mode step of 182.6 mV against 174 mV came from the vc1 switch's 580 ohm. It was widened to 40 um.
- The replica buffer had 20 mV of offset at the bottom of the window. Longer input devices and narrower loads put its diode node at vmid.
- Unequal steering switches left 3.9 mV of ripple in lock. Equal 6 um switches give 1.6 mV.
- Skewed make-before-break drivers raised the charge per cycle in lock to about 1 fC, so the kit's gates drive the switches.
- At ss the pump's replica buffer could not follow out above about 0.7 V (95 mV low at 0.80 V), because its PMOS diode load left the input device 16 mV of Vds. The up side's cascode node then slewed at every pulse and lost 4.75 fC a cycle at code 8 and 0.80 V, an offset of -148 ps, and most of the -53 ps that the first loop showed at ss (review finding L2). The buffer now has wide loads and a PMOS second stage with Miller compensation, and follows out within 2 mV over the window at every corner.
- The one-stage buffer also had about 15 mV of systematic offset at the window's ends, because its input pair ran with drains 0.25 V apart in weak inversion. Both drains now sit together.
- With the replica exact the net charge still moved with vctrl (-13 ps at 0.35 V to +19 ps at 0.80 V, code 8, tt). The kit's NOR2_1 and NAND2_1 gave the steering switches 100 ps edges, and each switch turns on where its gate crosses a threshold that follows out. Gates of twice the drive bring it to -0.1 to +10 ps.

V2I and bias
------------

- An NMOS follower into a PMOS mirror had no headroom at vctrl = 0.8 V. A PMOS forcing device whose gate is shared with the output mirror replaced it.
- The V2I slope rose 17% across the window from channel-length modulation in the forcing device. A 440 ohm rppd in series with the output device holds the two drain voltages together, and the slope stays within 5%.
- Mirrors of L = 0.5 um in the V2I's amplifier put a pole near its crossover and 2.8 dB of peaking. L = 0.3 um and a 15 uA tail give under 1 dB.
- A strong start-up pull-up in the bias left its kick devices leaking into the loops, and ib_cp read 27 uA at -40 C. A weaker pull-up and stronger pull-downs fixed it.
- The first vcm replica fed its rppd from a PMOS source, so vcm sat at vdd. It now hangs from an NMOS sink on the beta multiplier.

Output gates and buffers
------------------------

- With the clock pair under the enable devices the gate's duty was 47%. The clock pair is now on top.
- Latches clocked straight from the 0.2 V clock never turned fully off and the flip-flop was transparent. A 400 uA clock preamplifier now gives them 0.6 V.
- Captures near the clock edge left the slave settling into the next high phase and shortened pulses. A front latch compares en with a fixed 0.86 V reference, and gives the capture half a period to resolve.
- The first pulse after rest came out at 93 to 96% of a half period. The gate's rest path is now small, so the output rests near the running clock's low level.
- The 5 GHz output reached only 0.19 V single-ended against about 0.4 V, because the gate could not drive the large, offset-sized input pair of the buffer, and the shortest 5 GHz pulse fell to 74% at ss (review finding L6). The slave flipped on the undelayed clock's falling edge, inside the AND's high phase, which a 1.5 kohm delay had pushed late. The delay is gone, a two-stage preamplifier clocks the AND and every latch, and the AND runs 1.6 mA into 250 ohm. The output is now 273 mV a side at tt, and the shortest pulse 92.7% at ss.
- A rail-level clock on the latch clock pairs, with data pairs at 100 uA/um, left the tail at 0.15 to 0.25 V. The off clock device conducted, the latches stayed half open and moved in two steps, and the output carried partial pulses. The data pairs are 8 um and the clock comes from the preamplifier.
- Comparing en inside the front latch put its track side 0.3 V below the hold side, so the track pair conducted during hold and the latch never regenerated. en now has its own static comparator.
- A small q-side AND device with a 0.6 V q swing conducted while the clock crossed, and the duty read 46%. The device is full size and q swings 0.8 V.
- With the q pair above the clock pair, and a cascode on the other side, the duty read 48.5%, because the q pair's 1 kohm node drooped. The clock pair is back on top.
- A latch clock bus AC-coupled around vref reached only about 0.1 V at ff and was dropped.
- xschem exited with code 10 and no message when two devices sat at the same coordinates.

Logic and models
----------------

- The first gain calculation synthesised to 1952 generic cells, with its own adders for each direction of the bisection and for the division. One adder with a conditional inversion, shared by the bisection and a non-restoring division, gives 1367.
- Counts from a window's two end samples scattered the pump code by up to 1.3 codes. Sums of the coherent phase over the window's two halves resolve about a tenth of a count and bring the codes within 0.56 of the exact value.
- The result registers first read the live pump code, 0x10 after reset, against 0x00 in the register table. They now read 0 until the first start.
- Verilator rounds $realtime to the time unit inside a product, so the models' edge times came out in whole picoseconds. The models read it into a variable first.
- Verilator orders `always @(x)` blocks as combinational logic, so a model could read a real value before the block that wrote it had run. The models use `initial forever @(...)` processes.
- The first bandwidth function had the tail pole's phase with the wrong sign (3.34 against 3.55 MHz). The logic bench now checks the function against the closed form of the second-order loop and checks that C2, the tail pole and the delay each raise the bandwidth.
- The logic enables the PFD on the clk_ctrl edge that takes a preset start, which comes just after a reference edge. With fdiv lagging, the PFD saw the reference a period ahead and the first phase-step runs pumped the wrong way for a whole period. The model's step mode and the loop bench now open the PFD with fdiv leading.
- At ss one oscillator run found band 15 on two branches 2% apart for the same vctrl. The model bench now fails on a point that a cubic through the band's other points misses by over 0.3%. The oscillator of the current netlists runs on one branch.
- The old oscillator's bank was not linear in 1/f^2, so a line in the band code missed bands by up to 0.35%. The fit now takes its band line from the bands the references can use.
- The divider latency was first measured through the whole oscillator and divider chain, and at -40 C that deck's operating point failed. The chain is now driven with a sine of the tank's measured swing and frequency through 100 ohm a side, and agrees with the whole chain within 3 ps at tt.
- The first drift case on the old oscillator failed: the bands fell 2.5% from -40 to 125 C against a fine range of 2.1 to 2.7%, so with codes held no vctrl reached the target. With the rppd-fed vbias_var of the current oscillator the locked vctrl stays within 0.50 to 0.64 V.
- The count_error case of the logic bench fails on the fits of the current oscillator: with a calibration count forced by two, the bandwidth leaves 8% of 3.8 MHz (4.17 MHz at tt). Its gain is 575 MHz/V against 640 for the oscillator the earlier fit came from, so the counts between the force modes span only 34 to 41, and at ss test code 3 already drives vctrl to the window's edge. Three attempts missed at ss: counts over 1024 cycles (the fixed shift does not scale with the window, and the retry passed 20 us), test code 4 (force points outside the window), and 1024-cycle up and down counts with the search's vmid count (that count resolves only about one count at vmid, 0.4 of a code). The case stays as a listed miss.
- The logic ran on the reference divided by 4 and saw a stopped reference only when it returned, read register overrides live during a start, and took counts with no fdiv edge as readings (review findings M1 to M3, M8, N1, N4). Each new logic-bench case (ref_stop, late_write, osc_late, osc_stop, free_divider, ref_gap) failed on that logic before the watchdog, the latched start settings and the oscillator checks went in, and each passes on the current one.
- The late_write case first asked for exactly the undisturbed pump code. With the ff fit of make model every one of its 28 starts gave code 16 against the undisturbed 17. Each late start begins at another phase of the oscillator against the reference, which moves the lock flag by 64 ns and the code by one, as the sample_sweep case shows. The case now allows that one code step, as every other comparison with the undisturbed start does, and still asks for the same band, count windows and lock flag within 0.1 us.
- The first shorter model stage took the oscillator's shape from bands 0 and 15 alone. Its gain at band 9 at ss came out 2.8% low against 30 ns runs, and without a run at vmid the fit sat 46 to 95 ppm low there. At -40 C that was enough to move the drift case's 300 MHz start from band 10 to band 9, whose codes held to 125 C gave 2.80 MHz. Band 8 now also runs at the window's middle points and at vmid, and each band's cubic passes through its run nearest vmid. The drift case then picks band 10 again, with the bands' vmid frequencies 42.8 MHz above and 40.8 MHz below 9.6 GHz, so that row rests on about 0.5 MHz of fit accuracy.

Benches
-------

- ngspice reads '>' inside a .control expression as a redirect, so a comparison was silently skipped while the bench still printed zero errors. The benches use gt, eq and ne, and the error counter was checked against a wrong table.
- An aborted transient still gave a lock charge, because its measures ran on the partial waveform. The benches now check the last time point and compute figures from vectors.
- The first loop deck saved v(xcore.fdiv), but fdiv is a port of the core and so a top-level node. ngspice refused the deck.
- The loop bench's behavioural divider drove fdiv through a kit buf_2, whose slow edge delayed the PFD's flip-flop and showed a +9.6 ps offset at tt that the circuit does not have. The behavioural divider now drives fdiv and q through copies of div4_tspc's output inverters.
- The reference buffer's divide-by-4, started with .ic on its outputs, fell back within 10 ps, because the kit flip-flop's output follows its slave latch. The latch nodes are set instead.
- XSPICE vectors cannot hold node names with brackets, and a subcircuit's formal names are replaced by the actual ones, so each pin of the logic reaches its bridge through a 10 ohm wire to a plain internal node.
- ngspice reports a `stop when` pause with the last error text it stored, which can be a convergence message from a step cut long before. The paused decks accept such lines only right after a stop.
- ngspice sets the analysis up again after the .control block and may warn then, so the run check reads failure lines only up to the bench's DONE marker.
- The first settling criterion let the fitted time constant run to 5 us, and on a settled record the fit traded offset against amplitude. The time constant is now held under 1 us.
- The check run's reference alignment once made its second move inside the moved source's high span, which gave a 1.33 ns reference pulse with no edge. Each move is now made where the source is low before and after it.
- The whole deck's operating point failed at tt with a 0.05 V tank kick in the VBIC instance of the core, while 0.04 to 0.1 V converged. The bench retries with the next kick.
- With the settling run cut to the model's settling time, the ff run ended before the lock detector's 264 cycles and printed no lock flag. The run now also waits for the flag.
- The pump's net charge a cycle is a 0.3 fC difference of two 5 to 7 fC pulses, so it depends on the step limit (0.86, 0.16, 0.32, 0.36 and 0.36 fC at 50, 20, 10, 5 and 2 ps). The charge bench runs at 5 ps.
- ngspice read the divider bench's loop word 9g60 as 9e9, since g is its giga suffix, and `wrdata waves_$tag.txt` as a variable named tag.txt. The bench loops over the frequencies, keeps each tag as a quoted string and writes `{$tag}`.
- ngspice reads `set tag = 10g00` and `if $var = word` as numbers, so the output bench loops over numeric indices.
- Vectors made with `let` are lost at each new transient, so a worst case carried across runs read empty. The divider bench carries it in `set` variables.
- The oscillator bench's read window was cut from 5 to 10 ns to 4 to 6.5 ns. The frequency still relaxes with about 2.5 ns there, so the overlap reads about 2 points high, which the late-drift row bounds.
- The check run through the macro read its power with both outputs gated off, because the logic holds them off until lock, while the power row asks for the locked macro. It read 37.08 mW at tt. The check run now drives both output enables high from the start and reads 36.74 mW, and 37.09 mW with them held low.
- In the check run through the macro vctrl wandered between 0.5711 and 0.5741 V before the enable, and rose from 0.5733 to 0.5750 V in the 2.5 ns after it with no pump pulse, so the run did not start at the settled point that the model started from. The cause was not found. The check run now has the code lines at their values from the start and holds vctrl at the settled 0.5729 V until the enable, and its model error at tt fell from 6.7% to 4.7%.
- The dividers' delay behind the tank shrinks by 17 ps at tt and 23 ps at ss after the start, with a time constant of 3 to 4 ns, mostly in the CML-to-CMOS converter and the bias of the second CML divider's clock inputs. Initial conditions on the converter's inputs did not move it. A check run enabled one reference edge earlier, near 45 ns in all, passed the fdiv-period check with twice its margin at ss, but there the delay could still change by just over 1 ps in the last fdiv period before the enable. The run now checks that this delay changes by under 1 ps over that period, and enables between reference edges 7 and 8, about 60 ns in all.
- make loop in a new clone stopped at once, because the extracted divider it simulates is built by make layout-extract, and with the extraction built the whole deck ran its fixed 0.8 us and exited 1 on 2.70 ps of transient left against the bench's 2 ps. make loop now builds the extraction first and runs the whole deck as the settling run does, read every 32 cycles from where the model has settled until it has settled and locked, with a progress line at each reading. Its first run that way wrote no windows register, so the lock detector kept the reset windows of 256 cycles and needed 3.3 us of steady phase, longer than the run's longest 1.84 us. The whole deck now writes the windows as the settling run does (lock windows of 64 cycles) and starts the PFD one clk_ctrl edge later.
- KLU first looked a fifth faster than Sparse on the oscillator deck, from runs on a loaded machine. One after the other on a quiet machine the two took the same time (10.8 against 10.9 s and 10.3 against 10.0 s), and KLU stayed only on the check deck, where it ran 5.2 against 6.3 CPU-minutes with every figure equal. CPU times are compared from runs made side by side or on a quiet machine.
- On the constant-swing divider bias KLU's first factorisation in the ss check run's dynamic gmin stepping reported the extracted HBT divider's base node singular, and the run check refused the run, though the stepping then completed. The check deck now runs on Sparse like every other deck.
- On Sparse the ss check run then stopped on its own settling check: the dividers' delay behind the tank still moved by 1.20 ps a period at the enable. That delay shrinks by about 35 ps after the start, each period's move about half the one before (-14.2, -9.5, -4.9, -2.5, -1.2 ps), and with the constant-swing divider bias the reference shift came out at -1.22 ns, which put the enable at 23.4 ns. The chain bench at ss and 125 C shows the same settling. The enable now follows reference edge 8, where the move is about 0.6 ps at most.

Constant-swing bias and output rework
-------------------------------------

This rework answers review findings M4 and M5 and is not in this revision. Its notes are kept because the next attempt starts from them.

- With every CML stage current a copy of the beta multiplier, the bias reference's I R spread from 0.28 to 0.62 V over the crossings. The stage currents were taken from vdd/2 forced across a 30 kohm rppd, which holds the reference to 1.5% plus the supply. The vcm sink first took a 5:4 copy of that current and put 0.25 V of error on vcm, so it became a 1:1 copy.
- On that bias the 5 GHz divider's output fell to 325 mV a side at ss and 125 C, because div2_cml's clock devices were its tails and their current followed the coupled clock, not ibias. Mirrored tails under the clock pairs first sat 0.1 V above vss, where an L = 0.5 um mirror lost 8% of its ratio, and with them the second divider stopped dividing at ff, 125 C and 0.95 supply, since its hold pairs' gain fell below one. The mirror went to L = 1 um with a replica of the clock device at its reference, and the hold pairs were widened. The 5 GHz divider is still 23% under its tt swing at ss and 125 C, where its latches run out of speed.
- The cml2cmos bench at ff found its operating point only by source stepping, because the counter's dynamic nodes float at DC while its clock is high. A 1 Tohm shunt from every node to ground in the bench defines them.
- The redrawn HBT divider output failed DRC on 0.4 um load wires at 0.42 um pads (M4.b) and on the enclosure of TopVia1 in the coupling capacitors' tabs (TV1.d), and its extracted edges were a quarter slower than the schematic's, because each latch's two outputs ran 40 um as Metal3 tracks 0.38 um apart (5.8 fF between them). Wider wires, larger via boxes and tracks 1.6 um apart fixed the DRC and cut the coupling to 2.8 fF. The output tail, sized as 2 mA, runs 2.2 mA, since its sinks sit at 0.7 V against the unit reference's 0.45 V.
- A lean gate whose retime latch compared en against a divider tap kept tracking after the clock edge (52% at 5 GHz), and with 200 to 240 uA latches a late capture left the flip-flop undecided into the next high phase (37 to 48 ps pulses). An inverter in the cell, a front latch and faster master and slave latches gave 95.1% at tt, but at ss, 125 C and 1.14 V the latch tails sit at 0.1 to 0.2 V and the gate gave 50.9% and 11.8%. A DC-coupled clock preamplifier and wider clock pairs behind larger coupling capacitors were tried and made tt or the first divider's swing worse.
- With the stronger divider output and the present gates the check run at tt read 40.54 mW, so the divider output cannot go in before a leaner gate does.
- In that check run at tt KLU reported a singular matrix at an HBT's internal collector during dynamic gmin stepping, and the bench's run check failed. An operating point of the same deck on Sparse gave no warning (the operating point alone, not the whole check run), so the rework runs the check deck on Sparse.
- The model's edge deck drove fdiv through a kit inv_2, whose 10-90% edge at ss and -40 C is 109 ps against 67 ps from div4_tspc at the same point. The slower clock lengthened the PFD's dn path by about 15 ps, and the deck's own width check failed by 22.0 ps, so the drift case gave no figure at ss. With a copy of the counter's 6/3 um output inverter (71 and 74 ps) the check reads 2.9 ps. On the old divider output the -40 C divider-delay deck then varied by 10.9 ps from 9 ns on, because that coupling settles in about 20 ns.
