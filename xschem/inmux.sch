v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TESTB and TESTD from local inverters on VDDA} 0 -420 0 0 0.2 0.2 {}
T {each drives 20u of pass gates, 120 ps edges at ss} 0 -390 0 0 0.2 0.2 {}
T {PMOS 16u: Ron 780 Ohm worst, at 0.7 V, ss 1.08 V 0 C} 600 -420 0 0 0.2 0.2 {}
T {NMOS 4u only helps at tt and ff, off at ss} 600 -390 0 0 0.2 0.2 {}
T {even ng puts the smaller drain on VSIG} 600 -360 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=VDIV}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=PAD}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=TEST}
C {opin.sym} -300 -180 0 0 {name=p4 lab=VSIG}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=TESTB}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=TESTB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=TESTB}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=TESTD}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=TESTD}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=TESTB}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l17 lab=VDIV}
C {lab_pin.sym} 580 -300 0 0 {name=l18 lab=TESTD}
C {lab_pin.sym} 620 -270 0 0 {name=l19 lab=VSIG}
C {lab_pin.sym} 620 -300 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=VSIG}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=TESTB}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=VDIV}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M7 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=PAD}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=TESTB}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=VSIG}
C {lab_pin.sym} 920 -300 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=VSIG}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=TESTD}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=PAD}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=VSS}
T {VSIG wire to the sampler} 1200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l33 lab=VSIG}
C {lab_pin.sym} 1200 -270 0 0 {name=l34 lab=VSS}
T {input wires} 1200 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l35 lab=VDIV}
C {lab_pin.sym} 1200 -70 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l37 lab=PAD}
C {lab_pin.sym} 1400 -70 0 0 {name=l38 lab=VSS}
