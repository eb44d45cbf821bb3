v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=l1 lab=in_p}
C {devices/ipin.sym} -600 -340 0 0 {name=l2 lab=in_n}
C {devices/ipin.sym} -600 -280 0 0 {name=l3 lab=ibias}
C {devices/opin.sym} -600 -220 0 0 {name=l4 lab=out}
C {devices/iopin.sym} -600 -160 0 0 {name=l5 lab=vdd}
C {devices/iopin.sym} -600 -100 0 0 {name=l6 lab=vss}
T {AC COUPLING} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l8 lab=in_p}
T {55 fF: 90% of the input reaches the gates} -330 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l10 lab=in_n}
T {matches C1} -330 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=M0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l11 lab=ibias}
C {devices/lab_pin.sym} -420 100 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} -380 130 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -380 100 0 1 {name=l14 lab=vss}
T {terminates ibias, not mirrored} -330 60 0 0 0.2 0.2 {}
T {SELF-BIASED INVERTERS} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=R1 w=0.5u l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l16 lab=yp}
T {100 kohm: 5 ns against C1} 270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -400 0 0 {name=R2 w=0.5u l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l17 lab=xn}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l18 lab=yn}
T {matches R1} 670 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l19 lab=yp}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l20 lab=xp}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l22 lab=vdd}
T {W: ratio to M2 trimmed for 51% duty} 270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l23 lab=yp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l24 lab=xp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l26 lab=vss}
T {W: 5 fF of gate against C1} 270 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l27 lab=yn}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l28 lab=xn}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l30 lab=vdd}
T {matches M1} 670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l31 lab=yn}
C {devices/lab_pin.sym} 580 100 0 0 {name=l32 lab=xn}
C {devices/lab_pin.sym} 620 130 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l34 lab=vss}
T {matches M2} 670 60 0 0 0.2 0.2 {}
T {CROSSING ALIGNMENT} 1200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l35 lab=yn}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l36 lab=yp}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l38 lab=vdd}
T {W: a third of M1, aligns the crossings without latching} 1270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l39 lab=yn}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l40 lab=yp}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l42 lab=vss}
T {W: a third of M2} 1270 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l43 lab=yp}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l44 lab=yn}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l46 lab=vdd}
T {matches M5} 1670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l47 lab=yp}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l48 lab=yn}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l50 lab=vss}
T {matches M6} 1670 60 0 0 0.2 0.2 {}
T {OUTPUT} 2200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l51 lab=z}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l52 lab=yn}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l54 lab=vdd}
T {W: sharpens the edge for M13} 2270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l55 lab=z}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l56 lab=yn}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l58 lab=vss}
T {W: sharpens the edge for M14} 2270 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -150 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l59 lab=zd}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l60 lab=yp}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l62 lab=vdd}
T {dummy: loads yp like M9 loads yn} 2670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l63 lab=zd}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l64 lab=yp}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l66 lab=vss}
T {dummy: matches M10} 2670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l68 lab=z}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l70 lab=vdd}
T {W: 60 ps rise into the counter and 10 fF} 3070 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l72 lab=z}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l74 lab=vss}
T {W: 50 ps fall into the counter and 10 fF} 3070 60 0 0 0.2 0.2 {}
