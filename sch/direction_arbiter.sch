v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 direction_arbiter.sch -- mutual exclusion of the two trigger directions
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
N 290 250 300 250 {lab=VDDA}
N 300 250 300 100 {lab=VDDA}
N 460 100 470 100 {lab=VDDA}
N 470 100 470 70 {lab=VDDA}
N 470 70 460 70 {lab=VDDA}
N 460 250 470 250 {lab=VDDA}
N 470 250 470 100 {lab=VDDA}
N 630 250 640 250 {lab=VDDA}
N 640 250 640 210 {lab=VDDA}
N 640 210 470 210 {lab=VDDA}
N 970 70 970 60 {lab=VDDA}
N 970 60 460 60 {lab=VDDA}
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
N 1140 250 1150 250 {lab=VDDA}
N 1150 250 1150 100 {lab=VDDA}
N 1310 100 1320 100 {lab=VDDA}
N 1320 100 1320 70 {lab=VDDA}
N 1320 70 1310 70 {lab=VDDA}
N 1310 250 1320 250 {lab=VDDA}
N 1320 250 1320 100 {lab=VDDA}
N 1480 250 1490 250 {lab=VDDA}
N 1490 250 1490 210 {lab=VDDA}
N 1490 210 1320 210 {lab=VDDA}
N 120 400 140 400 {lab=VSSA}
N 140 400 140 -60 {lab=VSSA}
N 140 -60 -300 -60 {lab=VSSA}
N 290 550 300 550 {lab=VSSA}
N 300 550 300 400 {lab=VSSA}
N 300 400 140 400 {lab=VSSA}
N 290 700 300 700 {lab=VSSA}
N 300 700 300 550 {lab=VSSA}
N 460 550 470 550 {lab=VSSA}
N 470 550 470 510 {lab=VSSA}
N 470 510 300 510 {lab=VSSA}
N 290 730 300 730 {lab=VSSA}
N 300 730 300 700 {lab=VSSA}
N 630 400 640 400 {lab=VSSA}
N 640 400 640 510 {lab=VSSA}
N 640 510 470 510 {lab=VSSA}
N 630 430 640 430 {lab=VSSA}
N 460 700 470 700 {lab=VSSA}
N 470 700 470 550 {lab=VSSA}
N 460 730 470 730 {lab=VSSA}
N 470 730 470 700 {lab=VSSA}
N 970 400 980 400 {lab=VSSA}
N 980 400 980 440 {lab=VSSA}
N 980 440 640 440 {lab=VSSA}
N 1140 550 1150 550 {lab=VSSA}
N 1150 550 1150 440 {lab=VSSA}
N 1150 440 980 440 {lab=VSSA}
N 1140 700 1150 700 {lab=VSSA}
N 1150 700 1150 550 {lab=VSSA}
N 1310 550 1320 550 {lab=VSSA}
N 1320 550 1320 510 {lab=VSSA}
N 1320 510 1150 510 {lab=VSSA}
N 1140 730 1150 730 {lab=VSSA}
N 1150 730 1150 700 {lab=VSSA}
N 1480 400 1490 400 {lab=VSSA}
N 1490 400 1490 510 {lab=VSSA}
N 1490 510 1320 510 {lab=VSSA}
N 1480 430 1490 430 {lab=VSSA}
N 1310 700 1320 700 {lab=VSSA}
N 1320 700 1320 550 {lab=VSSA}
N 1310 730 1320 730 {lab=VSSA}
N 1320 730 1320 700 {lab=VSSA}
N 120 370 120 130 {lab=up_n}
N 290 280 290 290 {lab=up_n}
N 290 290 120 290 {lab=up_n}
N 460 280 460 290 {lab=up_n}
N 460 290 290 290 {lab=up_n}
N 590 250 590 280 {lab=up_n}
N 590 280 460 280 {lab=up_n}
N 590 400 590 280 {lab=up_n}
N 930 100 590 100 {lab=up_n}
N 590 100 590 250 {lab=up_n}
N 930 400 930 100 {lab=up_n}
N 1480 220 1480 200 {lab=up_n}
N 1480 200 930 200 {lab=up_n}
N 80 400 80 100 {lab=down_n}
N 630 220 630 200 {lab=down_n}
N 630 200 80 200 {lab=down_n}
N 970 130 970 190 {lab=down_n}
N 970 190 630 190 {lab=down_n}
N 630 190 630 200 {lab=down_n}
N 970 370 970 190 {lab=down_n}
N 1140 280 1140 290 {lab=down_n}
N 1140 290 970 290 {lab=down_n}
N 1310 280 1310 290 {lab=down_n}
N 1310 290 1140 290 {lab=down_n}
N 1440 250 1440 280 {lab=down_n}
N 1440 280 1310 280 {lab=down_n}
N 1440 400 1440 280 {lab=down_n}
N 420 100 420 50 {lab=ARMED}
N 420 50 -290 50 {lab=ARMED}
N -290 50 -290 60 {lab=ARMED}
N -290 60 -300 60 {lab=ARMED}
N 250 700 240 700 {lab=ARMED}
N 240 700 240 50 {lab=ARMED}
N 1270 100 1270 50 {lab=ARMED}
N 1270 50 420 50 {lab=ARMED}
N 1100 700 1090 700 {lab=ARMED}
N 1090 700 1090 50 {lab=ARMED}
N 420 250 420 210 {lab=RESET_N}
N 420 210 -260 210 {lab=RESET_N}
N -260 210 -260 100 {lab=RESET_N}
N -260 100 -300 100 {lab=RESET_N}
N 420 550 420 250 {lab=RESET_N}
N 1270 250 1270 300 {lab=RESET_N}
N 1270 300 420 300 {lab=RESET_N}
N 1270 550 1270 300 {lab=RESET_N}
N 250 250 -310 250 {lab=GRANT_UP}
N -310 250 -310 140 {lab=GRANT_UP}
N -310 140 -300 140 {lab=GRANT_UP}
N 630 280 630 310 {lab=GRANT_UP}
N 630 310 250 310 {lab=GRANT_UP}
N 250 310 250 250 {lab=GRANT_UP}
N 630 370 630 310 {lab=GRANT_UP}
N 420 700 410 700 {lab=GRANT_UP}
N 410 700 410 310 {lab=GRANT_UP}
N 1100 250 1100 160 {lab=GRANT_DOWN}
N 1100 160 -320 160 {lab=GRANT_DOWN}
N -320 160 -320 180 {lab=GRANT_DOWN}
N -320 180 -300 180 {lab=GRANT_DOWN}
N 1480 280 1500 280 {lab=GRANT_DOWN}
N 1500 280 1500 190 {lab=GRANT_DOWN}
N 1500 190 1100 190 {lab=GRANT_DOWN}
N 1480 370 1480 280 {lab=GRANT_DOWN}
N 1270 700 1260 700 {lab=GRANT_DOWN}
N 1260 700 1260 190 {lab=GRANT_DOWN}
N 290 220 290 130 {lab=p_u}
N 460 130 460 140 {lab=p_u}
N 460 140 290 140 {lab=p_u}
N 460 220 460 140 {lab=p_u}
N 1140 220 1140 130 {lab=p_d}
N 1310 130 1310 140 {lab=p_d}
N 1310 140 1140 140 {lab=p_d}
N 1310 220 1310 140 {lab=p_d}
N 250 100 250 -20 {lab=UP}
N 250 -20 -300 -20 {lab=UP}
N 250 550 230 550 {lab=UP}
N 230 550 230 100 {lab=UP}
N 230 100 250 100 {lab=UP}
N 1100 100 1100 20 {lab=DOWN}
N 1100 20 -300 20 {lab=DOWN}
N 1100 550 1080 550 {lab=DOWN}
N 1080 550 1080 100 {lab=DOWN}
N 1080 100 1100 100 {lab=DOWN}
N 290 520 290 430 {lab=n_u}
N 290 430 120 430 {lab=n_u}
N 460 520 460 500 {lab=n_u}
N 460 500 290 500 {lab=n_u}
N 1140 520 1140 430 {lab=n_d}
N 1140 430 970 430 {lab=n_d}
N 1310 520 1310 500 {lab=n_d}
N 1310 500 1140 500 {lab=n_d}
N 290 670 290 580 {lab=r_u}
N 460 670 460 580 {lab=h_u}
N 1140 670 1140 580 {lab=r_d}
N 1310 670 1310 580 {lab=h_d}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=DOWN}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=ARMED}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=RESET_N}
C {devices/opin.sym} -300 140 0 0 {name=p7 lab=GRANT_UP}
C {devices/opin.sym} -300 180 0 0 {name=p8 lab=GRANT_DOWN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MPUX
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 100 0 0 {name=MPUR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MPUE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 250 0 0 {name=MPUH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 250 0 0 {name=MPUK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MNUX
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 550 0 0 {name=MNUR
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 700 0 0 {name=MNUE
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 550 0 0 {name=MNUK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 700 0 0 {name=MNUH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 250 0 0 {name=MPUF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 400 0 0 {name=MNUF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 100 0 0 {name=MPDX
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 0 {name=MPDR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 100 0 0 {name=MPDE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 250 0 0 {name=MPDH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 250 0 0 {name=MPDK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 400 0 0 {name=MNDX
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 550 0 0 {name=MNDR
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=MNDE
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 550 0 0 {name=MNDK
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 700 0 0 {name=MNDH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 250 0 0 {name=MPDF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MNDF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 630 190 0 0 {name=l1 sig_type=std_logic lab=down_n}
C {devices/lab_wire.sym} 1310 580 0 0 {name=l2 sig_type=std_logic lab=h_d}
C {devices/lab_wire.sym} 460 580 0 0 {name=l3 sig_type=std_logic lab=h_u}
C {devices/lab_wire.sym} 1140 430 0 0 {name=l4 sig_type=std_logic lab=n_d}
C {devices/lab_wire.sym} 290 430 0 0 {name=l5 sig_type=std_logic lab=n_u}
C {devices/lab_wire.sym} 1140 140 0 0 {name=l6 sig_type=std_logic lab=p_d}
C {devices/lab_wire.sym} 290 140 0 0 {name=l7 sig_type=std_logic lab=p_u}
C {devices/lab_wire.sym} 1140 580 0 0 {name=l8 sig_type=std_logic lab=r_d}
C {devices/lab_wire.sym} 290 580 0 0 {name=l9 sig_type=std_logic lab=r_u}
C {devices/lab_wire.sym} 590 100 0 0 {name=l10 sig_type=std_logic lab=up_n}
T {cross-coupled, sources the other grant} 130 134 0 0 0.15 0.15 {}
T {request pull-up} 300 134 0 0 0.15 0.15 {}
T {request pull-up} 470 134 0 0 0.15 0.15 {}
T {hold pull-up} 300 284 0 0 0.15 0.15 {}
T {hold pull-up} 470 284 0 0 0.15 0.15 {}
T {cross-coupled, wider than the down side for priority} 130 434 0 0 0.15 0.15 {}
T {request, wider than the down side for priority} 300 584 0 0 0.15 0.15 {}
T {request, wider than the down side for priority} 300 734 0 0 0.15 0.15 {}
T {hold, only keeps the state} 470 584 0 0 0.15 0.15 {}
T {hold, grant at the rail} 470 734 0 0 0.15 0.15 {}
T {filter, no grant while metastable} 640 284 0 0 0.15 0.15 {}
T {filter, drives the clock loads} 640 434 0 0 0.15 0.15 {}
T {cross-coupled, sources the other grant} 980 134 0 0 0.15 0.15 {}
T {request pull-up} 1150 134 0 0 0.15 0.15 {}
T {request pull-up} 1320 134 0 0 0.15 0.15 {}
T {hold pull-up} 1150 284 0 0 0.15 0.15 {}
T {hold pull-up} 1320 284 0 0 0.15 0.15 {}
T {cross-coupled, half the up side} 980 434 0 0 0.15 0.15 {}
T {request, half the up side} 1150 584 0 0 0.15 0.15 {}
T {request, half the up side} 1150 734 0 0 0.15 0.15 {}
T {hold, only keeps the state} 1320 584 0 0 0.15 0.15 {}
T {hold, grant at the rail} 1320 734 0 0 0.15 0.15 {}
T {filter, no grant while metastable} 1490 284 0 0 0.15 0.15 {}
T {filter, drives the clock loads} 1490 434 0 0 0.15 0.15 {}
