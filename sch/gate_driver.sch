v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 gate_driver.sch -- gated driver for one T-switch pair
============================================================} -260 -420 0 0 0.4 0.4 {}
T {Written by tools/schematics/flip_control.py, edit that file and run make schematics} -260 -330 0 0 0.25 0.25 {}
N 100 -30 110 -30 {lab=VDDA}
N 100 0 110 0 {lab=VDDA}
N 110 -30 110 0 {lab=VDDA}
N 110 0 110 130 {lab=VDDA}
N 100 30 130 30 {lab=open}
N 130 30 130 270 {lab=open}
N 60 0 40 0 {lab=ON}
N 40 0 40 170 {lab=ON}
N 100 490 120 490 {lab=stack_1}
N 120 290 120 490 {lab=stack_1}
N 100 460 140 460 {lab=VSSA}
N 140 150 140 460 {lab=VSSA}
N 100 430 160 430 {lab=open}
N 160 270 160 430 {lab=open}
N 60 460 20 460 {lab=OFF}
N 20 210 20 460 {lab=OFF}
N 460 -30 470 -30 {lab=VDDA}
N 460 0 470 0 {lab=VDDA}
N 470 -30 470 0 {lab=VDDA}
N 470 0 470 130 {lab=VDDA}
N 460 30 490 30 {lab=open}
N 490 30 490 270 {lab=open}
N 420 0 400 0 {lab=EN}
N 400 0 400 190 {lab=EN}
N 460 490 480 490 {lab=stack_2}
N 480 310 480 490 {lab=stack_2}
N 460 460 500 460 {lab=VSSA}
N 500 150 500 460 {lab=VSSA}
N 460 430 520 430 {lab=stack_1}
N 520 290 520 430 {lab=stack_1}
N 420 460 380 460 {lab=ON}
N 380 170 380 460 {lab=ON}
N 820 -30 830 -30 {lab=VDDA}
N 820 0 830 0 {lab=VDDA}
N 830 -30 830 0 {lab=VDDA}
N 830 0 830 130 {lab=VDDA}
N 820 30 850 30 {lab=open}
N 850 30 850 270 {lab=open}
N 780 0 760 0 {lab=OFF}
N 760 0 760 210 {lab=OFF}
N 820 490 840 490 {lab=VSSA}
N 820 460 840 460 {lab=VSSA}
N 840 150 840 460 {lab=VSSA}
N 840 460 840 490 {lab=VSSA}
N 820 430 860 430 {lab=stack_2}
N 860 310 860 430 {lab=stack_2}
N 780 460 740 460 {lab=EN}
N 740 190 740 460 {lab=EN}
N 1180 -30 1190 -30 {lab=VDDA}
N 1180 0 1190 0 {lab=VDDA}
N 1190 -30 1190 0 {lab=VDDA}
N 1190 0 1190 130 {lab=VDDA}
N 1180 30 1210 30 {lab=G}
N 1210 30 1210 230 {lab=G}
N 1140 0 1120 0 {lab=open}
N 1120 0 1120 270 {lab=open}
N 1180 490 1200 490 {lab=VSSA}
N 1180 460 1200 460 {lab=VSSA}
N 1200 150 1200 460 {lab=VSSA}
N 1200 460 1200 490 {lab=VSSA}
N 1180 430 1220 430 {lab=G}
N 1220 230 1220 430 {lab=G}
N 1140 460 1100 460 {lab=open}
N 1100 270 1100 460 {lab=open}
N 1540 -30 1550 -30 {lab=VDDA}
N 1540 0 1550 0 {lab=VDDA}
N 1550 -30 1550 0 {lab=VDDA}
N 1550 0 1550 130 {lab=VDDA}
N 1540 30 1570 30 {lab=closed}
N 1570 30 1570 330 {lab=closed}
N 1500 0 1480 0 {lab=open}
N 1480 0 1480 270 {lab=open}
N 1540 490 1560 490 {lab=VSSA}
N 1540 460 1560 460 {lab=VSSA}
N 1560 150 1560 460 {lab=VSSA}
N 1560 460 1560 490 {lab=VSSA}
N 1540 430 1580 430 {lab=closed}
N 1580 330 1580 430 {lab=closed}
N 1500 460 1460 460 {lab=open}
N 1460 270 1460 460 {lab=open}
N 1900 -30 1910 -30 {lab=VDDA}
N 1900 0 1910 0 {lab=VDDA}
N 1910 -30 1910 0 {lab=VDDA}
N 1910 0 1910 130 {lab=VDDA}
N 1900 30 1930 30 {lab=GB}
N 1930 30 1930 250 {lab=GB}
N 1860 0 1840 0 {lab=closed}
N 1840 0 1840 330 {lab=closed}
N 1900 490 1920 490 {lab=VSSA}
N 1900 460 1920 460 {lab=VSSA}
N 1920 150 1920 460 {lab=VSSA}
N 1920 460 1920 490 {lab=VSSA}
N 1900 430 1940 430 {lab=GB}
N 1940 250 1940 430 {lab=GB}
N 1860 460 1820 460 {lab=closed}
N 1820 330 1820 460 {lab=closed}
N -260 130 110 130 {lab=VDDA}
N 110 130 470 130 {lab=VDDA}
N 470 130 830 130 {lab=VDDA}
N 830 130 1190 130 {lab=VDDA}
N 1190 130 1550 130 {lab=VDDA}
N 1550 130 1910 130 {lab=VDDA}
N -260 150 140 150 {lab=VSSA}
N 140 150 500 150 {lab=VSSA}
N 500 150 840 150 {lab=VSSA}
N 840 150 1200 150 {lab=VSSA}
N 1200 150 1560 150 {lab=VSSA}
N 1560 150 1920 150 {lab=VSSA}
N -260 170 40 170 {lab=ON}
N 40 170 380 170 {lab=ON}
N -260 190 400 190 {lab=EN}
N 400 190 740 190 {lab=EN}
N -260 210 20 210 {lab=OFF}
N 20 210 760 210 {lab=OFF}
N -260 230 1210 230 {lab=G}
N 1210 230 1220 230 {lab=G}
N -260 250 1930 250 {lab=GB}
N 1930 250 1940 250 {lab=GB}
N 130 270 160 270 {lab=open}
N 160 270 490 270 {lab=open}
N 490 270 850 270 {lab=open}
N 850 270 1100 270 {lab=open}
N 1100 270 1120 270 {lab=open}
N 1120 270 1460 270 {lab=open}
N 1460 270 1480 270 {lab=open}
N 120 290 520 290 {lab=stack_1}
N 480 310 860 310 {lab=stack_2}
N 1570 330 1580 330 {lab=closed}
N 1580 330 1820 330 {lab=closed}
N 1820 330 1840 330 {lab=closed}
C {devices/iopin.sym} -260 130 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 150 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -260 170 0 0 {name=p3 lab=ON}
C {devices/ipin.sym} -260 190 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -260 210 0 0 {name=p5 lab=OFF}
C {devices/opin.sym} -260 230 0 0 {name=p6 lab=G}
C {devices/opin.sym} -260 250 0 0 {name=p7 lab=GB}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MPA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 460 0 0 {name=MNC
l=3u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MPB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 460 0 0 {name=MNA
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPC
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 460 0 0 {name=MNB
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=MPG
l=0.45u
w=wg
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 460 0 0 {name=MNG
l=0.45u
w=\{wg/2\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 460 0 0 {name=MNI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MPGB
l=0.45u
w=wgb
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 460 0 0 {name=MNGB
l=0.45u
w=\{wgb/2\}
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 130 270 0 0 {name=l1 sig_type=std_logic lab=open}
C {devices/lab_wire.sym} 120 290 0 0 {name=l2 sig_type=std_logic lab=stack_1}
C {devices/lab_wire.sym} 480 310 0 0 {name=l3 sig_type=std_logic lab=stack_2}
C {devices/lab_wire.sym} 1570 330 0 0 {name=l4 sig_type=std_logic lab=closed}
T {breaks the pair, in the flip path} 40 -120 0 0 0.15 0.15 {}
T {L 3u: slow make, sets the 1 to 2 ns gap} 40 594 0 0 0.15 0.15 {}
T {range gate} 400 -168 0 0 0.15 0.15 {}
T {stacked N} 400 570 0 0 0.15 0.15 {}
T {other pair's P gate} 760 -144 0 0 0.15 0.15 {}
T {stacked N} 760 618 0 0 0.15 0.15 {}
T {wg: N gates of the quad} 1120 -120 0 0 0.15 0.15 {}
T {half of wg} 1120 594 0 0 0.15 0.15 {}
T {taper to the P gate driver} 1480 -168 0 0 0.15 0.15 {}
T {taper to the P gate driver} 1480 570 0 0 0.15 0.15 {}
T {wgb: P gates of the quad} 1840 -144 0 0 0.15 0.15 {}
T {half of wgb} 1840 618 0 0 0.15 0.15 {}
T {Close only once the other pair is open} 20 -230 0 0 0.3 0.3 {}
T {Outputs} 1100 -230 0 0 0.3 0.3 {}
