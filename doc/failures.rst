Design failures
===============

Each note gives what failed, why, and what changed. The runs named are block benches at tt unless a corner is given.

Oscillator
----------

- The first varactor, an hv PMOS with 5 um fingers, had a Q near 4 at 10 GHz, and the tank swing fell to a third of the coil's figure. The kit's model carries gate resistance along each finger and a bulk resistance under it. Fingers of 1 um at the minimum length of 0.45 um give a Q near 12 in inversion.
- The first bank had 5 um wide switches on 42 fF units, a switch Q near 1, and the swing collapsed at the middle bands. The switch width was set from the on-state Q (about 15 at 10 GHz), and the unit shrunk to 29 fF so that the step came back to 1.2%.
- With the varactor bias 0.5 V below vdd_osc the fine tuning ran the wrong way (frequency falling with tail current), and with 0.6 V it vanished. The transition sits near a source-gate voltage of 0.7 V, so the bias is now taken from a diode-connected hv PMOS replica that follows the varactor's threshold.
- An hv NMOS tail mirror needed over 1.1 V of gate drive at 625 uA, more than a 1.2 V V2I can deliver. The emitters sit near 1.0 V, so an sg13_lv_nmos mirror with L = 0.5 um serves without a cascode.

HBT divide-by-2
---------------

- The duty cycle read 34% in the first runs. An initial condition on both latches charged the two output coupling capacitors unequally, and they were still settling through 20 kohm when measured. Only the master is now set off balance.
- The latch swing doubled with 0.3 V of input and the holding pairs' Vbc reached 0.53 V. The clock pair kicked current into the drain capacitance of the tail sinks. A 600 ohm rppd between each tail and its sink fixed it.
- The first cut drew 3.3 mA against 3 mA. Tails were cut to 0.5 mA and the output buffer to 0.7 mA.

CML dividers, cml2cmos and TSPC
-------------------------------

- A separate tail under an AC-coupled clock pair left that pair in triode at ss, and the second divider stopped. Each clock device is now its own mirrored tail with its source at vss.
- With equal latches the first divider's output reached only 0.23 V into its load. The slave now has twice the master's current at half its load.
- A perfectly symmetric divider stayed balanced in the noiseless simulation and never started. One master load is 1% longer. At ss the hold pairs' gain was still below one, so they were widened as well.
- Charge sharing in the TSPC output stage pulled the held-high node to 0.79 V. The evaluate stage was widened, the output stage narrowed and the output inverters given a low trip point.
- cml2cmos gave 52% duty until its input PMOS was trimmed from 2 to 1.6 um.

Pump and filter
---------------

- A force-mode step of 182.6 mV against 174 mV came from the vc1 switch's 580 ohm. It was widened to 40 um.
- The replica buffer had 20 mV of offset at the bottom of the window. Longer input devices and narrower loads put its diode node at vmid.
- Unequal steering switches left 3.9 mV of ripple in lock. Equal 6 um switches give 1.6 mV.
- Skewed make-before-break drivers raised the charge per cycle in lock to about 1 fC, so the kit's gates drive the switches.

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
- The 5 GHz output reaches only 0.19 V single-ended against about 0.4 V, because the gate cannot drive the large, offset-sized input pair of the buffer. Not fixed yet.

Benches
-------

- ngspice reads '>' inside a .control expression as a redirect, so a comparison was silently skipped while the bench still printed zero errors. The benches use gt, eq and ne, and the error counter was checked against a wrong table.
- An aborted transient still gave a lock charge, because its measures ran on the partial waveform. The benches now check the last time point and compute figures from vectors.
- The first loop deck saved v(xcore.fdiv), but fdiv is a port of the core and so a top-level node. ngspice refused the deck.
