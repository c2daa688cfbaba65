v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wg=@wg wgb=@wgb"
template="name=x1 wg=12u wgb=16u"
}
V {}
S {}
E {}
L 4 -30 -30 -30 -50 {}
T {VDDA} -40 -26 0 0 0.2 0.2 {}
B 5 -32.5 -52.5 -27.5 -47.5 {name=VDDA dir=inout}
L 4 -30 30 -30 50 {}
T {VSSA} -40 14 0 0 0.2 0.2 {}
B 5 -32.5 47.5 -27.5 52.5 {name=VSSA dir=inout}
L 4 -70 -10 -50 -10 {}
T {ON} -46 -16 0 0 0.2 0.2 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=ON dir=in}
L 4 -70 10 -50 10 {}
T {EN} -46 4 0 0 0.2 0.2 {}
B 5 -72.5 7.5 -67.5 12.5 {name=EN dir=in}
L 4 50 -10 70 -10 {}
T {G} 46 -16 0 1 0.2 0.2 {}
B 5 67.5 -12.5 72.5 -7.5 {name=G dir=out}
L 4 50 10 70 10 {}
T {GB} 46 4 0 1 0.2 0.2 {}
B 5 67.5 7.5 72.5 12.5 {name=GB dir=out}
P 4 5 -50 -30 50 -30 50 30 -50 30 -50 -30 {}
T {@symname} -50 54 0 0 0.25 0.25 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
T {wg=@wg wgb=@wgb} -50 70 0 0 0.2 0.2 {}
