v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 toggle_flop.sch -- master-slave toggle flip-flop, rising clock
============================================================} 0 -260 0 0 0.4 0.4 {}
N 120 70 120 -100 {lab=VDDA}
N 120 -100 -300 -100 {lab=VDDA}
N 120 100 130 100 {lab=VDDA}
N 130 100 130 70 {lab=VDDA}
N 130 70 120 70 {lab=VDDA}
N 290 100 300 100 {lab=VDDA}
N 300 100 300 60 {lab=VDDA}
N 300 60 120 60 {lab=VDDA}
N 460 70 460 60 {lab=VDDA}
N 460 60 300 60 {lab=VDDA}
N 460 100 470 100 {lab=VDDA}
N 470 100 470 70 {lab=VDDA}
N 470 70 460 70 {lab=VDDA}
N 630 70 630 60 {lab=VDDA}
N 630 60 460 60 {lab=VDDA}
N 630 100 640 100 {lab=VDDA}
N 640 100 640 70 {lab=VDDA}
N 640 70 630 70 {lab=VDDA}
N 630 250 640 250 {lab=VDDA}
N 640 250 640 100 {lab=VDDA}
N 800 100 810 100 {lab=VDDA}
N 810 100 810 140 {lab=VDDA}
N 810 140 640 140 {lab=VDDA}
N 970 70 970 60 {lab=VDDA}
N 970 60 810 60 {lab=VDDA}
N 810 60 810 100 {lab=VDDA}
N 970 100 980 100 {lab=VDDA}
N 980 100 980 70 {lab=VDDA}
N 980 70 970 70 {lab=VDDA}
N 1140 70 1140 60 {lab=VDDA}
N 1140 60 970 60 {lab=VDDA}
N 1140 100 1150 100 {lab=VDDA}
N 1150 100 1150 70 {lab=VDDA}
N 1150 70 1140 70 {lab=VDDA}
N 1310 70 1310 60 {lab=VDDA}
N 1310 60 1140 60 {lab=VDDA}
N 1310 100 1320 100 {lab=VDDA}
N 1320 100 1320 70 {lab=VDDA}
N 1320 70 1310 70 {lab=VDDA}
N 1310 250 1320 250 {lab=VDDA}
N 1320 250 1320 100 {lab=VDDA}
N 120 250 140 250 {lab=VSSA}
N 140 250 140 -60 {lab=VSSA}
N 140 -60 -300 -60 {lab=VSSA}
N 120 280 130 280 {lab=VSSA}
N 130 280 130 250 {lab=VSSA}
N 290 250 300 250 {lab=VSSA}
N 300 250 300 210 {lab=VSSA}
N 300 210 140 210 {lab=VSSA}
N 460 250 470 250 {lab=VSSA}
N 470 250 470 210 {lab=VSSA}
N 470 210 300 210 {lab=VSSA}
N 460 280 470 280 {lab=VSSA}
N 470 280 470 250 {lab=VSSA}
N 630 400 640 400 {lab=VSSA}
N 640 400 640 290 {lab=VSSA}
N 640 290 470 290 {lab=VSSA}
N 470 290 470 280 {lab=VSSA}
N 800 250 810 250 {lab=VSSA}
N 810 250 810 290 {lab=VSSA}
N 810 290 640 290 {lab=VSSA}
N 630 550 640 550 {lab=VSSA}
N 640 550 640 400 {lab=VSSA}
N 630 580 640 580 {lab=VSSA}
N 640 580 640 550 {lab=VSSA}
N 970 250 980 250 {lab=VSSA}
N 980 250 980 290 {lab=VSSA}
N 980 290 810 290 {lab=VSSA}
N 970 280 970 290 {lab=VSSA}
N 1140 250 1150 250 {lab=VSSA}
N 1150 250 1150 290 {lab=VSSA}
N 1150 290 980 290 {lab=VSSA}
N 1140 280 1140 290 {lab=VSSA}
N 1310 400 1320 400 {lab=VSSA}
N 1320 400 1320 290 {lab=VSSA}
N 1320 290 1150 290 {lab=VSSA}
N 1310 550 1320 550 {lab=VSSA}
N 1320 550 1320 400 {lab=VSSA}
N 1310 580 1320 580 {lab=VSSA}
N 1320 580 1320 550 {lab=VSSA}
N 80 100 80 -20 {lab=CK}
N 80 -20 -300 -20 {lab=CK}
N 80 250 80 100 {lab=CK}
N 250 100 250 140 {lab=CK}
N 250 140 80 140 {lab=CK}
N 590 400 240 400 {lab=CK}
N 240 400 240 140 {lab=CK}
N 760 250 760 360 {lab=CK}
N 760 360 590 360 {lab=CK}
N 590 360 590 400 {lab=CK}
N 1270 250 1270 300 {lab=CK}
N 1270 300 760 300 {lab=CK}
N 970 130 970 150 {lab=Q}
N 970 150 -310 150 {lab=Q}
N -310 150 -310 20 {lab=Q}
N -310 20 -300 20 {lab=Q}
N 970 220 970 150 {lab=Q}
N 1100 100 1100 130 {lab=Q}
N 1100 130 970 130 {lab=Q}
N 1100 250 1100 130 {lab=Q}
N 1270 100 1270 140 {lab=Q}
N 1270 140 1100 140 {lab=Q}
N 1270 550 1260 550 {lab=Q}
N 1260 550 1260 140 {lab=Q}
N 120 220 120 130 {lab=ckb}
N 250 250 250 220 {lab=ckb}
N 250 220 120 220 {lab=ckb}
N 590 250 590 200 {lab=ckb}
N 590 200 250 200 {lab=ckb}
N 250 200 250 220 {lab=ckb}
N 760 100 760 200 {lab=ckb}
N 760 200 590 200 {lab=ckb}
N 1270 400 750 400 {lab=ckb}
N 750 400 750 200 {lab=ckb}
N 420 100 420 70 {lab=master}
N 420 70 290 70 {lab=master}
N 290 280 310 280 {lab=master}
N 310 280 310 70 {lab=master}
N 420 250 310 250 {lab=master}
N 630 280 630 300 {lab=master}
N 630 300 420 300 {lab=master}
N 420 300 420 250 {lab=master}
N 630 370 630 300 {lab=master}
N 460 220 460 130 {lab=master_b}
N 590 100 590 130 {lab=master_b}
N 590 130 460 130 {lab=master_b}
N 800 130 800 160 {lab=master_b}
N 800 160 590 160 {lab=master_b}
N 590 160 590 130 {lab=master_b}
N 800 220 800 160 {lab=master_b}
N 590 550 580 550 {lab=master_b}
N 580 550 580 130 {lab=master_b}
N 930 100 930 70 {lab=slave}
N 930 70 800 70 {lab=slave}
N 800 280 820 280 {lab=slave}
N 820 280 820 70 {lab=slave}
N 930 250 820 250 {lab=slave}
N 1310 280 1310 310 {lab=slave}
N 1310 310 930 310 {lab=slave}
N 930 310 930 250 {lab=slave}
N 1310 370 1310 310 {lab=slave}
N 290 130 290 160 {lab=QB}
N 290 160 -320 160 {lab=QB}
N -320 160 -320 60 {lab=QB}
N -320 60 -300 60 {lab=QB}
N 290 220 290 160 {lab=QB}
N 1140 130 1140 170 {lab=QB}
N 1140 170 290 170 {lab=QB}
N 1140 220 1140 170 {lab=QB}
N 630 220 630 130 {lab=mp}
N 630 520 630 430 {lab=mn}
N 1310 220 1310 130 {lab=sp}
N 1310 520 1310 430 {lab=sn}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MPCK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=MNCK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 100 0 0 {name=MPM1
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 250 0 0 {name=MNM1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MPM2
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 250 0 0 {name=MNM2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 100 0 0 {name=MPM3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 250 0 0 {name=MPM4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 400 0 0 {name=MNM4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 550 0 0 {name=MNM3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 100 0 0 {name=MPS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 250 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 100 0 0 {name=MPQ
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 250 0 0 {name=MNQ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 0 {name=MPQB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 250 0 0 {name=MNQB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 100 0 0 {name=MPS3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 250 0 0 {name=MPS4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 400 0 0 {name=MNS4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 550 0 0 {name=MNS3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 250 200 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_wire.sym} 310 70 0 0 {name=l2 sig_type=std_logic lab=master}
C {devices/lab_wire.sym} 580 130 0 0 {name=l3 sig_type=std_logic lab=master_b}
C {devices/lab_wire.sym} 630 430 0 0 {name=l4 sig_type=std_logic lab=mn}
C {devices/lab_wire.sym} 630 130 0 0 {name=l5 sig_type=std_logic lab=mp}
C {devices/lab_wire.sym} 820 70 0 0 {name=l6 sig_type=std_logic lab=slave}
C {devices/lab_wire.sym} 1310 430 0 0 {name=l7 sig_type=std_logic lab=sn}
C {devices/lab_wire.sym} 1310 130 0 0 {name=l8 sig_type=std_logic lab=sp}
T {local clock inverter} 130 134 0 0 0.15 0.15 {}
T {local clock inverter} 130 284 0 0 0.15 0.15 {}
T {master gate, open while CK low} 300 134 0 0 0.15 0.15 {}
T {master gate} 300 284 0 0 0.15 0.15 {}
T {master inverter} 470 134 0 0 0.15 0.15 {}
T {master inverter} 470 284 0 0 0.15 0.15 {}
T {master keeper, weak} 640 134 0 0 0.15 0.15 {}
T {master keeper, weak} 640 284 0 0 0.15 0.15 {}
T {master keeper, weak} 640 434 0 0 0.15 0.15 {}
T {master keeper, weak} 640 584 0 0 0.15 0.15 {}
T {slave gate, open while CK high} 810 134 0 0 0.15 0.15 {}
T {slave gate} 810 284 0 0 0.15 0.15 {}
T {output, drives the next cell} 980 134 0 0 0.15 0.15 {}
T {output} 980 284 0 0 0.15 0.15 {}
T {drives the non-overlap, in the loop delay} 1150 134 0 0 0.15 0.15 {}
T {drives the non-overlap, in the loop delay} 1150 284 0 0 0.15 0.15 {}
T {slave keeper, weak} 1320 134 0 0 0.15 0.15 {}
T {slave keeper, weak} 1320 284 0 0 0.15 0.15 {}
T {slave keeper, weak} 1320 434 0 0 0.15 0.15 {}
T {slave keeper, weak} 1320 584 0 0 0.15 0.15 {}
