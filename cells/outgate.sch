v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -400 -540 0 0 {name=p2 lab=clk_n}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -420 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=g_p}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=g_n}
C {devices/iopin.sym} -400 -240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p8 lab=vss}
T {BIAS} 0 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mdiode l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 900 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l4 lab=vss}
T {W: 20 uA at 10 uA/um, mirror unit} 45 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mtpa l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l5 lab=tpa}
C {devices/lab_pin.sym} 280 900 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 930 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l8 lab=vss}
T {W: 800 uA, 40 units} 345 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Mtpre l=0.5u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l9 lab=tpre}
C {devices/lab_pin.sym} 580 900 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 620 930 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l12 lab=vss}
T {W: 1.6 mA, 80 units} 645 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mtcomp l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l13 lab=tcomp}
C {devices/lab_pin.sym} 880 900 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 920 930 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l16 lab=vss}
T {W: 200 uA, 10 units} 945 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mtmaster l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l17 lab=tmaster}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l20 lab=vss}
T {W: 400 uA, 20 units} 1245 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=Mtrelay l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l21 lab=trelay}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l24 lab=vss}
T {W: 400 uA, 20 units} 1545 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=Mtretime l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l25 lab=tretime}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l28 lab=vss}
T {W: 400 uA, 20 units} 1845 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=Mtslave l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l29 lab=tslave}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l32 lab=vss}
T {W: 800 uA, 40 units} 2145 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=Mtgate l=0.5u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l33 lab=tgate}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l36 lab=vss}
T {W: 1.6 mA, 80 units} 2445 850 0 0 0.2 0.2 {}
T {Tails share the unit density of Mdiode, so every ratio is a finger count.} 2100 860 0 0 0.2 0.2 {}
T {CLOCK PREAMP} 0 -250 0 0 0.4 0.4 {}
T {kp and kn clock the four latches and the gate alike, so q moves only after the gate has seen its clock fall.} 0 -210 0 0 0.2 0.2 {}
T {Two stages square the divider output, so every clock pair switches fully at the slow corners too.} 0 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 -320 0 0 {name=Rpa1 w=2e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -220 -350 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -220 -290 0 1 {name=l38 lab=jp}
T {R: 500, 0.4 V at 800 uA, 20 ps into the second stage} -195 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -20 -320 0 0 {name=Rpa2 w=2e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -20 -350 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 -290 0 1 {name=l40 lab=jn}
T {R: 500, 0.4 V at 800 uA, 20 ps into the second stage} 5 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -200 0 0 {name=Mpa1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 1 {name=l41 lab=jn}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l42 lab=clk_p}
C {devices/lab_pin.sym} -200 -170 0 1 {name=l43 lab=tpa}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l44 lab=vss}
T {W: gain 2 on the divider output, light load on it} -175 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=Mpa2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l45 lab=jp}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l46 lab=clk_n}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l47 lab=tpa}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l48 lab=vss}
T {W: gain 2 on the divider output, light load on it} 25 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=Rpre1 w=2e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l50 lab=kp}
T {R: 375, 0.6 V at 1.6 mA} 45 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -120 0 0 {name=Rpre2 w=2e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l52 lab=kn}
T {R: 375, 0.6 V at 1.6 mA} 245 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpre1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l53 lab=kn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l54 lab=jp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l55 lab=tpre}
C {devices/lab_pin.sym} 20 0 0 1 {name=l56 lab=vss}
T {W: full steer of 1.6 mA on 0.4 V} 45 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mpre2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l57 lab=kp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l58 lab=jn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l59 lab=tpre}
C {devices/lab_pin.sym} 220 0 0 1 {name=l60 lab=vss}
T {W: full steer of 1.6 mA on 0.4 V} 245 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -120 0 0 {name=Cwkp model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l61 lab=kp}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l62 lab=vss}
T {four latches and the gate} 445 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 -120 0 0 {name=Cwkn model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l63 lab=kn}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l64 lab=vss}
T {four latches and the gate} 545 -170 0 0 0.2 0.2 {}
T {EN COMPARATOR} 1000 -560 0 0 0.4 0.4 {}
T {en is compared with vref here, so its CMOS edge has one threshold and no inverter skew.} 1000 -520 0 0 0.2 0.2 {}
T {The master then sees CML levels like the other latches, and its clock pair steers as theirs do.} 1000 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -420 0 0 {name=Rc1 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l66 lab=lp}
T {R: 2k, 0.4 V at 200 uA} 1045 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -420 0 0 {name=Rc2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l68 lab=ln}
T {R: 2k, 0.4 V at 200 uA} 1445 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -340 0 0 {name=Mcd1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l69 lab=ln}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l71 lab=tcomp}
C {devices/lab_pin.sym} 1120 -340 0 1 {name=l72 lab=vss}
T {W: en against vref, small load} 1145 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=Mcd2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l73 lab=lp}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l74 lab=vref}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l75 lab=tcomp}
C {devices/lab_pin.sym} 1320 -340 0 1 {name=l76 lab=vss}
T {W: en against vref, small load} 1345 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 -150 0 0 {name=Rref1 w=0.5e-6 l=5.64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -180 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l78 lab=vref}
T {R: 17k, vref 0.86 V at 20 uA} 1925 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 50 0 0 {name=Rref2 w=0.5e-6 l=14.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 20 0 1 {name=l79 lab=vref}
C {devices/lab_pin.sym} 1900 80 0 1 {name=l80 lab=vss}
T {R: 43k} 1925 0 0 0 0.2 0.2 {}
T {MASTER} 1000 -300 0 0 0.4 0.4 {}
T {Three latches ahead of the slave give a capture near the falling edge three half periods to resolve before the slave closes.} 1000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=Rm1 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l82 lab=mp}
T {R: 1k, 0.4 V at 400 uA} 1045 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -200 0 0 {name=Rm2 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l84 lab=mn}
T {R: 1k, 0.4 V at 400 uA} 1445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=Mmd1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l85 lab=mn}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l86 lab=lp}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l87 lab=mt}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l88 lab=vss}
T {W: steers 400 uA on 0.4 V at 50 uA/um, so the tail keeps 0.25 V at ss} 1045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=Mmd2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l89 lab=mp}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l90 lab=ln}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l91 lab=mt}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l92 lab=vss}
T {W: steers 400 uA on 0.4 V at 50 uA/um, so the tail keeps 0.25 V at ss} 1245 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=Mmx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l93 lab=mn}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l94 lab=mp}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l95 lab=mh}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l96 lab=vss}
T {W: hold gain near 2.5 at 200 uA} 1445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=Mmx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l97 lab=mp}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l98 lab=mn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l99 lab=mh}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l100 lab=vss}
T {W: hold gain near 2.5 at 200 uA} 1645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=Mmc1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l101 lab=mt}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l102 lab=kp}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l103 lab=tmaster}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l104 lab=vss}
T {W: full steer of 400 uA on a 0.3 V clock} 1145 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=Mmc2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l105 lab=mh}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l106 lab=kn}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l107 lab=tmaster}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l108 lab=vss}
T {W: full steer of 400 uA on a 0.3 V clock} 1545 70 0 0 0.2 0.2 {}
T {RELAY} 6000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 6020 -200 0 0 {name=Rr1 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6020 -230 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 6020 -170 0 1 {name=l110 lab=rp}
T {R: 1k, 0.4 V at 400 uA} 6045 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6420 -200 0 0 {name=Rr2 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 6420 -230 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 6420 -170 0 1 {name=l112 lab=rn}
T {R: 1k, 0.4 V at 400 uA} 6445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -60 0 0 {name=Mrd1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -90 0 1 {name=l113 lab=rn}
C {devices/lab_pin.sym} 5980 -60 0 0 {name=l114 lab=mp}
C {devices/lab_pin.sym} 6020 -30 0 1 {name=l115 lab=rt}
C {devices/lab_pin.sym} 6020 -60 0 1 {name=l116 lab=vss}
T {W: steers 400 uA on 0.4 V at 50 uA/um, so the tail keeps 0.25 V at ss} 6045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -60 0 0 {name=Mrd2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 -90 0 1 {name=l117 lab=rp}
C {devices/lab_pin.sym} 6180 -60 0 0 {name=l118 lab=mn}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=l119 lab=rt}
C {devices/lab_pin.sym} 6220 -60 0 1 {name=l120 lab=vss}
T {W: steers 400 uA on 0.4 V at 50 uA/um, so the tail keeps 0.25 V at ss} 6245 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -60 0 0 {name=Mrx1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 -90 0 1 {name=l121 lab=rn}
C {devices/lab_pin.sym} 6380 -60 0 0 {name=l122 lab=rp}
C {devices/lab_pin.sym} 6420 -30 0 1 {name=l123 lab=rh}
C {devices/lab_pin.sym} 6420 -60 0 1 {name=l124 lab=vss}
T {W: hold gain near 2.5 at 200 uA} 6445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -60 0 0 {name=Mrx2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6620 -90 0 1 {name=l125 lab=rp}
C {devices/lab_pin.sym} 6580 -60 0 0 {name=l126 lab=rn}
C {devices/lab_pin.sym} 6620 -30 0 1 {name=l127 lab=rh}
C {devices/lab_pin.sym} 6620 -60 0 1 {name=l128 lab=vss}
T {W: hold gain near 2.5 at 200 uA} 6645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 120 0 0 {name=Mrc1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6120 90 0 1 {name=l129 lab=rt}
C {devices/lab_pin.sym} 6080 120 0 0 {name=l130 lab=kn}
C {devices/lab_pin.sym} 6120 150 0 1 {name=l131 lab=trelay}
C {devices/lab_pin.sym} 6120 120 0 1 {name=l132 lab=vss}
T {W: full steer of 400 uA on a 0.3 V clock} 6145 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 120 0 0 {name=Mrc2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 90 0 1 {name=l133 lab=rh}
C {devices/lab_pin.sym} 6480 120 0 0 {name=l134 lab=kp}
C {devices/lab_pin.sym} 6520 150 0 1 {name=l135 lab=trelay}
C {devices/lab_pin.sym} 6520 120 0 1 {name=l136 lab=vss}
T {W: full steer of 400 uA on a 0.3 V clock} 6545 70 0 0 0.2 0.2 {}
T {RETIME} 7000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 7020 -200 0 0 {name=Ru1 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7020 -230 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 7020 -170 0 1 {name=l138 lab=up}
T {R: 1k, 0.4 V at 400 uA} 7045 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7420 -200 0 0 {name=Ru2 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7420 -230 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 7420 -170 0 1 {name=l140 lab=un}
T {R: 1k, 0.4 V at 400 uA} 7445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -60 0 0 {name=Mud1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7020 -90 0 1 {name=l141 lab=un}
C {devices/lab_pin.sym} 6980 -60 0 0 {name=l142 lab=rp}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l143 lab=ut}
C {devices/lab_pin.sym} 7020 -60 0 1 {name=l144 lab=vss}
T {W: steers 400 uA on 0.4 V at 50 uA/um, so the tail keeps 0.25 V at ss} 7045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -60 0 0 {name=Mud2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7220 -90 0 1 {name=l145 lab=up}
C {devices/lab_pin.sym} 7180 -60 0 0 {name=l146 lab=rn}
C {devices/lab_pin.sym} 7220 -30 0 1 {name=l147 lab=ut}
C {devices/lab_pin.sym} 7220 -60 0 1 {name=l148 lab=vss}
T {W: steers 400 uA on 0.4 V at 50 uA/um, so the tail keeps 0.25 V at ss} 7245 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -60 0 0 {name=Mux1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7420 -90 0 1 {name=l149 lab=un}
C {devices/lab_pin.sym} 7380 -60 0 0 {name=l150 lab=up}
C {devices/lab_pin.sym} 7420 -30 0 1 {name=l151 lab=uh}
C {devices/lab_pin.sym} 7420 -60 0 1 {name=l152 lab=vss}
T {W: hold gain near 2.5 at 200 uA} 7445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -60 0 0 {name=Mux2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7620 -90 0 1 {name=l153 lab=up}
C {devices/lab_pin.sym} 7580 -60 0 0 {name=l154 lab=un}
C {devices/lab_pin.sym} 7620 -30 0 1 {name=l155 lab=uh}
C {devices/lab_pin.sym} 7620 -60 0 1 {name=l156 lab=vss}
T {W: hold gain near 2.5 at 200 uA} 7645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 120 0 0 {name=Muc1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7120 90 0 1 {name=l157 lab=ut}
C {devices/lab_pin.sym} 7080 120 0 0 {name=l158 lab=kp}
C {devices/lab_pin.sym} 7120 150 0 1 {name=l159 lab=tretime}
C {devices/lab_pin.sym} 7120 120 0 1 {name=l160 lab=vss}
T {W: full steer of 400 uA on a 0.3 V clock} 7145 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 120 0 0 {name=Muc2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7520 90 0 1 {name=l161 lab=uh}
C {devices/lab_pin.sym} 7480 120 0 0 {name=l162 lab=kn}
C {devices/lab_pin.sym} 7520 150 0 1 {name=l163 lab=tretime}
C {devices/lab_pin.sym} 7520 120 0 1 {name=l164 lab=vss}
T {W: full steer of 400 uA on a 0.3 V clock} 7545 70 0 0 0.2 0.2 {}
T {SLAVE} 3400 -300 0 0 0.4 0.4 {}
T {q may move only while the gate clock is low, and must settle within that half period.} 3400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3420 -200 0 0 {name=Rs1 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l166 lab=qp}
T {R: 1k, 0.8 V at 800 uA, so Mqn stays off while the clock crosses} 3445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3820 -200 0 0 {name=Rs2 w=1e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l168 lab=qn}
T {R: 1k, 0.8 V at 800 uA, so Mqn stays off while the clock crosses} 3845 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -60 0 0 {name=Msd1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -90 0 1 {name=l169 lab=qn}
C {devices/lab_pin.sym} 3380 -60 0 0 {name=l170 lab=up}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l171 lab=st}
C {devices/lab_pin.sym} 3420 -60 0 1 {name=l172 lab=vss}
T {W: steers 800 uA on 0.4 V at 67 uA/um} 3445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=Msd2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -90 0 1 {name=l173 lab=qp}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l174 lab=un}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l175 lab=st}
C {devices/lab_pin.sym} 3620 -60 0 1 {name=l176 lab=vss}
T {W: steers 800 uA on 0.4 V at 67 uA/um} 3645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -60 0 0 {name=Msx1 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -90 0 1 {name=l177 lab=qn}
C {devices/lab_pin.sym} 3780 -60 0 0 {name=l178 lab=qp}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l179 lab=sh}
C {devices/lab_pin.sym} 3820 -60 0 1 {name=l180 lab=vss}
T {W: hold gain near 2.5 at 400 uA} 3845 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -60 0 0 {name=Msx2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -90 0 1 {name=l181 lab=qp}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l182 lab=qn}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l183 lab=sh}
C {devices/lab_pin.sym} 4020 -60 0 1 {name=l184 lab=vss}
T {W: hold gain near 2.5 at 400 uA} 4045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 120 0 0 {name=Msc1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l185 lab=st}
C {devices/lab_pin.sym} 3480 120 0 0 {name=l186 lab=kn}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l187 lab=tslave}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l188 lab=vss}
T {W: full steer of 800 uA on a 0.3 V clock} 3545 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 120 0 0 {name=Msc2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 90 0 1 {name=l189 lab=sh}
C {devices/lab_pin.sym} 3880 120 0 0 {name=l190 lab=kp}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l191 lab=tslave}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l192 lab=vss}
T {W: full steer of 800 uA on a 0.3 V clock} 3945 70 0 0 0.2 0.2 {}
T {GATE} 4600 -250 0 0 0.4 0.4 {}
T {While the clock is low, g_p takes the whole tail through Mck2 or Mqn alike, so q may move anywhere in that phase.} 4600 -210 0 0 0.2 0.2 {}
T {Both clock devices share aq, so the two clock phases see the same stack. Mqd matches the drain load of Mqn on g_p.} 4600 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 -120 0 0 {name=Rg1 w=3e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4620 -150 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 4620 -90 0 1 {name=l194 lab=g_p}
T {R: 250, 0.4 V at 1.6 mA, 30 ps into the buffer pair} 4645 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 -120 0 0 {name=Rg2 w=3e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 4820 -90 0 1 {name=l196 lab=g_n}
T {R: 250, 0.4 V at 1.6 mA, 30 ps into the buffer pair} 4845 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 40 0 0 {name=Mck1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 10 0 1 {name=l197 lab=g_n}
C {devices/lab_pin.sym} 4580 40 0 0 {name=l198 lab=kp}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l199 lab=aq}
C {devices/lab_pin.sym} 4620 40 0 1 {name=l200 lab=vss}
T {W: full steer of 1.6 mA on 0.3 V clock} 4645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 40 0 0 {name=Mck2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 10 0 1 {name=l201 lab=g_p}
C {devices/lab_pin.sym} 4780 40 0 0 {name=l202 lab=kn}
C {devices/lab_pin.sym} 4820 70 0 1 {name=l203 lab=aq}
C {devices/lab_pin.sym} 4820 40 0 1 {name=l204 lab=vss}
T {W: full steer of 1.6 mA on 0.3 V clock} 4845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 220 0 0 {name=Mqp l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 190 0 1 {name=l205 lab=aq}
C {devices/lab_pin.sym} 4680 220 0 0 {name=l206 lab=qp}
C {devices/lab_pin.sym} 4720 250 0 1 {name=l207 lab=tgate}
C {devices/lab_pin.sym} 4720 220 0 1 {name=l208 lab=vss}
T {W: 1.6 mA switch, light load on the slave} 4745 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 220 0 0 {name=Mqn l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 190 0 1 {name=l209 lab=g_p}
C {devices/lab_pin.sym} 4980 220 0 0 {name=l210 lab=qn}
C {devices/lab_pin.sym} 5020 250 0 1 {name=l211 lab=tgate}
C {devices/lab_pin.sym} 5020 220 0 1 {name=l212 lab=vss}
T {W: same as Mqp, so disabled g_p sits at the running low level} 5045 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 220 0 0 {name=Mqd l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5320 190 0 1 {name=l213 lab=g_n}
C {devices/lab_pin.sym} 5280 220 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 5320 250 0 1 {name=l215 lab=tgate}
C {devices/lab_pin.sym} 5320 220 0 1 {name=l216 lab=vss}
T {W: same as Mqn, held off} 5345 170 0 0 0.2 0.2 {}
