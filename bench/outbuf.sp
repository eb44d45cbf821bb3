* outbuf: duty cycle, swing and current at 5 GHz behind an enabled outgate
.include $ROOT/spice/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vgate vdd vdd_g 0
vbuf vdd vdd_b 0

* BIAS MIRROR ESTIMATE
XMpref pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XRpref pref vss vss rppd w=0.5e-6 l=50e-6 b=0
XMpg ib_g pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMpb ib_b pref vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* 5 GHZ CLOCK
vck5p src5p 0 sin({vdd-0.2} 0.2 5g 0 0 0)
vck5n src5n 0 sin({vdd-0.2} 0.2 5g 0 0 180)
rck5p src5p ck5p 50
rck5n src5n ck5n 50

* held enabled
x_en en vss vdd vss sg13g2_inv_1

xgate ck5p ck5n en ib_g gp gn vdd_g vss outgate
xw_gp gp vss cparasitic C=10f
xw_gn gn vss cparasitic C=10f
xbuf gp gn ib_b out_p out_n vdd_b vss outbuf
xsamp out_p out_n vss sampler
xw_outp out_p vss cparasitic C=20f
xw_outn out_n vss cparasitic C=20f

.options method=trap
.tran 4p 10n 0 4p

.control
set num_threads=1
run
let vd = v(out_p)-v(out_n)

* 20 periods from 4 ns on
let periods = 20
let high_sum = 0
let ok = 1
let k = 1
while k <= periods
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when vd=0 rise=$&k td=4n
  if t_rise > 0
    meas tran t_fall when vd=0 fall=1 td=$&t_rise
  end
  if t_rise > 0 and t_fall > t_rise
    let high_sum = high_sum + t_fall - t_rise
  else
    let ok = 0
  end
  let k = k + 1
end
let t_first = -1
let t_last = -1
meas tran t_first when vd=0 rise=1 td=4n
meas tran t_last when vd=0 rise=21 td=4n
if ok > 0 and t_first > 0 and t_last > t_first
  let duty = 100*high_sum/(t_last - t_first)
  echo duty_pct = $&duty
end

let swing_p = -1
let swing_n = -1
let swing_d = -1
let i_buf = -1
let i_gate = -1
meas tran swing_p pp v(out_p) from=4n to=10n
meas tran swing_n pp v(out_n) from=4n to=10n
meas tran swing_d pp vd from=4n to=10n
meas tran i_buf avg i(vbuf) from=4n to=10n
meas tran i_gate avg i(vgate) from=4n to=10n
if swing_p > 0 and swing_n > 0
  let swing = (swing_p + swing_n)/2
  echo swing_v = $&swing
  echo swing_diff_pp_v = $&swing_d
end
if i_buf > 0 and i_gate > 0
  let ma = i_buf*1000
  echo current_ma = $&ma
  let ma = i_gate*1000
  echo outgate_ma = $&ma
end
.endc
.end
