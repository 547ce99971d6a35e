v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair 3 um2 for 3.2 mV sigma, W/L 12 so the PMOS share stays small, 5 mV in all} -80 170 0 0 0.2 0.2 {}
T {five 10 uA units, tail runs in every phase} 80 370 0 0 0.2 0.2 {}
T {PMOS carries the tail and sets the reset level, 3u in two fingers for the least drain} -60 -340 0 0 0.2 0.2 {}
T {Wider PMOS push X and Y toward latching during reset at slow, and 3u leaves margin.} -60 -320 0 0 0.2 0.2 {}
T {RST equalizes X and Y through a deliberately weak 2.2u switch.} 560 -340 0 0 0.2 0.2 {}
T {The latch then gains about 2.4 at slow before the strobe, and still resets with 17% wider PMOS.} 560 -320 0 0 0.2 0.2 {}
T {header off in reset, no second-stage current} 860 -520 0 0 0.2 0.2 {}
T {second stage biased as the latch PMOS at every corner, 3u for speed} 860 -340 0 0 0.2 0.2 {}
T {cross pair, 1u} 860 170 0 0 0.2 0.2 {}
T {SX and SY equalized in reset, so they start near the NMOS threshold} 1460 170 0 0 0.2 0.2 {}
T {1.5u NMOS, trip above the SX and SY common mode} 1460 -340 0 0 0.2 0.2 {}
T {DEC and DECB set within two gates of the second stage, 1.5u pull-downs} 2060 -340 0 0 0.2 0.2 {}
T {weak keeper holds DEC between strobes} 2660 -340 0 0 0.2 0.2 {}
T {wire estimates} 3260 -340 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=OP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=ON}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 -200 0 0 {name=p6 lab=DEC}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M1 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 -250 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 20 -220 0 1 {name=l15 lab=X}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 280 -250 0 0 {name=l18 lab=X}
C {lab_pin.sym} 320 -220 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 320 -250 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=M6 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l21 lab=X}
C {lab_pin.sym} 580 -80 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 620 -50 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 620 -80 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l25 lab=X}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=RSTB}
C {lab_pin.sym} 620 -220 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 620 -250 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -430 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -460 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 1030 -430 0 0 {name=l30 lab=RST}
C {lab_pin.sym} 1070 -400 0 1 {name=l31 lab=HEAD}
C {lab_pin.sym} 1070 -430 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l33 lab=HEAD}
C {lab_pin.sym} 880 -250 0 0 {name=l34 lab=X}
C {lab_pin.sym} 920 -220 0 1 {name=l35 lab=SX}
C {lab_pin.sym} 920 -250 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l37 lab=HEAD}
C {lab_pin.sym} 1180 -250 0 0 {name=l38 lab=Y}
C {lab_pin.sym} 1220 -220 0 1 {name=l39 lab=SY}
C {lab_pin.sym} 1220 -250 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=SX}
C {lab_pin.sym} 880 100 0 0 {name=l42 lab=SY}
C {lab_pin.sym} 920 130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l45 lab=SY}
C {lab_pin.sym} 1180 100 0 0 {name=l46 lab=SX}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l49 lab=SX}
C {lab_pin.sym} 1480 100 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 1520 130 0 1 {name=l51 lab=SY}
C {lab_pin.sym} 1520 100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -250 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1480 -250 0 0 {name=l58 lab=SY}
C {lab_pin.sym} 1520 -220 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 1520 -250 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -80 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l61 lab=XB}
C {lab_pin.sym} 1480 -80 0 0 {name=l62 lab=SY}
C {lab_pin.sym} 1520 -50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 -80 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1780 -250 0 0 {name=l66 lab=SX}
C {lab_pin.sym} 1820 -220 0 1 {name=l67 lab=YB}
C {lab_pin.sym} 1820 -250 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -80 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l69 lab=YB}
C {lab_pin.sym} 1780 -80 0 0 {name=l70 lab=SX}
C {lab_pin.sym} 1820 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 -80 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -280 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2080 -250 0 0 {name=l74 lab=XB}
C {lab_pin.sym} 2120 -220 0 1 {name=l75 lab=DEC}
C {lab_pin.sym} 2120 -250 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -80 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 1 {name=l77 lab=DEC}
C {lab_pin.sym} 2080 -80 0 0 {name=l78 lab=SX}
C {lab_pin.sym} 2120 -50 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 -80 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 2380 -250 0 0 {name=l82 lab=YB}
C {lab_pin.sym} 2420 -220 0 1 {name=l83 lab=DECB}
C {lab_pin.sym} 2420 -250 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -80 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l85 lab=DECB}
C {lab_pin.sym} 2380 -80 0 0 {name=l86 lab=SY}
C {lab_pin.sym} 2420 -50 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2420 -80 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -250 0 0 {name=M22 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -280 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 2680 -250 0 0 {name=l90 lab=DECB}
C {lab_pin.sym} 2720 -220 0 1 {name=l91 lab=DEC}
C {lab_pin.sym} 2720 -250 0 1 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -80 0 0 {name=M23 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 1 {name=l93 lab=DEC}
C {lab_pin.sym} 2680 -80 0 0 {name=l94 lab=DECB}
C {lab_pin.sym} 2720 -50 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2720 -80 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=M24 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 2980 -250 0 0 {name=l98 lab=DEC}
C {lab_pin.sym} 3020 -220 0 1 {name=l99 lab=DECB}
C {lab_pin.sym} 3020 -250 0 1 {name=l100 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -80 0 0 {name=M25 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 1 {name=l101 lab=DECB}
C {lab_pin.sym} 2980 -80 0 0 {name=l102 lab=DEC}
C {lab_pin.sym} 3020 -50 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3020 -80 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 -250 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 -280 0 1 {name=l105 lab=X}
C {lab_pin.sym} 3300 -220 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -250 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 -280 0 1 {name=l107 lab=Y}
C {lab_pin.sym} 3500 -220 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 -250 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3700 -280 0 1 {name=l109 lab=DEC}
C {lab_pin.sym} 3700 -220 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 -250 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3900 -280 0 1 {name=l111 lab=SX}
C {lab_pin.sym} 3900 -220 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4100 -250 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4100 -280 0 1 {name=l113 lab=SY}
C {lab_pin.sym} 4100 -220 0 1 {name=l114 lab=VSS}
