v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 blanking_timer.sch -- blanking one-shot from IBN into a MIM
============================================================} 0 -260 0 0 0.4 0.4 {}
N 120 400 130 400 {lab=VSSA}
N 130 400 130 -60 {lab=VSSA}
N 130 -60 -300 -60 {lab=VSSA}
N 120 430 130 430 {lab=VSSA}
N 130 430 130 400 {lab=VSSA}
N 290 400 300 400 {lab=VSSA}
N 300 400 300 360 {lab=VSSA}
N 300 360 130 360 {lab=VSSA}
N 290 430 300 430 {lab=VSSA}
N 300 430 300 400 {lab=VSSA}
N 440 430 440 440 {lab=VSSA}
N 440 440 300 440 {lab=VSSA}
N 300 440 300 430 {lab=VSSA}
N 630 400 640 400 {lab=VSSA}
N 640 400 640 440 {lab=VSSA}
N 640 440 440 440 {lab=VSSA}
N 630 430 630 440 {lab=VSSA}
N 800 400 810 400 {lab=VSSA}
N 810 400 810 440 {lab=VSSA}
N 810 440 640 440 {lab=VSSA}
N 800 430 800 440 {lab=VSSA}
N 970 400 980 400 {lab=VSSA}
N 980 400 980 440 {lab=VSSA}
N 980 440 810 440 {lab=VSSA}
N 970 430 970 440 {lab=VSSA}
N 1140 400 1150 400 {lab=VSSA}
N 1150 400 1150 440 {lab=VSSA}
N 1150 440 980 440 {lab=VSSA}
N 1140 430 1140 440 {lab=VSSA}
N 1310 400 1320 400 {lab=VSSA}
N 1320 400 1320 440 {lab=VSSA}
N 1320 440 1150 440 {lab=VSSA}
N 1310 430 1310 440 {lab=VSSA}
N 1090 740 1060 740 {lab=VSSA}
N 1060 740 1060 440 {lab=VSSA}
N 1480 400 1490 400 {lab=VSSA}
N 1490 400 1490 440 {lab=VSSA}
N 1490 440 1320 440 {lab=VSSA}
N 1480 430 1480 440 {lab=VSSA}
N 290 70 290 -100 {lab=VDDA}
N 290 -100 -300 -100 {lab=VDDA}
N 290 100 300 100 {lab=VDDA}
N 300 100 300 70 {lab=VDDA}
N 300 70 290 70 {lab=VDDA}
N 460 70 460 60 {lab=VDDA}
N 460 60 290 60 {lab=VDDA}
N 460 100 470 100 {lab=VDDA}
N 470 100 470 70 {lab=VDDA}
N 470 70 460 70 {lab=VDDA}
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
N 1310 100 1320 100 {lab=VDDA}
N 1320 100 1320 70 {lab=VDDA}
N 1320 70 1310 70 {lab=VDDA}
N 1480 70 1480 60 {lab=VDDA}
N 1480 60 1310 60 {lab=VDDA}
N 1480 100 1490 100 {lab=VDDA}
N 1490 100 1490 70 {lab=VDDA}
N 1490 70 1480 70 {lab=VDDA}
N 1090 660 1090 60 {lab=VDDA}
N 440 370 440 140 {lab=timer}
N 440 140 460 140 {lab=timer}
N 460 140 460 130 {lab=timer}
N 630 370 630 360 {lab=timer}
N 630 360 440 360 {lab=timer}
N 930 100 930 130 {lab=timer}
N 930 130 460 130 {lab=timer}
N 800 370 800 360 {lab=timer}
N 800 360 630 360 {lab=timer}
N 930 400 930 370 {lab=timer}
N 930 370 800 370 {lab=timer}
N 1270 100 1270 140 {lab=timer}
N 1270 140 930 140 {lab=timer}
N 930 140 930 130 {lab=timer}
N 1270 400 1270 140 {lab=timer}
N 80 400 80 -20 {lab=IBN}
N 80 -20 -300 -20 {lab=IBN}
N 120 370 120 360 {lab=IBN}
N 120 360 80 360 {lab=IBN}
N 250 400 250 370 {lab=IBN}
N 250 370 120 370 {lab=IBN}
N 290 130 290 370 {lab=timer_bias}
N 250 100 250 140 {lab=timer_bias}
N 250 140 290 140 {lab=timer_bias}
N 420 100 420 130 {lab=timer_bias}
N 420 130 290 130 {lab=timer_bias}
N 1100 100 1100 130 {lab=empty}
N 1100 130 970 130 {lab=empty}
N 970 370 970 130 {lab=empty}
N 1100 400 1100 370 {lab=empty}
N 1100 370 970 370 {lab=empty}
N 1440 100 1440 130 {lab=timer_n}
N 1440 130 1310 130 {lab=timer_n}
N 1310 370 1310 130 {lab=timer_n}
N 1440 400 1440 370 {lab=timer_n}
N 1440 370 1310 370 {lab=timer_n}
N 1140 130 1140 160 {lab=RESET_N}
N 1140 160 -310 160 {lab=RESET_N}
N -310 160 -310 140 {lab=RESET_N}
N -310 140 -300 140 {lab=RESET_N}
N 1140 370 1140 160 {lab=RESET_N}
N 1480 370 1480 130 {lab=timer_p}
N 1050 700 1050 360 {lab=timer_p}
N 1050 360 1480 360 {lab=timer_p}
N 590 400 590 20 {lab=START_UP}
N 590 20 -300 20 {lab=START_UP}
N 760 400 760 150 {lab=START_DOWN}
N 760 150 -260 150 {lab=START_DOWN}
N -260 150 -260 60 {lab=START_DOWN}
N -260 60 -300 60 {lab=START_DOWN}
N 1190 700 1190 670 {lab=ARMED}
N 1190 670 -320 670 {lab=ARMED}
N -320 670 -320 100 {lab=ARMED}
N -320 100 -300 100 {lab=ARMED}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=START_UP}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=START_DOWN}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=ARMED}
C {devices/opin.sym} -300 140 0 0 {name=p7 lab=RESET_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MNBD
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 400 0 0 {name=MNBM
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 100 0 0 {name=MPBD
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MPBM
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 440 400 0 0 {name=CT model=cap_cmim w=16.5e-6 l=16.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 400 0 0 {name=MNDU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MNDD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 100 0 0 {name=MPZ
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 400 0 0 {name=MNZ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 0 {name=MPR
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 400 0 0 {name=MNR
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 100 0 0 {name=MPT1
l=1u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 400 0 0 {name=MNT1
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 100 0 0 {name=MPT2
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MNT2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sch/schmitt_trigger.sym} 1120 700 0 0 {name=xarm}
C {devices/lab_wire.sym} 1100 130 0 0 {name=l1 sig_type=std_logic lab=empty}
C {devices/lab_wire.sym} 930 130 0 0 {name=l2 sig_type=std_logic lab=timer}
C {devices/lab_wire.sym} 420 130 0 0 {name=l3 sig_type=std_logic lab=timer_bias}
C {devices/lab_wire.sym} 1440 130 0 0 {name=l4 sig_type=std_logic lab=timer_n}
C {devices/lab_wire.sym} 1050 360 0 0 {name=l5 sig_type=std_logic lab=timer_p}
T {mirror diode, long for matching} 130 434 0 0 0.15 0.15 {}
T {mirror, 1 uA} 300 434 0 0 0.15 0.15 {}
T {mirror diode} 300 134 0 0 0.15 0.15 {}
T {1 uA into the timer} 470 134 0 0 0.15 0.15 {}
T {0.41 pF, half of VDDA reached in 620 ns} 456 396 0 0 0.15 0.15 {}
T {empties the timer in 2 ns} 640 434 0 0 0.15 0.15 {}
T {empties the timer in 2 ns} 810 434 0 0 0.15 0.15 {}
T {weak, empty threshold near 0.6 V} 980 134 0 0 0.15 0.15 {}
T {strong, empty threshold near 0.6 V} 980 434 0 0 0.15 0.15 {}
T {logic, P twice N} 1150 134 0 0 0.15 0.15 {}
T {logic} 1150 434 0 0 0.15 0.15 {}
T {long, limits the crowbar on the ramp} 1320 134 0 0 0.15 0.15 {}
T {long, limits the crowbar on the ramp} 1320 434 0 0 0.15 0.15 {}
T {logic, P twice N} 1490 134 0 0 0.15 0.15 {}
T {logic} 1490 434 0 0 0.15 0.15 {}
T {snaps from a driven node} 1070 750 0 0 0.15 0.15 {}
