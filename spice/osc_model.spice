* Behavioural oscillator and divide-by-32 for the loop's settling run.
* The tail reference sees the vco's own diode and gate filter; the filtered gate
* voltage sets the oscillator frequency through the curve fitted at the corner,
*   f = f0 + k1 (v - v0) + k2 (v - v0)^2,
* and the divided clock's excess phase, in fdiv cycles, integrates (f - fnom) / 32.
.subckt osc_model itail_ref fdiv vdd vss f0=10e9 v0=0.5 k1=1e9 k2=0 fnom=10e9 phase0=0 edge=50p

* TAIL REFERENCE, as in the vco
xmd itail_ref itail_ref vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xrg itail_ref tail_gate vss rppd w=1u l=5u b=0
xcg tail_gate vss cap_cmim w=30u l=30u
xmt vdd tail_gate vss vss sg13_lv_nmos w=160u l=0.5u ng=16

* EXCESS PHASE
bphase vss excess i = (f0 + k1 * (v(tail_gate) - v0) + k2 * (v(tail_gate) - v0) ^ 2 - fnom) / 32
cphase excess vss 1
rphase excess vss 1e15

* DIVIDED CLOCK, with edges of about edge (10 to 90%)
bfdiv fdiv vss v = 0.5 * v(vdd) * (1 + tanh(sin(2 * pi * (fnom / 32 * time + v(excess) + phase0)) / (2 * pi * fnom / 32 * edge / 2.2)))
.ends osc_model
