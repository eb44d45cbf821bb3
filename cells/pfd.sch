v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE DETECTOR FLIP-FLOPS} -120 -420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -320 0 0 {name=l1 lab=ref_int}
C {devices/lab_pin.sym} -90 -300 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 -280 0 0 {name=l3 lab=reset_b}
C {devices/lab_pin.sym} 90 -320 0 1 {name=l4 lab=qu}
C {devices/lab_pin.sym} 90 -300 0 1 {name=l5 lab=qu_b}
T {Q to the output gate, Q_N to the reset} -70 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -120 0 0 {name=l6 lab=fdiv}
C {devices/lab_pin.sym} -90 -100 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -90 -80 0 0 {name=l8 lab=reset_b}
C {devices/lab_pin.sym} 90 -120 0 1 {name=l9 lab=qd}
C {devices/lab_pin.sym} 90 -100 0 1 {name=l10 lab=qd_b}
T {loaded as x1} -70 -60 0 0 0.2 0.2 {}
T {RESET PATH} -120 350 0 0 0.3 0.3 {}
T {Q_N leads Q by one stage inside the flip-flop, so the reset is taken from Q_N.} -120 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 550 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 530 0 0 {name=l11 lab=qu_b}
C {devices/lab_pin.sym} -60 570 0 0 {name=l12 lab=qd_b}
C {devices/lab_pin.sym} 60 550 0 1 {name=l13 lab=both}
T {both set, drives M4 only} -50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 470 0 0 {name=MP4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 500 0 1 {name=l14 lab=both_b}
C {devices/lab_pin.sym} 280 470 0 0 {name=l15 lab=both}
C {devices/lab_pin.sym} 320 440 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 320 470 0 1 {name=l17 lab=vdd}
T {L: trims the up and dn pulses to 170 ps} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 630 0 0 {name=MN4 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 600 0 1 {name=l18 lab=both_b}
C {devices/lab_pin.sym} 280 630 0 0 {name=l19 lab=both}
C {devices/lab_pin.sym} 320 660 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 630 0 1 {name=l21 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 550 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 540 530 0 0 {name=l22 lab=both_b}
C {devices/lab_pin.sym} 540 570 0 0 {name=l23 lab=enable}
C {devices/lab_pin.sym} 660 550 0 1 {name=l24 lab=reset}
T {enable low forces reset, x2 cell for M7} 550 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 470 0 0 {name=MP7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 500 0 1 {name=l25 lab=reset_b}
C {devices/lab_pin.sym} 880 470 0 0 {name=l26 lab=reset}
C {devices/lab_pin.sym} 920 440 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 920 470 0 1 {name=l28 lab=vdd}
T {W: twelve flip-flop gates plus M16, M17} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 630 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 600 0 1 {name=l29 lab=reset_b}
C {devices/lab_pin.sym} 880 630 0 0 {name=l30 lab=reset}
C {devices/lab_pin.sym} 920 660 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 630 0 1 {name=l32 lab=vss}
T {OUTPUT GATES} -120 750 0 0 0.3 0.3 {}
T {Reset turns the outputs off directly, so the pulse does not wait for the slow reset-to-Q of the flip-flops.} -120 790 0 0 0.2 0.2 {}
T {reset_b sits on the top device, which keeps the gate kick off qu and qd.} -120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 870 0 0 {name=MP16a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 1 {name=l33 lab=up_gated_b}
C {devices/lab_pin.sym} -20 870 0 0 {name=l34 lab=qu}
C {devices/lab_pin.sym} 20 840 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 870 0 1 {name=l36 lab=vdd}
T {W: N stack settles the gate node before reset} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 870 0 0 {name=MP16b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 900 0 1 {name=l37 lab=up_gated_b}
C {devices/lab_pin.sym} 280 870 0 0 {name=l38 lab=reset_b}
C {devices/lab_pin.sym} 320 840 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 320 870 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1030 0 0 {name=MN16a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l41 lab=up_gated_b}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l42 lab=reset_b}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l43 lab=up_gated_b_stack}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=MN16b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l45 lab=up_gated_b_stack}
C {devices/lab_pin.sym} -20 1190 0 0 {name=l46 lab=qu}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1270 0 0 {name=MP17a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l49 lab=dn_gated_b}
C {devices/lab_pin.sym} -20 1270 0 0 {name=l50 lab=qd}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l52 lab=vdd}
T {W: as M16} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1270 0 0 {name=MP17b l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l53 lab=dn_gated_b}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l54 lab=reset_b}
C {devices/lab_pin.sym} 320 1240 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1430 0 0 {name=MN17a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l57 lab=dn_gated_b}
C {devices/lab_pin.sym} -20 1430 0 0 {name=l58 lab=reset_b}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l59 lab=dn_gated_b_stack}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1590 0 0 {name=MN17b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l61 lab=dn_gated_b_stack}
C {devices/lab_pin.sym} -20 1590 0 0 {name=l62 lab=qd}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l64 lab=vss}
T {UP OUTPUTS} 400 -720 0 0 0.3 0.3 {}
T {The pass gate stands in for one inverter delay, so that up and up_b cross together.} 400 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l65 lab=up_pass}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l67 lab=up_gated_b}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l68 lab=vdd}
T {W: delay equal to M10 at both edges} 460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MN8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l69 lab=up_pass}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l71 lab=up_gated_b}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MP9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l73 lab=up}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l74 lab=up_pass}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l76 lab=vdd}
T {W: pump switches plus wire, about 35 fF} 760 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=MN9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l77 lab=up}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l78 lab=up_pass}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MP10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l81 lab=up_mid}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l82 lab=up_gated_b}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l84 lab=vdd}
T {W: drives M11} 1060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -440 0 0 {name=MN10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l85 lab=up_mid}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l86 lab=up_gated_b}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MP11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l89 lab=up_b}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l90 lab=up_mid}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l92 lab=vdd}
T {W: as M9} 1360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -440 0 0 {name=MN11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l93 lab=up_b}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l94 lab=up_mid}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l96 lab=vss}
T {DOWN OUTPUTS} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP12 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l97 lab=dn_pass}
C {devices/lab_pin.sym} 380 0 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l99 lab=dn_gated_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l100 lab=vdd}
T {W: as M8} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MN12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l101 lab=dn_pass}
C {devices/lab_pin.sym} 380 160 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 420 190 0 1 {name=l103 lab=dn_gated_b}
C {devices/lab_pin.sym} 420 160 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l105 lab=dn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l106 lab=dn_pass}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l108 lab=vdd}
T {W: as M9} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MN13 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l109 lab=dn}
C {devices/lab_pin.sym} 680 160 0 0 {name=l110 lab=dn_pass}
C {devices/lab_pin.sym} 720 190 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 720 160 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l113 lab=dn_mid}
C {devices/lab_pin.sym} 980 0 0 0 {name=l114 lab=dn_gated_b}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l116 lab=vdd}
T {W: as M10} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MN14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l117 lab=dn_mid}
C {devices/lab_pin.sym} 980 160 0 0 {name=l118 lab=dn_gated_b}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l121 lab=dn_b}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l122 lab=dn_mid}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l124 lab=vdd}
T {W: as M11} 1360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MN15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l125 lab=dn_b}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l126 lab=dn_mid}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 160 0 1 {name=l128 lab=vss}
C {devices/ipin.sym} -400 -800 0 0 {name=p129 lab=ref_int}
C {devices/ipin.sym} -400 -770 0 0 {name=p130 lab=fdiv}
C {devices/ipin.sym} -400 -740 0 0 {name=p131 lab=enable}
C {devices/opin.sym} -400 -710 0 0 {name=p132 lab=up}
C {devices/opin.sym} -400 -680 0 0 {name=p133 lab=up_b}
C {devices/opin.sym} -400 -650 0 0 {name=p134 lab=dn}
C {devices/opin.sym} -400 -620 0 0 {name=p135 lab=dn_b}
C {devices/iopin.sym} -400 -590 0 0 {name=p136 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p137 lab=vss}
