v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 tswitch.sch -- T-switch with its middle held at VB
============================================================} -200 -440 0 0 0.4 0.4 {}
C {devices/iopin.sym} -120 -140 0 1 {name=p1 lab=P}
C {devices/iopin.sym} -120 140 0 1 {name=p2 lab=T}
C {devices/iopin.sym} 720 100 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -160 -260 0 1 {name=p4 lab=WP}
C {devices/iopin.sym} -160 -230 0 1 {name=p5 lab=WT}
C {devices/iopin.sym} -160 -200 0 1 {name=p6 lab=VSSA}
C {devices/ipin.sym} -160 -320 0 0 {name=p7 lab=S}
C {devices/ipin.sym} -160 -290 0 0 {name=p8 lab=SB}
T {Plate side} 60 -220 0 0 0.3 0.3 {}
T {Terminal side} 60 200 0 0 0.3 0.3 {}
T {Middle tie} 420 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -80 0 0 {name=MNP
l=0.45u
w=wn
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -80 2 1 {name=MPP
l=0.45u
w=wp
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MNT
l=0.45u
w=wn
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 80 2 1 {name=MPT
l=0.45u
w=wp
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 40 0 0 {name=MNM
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 40 2 1 {name=MPM
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -120 -140 120 -140 {lab=P}
N 120 -140 280 -140 {lab=P}
N 120 -140 120 -110 {lab=P}
N 280 -140 280 -110 {lab=P}
N 120 -50 120 -20 {lab=M}
N 120 -20 120 50 {lab=M}
N 120 -20 280 -20 {lab=M}
N 280 -50 280 -20 {lab=M}
N 280 -20 280 50 {lab=M}
N 280 -20 440 -20 {lab=M}
N 440 -20 600 -20 {lab=M}
N 440 -20 440 10 {lab=M}
N 600 -20 600 10 {lab=M}
N -120 140 120 140 {lab=T}
N 120 140 280 140 {lab=T}
N 120 110 120 140 {lab=T}
N 280 110 280 140 {lab=T}
N 440 70 440 100 {lab=VB}
N 600 70 600 100 {lab=VB}
N 440 100 600 100 {lab=VB}
N 600 100 720 100 {lab=VB}
C {devices/lab_pin.sym} 360 -20 3 0 {name=l0 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l2 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 80 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 240 80 0 0 {name=l4 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 400 40 0 0 {name=l5 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 560 40 0 0 {name=l6 sig_type=std_logic lab=S}
N 120 -80 160 -80 {lab=VSSA}
C {devices/lab_pin.sym} 160 -80 2 0 {name=l7 sig_type=std_logic lab=VSSA}
N 280 -80 320 -80 {lab=WP}
C {devices/lab_pin.sym} 320 -80 2 0 {name=l8 sig_type=std_logic lab=WP}
N 120 80 160 80 {lab=VSSA}
C {devices/lab_pin.sym} 160 80 2 0 {name=l9 sig_type=std_logic lab=VSSA}
N 280 80 320 80 {lab=WT}
C {devices/lab_pin.sym} 320 80 2 0 {name=l10 sig_type=std_logic lab=WT}
N 440 40 480 40 {lab=VSSA}
C {devices/lab_pin.sym} 480 40 2 0 {name=l11 sig_type=std_logic lab=VSSA}
N 600 40 640 40 {lab=WT}
C {devices/lab_pin.sym} 640 40 2 0 {name=l12 sig_type=std_logic lab=WT}
T {pass, width from the quad} 0 -40 0 0 0.15 0.15 {}
T {pass, width from the quad} 300 -40 0 0 0.15 0.15 {}
T {pass, width from the quad} 0 120 0 0 0.15 0.15 {}
T {pass, width from the quad} 300 120 0 0 0.15 0.15 {}
T {0.6 um: holds the middle at VB, small load} 340 180 0 0 0.15 0.15 {}
T {The middle is tied to VB while the switch is open, so the terminal-side
device sees almost no voltage. WT carries the terminal-side and tie wells:
VB on the IN side, VDDA on the VO side.} 340 -200 0 0 0.2 0.2 {}
