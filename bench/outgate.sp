* outgate: output pulses through enable and disable at 5 and 2.5 GHz
.include $ROOT/spice/sampler.spice

* en toggles every 4 1/13 clock periods, so 13 enables and 13 disables
* land at 13 different moments of one clock period
.param t5=200p t25=400p
.param h5={(4+1/13)*t5} h25={(4+1/13)*t25}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vgate5 vdd vdd_g5 0
vgate25 vdd vdd_g25 0
vbuf5 vdd vdd_b5 0
vbuf25 vdd vdd_b25 0

* BIAS MIRROR ESTIMATE
XMpref pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XRpref pref vss vss rppd w=0.5e-6 l=50e-6 b=0
XMpg5 ib_g5 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpb5 ib_b5 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpg25 ib_g25 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpb25 ib_b25 pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* 5 GHZ CLOCK
* AC-coupled divider output: vdd-0.2 V common mode, 0.2 V peak a side
vck5p src5p 0 sin({vdd-0.2} 0.2 5g 0 0 0)
vck5n src5n 0 sin({vdd-0.2} 0.2 5g 0 0 180)
rck5p src5p ck5p 50
rck5n src5n ck5n 50

* 2.5 GHZ CLOCK
* DC-coupled CML, vdd to vdd-0.4 V with 50 ps edges
vck25p src25p 0 pulse({vdd} {vdd-0.4} 0 50p 50p {t25/2-50p} {t25})
vck25n src25n 0 pulse({vdd-0.4} {vdd} 0 50p 50p {t25/2-50p} {t25})
rck25p src25p ck25p 50
rck25n src25n ck25n 50

* ENABLES
ven5 en5_b 0 pulse({vdd} 0 1n 50p 50p {h5-50p} {2*h5})
ven25 en25_b 0 pulse({vdd} 0 1n 50p 50p {h25-50p} {2*h25})
x_en5 en5 en5_b vdd vss sg13g2_inv_1
x_en25 en25 en25_b vdd vss sg13g2_inv_1

* 5 GHZ CHAIN
xgate5 ck5p ck5n en5 ib_g5 g5p g5n vdd_g5 vss outgate
xw_g5p g5p vss cparasitic C=10f
xw_g5n g5n vss cparasitic C=10f
xbuf5 g5p g5n ib_b5 o5p o5n vdd_b5 vss outbuf
xsamp5 o5p o5n vss sampler
xw_o5p o5p vss cparasitic C=20f
xw_o5n o5n vss cparasitic C=20f

* 2.5 GHZ CHAIN
xgate25 ck25p ck25n en25 ib_g25 g25p g25n vdd_g25 vss outgate
xw_g25p g25p vss cparasitic C=10f
xw_g25n g25n vss cparasitic C=10f
xbuf25 g25p g25n ib_b25 o25p o25n vdd_b25 vss outbuf
xsamp25 o25p o25n vss sampler
xw_o25p o25p vss cparasitic C=20f
xw_o25n o25n vss cparasitic C=20f

.options method=trap
.tran 4p 44n 0 4p

.control
set num_threads=1
run
let vd5 = v(o5p)-v(o5n)
let vd25 = v(o25p)-v(o25n)

* every output pulse, disabled at start
* Crossings are counted on the vectors first, so that no measure in the loop can fail.
let n = length(time)
let after = time[1,n-1] gt 0.9n
foreach rate 5 25
  if $rate = 5
    let half = 100e-12
  else
    let half = 200e-12
  end
  let high = vd$rate gt 0
  let step = high[1,n-1] - high[0,n-2]
  let falls = (step lt -0.5) * after
  let count = mean(falls)*length(falls)
  let start_low = 1
  meas tran start_low find vd$rate at=0.9n
  let shortest = 1
  let k = 1
  while k <= count
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when vd$rate=0 rise=$&k td=0.9n
    meas tran t_fall when vd$rate=0 fall=$&k td=0.9n
    if t_fall > t_rise and t_rise > 0
      let width = t_fall - t_rise
    else
      let width = 0
    end
    if width < shortest
      let shortest = width
    end
    let k = k + 1
  end
  if count > 0 and start_low < 0
    let share = 100*shortest/half
    if $rate = 5
      echo min_pulse_5g_pct = $&share
      echo pulses_5g = $&count
    else
      echo min_pulse_2g5_pct = $&share
      echo pulses_2g5 = $&count
    end
  end
end

* supply currents, enabled and disabled alike
let i_g5 = -1
let i_g25 = -1
let i_b5 = -1
let i_b25 = -1
meas tran i_g5 avg i(vgate5) from=2n to=42n
meas tran i_g25 avg i(vgate25) from=2n to=42n
meas tran i_b5 avg i(vbuf5) from=2n to=42n
meas tran i_b25 avg i(vbuf25) from=2n to=42n
if i_g5 > 0 and i_g25 > 0
  let ma = i_g5*1000
  echo outgate_5g_ma = $&ma
  let ma = i_g25*1000
  echo outgate_2g5_ma = $&ma
end
if i_b5 > 0 and i_b25 > 0
  let ma = i_b5*1000
  echo outbuf_5g_ma = $&ma
  let ma = i_b25*1000
  echo outbuf_2g5_ma = $&ma
end
.endc
.end
