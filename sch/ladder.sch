v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 ladder.sch -- rppd reference ladder with tap decoupling
============================================================} 0 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=VRP}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VB}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VRM}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 70 2 0 {name=l1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 100 130 2 0 {name=l2 sig_type=std_logic lab=VRP}
T {25 kOhm unit, 1 um wide for matching} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 430 100 0 0 {name=R2 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 430 70 2 0 {name=l3 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 430 130 2 0 {name=l4 sig_type=std_logic lab=TOP1}
T {25 kOhm unit} 370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 100 0 0 {name=R3 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 70 2 0 {name=l5 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 760 130 2 0 {name=l6 sig_type=std_logic lab=VB}
T {25 kOhm unit} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1090 100 0 0 {name=R4 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1090 70 2 0 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1090 130 2 0 {name=l8 sig_type=std_logic lab=MID1}
T {25 kOhm unit} 1030 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 360 0 0 {name=R5 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 330 2 0 {name=l9 sig_type=std_logic lab=MID1}
C {devices/lab_pin.sym} 100 390 2 0 {name=l10 sig_type=std_logic lab=VRM}
T {25 kOhm unit} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 430 360 0 0 {name=R6 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 430 330 2 0 {name=l11 sig_type=std_logic lab=VRM}
C {devices/lab_pin.sym} 430 390 2 0 {name=l12 sig_type=std_logic lab=LOW1}
T {25 kOhm unit} 370 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 360 0 0 {name=R7 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 330 2 0 {name=l13 sig_type=std_logic lab=LOW1}
C {devices/lab_pin.sym} 760 390 2 0 {name=l14 sig_type=std_logic lab=LOW2}
T {25 kOhm unit} 700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1090 360 0 0 {name=R8 w=1e-6 l=96e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1090 330 2 0 {name=l15 sig_type=std_logic lab=LOW2}
C {devices/lab_pin.sym} 1090 390 2 0 {name=l16 sig_type=std_logic lab=VSSA}
T {25 kOhm unit} 1030 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 620 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 590 2 0 {name=l17 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 100 650 2 0 {name=l18 sig_type=std_logic lab=VSSA}
T {5 pF: holds the kick of the OTA pair and
the switches to tens of mV, settles in 250 ns} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 430 620 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 430 590 2 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 430 650 2 0 {name=l20 sig_type=std_logic lab=VSSA}
T {5 pF: holds the kick of the OTA pair and
the switches to tens of mV, settles in 250 ns} 370 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 620 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 590 2 0 {name=l21 sig_type=std_logic lab=VRM}
C {devices/lab_pin.sym} 760 650 2 0 {name=l22 sig_type=std_logic lab=VSSA}
T {5 pF: holds the kick of the OTA pair and
the switches to tens of mV, settles in 250 ns} 700 670 0 0 0.2 0.2 {}
