v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 -50 -60 {}
T {VDDA} -60 -36 0 0 0.2 0.2 {}
B 5 -52.5 -62.5 -47.5 -57.5 {name=VDDA dir=inout}
L 4 -50 40 -50 60 {}
T {VSSA} -60 24 0 0 0.2 0.2 {}
B 5 -52.5 57.5 -47.5 62.5 {name=VSSA dir=inout}
L 4 -90 -20 -70 -20 {}
T {UP} -66 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=UP dir=in}
L 4 -90 0 -70 0 {}
T {DOWN} -66 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=DOWN dir=in}
L 4 -90 20 -70 20 {}
T {ARMED} -66 14 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ARMED dir=in}
L 4 70 -20 90 -20 {}
T {GRANT_UP} 66 -26 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=GRANT_UP dir=out}
L 4 70 0 90 0 {}
T {GRANT_DOWN} 66 -6 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=GRANT_DOWN dir=out}
L 4 70 20 90 20 {}
T {START_N} 66 14 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=START_N dir=out}
P 4 5 -70 -40 70 -40 70 40 -70 40 -70 -40 {}
T {@symname} -70 64 0 0 0.25 0.25 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
