* Tank coil: pi model of a centre-tapped spiral, L_diff 0.6 nH, Q 11 at 10 GHz.
* The kit has no inductor model, so the coil stays outside the drawn cells.
.subckt coil tank_p tank_n ct

* series branch, centre tap to vdd_osc
Lp tank_p mid_p 0.3n
Rp mid_p ct 1.65
Rn ct mid_n 1.65
Ln mid_n tank_n 0.3n

* oxide and substrate at each end
Cox_p tank_p sub_p 10f
Rsub_p sub_p 0 400
Cox_n tank_n sub_n 10f
Rsub_n sub_n 0 400
.ends coil
