enable: shortest output pulse through enable and disable at 5.0 and 2.5 GHz
.include $ROOT/spice/sampler.spice

* The enables toggle every 4 1/40 periods of the 5 GHz output and every 2 1/40
* periods of the 2.5 GHz output, so over 20 cycles of each enable its rising and
* its falling edges step through 20 phases of the output period.
.param fin=10e9 amp_mv=114
.param t5={2/fin} t25={4/fin}
.param h5={(4+1/40)*t5} h25={(2+1/40)*t25}
.param t_on=5n
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vss vss 0 0
vgate5 vdd vdd_g5 0
vgate25 vdd vdd_g25 0
vbuf5 vdd vdd_b5 0
vbuf25 vdd vdd_b25 0

* BIAS
xbias ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25
+ vmid vcm vbias_var vdd vdd_osc vss bias

* TANK
* A sine on vdd_osc behind half the tank's differential parallel resistance, at the
* least swing a side that the vco bench finds over the corners (114 mV at ss).
vtp tank_src_p vdd_osc dc 0 sin(0 {amp_mv*1e-3} {fin})
vtn tank_src_n vdd_osc dc 0 sin(0 {-amp_mv*1e-3} {fin})
rtp tank_src_p tank_p 90
rtn tank_src_n tank_n 90
xwire_tp tank_p vss cparasitic C=25f
xwire_tn tank_n vss cparasitic C=25f

* DIVIDERS
x1 tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc vss div2_hbt
xwire_5p o5_p vss cparasitic C=20f
xwire_5n o5_n vss cparasitic C=20f
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd vss div2_cml
xdiv25 o25_p o25_n ib_div25 o125_p o125_n vdd vss div2_cml
xwire_25p o25_p vss cparasitic C=10f
xwire_25n o25_n vss cparasitic C=10f
xwire_125p o125_p vss cparasitic C=10f
xwire_125n o125_n vss cparasitic C=10f

* ENABLES
* Kit inverters drive en as the logic's cells would, starting disabled.
ven5 en5_src 0 pulse(0 {vdd} {t_on} 30p 30p {h5-30p} {2*h5})
x_en5a en5_b en5_src vdd vss sg13g2_inv_1
x_en5b en5 en5_b vdd vss sg13g2_inv_1
xwire_en5 en5 vss cparasitic C=5f
ven25 en25_src 0 pulse(0 {vdd} {t_on} 30p 30p {h25-30p} {2*h25})
x_en25a en25_b en25_src vdd vss sg13g2_inv_1
x_en25b en25 en25_b vdd vss sg13g2_inv_1
xwire_en25 en25 vss cparasitic C=5f

* 5 GHZ OUTPUT
xgate5 o5_p o5_n en5 ib_gate5 g5_p g5_n vdd_g5 vss outgate
xwire_g5p g5_p vss cparasitic C=10f
xwire_g5n g5_n vss cparasitic C=10f
xbuf5 g5_p g5_n ib_buf5 out5_p out5_n vdd_b5 vss outbuf
xsamp5 out5_p out5_n vss sampler
xwire_out5p out5_p vss cparasitic C=20f
xwire_out5n out5_n vss cparasitic C=20f

* 2.5 GHZ OUTPUT
xgate25 o25_p o25_n en25 ib_gate25 g25_p g25_n vdd_g25 vss outgate
xwire_g25p g25_p vss cparasitic C=10f
xwire_g25n g25_n vss cparasitic C=10f
xbuf25 g25_p g25_n ib_buf25 out25_p out25_n vdd_b25 vss outbuf
xsamp25 out25_p out25_n vss sampler
xwire_out25p out25_p vss cparasitic C=20f
xwire_out25n out25_n vss cparasitic C=20f

* Start the divider's master off balance and its slave balanced, so it divides at
* once and the AC-coupled outputs start centred on vcm.
.ic v(x1.master_p)={vdd_osc-0.14} v(x1.master_n)={vdd_osc-0.16}
.ic v(x1.slave_p)={vdd_osc-0.15} v(x1.slave_n)={vdd_osc-0.15}

.tran 2.5p 38.6n 0 2.5p

.control
set num_threads=1
run
set failed = 0
let t_on = 5e-9
let t_end = 38.6e-9

* EVERY PULSE AFTER THE FIRST ENABLE
* Crossings are counted on the vectors first, so no measure in the loop runs past
* the end. Every interval between two crossings is a pulse, high or low.
let n = length(time)
let inside = time[1,n-1] gt t_on
foreach rate 5 25
  if $rate = 5
    let half = 1e-10
    let least = 60
  else
    let half = 2e-10
    let least = 30
  end
  let diff = v(out{$rate}_p) - v(out{$rate}_n)
  let above = diff gt 0
  let step = above[1,n-1] - above[0,n-2]
  let rises = mean((step gt 0.5) * inside) * (n - 1)
  let crossings = mean((abs(step) gt 0.5) * inside) * (n - 1)

  * disabled and low until the first enable
  let start = 1
  meas tran start find diff at=$&t_on
  let ok = start lt 0 and rises ge least

  let t_last = -1
  let shortest = 1
  if ok
    meas tran t_last when diff=0 cross=1 td=$&t_on
    let ok = t_last gt t_on
  end
  let k = 2
  while ok and k le crossings
    let t_next = -1
    meas tran t_next when diff=0 cross=$&k td=$&t_on
    let ok = t_next gt t_last
    if ok
      let width = t_next - t_last
      if width lt shortest
        let shortest = width
      end
      let t_last = t_next
    end
    let k = k + 1
  end

  if ok
    let share = 100 * shortest / half
    if $rate = 5
      echo "min_pulse_5g_pct = $&share"
      echo "pulses_5g = $&rises"
    else
      echo "min_pulse_2g5_pct = $&share"
      echo "pulses_2g5 = $&rises"
    end
  else
    echo "error: the $rate output is not low before enable, or a crossing measure failed"
    set failed = 1
  end
end

* SUPPLY CURRENTS
let i_g5 = 1
let i_g25 = 1
let i_b5 = 1
let i_b25 = 1
meas tran i_g5 avg i(vgate5) from=$&t_on to=$&t_end
meas tran i_g25 avg i(vgate25) from=$&t_on to=$&t_end
meas tran i_b5 avg i(vbuf5) from=$&t_on to=$&t_end
meas tran i_b25 avg i(vbuf25) from=$&t_on to=$&t_end
if i_g5 gt 0 and i_g25 gt 0 and i_b5 gt 0 and i_b25 gt 0
  let ma = 1e3 * (i_g5 + i_b5)
  echo "output_5g_ma = $&ma"
  let ma = 1e3 * (i_g25 + i_b25)
  echo "output_2g5_ma = $&ma"
else
  echo "error: a supply current measure failed"
end
.endc
.end
