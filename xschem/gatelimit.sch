v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each gate held below about VFIX + |VTP|, near VDDA, in compare} -80 -330 0 0 0.2 0.2 {}
T {off at the auto-zero level, V_SG near 0} -80 120 0 0 0.2 0.2 {}
T {two fingers of 4 um: 4 um alone left the peak 4 mV over VDDA + 0.2 V at typical} -80 160 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=GP}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=GN}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=VFIX}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=GP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VFIX}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=GN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VFIX}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
