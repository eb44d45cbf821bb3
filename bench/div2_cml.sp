div2_cml bench: 4.6 to 5.3 GHz into a loaded divider chain, 2.3 to 2.65 GHz straight into a divider

.param fin=5e9 amp=0.2 vcm={vdd-0.2}

* SUPPLIES
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vload vload 0 {vdd}

* BIAS, 20 uA per cell through PMOS mirror outputs
iref pref 0 20u
xmpref pref pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp1 ib1 pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp2 ib2 pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp3 ib3 pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp4 ib4 pref vload vload sg13_lv_pmos w=4u l=1u ng=1
xmp5 ib5 pref vload vload sg13_lv_pmos w=4u l=1u ng=1

* CLOCK SOURCES, 50 ohm a side
va1 sa1 0 sin({vcm} {amp} {fin})
vb1 sb1 0 sin({vcm} {-amp} {fin})
ra1 sa1 in1p 50
rb1 sb1 in1n 50
va3 sa3 0 sin({vcm} {amp} {fin/2})
vb3 sb3 0 sin({vcm} {-amp} {fin/2})
ra3 sa3 in3p 50
rb3 sb3 in3n 50

* DIVIDER 1 AND ITS LOAD: DIVIDER 2, OUTGATE CLOCK PAIR, WIRE
x1 in1p in1n ib1 o1p o1n vdd1 0 div2_cml
x2 o1p o1n ib2 o2p o2n vdd2 0 div2_cml
xmgp1 0 o1p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmgp2 0 o1p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmgn1 0 o1n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xmgn2 0 o1n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xcw1p o1p 0 cparasitic C=20f
xcw1n o1n 0 cparasitic C=20f
x4 o2p o2n ib4 c2 vload 0 cml2cmos
xcw2p o2p 0 cparasitic C=10f
xcw2n o2n 0 cparasitic C=10f
xcw2 c2 0 cparasitic C=20f

* DIVIDER 3, DRIVEN AT HALF RATE, LOADED LIKE DIVIDER 2
x3 in3p in3n ib3 o3p o3n vdd3 0 div2_cml
x5 o3p o3n ib5 c3 vload 0 cml2cmos
xcw3p o3p 0 cparasitic C=10f
xcw3n o3n 0 cparasitic C=10f
xcw3 c3 0 cparasitic C=20f

.control
set num_threads=1
option method=trap
foreach f 4600 5000 5300
  alterparam fin = {$f}e6
  reset
  tran 3p 14n 0 3p

  * divider 1
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let top = -1
  let bottom = -1
  let supply = 1
  meas tran r1 when v(o1p)=v(o1n) rise=1 td=6n
  meas tran r2 when v(o1p)=v(o1n) rise=11 td=6n
  meas tran f1 when v(o1p)=v(o1n) fall=1 td=$&r1
  meas tran top max v(o1p) from=6n to=14n
  meas tran bottom min v(o1p) from=6n to=14n
  meas tran supply avg i(vdd1) from=6n to=14n
  if r1 > 0 and r2 > r1 and f1 > r1 and top > 0 and bottom > 0 and supply < 0
    let period = (r2 - r1)/10
    let fout = 1e-9/period
    let duty = 100*(f1 - r1)/period
    let swing = 1000*(top - bottom)
    let idd = -1000*supply
    echo "in{$f}_fout_ghz = $&fout"
    echo "in{$f}_swing_mv = $&swing"
    echo "in{$f}_duty_pct = $&duty"
    echo "in{$f}_idd_ma = $&idd"
  else
    echo "divider 1 at $f MHz: a measure failed"
  end

  * divider 2 behind divider 1
  let r1 = -1
  let r2 = -1
  let f1 = -1
  meas tran r1 when v(o2p)=v(o2n) rise=1 td=6n
  meas tran r2 when v(o2p)=v(o2n) rise=6 td=6n
  meas tran f1 when v(o2p)=v(o2n) fall=1 td=$&r1
  if r1 > 0 and r2 > r1 and f1 > r1
    let period = (r2 - r1)/5
    let fout = 1e-9/period
    let duty = 100*(f1 - r1)/period
    echo "in{$f}_chain_fout_ghz = $&fout"
    echo "in{$f}_chain_duty_pct = $&duty"
  else
    echo "divider 2 at $f MHz: a measure failed"
  end

  * divider 3 at half the rate
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let top = -1
  let bottom = -1
  let supply = 1
  meas tran r1 when v(o3p)=v(o3n) rise=1 td=6n
  meas tran r2 when v(o3p)=v(o3n) rise=6 td=6n
  meas tran f1 when v(o3p)=v(o3n) fall=1 td=$&r1
  meas tran top max v(o3p) from=6n to=14n
  meas tran bottom min v(o3p) from=6n to=14n
  meas tran supply avg i(vdd3) from=6n to=14n
  if r1 > 0 and r2 > r1 and f1 > r1 and top > 0 and bottom > 0 and supply < 0
    let period = (r2 - r1)/5
    let fout = 1e-9/period
    let duty = 100*(f1 - r1)/period
    let swing = 1000*(top - bottom)
    let idd = -1000*supply
    let half = $f/2
    echo "in{$&half}_fout_ghz = $&fout"
    echo "in{$&half}_swing_mv = $&swing"
    echo "in{$&half}_duty_pct = $&duty"
    echo "in{$&half}_idd_ma = $&idd"
  else
    echo "divider 3 at half of $f MHz: a measure failed"
  end
end
.endc
.end
