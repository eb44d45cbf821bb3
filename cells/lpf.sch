v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vc1}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=vss}
T {LOOP FILTER} -60 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1u l=56.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l4 lab=out}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l5 lab=vc1}
T {14.5 kohm, 56 squares} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1a model=cap_cmim w=51.56u l=51.56u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l6 lab=vc1}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l7 lab=vss}
T {4.0 pF, a quarter of C1} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1b model=cap_cmim w=51.56u l=51.56u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l8 lab=vc1}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l9 lab=vss}
T {4.0 pF, a quarter of C1} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C1c model=cap_cmim w=51.56u l=51.56u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l10 lab=vc1}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l11 lab=vss}
T {4.0 pF, a quarter of C1} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C1d model=cap_cmim w=51.56u l=51.56u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l12 lab=vc1}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l13 lab=vss}
T {4.0 pF, a quarter of C1} 960 -90 0 0 0.2 0.2 {}
T {C1 is four 51.56 um squares, each inside the MIM PCell range.} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=20.61u l=20.61u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 0 230 0 0 {name=l15 lab=vss}
T {C2: 0.64 pF} 60 210 0 0 0.2 0.2 {}
