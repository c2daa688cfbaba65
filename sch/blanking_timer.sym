v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 -50 -70 {}
T {VDDA} -60 -46 0 0 0.2 0.2 {}
B 5 -52.5 -72.5 -47.5 -67.5 {name=VDDA dir=inout}
L 4 -50 50 -50 70 {}
T {VSSA} -60 34 0 0 0.2 0.2 {}
B 5 -52.5 67.5 -47.5 72.5 {name=VSSA dir=inout}
L 4 -90 -30 -70 -30 {}
T {IBN} -66 -36 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=IBN dir=in}
L 4 -90 -10 -70 -10 {}
T {START_UP} -66 -16 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=START_UP dir=in}
L 4 -90 10 -70 10 {}
T {START_DOWN} -66 4 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=START_DOWN dir=in}
L 4 -90 30 -70 30 {}
T {START_N} -66 24 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=START_N dir=in}
L 4 70 -30 90 -30 {}
T {ARMED} 66 -36 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=ARMED dir=out}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
T {@symname} -70 74 0 0 0.25 0.25 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
