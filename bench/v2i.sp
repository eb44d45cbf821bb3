v2i testbench: transfer, slope, bandwidth and supply current

* SUPPLIES
vdd vdd 0 {vdd}
vdd_osc vdd_osc 0 {vdd_osc}
vsense vdd vdd_v2i 0

* BIAS
* Only ib_v2i is loaded; the other bias outputs are left open.
xbias ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25 vmid vcm vbias_var vdd vdd_osc 0 bias

* CONTROL VOLTAGE
vin vin 0 dc 0.575 ac 1
rin vin vctrl 100

* DEVICE UNDER TEST
x1 vctrl ib_v2i itail_ref vdd_v2i 0 v2i

* VCO TAIL DIODE
vload itail_ref tail 0
xload tail tail 0 0 sg13_lv_nmos w=20u l=0.5u ng=2

.control
set num_threads=1

* TRANSFER
dc vin 0.30 0.85 0.005
let iout = i(vload)
let slope = deriv(iout)
let idd = i(vsense)
let gm = 0.3602e-3
let i035 = -1
let i0575 = -1
let i080 = -1
let s035 = -1
let s0575 = -1
let s080 = -1
let idd0575 = -1
let idd080 = -1
let vsupply = -1
meas dc i035 find iout at=0.35
meas dc i0575 find iout at=0.575
meas dc i080 find iout at=0.80
meas dc s035 find slope at=0.35
meas dc s0575 find slope at=0.575
meas dc s080 find slope at=0.80
meas dc idd0575 find idd at=0.575
meas dc idd080 find idd at=0.80
meas dc vsupply find v(vdd) at=0.80
let window = slope[10,100]
let smin = vecmin(window)
let smax = vecmax(window)
let dc_ok = i035 gt 0 and i0575 gt 0 and i080 gt 0 and s035 gt 0 and s0575 gt 0 and s080 gt 0 and idd0575 gt 0 and idd080 gt 0 and vsupply gt 0

if dc_ok
  let itail_035_ua = i035 * 1e6
  let itail_0575_ua = i0575 * 1e6
  let itail_080_ua = i080 * 1e6
  let slope_035_ms = s035 * 1e3
  let slope_0575_ms = s0575 * 1e3
  let slope_080_ms = s080 * 1e3
  let slope_low_pct = (smin / gm - 1) * 100
  let slope_high_pct = (smax / gm - 1) * 100
  let idd_0575_ua = idd0575 * 1e6
  let idd_080_ua = idd080 * 1e6
  let power_080_mw = idd080 * vsupply * 1e3
  echo "itail_035_ua = $&itail_035_ua"
  echo "itail_0575_ua = $&itail_0575_ua"
  echo "itail_080_ua = $&itail_080_ua"
  echo "slope_035_ms = $&slope_035_ms"
  echo "slope_0575_ms = $&slope_0575_ms"
  echo "slope_080_ms = $&slope_080_ms"
  echo "slope_low_pct = $&slope_low_pct"
  echo "slope_high_pct = $&slope_high_pct"
  echo "idd_0575_ua = $&idd_0575_ua"
  echo "idd_080_ua = $&idd_080_ua"
  echo "power_080_mw = $&power_080_mw"
else
  echo "v2i: a DC measure failed"
end

* SMALL SIGNAL
ac dec 40 1e6 1e10
let gain = mag(i(vload))
let g1m = -1
let fbw = -1
let gpeak = -1
let iin = -1
meas ac g1m find gain at=1e6
let gnorm = gain / g1m
meas ac fbw when gnorm=0.7071 fall=1
meas ac gpeak max gnorm
let iin_ac = mag(i(vin))
meas ac iin find iin_ac at=1e8
let ac_ok = g1m gt 0 and fbw gt 0 and gpeak gt 0 and iin gt 0

if ac_ok
  let gm_1mhz_ms = g1m * 1e3
  let bandwidth_mhz = fbw / 1e6
  let peaking_db = 20 * log10(gpeak)
  let cin_ff = iin / (2 * pi * 1e8) * 1e15
  echo "gm_1mhz_ms = $&gm_1mhz_ms"
  echo "bandwidth_mhz = $&bandwidth_mhz"
  echo "peaking_db = $&peaking_db"
  echo "cin_ff = $&cin_ff"
else
  echo "v2i: an AC measure failed"
end
.endc

.end
