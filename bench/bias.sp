bias testbench: start-up from a supply ramp, output currents, references and drift

* SUPPLIES
* Both rails ramp from zero to exercise the start-up path. The DC values serve the operating points below.
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vdd_osc vdd_osc 0 dc {vdd_osc} pwl(0 0 2u {vdd_osc})

* DEVICE UNDER TEST
x1 ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25 vmid vcm vbias_var vdd vdd_osc 0 bias

* CONSUMER DIODES
.subckt consumer in vss
vmeter in diode 0
xdiode diode diode vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends
xcp ib_cp 0 consumer
xv2i ib_v2i 0 consumer
xhbt ib_hbt 0 consumer
xdiv5 ib_div5 0 consumer
xdiv25 ib_div25 0 consumer
xc2c ib_c2c 0 consumer
xgate5 ib_gate5 0 consumer
xgate25 ib_gate25 0 consumer
xbuf5 ib_buf5 0 consumer
xbuf25 ib_buf25 0 consumer

* GATE LOADS
xmid_load 0 vmid 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xcm_load 0 vcm 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xvar_load vdd_osc vbias_var vdd_osc vdd_osc sg13_hv_pmos w=40u l=0.45u ng=8

.control
set num_threads=1

* START-UP
tran 5n 10u
let icp = -1
let iv2i = -1
let ihbt = -1
let idiv5 = -1
let idiv25 = -1
let ic2c = -1
let igate5 = -1
let igate25 = -1
let ibuf5 = -1
let ibuf25 = -1
let mid = -1
let cm = -1
let var = -1
let idd = -1
let iddosc = -1
let vsupply = -1
let vsupply_osc = -1
let tsettle = -1
meas tran icp avg i(v.xcp.vmeter) from=9u to=10u
meas tran iv2i avg i(v.xv2i.vmeter) from=9u to=10u
meas tran ihbt avg i(v.xhbt.vmeter) from=9u to=10u
meas tran idiv5 avg i(v.xdiv5.vmeter) from=9u to=10u
meas tran idiv25 avg i(v.xdiv25.vmeter) from=9u to=10u
meas tran ic2c avg i(v.xc2c.vmeter) from=9u to=10u
meas tran igate5 avg i(v.xgate5.vmeter) from=9u to=10u
meas tran igate25 avg i(v.xgate25.vmeter) from=9u to=10u
meas tran ibuf5 avg i(v.xbuf5.vmeter) from=9u to=10u
meas tran ibuf25 avg i(v.xbuf25.vmeter) from=9u to=10u
meas tran mid avg v(vmid) from=9u to=10u
meas tran cm avg v(vcm) from=9u to=10u
let headroom = v(vdd_osc) - v(vbias_var)
meas tran var avg headroom from=9u to=10u
meas tran idd avg i(vdd) from=9u to=10u
meas tran iddosc avg i(vdd_osc) from=9u to=10u
meas tran vsupply avg v(vdd) from=9u to=10u
meas tran vsupply_osc avg v(vdd_osc) from=9u to=10u
meas tran tsettle when i(v.xcp.vmeter)=18u rise=1
let tran_ok = icp gt 0 and iv2i gt 0 and ihbt gt 0 and idiv5 gt 0 and idiv25 gt 0 and ic2c gt 0 and igate5 gt 0 and igate25 gt 0 and ibuf5 gt 0 and ibuf25 gt 0
let tran_ok = tran_ok and mid gt 0 and cm gt 0 and var gt 0 and vsupply gt 0 and vsupply_osc gt 0 and tsettle gt 0

