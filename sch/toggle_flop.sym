v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 -50 -50 {}
T {VDDA} -60 -26 0 0 0.2 0.2 {}
B 5 -52.5 -52.5 -47.5 -47.5 {name=VDDA dir=inout}
L 4 -50 30 -50 50 {}
T {VSSA} -60 14 0 0 0.2 0.2 {}
B 5 -52.5 47.5 -47.5 52.5 {name=VSSA dir=inout}
L 4 -90 -10 -70 -10 {}
T {CKB} -66 -16 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=CKB dir=in}
L 4 70 -10 90 -10 {}
T {Q} 66 -16 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=Q dir=out}
L 4 70 10 90 10 {}
T {QB} 66 4 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=QB dir=out}
P 4 5 -70 -30 70 -30 70 30 -70 30 -70 -30 {}
T {@symname} -70 54 0 0 0.25 0.25 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
