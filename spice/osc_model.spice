* Behavioural oscillator and divide-by-32 for the loop's settling run.
* The tail reference sees the vco's own diode and gate filter. The filtered gate voltage
* sets the frequency through the parabola fitted at the corner,
*   f = f0 + k1 (v - v0) + k2 (v - v0)^2,
* and the divided clock's phase, in fdiv cycles, is fnom t / 32 + excess + phase0,
* where excess integrates (f - fnom) / 32. fdiv rises at whole cycles. q[1:0] is the
* divide-by-4's Gray state (00, 01, 11, 10), which leaves 10 for 00 as fdiv rises.
.subckt osc_model itail_ref fdiv q[1] q[0] vdd vss f0=10e9 v0=0.5 k1=1e9 k2=0 fnom=10e9 phase0=0 edge=50p

* TAIL REFERENCE, as in the vco
xmd itail_ref itail_ref vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xrg itail_ref tail_gate vss rppd w=1u l=5u b=0
xcg tail_gate vss cap_cmim w=30u l=30u
xmt vdd tail_gate vss vss sg13_lv_nmos w=160u l=0.5u ng=16

* EXCESS PHASE
bphase vss excess i = (f0 + k1 * (v(tail_gate) - v0) + k2 * (v(tail_gate) - v0) ^ 2 - fnom) / 32
cphase excess vss 1
rphase excess vss 1e15

* DIVIDED CLOCK AND GRAY STATE, with edges of about edge (10 to 90%)
* fdiv passes two inverters and each q bit one, so q1 comes from fdiv and q0 is made inverted
bfdiv fdiv_ideal vss v = 0.5 * v(vdd) * (1 + tanh(sin(2 * pi * (fnom / 32 * time + v(excess) + phase0)) / (2 * pi * fnom / 32 * edge / 2.2)))
bq0 q0_ideal vss v = 0.5 * v(vdd) * (1 + tanh(cos(2 * pi * (fnom / 32 * time + v(excess) + phase0)) / (2 * pi * fnom / 32 * edge / 2.2)))

* OUTPUT STAGES, as the divide-by-4 drives its outputs
xfdiv fdiv_ideal fdiv vdd vss divider_output
xq1 fdiv_ideal q[1] vdd vss divider_state
xq0 q0_ideal q[0] vdd vss divider_state
.ends osc_model


* Output stages of div4_tspc: fdiv through two inverters, each q bit through one.
* The edge rate at the PFD's fdiv input sets part of the loop's static phase offset, so
* these copy the divider's sizes (the loop bench compares them with the cell).
.subckt divider_output in out vdd vss
xmpa mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmna mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpb out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmnb out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends divider_output

.subckt divider_state in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends divider_state
