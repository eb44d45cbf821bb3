v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=g_p}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=g_n}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -120 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -400 -60 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=Rl1 w=4e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=out_p}
T {R: 250, 0.4 V at 1.6 mA, 28 ps into the sampler, wire and drains} 45 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=Rl2 w=4e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=out_n}
T {R: 250, 0.4 V at 1.6 mA, 28 ps into the sampler, wire and drains} 445 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Min1 l=0.25u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l12 lab=out_n}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=g_p}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l15 lab=vss}
T {W*L: 9 um2, offset sigma 1.8 mV} 45 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=Min2 l=0.25u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l16 lab=out_p}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l17 lab=g_n}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l19 lab=vss}
T {W*L: 9 um2, offset sigma 1.8 mV} 445 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mtail l=0.5u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l20 lab=tail}
C {devices/lab_pin.sym} 180 160 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 220 190 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l23 lab=vss}
T {W: 1.6 mA, 80 units} 245 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 160 0 0 {name=Mdiode l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 130 0 1 {name=l24 lab=ibias}
C {devices/lab_pin.sym} -220 160 0 0 {name=l25 lab=ibias}
C {devices/lab_pin.sym} -180 190 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -180 160 0 1 {name=l27 lab=vss}
T {W: 20 uA at 10 uA/um, mirror unit} -155 110 0 0 0.2 0.2 {}
