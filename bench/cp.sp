cp bench: charge pump into the loop filter

.param period = 3.2n
.param vhold = 0.575
.param rhold = 1
.param upon = 0 dnon = 0 pulsed = 0
.param b4 = 1 b3 = 0 b2 = 0 b1 = 0 b0 = 0
.param f1 = 0 f0 = 0
.param vic = 0.575

* SUPPLIES
* vss is node 0 itself. A 0 V source there made the time step collapse at pulse edges.
vdd vdd 0 {vdd}

* BIAS STAND-IN
* 20 uA reference mirrored from vdd, as the bias block delivers it
iref bias_ref 0 20u
xbias_diode bias_ref bias_ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xbias_out ibias bias_ref vdd vdd sg13_lv_pmos w=10u l=1u ng=2
vmid_ref vmid_src 0 0.575
rmid vmid_src vmid 10k

* PFD STAND-IN
* Each line is static (on or off) or pulses 150 ps wide at 50 % (110 ps top, 40 ps edges).
vup up_src 0 pulse({upon*vdd} {(upon+pulsed-upon*pulsed)*vdd} 2n 40p 40p 110p {period})
vup_b up_b_src 0 pulse({(1-upon)*vdd} {(1-(upon+pulsed-upon*pulsed))*vdd} 2n 40p 40p 110p {period})
vdn dn_src 0 pulse({dnon*vdd} {(dnon+pulsed-dnon*pulsed)*vdd} 2n 40p 40p 110p {period})
vdn_b dn_b_src 0 pulse({(1-dnon)*vdd} {(1-(dnon+pulsed-dnon*pulsed))*vdd} 2n 40p 40p 110p {period})
rup up_src up 100
rup_b up_b_src up_b 100
rdn dn_src dn 100
rdn_b dn_b_src dn_b 100

* CODE AND FORCE LINES
vb4 b4_src 0 {b4*vdd}
vb3 b3_src 0 {b3*vdd}
vb2 b2_src 0 {b2*vdd}
vb1 b1_src 0 {b1*vdd}
vb0 b0_src 0 {b0*vdd}
vf1 f1_src 0 {f1*vdd}
vf0 f0_src 0 {f0*vdd}
rb4 b4_src icp4 100
rb3 b3_src icp3 100
rb2 b2_src icp2 100
rb1 b1_src icp1 100
rb0 b0_src icp0 100
rf1 f1_src force1 100
rf0 f0_src force0 100

x1 up up_b dn dn_b icp4 icp3 icp2 icp1 icp0 force1 force0 ibias vmid pump vc1 vdd 0 cp

* LOOP FILTER AND LOADS
* vmeas reads the pump current. The 10 ohm in series keeps the ammeter out of a loop of
* capacitors, where trap integration rang. It drops 0.6 mV at 64 uA.
vmeas pump sense 0
rsense sense out 10
xlpf out vc1 0 lpf

* v2i input gate estimate and wire
xv2i_gate 0 out 0 0 sg13_lv_nmos w=10u l=1u ng=2
xout_wire out 0 cparasitic C=20f

* OUT HOLD
* rhold is 1 ohm while out is held and 1 Tohm otherwise
rhold out hold {rhold}
vhold hold 0 {vhold}

.ic v(out)={vic} v(vc1)={vic}

.control
set num_threads=1
option method=trap
setplot const
let fails = 0

* CODE 16 CURRENTS OVER THE CONTROL WINDOW
* out held at 0.35, 0.575 and 0.80 V, one side on at a time
alterparam upon=1
reset
destroy all
dc vhold 0.35 0.8 0.225
set run = $curplot
strcmp same $run const
setplot const
if $same <> 0
  let iup = 1e6 * {$run}.i(vmeas)
  let idd16 = -1e6 * {$run}.i(vdd)
  let have_up = 1
else
  let have_up = 0
  let fails = fails + 1
end

alterparam upon=0
alterparam dnon=1
reset
destroy all
dc vhold 0.35 0.8 0.225
set run = $curplot
strcmp same $run const
setplot const
if $same <> 0
  let idn = -1e6 * {$run}.i(vmeas)
  let have_dn = 1
else
  let have_dn = 0
  let fails = fails + 1
end

if have_up and have_dn
  let spread_up = 100 * vecmax(abs(iup - iup[1])) / iup[1]
  let spread_dn = 100 * vecmax(abs(idn - idn[1])) / idn[1]
  let mismatch = 200 * (iup - idn) / (iup + idn)
  let mismatch_max = vecmax(abs(mismatch))
  let iup_lo = iup[0]
  let iup_mid = iup[1]
  let iup_hi = iup[2]
  let idn_lo = idn[0]
  let idn_mid = idn[1]
  let idn_hi = idn[2]
  let mismatch_lo = mismatch[0]
  let mismatch_mid = mismatch[1]
  let mismatch_hi = mismatch[2]
  let idd_code16 = idd16[1]
  echo "iup_0v35_ua = $&iup_lo"
  echo "iup_0v575_ua = $&iup_mid"
  echo "iup_0v80_ua = $&iup_hi"
  echo "idn_0v35_ua = $&idn_lo"
  echo "idn_0v575_ua = $&idn_mid"
  echo "idn_0v80_ua = $&idn_hi"
  echo "iup_spread_pct = $&spread_up"
  echo "idn_spread_pct = $&spread_dn"
  echo "mismatch_0v35_pct = $&mismatch_lo"
  echo "mismatch_0v575_pct = $&mismatch_mid"
  echo "mismatch_0v80_pct = $&mismatch_hi"
  echo "mismatch_max_pct = $&mismatch_max"
  echo "vdd_code16_up_ua = $&idd_code16"
