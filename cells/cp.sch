v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=icp[4:0]}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=force[1:0]}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -600 280 0 0 {name=p8 lab=vmid}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=vc1}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=vss}
T {BIAS} -100 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RN w=1u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 0 330 0 0 {name=l14 lab=vbn}
T {8.3 kohm: 0.18 V across the sinks} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l15 lab=vbn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l17 lab=nref}
C {devices/lab_pin.sym} 20 600 0 1 {name=l18 lab=vss}
T {5 units, as the leg cascodes} 80 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN0 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l19 lab=nref}
C {devices/lab_pin.sym} -20 800 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l22 lab=vss}
T {20 uA as 5 units of 4 uA} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN3 l=0.5u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 320 630 0 1 {name=l25 lab=npref}
C {devices/lab_pin.sym} 320 600 0 1 {name=l26 lab=vss}
T {5 cascode units} 380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN2 l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l27 lab=npref}
C {devices/lab_pin.sym} 280 800 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 320 830 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l30 lab=vss}
T {20 uA to the PMOS reference} 380 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MP0 l=2u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l31 lab=pref}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l34 lab=vdd}
T {20 uA as 5 source units} 380 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MP1 l=0.5u w=30u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l36 lab=vcp}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l37 lab=pref}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l38 lab=vdd}
T {5 units, as the leg cascodes} 380 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RP w=1u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l40 lab=vcp}
T {5.8 kohm: 0.18 V across the sources} 360 -290 0 0 0.2 0.2 {}
T {CURRENT LEGS} 700 -1000 0 0 0.4 0.4 {}
T {Leg k is 2^k units of 4 uA. The code switch sits under the cascode, where its gate sees the full rail and it drops only a few mV.} 700 -950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNS0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l41 lab=ns0}
C {devices/lab_pin.sym} 780 800 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 820 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l44 lab=vss}
T {4 uA, unit at Vgs 0.38 V} 880 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l45 lab=nc0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=icp[0]}
C {devices/lab_pin.sym} 820 630 0 1 {name=l47 lab=ns0}
C {devices/lab_pin.sym} 820 600 0 1 {name=l48 lab=vss}
T {code switch, 4 mV} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNC0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l49 lab=xn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 820 430 0 1 {name=l51 lab=nc0}
C {devices/lab_pin.sym} 820 400 0 1 {name=l52 lab=vss}
T {cascode, W/L 4 per unit} 880 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MPS0 l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l53 lab=ps0}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l56 lab=vdd}
T {4 uA, unit at Vsg 0.52 V} 880 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPK0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l57 lab=pc0}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l58 lab=icp_b0}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l59 lab=ps0}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l60 lab=vdd}
T {code switch, 4 mV} 880 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPC0 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l61 lab=xp}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l62 lab=vcp}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l63 lab=pc0}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l64 lab=vdd}
T {cascode, W/L 4 per unit} 880 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -150 0 0 {name=XK0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 760 -150 0 0 {name=l65 lab=icp[0]}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l66 lab=icp_b0}
T {static} 760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNS1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l67 lab=ns1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l70 lab=vss}
T {8 uA} 1280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNK1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l71 lab=nc1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l72 lab=icp[1]}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l73 lab=ns1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l74 lab=vss}
T {2 units} 1280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNC1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l75 lab=xn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l76 lab=ibias}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l77 lab=nc1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l78 lab=vss}
T {2 units} 1280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MPS1 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l79 lab=ps1}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l80 lab=vbp}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l82 lab=vdd}
T {8 uA} 1280 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPK1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l83 lab=pc1}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l84 lab=icp_b1}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l85 lab=ps1}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l86 lab=vdd}
T {2 units} 1280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPC1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l87 lab=xp}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l88 lab=vcp}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l89 lab=pc1}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l90 lab=vdd}
T {2 units} 1280 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -150 0 0 {name=XK1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1160 -150 0 0 {name=l91 lab=icp[1]}
C {devices/lab_pin.sym} 1240 -150 0 1 {name=l92 lab=icp_b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNS2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l93 lab=ns2}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l96 lab=vss}
T {16 uA} 1680 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNK2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l97 lab=nc2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l98 lab=icp[2]}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l99 lab=ns2}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l100 lab=vss}
T {4 units} 1680 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNC2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l101 lab=xn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l102 lab=ibias}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l103 lab=nc2}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l104 lab=vss}
T {4 units} 1680 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MPS2 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l105 lab=ps2}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l108 lab=vdd}
T {16 uA} 1680 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MPK2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l109 lab=pc2}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l110 lab=icp_b2}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l111 lab=ps2}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l112 lab=vdd}
T {4 units} 1680 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPC2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l113 lab=xp}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l114 lab=vcp}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l115 lab=pc2}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l116 lab=vdd}
T {4 units} 1680 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -150 0 0 {name=XK2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1560 -150 0 0 {name=l117 lab=icp[2]}
C {devices/lab_pin.sym} 1640 -150 0 1 {name=l118 lab=icp_b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNS3 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l119 lab=ns3}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l120 lab=vbn}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l122 lab=vss}
T {32 uA} 2080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNK3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l123 lab=nc3}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l124 lab=icp[3]}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l125 lab=ns3}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l126 lab=vss}
T {8 units} 2080 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNC3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l127 lab=xn}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l128 lab=ibias}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l129 lab=nc3}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l130 lab=vss}
T {8 units} 2080 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=MPS3 l=2u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l131 lab=ps3}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l132 lab=vbp}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l134 lab=vdd}
T {32 uA} 2080 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MPK3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l135 lab=pc3}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l136 lab=icp_b3}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l137 lab=ps3}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l138 lab=vdd}
T {8 units} 2080 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPC3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l139 lab=xp}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l140 lab=vcp}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l141 lab=pc3}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l142 lab=vdd}
T {8 units} 2080 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 -150 0 0 {name=XK3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1960 -150 0 0 {name=l143 lab=icp[3]}
C {devices/lab_pin.sym} 2040 -150 0 1 {name=l144 lab=icp_b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MNS4 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l145 lab=ns4}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l148 lab=vss}
T {64 uA} 2480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNK4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l149 lab=nc4}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l150 lab=icp[4]}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l151 lab=ns4}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l152 lab=vss}
T {16 units} 2480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNC4 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l153 lab=xn}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l154 lab=ibias}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l155 lab=nc4}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l156 lab=vss}
T {16 units} 2480 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MPS4 l=2u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l157 lab=ps4}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l158 lab=vbp}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l160 lab=vdd}
T {64 uA} 2480 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MPK4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l161 lab=pc4}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l162 lab=icp_b4}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l163 lab=ps4}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l164 lab=vdd}
T {16 units} 2480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPC4 l=0.5u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l165 lab=xp}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l166 lab=vcp}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l167 lab=pc4}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l168 lab=vdd}
T {16 units} 2480 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 -150 0 0 {name=XK4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2360 -150 0 0 {name=l169 lab=icp[4]}
C {devices/lab_pin.sym} 2440 -150 0 1 {name=l170 lab=icp_b4}
T {STEERING} 2900 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MPU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l171 lab=out}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l172 lab=up_out_b}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l173 lab=xp}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l174 lab=vdd}
T {48 mV at 64 uA with out at 0.8 V} 3080 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MPR l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l175 lab=rep}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l176 lab=up_rep_b}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l177 lab=xp}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l178 lab=vdd}
T {same as MPU} 3480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNU l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l180 lab=dn_out}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l181 lab=xn}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l182 lab=vss}
T {15 mV with out at 0.35 V, Cgd as MPU} 3080 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MNR l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l183 lab=rep}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l184 lab=dn_rep}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l185 lab=xn}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l186 lab=vss}
T {same as MNU} 3480 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 3100 -150 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 3040 -170 0 0 {name=l187 lab=force_source}
C {devices/lab_pin.sym} 3040 -130 0 0 {name=l188 lab=up}
C {devices/lab_pin.sym} 3160 -150 0 1 {name=l189 lab=up_out_b}
T {x2 drive: the slower the switch gate edges, the more the switching points move with vctrl} 3060 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3500 -150 0 0 {name=XU2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 3440 -170 0 0 {name=l190 lab=up_b}
C {devices/lab_pin.sym} 3440 -130 0 0 {name=l191 lab=force_source_b}
C {devices/lab_pin.sym} 3560 -150 0 1 {name=l192 lab=up_rep_b}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3100 150 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 3040 130 0 0 {name=l193 lab=dn_b}
C {devices/lab_pin.sym} 3040 170 0 0 {name=l194 lab=force_sink_b}
C {devices/lab_pin.sym} 3160 150 0 1 {name=l195 lab=dn_out}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 3500 150 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 3440 130 0 0 {name=l196 lab=force_sink}
C {devices/lab_pin.sym} 3440 170 0 0 {name=l197 lab=dn}
C {devices/lab_pin.sym} 3560 150 0 1 {name=l198 lab=dn_rep}
T {The pump lines enter on the gate input next to the output, the force lines on the other.} 2900 650 0 0 0.2 0.2 {}
T {REPLICA BUFFER} 4000 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=MR3 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l199 lab=rdiode}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l200 lab=rdiode}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l202 lab=vdd}
T {low Vsg: MR1 and MR2 keep their drain headroom with out at 0.8 V on 1.14 V} 4080 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=MR4 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l203 lab=s1}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l204 lab=rdiode}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l206 lab=vdd}
T {10 uA mirror load} 4480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MR1 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l207 lab=rdiode}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l208 lab=rep}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l209 lab=rtail}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l210 lab=vss}
T {Vgs 0.26 V: input range down to 0.35 V} 4080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MR2 l=1u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l211 lab=s1}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l212 lab=out}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l213 lab=rtail}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l214 lab=vss}
T {as MR1; out in, rep fed back to MR1} 4480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=MRT l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l215 lab=rtail}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l216 lab=vbn}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l218 lab=vss}
T {20 uA tail, 5 units} 4280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 0 0 0 {name=CR model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -30 0 0 {name=l219 lab=rep}
C {devices/lab_pin.sym} 4700 30 0 0 {name=l220 lab=vss}
T {1 pF holds rep through one-sided pulses} 4760 10 0 0 0.2 0.2 {}
T {REPLICA BUFFER, OUTPUT STAGE} 4000 650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 800 0 0 {name=MR5 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l277 lab=rep}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l278 lab=s1}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l280 lab=vdd}
T {40 uA at MR3's current density, so s1 sits at rdiode and the buffer has no systematic offset} 4080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1000 0 0 {name=MR6 l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 970 0 1 {name=l281 lab=rep}
C {devices/lab_pin.sym} 4380 1000 0 0 {name=l282 lab=vbn}
C {devices/lab_pin.sym} 4420 1030 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 4420 1000 0 1 {name=l284 lab=vss}
T {40 uA, 10 units} 4480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 800 0 0 {name=RZ w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4800 770 0 0 {name=l285 lab=s1}
C {devices/lab_pin.sym} 4800 830 0 0 {name=l286 lab=rz}
T {2 kohm, near 1/gm of MR5: moves the Miller zero out} 4860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1100 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 1070 0 0 {name=l287 lab=rz}
C {devices/lab_pin.sym} 4800 1130 0 0 {name=l288 lab=rep}
T {1 pF Miller: crossover near 30 MHz, under MR5's pole at rep} 4860 1110 0 0 0.2 0.2 {}
T {FORCE BUFFER} 5000 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -400 0 0 {name=MFC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -370 0 1 {name=l221 lab=fdiode}
C {devices/lab_pin.sym} 4980 -400 0 0 {name=l222 lab=fdiode}
C {devices/lab_pin.sym} 5020 -430 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 5020 -400 0 1 {name=l224 lab=vdd}
T {2 uA mirror load} 5080 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -400 0 0 {name=MFD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -370 0 1 {name=l225 lab=fstage}
C {devices/lab_pin.sym} 5380 -400 0 0 {name=l226 lab=fdiode}
C {devices/lab_pin.sym} 5420 -430 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 5420 -400 0 1 {name=l228 lab=vdd}
T {2 uA mirror load} 5480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MFA l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l229 lab=fdiode}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l230 lab=vfrc}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l231 lab=ftail}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l232 lab=vss}
T {2 uA, low gm keeps CF small} 5080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MFB l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -30 0 1 {name=l233 lab=fstage}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l234 lab=vmid}
C {devices/lab_pin.sym} 5420 30 0 1 {name=l235 lab=ftail}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l236 lab=vss}
T {as MFA} 5480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 400 0 0 {name=MFT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5220 370 0 1 {name=l237 lab=ftail}
C {devices/lab_pin.sym} 5180 400 0 0 {name=l238 lab=vbn}
C {devices/lab_pin.sym} 5220 430 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 5220 400 0 1 {name=l240 lab=vss}
T {4 uA tail, one unit} 5280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -400 0 0 {name=MFO l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -370 0 1 {name=l241 lab=vfrc}
C {devices/lab_pin.sym} 5780 -400 0 0 {name=l242 lab=fstage}
C {devices/lab_pin.sym} 5820 -430 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 5820 -400 0 1 {name=l244 lab=vdd}
T {40 uA, 20 x MFD} 5880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 400 0 0 {name=MFS l=2u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 370 0 1 {name=l245 lab=vfrc}
C {devices/lab_pin.sym} 5780 400 0 0 {name=l246 lab=vbn}
C {devices/lab_pin.sym} 5820 430 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 5820 400 0 1 {name=l248 lab=vss}
T {40 uA, sinks the forced current} 5880 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -150 0 0 {name=CF model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 -180 0 0 {name=l249 lab=fstage}
C {devices/lab_pin.sym} 5600 -120 0 0 {name=l250 lab=vfrc}
T {2 pF, stable into C1} 5660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MSV l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=l251 lab=vc1}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l252 lab=hold_vc1}
C {devices/lab_pin.sym} 6220 30 0 1 {name=l253 lab=vfrc}
C {devices/lab_pin.sym} 6220 0 0 1 {name=l254 lab=vss}
T {3 mV at 12 uA} 6280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MSO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 370 0 1 {name=l255 lab=out}
C {devices/lab_pin.sym} 6180 400 0 0 {name=l256 lab=hold_out}
C {devices/lab_pin.sym} 6220 430 0 1 {name=l257 lab=vfrc}
C {devices/lab_pin.sym} 6220 400 0 1 {name=l258 lab=vss}
T {no DC current} 6280 380 0 0 0.2 0.2 {}
T {MODE DECODE} 6600 -1000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 6800 -600 0 0 {name=XF0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 6760 -600 0 0 {name=l259 lab=force[0]}
C {devices/lab_pin.sym} 6840 -600 0 1 {name=l260 lab=force0_b}
T {static, smallest cells} 6760 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 6800 -400 0 0 {name=XF1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 6740 -420 0 0 {name=l261 lab=force[1]}
C {devices/lab_pin.sym} 6740 -380 0 0 {name=l262 lab=force[0]}
C {devices/lab_pin.sym} 6860 -400 0 1 {name=l263 lab=force_sink_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7100 -400 0 0 {name=XF2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 7060 -400 0 0 {name=l264 lab=force_sink_b}
C {devices/lab_pin.sym} 7140 -400 0 1 {name=l265 lab=force_sink}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 6800 -200 0 0 {name=XF3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 6740 -220 0 0 {name=l266 lab=force[1]}
C {devices/lab_pin.sym} 6740 -180 0 0 {name=l267 lab=force0_b}
C {devices/lab_pin.sym} 6860 -200 0 1 {name=l268 lab=force_source_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 7100 -200 0 0 {name=XF4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 7060 -200 0 0 {name=l269 lab=force_source_b}
C {devices/lab_pin.sym} 7140 -200 0 1 {name=l270 lab=force_source}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 6800 0 0 0 {name=XF5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 6740 -20 0 0 {name=l271 lab=force[1]}
C {devices/lab_pin.sym} 6740 20 0 0 {name=l272 lab=force0_b}
C {devices/lab_pin.sym} 6860 0 0 1 {name=l273 lab=hold_out}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 6800 200 0 0 {name=XF6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 6740 180 0 0 {name=l274 lab=force[1]}
C {devices/lab_pin.sym} 6740 220 0 0 {name=l275 lab=force[0]}
C {devices/lab_pin.sym} 6860 200 0 1 {name=l276 lab=hold_vc1}
