v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 2.5u x 19.95u, 2.09 kOhm: 59.7 uW from a 1.0 V rail, 1.83 kOhm at VDIV} 300 -220 0 0 0.2 0.2 {}
T {area for 0.23% unit sigma (200 samples), 0.36 mV at a 1.14 V rail} 300 -190 0 0 0.2 0.2 {}
T {eight identical units, ratio 7/8 by construction} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VMON}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VDIV}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=VDIV}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=n1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=n2}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=n3}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R5 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l9 lab=n3}
C {lab_pin.sym} 0 830 0 0 {name=l10 lab=n4}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R6 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l11 lab=n4}
C {lab_pin.sym} 0 1030 0 0 {name=l12 lab=n5}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R7 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l13 lab=n5}
C {lab_pin.sym} 0 1230 0 0 {name=l14 lab=n6}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R8 w=2.5e-6 l=19.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l15 lab=n6}
C {lab_pin.sym} 0 1430 0 0 {name=l16 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=VMON}
C {opin.sym} -200 -60 0 0 {name=p2 lab=VDIV}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
T {VDIV wire to the mux} 400 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l17 lab=VDIV}
C {lab_pin.sym} 400 230 0 0 {name=l18 lab=VSS}
