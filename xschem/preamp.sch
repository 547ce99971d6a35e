v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide pair in moderate inversion for A of 5} -80 80 0 0 0.2 0.2 {}
T {seven 10 uA units, 70 uA tail} 80 260 0 0 0.2 0.2 {}
T {10.8 kOhm for A of 5, 0.4 ns with the latch as load} 40 -330 0 0 0.2 0.2 {}
T {FIX, sized as FB to settle in 3.75 ns} 1160 -330 0 0 0.2 0.2 {}
T {replica half at 10 uA, R scaled by 3.5} 1740 -330 0 0 0.2 0.2 {}
T {GP-GN clamp, off near the trip point} 2060 80 0 0 0.2 0.2 {}
T {output wire estimates} 2560 -330 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=GP}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=GN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OP}
C {opin.sym} -300 -280 0 0 {name=p4 lab=ON}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=FIX}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=FIXB}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=VBN}
C {opin.sym} -300 -240 0 0 {name=p12 lab=VFIX}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ON}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=OP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M3 l=1u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 130 200 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 170 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 170 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R1 w=0.5e-6 l=20.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -280 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 0 -220 0 1 {name=l14 lab=ON}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=R2 w=0.5e-6 l=20.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 300 -220 0 1 {name=l16 lab=OP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 lab=VFIX}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=FIXB}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=GP}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=VFIX}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=FIX}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=GP}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l41 lab=VFIX}
C {lab_pin.sym} 1480 -200 0 0 {name=l42 lab=FIXB}
C {lab_pin.sym} 1520 -170 0 1 {name=l43 lab=GN}
C {lab_pin.sym} 1520 -200 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 lab=VFIX}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=FIX}
C {lab_pin.sym} 1520 30 0 1 {name=l47 lab=GN}
C {lab_pin.sym} 1520 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 -250 0 0 {name=R3 w=0.5e-6 l=71.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -280 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1800 -220 0 1 {name=l50 lab=VFIX}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M12 l=0.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 lab=VFIX}
C {lab_pin.sym} 1780 0 0 0 {name=l52 lab=VFIX}
C {lab_pin.sym} 1820 30 0 1 {name=l53 lab=RTAIL}
C {lab_pin.sym} 1820 0 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l55 lab=RTAIL}
C {lab_pin.sym} 1780 200 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 1820 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l59 lab=GP}
C {lab_pin.sym} 2080 0 0 0 {name=l60 lab=GP}
C {lab_pin.sym} 2120 30 0 1 {name=l61 lab=GN}
C {lab_pin.sym} 2120 0 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l63 lab=GN}
C {lab_pin.sym} 2380 0 0 0 {name=l64 lab=GN}
C {lab_pin.sym} 2420 30 0 1 {name=l65 lab=GP}
C {lab_pin.sym} 2420 0 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 -250 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 -280 0 1 {name=l67 lab=OP}
C {lab_pin.sym} 2600 -220 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 -250 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 -280 0 1 {name=l69 lab=ON}
C {lab_pin.sym} 2800 -220 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 -250 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 1 {name=l71 lab=VFIX}
C {lab_pin.sym} 3000 -220 0 1 {name=l72 lab=VSS}
