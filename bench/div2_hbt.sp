div2_hbt testbench: tank drive at the least swing, next-stage load, duty and drive margin
.include $ROOT/cells/bias.spice
.include $ROOT/cells/div2_cml.spice
.include $ROOT/cells/outgate.spice

* amp_mv is set in the control section
.param fin=9.6e9 amp_mv=0
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vss vss 0 0

* BIAS
xbias ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25
+ vmid vcm vbias_var vdd vdd_osc vss bias

* TANK
* A sine on vdd_osc behind half the tank's differential parallel resistance (175 ohm)
vtp tank_src_p vdd_osc dc 0 sin(0 {amp_mv*1e-3} {fin})
vtn tank_src_n vdd_osc dc 0 sin(0 {-amp_mv*1e-3} {fin})
rtp tank_src_p tank_p 90
rtn tank_src_n tank_n 90
xwire_tp tank_p vss cparasitic C=25f
xwire_tn tank_n vss cparasitic C=25f

* DIVIDER
x1 tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc vss div2_hbt

* NEXT STAGE
* The macro's netlist has no wire on o5, so 20 fF a side stands for the route.
xwire_p o5_p vss cparasitic C=20f
xwire_n o5_n vss cparasitic C=20f
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd vss div2_cml
xgate5 o5_p o5_n vdd ib_gate5 g5_p g5_n vdd vss outgate

