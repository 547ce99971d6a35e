v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local reset on VDDA} -400 -1000 0 0 0.2 0.2 {}
T {RST comes at VDDD level; every gate it reaches below sits on VDDA} -400 -980 0 0 0.2 0.2 {}
T {ENABLE drives the boost and the output footer apart from the strobe path} 300 -980 0 0 0.2 0.2 {}
T {tail 10 uA in every phase, 70 uA more while CMP is high} -400 380 0 0 0.2 0.2 {}
T {input pair 3 um2 for 3.2 mV sigma} -400 80 0 0 0.2 0.2 {}
T {X and Y: cross-coupled inverters, PMOS carries the tail and sets the reset level} -400 -360 0 0 0.2 0.2 {}
T {NMOS 0.5u on the tail node, so the losing node never drops below the tail} -400 -60 0 0 0.2 0.2 {}
T {RESET equalizes X and Y through a deliberately weak switch} 100 -360 0 0 0.2 0.2 {}
T {boost 110 uA from the strobe until XB or YB falls} 100 380 0 0 0.2 0.2 {}
T {second stage: header on at the strobe, PMOS inputs biased as the latch PMOS} 700 -520 0 0 0.2 0.2 {}
T {SX and SY equalized in reset, so they start near the NMOS threshold} 700 180 0 0 0.2 0.2 {}
T {XB and YB skewed low, footed by ENABLE so they draw nothing in reset} 1300 -520 0 0 0.2 0.2 {}
T {always-on pass gates match the XB and YB inverters, so both DEC edges pass two gates} 1300 300 0 0 0.2 0.2 {}
T {DEC and DECB drivers} 1900 -520 0 0 0.2 0.2 {}
T {weak keeper holds DEC between strobes} 2400 -520 0 0 0.2 0.2 {}
T {wire estimates} 3000 -520 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=OP}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=ON}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=RST}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=CMP}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=VBN}
C {opin.sym} -600 -200 0 0 {name=p6 lab=DEC}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -880 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -910 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 -880 0 0 {name=l2 lab=RST}
C {lab_pin.sym} -280 -850 0 1 {name=l3 lab=RELEASE}
C {lab_pin.sym} -280 -880 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -720 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -750 0 1 {name=l5 lab=RELEASE}
C {lab_pin.sym} -320 -720 0 0 {name=l6 lab=RST}
C {lab_pin.sym} -280 -690 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -720 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -880 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -910 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} -120 -880 0 0 {name=l10 lab=RELEASE}
C {lab_pin.sym} -80 -850 0 1 {name=l11 lab=RESET}
C {lab_pin.sym} -80 -880 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -720 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -750 0 1 {name=l13 lab=RESET}
C {lab_pin.sym} -120 -720 0 0 {name=l14 lab=RELEASE}
C {lab_pin.sym} -80 -690 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 -720 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -880 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -910 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 80 -880 0 0 {name=l18 lab=RESET}
C {lab_pin.sym} 120 -850 0 1 {name=l19 lab=RESET_B}
C {lab_pin.sym} 120 -880 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -720 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -750 0 1 {name=l21 lab=RESET_B}
C {lab_pin.sym} 80 -720 0 0 {name=l22 lab=RESET}
C {lab_pin.sym} 120 -690 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 -720 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -880 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -910 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 280 -880 0 0 {name=l26 lab=RELEASE}
C {lab_pin.sym} 320 -850 0 1 {name=l27 lab=SENSE_B}
C {lab_pin.sym} 320 -880 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -720 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -750 0 1 {name=l29 lab=SENSE_B}
C {lab_pin.sym} 280 -720 0 0 {name=l30 lab=RELEASE}
C {lab_pin.sym} 320 -690 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -720 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -880 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -910 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 480 -880 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 520 -850 0 1 {name=l35 lab=ENABLE}
C {lab_pin.sym} 520 -880 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -720 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -750 0 1 {name=l37 lab=ENABLE}
C {lab_pin.sym} 480 -720 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 520 -690 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 -720 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} -320 300 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} -280 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -280 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} -120 300 0 0 {name=l46 lab=CMP}
C {lab_pin.sym} -80 330 0 1 {name=l47 lab=COMPARE}
C {lab_pin.sym} -80 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=M13 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 420 0 1 {name=l49 lab=COMPARE}
C {lab_pin.sym} -120 450 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} -80 480 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -80 450 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M14 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l53 lab=X}
C {lab_pin.sym} -320 100 0 0 {name=l54 lab=OP}
C {lab_pin.sym} -280 130 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} -280 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M15 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l57 lab=Y}
C {lab_pin.sym} -120 100 0 0 {name=l58 lab=ON}
C {lab_pin.sym} -80 130 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} -80 100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -250 0 0 {name=M16 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} -320 -250 0 0 {name=l62 lab=Y}
C {lab_pin.sym} -280 -220 0 1 {name=l63 lab=X}
C {lab_pin.sym} -280 -250 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -250 0 0 {name=M17 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -280 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} -120 -250 0 0 {name=l66 lab=X}
C {lab_pin.sym} -80 -220 0 1 {name=l67 lab=Y}
C {lab_pin.sym} -80 -250 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -110 0 1 {name=l69 lab=X}
C {lab_pin.sym} -320 -80 0 0 {name=l70 lab=Y}
C {lab_pin.sym} -280 -50 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} -280 -80 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -80 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -110 0 1 {name=l73 lab=Y}
C {lab_pin.sym} -120 -80 0 0 {name=l74 lab=X}
C {lab_pin.sym} -80 -50 0 1 {name=l75 lab=TAIL}
C {lab_pin.sym} -80 -80 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M20 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l77 lab=X}
C {lab_pin.sym} 180 -80 0 0 {name=l78 lab=RESET}
C {lab_pin.sym} 220 -50 0 1 {name=l79 lab=Y}
C {lab_pin.sym} 220 -80 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l81 lab=X}
C {lab_pin.sym} 180 -250 0 0 {name=l82 lab=RESET_B}
C {lab_pin.sym} 220 -220 0 1 {name=l83 lab=Y}
C {lab_pin.sym} 220 -250 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M22 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l85 lab=TAIL}
C {lab_pin.sym} 280 100 0 0 {name=l86 lab=ENABLE}
C {lab_pin.sym} 320 130 0 1 {name=l87 lab=BOOST1}
C {lab_pin.sym} 320 100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l89 lab=BOOST1}
C {lab_pin.sym} 280 250 0 0 {name=l90 lab=XB}
C {lab_pin.sym} 320 280 0 1 {name=l91 lab=BOOST2}
C {lab_pin.sym} 320 250 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l93 lab=BOOST2}
C {lab_pin.sym} 280 400 0 0 {name=l94 lab=YB}
C {lab_pin.sym} 320 430 0 1 {name=l95 lab=BOOST3}
C {lab_pin.sym} 320 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=M25 l=1u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l97 lab=BOOST3}
C {lab_pin.sym} 280 550 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 320 580 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 550 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -430 0 0 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -460 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 880 -430 0 0 {name=l102 lab=SENSE_B}
C {lab_pin.sym} 920 -400 0 1 {name=l103 lab=HEAD}
C {lab_pin.sym} 920 -430 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M27 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l105 lab=HEAD}
C {lab_pin.sym} 780 -250 0 0 {name=l106 lab=X}
C {lab_pin.sym} 820 -220 0 1 {name=l107 lab=SX}
C {lab_pin.sym} 820 -250 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=M28 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l109 lab=HEAD}
C {lab_pin.sym} 980 -250 0 0 {name=l110 lab=Y}
C {lab_pin.sym} 1020 -220 0 1 {name=l111 lab=SY}
C {lab_pin.sym} 1020 -250 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l113 lab=SX}
C {lab_pin.sym} 780 100 0 0 {name=l114 lab=SY}
C {lab_pin.sym} 820 130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l117 lab=SY}
C {lab_pin.sym} 980 100 0 0 {name=l118 lab=SX}
C {lab_pin.sym} 1020 130 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l121 lab=SX}
C {lab_pin.sym} 1180 100 0 0 {name=l122 lab=RESET}
C {lab_pin.sym} 1220 130 0 1 {name=l123 lab=SY}
C {lab_pin.sym} 1220 100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 1380 -280 0 0 {name=l126 lab=SY}
C {lab_pin.sym} 1420 -250 0 1 {name=l127 lab=XB}
C {lab_pin.sym} 1420 -280 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l129 lab=XB}
C {lab_pin.sym} 1380 -120 0 0 {name=l130 lab=SY}
C {lab_pin.sym} 1420 -90 0 1 {name=l131 lab=FOOT}
C {lab_pin.sym} 1420 -120 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 1580 -280 0 0 {name=l134 lab=SX}
C {lab_pin.sym} 1620 -250 0 1 {name=l135 lab=YB}
C {lab_pin.sym} 1620 -280 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l137 lab=YB}
C {lab_pin.sym} 1580 -120 0 0 {name=l138 lab=SX}
C {lab_pin.sym} 1620 -90 0 1 {name=l139 lab=FOOT}
C {lab_pin.sym} 1620 -120 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l141 lab=FOOT}
C {lab_pin.sym} 1480 150 0 0 {name=l142 lab=ENABLE}
C {lab_pin.sym} 1520 180 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 320 0 1 {name=l145 lab=SX}
C {lab_pin.sym} 1780 350 0 0 {name=l146 lab=VDDA}
C {lab_pin.sym} 1820 380 0 1 {name=l147 lab=SXD}
C {lab_pin.sym} 1820 350 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l149 lab=SX}
C {lab_pin.sym} 1780 500 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1820 530 0 1 {name=l151 lab=SXD}
C {lab_pin.sym} 1820 500 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 350 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 1 {name=l153 lab=SY}
C {lab_pin.sym} 1980 350 0 0 {name=l154 lab=VDDA}
C {lab_pin.sym} 2020 380 0 1 {name=l155 lab=SYD}
C {lab_pin.sym} 2020 350 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l157 lab=SY}
C {lab_pin.sym} 1980 500 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2020 530 0 1 {name=l159 lab=SYD}
C {lab_pin.sym} 2020 500 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=M41 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 1980 -250 0 0 {name=l162 lab=XB}
C {lab_pin.sym} 2020 -220 0 1 {name=l163 lab=DEC}
C {lab_pin.sym} 2020 -250 0 1 {name=l164 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -80 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 1 {name=l165 lab=DEC}
C {lab_pin.sym} 1980 -80 0 0 {name=l166 lab=SXD}
C {lab_pin.sym} 2020 -50 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2020 -80 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 2180 -250 0 0 {name=l170 lab=YB}
C {lab_pin.sym} 2220 -220 0 1 {name=l171 lab=DECB}
C {lab_pin.sym} 2220 -250 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -80 0 0 {name=M44 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=l173 lab=DECB}
C {lab_pin.sym} 2180 -80 0 0 {name=l174 lab=SYD}
C {lab_pin.sym} 2220 -50 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2220 -80 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -240 0 0 {name=M45 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 2480 -240 0 0 {name=l178 lab=DECB}
C {lab_pin.sym} 2520 -210 0 1 {name=l179 lab=DEC}
C {lab_pin.sym} 2520 -240 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -80 0 0 {name=M46 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -110 0 1 {name=l181 lab=DEC}
C {lab_pin.sym} 2480 -80 0 0 {name=l182 lab=DECB}
C {lab_pin.sym} 2520 -50 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2520 -80 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -240 0 0 {name=M47 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 2680 -240 0 0 {name=l186 lab=DEC}
C {lab_pin.sym} 2720 -210 0 1 {name=l187 lab=DECB}
C {lab_pin.sym} 2720 -240 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -80 0 0 {name=M48 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 1 {name=l189 lab=DECB}
C {lab_pin.sym} 2680 -80 0 0 {name=l190 lab=DEC}
C {lab_pin.sym} 2720 -50 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2720 -80 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 -250 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 1 {name=l193 lab=X}
C {lab_pin.sym} 3000 -220 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -250 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3200 -280 0 1 {name=l195 lab=Y}
C {lab_pin.sym} 3200 -220 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 -250 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3400 -280 0 1 {name=l197 lab=SX}
C {lab_pin.sym} 3400 -220 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 -250 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3600 -280 0 1 {name=l199 lab=SY}
C {lab_pin.sym} 3600 -220 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 -250 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 -280 0 1 {name=l201 lab=DEC}
C {lab_pin.sym} 3800 -220 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -250 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 -280 0 1 {name=l203 lab=DECB}
C {lab_pin.sym} 4000 -220 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 -250 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 -280 0 1 {name=l205 lab=RST}
C {lab_pin.sym} 4200 -220 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -250 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4400 -280 0 1 {name=l207 lab=RESET}
C {lab_pin.sym} 4400 -220 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -250 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 -280 0 1 {name=l209 lab=RESET_B}
C {lab_pin.sym} 4600 -220 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -250 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 -280 0 1 {name=l211 lab=SENSE_B}
C {lab_pin.sym} 4800 -220 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 -250 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5000 -280 0 1 {name=l213 lab=ENABLE}
C {lab_pin.sym} 5000 -220 0 1 {name=l214 lab=VSS}
