pfd bench: phase offsets, reset pulse and enable

.param period = {1/312.5e6}

* SUPPLIES
* the input shapers sit on vdd_drive so that i(vdd) is the pfd and its output loads
vdd vdd 0 {vdd}
vss vss 0 0
vdd_drive vdd_drive 0 {vdd}

* INPUT CLOCKS
* 100 ohm pulse sources shaped by two kit inverters; fdiv delay set per run
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rref ref_src ref_in 100
xref_a ref_mid ref_in vdd_drive vss sg13g2_inv_1
xref_b ref_int ref_mid vdd_drive vss sg13g2_inv_2
xref_wire ref_int vss cparasitic C=20f

vfdiv fdiv_src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rfdiv fdiv_src fdiv_in 100
xfdiv_a fdiv_mid fdiv_in vdd_drive vss sg13g2_inv_1
xfdiv_b fdiv fdiv_mid vdd_drive vss sg13g2_inv_2
xfdiv_wire fdiv vss cparasitic C=20f

venable enable_src 0 {vdd}
renable enable_src enable 100

x1 ref_int fdiv enable up up_b dn dn_b vdd vss pfd

* PUMP SWITCH LOADS
* four w=2u gates per output as one four-finger device, plus wire
xload_up vss up vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xload_up_b vss up_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xload_dn vss dn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xload_dn_b vss dn_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xwire_up up vss cparasitic C=10f
xwire_up_b up_b vss cparasitic C=10f
xwire_dn dn vss cparasitic C=10f
xwire_dn_b dn_b vss cparasitic C=10f

.control
set num_threads=1
option method=trap
let vsup = @vdd[dc]
let half = 0.5 * vsup
let low = 0.2 * vsup
let high = 0.8 * vsup
let tper = 3.2e-9
let tstart = 1e-9

* offsets of fdiv behind ref in ps (negative: fdiv leads)
let offsets = vector(5)
let offsets[0] = 0
let offsets[1] = 20
let offsets[2] = -20
let offsets[3] = 300
let offsets[4] = -300
let diffs = vector(5)
let k = 0
let pass = 0
let sign_errors = 0

* edges of the ninth cycle, measured from half a period before them
let window = tstart + 8 * tper - tper / 2
let window_end = window + tper

