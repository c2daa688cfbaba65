v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=1u wp=1u"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
L 7 60 -60 80 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
L 7 -80 60 -60 60 {}
L 7 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=P dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=T dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VB dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=WT dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSSA dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=SB dir=in}
T {P} -55 -66 0 0 0.2 0.2 {}
T {T} 55 -66 0 1 0.2 0.2 {}
T {VB} 55 -26 0 1 0.2 0.2 {}
T {WP} -55 -26 0 0 0.2 0.2 {}
T {WT} 55 14 0 1 0.2 0.2 {}
T {VSSA} 55 54 0 1 0.2 0.2 {}
T {S} -55 14 0 0 0.2 0.2 {}
T {SB} -55 54 0 0 0.2 0.2 {}
T {@symname} -30 -110 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp} -30 100 0 0 0.2 0.2 {}
