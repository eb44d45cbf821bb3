v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=l1 lab=in}
C {devices/opin.sym} -600 -340 0 0 {name=l2 lab=fdiv}
C {devices/opin.sym} -600 -280 0 0 {name=l3 lab=q[1:0]}
C {devices/iopin.sym} -600 -220 0 0 {name=l4 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=l5 lab=vss}
T {FLIP-FLOP 0} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l6 lab=a0}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=q[0]}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l9 lab=vdd}
T {W: small load on q[0]} 70 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l10 lab=x0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l12 lab=a0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l13 lab=vdd}
T {matches M1} 70 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l14 lab=x0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l15 lab=q[0]}
C {devices/lab_pin.sym} 20 130 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l17 lab=vss}
T {W: small load on q[0]} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l18 lab=y0}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l21 lab=vdd}
T {W: precharges y0 within the low phase} 470 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l22 lab=y0}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l23 lab=x0}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l24 lab=e0}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l25 lab=vss}
T {W: discharges y0 fast to keep the sag on n0 short} 470 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l26 lab=e0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l27 lab=in}
C {devices/lab_pin.sym} 420 130 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l29 lab=vss}
T {matches M5} 470 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l30 lab=n0}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l31 lab=y0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l33 lab=vdd}
T {W: restores n0 once y0 has fallen} 870 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l34 lab=n0}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l35 lab=in}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l36 lab=f0}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l37 lab=vss}
T {W: weak so that n0 sags under 0.4 V while y0 falls} 870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l38 lab=f0}
C {devices/lab_pin.sym} 780 100 0 0 {name=l39 lab=y0}
C {devices/lab_pin.sym} 820 130 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l41 lab=vss}
T {matches M8} 870 60 0 0 0.2 0.2 {}
T {FLIP-FLOP 1} 1400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l42 lab=a1}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l43 lab=n0}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l45 lab=vdd}
T {as M1} 1470 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l46 lab=x1}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l47 lab=in}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l48 lab=a1}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l49 lab=vdd}
T {as M2} 1470 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l50 lab=x1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l51 lab=n0}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l53 lab=vss}
T {as M3} 1470 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l54 lab=y1}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l55 lab=in}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l57 lab=vdd}
T {as M4} 1870 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l58 lab=y1}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l59 lab=x1}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l60 lab=e1}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l61 lab=vss}
T {as M5} 1870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l62 lab=e1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l63 lab=in}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l65 lab=vss}
T {as M6} 1870 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l66 lab=n1}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l67 lab=y1}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l69 lab=vdd}
T {as M7} 2270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l70 lab=n1}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l71 lab=in}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l72 lab=f1}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l73 lab=vss}
T {as M8} 2270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l74 lab=f1}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l75 lab=y1}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l77 lab=vss}
T {as M9} 2270 60 0 0 0.2 0.2 {}
T {STATE OUTPUTS AND LOOP INVERSION} 2800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l78 lab=q[0]}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l79 lab=n1}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l81 lab=vdd}
T {W: equal widths put the trip point below the sag on n1} 2870 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -150 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l82 lab=q[0]}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l83 lab=n1}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l85 lab=vss}
T {W: 25 fF of load, settles well within 800 ps} 2870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l86 lab=q[1]}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l87 lab=n0}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l89 lab=vdd}
T {as M19} 3270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -150 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l90 lab=q[1]}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l91 lab=n0}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l93 lab=vss}
T {as M20} 3270 -190 0 0 0.2 0.2 {}
T {FDIV DRIVER} 3600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l94 lab=g}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l95 lab=n0}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l97 lab=vdd}
T {W: fan-out 3 into M25 and M26} 3670 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -150 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l98 lab=g}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l99 lab=n0}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l101 lab=vss}
T {W: fan-out 3 into M25 and M26} 3670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=M25 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l102 lab=fdiv}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l103 lab=g}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l105 lab=vdd}
T {W: 53 ps rise into 25 fF} 4070 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -150 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l106 lab=fdiv}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l107 lab=g}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l109 lab=vss}
T {W: 49 ps fall into 25 fF} 4070 -190 0 0 0.2 0.2 {}
