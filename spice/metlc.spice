* metlc macro: analog core and its control logic.
* The logic runs in d_cosim from metlc_logic.so, which the bench builds with vlnggen in the
* folder where ngspice runs.
.subckt metlc vdd vdd_osc vss ref rst_n out5g_p out5g_n out2g5_p out2g5_n lock cal_fail
+ reg_addr[2] reg_addr[1] reg_addr[0]
+ reg_wdata[7] reg_wdata[6] reg_wdata[5] reg_wdata[4] reg_wdata[3] reg_wdata[2] reg_wdata[1] reg_wdata[0]
+ reg_we
+ reg_rdata[7] reg_rdata[6] reg_rdata[5] reg_rdata[4] reg_rdata[3] reg_rdata[2] reg_rdata[1] reg_rdata[0]
+ clk_ctrl

xcore ref enable force[1] force[0] icp[4] icp[3] icp[2] icp[1] icp[0] band[3] band[2] band[1] band[0]
+ out5g_en out2g5_en out5g_p out5g_n out2g5_p out2g5_n clk_ctrl fdiv q[1] q[0] vdd vdd_osc vss pll_core

xlogic rst_n clk_ctrl fdiv q[1] q[0] reg_we reg_addr[2] reg_addr[1] reg_addr[0]
+ reg_wdata[7] reg_wdata[6] reg_wdata[5] reg_wdata[4] reg_wdata[3] reg_wdata[2] reg_wdata[1] reg_wdata[0]
+ enable force[1] force[0] icp[4] icp[3] icp[2] icp[1] icp[0] band[3] band[2] band[1] band[0]
+ out5g_en out2g5_en lock cal_fail
+ reg_rdata[7] reg_rdata[6] reg_rdata[5] reg_rdata[4] reg_rdata[3] reg_rdata[2] reg_rdata[1] reg_rdata[0]
+ vdd vss metlc_control
.ends metlc


* Control logic in d_cosim, with its bridges.
* XSPICE vectors cannot hold names with brackets, so every pin reaches its bridge through
* a short wire to a plain internal node.
.subckt metlc_control rst_n clk_ctrl fdiv q1 q0 reg_we a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ enable force1 force0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0 out5g_en out2g5_en lock cal_fail
+ r7 r6 r5 r4 r3 r2 r1 r0 vdd vss

* INPUT WIRES AND LOADS
xrw_rst rst_n i_rst Rparasitic r=10
xrw_clk clk_ctrl i_clk Rparasitic r=10
xrw_fdiv fdiv i_fdiv Rparasitic r=10
xrw_q1 q1 i_q1 Rparasitic r=10
xrw_q0 q0 i_q0 Rparasitic r=10
xrw_we reg_we i_we Rparasitic r=10
xrw_a2 a2 i_a2 Rparasitic r=10
xrw_a1 a1 i_a1 Rparasitic r=10
xrw_a0 a0 i_a0 Rparasitic r=10
xrw_d7 d7 i_d7 Rparasitic r=10
xrw_d6 d6 i_d6 Rparasitic r=10
xrw_d5 d5 i_d5 Rparasitic r=10
xrw_d4 d4 i_d4 Rparasitic r=10
xrw_d3 d3 i_d3 Rparasitic r=10
xrw_d2 d2 i_d2 Rparasitic r=10
xrw_d1 d1 i_d1 Rparasitic r=10
xrw_d0 d0 i_d0 Rparasitic r=10
* clock trees of the two domains and the counter's q flip-flops
xc_clk i_clk vss cparasitic c=50f
xc_fdiv i_fdiv vss cparasitic c=20f
xc_q1 i_q1 vss cparasitic c=10f
xc_q0 i_q0 vss cparasitic c=10f

abridge_in [i_rst i_clk i_fdiv i_q1 i_q0 i_we i_a2 i_a1 i_a0 i_d7 i_d6 i_d5 i_d4 i_d3 i_d2 i_d1 i_d0]
+ [l_rst l_clk l_fdiv l_q1 l_q0 l_we l_a2 l_a1 l_a0 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0] control_in

* LOGIC
alogic [l_rst l_clk l_fdiv l_q1 l_q0 l_we l_a2 l_a1 l_a0 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0]
+ [l_enable l_force1 l_force0 l_icp4 l_icp3 l_icp2 l_icp1 l_icp0 l_band3 l_band2 l_band1 l_band0
+ l_out5g_en l_out2g5_en l_lock l_cal_fail l_r7 l_r6 l_r5 l_r4 l_r3 l_r2 l_r1 l_r0] control_logic

* OUTPUTS TO THE CORE
* The enable, force and output-enable lines switch in every run and get kit buffers on vdd.
* The code lines hold still once written, so the logic's outputs reach them through their
* wire alone, which keeps 36 transistors out of every time step.
abridge_core [l_enable l_force1 l_force0 l_out5g_en l_out2g5_en
+ l_icp4 l_icp3 l_icp2 l_icp1 l_icp0 l_band3 l_band2 l_band1 l_band0]
+ [b_enable b_force1 b_force0 b_out5g_en b_out2g5_en
+ b_icp4 b_icp3 b_icp2 b_icp1 b_icp0 b_band3 b_band2 b_band1 b_band0] control_out
xb_enable enable b_enable vdd vss sg13g2_buf_1
xb_force1 force1 b_force1 vdd vss sg13g2_buf_1
xb_force0 force0 b_force0 vdd vss sg13g2_buf_1
xb_out5g_en out5g_en b_out5g_en vdd vss sg13g2_buf_1
xb_out2g5_en out2g5_en b_out2g5_en vdd vss sg13g2_buf_1
xrb_icp4 b_icp4 icp4 Rparasitic r=10
xrb_icp3 b_icp3 icp3 Rparasitic r=10
xrb_icp2 b_icp2 icp2 Rparasitic r=10
xrb_icp1 b_icp1 icp1 Rparasitic r=10
xrb_icp0 b_icp0 icp0 Rparasitic r=10
xrb_band3 b_band3 band3 Rparasitic r=10
xrb_band2 b_band2 band2 Rparasitic r=10
xrb_band1 b_band1 band1 Rparasitic r=10
xrb_band0 b_band0 band0 Rparasitic r=10

* OUTPUT PINS, through the wire to the pin
abridge_pins [l_lock l_cal_fail l_r7 l_r6 l_r5 l_r4 l_r3 l_r2 l_r1 l_r0]
+ [p_lock p_cal_fail p_r7 p_r6 p_r5 p_r4 p_r3 p_r2 p_r1 p_r0] control_out
xrw_lock p_lock lock Rparasitic r=10
xrw_cal_fail p_cal_fail cal_fail Rparasitic r=10
xrw_r7 p_r7 r7 Rparasitic r=10
xrw_r6 p_r6 r6 Rparasitic r=10
xrw_r5 p_r5 r5 Rparasitic r=10
xrw_r4 p_r4 r4 Rparasitic r=10
xrw_r3 p_r3 r3 Rparasitic r=10
xrw_r2 p_r2 r2 Rparasitic r=10
xrw_r1 p_r1 r1 Rparasitic r=10
xrw_r0 p_r0 r0 Rparasitic r=10

* BRIDGES AND LOGIC MODEL
* XSPICE bridges default to 1 ns of delay. The logic's own delay stands for a kit
* flip-flop's clock to output.
.model control_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
.model control_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=30p t_fall=30p)
.model control_logic d_cosim(simulation="./metlc_logic.so" delay=150p)
.ends metlc_control
