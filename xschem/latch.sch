v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair area for 3.2 mV sigma, 6 mV with the inverters} -80 170 0 0 0.2 0.2 {}
T {six 10 uA units, tail runs in every phase} 80 370 0 0 0.2 0.2 {}
T {PMOS carries the tail and sets the reset level} -60 -340 0 0 0.2 0.2 {}
T {RST equalizes X and Y, 1 kOhm against the cross-coupled gm} 560 -340 0 0 0.2 0.2 {}
T {buffers skewed to a high trip, far above the reset level} 860 -340 0 0 0.2 0.2 {}
T {SR latch holds DEC between strobes} 1460 -340 0 0 0.2 0.2 {}
T {wire estimates} 2680 -340 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=OP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=ON}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 -200 0 0 {name=p6 lab=DEC}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M1 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l1 lab=LT}
C {lab_pin.sym} 130 300 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 170 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 170 300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=X}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=OP}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=LT}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=ON}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=LT}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M4 l=0.2u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 -250 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 20 -220 0 1 {name=l15 lab=X}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M5 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=NS}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M6 l=0.2u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 280 -250 0 0 {name=l22 lab=X}
C {lab_pin.sym} 320 -220 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 320 -250 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M7 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 280 -80 0 0 {name=l26 lab=X}
C {lab_pin.sym} 320 -50 0 1 {name=l27 lab=NS}
C {lab_pin.sym} 320 -80 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l29 lab=X}
C {lab_pin.sym} 580 -80 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 620 -50 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 620 -80 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l33 lab=X}
C {lab_pin.sym} 580 -250 0 0 {name=l34 lab=RSTB}
C {lab_pin.sym} 620 -220 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 620 -250 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 880 -250 0 0 {name=l38 lab=X}
C {lab_pin.sym} 920 -220 0 1 {name=l39 lab=XB}
C {lab_pin.sym} 920 -250 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l41 lab=XB}
C {lab_pin.sym} 880 -80 0 0 {name=l42 lab=X}
C {lab_pin.sym} 920 -50 0 1 {name=l43 lab=NBUF}
C {lab_pin.sym} 920 -80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1220 -220 0 1 {name=l47 lab=YB}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l49 lab=YB}
C {lab_pin.sym} 1180 -80 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 1220 -50 0 1 {name=l51 lab=NBUF}
C {lab_pin.sym} 1220 -80 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1480 -250 0 0 {name=l54 lab=XB}
C {lab_pin.sym} 1520 -220 0 1 {name=l55 lab=DEC}
C {lab_pin.sym} 1520 -250 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1780 -250 0 0 {name=l58 lab=DECB}
C {lab_pin.sym} 1820 -220 0 1 {name=l59 lab=DEC}
C {lab_pin.sym} 1820 -250 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l61 lab=DEC}
C {lab_pin.sym} 1480 -80 0 0 {name=l62 lab=XB}
C {lab_pin.sym} 1520 -50 0 1 {name=l63 lab=N1}
C {lab_pin.sym} 1520 -80 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l65 lab=N1}
C {lab_pin.sym} 1480 100 0 0 {name=l66 lab=DECB}
C {lab_pin.sym} 1520 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 2080 -250 0 0 {name=l70 lab=YB}
C {lab_pin.sym} 2120 -220 0 1 {name=l71 lab=DECB}
C {lab_pin.sym} 2120 -250 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2380 -250 0 0 {name=l74 lab=DEC}
C {lab_pin.sym} 2420 -220 0 1 {name=l75 lab=DECB}
C {lab_pin.sym} 2420 -250 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 1 {name=l77 lab=DECB}
C {lab_pin.sym} 2080 -80 0 0 {name=l78 lab=YB}
C {lab_pin.sym} 2120 -50 0 1 {name=l79 lab=N2}
C {lab_pin.sym} 2120 -80 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l81 lab=N2}
C {lab_pin.sym} 2080 100 0 0 {name=l82 lab=DEC}
C {lab_pin.sym} 2120 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 -250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 -280 0 1 {name=l85 lab=X}
C {lab_pin.sym} 2700 -220 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 -250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2900 -280 0 1 {name=l87 lab=Y}
C {lab_pin.sym} 2900 -220 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 -250 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3100 -280 0 1 {name=l89 lab=DEC}
C {lab_pin.sym} 3100 -220 0 1 {name=l90 lab=VSS}
T {footers off in reset, no NMOS current, DEC holds} 440 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l91 lab=NS}
C {lab_pin.sym} 580 100 0 0 {name=l92 lab=RSTB}
C {lab_pin.sym} 620 130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l95 lab=NBUF}
C {lab_pin.sym} 1030 100 0 0 {name=l96 lab=RSTB}
C {lab_pin.sym} 1070 130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1070 100 0 1 {name=l98 lab=VSS}
