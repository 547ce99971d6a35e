v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDIV dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PAD dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=TEST dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=VSIG dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VDDA dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VDIV} -55 -46 0 0 0.15 0.15 {}
T {PAD} -55 -26 0 0 0.15 0.15 {}
T {TEST} -55 -6 0 0 0.15 0.15 {}
T {VSIG} 55 -46 0 1 0.15 0.15 {}
T {VDDA} -55 14 0 0 0.15 0.15 {}
T {VSS} -55 34 0 0 0.15 0.15 {}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
