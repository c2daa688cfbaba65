v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 gate_driver.sch -- gated driver for one T-switch pair
============================================================} 0 -260 0 0 0.4 0.4 {}
N 120 70 120 -100 {lab=VDDA}
N 120 -100 -300 -100 {lab=VDDA}
N 120 100 130 100 {lab=VDDA}
N 130 100 130 70 {lab=VDDA}
N 130 70 120 70 {lab=VDDA}
N 290 70 290 60 {lab=VDDA}
N 290 60 120 60 {lab=VDDA}
N 290 100 300 100 {lab=VDDA}
N 300 100 300 70 {lab=VDDA}
N 300 70 290 70 {lab=VDDA}
N 460 70 460 60 {lab=VDDA}
N 460 60 290 60 {lab=VDDA}
N 460 100 470 100 {lab=VDDA}
N 470 100 470 70 {lab=VDDA}
N 470 70 460 70 {lab=VDDA}
N 630 70 630 60 {lab=VDDA}
N 630 60 460 60 {lab=VDDA}
N 630 100 640 100 {lab=VDDA}
N 640 100 640 70 {lab=VDDA}
N 640 70 630 70 {lab=VDDA}
N 800 70 800 60 {lab=VDDA}
N 800 60 630 60 {lab=VDDA}
N 800 100 810 100 {lab=VDDA}
N 810 100 810 70 {lab=VDDA}
N 810 70 800 70 {lab=VDDA}
N 120 400 140 400 {lab=VSSA}
N 140 400 140 -60 {lab=VSSA}
N 140 -60 -300 -60 {lab=VSSA}
N 120 550 130 550 {lab=VSSA}
N 130 550 130 400 {lab=VSSA}
N 120 580 130 580 {lab=VSSA}
N 130 580 130 550 {lab=VSSA}
N 460 400 470 400 {lab=VSSA}
N 470 400 470 360 {lab=VSSA}
N 470 360 140 360 {lab=VSSA}
N 460 430 470 430 {lab=VSSA}
N 470 430 470 400 {lab=VSSA}
N 630 400 640 400 {lab=VSSA}
N 640 400 640 360 {lab=VSSA}
N 640 360 470 360 {lab=VSSA}
N 630 430 640 430 {lab=VSSA}
N 640 430 640 400 {lab=VSSA}
N 800 400 810 400 {lab=VSSA}
N 810 400 810 360 {lab=VSSA}
N 810 360 640 360 {lab=VSSA}
N 800 430 810 430 {lab=VSSA}
N 810 430 810 400 {lab=VSSA}
N 290 130 290 140 {lab=open}
N 290 140 120 140 {lab=open}
N 120 140 120 130 {lab=open}
N 120 370 120 140 {lab=open}
N 420 100 420 130 {lab=open}
N 420 130 290 130 {lab=open}
N 590 100 590 140 {lab=open}
N 590 140 420 140 {lab=open}
N 420 140 420 130 {lab=open}
N 420 400 420 140 {lab=open}
N 590 400 590 140 {lab=open}
N 760 100 760 130 {lab=closed}
N 760 130 630 130 {lab=closed}
N 630 370 630 130 {lab=closed}
N 760 400 760 370 {lab=closed}
N 760 370 630 370 {lab=closed}
N 80 100 80 -20 {lab=ON}
N 80 -20 -300 -20 {lab=ON}
N 80 400 80 100 {lab=ON}
N 250 100 250 20 {lab=EN}
N 250 20 -300 20 {lab=EN}
N 80 550 70 550 {lab=EN}
N 70 550 70 20 {lab=EN}
N 460 130 460 150 {lab=G}
N 460 150 -310 150 {lab=G}
N -310 150 -310 60 {lab=G}
N -310 60 -300 60 {lab=G}
N 460 370 460 150 {lab=G}
N 800 130 800 160 {lab=GB}
N 800 160 -320 160 {lab=GB}
N -320 160 -320 100 {lab=GB}
N -320 100 -300 100 {lab=GB}
N 800 370 800 160 {lab=GB}
N 120 520 120 430 {lab=stack}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=ON}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=G}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=GB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MPA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 100 0 0 {name=MPB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MNA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=MNB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MPG
l=0.45u
w=wg
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MNG
l=0.45u
w=\{wg/2\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 100 0 0 {name=MPI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 400 0 0 {name=MNI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 100 0 0 {name=MPGB
l=0.45u
w=wgb
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MNGB
l=0.45u
w=\{wgb/2\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 760 130 0 0 {name=l1 sig_type=std_logic lab=closed}
C {devices/lab_wire.sym} 420 130 0 0 {name=l2 sig_type=std_logic lab=open}
C {devices/lab_wire.sym} 120 430 0 0 {name=l3 sig_type=std_logic lab=stack}
T {gate, drives 21u of inverters} 130 134 0 0 0.15 0.15 {}
T {gate, drives 21u of inverters} 300 134 0 0 0.15 0.15 {}
T {stacked N at P width} 130 434 0 0 0.15 0.15 {}
T {stacked N at P width} 130 584 0 0 0.15 0.15 {}
T {wg: N gates of the quad} 470 134 0 0 0.15 0.15 {}
T {half of wg} 470 434 0 0 0.15 0.15 {}
T {taper to the P gate driver} 640 134 0 0 0.15 0.15 {}
T {taper to the P gate driver} 640 434 0 0 0.15 0.15 {}
T {wgb: P gates of the quad} 810 134 0 0 0.15 0.15 {}
T {half of wgb} 810 434 0 0 0.15 0.15 {}