foreach case lag0 lag20 lead20 lag300 lead300
  let shift = offsets[k] * 1e-12
  let delay = tstart + shift
  alter @vfdiv[pulse] = [ 0 $&vsup $&delay 50p 50p 1.55n 3.2n ]
  tran 2p 30n

  meas tran t_ref when v(ref_int)=$&half rise=1 td=$&window
  meas tran t_fdiv when v(fdiv)=$&half rise=1 td=$&window
  meas tran t_up_r when v(up)=$&half rise=1 td=$&window
  meas tran t_up_f when v(up)=$&half fall=1 td=$&window
  meas tran t_upb_f when v(up_b)=$&half fall=1 td=$&window
  meas tran t_upb_r when v(up_b)=$&half rise=1 td=$&window
  meas tran t_dn_r when v(dn)=$&half rise=1 td=$&window
  meas tran t_dn_f when v(dn)=$&half fall=1 td=$&window
  meas tran t_dnb_f when v(dn_b)=$&half fall=1 td=$&window
  meas tran t_dnb_r when v(dn_b)=$&half rise=1 td=$&window
  meas tran t_rst_f when v(x1.reset_b)=$&half fall=1 td=$&window
  meas tran t_rst_r when v(x1.reset_b)=$&half rise=1 td=$&window
  meas tran up_rise trig v(up) val=$&low rise=1 td=$&window targ v(up) val=$&high rise=1 td=$&window
  meas tran up_b_fall trig v(up_b) val=$&high fall=1 td=$&window targ v(up_b) val=$&low fall=1 td=$&window
  meas tran dn_rise trig v(dn) val=$&low rise=1 td=$&window targ v(dn) val=$&high rise=1 td=$&window
  meas tran dn_b_fall trig v(dn_b) val=$&high fall=1 td=$&window targ v(dn_b) val=$&low fall=1 td=$&window
  meas tran i_vdd avg i(vdd) from=$&window to=$&window_end

  let ok = t_ref gt 0 and t_fdiv gt 0 and t_up_f gt t_up_r and t_dn_f gt t_dn_r and t_upb_f gt 0 and t_upb_r gt t_upb_f and t_dnb_f gt 0 and t_dnb_r gt t_dnb_f and t_rst_r gt t_rst_f and up_rise gt 0 and up_b_fall gt 0 and dn_rise gt 0 and dn_b_fall gt 0 and i_vdd lt 0
  if ok
    let input_offset = (t_fdiv - t_ref) * 1e12
    let up_width = (t_up_f - t_up_r) * 1e12
    let dn_width = (t_dn_f - t_dn_r) * 1e12
    let difference = up_width - dn_width
    let diffs[k] = difference
    echo "input_offset_ps_fdiv_$case = $&input_offset"
    echo "up_width_ps_fdiv_$case = $&up_width"
    echo "dn_width_ps_fdiv_$case = $&dn_width"
    echo "up_minus_dn_ps_fdiv_$case = $&difference"
    if offsets[k] gt 0 and difference le 0
      let sign_errors = sign_errors + 1
    end
    if offsets[k] lt 0 and difference ge 0
      let sign_errors = sign_errors + 1
    end

    if k eq 0
      let reset_width = (t_rst_r - t_rst_f) * 1e12
      let ref_to_up = (t_up_r - t_ref) * 1e12
      let fdiv_to_dn = (t_dn_r - t_fdiv) * 1e12
      let skew_up_rise = (t_upb_f - t_up_r) * 1e12
      let skew_up_fall = (t_upb_r - t_up_f) * 1e12
      let skew_dn_rise = (t_dnb_f - t_dn_r) * 1e12
      let skew_dn_fall = (t_dnb_r - t_dn_f) * 1e12
      let edge_up = up_rise * 1e12
      let edge_up_b = up_b_fall * 1e12
      let edge_dn = dn_rise * 1e12
      let edge_dn_b = dn_b_fall * 1e12
      let ma = -1e3 * i_vdd
      echo "reset_b_low_ps_lock = $&reset_width"
      echo "ref_int_to_up_ps = $&ref_to_up"
      echo "fdiv_to_dn_ps = $&fdiv_to_dn"
      echo "up_b_minus_up_skew_rise_ps = $&skew_up_rise"
      echo "up_b_minus_up_skew_fall_ps = $&skew_up_fall"
      echo "dn_b_minus_dn_skew_rise_ps = $&skew_dn_rise"
      echo "dn_b_minus_dn_skew_fall_ps = $&skew_dn_fall"
      echo "up_rise_20_80_ps = $&edge_up"
      echo "up_b_fall_80_20_ps = $&edge_up_b"
      echo "dn_rise_20_80_ps = $&edge_dn"
      echo "dn_b_fall_80_20_ps = $&edge_dn_b"
      echo "vdd_ma_lock = $&ma"
    end
    let pass = pass + 1
  else
    echo "error: a measure failed with fdiv $case"
  end
  let k = k + 1
  destroy all
end

* gain near lock, 1 means the width difference tracks the offset exactly
if pass eq 5
  let gain = (diffs[1] - diffs[2]) / 40
  echo "up_minus_dn_gain_20ps = $&gain"
  echo "sign_errors = $&sign_errors"
end

* ENABLE LOW
* fdiv 300 ps late, which would give wide up pulses if enabled
alter @vfdiv[pulse] = [ 0 $&vsup 1.3n 50p 50p 1.55n 3.2n ]
alter @venable[dc] = 0
tran 2p 30n
meas tran up_peak max v(up) from=5n to=30n
meas tran dn_peak max v(dn) from=5n to=30n
meas tran up_b_low min v(up_b) from=5n to=30n
meas tran dn_b_low min v(dn_b) from=5n to=30n
let ok = up_peak gt -1 and dn_peak gt -1 and up_b_low gt -1 and dn_b_low gt -1
if ok
  echo "enable_low_up_max_v = $&up_peak"
  echo "enable_low_dn_max_v = $&dn_peak"
  echo "enable_low_up_b_min_v = $&up_b_low"
  echo "enable_low_dn_b_min_v = $&dn_b_low"
  let pass = pass + 1
else
  echo "error: a measure failed with enable low"
end

echo "runs_passed = $&pass"
.endc

.end
