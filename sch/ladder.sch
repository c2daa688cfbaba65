v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1090 330 1090 320 {lab=LOW2}
N 1090 320 780 320 {lab=LOW2}
N 780 320 780 400 {lab=LOW2}
N 780 400 760 400 {lab=LOW2}
N 760 400 760 390 {lab=LOW2}
N 100 390 100 400 {lab=VRM}
N 100 400 -210 400 {lab=VRM}
N -210 400 -210 160 {lab=VRM}
N -210 160 -200 160 {lab=VRM}
N 430 330 430 320 {lab=VRM}
N 430 320 80 320 {lab=VRM}
N 80 320 80 400 {lab=VRM}
N 760 590 760 410 {lab=VRM}
N 760 410 410 410 {lab=VRM}
N 410 410 410 320 {lab=VRM}
N 760 330 760 320 {lab=LOW1}
N 760 320 450 320 {lab=LOW1}
N 450 320 450 400 {lab=LOW1}
N 450 400 430 400 {lab=LOW1}
N 430 400 430 390 {lab=LOW1}
N 100 70 100 0 {lab=VREF}
N 100 0 -200 0 {lab=VREF}
N 760 70 760 60 {lab=TOP1}
N 760 60 450 60 {lab=TOP1}
N 450 60 450 140 {lab=TOP1}
N 450 140 430 140 {lab=TOP1}
N 430 140 430 130 {lab=TOP1}
N 100 330 100 150 {lab=MID1}
N 100 150 1090 150 {lab=MID1}
N 1090 150 1090 130 {lab=MID1}
N 100 130 100 140 {lab=VRP}
N 100 140 -210 140 {lab=VRP}
N -210 140 -210 80 {lab=VRP}
N -210 80 -200 80 {lab=VRP}
N 430 70 430 60 {lab=VRP}
N 430 60 80 60 {lab=VRP}
N 80 60 80 140 {lab=VRP}
N 100 590 100 410 {lab=VRP}
N 100 410 70 410 {lab=VRP}
N 70 410 70 140 {lab=VRP}
N 760 130 760 180 {lab=VB}
N 760 180 -220 180 {lab=VB}
N -220 180 -220 120 {lab=VB}
N -220 120 -200 120 {lab=VB}
N 430 590 430 420 {lab=VB}
N 430 420 400 420 {lab=VB}
N 400 420 400 180 {lab=VB}
N 1090 70 1090 60 {lab=VB}
N 1090 60 780 60 {lab=VB}
N 780 60 780 140 {lab=VB}
N 780 140 760 140 {lab=VB}
N 100 650 100 660 {lab=VSSA}
N 100 660 -160 660 {lab=VSSA}
N -160 660 -160 40 {lab=VSSA}
N -160 40 -200 40 {lab=VSSA}
N 430 650 430 660 {lab=VSSA}
N 430 660 100 660 {lab=VSSA}
N 760 650 760 660 {lab=VSSA}
N 760 660 430 660 {lab=VSSA}
N 1090 390 1090 660 {lab=VSSA}
N 1090 660 760 660 {lab=VSSA}
T {============================================================
 ladder.sch -- rppd reference ladder with tap decoupling
============================================================} 0 -420 0 0 0.4 0.4 {}
T {25 kOhm unit, 1 um wide for matching} 40 150 0 0 0.2 0.2 {}
T {25 kOhm unit} 370 150 0 0 0.2 0.2 {}
T {25 kOhm unit} 700 150 0 0 0.2 0.2 {}
T {25 kOhm unit} 1030 150 0 0 0.2 0.2 {}
T {25 kOhm unit} 40 410 0 0 0.2 0.2 {}
T {25 kOhm unit} 370 410 0 0 0.2 0.2 {}
T {25 kOhm unit} 700 410 0 0 0.2 0.2 {}
T {25 kOhm unit} 1030 410 0 0 0.2 0.2 {}
T {5 pF: holds the kick of the OTA pair and
the switches to tens of mV, settles in 250 ns} 40 670 0 0 0.2 0.2 {}
T {5 pF: holds the kick of the OTA pair and
the switches to tens of mV, settles in 250 ns} 370 670 0 0 0.2 0.2 {}
T {5 pF: holds the kick of the OTA pair and
the switches to tens of mV, settles in 250 ns} 700 670 0 0 0.2 0.2 {}

C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=VRP}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VB}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VRM}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 430 100 0 0 {name=R2 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 100 0 0 {name=R3 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1090 100 0 0 {name=R4 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 100 360 0 0 {name=R5 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 430 360 0 0 {name=R6 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 360 0 0 {name=R7 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1090 360 0 0 {name=R8 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 100 620 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 430 620 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 620 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 450 320 0 0 {name=l1 sig_type=std_logic lab=LOW1}
C {devices/lab_wire.sym} 780 320 0 0 {name=l2 sig_type=std_logic lab=LOW2}
C {devices/lab_wire.sym} 100 150 0 0 {name=l3 sig_type=std_logic lab=MID1}
C {devices/lab_wire.sym} 450 60 0 0 {name=l4 sig_type=std_logic lab=TOP1}
