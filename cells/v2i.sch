v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ibias}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=itail_ref}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {ERROR AMPLIFIER} -50 200 0 0 0.3 0.3 {}
T {FORCING AND OUTPUT MIRROR} 1750 -150 0 0 0.3 0.3 {}
T {R2 raises the drain of M13 as the current grows, so its Vsd falls along with that of M12. The slope still rises about 10% to 0.8 V, which offsets part of the oscillator's falling gain at high current.} 2400 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 w=20u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l9 lab=vss}
T {20 uA input diode} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=M2 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 570 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 430 600 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 470 630 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 470 600 0 1 {name=l13 lab=vss}
T {W: 10 uA tail, loop near 150 MHz} 410 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M3 w=31u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l14 lab=sense}
C {devices/lab_pin.sym} 880 600 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 920 630 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l17 lab=vss}
T {W: offset, sets 215 uA at vctrl 0.35 V with about half of it independent of R1} 860 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=left}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=sense}
C {devices/lab_pin.sym} 20 330 0 1 {name=l20 lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=l21 lab=vss}
T {W/L 20: weak inversion, headroom at vctrl 0.35 V} -40 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=M5 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 1 {name=l22 lab=right}
C {devices/lab_pin.sym} 430 300 0 0 {name=l23 lab=vctrl}
C {devices/lab_pin.sym} 470 330 0 1 {name=l24 lab=tail}
C {devices/lab_pin.sym} 470 300 0 1 {name=l25 lab=vss}
T {matches M4} 410 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M6 w=6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l26 lab=left}
C {devices/lab_pin.sym} -20 0 0 0 {name=l27 lab=left}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l29 lab=vdd}
T {L: keeps the mirror pole near 500 MHz} -40 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=M7 w=6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 1 {name=l30 lab=gate}
C {devices/lab_pin.sym} 430 0 0 0 {name=l31 lab=left}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 1 {name=l33 lab=vdd}
T {matches M6} 410 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M8 w=6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l34 lab=right}
C {devices/lab_pin.sym} 880 0 0 0 {name=l35 lab=right}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l37 lab=vdd}
T {matches M6} 860 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=M9 w=6u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l39 lab=right}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l41 lab=vdd}
T {matches M6} 1310 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 300 0 0 {name=M10 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l43 lab=mirror}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l45 lab=vss}
T {5 uA fold} 1310 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M11 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l46 lab=gate}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l47 lab=mirror}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l49 lab=vss}
T {matches M10} 1760 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M12 w=40u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l50 lab=sense}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l51 lab=gate}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l53 lab=vdd}
T {W: 100 uA at Vsg 0.56 V, still saturated at Vsd 0.33 V (ss, 0.8 V)} 1760 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=M13 w=120u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l54 lab=drain}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l55 lab=gate}
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l57 lab=vdd}
T {3 x M12: 380 uA at 0.8 V} 2210 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2250 600 0 0 {name=R1 w=0.5e-6 l=21.4e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2250 570 0 1 {name=l58 lab=sense}
C {devices/lab_pin.sym} 2250 630 0 1 {name=l59 lab=vss}
T {11 kohm: 0.37 mS through the mirror} 2210 515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=R2 w=4e-6 l=6.5e-6 m=1 b=0 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l60 lab=drain}
C {devices/lab_pin.sym} 2700 330 0 1 {name=l61 lab=itail_ref}
T {440 ohm: lowers M13 Vsd with current} 2660 215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=Cc model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l62 lab=gate}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l63 lab=vdd}
T {1.2 pF: stands in for the gate area that M13 lost, so peaking stays under 3 dB} 2660 -85 0 0 0.2 0.2 {}
