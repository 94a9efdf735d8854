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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=RESET_B dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
T {A} -55 -26 0 0 0.2 0.2 {}
T {B} -55 14 0 0 0.2 0.2 {}
T {RESET_B} -55 34 0 0 0.2 0.2 {}
T {Q} 55 -6 0 1 0.2 0.2 {}
T {VPWR} -20 -55 1 0 0.15 0.15 {}
T {VPB} 20 -55 1 0 0.15 0.15 {}
T {VGND} -20 55 3 0 0.15 0.15 {}
T {VNB} 20 55 3 0 0.15 0.15 {}
T {C} -8 -12 0 0 0.4 0.4 {}
T {@symname} -60 -80 0 1 0.2 0.2 {}
T {@name} 60 62 0 0 0.2 0.2 {}
