v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 toggle_flop.sch -- toggle flip-flop on the falling edge of CKB
============================================================} -260 -420 0 0 0.4 0.4 {}
T {Written by tools/schematics/flip_control.py, edit that file and run make schematics} -260 -330 0 0 0.25 0.25 {}
N 100 -30 110 -30 {lab=VDDA}
N 100 0 110 0 {lab=VDDA}
N 110 -30 110 0 {lab=VDDA}
N 110 0 110 130 {lab=VDDA}
N 100 30 130 30 {lab=ck}
N 130 30 130 230 {lab=ck}
N 60 0 40 0 {lab=CKB}
N 40 0 40 170 {lab=CKB}
N 100 530 120 530 {lab=VSSA}
N 100 500 120 500 {lab=VSSA}
N 120 150 120 500 {lab=VSSA}
N 120 500 120 530 {lab=VSSA}
N 100 470 140 470 {lab=ck}
N 140 230 140 470 {lab=ck}
N 60 500 20 500 {lab=CKB}
N 20 170 20 500 {lab=CKB}
N 460 -30 470 -30 {lab=master}
N 470 -30 470 250 {lab=master}
N 460 0 490 0 {lab=VDDA}
N 490 0 490 130 {lab=VDDA}
N 460 30 510 30 {lab=QB}
N 510 30 510 210 {lab=QB}
N 420 0 400 0 {lab=ck}
N 400 0 400 230 {lab=ck}
N 460 530 480 530 {lab=master}
N 480 250 480 530 {lab=master}
N 460 500 500 500 {lab=VSSA}
N 500 150 500 500 {lab=VSSA}
N 460 470 520 470 {lab=QB}
N 520 210 520 470 {lab=QB}
N 420 500 380 500 {lab=CKB}
N 380 170 380 500 {lab=CKB}
N 820 -30 830 -30 {lab=VDDA}
N 820 0 830 0 {lab=VDDA}
N 830 -30 830 0 {lab=VDDA}
N 830 0 830 130 {lab=VDDA}
N 820 30 850 30 {lab=master_b}
N 850 30 850 270 {lab=master_b}
N 780 0 760 0 {lab=master}
N 760 0 760 250 {lab=master}
N 820 530 840 530 {lab=VSSA}
N 820 500 840 500 {lab=VSSA}
N 840 150 840 500 {lab=VSSA}
N 840 500 840 530 {lab=VSSA}
N 820 470 860 470 {lab=master_b}
N 860 270 860 470 {lab=master_b}
N 780 500 740 500 {lab=master}
N 740 250 740 500 {lab=master}
N 1180 -30 1190 -30 {lab=VDDA}
N 1180 0 1190 0 {lab=VDDA}
N 1190 -30 1190 0 {lab=VDDA}
N 1190 0 1190 130 {lab=VDDA}
N 1180 30 1210 30 {lab=mp}
N 1210 30 1210 290 {lab=mp}
N 1140 0 1120 0 {lab=master_b}
N 1120 0 1120 270 {lab=master_b}
N 1180 530 1200 530 {lab=VSSA}
N 1180 500 1200 500 {lab=VSSA}
N 1200 150 1200 500 {lab=VSSA}
N 1200 500 1200 530 {lab=VSSA}
N 1180 470 1220 470 {lab=mn}
N 1220 310 1220 470 {lab=mn}
N 1140 500 1100 500 {lab=master_b}
N 1100 270 1100 500 {lab=master_b}
N 1540 -30 1550 -30 {lab=mp}
N 1550 -30 1550 290 {lab=mp}
N 1540 0 1570 0 {lab=VDDA}
N 1570 0 1570 130 {lab=VDDA}
N 1540 30 1590 30 {lab=master}
N 1590 30 1590 250 {lab=master}
N 1500 0 1480 0 {lab=CKB}
N 1480 0 1480 170 {lab=CKB}
N 1540 530 1560 530 {lab=mn}
N 1560 310 1560 530 {lab=mn}
N 1540 500 1580 500 {lab=VSSA}
N 1580 150 1580 500 {lab=VSSA}
N 1540 470 1600 470 {lab=master}
N 1600 250 1600 470 {lab=master}
N 1500 500 1460 500 {lab=ck}
N 1460 230 1460 500 {lab=ck}
N 1900 -30 1910 -30 {lab=slave}
N 1910 -30 1910 330 {lab=slave}
N 1900 0 1930 0 {lab=VDDA}
N 1930 0 1930 130 {lab=VDDA}
N 1900 30 1950 30 {lab=master_b}
N 1950 30 1950 270 {lab=master_b}
N 1860 0 1840 0 {lab=CKB}
N 1840 0 1840 170 {lab=CKB}
N 1900 530 1920 530 {lab=slave}
N 1920 330 1920 530 {lab=slave}
N 1900 500 1940 500 {lab=VSSA}
N 1940 150 1940 500 {lab=VSSA}
N 1900 470 1960 470 {lab=master_b}
N 1960 270 1960 470 {lab=master_b}
N 1860 500 1820 500 {lab=ck}
N 1820 230 1820 500 {lab=ck}
N 2260 -30 2270 -30 {lab=VDDA}
N 2260 0 2270 0 {lab=VDDA}
N 2270 -30 2270 0 {lab=VDDA}
N 2270 0 2270 130 {lab=VDDA}
N 2260 30 2290 30 {lab=Q}
N 2290 30 2290 190 {lab=Q}
N 2220 0 2200 0 {lab=slave}
N 2200 0 2200 330 {lab=slave}
N 2260 530 2280 530 {lab=VSSA}
N 2260 500 2280 500 {lab=VSSA}
N 2280 150 2280 500 {lab=VSSA}
N 2280 500 2280 530 {lab=VSSA}
N 2260 470 2300 470 {lab=Q}
N 2300 190 2300 470 {lab=Q}
N 2220 500 2180 500 {lab=slave}
N 2180 330 2180 500 {lab=slave}
N 2620 -30 2630 -30 {lab=VDDA}
N 2620 0 2630 0 {lab=VDDA}
N 2630 -30 2630 0 {lab=VDDA}
N 2630 0 2630 130 {lab=VDDA}
N 2620 30 2650 30 {lab=QB}
N 2650 30 2650 210 {lab=QB}
N 2580 0 2560 0 {lab=Q}
N 2560 0 2560 190 {lab=Q}
N 2620 530 2640 530 {lab=VSSA}
N 2620 500 2640 500 {lab=VSSA}
N 2640 150 2640 500 {lab=VSSA}
N 2640 500 2640 530 {lab=VSSA}
N 2620 470 2660 470 {lab=QB}
N 2660 210 2660 470 {lab=QB}
N 2580 500 2540 500 {lab=Q}
N 2540 190 2540 500 {lab=Q}
N 2980 -30 2990 -30 {lab=VDDA}
N 2980 0 2990 0 {lab=VDDA}
N 2990 -30 2990 0 {lab=VDDA}
N 2990 0 2990 130 {lab=VDDA}
N 2980 30 3010 30 {lab=sp}
N 3010 30 3010 350 {lab=sp}
N 2940 0 2920 0 {lab=Q}
N 2920 0 2920 190 {lab=Q}
N 2980 530 3000 530 {lab=VSSA}
N 2980 500 3000 500 {lab=VSSA}
N 3000 150 3000 500 {lab=VSSA}
N 3000 500 3000 530 {lab=VSSA}
N 2980 470 3020 470 {lab=sn}
N 3020 370 3020 470 {lab=sn}
N 2940 500 2900 500 {lab=Q}
N 2900 190 2900 500 {lab=Q}
N 3340 -30 3350 -30 {lab=sp}
N 3350 -30 3350 350 {lab=sp}
N 3340 0 3370 0 {lab=VDDA}
N 3370 0 3370 130 {lab=VDDA}
N 3340 30 3390 30 {lab=slave}
N 3390 30 3390 330 {lab=slave}
N 3300 0 3280 0 {lab=ck}
N 3280 0 3280 230 {lab=ck}
N 3340 530 3360 530 {lab=sn}
N 3360 370 3360 530 {lab=sn}
N 3340 500 3380 500 {lab=VSSA}
N 3380 150 3380 500 {lab=VSSA}
N 3340 470 3400 470 {lab=slave}
N 3400 330 3400 470 {lab=slave}
N 3300 500 3260 500 {lab=CKB}
N 3260 170 3260 500 {lab=CKB}
N -260 130 110 130 {lab=VDDA}
N 110 130 490 130 {lab=VDDA}
N 490 130 830 130 {lab=VDDA}
N 830 130 1190 130 {lab=VDDA}
N 1190 130 1570 130 {lab=VDDA}
N 1570 130 1930 130 {lab=VDDA}
N 1930 130 2270 130 {lab=VDDA}
N 2270 130 2630 130 {lab=VDDA}
N 2630 130 2990 130 {lab=VDDA}
N 2990 130 3370 130 {lab=VDDA}
N -260 150 120 150 {lab=VSSA}
N 120 150 500 150 {lab=VSSA}
N 500 150 840 150 {lab=VSSA}
N 840 150 1200 150 {lab=VSSA}
N 1200 150 1580 150 {lab=VSSA}
N 1580 150 1940 150 {lab=VSSA}
N 1940 150 2280 150 {lab=VSSA}
N 2280 150 2640 150 {lab=VSSA}
N 2640 150 3000 150 {lab=VSSA}
N 3000 150 3380 150 {lab=VSSA}
N -260 170 20 170 {lab=CKB}
N 20 170 40 170 {lab=CKB}
N 40 170 380 170 {lab=CKB}
N 380 170 1480 170 {lab=CKB}
N 1480 170 1840 170 {lab=CKB}
N 1840 170 3260 170 {lab=CKB}
N -260 190 2290 190 {lab=Q}
N 2290 190 2300 190 {lab=Q}
N 2300 190 2540 190 {lab=Q}
N 2540 190 2560 190 {lab=Q}
N 2560 190 2900 190 {lab=Q}
N 2900 190 2920 190 {lab=Q}
N -260 210 510 210 {lab=QB}
N 510 210 520 210 {lab=QB}
N 520 210 2650 210 {lab=QB}
N 2650 210 2660 210 {lab=QB}
N 130 230 140 230 {lab=ck}
N 140 230 400 230 {lab=ck}
N 400 230 1460 230 {lab=ck}
N 1460 230 1820 230 {lab=ck}
N 1820 230 3280 230 {lab=ck}
N 470 250 480 250 {lab=master}
N 480 250 740 250 {lab=master}
N 740 250 760 250 {lab=master}
N 760 250 1590 250 {lab=master}
N 1590 250 1600 250 {lab=master}
N 850 270 860 270 {lab=master_b}
N 860 270 1100 270 {lab=master_b}
N 1100 270 1120 270 {lab=master_b}
N 1120 270 1950 270 {lab=master_b}
N 1950 270 1960 270 {lab=master_b}
N 1210 290 1550 290 {lab=mp}
N 1220 310 1560 310 {lab=mn}
N 1910 330 1920 330 {lab=slave}
N 1920 330 2180 330 {lab=slave}
N 2180 330 2200 330 {lab=slave}
N 2200 330 3390 330 {lab=slave}
N 3390 330 3400 330 {lab=slave}
N 3010 350 3350 350 {lab=sp}
N 3020 370 3360 370 {lab=sn}
C {devices/iopin.sym} -260 130 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 150 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -260 170 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -260 190 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -260 210 0 0 {name=p5 lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MPCK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 500 0 0 {name=MNCK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MPM1
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 500 0 0 {name=MNM1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPM2
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=MNM2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=MPM3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 500 0 0 {name=MNM3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPM4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 500 0 0 {name=MNM4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MPS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 500 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MPQ
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 500 0 0 {name=MNQ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MPQB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 500 0 0 {name=MNQB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 0 0 0 {name=MPS3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 500 0 0 {name=MNS3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 0 0 0 {name=MPS4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 500 0 0 {name=MNS4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 130 230 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_wire.sym} 470 250 0 0 {name=l2 sig_type=std_logic lab=master}
C {devices/lab_wire.sym} 850 270 0 0 {name=l3 sig_type=std_logic lab=master_b}
C {devices/lab_wire.sym} 1210 290 0 0 {name=l4 sig_type=std_logic lab=mp}
C {devices/lab_wire.sym} 1220 310 0 0 {name=l5 sig_type=std_logic lab=mn}
C {devices/lab_wire.sym} 1910 330 0 0 {name=l6 sig_type=std_logic lab=slave}
C {devices/lab_wire.sym} 3010 350 0 0 {name=l7 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 3020 370 0 0 {name=l8 sig_type=std_logic lab=sn}
T {clock inverter, P twice N} 40 -120 0 0 0.15 0.15 {}
T {clock inverter} 40 634 0 0 0.15 0.15 {}
T {master transmission gate} 400 -168 0 0 0.15 0.15 {}
T {master transmission gate} 400 610 0 0 0.15 0.15 {}
T {master inverter} 760 -144 0 0 0.15 0.15 {}
T {master inverter} 760 658 0 0 0.15 0.15 {}
T {weak clocked keeper} 1120 -120 0 0 0.15 0.15 {}
T {weak clocked keeper} 1120 634 0 0 0.15 0.15 {}
T {keeper clock} 1480 -168 0 0 0.15 0.15 {}
T {keeper clock} 1480 610 0 0 0.15 0.15 {}
T {slave gate, P first on CKB} 1840 -144 0 0 0.15 0.15 {}
T {slave gate} 1840 658 0 0 0.15 0.15 {}
T {drives the drivers and the wire} 2200 -120 0 0 0.15 0.15 {}
T {drives the drivers and the wire} 2200 634 0 0 0.15 0.15 {}
T {drives the drivers and the wire} 2560 -168 0 0 0.15 0.15 {}
T {drives the drivers and the wire} 2560 610 0 0 0.15 0.15 {}
T {weak clocked keeper} 2920 -144 0 0 0.15 0.15 {}
T {weak clocked keeper} 2920 658 0 0 0.15 0.15 {}
T {keeper clock} 3280 -120 0 0 0.15 0.15 {}
T {keeper clock} 3280 634 0 0 0.15 0.15 {}
T {Master, open while CKB is high} 380 -230 0 0 0.3 0.3 {}
T {Slave, open while CKB is low} 1820 -230 0 0 0.3 0.3 {}
