div2_hbt testbench: tank-driven HBT divide-by-2 into the 5 GHz loads

.param fin_9g2=9.2e9 fin_10g0=10e9 fin_10g6=10.6e9
.param fin=fin_10g0 amp_mv=100
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd_osc}
vss vss 0 0

* BIAS BLOCK OUTPUT
iref ref_gate 0 20u
xmref ref_gate ref_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmout ibias ref_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

* vcm from the bias block, 1 kohm source
vcm vcm_src 0 {vdd-0.2}
rcm vcm_src vcm 1k

* TANK, 100 ohm a side
vtp tank_src_p vdd_osc dc 0 ac 1 sin(0 {amp_mv*1e-3} {fin})
vtn tank_src_n vdd_osc dc 0 ac 1 180 sin(0 {-amp_mv*1e-3} {fin})
rtp tank_src_p tank_p 100
rtn tank_src_n tank_n 100

x1 tank_p tank_n vcm ibias o5_p o5_n vdd_osc vss div2_hbt

* LOAD
* div2_cml #1 and 5 GHz outgate input gates, plus route
xgate1 vss o5_p vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xgate2 vss o5_p vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xgate3 vss o5_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xgate4 vss o5_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xwire_p o5_p vss cparasitic C=20f
xwire_n o5_n vss cparasitic C=20f

* Start the master off balance and hold the slave balanced, so the divider
* starts at once and the AC-coupled outputs start centred on vcm.
.ic v(x1.master_p)={vdd_osc-0.14} v(x1.master_n)={vdd_osc-0.16}
.ic v(x1.slave_p)={vdd_osc-0.15} v(x1.slave_n)={vdd_osc-0.15}

.control
set num_threads=1

* INPUT CAPACITANCE
ac lin 1 10e9 10e9
let yin = (v(tank_src_p) - v(tank_p)) / 100 / v(tank_p)
let cin_ff = imag(yin) / (2 * pi * 10e9) * 1e15
echo "cin_ff = $&cin_ff"

* DIVISION, AMPLITUDE AND DUTY CYCLE
set idd_worst = 0
set vbc_worst = 0
set failed = 0
foreach tag 9g2 10g0 10g6
  foreach mv 100 300
    alterparam fin = fin_{$tag}
    alterparam amp_mv = $mv
    reset
    tran 1.8p 4.2n 0 1.8p

    let diff = v(o5_p) - v(o5_n)
    let rise_first = -1
    let rise_last = -1
    let fall_first = -1
    let fall_last = -1
    let swing_p = -1
    let swing_n = -1
    let idd = 1
    let hold_master = -1
    let hold_slave = -1
    meas tran rise_first when diff=0 rise=1 td=2n
    meas tran rise_last when diff=0 rise=9 td=2n
    meas tran fall_first when diff=0 fall=1 td=$&rise_first
    meas tran fall_last when diff=0 fall=1 td=$&rise_last
    meas tran swing_p pp v(o5_p) from=$&rise_first to=$&rise_last
    meas tran swing_n pp v(o5_n) from=$&rise_first to=$&rise_last
    meas tran idd avg i(vosc) from=$&rise_first to=$&rise_last
    let hold_diff = abs(v(x1.master_p) - v(x1.master_n))
    meas tran hold_master max hold_diff from=2n
    let hold_diff = abs(v(x1.slave_p) - v(x1.slave_n))
    meas tran hold_slave max hold_diff from=2n

    if rise_first < 0 or rise_last < 0 or fall_first < 0 or fall_last < 0 or swing_p < 0 or swing_n < 0 or idd > 0 or hold_master < 0 or hold_slave < 0
      echo "error: a measure failed at $tag GHz, $mv mV"
      set failed = 1
    else
      let period = (rise_last - rise_first) / 8
      let fout_ghz = 1e-9 / period
      let ratio = @vtp[sin][2] * period
      let duty_pct = 100 * (fall_first - rise_first + fall_last - rise_last) / (2 * period)
      let out_mv = 500 * min(swing_p, swing_n)
      echo "fout_ghz_{$tag}_{$mv}mv = $&fout_ghz"
      echo "ratio_{$tag}_{$mv}mv = $&ratio"
      echo "amp_mv_{$tag}_{$mv}mv = $&out_mv"
      echo "duty_pct_{$tag}_{$mv}mv = $&duty_pct"

      let idd_ma = -1e3 * idd
      let vbc_mv = 1e3 * max(hold_master, hold_slave)
      if idd_ma > $idd_worst
        set idd_worst = $&idd_ma
      end
      if vbc_mv > $vbc_worst
        set vbc_worst = $&vbc_mv
      end
    end
  end
end

* SUPPLY AND JUNCTION STRESS
if $failed = 0
  echo "idd_osc_ma = $idd_worst"
  echo "latch_vbc_mv = $vbc_worst"
end
.endc

.end
