v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FB, PMOS W for 3 kOhm at ss, 0.7 V} 560 -330 0 0 0.2 0.2 {}
T {half-size dummies on the gate side} 560 520 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=ON}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=OP}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=GP}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=GN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=FB}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=FBB}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=ON}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=FBB}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=GP}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=ON}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=FB}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=GP}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=OP}
C {lab_pin.sym} 880 -200 0 0 {name=l26 lab=FBB}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=GN}
C {lab_pin.sym} 920 -200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=OP}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=GN}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l73 lab=GP}
C {lab_pin.sym} 580 250 0 0 {name=l74 lab=FB}
C {lab_pin.sym} 620 280 0 1 {name=l75 lab=GP}
C {lab_pin.sym} 620 250 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l77 lab=GP}
C {lab_pin.sym} 580 450 0 0 {name=l78 lab=FBB}
C {lab_pin.sym} 620 480 0 1 {name=l79 lab=GP}
C {lab_pin.sym} 620 450 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l81 lab=GN}
C {lab_pin.sym} 880 250 0 0 {name=l82 lab=FB}
C {lab_pin.sym} 920 280 0 1 {name=l83 lab=GN}
C {lab_pin.sym} 920 250 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l85 lab=GN}
C {lab_pin.sym} 880 450 0 0 {name=l86 lab=FBB}
C {lab_pin.sym} 920 480 0 1 {name=l87 lab=GN}
C {lab_pin.sym} 920 450 0 1 {name=l88 lab=VSS}
