cml2cmos bench: a divider fed at 2.3 to 2.65 GHz drives the converter, which clocks a div4_tspc

.param fin=2.5e9 amp=0.2 vcm={vdd-0.2}

* SUPPLIES
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vload vload 0 {vdd}

* BIAS, 20 uA per cell through PMOS mirror outputs
iref pref 0 20u
xmpref pref pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp1 ib1 pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp2 ib2 pref vload vload sg13_lv_pmos w=4u l=1u ng=1

* CLOCK SOURCE, 50 ohm a side
va sa 0 sin({vcm} {amp} {fin})
vb sb 0 sin({vcm} {-amp} {fin})
ra sa inp 50
rb sb inn 50

* DIVIDER 2 AS THE DRIVER
xdiv inp inn ib1 dp dn vdiv 0 div2_cml
xcwp dp 0 cparasitic C=10f
xcwn dn 0 cparasitic C=10f

* CONVERTER UNDER TEST, LOADED BY THE COUNTER AND ITS WIRE
x1 dp dn ib2 ck vdd 0 cml2cmos
xcw ck 0 cparasitic C=10f
xcount ck fdiv q1 q0 vload 0 div4_tspc
xcwf fdiv 0 cparasitic C=20f

.control
set num_threads=1
option method=trap
foreach f 2300 2500 2650
  alterparam fin = {$f}e6
  reset
  tran 3p 20n 0 3p
  let half = v(vdd)[0]/2
  let low = 0.1*v(vdd)[0]
  let high = 0.9*v(vdd)[0]

  let r1 = -1
  let r2 = -1
  let f1 = -1
  let rise = -1
  let fall = -1
  let supply = 1
  meas tran r1 when v(ck)=$&half rise=1 td=8n
  meas tran r2 when v(ck)=$&half rise=11 td=8n
  meas tran f1 when v(ck)=$&half fall=1 td=$&r1
  let before = r1 - 0.4e-9
  meas tran rise trig v(ck) val=$&low rise=1 td=$&before targ v(ck) val=$&high rise=1 td=$&before
  meas tran fall trig v(ck) val=$&high fall=1 td=$&r1 targ v(ck) val=$&low fall=1 td=$&r1
  meas tran supply avg i(vdd) from=8n to=20n
  if r1 > 0 and r2 > r1 and f1 > r1 and rise > 0 and fall > 0 and supply < 0
    let period = (r2 - r1)/10
    let fout = 1e-9/period
    let duty = 100*(f1 - r1)/period
    let trise = 1e12*rise
    let tfall = 1e12*fall
    let idd = -1e6*supply
    echo "in{$f}_fout_ghz = $&fout"
    echo "in{$f}_duty_pct = $&duty"
    echo "in{$f}_rise_ps = $&trise"
    echo "in{$f}_fall_ps = $&tfall"
    echo "in{$f}_idd_ua = $&idd"
  else
    echo "converter at $f MHz: a measure failed"
  end

  let a = -1
  let b = -1
  meas tran a when v(fdiv)=$&half rise=1 td=8n
  meas tran b when v(fdiv)=$&half rise=3 td=8n
  if a > 0 and b > a
    let fcount = 2e-9/(b - a)
    echo "in{$f}_fdiv_ghz = $&fcount"
  else
    echo "counter at $f MHz: a measure failed"
  end
end
.endc
.end
