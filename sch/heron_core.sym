v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDDA dir=inout}
T {VDDA} -75 -76 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSSA dir=inout}
T {VSSA} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VB dir=inout}
T {VB} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN dir=inout}
T {IN} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VOUT dir=inout}
T {VOUT} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=IB_OTA dir=inout}
T {IB_OTA} -75 24 0 0 0.2 0.2 {}
L 7 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=SH0 dir=in}
T {SH0} 75 -76 0 1 0.2 0.2 {}
L 7 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=SH0B dir=in}
T {SH0B} 75 -56 0 1 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=SH1 dir=in}
T {SH1} 75 -36 0 1 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=SH1B dir=in}
T {SH1B} 75 -16 0 1 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=SL0 dir=in}
T {SL0} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=SL0B dir=in}
T {SL0B} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=SL1 dir=in}
T {SL1} 75 44 0 1 0.2 0.2 {}
L 7 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=SL1B dir=in}
T {SL1B} 75 64 0 1 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.2 0.2 {}
