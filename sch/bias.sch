v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 100 130 100 {lab=VSSA}
N 130 100 130 40 {lab=VSSA}
N 130 40 -200 40 {lab=VSSA}
N 120 130 130 130 {lab=VSSA}
N 130 130 130 100 {lab=VSSA}
N 120 360 130 360 {lab=VSSA}
N 130 360 130 130 {lab=VSSA}
N 450 100 460 100 {lab=VSSA}
N 460 100 460 60 {lab=VSSA}
N 460 60 130 60 {lab=VSSA}
N 450 360 460 360 {lab=VSSA}
N 460 360 460 100 {lab=VSSA}
N 450 390 460 390 {lab=VSSA}
N 460 390 460 360 {lab=VSSA}
N 780 360 790 360 {lab=VSSA}
N 790 360 790 320 {lab=VSSA}
N 790 320 460 320 {lab=VSSA}
N 1110 100 1120 100 {lab=VSSA}
N 1120 100 1120 320 {lab=VSSA}
N 1120 320 790 320 {lab=VSSA}
N 1110 130 1120 130 {lab=VSSA}
N 1440 100 1450 100 {lab=VSSA}
N 1450 100 1450 140 {lab=VSSA}
N 1450 140 1120 140 {lab=VSSA}
N 1770 100 1780 100 {lab=VSSA}
N 1780 100 1780 140 {lab=VSSA}
N 1780 140 1450 140 {lab=VSSA}
N 1770 130 1770 140 {lab=VSSA}
N 120 590 140 590 {lab=VDDA}
N 140 590 140 0 {lab=VDDA}
N 140 0 -200 0 {lab=VDDA}
N 120 620 130 620 {lab=VDDA}
N 130 620 130 590 {lab=VDDA}
N 450 620 460 620 {lab=VDDA}
N 460 620 460 580 {lab=VDDA}
N 460 580 140 580 {lab=VDDA}
N 780 590 780 580 {lab=VDDA}
N 780 580 460 580 {lab=VDDA}
N 780 620 790 620 {lab=VDDA}
N 790 620 790 590 {lab=VDDA}
N 790 590 780 590 {lab=VDDA}
N 1110 330 1120 330 {lab=VDDA}
N 1120 330 1120 580 {lab=VDDA}
N 1120 580 780 580 {lab=VDDA}
N 1110 360 1120 360 {lab=VDDA}
N 1110 620 1120 620 {lab=VDDA}
N 1120 620 1120 580 {lab=VDDA}
N 1440 360 1450 360 {lab=VDDA}
N 1450 360 1450 400 {lab=VDDA}
N 1450 400 1120 400 {lab=VDDA}
N 80 360 -190 360 {lab=IBIAS}
N -190 360 -190 80 {lab=IBIAS}
N -190 80 -200 80 {lab=IBIAS}
N 410 100 410 140 {lab=IBIAS}
N 410 140 -190 140 {lab=IBIAS}
N 760 70 760 50 {lab=IBIAS}
N 760 50 410 50 {lab=IBIAS}
N 410 50 410 100 {lab=IBIAS}
N 740 360 740 50 {lab=IBIAS}
N 1400 100 1400 60 {lab=IBIAS}
N 1400 60 760 60 {lab=IBIAS}
N 450 70 450 30 {lab=NG}
N 450 30 80 30 {lab=NG}
N 80 30 80 100 {lab=NG}
N 410 360 400 360 {lab=NG}
N 400 360 400 30 {lab=NG}
N 760 130 760 150 {lab=NG}
N 760 150 400 150 {lab=NG}
N 1070 100 1070 140 {lab=NG}
N 1070 140 760 140 {lab=NG}
N 1730 100 1730 150 {lab=NG}
N 1730 150 1070 150 {lab=NG}
N 1070 150 1070 140 {lab=NG}
N 1070 620 800 620 {lab=PC}
N 800 620 800 330 {lab=PC}
N 800 330 780 330 {lab=PC}
N 1400 360 1400 410 {lab=PC}
N 1400 410 800 410 {lab=PC}
N 410 620 410 570 {lab=PC}
N 410 570 800 570 {lab=PC}
N 1750 390 1750 410 {lab=PC}
N 1750 410 1400 410 {lab=PC}
N 1440 390 1440 420 {lab=PG}
N 1440 420 1070 420 {lab=PG}
N 1070 420 1070 360 {lab=PG}
N 740 620 740 420 {lab=PG}
N 740 420 1070 420 {lab=PG}
N 1750 330 1750 320 {lab=PG}
N 1750 320 1460 320 {lab=PG}
N 1460 320 1460 390 {lab=PG}
N 1460 390 1440 390 {lab=PG}
N 80 620 80 560 {lab=PG}
N 80 560 740 560 {lab=PG}
N 1440 70 1440 20 {lab=IB_OTA}
N 1440 20 -180 20 {lab=IB_OTA}
N -180 20 -180 120 {lab=IB_OTA}
N -180 120 -200 120 {lab=IB_OTA}
N 450 650 450 660 {lab=IB_CH}
N 450 660 -180 660 {lab=IB_CH}
N -180 660 -180 160 {lab=IB_CH}
N -180 160 -200 160 {lab=IB_CH}
N 120 330 120 200 {lab=IB_CL}
N 120 200 -200 200 {lab=IB_CL}
N 1110 650 1110 670 {lab=IB_FC}
N 1110 670 -170 670 {lab=IB_FC}
N -170 670 -170 240 {lab=IB_FC}
N -170 240 -200 240 {lab=IB_FC}
N 450 130 450 160 {lab=NS0}
N 450 160 150 160 {lab=NS0}
N 150 160 150 70 {lab=NS0}
N 150 70 120 70 {lab=NS0}
N 1440 130 1440 160 {lab=NS1}
N 1440 160 1130 160 {lab=NS1}
N 1130 160 1130 70 {lab=NS1}
N 1130 70 1110 70 {lab=NS1}
N 120 390 390 390 {lab=NS2}
N 390 390 390 170 {lab=NS2}
N 390 170 1790 170 {lab=NS2}
N 1790 170 1790 70 {lab=NS2}
N 1790 70 1770 70 {lab=NS2}
N 780 390 780 400 {lab=NS3}
N 780 400 470 400 {lab=NS3}
N 470 400 470 330 {lab=NS3}
N 470 330 450 330 {lab=NS3}
N 1440 330 1440 320 {lab=PS0}
N 1440 320 1130 320 {lab=PS0}
N 1130 320 1130 390 {lab=PS0}
N 1130 390 1110 390 {lab=PS0}
N 450 590 450 550 {lab=PS1}
N 450 550 150 550 {lab=PS1}
N 150 550 150 650 {lab=PS1}
N 150 650 120 650 {lab=PS1}
N 1110 590 1110 570 {lab=PS2}
N 1110 570 810 570 {lab=PS2}
N 810 570 810 650 {lab=PS2}
N 810 650 780 650 {lab=PS2}
T {============================================================
 bias.sch -- cascoded bias mirrors from the bench current
============================================================} 0 -420 0 0 0.4 0.4 {}
T {W/L 4/4: mirror unit, long for matching} 40 150 0 0 0.2 0.2 {}
T {W/L 8/1: cascode, wide so its Vgs stays
below the mirror's} 370 150 0 0 0.2 0.2 {}
T {140 kOhm: 0.28 V at 2 uA holds the
mirror units in saturation} 700 150 0 0 0.2 0.2 {}
T {W/L 4/4: mirror unit} 1030 150 0 0 0.2 0.2 {}
T {W/L 8/1: cascode} 1360 150 0 0 0.2 0.2 {}
T {W/L 4/4: mirror unit} 1690 150 0 0 0.2 0.2 {}
T {W/L 8/1: cascode} 40 410 0 0 0.2 0.2 {}
T {W/L 4/4: mirror unit} 370 410 0 0 0.2 0.2 {}
T {W/L 8/1: cascode, feeds the PMOS reference} 700 410 0 0 0.2 0.2 {}
T {W/L 8/4: mirror unit, long for matching} 1030 410 0 0 0.2 0.2 {}
T {W/L 16/1: cascode, wide so its Vsg stays
below the mirror's} 1360 410 0 0 0.2 0.2 {}
T {140 kOhm: 0.28 V at 2 uA holds the
mirror units in saturation} 1690 410 0 0 0.2 0.2 {}
T {W/L 8/4: mirror unit} 40 670 0 0 0.2 0.2 {}
T {W/L 16/1: cascode} 370 670 0 0 0.2 0.2 {}
T {W/L 4/4: half unit, 1 uA} 700 670 0 0 0.2 0.2 {}
T {W/L 8/1: half cascode} 1030 670 0 0 0.2 0.2 {}

C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=IB_OTA}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=IB_CH}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=IB_CL}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=IB_FC}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 100 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 100 0 0 {name=R1 w=0.5e-6 l=270e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 100 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 100 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 100 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 360 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 360 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 360 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 360 0 0 {name=M10 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1750 360 0 0 {name=R2 w=0.5e-6 l=270e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=M11 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 620 0 0 {name=M12 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 620 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 620 0 0 {name=M14 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 80 30 0 0 {name=l1 sig_type=std_logic lab=NG}
C {devices/lab_wire.sym} 150 70 0 0 {name=l2 sig_type=std_logic lab=NS0}
C {devices/lab_wire.sym} 1130 70 0 0 {name=l3 sig_type=std_logic lab=NS1}
C {devices/lab_wire.sym} 1790 70 0 0 {name=l4 sig_type=std_logic lab=NS2}
C {devices/lab_wire.sym} 470 330 0 0 {name=l5 sig_type=std_logic lab=NS3}
C {devices/lab_wire.sym} 800 330 0 0 {name=l6 sig_type=std_logic lab=PC}
C {devices/lab_wire.sym} 1460 320 0 0 {name=l7 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 1130 320 0 0 {name=l8 sig_type=std_logic lab=PS0}
C {devices/lab_wire.sym} 150 550 0 0 {name=l9 sig_type=std_logic lab=PS1}
C {devices/lab_wire.sym} 810 570 0 0 {name=l10 sig_type=std_logic lab=PS2}