if tran_ok
  let delivered = icp + iv2i + ihbt + idiv5 + idiv25 + ic2c + igate5 + igate25 + ibuf5 + ibuf25
  let ib_cp_ua = icp * 1e6
  let ib_v2i_ua = iv2i * 1e6
  let ib_hbt_ua = ihbt * 1e6
  let ib_div5_ua = idiv5 * 1e6
  let ib_div25_ua = idiv25 * 1e6
  let ib_c2c_ua = ic2c * 1e6
  let ib_gate5_ua = igate5 * 1e6
  let ib_gate25_ua = igate25 * 1e6
  let ib_buf5_ua = ibuf5 * 1e6
  let ib_buf25_ua = ibuf25 * 1e6
  let vmid_v = mid
  let vcm_below_vdd_v = vsupply - cm
  let vbias_var_below_vdd_osc_v = var
  let idd_ua = -idd * 1e6
  let idd_osc_ua = -iddosc * 1e6
  let own_power_mw = ((-idd - delivered) * vsupply - iddosc * vsupply_osc) * 1e3
  let startup_us = tsettle * 1e6
  echo "ib_cp_ua = $&ib_cp_ua"
  echo "ib_v2i_ua = $&ib_v2i_ua"
  echo "ib_hbt_ua = $&ib_hbt_ua"
  echo "ib_div5_ua = $&ib_div5_ua"
  echo "ib_div25_ua = $&ib_div25_ua"
  echo "ib_c2c_ua = $&ib_c2c_ua"
  echo "ib_gate5_ua = $&ib_gate5_ua"
  echo "ib_gate25_ua = $&ib_gate25_ua"
  echo "ib_buf5_ua = $&ib_buf5_ua"
  echo "ib_buf25_ua = $&ib_buf25_ua"
  echo "vmid_v = $&vmid_v"
  echo "vcm_below_vdd_v = $&vcm_below_vdd_v"
  echo "vbias_var_below_vdd_osc_v = $&vbias_var_below_vdd_osc_v"
  echo "idd_ua = $&idd_ua"
  echo "idd_osc_ua = $&idd_osc_ua"
  echo "own_power_mw = $&own_power_mw"
  echo "startup_us = $&startup_us"
else
  echo "bias: a start-up measure failed"
end

* DRIFT AGAINST 27 C
* Vectors do not carry over between plots, so the operating point at the run temperature is kept in
* shell variables.
op
set cp_run = "$&i(v.xcp.vmeter)"
set v2i_run = "$&i(v.xv2i.vmeter)"
option temp=27
op
let cp_run = $cp_run
let v2i_run = $v2i_run
let cp_27 = i(v.xcp.vmeter)
let v2i_27 = i(v.xv2i.vmeter)
set cp_27 = "$&cp_27"
set v2i_27 = "$&v2i_27"
if cp_run gt 1u and v2i_run gt 1u and cp_27 gt 1u and v2i_27 gt 1u
  let ib_cp_at_run_pct = (cp_run / cp_27 - 1) * 100
  let ib_v2i_at_run_pct = (v2i_run / v2i_27 - 1) * 100
  echo "ib_cp_at_run_pct = $&ib_cp_at_run_pct"
  echo "ib_v2i_at_run_pct = $&ib_v2i_at_run_pct"
else
  echo "bias: an operating point has no current"
end

* SPREAD OVER -40 TO 125 C
dc temp -40 125 5
let cp_sweep = i(v.xcp.vmeter)
let v2i_sweep = i(v.xv2i.vmeter)
let cp_27 = $cp_27
let v2i_27 = $v2i_27
if vecmin(cp_sweep) gt 1u and vecmin(v2i_sweep) gt 1u
  let ib_cp_spread_low_pct = (vecmin(cp_sweep) / cp_27 - 1) * 100
  let ib_cp_spread_high_pct = (vecmax(cp_sweep) / cp_27 - 1) * 100
  let ib_v2i_spread_low_pct = (vecmin(v2i_sweep) / v2i_27 - 1) * 100
  let ib_v2i_spread_high_pct = (vecmax(v2i_sweep) / v2i_27 - 1) * 100
  echo "ib_cp_spread_low_pct = $&ib_cp_spread_low_pct"
  echo "ib_cp_spread_high_pct = $&ib_cp_spread_high_pct"
  echo "ib_v2i_spread_low_pct = $&ib_v2i_spread_low_pct"
  echo "ib_v2i_spread_high_pct = $&ib_v2i_spread_high_pct"
  let ib_cp_drift_pct = abs(ib_cp_spread_low_pct)
  if abs(ib_cp_spread_high_pct) gt ib_cp_drift_pct
    let ib_cp_drift_pct = abs(ib_cp_spread_high_pct)
  end
  let ib_v2i_drift_pct = abs(ib_v2i_spread_low_pct)
  if abs(ib_v2i_spread_high_pct) gt ib_v2i_drift_pct
    let ib_v2i_drift_pct = abs(ib_v2i_spread_high_pct)
  end
  echo "ib_cp_drift_pct = $&ib_cp_drift_pct"
  echo "ib_v2i_drift_pct = $&ib_v2i_drift_pct"
else
  echo "bias: the temperature sweep lost the operating point"
end
.endc

.end
