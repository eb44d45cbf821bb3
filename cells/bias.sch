v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=ib_cp}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=ib_v2i}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=ib_hbt}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=ib_div5}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=ib_div25}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=ib_c2c}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=ib_gate5}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=ib_gate25}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=ib_buf5}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=ib_buf25}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=vmid}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=vcm}
C {devices/opin.sym} -400 80 0 0 {name=p13 lab=vbias_var}
C {devices/iopin.sym} -400 120 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p15 lab=vdd_osc}
C {devices/iopin.sym} -400 200 0 0 {name=p16 lab=vss}
T {BETA MULTIPLIER} -50 -150 0 0 0.3 0.3 {}
T {VGS OVER R} 850 -150 0 0 0.3 0.3 {}
T {START-UP} 1750 -150 0 0 0.3 0.3 {}
T {TEMPERATURE COMPENSATED OUTPUTS} -50 850 0 0 0.3 0.3 {}
T {The PTAT and CTAT shares of ib_cp and ib_v2i are set by the widths of M14 to M17. Keep their ratio when resizing, because the drift is flat only near a 21 percent PTAT share.} 1800 900 0 0 0.3 0.3 {}
T {PTAT OUTPUTS} -50 1250 0 0 0.3 0.3 {}
T {VCM REPLICA} -50 1650 0 0 0.3 0.3 {}
T {VMID DIVIDER} 1300 1650 0 0 0.3 0.3 {}
T {VARACTOR BIAS} -50 2150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
T {10 uA, L 2u for output resistance} -40 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=M4 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 430 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 1 {name=l24 lab=vdd}
T {matches M3} 410 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=nbias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {W/L 4: near weak inversion, PTAT} -40 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=M2 w=32u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 1 {name=l29 lab=pbias}
C {devices/lab_pin.sym} 430 300 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 470 330 0 1 {name=l31 lab=degen}
C {devices/lab_pin.sym} 470 300 0 1 {name=l32 lab=vss}
T {K = 4} 410 215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 470 560 0 0 {name=R1 w=1e-6 l=31.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 470 530 0 1 {name=l33 lab=degen}
C {devices/lab_pin.sym} 470 590 0 1 {name=l34 lab=vss}
T {8.2 kohm: 10 uA} 430 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l35 lab=cbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l36 lab=cbias}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l38 lab=vdd}
T {matches M3} 860 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=M8 w=20u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l39 lab=ctat_gate}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l40 lab=cbias}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l42 lab=vdd}
T {matches M7} 1310 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M6 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l43 lab=cbias}
C {devices/lab_pin.sym} 880 300 0 0 {name=l44 lab=ctat_gate}
C {devices/lab_pin.sym} 920 330 0 1 {name=l45 lab=ctat}
C {devices/lab_pin.sym} 920 300 0 1 {name=l46 lab=vss}
T {follower, 9 uA} 860 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 300 0 0 {name=M5 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l47 lab=ctat_gate}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l48 lab=ctat}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l50 lab=vss}
T {W/L 2: Vgs 0.37 V, falls 0.36 mV/K} 1310 215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 560 0 0 {name=R2 w=0.5e-6 l=80e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 1 {name=l51 lab=ctat}
C {devices/lab_pin.sym} 920 590 0 1 {name=l52 lab=vss}
T {41 kohm: 9 uA from Vgs of M5} 880 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M9 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l53 lab=start}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l56 lab=vdd}
T {weak pull-up, 0.3 uA} 1760 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M10 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l57 lab=start}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l59 lab=start_mid}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l60 lab=vss}
T {pulls start low when running} 1760 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=M11 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l61 lab=start_mid}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l62 lab=ctat}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l64 lab=vss}
T {matches M10} 1760 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 300 0 0 {name=M12 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 270 0 1 {name=l65 lab=pbias}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l66 lab=start}
C {devices/lab_pin.sym} 2270 330 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2270 300 0 1 {name=l68 lab=vss}
T {kick for the beta multiplier} 2210 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=M13 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l69 lab=cbias}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l70 lab=start}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l72 lab=vss}
T {kick for the Vgs/R loop} 2660 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M14 w=8.4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l73 lab=ib_cp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 20 970 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l76 lab=vdd}
T {PTAT share, 4.2 uA} -40 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1000 0 0 {name=M15 w=35u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1030 0 1 {name=l77 lab=ib_cp}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l78 lab=cbias}
C {devices/lab_pin.sym} 470 970 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 470 1000 0 1 {name=l80 lab=vdd}
T {CTAT share, 15.8 uA} 410 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M16 w=8.4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l81 lab=ib_v2i}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l82 lab=pbias}
C {devices/lab_pin.sym} 920 970 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l84 lab=vdd}
T {as M14} 860 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1000 0 0 {name=M17 w=35u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 1030 0 1 {name=l85 lab=ib_v2i}
C {devices/lab_pin.sym} 1330 1000 0 0 {name=l86 lab=cbias}
C {devices/lab_pin.sym} 1370 970 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1370 1000 0 1 {name=l88 lab=vdd}
T {as M15} 1310 915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M18 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l89 lab=ib_hbt}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l90 lab=pbias}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l92 lab=vdd}
T {4 x M3: 20 uA} -40 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1400 0 0 {name=M19 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1430 0 1 {name=l93 lab=ib_div5}
C {devices/lab_pin.sym} 430 1400 0 0 {name=l94 lab=div_gate}
C {devices/lab_pin.sym} 470 1370 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 470 1400 0 1 {name=l96 lab=vdd}
T {as M36: 23 uA} 410 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=M20 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l97 lab=ib_div25}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l98 lab=div_gate}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l100 lab=vdd}
T {as M36: 23 uA} 860 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1400 0 0 {name=M21 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 1430 0 1 {name=l101 lab=ib_c2c}
C {devices/lab_pin.sym} 1330 1400 0 0 {name=l102 lab=div_gate}
C {devices/lab_pin.sym} 1370 1370 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1370 1400 0 1 {name=l104 lab=vdd}
T {as M36: 23 uA} 1310 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M22 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l105 lab=ib_gate5}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l108 lab=vdd}
T {4 x M3: 20 uA} 1760 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1400 0 0 {name=M23 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1430 0 1 {name=l109 lab=ib_gate25}
C {devices/lab_pin.sym} 2230 1400 0 0 {name=l110 lab=pbias}
C {devices/lab_pin.sym} 2270 1370 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2270 1400 0 1 {name=l112 lab=vdd}
T {4 x M3: 20 uA} 2210 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=M24 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l113 lab=ib_buf5}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l114 lab=pbias}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l116 lab=vdd}
T {4 x M3: 20 uA} 2660 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 1400 0 0 {name=M25 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 1430 0 1 {name=l117 lab=ib_buf25}
C {devices/lab_pin.sym} 3130 1400 0 0 {name=l118 lab=pbias}
C {devices/lab_pin.sym} 3170 1370 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 3170 1400 0 1 {name=l120 lab=vdd}
T {4 x M3: 20 uA} 3110 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1750 0 0 {name=R3 w=1e-6 l=31e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 1720 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 0 1780 0 1 {name=l122 lab=vcm}
T {8.1 kohm: 0.2 V drop} -40 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1850 0 0 {name=M26 w=16u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1820 0 1 {name=l123 lab=vcm}
C {devices/lab_pin.sym} 430 1850 0 0 {name=l124 lab=nbias}
C {devices/lab_pin.sym} 470 1880 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 470 1850 0 1 {name=l126 lab=vss}
T {2 x M1: 25 uA at Vds 1 V} 410 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1850 0 0 {name=C1 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 900 1820 0 1 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 900 1880 0 1 {name=l128 lab=vss}
T {1 pF} 860 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 1750 0 0 {name=R4 w=0.5e-6 l=97e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1350 1720 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1350 1780 0 1 {name=l130 lab=vmid}
T {50 kohm} 1310 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 1950 0 0 {name=R5 w=0.5e-6 l=89.3e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1350 1920 0 1 {name=l131 lab=vmid}
C {devices/lab_pin.sym} 1350 1980 0 1 {name=l132 lab=vss}
T {46 kohm: 0.575 V at 1.2 V} 1310 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1850 0 0 {name=C2 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1800 1820 0 1 {name=l133 lab=vmid}
C {devices/lab_pin.sym} 1800 1880 0 1 {name=l134 lab=vss}
T {1 pF} 1760 1765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=M30 w=198u l=0.45u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l147 lab=vbias_var}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l148 lab=vbias_var}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l149 lab=vdd_osc}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l150 lab=vdd_osc}
T {replica of the varactor rows: Vsg 0.70 V at 110 uA, 0.7 kohm} -40 2215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 2300 0 0 {name=R6 w=1e-6 l=63e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 450 2270 0 1 {name=l151 lab=vbias_var}
C {devices/lab_pin.sym} 450 2330 0 1 {name=l152 lab=vss}
T {16 kohm: 110 uA} 410 2215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2300 0 0 {name=C3 w=37e-6 l=37e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 900 2270 0 1 {name=l153 lab=vbias_var}
C {devices/lab_pin.sym} 900 2330 0 1 {name=l154 lab=vss}
T {2 pF} 860 2215 0 0 0.2 0.2 {}
T {The varactors move the charge on vbias_var with the swing, and the frequency moves about 6 GHz/V with vbias_var,} -50 2450 0 0 0.2 0.2 {}
T {so the node is held by the replica's 0.7 kohm (about 2 ns with C3 and the varactor gates) and not filtered by a high-value resistor.} -50 2480 0 0 0.2 0.2 {}
T {The replica's current comes from R6 and not from a mirror of the beta multiplier, whose flicker noise would reach vbias_var.} -50 2510 0 0 0.2 0.2 {}
T {CONSTANT-SWING DIVIDER BIAS} -50 2650 0 0 0.3 0.3 {}
T {The CML dividers' currents are vref across R9, an rppd like their loads, so each divider's current times its load holds over process and temperature.} -50 2700 0 0 0.2 0.2 {}
T {A copy of the beta multiplier falls to 63 percent of its tt current at ss, -40 C and 1.14 V, where the second divider stops dividing.} -50 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=R7 w=0.5e-6 l=120e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 0 2930 0 1 {name=l156 lab=vref}
T {62 kohm} -40 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=R8 w=0.5e-6 l=140e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 3070 0 1 {name=l157 lab=vref}
C {devices/lab_pin.sym} 0 3130 0 1 {name=l158 lab=vss}
T {72 kohm: vref 0.54 of vdd, 0.65 V} -40 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 3000 0 0 {name=C4 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 450 2970 0 1 {name=l159 lab=vref}
C {devices/lab_pin.sym} 450 3030 0 1 {name=l160 lab=vss}
T {1 pF} 410 2915 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3100 0 0 {name=M31 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3070 0 1 {name=l161 lab=ota_tail}
C {devices/lab_pin.sym} 880 3100 0 0 {name=l162 lab=nbias}
C {devices/lab_pin.sym} 920 3130 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 920 3100 0 1 {name=l164 lab=vss}
T {half of M1: 5 uA tail} 860 3015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2900 0 0 {name=M32 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 2870 0 1 {name=l165 lab=div_gate}
C {devices/lab_pin.sym} 1330 2900 0 0 {name=l166 lab=vref}
C {devices/lab_pin.sym} 1370 2930 0 1 {name=l167 lab=ota_tail}
C {devices/lab_pin.sym} 1370 2900 0 1 {name=l168 lab=vss}
T {wide, near weak inversion: the tail keeps 0.28 V at ss, -40 C, 1.14 V} 1310 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2900 0 0 {name=M33 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2870 0 1 {name=l169 lab=ota_mirror}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=l170 lab=rset}
C {devices/lab_pin.sym} 1820 2930 0 1 {name=l171 lab=ota_tail}
C {devices/lab_pin.sym} 1820 2900 0 1 {name=l172 lab=vss}
T {matches M32} 1760 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2900 0 0 {name=M34 w=5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 2930 0 1 {name=l173 lab=ota_mirror}
C {devices/lab_pin.sym} 2230 2900 0 0 {name=l174 lab=ota_mirror}
C {devices/lab_pin.sym} 2270 2870 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2270 2900 0 1 {name=l176 lab=vdd}
T {W/L as M36 at its current share: Vsg near M36's, so M35's Vds matches} 2210 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2900 0 0 {name=M35 w=5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2930 0 1 {name=l177 lab=div_gate}
C {devices/lab_pin.sym} 2680 2900 0 0 {name=l178 lab=ota_mirror}
C {devices/lab_pin.sym} 2720 2870 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2720 2900 0 1 {name=l180 lab=vdd}
T {matches M34} 2660 2815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3400 0 0 {name=M36 w=40u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l181 lab=rset}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l182 lab=div_gate}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l184 lab=vdd}
T {as M19 to M21} 860 3315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 3400 0 0 {name=R9 w=1e-6 l=109e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1350 3370 0 1 {name=l185 lab=rset}
C {devices/lab_pin.sym} 1350 3430 0 1 {name=l186 lab=vss}
T {28 kohm: 23 uA at 0.65 V} 1310 3315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 3400 0 0 {name=C5 w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1800 3370 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1800 3430 0 1 {name=l188 lab=div_gate}
T {1 pF to vdd: the loop's dominant pole, and Vsg holds through supply steps} 1760 3315 0 0 0.2 0.2 {}
