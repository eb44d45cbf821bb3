output: 5.0 GHz duty and swing through div2_hbt, outgate and outbuf into the sampler
.include $ROOT/spice/sampler.spice

.param amp_mv=114
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vss vss 0 0
vgate vdd vdd_gate 0
vbuf vdd vdd_buf 0

* BIAS
xbias ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25
+ vmid vcm vbias_var vdd vdd_osc vss bias

* TANK
* A sine on vdd_osc behind half the tank's differential parallel resistance, at the
* least swing a side that the vco bench finds over the corners (114 mV at ss). The
* frequency steps without a phase jump from 10.0 to 9.60 and then 10.08 GHz, so the
* divider's AC coupling settles once, at 10 GHz, where it takes about 20 ns.
.param f1=10e9 f2=9.6e9 f3=10.08e9 t1=22n t2=26.2n
btp tank_src_p vdd_osc v = {amp_mv*1e-3} * sin(2*pi*(time < t1 ? f1*time : (time < t2 ? f1*t1 + f2*(time-t1) : f1*t1 + f2*(t2-t1) + f3*(time-t2))))
btn tank_src_n vdd_osc v = {-amp_mv*1e-3} * sin(2*pi*(time < t1 ? f1*time : (time < t2 ? f1*t1 + f2*(time-t1) : f1*t1 + f2*(t2-t1) + f3*(time-t2))))
rtp tank_src_p tank_p 90
rtn tank_src_n tank_n 90
xwire_tp tank_p vss cparasitic C=25f
xwire_tn tank_n vss cparasitic C=25f

* DIVIDERS
x1 tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc vss div2_hbt
xwire_p o5_p vss cparasitic C=20f
xwire_n o5_n vss cparasitic C=20f
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd vss div2_cml
xdiv25 o25_p o25_n ib_div25 o125_p o125_n vdd vss div2_cml
xwire_25p o25_p vss cparasitic C=10f
xwire_25n o25_n vss cparasitic C=10f
xwire_125p o125_p vss cparasitic C=10f
xwire_125n o125_n vss cparasitic C=10f

* 5 GHZ OUTPUT, HELD ENABLED
x_en en vss vdd vss sg13g2_inv_1
xgate o5_p o5_n en ib_gate5 g_p g_n vdd_gate vss outgate
xwire_gp g_p vss cparasitic C=10f
xwire_gn g_n vss cparasitic C=10f
xbuf g_p g_n ib_buf5 out_p out_n vdd_buf vss outbuf
xsamp out_p out_n vss sampler
xwire_op out_p vss cparasitic C=20f
xwire_on out_n vss cparasitic C=20f

* Start the divider's master off balance and its slave balanced, so it divides at
* once and the AC-coupled outputs start centred on vcm.
.ic v(x1.master_p)={vdd_osc-0.14} v(x1.master_n)={vdd_osc-0.16}
.ic v(x1.slave_p)={vdd_osc-0.15} v(x1.slave_n)={vdd_osc-0.15}

.control
set num_threads=1
tran 2.5p 30.4n 0 2.5p
let diff = v(out_p) - v(out_n)
let n = length(time)

* WINDOWS
* Each frequency gets an early and a late window, and the two must agree to 0.2%,
* or the coupling has not settled.
set failed = 0
set duty_worst = 50
set swing_least = 1e9
foreach index 1 2 3
  if $index = 1
    set tag = f10g00
    let t_early = 16n
    let t_late = 19n
    let cycles = 14
  end
  if $index = 2
    set tag = f9g60
    let t_early = 23n
    let t_late = 24.6n
    let cycles = 7
  end
  if $index = 3
    set tag = f10g08
    let t_early = 27.2n
    let t_late = 28.8n
    let cycles = 7
  end

  foreach window 1 2
    if $window = 1
      let t_from = t_early
    else
      let t_from = t_late
    end

    * CROSSINGS
    * Counted on the vectors first, so no measure below runs past the end.
    let above = diff gt 0
    let step = above[1,n-1] - above[0,n-2]
    let inside = time[1,n-1] gt t_from
    let rises = mean((step gt 0.5) * inside) * (n - 1)
    let ok = rises ge cycles + 1

    let t_up = -1
    let t_first = -1
    let high = 0
    if ok
      meas tran t_up when diff=0 rise=1 td=$&t_from
      let t_first = t_up
      let ok = t_up gt 0
    end
    let k = 1
    while ok and k le cycles
      let t_down = -1
      let t_next = -1
      meas tran t_down when diff=0 fall=1 td=$&t_up
      meas tran t_next when diff=0 rise=1 td=$&t_down
      let ok = t_down gt t_up and t_next gt t_down
      if ok
        let high = high + t_down - t_up
        let t_up = t_next
      end
      let k = k + 1
    end

    if ok
      if $window = 1
        let duty_early = 100 * high / (t_up - t_first)
      else
        let duty_late = 100 * high / (t_up - t_first)
        let t_last = t_up
      end
    else
      echo "error: the 5 GHz output does not run $&cycles periods from $&t_from s at $tag"
      set failed = 1
    end
  end

  if $failed = 0
    let swing_p = -1
    let swing_n = -1
    meas tran swing_p pp v(out_p) from=$&t_first to=$&t_last
    meas tran swing_n pp v(out_n) from=$&t_first to=$&t_last
    if swing_p le 0 or swing_n le 0
      echo "error: a swing measure failed at $tag"
      set failed = 1
    end
  end

  * SETTLING
  if $failed = 0
    let drift = abs(duty_late - duty_early)
    if drift gt 0.2
      echo "error: duty moves by $&drift % between the windows at $tag"
      set failed = 1
    end
  end

  if $failed = 0
    let period_ps = 1e12 * (t_last - t_first) / cycles
    let swing_mv = 1e3 * min(swing_p, swing_n)
    echo "duty_pct_$tag = $&duty_late"
    echo "duty_early_pct_$tag = $&duty_early"
    echo "period_ps_$tag = $&period_ps"
    echo "swing_mv_$tag = $&swing_mv"
    let off_worst = abs($duty_worst - 50)
    let off_here = abs(duty_late - 50)
    if off_here gt off_worst
      set duty_worst = "$&duty_late"
    end
    if swing_mv lt $swing_least
      set swing_least = "$&swing_mv"
    end
  end
end

* SUPPLY CURRENTS
let i_gate = 1
let i_buf = 1
meas tran i_gate avg i(vgate) from=19n to=22n
meas tran i_buf avg i(vbuf) from=19n to=22n
if i_gate le 0 or i_buf le 0
  echo "error: a supply current measure failed"
  set failed = 1
end

* FIGURES
if $failed = 0
  let gate_ma = 1e3 * i_gate
  let buf_ma = 1e3 * i_buf
  echo "duty_pct = $duty_worst"
  echo "swing_mv = $swing_least"
  echo "outgate_ma = $&gate_ma"
  echo "outbuf_ma = $&buf_ma"
end
.endc
.end
