v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 0 0 0 {name=p1 lab=tank_p}
C {devices/ipin.sym} -1400 60 0 0 {name=p2 lab=tank_n}
C {devices/ipin.sym} -1400 120 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -1400 180 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -1400 240 0 0 {name=p5 lab=o5_p}
C {devices/opin.sym} -1400 300 0 0 {name=p6 lab=o5_n}
C {devices/iopin.sym} -1400 360 0 0 {name=p7 lab=vdd_osc}
C {devices/iopin.sym} -1400 420 0 0 {name=p8 lab=vss}
T {BIAS} -1420 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 700 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1280 670 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -1320 700 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -1280 730 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -1280 700 0 1 {name=l4 lab=vss}
T {20 uA reference, unit finger} -1130 690 0 0 0.2 0.2 {}
T {INPUT FOLLOWERS} -620 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} -600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l5 lab=vdd_osc}
C {devices/lab_pin.sym} -620 0 0 0 {name=l6 lab=tank_p}
C {devices/lab_pin.sym} -580 30 0 1 {name=l7 lab=follow_p}
C {devices/lab_pin.sym} -580 0 0 1 {name=l8 lab=vss}
T {Nx=1 keeps the tank load near 2 fF} -430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -580 170 0 1 {name=l9 lab=vdd_osc}
C {devices/lab_pin.sym} -620 200 0 0 {name=l10 lab=tank_n}
C {devices/lab_pin.sym} -580 230 0 1 {name=l11 lab=follow_n}
C {devices/lab_pin.sym} -580 200 0 1 {name=l12 lab=vss}
T {Nx=1 keeps the tank load near 2 fF} -430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 400 0 0 {name=R1 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 370 0 1 {name=l13 lab=follow_p}
C {devices/lab_pin.sym} -600 430 0 1 {name=l14 lab=clk_p}
T {600 ohm: 0.15 V clock level shift} -430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 600 0 0 {name=R2 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 570 0 1 {name=l15 lab=follow_n}
C {devices/lab_pin.sym} -600 630 0 1 {name=l16 lab=clk_n}
T {600 ohm: 0.15 V clock level shift} -430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 800 0 0 {name=R3 w=1u l=7.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 770 0 1 {name=l17 lab=clk_p}
C {devices/lab_pin.sym} -600 830 0 1 {name=l18 lab=clk_sink_p}
T {2 kohm: sink Vds near 1 V} -430 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 1000 0 0 {name=R4 w=1u l=7.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 970 0 1 {name=l19 lab=clk_n}
C {devices/lab_pin.sym} -600 1030 0 1 {name=l20 lab=clk_sink_n}
T {2 kohm: sink Vds near 1 V} -430 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1200 0 0 {name=M2 l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1170 0 1 {name=l21 lab=clk_sink_p}
C {devices/lab_pin.sym} -620 1200 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} -580 1230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -580 1200 0 1 {name=l24 lab=vss}
T {12 x 20 uA: follows 0.35 V at 10.6 GHz} -430 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1400 0 0 {name=M3 l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1370 0 1 {name=l25 lab=clk_sink_n}
C {devices/lab_pin.sym} -620 1400 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} -580 1430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -580 1400 0 1 {name=l28 lab=vss}
T {12 x 20 uA: follows 0.35 V at 10.6 GHz} -430 1390 0 0 0.2 0.2 {}
T {MASTER LATCH} 80 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l33 lab=master_track}
C {devices/lab_pin.sym} 80 0 0 0 {name=l34 lab=clk_p}
C {devices/lab_pin.sym} 120 30 0 1 {name=l35 lab=master_tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l36 lab=vss}
T {clock pair, Nx=1 at 0.5 mA} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 170 0 1 {name=l37 lab=master_hold}
C {devices/lab_pin.sym} 80 200 0 0 {name=l38 lab=clk_n}
C {devices/lab_pin.sym} 120 230 0 1 {name=l39 lab=master_tail}
C {devices/lab_pin.sym} 120 200 0 1 {name=l40 lab=vss}
T {clock pair, Nx=1 at 0.5 mA} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l41 lab=master_n}
C {devices/lab_pin.sym} 80 400 0 0 {name=l42 lab=slave_n}
C {devices/lab_pin.sym} 120 430 0 1 {name=l43 lab=master_track}
C {devices/lab_pin.sym} 120 400 0 1 {name=l44 lab=vss}
T {tracking pair, Nx=1} 270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 570 0 1 {name=l45 lab=master_p}
C {devices/lab_pin.sym} 80 600 0 0 {name=l46 lab=slave_p}
C {devices/lab_pin.sym} 120 630 0 1 {name=l47 lab=master_track}
C {devices/lab_pin.sym} 120 600 0 1 {name=l48 lab=vss}
T {tracking pair, Nx=1} 270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 800 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 770 0 1 {name=l49 lab=master_p}
C {devices/lab_pin.sym} 80 800 0 0 {name=l50 lab=master_n}
C {devices/lab_pin.sym} 120 830 0 1 {name=l51 lab=master_hold}
C {devices/lab_pin.sym} 120 800 0 1 {name=l52 lab=vss}
T {holding pair, loop gain about 6} 270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1000 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 970 0 1 {name=l53 lab=master_n}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l54 lab=master_p}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l55 lab=master_hold}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l56 lab=vss}
T {holding pair, loop gain about 6} 270 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1200 0 0 {name=R5 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l57 lab=vdd_osc}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l58 lab=master_p}
T {600 ohm: 0.3 V swing, Vbc peak 0.35 V} 270 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1400 0 0 {name=R6 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1370 0 1 {name=l59 lab=vdd_osc}
C {devices/lab_pin.sym} 100 1430 0 1 {name=l60 lab=master_n}
T {600 ohm: 0.3 V swing, Vbc peak 0.35 V} 270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1600 0 0 {name=R7 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 1570 0 1 {name=l61 lab=master_tail}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l62 lab=master_sink}
T {600 ohm: isolates the sink drain capacitance} 270 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 0 {name=M4 l=0.4u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l63 lab=master_sink}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l64 lab=ibias}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l66 lab=vss}
T {25 x 20 uA tail} 270 1790 0 0 0.2 0.2 {}
T {SLAVE LATCH} 780 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l67 lab=slave_track}
C {devices/lab_pin.sym} 780 0 0 0 {name=l68 lab=clk_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l69 lab=slave_tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l70 lab=vss}
T {clock pair, Nx=1 at 0.5 mA} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l71 lab=slave_hold}
C {devices/lab_pin.sym} 780 200 0 0 {name=l72 lab=clk_p}
C {devices/lab_pin.sym} 820 230 0 1 {name=l73 lab=slave_tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=l74 lab=vss}
T {clock pair, Nx=1 at 0.5 mA} 970 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l75 lab=slave_n}
C {devices/lab_pin.sym} 780 400 0 0 {name=l76 lab=master_p}
C {devices/lab_pin.sym} 820 430 0 1 {name=l77 lab=slave_track}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 lab=vss}
T {tracking pair, Nx=1} 970 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l79 lab=slave_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l80 lab=master_n}
C {devices/lab_pin.sym} 820 630 0 1 {name=l81 lab=slave_track}
C {devices/lab_pin.sym} 820 600 0 1 {name=l82 lab=vss}
T {tracking pair, Nx=1} 970 590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l83 lab=slave_p}
C {devices/lab_pin.sym} 780 800 0 0 {name=l84 lab=slave_n}
C {devices/lab_pin.sym} 820 830 0 1 {name=l85 lab=slave_hold}
C {devices/lab_pin.sym} 820 800 0 1 {name=l86 lab=vss}
T {holding pair, loop gain about 6} 970 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 970 0 1 {name=l87 lab=slave_n}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l88 lab=slave_p}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l89 lab=slave_hold}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l90 lab=vss}
T {holding pair, loop gain about 6} 970 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R8 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l91 lab=vdd_osc}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l92 lab=slave_p}
T {600 ohm: 0.3 V swing, Vbc peak 0.35 V} 970 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=R9 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l93 lab=vdd_osc}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l94 lab=slave_n}
T {600 ohm: 0.3 V swing, Vbc peak 0.35 V} 970 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=R10 w=1u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l95 lab=slave_tail}
C {devices/lab_pin.sym} 800 1630 0 1 {name=l96 lab=slave_sink}
T {600 ohm: isolates the sink drain capacitance} 970 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M5 l=0.4u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l97 lab=slave_sink}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l98 lab=ibias}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l100 lab=vss}
T {25 x 20 uA tail} 970 1790 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1480 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l101 lab=vdd_osc}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l102 lab=slave_p}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l103 lab=level_p}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l104 lab=vss}
T {Nx=1 at 120 uA, level shift} 1670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l105 lab=vdd_osc}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l106 lab=slave_n}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l107 lab=level_n}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l108 lab=vss}
T {Nx=1 at 120 uA, level shift} 1670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R11 w=1u l=13.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l109 lab=level_p}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l110 lab=level_sink_p}
T {3.6 kohm: sink Vds near 1 V} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=R12 w=1u l=13.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l111 lab=level_n}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l112 lab=level_sink_n}
T {3.6 kohm: sink Vds near 1 V} 1670 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M6 l=0.4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l113 lab=level_sink_p}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l116 lab=vss}
T {6 x 20 uA} 1670 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M7 l=0.4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l117 lab=level_sink_n}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l120 lab=vss}
T {6 x 20 uA} 1670 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l121 lab=buffer_n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l122 lab=level_p}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l123 lab=buffer_tail}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l124 lab=vss}
T {Nx=1, switched by 0.3 V} 1670 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1400 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l125 lab=buffer_p}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l126 lab=level_n}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l127 lab=buffer_tail}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l128 lab=vss}
T {Nx=1, switched by 0.3 V} 1670 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=R13 w=1u l=3.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l129 lab=buffer_top}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l130 lab=buffer_p}
T {860 ohm: 0.6 V swing at 0.7 mA} 1670 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=R14 w=1u l=3.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l131 lab=buffer_top}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l132 lab=buffer_n}
T {860 ohm: 0.6 V swing at 0.7 mA} 1670 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2000 0 0 {name=R15 w=2u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l133 lab=vdd_osc}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l134 lab=buffer_top}
T {250 ohm: buffer Vce below 1.6 V} 1670 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=M8 l=0.4u w=70u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l135 lab=buffer_tail}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l136 lab=ibias}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l138 lab=vss}
T {35 x 20 uA tail} 1670 2190 0 0 0.2 0.2 {}
T {AC COUPLING} 2180 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l139 lab=buffer_p}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l140 lab=o5_p}
T {200 fF: 0.87 of the swing into 30 fF} 2370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=C4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 170 0 1 {name=l141 lab=buffer_n}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l142 lab=o5_n}
T {200 fF: 0.87 of the swing into 30 fF} 2370 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=R16 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 370 0 1 {name=l143 lab=o5_p}
C {devices/lab_pin.sym} 2200 430 0 1 {name=l144 lab=vcm}
T {20 kohm: 35 MHz high-pass corner} 2370 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=R17 w=0.5u l=38.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 570 0 1 {name=l145 lab=o5_n}
C {devices/lab_pin.sym} 2200 630 0 1 {name=l146 lab=vcm}
T {20 kohm: 35 MHz high-pass corner} 2370 590 0 0 0.2 0.2 {}