* Start the master off balance and hold the slave balanced, so the divider
* starts at once and the AC-coupled outputs start centred on vcm.
.ic v(x1.master_p)={vdd_osc-0.14} v(x1.master_n)={vdd_osc-0.16}
.ic v(x1.slave_p)={vdd_osc-0.15} v(x1.slave_n)={vdd_osc-0.15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time o5_p o5_n vcm tank_p tank_n x1.master_p x1.master_n x1.slave_p x1.slave_n x1.clk_p x1.clk_n vosc#branch

* TANK SWING
* The least and largest tank swing a side of the vco bench over tt, ss and ff
* (amplitude_min_v and bands.csv of signoff sim signoff/metlc.toml vco): least
* 114.6 mV at ss (tt 146.2, ff 178.7), largest 330.3 mV at ff. The deck cannot
* tell the corners apart, so the least of all corners drives every corner.
set least_mv = 114
set largest_mv = 331
let top = $largest_mv / $least_mv
set scales = ( "$&top" 1 0.7 0.6 0.5 0.42 0.35 0.3 0.25 0.2 )

* WINDOWS
* Every tran starts a new plot, so what outlives a run is kept in variables.
* The AC-coupled outputs start on vcm from the .ic, and the duty still creeps
* toward 50% by about 0.01 point a nanosecond at 9 ns. Duty is read from 9 ns,
* and the window from 4 ns gives that drift (duty_drift_pct). The drift only
* brings the duty nearer 50%, so the reading is the pessimistic one.
set settled_from = 9n
set early_from = 4n
set duty_cycles = 20
set early_cycles = 10
set duty_stop = 14n
set margin_from = 2.5n
set margin_cycles = 12
set margin_stop = 5.5n

set failed = 0
set duty_worst = 50
set swing_worst = 0
set swing_missing = 0

foreach fin 9.6e9 10.08e9
  if $fin lt 1e10
    set tag = "9g60"
  else
    set tag = "10g08"
  end
  alterparam fin = $fin
  set amp_least = 0
  set scale_least = 0
  set scale_lock = 0
  set full_so_far = 1
  set dividing = 1
  set duty_ok = 0

  foreach scale $scales
    if $dividing = 0
      break
    end
    let amp = $scale * $least_mv
    alterparam amp_mv = $&amp
    reset
    if $scale = 1
      tran 1.8p $duty_stop 0 1.8p
      let windows = 2
    else
      tran 1.8p $margin_stop 0 1.8p
      let windows = 1
    end
    let drive_mv = 1e3 * @vtp[sin][1]
    let diff = v(o5_p) - v(o5_n)
    let n = length(time)

    let window = 1
    while window le windows
      let t_from = $margin_from
      let cycles = $margin_cycles
      if $scale = 1 and window = 1
        let t_from = $settled_from
        let cycles = $duty_cycles
      end
      if $scale = 1 and window = 2
        let t_from = $early_from
        let cycles = $early_cycles
      end

      * CROSSINGS
      * They are counted on the vectors first, so no measure below can fail
      * on a divider that has stopped.
      let above = diff gt 0
      let step = above[1,n-1] - above[0,n-2]
      let inside = time[1,n-1] gt t_from
      let rises = mean((step gt 0.5) * inside) * (n - 1)
      let falls = mean((step lt -0.5) * inside) * (n - 1)
      let ok = rises ge cycles + 1 and falls ge cycles

      if ok
        let t_up = -1
        meas tran t_up when diff=0 rise=1 td=$&t_from
        let t_first = t_up
        let high = 0
        let period_least = 1
        let period_most = 0
        let k = 1
        let ok = t_up gt 0
        while ok and k le cycles
          let t_down = -1
          let t_next = -1
          meas tran t_down when diff=0 fall=1 td=$&t_up
          meas tran t_next when diff=0 rise=1 td=$&t_down
          let ok = t_down gt t_up and t_next gt t_down
          if ok
            let high = high + t_down - t_up
            let period = t_next - t_up
            if period lt period_least
              let period_least = period
            end
            if period gt period_most
              let period_most = period
            end
            let t_up = t_next
          end
          let k = k + 1
        end
      end

      if ok
        let swing = -1
        let offset = 1
        let common = 1
        let idd = 1
        let tank = -1
        let common_mode = 0.5 * (v(o5_p) + v(o5_n)) - v(vcm)
        meas tran swing pp diff from=$&t_first to=$&t_up
        meas tran offset avg diff from=$&t_first to=$&t_up
        meas tran common avg common_mode from=$&t_first to=$&t_up
        meas tran idd avg i(vosc) from=$&t_first to=$&t_up
        meas tran tank pp v(tank_p) from=$&t_first to=$&t_up
        let ok = swing gt 0 and idd lt 0 and tank gt 0
      end

      * Dividing means a ratio of 2 to 0.1% with every period within 1% of the
      * rest. Full swing is 90% of the output amplitude at the least tank swing.
      * The amplitude a side is taken from the difference, which the slow drift
      * of the coupled outputs' common mode leaves alone.
      let locked = 0
      let full = 0
      if ok
        let period = (t_up - t_first) / cycles
        let ratio = $fin * period
        let spread_pct = 100 * (period_most - period_least) / period
        let duty = 100 * high / (t_up - t_first)
        let amp_mv = 250 * swing
        let locked = abs(ratio - 2) lt 1e-3 and spread_pct lt 1
        let full = amp_mv gt 0.9 * $amp_least
      end

      * LARGEST SWING
      if $scale gt 1
        if locked
          echo "largest_amp_mv_$tag = $&amp_mv"
          echo "largest_duty_pct_$tag = $&duty"
        else
          echo "error: the divider does not divide at $tag at the largest swing"
          set failed = 1
        end
      end

      * DUTY AT THE LEAST SWING
      if $scale = 1 and window = 1
        if locked
          let tank_mv = 500 * tank
          let offset_mv = 1e3 * offset
          let common_mv = 1e3 * common
          let idd_ma = -1e3 * idd
          echo "drive_mv_$tag = $&drive_mv"
          echo "tank_mv_$tag = $&tank_mv"
          echo "ratio_$tag = $&ratio"
          echo "duty_pct_$tag = $&duty"
          echo "amp_mv_$tag = $&amp_mv"
          echo "idd_osc_ma_$tag = $&idd_ma"
          echo "offset_mv_$tag = $&offset_mv"
          echo "common_error_mv_$tag = $&common_mv"
          set duty_settled = "$&duty"
          set amp_least = "$&amp_mv"
          set duty_ok = 1
          if abs(duty - 50) gt abs($duty_worst - 50)
            set duty_worst = "$&duty"
          end
        else
          echo "error: the divider does not divide at $tag at the least swing"
          set failed = 1
          set dividing = 0
        end
      end

      * SETTLING CHECK
      * duty_drift_pct is the change from the 4 ns window to the duty window.
      if $scale = 1 and window = 2 and $duty_ok = 1
        if locked
          let drift = $duty_settled - duty
          echo "duty_early_pct_$tag = $&duty"
          echo "duty_drift_pct_$tag = $&drift"
        else
          echo "error: the settling check at $tag has no whole cycles"
          set failed = 1
        end
      end

      * DRIVE MARGIN
      * The steps go on down to the last swing with a ratio of 2. Full output
      * counts only while every larger step had it too.
      if $scale le 1 and window = 1 and $duty_ok = 1
        if locked
          let kept_pct = 100 * amp_mv / $amp_least
          set scale_lock = $scale
          if full and $full_so_far = 1
            set scale_least = $scale
          else
            set full_so_far = 0
          end
          echo "divides_$tag at $scale of the least swing: ratio 2, amp_mv $&amp_mv ($&kept_pct%), duty_pct $&duty"
        else
          set dividing = 0
          if ok
            echo "divides_$tag at $scale of the least swing: no, ratio $&ratio, period spread_pct $&spread_pct"
          else
            echo "divides_$tag at $scale of the least swing: no, too few output edges"
          end
        end
      end
      let window = window + 1
    end

    if $scale = 1
      wrdata waves_{$tag}.txt v(o5_p) v(o5_n) v(vcm) v(tank_p) v(tank_n) v(x1.master_p) v(x1.master_n) v(x1.slave_p) v(x1.slave_n) v(x1.clk_p) v(x1.clk_n)
    end
  end

  * SMALLEST SWING
  if $scale_least gt 0
    let swing_mv = $scale_least * $least_mv
    let lock_mv = $scale_lock * $least_mv
    echo "min_swing_mv_$tag = $&swing_mv"
    echo "min_lock_mv_$tag = $&lock_mv"
    if swing_mv gt $swing_worst
      set swing_worst = "$&swing_mv"
    end
  else
    echo "error: no margin figure at $tag"
    set swing_missing = 1
  end
end

* WORST OVER BOTH INPUTS
if $failed = 0
  echo "duty_pct = $duty_worst"
end
if $failed = 0 and $swing_missing = 0
  let margin = $least_mv / $swing_worst
  echo "min_swing_mv = $swing_worst"
  echo "swing_margin = $&margin"
end
.endc

.end
