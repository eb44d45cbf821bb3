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
C {devices/lab_pin.sym} 20 870 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} -20 900 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 930 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l12 lab=vss}
T {W: 20 uA at 10 uA/um, mirror unit} 45 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mtpre l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l13 lab=tpre}
C {devices/lab_pin.sym} 280 900 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 320 930 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l16 lab=vss}
T {W: 400 uA, 20 units} 345 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=Mtfront l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l17 lab=tfront}
C {devices/lab_pin.sym} 580 900 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 620 930 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l20 lab=vss}
T {W: 200 uA, 10 units} 645 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mtmaster l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l21 lab=tmaster}
C {devices/lab_pin.sym} 880 900 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 920 930 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=l24 lab=vss}
T {W: 200 uA, 10 units} 945 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mtslave l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l25 lab=tslave}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l28 lab=vss}
T {W: 300 uA, 15 units} 1245 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=Mtgate l=0.5u w=76u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l29 lab=tgate}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l32 lab=vss}
T {W: 760 uA, 38 units} 1545 850 0 0 0.2 0.2 {}
T {Tails share the unit density of Mdiode, so every ratio is a finger count.} 1800 860 0 0 0.2 0.2 {}
T {CLOCK PREAMP} 0 -250 0 0 0.4 0.4 {}
T {The latches run from this 0.6 V copy of the clock because the 0.2 V peak input leaves them half open.} 0 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=Rpre1 w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l34 lab=kp}
T {R: 1.5k, 0.6 V at 400 uA} 45 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 -120 0 0 {name=Rpre2 w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l36 lab=kn}
T {R: 1.5k, 0.6 V at 400 uA} 245 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpre1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l37 lab=kn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l38 lab=clk_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l39 lab=tpre}
C {devices/lab_pin.sym} 20 0 0 1 {name=l40 lab=vss}
T {W: switches 400 uA on 0.4 V diff} 45 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mpre2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l41 lab=kp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l42 lab=clk_n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l43 lab=tpre}
C {devices/lab_pin.sym} 220 0 0 1 {name=l44 lab=vss}
T {W: switches 400 uA on 0.4 V diff} 245 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -120 0 0 {name=Cwkp model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l45 lab=kp}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l46 lab=vss}
T {three latches} 445 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 -120 0 0 {name=Cwkn model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l47 lab=kn}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l48 lab=vss}
T {three latches} 545 -170 0 0 0.2 0.2 {}
T {en is compared with vref here, so its CMOS edge has one threshold and no inverter skew.} 1000 -500 0 0 0.2 0.2 {}
T {This latch is an extra stage ahead of the flip-flop: a capture close to the rising edge gets a half period to settle before the master closes.} 1000 -470 0 0 0.2 0.2 {}
T {FRONT LATCH} 1000 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1020 -200 0 0 {name=Rf1 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l50 lab=fp}
T {R: 2k, 0.4 V at 200 uA} 1045 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -200 0 0 {name=Rf2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l52 lab=fn}
T {R: 2k, 0.4 V at 200 uA} 1445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=Mfd1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l53 lab=fn}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l55 lab=ft}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l56 lab=vss}
T {W: en against vref, small load} 1045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=Mfd2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l57 lab=fp}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l58 lab=vref}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l59 lab=ft}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l60 lab=vss}
T {W: en against vref, small load} 1245 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=Mfx1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l61 lab=fn}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l62 lab=fp}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l63 lab=fh}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l64 lab=vss}
T {W: hold gain above 1 at 100 uA} 1445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -60 0 0 {name=Mfx2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l65 lab=fp}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l66 lab=fn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l67 lab=fh}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l68 lab=vss}
T {W: hold gain above 1 at 100 uA} 1645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=Mfc1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l69 lab=ft}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l70 lab=kn}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l71 lab=tfront}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l72 lab=vss}
T {W: full steer on 0.6 V clock} 1145 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=Mfc2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l73 lab=fh}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l74 lab=kp}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l75 lab=tfront}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l76 lab=vss}
T {W: full steer on 0.6 V clock} 1545 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 -150 0 0 {name=Rref1 w=0.5e-6 l=5.64e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -180 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l78 lab=vref}
T {R: 17k, vref 0.86 V at 20 uA} 1925 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 50 0 0 {name=Rref2 w=0.5e-6 l=14.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 20 0 1 {name=l79 lab=vref}
C {devices/lab_pin.sym} 1900 80 0 1 {name=l80 lab=vss}
T {R: 43k} 1925 0 0 0 0.2 0.2 {}
T {MASTER} 2300 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2320 -200 0 0 {name=Rm1 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l82 lab=mp}
T {R: 2k, 0.4 V at 200 uA} 2345 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 -200 0 0 {name=Rm2 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l84 lab=mn}
T {R: 2k, 0.4 V at 200 uA} 2745 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -60 0 0 {name=Mmd1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l85 lab=mn}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l86 lab=fp}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l87 lab=mt}
C {devices/lab_pin.sym} 2320 -60 0 1 {name=l88 lab=vss}
T {W: CML input, small load} 2345 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -60 0 0 {name=Mmd2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l89 lab=mp}
C {devices/lab_pin.sym} 2480 -60 0 0 {name=l90 lab=fn}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l91 lab=mt}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l92 lab=vss}
T {W: CML input, small load} 2545 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -60 0 0 {name=Mmx1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -90 0 1 {name=l93 lab=mn}
C {devices/lab_pin.sym} 2680 -60 0 0 {name=l94 lab=mp}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l95 lab=mh}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l96 lab=vss}
T {W: hold gain above 1 at 100 uA} 2745 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -60 0 0 {name=Mmx2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -90 0 1 {name=l97 lab=mp}
C {devices/lab_pin.sym} 2880 -60 0 0 {name=l98 lab=mn}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l99 lab=mh}
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l100 lab=vss}
T {W: hold gain above 1 at 100 uA} 2945 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=Mmc1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l101 lab=mt}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l102 lab=kp}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l103 lab=tmaster}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l104 lab=vss}
T {W: full steer on 0.6 V clock} 2445 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=Mmc2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l105 lab=mh}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l106 lab=kn}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l107 lab=tmaster}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l108 lab=vss}
T {W: full steer on 0.6 V clock} 2845 70 0 0 0.2 0.2 {}
T {SLAVE} 3400 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 3420 -200 0 0 {name=Rs1 w=0.5e-6 l=4.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l110 lab=qp}
T {R: 2.67k, 0.8 V swing keeps Mqn off} 3445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3820 -200 0 0 {name=Rs2 w=0.5e-6 l=4.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l112 lab=qn}
T {R: 2.67k, 0.8 V swing keeps Mqn off} 3845 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -60 0 0 {name=Msd1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -90 0 1 {name=l113 lab=qn}
C {devices/lab_pin.sym} 3380 -60 0 0 {name=l114 lab=mp}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l115 lab=st}
C {devices/lab_pin.sym} 3420 -60 0 1 {name=l116 lab=vss}
T {W: drives 10u Mqp in 40 ps} 3445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=Msd2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -90 0 1 {name=l117 lab=qp}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l118 lab=mn}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l119 lab=st}
C {devices/lab_pin.sym} 3620 -60 0 1 {name=l120 lab=vss}
T {W: drives 10u Mqp in 40 ps} 3645 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -60 0 0 {name=Msx1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -90 0 1 {name=l121 lab=qn}
C {devices/lab_pin.sym} 3780 -60 0 0 {name=l122 lab=qp}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l123 lab=sh}
C {devices/lab_pin.sym} 3820 -60 0 1 {name=l124 lab=vss}
T {W: hold gain above 1 at 150 uA} 3845 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -60 0 0 {name=Msx2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -90 0 1 {name=l125 lab=qp}
C {devices/lab_pin.sym} 3980 -60 0 0 {name=l126 lab=qn}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l127 lab=sh}
C {devices/lab_pin.sym} 4020 -60 0 1 {name=l128 lab=vss}
T {W: hold gain above 1 at 150 uA} 4045 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 120 0 0 {name=Msc1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 90 0 1 {name=l129 lab=st}
C {devices/lab_pin.sym} 3480 120 0 0 {name=l130 lab=kn}
C {devices/lab_pin.sym} 3520 150 0 1 {name=l131 lab=tslave}
C {devices/lab_pin.sym} 3520 120 0 1 {name=l132 lab=vss}
T {W: full steer on 0.6 V clock} 3545 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 120 0 0 {name=Msc2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 90 0 1 {name=l133 lab=sh}
C {devices/lab_pin.sym} 3880 120 0 0 {name=l134 lab=kp}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l135 lab=tslave}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l136 lab=vss}
T {W: full steer on 0.6 V clock} 3945 70 0 0 0.2 0.2 {}
T {GATE} 4600 -250 0 0 0.4 0.4 {}
T {Rdly1 and Rdly2 delay the gate clock by about 20 ps, so q settles inside the low phase the gate sees.} 4600 -210 0 0 0.2 0.2 {}
T {Mqn is small on purpose: disabled, it starves the tail and g rests near the low level of a running clock.} 4600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4620 -120 0 0 {name=Rg1 w=2e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4620 -150 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 4620 -90 0 1 {name=l138 lab=g_p}
T {R: 400, 0.3 V at 760 uA} 4645 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 -120 0 0 {name=Rg2 w=2e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 4820 -90 0 1 {name=l140 lab=g_n}
T {R: 400, 0.3 V at 760 uA} 4845 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5020 -120 0 0 {name=Rdly1 w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5020 -150 0 1 {name=l141 lab=clk_p}
C {devices/lab_pin.sym} 5020 -90 0 1 {name=l142 lab=cdp}
T {R: 1.5k into 16u gate} 5045 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5120 -120 0 0 {name=Rdly2 w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5120 -150 0 1 {name=l143 lab=clk_n}
C {devices/lab_pin.sym} 5120 -90 0 1 {name=l144 lab=cdn}
T {R: 1.5k into 16u gate} 5145 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 40 0 0 {name=Mck1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 10 0 1 {name=l145 lab=g_n}
C {devices/lab_pin.sym} 4580 40 0 0 {name=l146 lab=cdp}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l147 lab=aq}
C {devices/lab_pin.sym} 4620 40 0 1 {name=l148 lab=vss}
T {W: 760 uA at Vov 0.2 on the delayed clock} 4645 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 40 0 0 {name=Mck2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 10 0 1 {name=l149 lab=g_p}
C {devices/lab_pin.sym} 4780 40 0 0 {name=l150 lab=cdn}
C {devices/lab_pin.sym} 4820 70 0 1 {name=l151 lab=aq}
C {devices/lab_pin.sym} 4820 40 0 1 {name=l152 lab=vss}
T {W: 760 uA at Vov 0.2 on the delayed clock} 4845 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 220 0 0 {name=Mqp l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 190 0 1 {name=l153 lab=aq}
C {devices/lab_pin.sym} 4680 220 0 0 {name=l154 lab=qp}
C {devices/lab_pin.sym} 4720 250 0 1 {name=l155 lab=tgate}
C {devices/lab_pin.sym} 4720 220 0 1 {name=l156 lab=vss}
T {W: 760 uA switch, small drop} 4745 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 220 0 0 {name=Mqn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 190 0 1 {name=l157 lab=g_p}
C {devices/lab_pin.sym} 4980 220 0 0 {name=l158 lab=qn}
C {devices/lab_pin.sym} 5020 250 0 1 {name=l159 lab=tgate}
C {devices/lab_pin.sym} 5020 220 0 1 {name=l160 lab=vss}
T {W: starves the tail at rest, leaks little enabled} 5045 170 0 0 0.2 0.2 {}
