refbuf bench: reference squarer and divide-by-4

.param period = {1/312.5e6}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vdd_load vdd_load 0 {vdd}

* REFERENCE PAD
* 50 ohm source; edges set per run in the control block
vref pad 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rpad pad ref 50

x1 ref ref_int clk_ctrl vdd vss refbuf

* LOADS
* pfd clock pin on its own supply, its wire, clock tree estimate
xpfd_clk load_q load_qn ref_int vdd_load vdd_load vdd_load vss sg13g2_dfrbp_1
xref_wire ref_int vss cparasitic C=20f
xclk_tree clk_ctrl vss cparasitic C=50f

.control
set num_threads=1
option method=trap
let vsup = @vdd[dc]
let half = 0.5 * vsup
let low = 0.2 * vsup
let high = 0.8 * vsup
let pass = 0

foreach edge 100 300
  let edge_time = $edge * 1e-12
  alter @vref[pulse] = [ 0 $&vsup 1n $&edge_time $&edge_time 1.4n 3.2n ]
  tran 2p 60n

  * edges near 40 ns, after the divider has settled
  meas tran t_ref_r when v(ref)=$&half rise=13
  meas tran t_int_r when v(ref_int)=$&half rise=13
  meas tran t_ref_f when v(ref)=$&half fall=13
  meas tran t_int_f when v(ref_int)=$&half fall=13
  meas tran rise_int trig v(ref_int) val=$&low rise=13 targ v(ref_int) val=$&high rise=13
  meas tran fall_int trig v(ref_int) val=$&high fall=13 targ v(ref_int) val=$&low fall=13
  meas tran t_clk_r1 when v(clk_ctrl)=$&half rise=2
  meas tran t_clk_f1 when v(clk_ctrl)=$&half fall=2
  meas tran t_clk_r2 when v(clk_ctrl)=$&half rise=3
  meas tran rise_clk trig v(clk_ctrl) val=$&low rise=2 targ v(clk_ctrl) val=$&high rise=2
  meas tran i_vdd avg i(vdd) from=t_clk_r1 to=t_clk_r2

  let ok = t_ref_r gt 0 and t_int_r gt 0 and t_ref_f gt 0 and t_int_f gt 0 and rise_int gt 0 and fall_int gt 0 and t_clk_f1 gt t_clk_r1 and t_clk_r2 gt t_clk_f1 and rise_clk gt 0
  if ok
    let delay_r = (t_int_r - t_ref_r) * 1e12
    let delay_f = (t_int_f - t_ref_f) * 1e12
    let edge_r = rise_int * 1e12
    let edge_f = fall_int * 1e12
    let f_clk = 1e-6 / (t_clk_r2 - t_clk_r1)
    let duty = 100 * (t_clk_f1 - t_clk_r1) / (t_clk_r2 - t_clk_r1)
    let clk_edge = rise_clk * 1e12
    let ma = -1e3 * i_vdd
    echo "ref_int_delay_rise_ps_pad$edge = $&delay_r"
    echo "ref_int_delay_fall_ps_pad$edge = $&delay_f"
    echo "ref_int_rise_20_80_ps_pad$edge = $&edge_r"
    echo "ref_int_fall_80_20_ps_pad$edge = $&edge_f"
    echo "clk_ctrl_mhz_pad$edge = $&f_clk"
    echo "clk_ctrl_duty_pct_pad$edge = $&duty"
    echo "clk_ctrl_rise_20_80_ps_pad$edge = $&clk_edge"
    echo "vdd_ma_pad$edge = $&ma"
    let pass = pass + 1
  else
    echo "error: a measure failed with $edge ps pad edges"
  end
  destroy all
end

echo "runs_passed = $&pass"
.endc

.end
