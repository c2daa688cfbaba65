v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 direction_arbiter.sch -- trigger latches for CPH and CPL, CPH first
============================================================} -260 -420 0 0 0.4 0.4 {}
T {Written by tools/schematics/flip_control.py, edit that file and run make schematics} -260 -330 0 0 0.25 0.25 {}
N 100 -30 110 -30 {lab=VDDA}
N 100 0 110 0 {lab=VDDA}
N 110 -30 110 0 {lab=VDDA}
N 110 0 110 130 {lab=VDDA}
N 100 30 130 30 {lab=up_n}
N 130 30 130 290 {lab=up_n}
N 60 0 40 0 {lab=down_n}
N 40 0 40 310 {lab=down_n}
N 100 610 120 610 {lab=n_u}
N 120 330 120 610 {lab=n_u}
N 100 580 140 580 {lab=VSSA}
N 140 150 140 580 {lab=VSSA}
N 100 550 160 550 {lab=up_n}
N 160 290 160 550 {lab=up_n}
N 60 580 20 580 {lab=down_n}
N 20 310 20 580 {lab=down_n}
N 460 -30 470 -30 {lab=VDDA}
N 460 0 470 0 {lab=VDDA}
N 470 -30 470 0 {lab=VDDA}
N 470 0 470 130 {lab=VDDA}
N 460 30 490 30 {lab=up_n}
N 490 30 490 290 {lab=up_n}
N 420 0 400 0 {lab=ARMED}
N 400 0 400 210 {lab=ARMED}
N 460 610 480 610 {lab=r_u}
N 480 350 480 610 {lab=r_u}
N 460 580 500 580 {lab=VSSA}
N 500 150 500 580 {lab=VSSA}
N 460 550 520 550 {lab=n_u}
N 520 330 520 550 {lab=n_u}
N 420 580 380 580 {lab=UP}
N 380 170 380 580 {lab=UP}
N 820 -30 830 -30 {lab=VDDA}
N 820 0 830 0 {lab=VDDA}
N 830 -30 830 0 {lab=VDDA}
N 830 0 830 130 {lab=VDDA}
N 820 30 850 30 {lab=p_u}
N 850 30 850 370 {lab=p_u}
N 780 0 760 0 {lab=UP}
N 760 0 760 170 {lab=UP}
N 820 610 840 610 {lab=r_u}
N 840 350 840 610 {lab=r_u}
N 820 580 860 580 {lab=VSSA}
N 860 150 860 580 {lab=VSSA}
N 820 550 880 550 {lab=n_u}
N 880 330 880 550 {lab=n_u}
N 780 580 740 580 {lab=GRANT_UP}
N 740 230 740 580 {lab=GRANT_UP}
N 1180 -30 1190 -30 {lab=p_u}
N 1190 -30 1190 370 {lab=p_u}
N 1180 0 1210 0 {lab=VDDA}
N 1210 0 1210 130 {lab=VDDA}
N 1180 30 1230 30 {lab=up_n}
N 1230 30 1230 290 {lab=up_n}
N 1140 0 1120 0 {lab=GRANT_UP}
N 1120 0 1120 230 {lab=GRANT_UP}
N 1180 610 1200 610 {lab=VSSA}
N 1180 580 1200 580 {lab=VSSA}
N 1200 150 1200 580 {lab=VSSA}
N 1200 580 1200 610 {lab=VSSA}
N 1180 550 1220 550 {lab=r_u}
N 1220 350 1220 550 {lab=r_u}
N 1140 580 1100 580 {lab=ARMED}
N 1100 210 1100 580 {lab=ARMED}
N 1540 -30 1550 -30 {lab=down_n}
N 1550 -30 1550 310 {lab=down_n}
N 1540 0 1570 0 {lab=VDDA}
N 1570 0 1570 130 {lab=VDDA}
N 1540 30 1590 30 {lab=GRANT_UP}
N 1590 30 1590 230 {lab=GRANT_UP}
N 1500 0 1480 0 {lab=up_n}
N 1480 0 1480 290 {lab=up_n}
N 1540 610 1560 610 {lab=VSSA}
N 1540 580 1560 580 {lab=VSSA}
N 1560 150 1560 580 {lab=VSSA}
N 1560 580 1560 610 {lab=VSSA}
N 1540 550 1580 550 {lab=GRANT_UP}
N 1580 230 1580 550 {lab=GRANT_UP}
N 1500 580 1460 580 {lab=up_n}
N 1460 290 1460 580 {lab=up_n}
N 1900 -30 1910 -30 {lab=VDDA}
N 1900 0 1910 0 {lab=VDDA}
N 1910 -30 1910 0 {lab=VDDA}
N 1910 0 1910 130 {lab=VDDA}
N 1900 30 1930 30 {lab=down_n}
N 1930 30 1930 310 {lab=down_n}
N 1860 0 1840 0 {lab=up_n}
N 1840 0 1840 290 {lab=up_n}
N 1900 610 1920 610 {lab=n_d}
N 1920 390 1920 610 {lab=n_d}
N 1900 580 1940 580 {lab=VSSA}
N 1940 150 1940 580 {lab=VSSA}
N 1900 550 1960 550 {lab=down_n}
N 1960 310 1960 550 {lab=down_n}
N 1860 580 1820 580 {lab=up_n}
N 1820 290 1820 580 {lab=up_n}
N 2260 -30 2270 -30 {lab=VDDA}
N 2260 0 2270 0 {lab=VDDA}
N 2270 -30 2270 0 {lab=VDDA}
N 2270 0 2270 130 {lab=VDDA}
N 2260 30 2290 30 {lab=down_n}
N 2290 30 2290 310 {lab=down_n}
N 2220 0 2200 0 {lab=ARMED}
N 2200 0 2200 210 {lab=ARMED}
N 2260 610 2280 610 {lab=r_d}
N 2280 410 2280 610 {lab=r_d}
N 2260 580 2300 580 {lab=VSSA}
N 2300 150 2300 580 {lab=VSSA}
N 2260 550 2320 550 {lab=n_d}
N 2320 390 2320 550 {lab=n_d}
N 2220 580 2180 580 {lab=DOWN}
N 2180 190 2180 580 {lab=DOWN}
N 2620 -30 2630 -30 {lab=VDDA}
N 2620 0 2630 0 {lab=VDDA}
N 2630 -30 2630 0 {lab=VDDA}
N 2630 0 2630 130 {lab=VDDA}
N 2620 30 2650 30 {lab=p_d}
N 2650 30 2650 430 {lab=p_d}
N 2580 0 2560 0 {lab=DOWN}
N 2560 0 2560 190 {lab=DOWN}
N 2620 610 2640 610 {lab=r_d}
N 2640 410 2640 610 {lab=r_d}
N 2620 580 2660 580 {lab=VSSA}
N 2660 150 2660 580 {lab=VSSA}
N 2620 550 2680 550 {lab=n_d}
N 2680 390 2680 550 {lab=n_d}
N 2580 580 2540 580 {lab=GRANT_DOWN}
N 2540 250 2540 580 {lab=GRANT_DOWN}
N 2980 -30 2990 -30 {lab=p_d}
N 2990 -30 2990 430 {lab=p_d}
N 2980 0 3010 0 {lab=VDDA}
N 3010 0 3010 130 {lab=VDDA}
N 2980 30 3030 30 {lab=down_n}
N 3030 30 3030 310 {lab=down_n}
N 2940 0 2920 0 {lab=GRANT_DOWN}
N 2920 0 2920 250 {lab=GRANT_DOWN}
N 2980 610 3000 610 {lab=VSSA}
N 2980 580 3000 580 {lab=VSSA}
N 3000 150 3000 580 {lab=VSSA}
N 3000 580 3000 610 {lab=VSSA}
N 2980 550 3020 550 {lab=r_d}
N 3020 410 3020 550 {lab=r_d}
N 2940 580 2900 580 {lab=ARMED}
N 2900 210 2900 580 {lab=ARMED}
N 3340 -30 3350 -30 {lab=up_n}
N 3350 -30 3350 290 {lab=up_n}
N 3340 0 3370 0 {lab=VDDA}
N 3370 0 3370 130 {lab=VDDA}
N 3340 30 3390 30 {lab=GRANT_DOWN}
N 3390 30 3390 250 {lab=GRANT_DOWN}
N 3300 0 3280 0 {lab=down_n}
N 3280 0 3280 310 {lab=down_n}
N 3340 610 3360 610 {lab=VSSA}
N 3340 580 3360 580 {lab=VSSA}
N 3360 150 3360 580 {lab=VSSA}
N 3360 580 3360 610 {lab=VSSA}
N 3340 550 3380 550 {lab=GRANT_DOWN}
N 3380 250 3380 550 {lab=GRANT_DOWN}
N 3300 580 3260 580 {lab=down_n}
N 3260 310 3260 580 {lab=down_n}
N 3700 -30 3710 -30 {lab=VDDA}
N 3700 0 3710 0 {lab=VDDA}
N 3710 -30 3710 0 {lab=VDDA}
N 3710 0 3710 130 {lab=VDDA}
N 3700 30 3730 30 {lab=start_p}
N 3730 30 3730 450 {lab=start_p}
N 3660 0 3640 0 {lab=GRANT_UP}
N 3640 0 3640 230 {lab=GRANT_UP}
N 3700 610 3720 610 {lab=VSSA}
N 3700 580 3720 580 {lab=VSSA}
N 3720 150 3720 580 {lab=VSSA}
N 3720 580 3720 610 {lab=VSSA}
N 3700 550 3740 550 {lab=START_N}
N 3740 270 3740 550 {lab=START_N}
N 3660 580 3620 580 {lab=GRANT_UP}
N 3620 230 3620 580 {lab=GRANT_UP}
N 4060 -30 4070 -30 {lab=start_p}
N 4070 -30 4070 450 {lab=start_p}
N 4060 0 4090 0 {lab=VDDA}
N 4090 0 4090 130 {lab=VDDA}
N 4060 30 4110 30 {lab=START_N}
N 4110 30 4110 270 {lab=START_N}
N 4020 0 4000 0 {lab=GRANT_DOWN}
N 4000 0 4000 250 {lab=GRANT_DOWN}
N 4060 610 4080 610 {lab=VSSA}
N 4060 580 4080 580 {lab=VSSA}
N 4080 150 4080 580 {lab=VSSA}
N 4080 580 4080 610 {lab=VSSA}
N 4060 550 4100 550 {lab=START_N}
N 4100 270 4100 550 {lab=START_N}
N 4020 580 3980 580 {lab=GRANT_DOWN}
N 3980 250 3980 580 {lab=GRANT_DOWN}
N -260 130 110 130 {lab=VDDA}
N 110 130 470 130 {lab=VDDA}
N 470 130 830 130 {lab=VDDA}
N 830 130 1210 130 {lab=VDDA}
N 1210 130 1570 130 {lab=VDDA}
N 1570 130 1910 130 {lab=VDDA}
N 1910 130 2270 130 {lab=VDDA}
N 2270 130 2630 130 {lab=VDDA}
N 2630 130 3010 130 {lab=VDDA}
N 3010 130 3370 130 {lab=VDDA}
N 3370 130 3710 130 {lab=VDDA}
N 3710 130 4090 130 {lab=VDDA}
N -260 150 140 150 {lab=VSSA}
N 140 150 500 150 {lab=VSSA}
N 500 150 860 150 {lab=VSSA}
N 860 150 1200 150 {lab=VSSA}
N 1200 150 1560 150 {lab=VSSA}
N 1560 150 1940 150 {lab=VSSA}
N 1940 150 2300 150 {lab=VSSA}
N 2300 150 2660 150 {lab=VSSA}
N 2660 150 3000 150 {lab=VSSA}
N 3000 150 3360 150 {lab=VSSA}
N 3360 150 3720 150 {lab=VSSA}
N 3720 150 4080 150 {lab=VSSA}
N -260 170 380 170 {lab=UP}
N 380 170 760 170 {lab=UP}
N -260 190 2180 190 {lab=DOWN}
N 2180 190 2560 190 {lab=DOWN}
N -260 210 400 210 {lab=ARMED}
N 400 210 1100 210 {lab=ARMED}
N 1100 210 2200 210 {lab=ARMED}
N 2200 210 2900 210 {lab=ARMED}
N -260 230 740 230 {lab=GRANT_UP}
N 740 230 1120 230 {lab=GRANT_UP}
N 1120 230 1580 230 {lab=GRANT_UP}
N 1580 230 1590 230 {lab=GRANT_UP}
N 1590 230 3620 230 {lab=GRANT_UP}
N 3620 230 3640 230 {lab=GRANT_UP}
N -260 250 2540 250 {lab=GRANT_DOWN}
N 2540 250 2920 250 {lab=GRANT_DOWN}
N 2920 250 3380 250 {lab=GRANT_DOWN}
N 3380 250 3390 250 {lab=GRANT_DOWN}
N 3390 250 3980 250 {lab=GRANT_DOWN}
N 3980 250 4000 250 {lab=GRANT_DOWN}
N -260 270 3740 270 {lab=START_N}
N 3740 270 4100 270 {lab=START_N}
N 4100 270 4110 270 {lab=START_N}
N 130 290 160 290 {lab=up_n}
N 160 290 490 290 {lab=up_n}
N 490 290 1230 290 {lab=up_n}
N 1230 290 1460 290 {lab=up_n}
N 1460 290 1480 290 {lab=up_n}
N 1480 290 1820 290 {lab=up_n}
N 1820 290 1840 290 {lab=up_n}
N 1840 290 3350 290 {lab=up_n}
N 20 310 40 310 {lab=down_n}
N 40 310 1550 310 {lab=down_n}
N 1550 310 1930 310 {lab=down_n}
N 1930 310 1960 310 {lab=down_n}
N 1960 310 2290 310 {lab=down_n}
N 2290 310 3030 310 {lab=down_n}
N 3030 310 3260 310 {lab=down_n}
N 3260 310 3280 310 {lab=down_n}
N 120 330 520 330 {lab=n_u}
N 520 330 880 330 {lab=n_u}
N 480 350 840 350 {lab=r_u}
N 840 350 1220 350 {lab=r_u}
N 850 370 1190 370 {lab=p_u}
N 1920 390 2320 390 {lab=n_d}
N 2320 390 2680 390 {lab=n_d}
N 2280 410 2640 410 {lab=r_d}
N 2640 410 3020 410 {lab=r_d}
N 2650 430 2990 430 {lab=p_d}
N 3730 450 4070 450 {lab=start_p}
C {devices/iopin.sym} -260 130 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 150 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -260 170 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -260 190 0 0 {name=p4 lab=DOWN}
C {devices/ipin.sym} -260 210 0 0 {name=p5 lab=ARMED}
C {devices/opin.sym} -260 230 0 0 {name=p6 lab=GRANT_UP}
C {devices/opin.sym} -260 250 0 0 {name=p7 lab=GRANT_DOWN}
C {devices/opin.sym} -260 270 0 0 {name=p8 lab=START_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MPUX
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 580 0 0 {name=MNUX
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MPUE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 580 0 0 {name=MNUR
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPUR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 580 0 0 {name=MNUH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=MPUH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 580 0 0 {name=MNUE
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPUF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 580 0 0 {name=MNUF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MPDX
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 580 0 0 {name=MNDX
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=MPDE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 580 0 0 {name=MNDR
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MPDR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 580 0 0 {name=MNDH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 0 0 0 {name=MPDH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 580 0 0 {name=MNDE
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 0 0 0 {name=MPDF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 580 0 0 {name=MNDF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 0 0 0 {name=MPS1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 580 0 0 {name=MNS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 0 0 0 {name=MPS2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 580 0 0 {name=MNS2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 130 290 0 0 {name=l1 sig_type=std_logic lab=up_n}
C {devices/lab_wire.sym} 20 310 0 0 {name=l2 sig_type=std_logic lab=down_n}
C {devices/lab_wire.sym} 120 330 0 0 {name=l3 sig_type=std_logic lab=n_u}
C {devices/lab_wire.sym} 480 350 0 0 {name=l4 sig_type=std_logic lab=r_u}
C {devices/lab_wire.sym} 850 370 0 0 {name=l5 sig_type=std_logic lab=p_u}
C {devices/lab_wire.sym} 1920 390 0 0 {name=l6 sig_type=std_logic lab=n_d}
C {devices/lab_wire.sym} 2280 410 0 0 {name=l7 sig_type=std_logic lab=r_d}
C {devices/lab_wire.sym} 2650 430 0 0 {name=l8 sig_type=std_logic lab=p_d}
C {devices/lab_wire.sym} 3730 450 0 0 {name=l9 sig_type=std_logic lab=start_p}
T {cross-coupling, resets up_n when down wins} 40 -120 0 0 0.15 0.15 {}
T {up stack twice the down stack: CPH first} 40 714 0 0 0.15 0.15 {}
T {releases the latch while blanked} 400 -168 0 0 0.15 0.15 {}
T {CPH input, up stack 3u} 400 690 0 0 0.15 0.15 {}
T {CPH input pull-up} 760 -144 0 0 0.15 0.15 {}
T {hold, keeps a narrow CPH pulse} 760 738 0 0 0.15 0.15 {}
T {hold, series with the CPH pull-up} 1120 -120 0 0 0.15 0.15 {}
T {armed enable at the rail} 1120 714 0 0 0.15 0.15 {}
T {output fed from down_n, rises only on a decision} 1480 -168 0 0 0.15 0.15 {}
T {output pull-down} 1480 690 0 0 0.15 0.15 {}
T {cross-coupling, resets down_n when up wins} 1840 -144 0 0 0.15 0.15 {}
T {down stack at half width: CPH first} 1840 738 0 0 0.15 0.15 {}
T {releases the latch while blanked} 2200 -120 0 0 0.15 0.15 {}
T {CPL input, half the up width} 2200 714 0 0 0.15 0.15 {}
T {CPL input pull-up} 2560 -168 0 0 0.15 0.15 {}
T {hold, keeps a narrow CPL pulse} 2560 690 0 0 0.15 0.15 {}
T {hold, series with the CPL pull-up} 2920 -144 0 0 0.15 0.15 {}
T {armed enable at the rail} 2920 738 0 0 0.15 0.15 {}
T {output fed from up_n, rises only on a decision} 3280 -120 0 0 0.15 0.15 {}
T {output pull-down} 3280 714 0 0 0.15 0.15 {}
T {series pair at twice N} 3640 -168 0 0 0.15 0.15 {}
T {falls first, in the flip path} 3640 690 0 0 0.15 0.15 {}
T {series pair at twice N} 4000 -144 0 0 0.15 0.15 {}
T {falls first, in the flip path} 4000 738 0 0 0.15 0.15 {}
T {Up latch} 20 -230 0 0 0.3 0.3 {}
T {Down latch} 1820 -230 0 0 0.3 0.3 {}
T {Either grant} 3620 -230 0 0 0.3 0.3 {}
