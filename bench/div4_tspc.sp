div4_tspc bench: 1.25 GHz through kit inverters, one counter from mid-rail dynamic nodes, one through a supply ramp

.param fin=1.25e9 edge=50p

* SUPPLIES
vdd vdd 0 {vdd}
vclk vclk 0 {vdd}
vload vload 0 {vdd}
vramp vramp 0 pwl(0 0 1n 0 3n {vdd})

* CLOCK, 100 ohm source into two kit inverters
vsrc src 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fin-edge} {1/fin})
rsrc src c0 100
xinv1 c1 c0 vclk 0 sg13g2_inv_1
xinv2 in c1 vclk 0 sg13g2_inv_2
xcwin in 0 cparasitic C=10f

* COUNTER UNDER TEST, DYNAMIC NODES STARTED AT MID-RAIL
x1 in fdiv q1 q0 vdd 0 div4_tspc
.ic v(x1.x0)={vdd/2} v(x1.y0)={vdd/2} v(x1.n0)={vdd/2} v(x1.x1)={vdd/2} v(x1.y1)={vdd/2} v(x1.n1)={vdd/2}

* PFD FLIP-FLOP CLOCK AND SYNCHRONISER INPUTS AS LOADS
xpfd pq pqb fdiv 0 vload vload 0 sg13g2_dfrbp_1
xsync1 s1 s1b vload q1 vload vload 0 sg13g2_dfrbp_1
xsync0 s0 s0b vload q0 vload vload 0 sg13g2_dfrbp_1
xcwf fdiv 0 cparasitic C=20f
xcw1 q1 0 cparasitic C=20f
xcw0 q0 0 cparasitic C=20f

* SECOND COUNTER, POWERED UP WITH THE CLOCK RUNNING
x2 in fdiv2 r1 r0 vramp 0 div4_tspc
xcwf2 fdiv2 0 cparasitic C=20f
xcwr1 r1 0 cparasitic C=20f
xcwr0 r0 0 cparasitic C=20f

.control
set num_threads=1
option method=trap
tran 5p 30n 0 5p
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* FDIV FREQUENCY, DUTY AND EDGES
let r1 = -1
let r2 = -1
let f1 = -1
let rise = -1
let fall = -1
meas tran r1 when v(fdiv)=$&half rise=1 td=10n
meas tran r2 when v(fdiv)=$&half rise=5 td=10n
meas tran f1 when v(fdiv)=$&half fall=1 td=$&r1
meas tran rise trig v(fdiv) val=$&low rise=1 td=10n targ v(fdiv) val=$&high rise=1 td=10n
meas tran fall trig v(fdiv) val=$&high fall=1 td=10n targ v(fdiv) val=$&low fall=1 td=10n
if r1 > 0 and r2 > r1 and f1 > r1 and rise > 0 and fall > 0
  let period = (r2 - r1)/4
  let fout = 1e-9/period
  let duty = 100*(f1 - r1)/period
  let trise = 1e12*rise
  let tfall = 1e12*fall
  echo "fdiv_ghz = $&fout"
  echo "fdiv_duty_pct = $&duty"
  echo "fdiv_rise_ps = $&trise"
  echo "fdiv_fall_ps = $&tfall"
else
  echo "fdiv: a measure failed"
end

* STATE SEQUENCE, SAMPLED HALF A CLOCK PERIOD AFTER EACH RISING EDGE
let errors = 0
let changes = 0
let count = 0
let previous = -1
let k = 1
while k <= 12
  let edge_at = -1
  let bit1 = -1
  let bit0 = -1
  meas tran edge_at when v(in)=$&half rise=$&k td=10n
  if edge_at > 0
    let sample_at = edge_at + 0.5/1.25e9
    meas tran bit1 find v(q1) at=$&sample_at
    meas tran bit0 find v(q0) at=$&sample_at
  end
  if edge_at > 0 and bit1 > -1 and bit0 > -1
    let state = 2*(bit1 gt half) + (bit0 gt half)
    echo "state after edge $&k: $&state"
    if previous > -1
      let expected = 1*(previous eq 0) + 3*(previous eq 1) + 2*(previous eq 3)
      if state ne expected
        let errors = errors + 1
      end
    end
    let previous = state
    let count = count + 1
  end
  let k = k + 1
end
if count = 12
  echo "sequence_errors = $&errors"
else
  echo "state sampling: a measure failed"
end

* ONE EDGE PER OUTPUT PERIOD ON q, SO NO GLITCH CROSSES MID-RAIL
let a = -1
let b = -1
let c = -1
meas tran a when v(q0)=$&half rise=1 td=10n
meas tran b when v(q0)=$&half rise=2 td=10n
meas tran c when v(q1)=$&half rise=1 td=10n
let d = -1
meas tran d when v(q1)=$&half rise=2 td=10n
if a > 0 and b > a and c > 0 and d > c
  let q0_period = 1e9*(b - a)
  let q1_period = 1e9*(d - c)
  echo "q0_period_ns = $&q0_period"
  echo "q1_period_ns = $&q1_period"
else
  echo "q periods: a measure failed"
end

* SUPPLY CURRENT
let supply = 1
meas tran supply avg i(vdd) from=10n to=30n
if supply < 0
  let idd = -1e6*supply
  echo "idd_ua = $&idd"
else
  echo "supply current: the measure failed"
end

* SECOND COUNTER AFTER THE RAMP
let a = -1
let b = -1
meas tran a when v(fdiv2)=$&half rise=1 td=10n
meas tran b when v(fdiv2)=$&half rise=5 td=10n
if a > 0 and b > a
  let framp = 4e-9/(b - a)
  echo "ramp_fdiv_ghz = $&framp"
else
  echo "ramped counter: a measure failed"
end
.endc
.end
