v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA unit, as every mirror finger} -80 80 0 0 0.2 0.2 {}
T {20 kOhm and 0.24 pF filter latch kick off the mirrors} 220 -120 0 0 0.2 0.2 {}
T {local supply decap} 760 80 0 0 0.2 0.2 {}
T {bias line estimate} 1000 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -300 -160 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 1 {name=l15 lab=VBN}
C {lab_pin.sym} 1050 30 0 1 {name=l16 lab=VSS}
