v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT SQUARER} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 lab=ref_b}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {W: light pad load, P twice N for a mid-rail trip} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
T {REF_INT DRIVER} 360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l9 lab=ref_int}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l10 lab=ref_b}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l12 lab=vdd}
T {W: pfd clock pin plus 20 fF wire in 40 ps} 460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l13 lab=ref_int}
C {devices/lab_pin.sym} 380 80 0 0 {name=l14 lab=ref_b}
C {devices/lab_pin.sym} 420 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 80 0 1 {name=l16 lab=vss}
T {DIVIDER CLOCK} 760 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l17 lab=clk_div}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l18 lab=ref_b}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l20 lab=vdd}
T {W: two flip-flop clock pins} 860 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 50 0 1 {name=l21 lab=clk_div}
C {devices/lab_pin.sym} 780 80 0 0 {name=l22 lab=ref_b}
C {devices/lab_pin.sym} 820 110 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 80 0 1 {name=l24 lab=vss}
T {JOHNSON DIVIDE-BY-4} 1100 -300 0 0 0.3 0.3 {}
T {All four codes lie on the one counting loop, so the divider needs no reset.} 1100 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 -150 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1110 -170 0 0 {name=l25 lab=clk_div}
C {devices/lab_pin.sym} 1110 -150 0 0 {name=l26 lab=clk_ctrl_b}
C {devices/lab_pin.sym} 1110 -130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1290 -170 0 1 {name=l28 lab=q1}
C {devices/lab_pin.sym} 1290 -150 0 1 {name=l29 lab=q1_b}
T {smallest kit flip-flop, 312.5 MHz clock} 1130 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 50 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1110 30 0 0 {name=l30 lab=clk_div}
C {devices/lab_pin.sym} 1110 50 0 0 {name=l31 lab=q1}
C {devices/lab_pin.sym} 1110 70 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1290 30 0 1 {name=l33 lab=clk_ctrl}
C {devices/lab_pin.sym} 1290 50 0 1 {name=l34 lab=clk_ctrl_b}
T {Q drives the 50 fF clock tree directly} 1130 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p35 lab=ref}
C {devices/opin.sym} -300 -370 0 0 {name=p36 lab=ref_int}
C {devices/opin.sym} -300 -340 0 0 {name=p37 lab=clk_ctrl}
C {devices/iopin.sym} -300 -310 0 0 {name=p38 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p39 lab=vss}
