* Analog core of metlc: reference path, loop, oscillator, dividers and output gates.
* Codes, force and enables come from the logic on 1.2 V levels.
.subckt pll_core ref enable force[1] force[0] icp[4] icp[3] icp[2] icp[1] icp[0]
+ band[3] band[2] band[1] band[0] out5g_en out2g5_en
+ out5g_p out5g_n out2g5_p out2g5_n clk_ctrl fdiv q[1] q[0] vdd vdd_osc vss

* BIAS
xbias ib_cp ib_v2i ib_hbt ib_div5 ib_div25 ib_c2c ib_gate5 ib_gate25 ib_buf5 ib_buf25
+ vmid vcm vbias_var vdd vdd_osc vss bias

* REFERENCE AND PHASE DETECTOR
xrefbuf ref ref_int clk_ctrl vdd vss refbuf
xpfd ref_int fdiv enable up up_b dn dn_b vdd vss pfd

* PUMP, FILTER, V2I
xcp up up_b dn dn_b icp[4] icp[3] icp[2] icp[1] icp[0] force[1] force[0]
+ ib_cp vmid vctrl vc1 vdd vss cp
xlpf vctrl vc1 vss lpf
xv2i vctrl ib_v2i itail_ref vdd vss v2i

* OSCILLATOR
xvco itail_ref band[3] band[2] band[1] band[0] vbias_var tank_p tank_n vdd vdd_osc vss vco
xcoil tank_p tank_n vdd_osc coil

* DIVIDERS
xdiv2_hbt tank_p tank_n vcm ib_hbt o5_p o5_n vdd_osc vss div2_hbt
xdiv5 o5_p o5_n ib_div5 o25_p o25_n vdd vss div2_cml
xdiv25 o25_p o25_n ib_div25 o125_p o125_n vdd vss div2_cml
xc2c o125_p o125_n ib_c2c clk125 vdd vss cml2cmos
xdiv4 clk125 fdiv q[1] q[0] vdd vss div4_tspc

* OUTPUTS
xgate5 o5_p o5_n out5g_en ib_gate5 g5_p g5_n vdd vss outgate
xbuf5 g5_p g5_n ib_buf5 out5g_p out5g_n vdd vss outbuf
xgate25 o25_p o25_n out2g5_en ib_gate25 g25_p g25_n vdd vss outgate
xbuf25 g25_p g25_n ib_buf25 out2g5_p out2g5_n vdd vss outbuf
.ends pll_core
