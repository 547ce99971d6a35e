v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS W for 2.5 kOhm at ss, 0.7175 V, small kick} -60 -260 0 0 0.2 0.2 {}
T {NMOS half for low levels at tt and ff} -60 120 0 0 0.2 0.2 {}
T {half-size dummies on the plate side cancel the kick of each edge} -60 520 0 0 0.2 0.2 {}
T {351 fF for alpha above 0.75, four 7.65 um units as drawn} 1140 -280 0 0 0.2 0.2 {}
T {bottom-plate and switch wiring estimate} 1340 -280 0 0 0.2 0.2 {}
T {gate wire estimate} 1580 120 0 0 0.2 0.2 {}
T {S_thr_P} -20 -320 0 0 0.3 0.3 {}
T {S_sig_P} 280 -320 0 0 0.3 0.3 {}
T {S_sig_N} 580 -320 0 0 0.3 0.3 {}
T {S_thr_N} 880 -320 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=VTH}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=VSIG}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=AZA}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=AZAB}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=CMP}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=CMPB}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=GP}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=GN}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p11 lab=BP}
C {iopin.sym} -300 40 0 0 {name=p12 lab=BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VTH}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=AZAB}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=BP}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=VTH}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=AZA}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=BP}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l9 lab=VSIG}
C {lab_pin.sym} 280 -150 0 0 {name=l10 lab=CMPB}
C {lab_pin.sym} 320 -120 0 1 {name=l11 lab=BP}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l13 lab=VSIG}
C {lab_pin.sym} 280 50 0 0 {name=l14 lab=CMP}
C {lab_pin.sym} 320 80 0 1 {name=l15 lab=BP}
C {lab_pin.sym} 320 50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=VSIG}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=AZAB}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=BN}
C {lab_pin.sym} 620 -150 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l21 lab=VSIG}
C {lab_pin.sym} 580 50 0 0 {name=l22 lab=AZA}
C {lab_pin.sym} 620 80 0 1 {name=l23 lab=BN}
C {lab_pin.sym} 620 50 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l25 lab=VTH}
C {lab_pin.sym} 880 -150 0 0 {name=l26 lab=CMPB}
C {lab_pin.sym} 920 -120 0 1 {name=l27 lab=BN}
C {lab_pin.sym} 920 -150 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l29 lab=VTH}
C {lab_pin.sym} 880 50 0 0 {name=l30 lab=CMP}
C {lab_pin.sym} 920 80 0 1 {name=l31 lab=BN}
C {lab_pin.sym} 920 50 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=C1 model=cap_cmim w=7.65e-6 l=7.65e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l33 lab=GP}
C {lab_pin.sym} 1200 -120 0 1 {name=l34 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 1200 50 0 0 {name=C2 model=cap_cmim w=7.65e-6 l=7.65e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 20 0 1 {name=l35 lab=GN}
C {lab_pin.sym} 1200 80 0 1 {name=l36 lab=BN}
C {sg13g2_pr/cap_cpara.sym} 1400 -150 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 1400 -120 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 50 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1400 20 0 1 {name=l39 lab=BN}
C {lab_pin.sym} 1400 80 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -150 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 1 {name=l41 lab=GP}
C {lab_pin.sym} 1600 -120 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 50 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 20 0 1 {name=l43 lab=GN}
C {lab_pin.sym} 1600 80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l45 lab=BP}
C {lab_pin.sym} -20 250 0 0 {name=l46 lab=AZA}
C {lab_pin.sym} 20 280 0 1 {name=l47 lab=BP}
C {lab_pin.sym} 20 250 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l49 lab=BP}
C {lab_pin.sym} -20 450 0 0 {name=l50 lab=AZAB}
C {lab_pin.sym} 20 480 0 1 {name=l51 lab=BP}
C {lab_pin.sym} 20 450 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l53 lab=BP}
C {lab_pin.sym} 280 250 0 0 {name=l54 lab=CMP}
C {lab_pin.sym} 320 280 0 1 {name=l55 lab=BP}
C {lab_pin.sym} 320 250 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l57 lab=BP}
C {lab_pin.sym} 280 450 0 0 {name=l58 lab=CMPB}
C {lab_pin.sym} 320 480 0 1 {name=l59 lab=BP}
C {lab_pin.sym} 320 450 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l61 lab=BN}
C {lab_pin.sym} 580 250 0 0 {name=l62 lab=AZA}
C {lab_pin.sym} 620 280 0 1 {name=l63 lab=BN}
C {lab_pin.sym} 620 250 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l65 lab=BN}
C {lab_pin.sym} 580 450 0 0 {name=l66 lab=AZAB}
C {lab_pin.sym} 620 480 0 1 {name=l67 lab=BN}
C {lab_pin.sym} 620 450 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l69 lab=BN}
C {lab_pin.sym} 880 250 0 0 {name=l70 lab=CMP}
C {lab_pin.sym} 920 280 0 1 {name=l71 lab=BN}
C {lab_pin.sym} 920 250 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l73 lab=BN}
C {lab_pin.sym} 880 450 0 0 {name=l74 lab=CMPB}
C {lab_pin.sym} 920 480 0 1 {name=l75 lab=BN}
C {lab_pin.sym} 920 450 0 1 {name=l76 lab=VSS}