end

* CODE 3 AND CODE 31 AT VMID
foreach code 3 31
  if $code = 3
    alterparam b4=0
    alterparam b1=1
    alterparam b0=1
  else
    alterparam b4=1
    alterparam b3=1
    alterparam b2=1
    alterparam b1=1
    alterparam b0=1
  end
  foreach side up dn
    strcmp other $side up
    if $other = 0
      alterparam upon=1
      alterparam dnon=0
    else
      alterparam upon=0
      alterparam dnon=1
    end
    reset
    destroy all
    op
    set run = $curplot
    strcmp same $run const
    setplot const
    if $same <> 0
      let icode = 1e6 * abs({$run}.i(vmeas))
      echo "i{$side}_code{$code}_ua = $&icode"
    else
      let fails = fails + 1
    end
  end
end

* FORCE MODES WITH CODE 3
* Settled values come from the operating point. A transient from 0.45 V then checks that the
* buffer pulls both nodes in and stays quiet into the 16 pF of C1.
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam upon=0
alterparam dnon=0
alterparam rhold=1e12
foreach mode hold source sink
  strcmp is_hold $mode hold
  strcmp is_source $mode source
  alterparam f1=1
  alterparam f0=1
  if $is_hold = 0
    alterparam f1=0
  end
  if $is_source = 0
    alterparam f0=0
  end
  alterparam vic=0.575
  reset
  destroy all
  op
  set run = $curplot
  strcmp same $run const
  setplot const
  if $same <> 0
    let vout = {$run}.v(out)
    let vvc1 = {$run}.v(vc1)
    let step = 1e3 * (vout - 0.575)
    let idd = -1e6 * {$run}.i(vdd)
    echo "{$mode}_out_v = $&vout"
    echo "{$mode}_vc1_v = $&vvc1"
    echo "{$mode}_step_mv = $&step"
    echo "vdd_{$mode}_ua = $&idd"
  else
    let fails = fails + 1
  end

  alterparam vic=0.45
  reset
  destroy all
  set tran_ok = 0
  tran 100p 2u 0 1n
  set run = $curplot
  strcmp same $run const
  if $same <> 0
    let t_end = time[length(time) - 1]
    if t_end > 1.999u
      let late = time ge 1.8u
      let out_end = v(out)[length(time) - 1]
      let vc1_end = v(vc1)[length(time) - 1]
      let ripple = 1e3 * (vecmax(v(out) * late) - vecmin(v(out) + 10 * (1 - late)))
      echo "{$mode}_tran_out_v = $&out_end"
      echo "{$mode}_tran_vc1_v = $&vc1_end"
      echo "{$mode}_tran_ripple_mv = $&ripple"
      set tran_ok = 1
    end
  end
  setplot const
  if $tran_ok = 0
    let fails = fails + 1
  end
end

* NET CHARGE PER CYCLE IN LOCK
* Both sides pulse together at code 16 and out floats on the filter from vmid.
* Cycles 10 to 40 are integrated; the ripple is taken over the last cycle.
alterparam f1=0
alterparam f0=0
alterparam b4=1
alterparam b1=0
alterparam b0=0
alterparam pulsed=1
alterparam vic=0.575
reset
destroy all
set tran_ok = 0
tran 2p 132n 0 4p
set run = $curplot
strcmp same $run const
if $same <> 0
  let t_end = time[length(time) - 1]
  if t_end > 131.9n
    let period = 3.2n
    let t_from = 2n - period / 4 + 10 * period
    let t_to = t_from + 30 * period
    let window = (time ge t_from) and (time le t_to)
    let last = (time ge t_to - period) and (time le t_to)
    let q_run = integ(i(vmeas) * window)
    let out_run = integ(v(out) * window)
    let idd_run = integ(i(vdd) * window)
    let q_cycle = 1e15 * q_run[length(time) - 1] / 30
    let out_mean = out_run[length(time) - 1] / (t_to - t_from)
    let idd_lock = -1e6 * idd_run[length(time) - 1] / (t_to - t_from)
    let ripple = 1e3 * (vecmax(v(out) * last) - vecmin(v(out) + 10 * (1 - last)))
    echo "lock_charge_per_cycle_fc = $&q_cycle"
    echo "lock_ripple_mv = $&ripple"
    echo "lock_out_v = $&out_mean"
    echo "vdd_lock_ua = $&idd_lock"
    set tran_ok = 1
  end
end
setplot const
if $tran_ok = 0
  let fails = fails + 1
end

echo "failed_runs = $&fails"
.endc

.end
