v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -20 -30 -40 {}
T {VDDA} -40 -16 0 0 0.2 0.2 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=VDDA dir=inout}
L 4 -30 20 -30 40 {}
T {VSSA} -40 4 0 0 0.2 0.2 {}
B 5 -32.5 37.5 -27.5 42.5 {name=VSSA dir=inout}
L 4 -70 0 -50 0 {}
T {A} -46 -6 0 0 0.2 0.2 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=A dir=in}
L 4 50 0 70 0 {}
T {Y} 46 -6 0 1 0.2 0.2 {}
B 5 67.5 -2.5 72.5 2.5 {name=Y dir=out}
P 4 5 -50 -20 50 -20 50 20 -50 20 -50 -20 {}
T {@symname} -50 44 0 0 0.25 0.25 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
