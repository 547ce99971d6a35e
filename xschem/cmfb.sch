v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense pair on the outputs against the replica level} -80 80 0 0 0.2 0.2 {}
T {three 10 uA units} 560 280 0 0 0.2 0.2 {}
T {wide short mirror keeps SD high at ss, 1.08 V} 800 -330 0 0 0.2 0.2 {}
T {steering sources, about 5 uA each into OP and ON} 1340 -330 0 0 0.2 0.2 {}
T {wire estimates} 1940 -330 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=SP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=SN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OP}
C {opin.sym} -300 -280 0 0 {name=p4 lab=ON}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VFIX}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=VBN}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=SD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=SN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=SS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VC}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VFIX}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=SS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VC}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VFIX}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=SS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=SS}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 880 -200 0 0 {name=l22 lab=SD}
C {lab_pin.sym} 920 -170 0 1 {name=l23 lab=SD}
C {lab_pin.sym} 920 -200 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M7 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=SD}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=VC}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M8 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 1380 -200 0 0 {name=l30 lab=VC}
C {lab_pin.sym} 1420 -170 0 1 {name=l31 lab=OP}
C {lab_pin.sym} 1420 -200 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M9 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1580 -200 0 0 {name=l34 lab=VC}
C {lab_pin.sym} 1620 -170 0 1 {name=l35 lab=ON}
C {lab_pin.sym} 1620 -200 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 2000 -250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 1 {name=l37 lab=VC}
C {lab_pin.sym} 2000 -220 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -250 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 -280 0 1 {name=l39 lab=SD}
C {lab_pin.sym} 2200 -220 0 1 {name=l40 lab=VSS}
