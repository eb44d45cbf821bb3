v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=l1 lab=in_p}
C {devices/ipin.sym} -600 -340 0 0 {name=l2 lab=in_n}
C {devices/ipin.sym} -600 -280 0 0 {name=l3 lab=ibias}
C {devices/opin.sym} -600 -220 0 0 {name=l4 lab=out_p}
C {devices/opin.sym} -600 -160 0 0 {name=l5 lab=out_n}
C {devices/iopin.sym} -600 -100 0 0 {name=l6 lab=vdd}
C {devices/iopin.sym} -600 -40 0 0 {name=l7 lab=vss}
T {CLOCK BIAS AND COUPLING} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=M0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 1 {name=l8 lab=ibias}
C {devices/lab_pin.sym} -420 400 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} -380 430 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -380 400 0 1 {name=l11 lab=vss}
T {W: 20 uA, reference for the clock devices} -330 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l12 lab=ckp}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l13 lab=in_p}
T {150 fF: 83% of the input reaches the clock gates} -330 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l14 lab=ckn}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l15 lab=in_n}
T {matches C1} -330 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l16 lab=ckp}
C {devices/lab_pin.sym} -400 30 0 0 {name=l17 lab=ibias}
T {15 kohm: 2 ns against 150 fF} -330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=R2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 170 0 0 {name=l18 lab=ckn}
C {devices/lab_pin.sym} -400 230 0 0 {name=l19 lab=ibias}
T {matches R1} -330 160 0 0 0.2 0.2 {}
T {MASTER LATCH} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R3 w=2u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l21 lab=mp}
T {1.33 kohm: 0.48 V swing at the 0.45 mA peak} 270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R4 w=2u l=10.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l23 lab=mn}
T {1% long so the divider leaves the balanced state at power-up} 670 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l24 lab=mn}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l25 lab=out_n}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l26 lab=mt}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l27 lab=vss}
T {W: switches fully on 0.4 V} 270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l28 lab=mp}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l29 lab=out_p}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l30 lab=mt}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l31 lab=vss}
T {matches M1} 670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l32 lab=mn}
C {devices/lab_pin.sym} 180 100 0 0 {name=l33 lab=mp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l34 lab=mh}
C {devices/lab_pin.sym} 220 100 0 1 {name=l35 lab=vss}
T {W: hold gain above 1 at ss} 270 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l36 lab=mp}
C {devices/lab_pin.sym} 580 100 0 0 {name=l37 lab=mn}
C {devices/lab_pin.sym} 620 130 0 1 {name=l38 lab=mh}
C {devices/lab_pin.sym} 620 100 0 1 {name=l39 lab=vss}
T {matches M3} 670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 1 {name=l40 lab=mt}
C {devices/lab_pin.sym} 180 350 0 0 {name=l41 lab=ckp}
C {devices/lab_pin.sym} 220 380 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 220 350 0 1 {name=l43 lab=vss}
T {W: 120 uA at rest, 0.45 mA at the clock peak} 270 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l44 lab=mh}
C {devices/lab_pin.sym} 580 350 0 0 {name=l45 lab=ckn}
C {devices/lab_pin.sym} 620 380 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 620 350 0 1 {name=l47 lab=vss}
T {matches M5} 670 310 0 0 0.2 0.2 {}
T {SLAVE LATCH} 1200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R5 w=2u l=4.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l49 lab=out_p}
T {650 ohm: 0.42 V swing into 60 fF at 5.3 GHz} 1270 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=R6 w=2u l=4.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l51 lab=out_n}
T {matches R5} 1670 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M7 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l52 lab=out_n}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l53 lab=mp}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l54 lab=st}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l55 lab=vss}
T {W: switches 1 mA on the master swing} 1270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -150 0 0 {name=M8 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l56 lab=out_p}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l57 lab=mn}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l58 lab=st}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l59 lab=vss}
T {matches M7} 1670 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M9 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l60 lab=out_n}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l61 lab=out_p}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l62 lab=sh}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l63 lab=vss}
T {W: hold gain above 1 at ss} 1270 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M10 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l64 lab=out_p}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l65 lab=out_n}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l66 lab=sh}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l67 lab=vss}
T {matches M9} 1670 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=M11 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l68 lab=st}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l69 lab=ckn}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l71 lab=vss}
T {W: 240 uA at rest, 1 mA at the clock peak} 1270 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 350 0 0 {name=M12 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l72 lab=sh}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l73 lab=ckp}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l75 lab=vss}
T {matches M11} 1670 310 0 0 0.2 0.2 {}
