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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MV1 l=0.45u w=20u ng=20 m=15 model=sg13_hv_pmos spiceprefix=X}
T {15 rows of 20 fingers, 1 um wide: the kit lumps 15 ohm of gate and 1 kohm of well resistance into each instance, so each row is one} 40 100 0 0 0.2 0.2 {}
T {Q near 20 in inversion; about 3% of tuning at 10 GHz} 40 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=tank_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 lab=vbias_var}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=tank_p}
C {devices/lab_pin.sym} 20 200 0 1 {name=l26 lab=tank_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MV2 l=0.45u w=20u ng=20 m=15 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l27 lab=tank_n}
C {devices/lab_pin.sym} 280 200 0 0 {name=l28 lab=vbias_var}
C {devices/lab_pin.sym} 320 170 0 1 {name=l29 lab=tank_n}
C {devices/lab_pin.sym} 320 200 0 1 {name=l30 lab=tank_n}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=Cw1 model=cparasitic C=25f spiceprefix=X}
T {tank wiring on the top metals} 1220 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l35 lab=tank_p}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=Cw2 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l37 lab=tank_n}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Cwe model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l39 lab=em}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l40 lab=vss}
C {devices/code_shown.sym} 2100 120 0 0 {name=NWELL only_toplevel=false value="* varactor n-well to substrate, split into sidewall and bottom, each side
XDWSP tank_p well_side_p ddnwpsub l=31.2u w=20u ab=0.001p pb=102.5u
RWSP well_side_p vss 32
XDWBP tank_p well_bottom_p ddnwpsub l=31.2u w=20u ab=625p pb=0.001u
RWBP well_bottom_p vss 830
XDWSN tank_n well_side_n ddnwpsub l=31.2u w=20u ab=0.001p pb=102.5u
RWSN well_side_n vss 32
XDWBN tank_n well_bottom_n ddnwpsub l=31.2u w=20u ab=625p pb=0.001u
RWBN well_bottom_n vss 830"}
T {VARACTOR WELL} 2100 40 0 0 0.4 0.4 {}
T {The 15 rows share one n-well of 31.2 x 20 um, tied to the tank. Neither the MOS model nor the extraction carries its junction to the substrate,} 2100 -60 0 0 0.2 0.2 {}
T {so the kit's n-well junction (ddnwpsub, area and perimeter) stands in for it: about 53 fF a side at 2.5 V.} 2100 -30 0 0 0.2 0.2 {}
T {32 ohm: sidewall current crosses 1.1 um of p-well (3 kohm/sq) to the guard ring along 102 um of edge} 2100 400 0 0 0.2 0.2 {}
T {830 ohm: bottom path taken at 1/(2 pi f C), where its loss at 10 GHz peaks, since the substrate under the well is not modelled} 2100 430 0 0 0.2 0.2 {}
T {together 43 fF and 1.2 kohm a side at 10 GHz at tt, a Q near 3} 2100 460 0 0 0.2 0.2 {}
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
T {1.6 to 3.4 mA; emitters near 1.0 V, so lv} 940 440 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 740 0 0 {name=MLP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l109 lab=shift_b0}
C {devices/lab_pin.sym} 280 740 0 0 {name=l110 lab=shift0}
C {devices/lab_pin.sym} 320 710 0 1 {name=l111 lab=vdd_osc}
C {devices/lab_pin.sym} 320 740 0 1 {name=l112 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 860 0 0 {name=MLN0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l113 lab=shift_b0}
C {devices/lab_pin.sym} 280 860 0 0 {name=l114 lab=band[0]}
C {devices/lab_pin.sym} 320 890 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 860 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 740 0 0 {name=MLPB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l117 lab=shift0}
C {devices/lab_pin.sym} 580 740 0 0 {name=l118 lab=shift_b0}
C {devices/lab_pin.sym} 620 710 0 1 {name=l119 lab=vdd_osc}
C {devices/lab_pin.sym} 620 740 0 1 {name=l120 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 860 0 0 {name=MLNB0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l121 lab=shift0}
C {devices/lab_pin.sym} 580 860 0 0 {name=l122 lab=band_b0}
C {devices/lab_pin.sym} 620 890 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 860 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MSP0 l=0.45u w=57.2u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l125 lab=drain_p0}
C {devices/lab_pin.sym} 880 800 0 0 {name=l126 lab=gate0}
C {devices/lab_pin.sym} 920 830 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MSN0 l=0.45u w=57.2u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l129 lab=drain_n0}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l130 lab=gate0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CBP0 model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l133 lab=tank_p}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l134 lab=drain_p0}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CBN0 model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l135 lab=tank_n}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l136 lab=drain_n0}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RBP0 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l137 lab=gate_b0}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l138 lab=drain_p0}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RBN0 model=rppd w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l139 lab=gate_b0}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l140 lab=drain_n0}
T {bit 0: inverter on vdd, level shifter on vdd_osc} 40 680 0 0 0.2 0.2 {}
T {unit switch: Q near 21 on at tt and 13 at ss; bit k has 2^k units, so its on and off states scale together} 940 740 0 0 0.2 0.2 {}
T {LSB: 26.4 fF of MIM, 14 fF on to off, a step near 0.9% at 10 GHz; the wider MIMs are sized for exact multiples including their edges} 1520 740 0 0 0.2 0.2 {}
T {20 kohm a unit: off-state drain at vdd_osc in about 2 ns; off-state Q 17.5 at tt (23 with 40 kohm)} 2120 740 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1140 0 0 {name=MLP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l129 lab=shift_b1}
C {devices/lab_pin.sym} 280 1140 0 0 {name=l130 lab=shift1}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l131 lab=vdd_osc}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l132 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1260 0 0 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l133 lab=shift_b1}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l134 lab=band[1]}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1140 0 0 {name=MLPB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l137 lab=shift1}
C {devices/lab_pin.sym} 580 1140 0 0 {name=l138 lab=shift_b1}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l139 lab=vdd_osc}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l140 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1260 0 0 {name=MLNB1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l141 lab=shift1}
C {devices/lab_pin.sym} 580 1260 0 0 {name=l142 lab=band_b1}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 620 1260 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MSP1 l=0.45u w=57.2u ng=13 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l145 lab=drain_p1}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l146 lab=gate1}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MSN1 l=0.45u w=57.2u ng=13 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l149 lab=drain_n1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l150 lab=gate1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CBP1 model=cap_cmim w=5.905u l=5.905u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l153 lab=tank_p}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l154 lab=drain_p1}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CBN1 model=cap_cmim w=5.905u l=5.905u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l155 lab=tank_n}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l156 lab=drain_n1}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=RBP1 model=rppd w=0.5u l=40u b=0 m=2 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=l157 lab=gate_b1}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=l158 lab=drain_p1}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RBN1 model=rppd w=0.5u l=40u b=0 m=2 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=l159 lab=gate_b1}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=l160 lab=drain_n1}
T {two units} 940 1140 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1540 0 0 {name=MLP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l149 lab=shift_b2}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l150 lab=shift2}
C {devices/lab_pin.sym} 320 1510 0 1 {name=l151 lab=vdd_osc}
C {devices/lab_pin.sym} 320 1540 0 1 {name=l152 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1660 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l153 lab=shift_b2}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l154 lab=band[2]}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 320 1660 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1540 0 0 {name=MLPB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l157 lab=shift2}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l158 lab=shift_b2}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l159 lab=vdd_osc}
C {devices/lab_pin.sym} 620 1540 0 1 {name=l160 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1660 0 0 {name=MLNB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l161 lab=shift2}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l162 lab=band_b2}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 620 1660 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1600 0 0 {name=MSP2 l=0.45u w=57.2u ng=13 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l165 lab=drain_p2}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l166 lab=gate2}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MSN2 l=0.45u w=57.2u ng=13 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l169 lab=drain_n2}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l170 lab=gate2}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CBP2 model=cap_cmim w=8.375u l=8.375u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l173 lab=tank_p}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l174 lab=drain_p2}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=CBN2 model=cap_cmim w=8.375u l=8.375u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l175 lab=tank_n}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l176 lab=drain_n2}
C {sg13g2_pr/rppd.sym} 2100 1600 0 0 {name=RBP2 model=rppd w=0.5u l=40u b=0 m=4 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 1 {name=l177 lab=gate_b2}
C {devices/lab_pin.sym} 2100 1630 0 1 {name=l178 lab=drain_p2}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RBN2 model=rppd w=0.5u l=40u b=0 m=4 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 1570 0 1 {name=l179 lab=gate_b2}
C {devices/lab_pin.sym} 2400 1630 0 1 {name=l180 lab=drain_n2}
T {four units} 940 1540 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1940 0 0 {name=MLP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l169 lab=shift_b3}
C {devices/lab_pin.sym} 280 1940 0 0 {name=l170 lab=shift3}
C {devices/lab_pin.sym} 320 1910 0 1 {name=l171 lab=vdd_osc}
C {devices/lab_pin.sym} 320 1940 0 1 {name=l172 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2060 0 0 {name=MLN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l173 lab=shift_b3}
C {devices/lab_pin.sym} 280 2060 0 0 {name=l174 lab=band[3]}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 320 2060 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1940 0 0 {name=MLPB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l177 lab=shift3}
C {devices/lab_pin.sym} 580 1940 0 0 {name=l178 lab=shift_b3}
C {devices/lab_pin.sym} 620 1910 0 1 {name=l179 lab=vdd_osc}
C {devices/lab_pin.sym} 620 1940 0 1 {name=l180 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2060 0 0 {name=MLNB3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l181 lab=shift3}
C {devices/lab_pin.sym} 580 2060 0 0 {name=l182 lab=band_b3}
C {devices/lab_pin.sym} 620 2090 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 620 2060 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=MSP3 l=0.45u w=57.2u ng=13 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l185 lab=drain_p3}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l186 lab=gate3}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MSN3 l=0.45u w=57.2u ng=13 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l189 lab=drain_n3}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l190 lab=gate3}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CBP3 model=cap_cmim w=11.865u l=11.865u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l193 lab=tank_p}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l194 lab=drain_p3}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=CBN3 model=cap_cmim w=11.865u l=11.865u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1970 0 1 {name=l195 lab=tank_n}
C {devices/lab_pin.sym} 1800 2030 0 1 {name=l196 lab=drain_n3}
C {sg13g2_pr/rppd.sym} 2100 2000 0 0 {name=RBP3 model=rppd w=0.5u l=40u b=0 m=8 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l197 lab=gate_b3}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l198 lab=drain_p3}
C {sg13g2_pr/rppd.sym} 2400 2000 0 0 {name=RBN3 model=rppd w=0.5u l=40u b=0 m=8 body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2400 1970 0 1 {name=l199 lab=gate_b3}
C {devices/lab_pin.sym} 2400 2030 0 1 {name=l200 lab=drain_n3}
T {eight units} 940 1940 0 0 0.2 0.2 {}
T {switch gate: 2 um of each per unit, near 1 ns into the gates} 3040 680 0 0 0.2 0.2 {}
T {drain bias: PMOS 4 um per unit, so its resistance stays well under the unit resistors' 10 kohm} 3640 680 0 0 0.2 0.2 {}
T {The switch gates and the drain bias are driven from the two sides of the level shifter in parallel. Taking the drain bias from the switch gate} 2700 560 0 0 0.2 0.2 {}
T {would latch: the unit resistors load the drain-bias node while the switches hold the drains low.} 2700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 740 0 0 {name=MFP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l1001 lab=pre0}
C {devices/lab_pin.sym} 2680 740 0 0 {name=l1002 lab=shift0}
C {devices/lab_pin.sym} 2720 710 0 1 {name=l1003 lab=vdd_osc}
C {devices/lab_pin.sym} 2720 740 0 1 {name=l1004 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 860 0 0 {name=MFN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l1005 lab=pre0}
C {devices/lab_pin.sym} 2680 860 0 0 {name=l1006 lab=shift0}
C {devices/lab_pin.sym} 2720 890 0 1 {name=l1007 lab=vss}
C {devices/lab_pin.sym} 2720 860 0 1 {name=l1008 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 740 0 0 {name=MDP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l1009 lab=gate0}
C {devices/lab_pin.sym} 2980 740 0 0 {name=l1010 lab=pre0}
C {devices/lab_pin.sym} 3020 710 0 1 {name=l1011 lab=vdd_osc}
C {devices/lab_pin.sym} 3020 740 0 1 {name=l1012 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 860 0 0 {name=MDN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l1013 lab=gate0}
C {devices/lab_pin.sym} 2980 860 0 0 {name=l1014 lab=pre0}
C {devices/lab_pin.sym} 3020 890 0 1 {name=l1015 lab=vss}
C {devices/lab_pin.sym} 3020 860 0 1 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 740 0 0 {name=MGP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l1017 lab=pre_b0}
C {devices/lab_pin.sym} 3280 740 0 0 {name=l1018 lab=shift_b0}
C {devices/lab_pin.sym} 3320 710 0 1 {name=l1019 lab=vdd_osc}
C {devices/lab_pin.sym} 3320 740 0 1 {name=l1020 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 860 0 0 {name=MGN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 830 0 1 {name=l1021 lab=pre_b0}
C {devices/lab_pin.sym} 3280 860 0 0 {name=l1022 lab=shift_b0}
C {devices/lab_pin.sym} 3320 890 0 1 {name=l1023 lab=vss}
C {devices/lab_pin.sym} 3320 860 0 1 {name=l1024 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 740 0 0 {name=MBP0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l1025 lab=gate_b0}
C {devices/lab_pin.sym} 3580 740 0 0 {name=l1026 lab=pre_b0}
C {devices/lab_pin.sym} 3620 710 0 1 {name=l1027 lab=vdd_osc}
C {devices/lab_pin.sym} 3620 740 0 1 {name=l1028 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 860 0 0 {name=MBN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l1029 lab=gate_b0}
C {devices/lab_pin.sym} 3580 860 0 0 {name=l1030 lab=pre_b0}
C {devices/lab_pin.sym} 3620 890 0 1 {name=l1031 lab=vss}
C {devices/lab_pin.sym} 3620 860 0 1 {name=l1032 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1140 0 0 {name=MFP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l1033 lab=pre1}
C {devices/lab_pin.sym} 2680 1140 0 0 {name=l1034 lab=shift1}
C {devices/lab_pin.sym} 2720 1110 0 1 {name=l1035 lab=vdd_osc}
C {devices/lab_pin.sym} 2720 1140 0 1 {name=l1036 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1260 0 0 {name=MFN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l1037 lab=pre1}
C {devices/lab_pin.sym} 2680 1260 0 0 {name=l1038 lab=shift1}
C {devices/lab_pin.sym} 2720 1290 0 1 {name=l1039 lab=vss}
C {devices/lab_pin.sym} 2720 1260 0 1 {name=l1040 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1140 0 0 {name=MDP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l1041 lab=gate1}
C {devices/lab_pin.sym} 2980 1140 0 0 {name=l1042 lab=pre1}
C {devices/lab_pin.sym} 3020 1110 0 1 {name=l1043 lab=vdd_osc}
C {devices/lab_pin.sym} 3020 1140 0 1 {name=l1044 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1260 0 0 {name=MDN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l1045 lab=gate1}
C {devices/lab_pin.sym} 2980 1260 0 0 {name=l1046 lab=pre1}
C {devices/lab_pin.sym} 3020 1290 0 1 {name=l1047 lab=vss}
C {devices/lab_pin.sym} 3020 1260 0 1 {name=l1048 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1140 0 0 {name=MGP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 0 1 {name=l1049 lab=pre_b1}
C {devices/lab_pin.sym} 3280 1140 0 0 {name=l1050 lab=shift_b1}
C {devices/lab_pin.sym} 3320 1110 0 1 {name=l1051 lab=vdd_osc}
C {devices/lab_pin.sym} 3320 1140 0 1 {name=l1052 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1260 0 0 {name=MGN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1230 0 1 {name=l1053 lab=pre_b1}
C {devices/lab_pin.sym} 3280 1260 0 0 {name=l1054 lab=shift_b1}
C {devices/lab_pin.sym} 3320 1290 0 1 {name=l1055 lab=vss}
C {devices/lab_pin.sym} 3320 1260 0 1 {name=l1056 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1140 0 0 {name=MBP1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l1057 lab=gate_b1}
C {devices/lab_pin.sym} 3580 1140 0 0 {name=l1058 lab=pre_b1}
C {devices/lab_pin.sym} 3620 1110 0 1 {name=l1059 lab=vdd_osc}
C {devices/lab_pin.sym} 3620 1140 0 1 {name=l1060 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1260 0 0 {name=MBN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l1061 lab=gate_b1}
C {devices/lab_pin.sym} 3580 1260 0 0 {name=l1062 lab=pre_b1}
C {devices/lab_pin.sym} 3620 1290 0 1 {name=l1063 lab=vss}
C {devices/lab_pin.sym} 3620 1260 0 1 {name=l1064 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1540 0 0 {name=MFP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1570 0 1 {name=l1065 lab=pre2}
C {devices/lab_pin.sym} 2680 1540 0 0 {name=l1066 lab=shift2}
C {devices/lab_pin.sym} 2720 1510 0 1 {name=l1067 lab=vdd_osc}
C {devices/lab_pin.sym} 2720 1540 0 1 {name=l1068 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1660 0 0 {name=MFN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1630 0 1 {name=l1069 lab=pre2}
C {devices/lab_pin.sym} 2680 1660 0 0 {name=l1070 lab=shift2}
C {devices/lab_pin.sym} 2720 1690 0 1 {name=l1071 lab=vss}
C {devices/lab_pin.sym} 2720 1660 0 1 {name=l1072 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1540 0 0 {name=MDP2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l1073 lab=gate2}
C {devices/lab_pin.sym} 2980 1540 0 0 {name=l1074 lab=pre2}
C {devices/lab_pin.sym} 3020 1510 0 1 {name=l1075 lab=vdd_osc}
C {devices/lab_pin.sym} 3020 1540 0 1 {name=l1076 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1660 0 0 {name=MDN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l1077 lab=gate2}
C {devices/lab_pin.sym} 2980 1660 0 0 {name=l1078 lab=pre2}
C {devices/lab_pin.sym} 3020 1690 0 1 {name=l1079 lab=vss}
C {devices/lab_pin.sym} 3020 1660 0 1 {name=l1080 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1540 0 0 {name=MGP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1570 0 1 {name=l1081 lab=pre_b2}
C {devices/lab_pin.sym} 3280 1540 0 0 {name=l1082 lab=shift_b2}
C {devices/lab_pin.sym} 3320 1510 0 1 {name=l1083 lab=vdd_osc}
C {devices/lab_pin.sym} 3320 1540 0 1 {name=l1084 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1660 0 0 {name=MGN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1630 0 1 {name=l1085 lab=pre_b2}
C {devices/lab_pin.sym} 3280 1660 0 0 {name=l1086 lab=shift_b2}
C {devices/lab_pin.sym} 3320 1690 0 1 {name=l1087 lab=vss}
C {devices/lab_pin.sym} 3320 1660 0 1 {name=l1088 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1540 0 0 {name=MBP2 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=l1089 lab=gate_b2}
C {devices/lab_pin.sym} 3580 1540 0 0 {name=l1090 lab=pre_b2}
C {devices/lab_pin.sym} 3620 1510 0 1 {name=l1091 lab=vdd_osc}
C {devices/lab_pin.sym} 3620 1540 0 1 {name=l1092 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1660 0 0 {name=MBN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1630 0 1 {name=l1093 lab=gate_b2}
C {devices/lab_pin.sym} 3580 1660 0 0 {name=l1094 lab=pre_b2}
C {devices/lab_pin.sym} 3620 1690 0 1 {name=l1095 lab=vss}
C {devices/lab_pin.sym} 3620 1660 0 1 {name=l1096 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1940 0 0 {name=MFP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l1097 lab=pre3}
C {devices/lab_pin.sym} 2680 1940 0 0 {name=l1098 lab=shift3}
C {devices/lab_pin.sym} 2720 1910 0 1 {name=l1099 lab=vdd_osc}
C {devices/lab_pin.sym} 2720 1940 0 1 {name=l1100 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2060 0 0 {name=MFN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l1101 lab=pre3}
C {devices/lab_pin.sym} 2680 2060 0 0 {name=l1102 lab=shift3}
C {devices/lab_pin.sym} 2720 2090 0 1 {name=l1103 lab=vss}
C {devices/lab_pin.sym} 2720 2060 0 1 {name=l1104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1940 0 0 {name=MDP3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1970 0 1 {name=l1105 lab=gate3}
C {devices/lab_pin.sym} 2980 1940 0 0 {name=l1106 lab=pre3}
C {devices/lab_pin.sym} 3020 1910 0 1 {name=l1107 lab=vdd_osc}
C {devices/lab_pin.sym} 3020 1940 0 1 {name=l1108 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2060 0 0 {name=MDN3 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2030 0 1 {name=l1109 lab=gate3}
C {devices/lab_pin.sym} 2980 2060 0 0 {name=l1110 lab=pre3}
C {devices/lab_pin.sym} 3020 2090 0 1 {name=l1111 lab=vss}
C {devices/lab_pin.sym} 3020 2060 0 1 {name=l1112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1940 0 0 {name=MGP3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1970 0 1 {name=l1113 lab=pre_b3}
C {devices/lab_pin.sym} 3280 1940 0 0 {name=l1114 lab=shift_b3}
C {devices/lab_pin.sym} 3320 1910 0 1 {name=l1115 lab=vdd_osc}
C {devices/lab_pin.sym} 3320 1940 0 1 {name=l1116 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 2060 0 0 {name=MGN3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 2030 0 1 {name=l1117 lab=pre_b3}
C {devices/lab_pin.sym} 3280 2060 0 0 {name=l1118 lab=shift_b3}
C {devices/lab_pin.sym} 3320 2090 0 1 {name=l1119 lab=vss}
C {devices/lab_pin.sym} 3320 2060 0 1 {name=l1120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1940 0 0 {name=MBP3 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1970 0 1 {name=l1121 lab=gate_b3}
C {devices/lab_pin.sym} 3580 1940 0 0 {name=l1122 lab=pre_b3}
C {devices/lab_pin.sym} 3620 1910 0 1 {name=l1123 lab=vdd_osc}
C {devices/lab_pin.sym} 3620 1940 0 1 {name=l1124 lab=vdd_osc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2060 0 0 {name=MBN3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 2030 0 1 {name=l1125 lab=gate_b3}
C {devices/lab_pin.sym} 3580 2060 0 0 {name=l1126 lab=pre_b3}
C {devices/lab_pin.sym} 3620 2090 0 1 {name=l1127 lab=vss}
C {devices/lab_pin.sym} 3620 2060 0 1 {name=l1128 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=itail_ref}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=band[3:0]}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vbias_var}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=tank_p}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=tank_n}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd_osc}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
