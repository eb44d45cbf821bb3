v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -40 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
T {Nx=4: 5 mA peak, under ikf} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=tank_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=bp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=em}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l5 lab=tank_n}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=bn}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l7 lab=em}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=Cc1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {216 fF: base swing near 0.9 of the collector's} 620 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l9 lab=tank_n}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l10 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=Cc2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l11 lab=tank_p}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l12 lab=bn}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=Rb1 model=rppd w=1u l=7u b=0 m=1 body=vss spiceprefix=X}
T {1.8 kohm: under 2 kohm for the avalanche current} 1220 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l13 lab=vbase}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l14 lab=bp}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=Rb2 model=rppd w=1u l=7u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l15 lab=vbase}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l16 lab=bn}
T {BASE BIAS} -40 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rt model=rppd w=2u l=11u b=0 m=1 body=vss spiceprefix=X}
T {vbase = 0.71 vdd_osc: Vce near 1.5 V} 20 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l17 lab=vdd_osc}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l18 lab=vbase}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=Rbot model=rppd w=2u l=27.4u b=0 m=1 body=vss spiceprefix=X}
T {0.5 mA divider: 1 kohm source} 320 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l19 lab=vbase}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Cb model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.35 pF decoupling} 620 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l21 lab=vbase}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l22 lab=vss}
T {VARACTORS} -40 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MV1 l=0.45u w=200u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 um fingers for Q; 2.4% of tuning at 10 GHz} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=tank_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=vbias_var}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=tank_p}
C {devices/lab_pin.sym} 20 200 0 1 {name=l26 lab=tank_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MV2 l=0.45u w=200u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l27 lab=tank_n}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 lab=vbias_var}
C {devices/lab_pin.sym} 320 170 0 1 {name=l29 lab=tank_n}
C {devices/lab_pin.sym} 320 200 0 1 {name=l30 lab=tank_n}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=Cf1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
T {182 fF: centres band 8 near 9.9 GHz} 620 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 1 {name=l31 lab=tank_p}
C {devices/lab_pin.sym} 600 230 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=Cf2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l33 lab=tank_n}
C {devices/lab_pin.sym} 900 230 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=Cw1 model=cparasitic C=50f spiceprefix=X}
T {varactor n-well and tank wiring} 1220 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l35 lab=tank_p}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cw2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l37 lab=tank_n}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cwe model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l39 lab=em}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l40 lab=vss}
T {TAIL} -40 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Md l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference side of the 1:8 mirror} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=itail_ref}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=itail_ref}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rg model=rppd w=1u l=5u b=0 m=1 body=vss spiceprefix=X}
T {with Cg and Mt's gate: pole near 60 MHz} 320 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 470 0 1 {name=l45 lab=itail_ref}
C {devices/lab_pin.sym} 300 530 0 1 {name=l46 lab=tail_gate}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=Cg model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 1 {name=l47 lab=tail_gate}
C {devices/lab_pin.sym} 600 530 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mt l=0.5u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.5 to 5 mA; emitters near 1.0 V, so lv} 940 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 470 0 1 {name=l49 lab=em}
C {devices/lab_pin.sym} 880 500 0 0 {name=l50 lab=tail_gate}
C {devices/lab_pin.sym} 920 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l52 lab=vss}
T {BANK: a set bit puts its capacitors in, so the band falls as the code rises} -40 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l101 lab=band_b0}
C {devices/lab_pin.sym} -20 740 0 0 {name=l102 lab=band[0]}
C {devices/lab_pin.sym} 20 710 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 740 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l105 lab=band_b0}
C {devices/lab_pin.sym} -20 860 0 0 {name=l106 lab=band[0]}
C {devices/lab_pin.sym} 20 890 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 860 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 740 0 0 {name=MLP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l109 lab=gate_b0}
C {devices/lab_pin.sym} 280 740 0 0 {name=l110 lab=gate0}
C {devices/lab_pin.sym} 320 710 0 1 {name=l111 lab=vdd_osc}
C {devices/lab_pin.sym} 320 740 0 1 {name=l112 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 860 0 0 {name=MLN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l113 lab=gate_b0}
C {devices/lab_pin.sym} 280 860 0 0 {name=l114 lab=band[0]}
C {devices/lab_pin.sym} 320 890 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 860 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 740 0 0 {name=MLPB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l117 lab=gate0}
C {devices/lab_pin.sym} 580 740 0 0 {name=l118 lab=gate_b0}
C {devices/lab_pin.sym} 620 710 0 1 {name=l119 lab=vdd_osc}
C {devices/lab_pin.sym} 620 740 0 1 {name=l120 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 860 0 0 {name=MLNB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l121 lab=gate0}
C {devices/lab_pin.sym} 580 860 0 0 {name=l122 lab=band_b0}
C {devices/lab_pin.sym} 620 890 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 860 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MSP0 l=0.45u w=44u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l125 lab=drain_p0}
C {devices/lab_pin.sym} 880 800 0 0 {name=l126 lab=gate0}
C {devices/lab_pin.sym} 920 830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MSN0 l=0.45u w=44u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l129 lab=drain_n0}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l130 lab=gate0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CBP0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l133 lab=tank_p}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l134 lab=drain_p0}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CBN0 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l135 lab=tank_n}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l136 lab=drain_n0}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RBP0 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l137 lab=gate_b0}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l138 lab=drain_p0}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RBN0 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l139 lab=gate_b0}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l140 lab=drain_n0}
T {bit 0 drivers: static, so minimum size} 40 680 0 0 0.2 0.2 {}
T {switch Q near 14 at 10 GHz; Coff half the MIM} 940 740 0 0 0.2 0.2 {}
T {LSB: 29 fF, a 1.2% band step} 1520 740 0 0 0.2 0.2 {}
T {20 kohm: off-state drain at vdd_osc} 2120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l121 lab=band_b1}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l122 lab=band[1]}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l125 lab=band_b1}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l126 lab=band[1]}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1140 0 0 {name=MLP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l129 lab=gate_b1}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l130 lab=gate1}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l131 lab=vdd_osc}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l132 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1260 0 0 {name=MLN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l133 lab=gate_b1}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l134 lab=band[1]}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1140 0 0 {name=MLPB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l137 lab=gate1}
C {devices/lab_pin.sym} 580 1140 0 0 {name=l138 lab=gate_b1}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l139 lab=vdd_osc}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l140 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1260 0 0 {name=MLNB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l141 lab=gate1}
C {devices/lab_pin.sym} 580 1260 0 0 {name=l142 lab=band_b1}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 620 1260 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MSP1 l=0.45u w=88u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l145 lab=drain_p1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l146 lab=gate1}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MSN1 l=0.45u w=88u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l149 lab=drain_n1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l150 lab=gate1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CBP1 model=cap_cmim w=6.22u l=6.22u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l153 lab=tank_p}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l154 lab=drain_p1}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CBN1 model=cap_cmim w=6.22u l=6.22u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l155 lab=tank_n}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l156 lab=drain_n1}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=RBP1 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l157 lab=gate_b1}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l158 lab=drain_p1}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RBN1 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l159 lab=gate_b1}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l160 lab=drain_n1}
T {binary weight 2} 940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l141 lab=band_b2}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l142 lab=band[2]}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l145 lab=band_b2}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l146 lab=band[2]}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1540 0 0 {name=MLP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l149 lab=gate_b2}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l150 lab=gate2}
C {devices/lab_pin.sym} 320 1510 0 1 {name=l151 lab=vdd_osc}
C {devices/lab_pin.sym} 320 1540 0 1 {name=l152 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1660 0 0 {name=MLN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l153 lab=gate_b2}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l154 lab=band[2]}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 320 1660 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1540 0 0 {name=MLPB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l157 lab=gate2}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l158 lab=gate_b2}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l159 lab=vdd_osc}
C {devices/lab_pin.sym} 620 1540 0 1 {name=l160 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1660 0 0 {name=MLNB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l161 lab=gate2}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l162 lab=band_b2}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 620 1660 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1600 0 0 {name=MSP2 l=0.45u w=176u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l165 lab=drain_p2}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l166 lab=gate2}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MSN2 l=0.45u w=176u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l169 lab=drain_n2}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l170 lab=gate2}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CBP2 model=cap_cmim w=8.8u l=8.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l173 lab=tank_p}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l174 lab=drain_p2}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CBN2 model=cap_cmim w=8.8u l=8.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l175 lab=tank_n}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l176 lab=drain_n2}
C {sg13g2_pr/rppd.sym} 2100 1600 0 0 {name=RBP2 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 1 {name=l177 lab=gate_b2}
C {devices/lab_pin.sym} 2100 1630 0 1 {name=l178 lab=drain_p2}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RBN2 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 1570 0 1 {name=l179 lab=gate_b2}
C {devices/lab_pin.sym} 2400 1630 0 1 {name=l180 lab=drain_n2}
T {binary weight 4} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l161 lab=band_b3}
C {devices/lab_pin.sym} -20 1940 0 0 {name=l162 lab=band[3]}
C {devices/lab_pin.sym} 20 1910 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1940 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l165 lab=band_b3}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l166 lab=band[3]}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 20 2060 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1940 0 0 {name=MLP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l169 lab=gate_b3}
C {devices/lab_pin.sym} 280 1940 0 0 {name=l170 lab=gate3}
C {devices/lab_pin.sym} 320 1910 0 1 {name=l171 lab=vdd_osc}
C {devices/lab_pin.sym} 320 1940 0 1 {name=l172 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2060 0 0 {name=MLN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l173 lab=gate_b3}
C {devices/lab_pin.sym} 280 2060 0 0 {name=l174 lab=band[3]}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 320 2060 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1940 0 0 {name=MLPB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l177 lab=gate3}
C {devices/lab_pin.sym} 580 1940 0 0 {name=l178 lab=gate_b3}
C {devices/lab_pin.sym} 620 1910 0 1 {name=l179 lab=vdd_osc}
C {devices/lab_pin.sym} 620 1940 0 1 {name=l180 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2060 0 0 {name=MLNB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l181 lab=gate3}
C {devices/lab_pin.sym} 580 2060 0 0 {name=l182 lab=band_b3}
C {devices/lab_pin.sym} 620 2090 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 620 2060 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=MSP3 l=0.45u w=352u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l185 lab=drain_p3}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l186 lab=gate3}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MSN3 l=0.45u w=352u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l189 lab=drain_n3}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l190 lab=gate3}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CBP3 model=cap_cmim w=12.45u l=12.45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l193 lab=tank_p}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l194 lab=drain_p3}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=CBN3 model=cap_cmim w=12.45u l=12.45u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1970 0 1 {name=l195 lab=tank_n}
C {devices/lab_pin.sym} 1800 2030 0 1 {name=l196 lab=drain_n3}
C {sg13g2_pr/rppd.sym} 2100 2000 0 0 {name=RBP3 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l197 lab=gate_b3}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l198 lab=drain_p3}
C {sg13g2_pr/rppd.sym} 2400 2000 0 0 {name=RBN3 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 1970 0 1 {name=l199 lab=gate_b3}
C {devices/lab_pin.sym} 2400 2030 0 1 {name=l200 lab=drain_n3}
T {binary weight 8} 940 1940 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=itail_ref}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=band[3:0]}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vbias_var}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=tank_p}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=tank_n}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd_osc}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
