v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 bias.sch -- cascoded bias mirrors from the bench current
============================================================} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=IB_OTA}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=IB_CH}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=IB_CL}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=IB_FC}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 2 0 {name=l1 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 120 130 2 0 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=VSSA}
T {W/L 4/4: mirror unit, long for matching} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 100 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 450 70 2 0 {name=l5 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 410 100 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 450 130 2 0 {name=l7 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 450 100 2 0 {name=l8 sig_type=std_logic lab=VSSA}
T {W/L 8/1: cascode, wide so its Vgs stays
below the mirror's} 370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 100 0 0 {name=R1 w=0.5e-6 l=270e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 70 2 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 760 130 2 0 {name=l10 sig_type=std_logic lab=NG}
T {140 kOhm: 0.28 V at 2 uA holds the
mirror units in saturation} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 100 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1110 70 2 0 {name=l11 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l12 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1110 130 2 0 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1110 100 2 0 {name=l14 sig_type=std_logic lab=VSSA}
T {W/L 4/4: mirror unit} 1030 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 100 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 70 2 0 {name=l15 sig_type=std_logic lab=IB_OTA}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1440 130 2 0 {name=l17 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1440 100 2 0 {name=l18 sig_type=std_logic lab=VSSA}
T {W/L 8/1: cascode} 1360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 100 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 70 2 0 {name=l19 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l20 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1770 130 2 0 {name=l21 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1770 100 2 0 {name=l22 sig_type=std_logic lab=VSSA}
T {W/L 4/4: mirror unit} 1690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 330 2 0 {name=l23 sig_type=std_logic lab=IB_CL}
C {devices/lab_pin.sym} 80 360 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 120 390 2 0 {name=l25 sig_type=std_logic lab=NS2}
C {devices/lab_pin.sym} 120 360 2 0 {name=l26 sig_type=std_logic lab=VSSA}
T {W/L 8/1: cascode} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 360 0 0 {name=M7 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 450 330 2 0 {name=l27 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 410 360 0 0 {name=l28 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 450 390 2 0 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 450 360 2 0 {name=l30 sig_type=std_logic lab=VSSA}
T {W/L 4/4: mirror unit} 370 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 360 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 330 2 0 {name=l31 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 740 360 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 780 390 2 0 {name=l33 sig_type=std_logic lab=NS3}
C {devices/lab_pin.sym} 780 360 2 0 {name=l34 sig_type=std_logic lab=VSSA}
T {W/L 8/1: cascode, feeds the PMOS reference} 700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 360 0 0 {name=M9 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1110 390 2 0 {name=l35 sig_type=std_logic lab=PS0}
C {devices/lab_pin.sym} 1070 360 0 0 {name=l36 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1110 330 2 0 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1110 360 2 0 {name=l38 sig_type=std_logic lab=VDDA}
T {W/L 8/4: mirror unit, long for matching} 1030 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 360 0 0 {name=M10 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 390 2 0 {name=l39 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1400 360 0 0 {name=l40 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1440 330 2 0 {name=l41 sig_type=std_logic lab=PS0}
C {devices/lab_pin.sym} 1440 360 2 0 {name=l42 sig_type=std_logic lab=VDDA}
T {W/L 16/1: cascode, wide so its Vsg stays
below the mirror's} 1360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 360 0 0 {name=R2 w=0.5e-6 l=270e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1750 330 2 0 {name=l43 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1750 390 2 0 {name=l44 sig_type=std_logic lab=PC}
T {140 kOhm: 0.28 V at 2 uA holds the
mirror units in saturation} 1690 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=M11 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 650 2 0 {name=l45 sig_type=std_logic lab=PS1}
C {devices/lab_pin.sym} 80 620 0 0 {name=l46 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 120 590 2 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 620 2 0 {name=l48 sig_type=std_logic lab=VDDA}
T {W/L 8/4: mirror unit} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 620 0 0 {name=M12 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 650 2 0 {name=l49 sig_type=std_logic lab=IB_CH}
C {devices/lab_pin.sym} 410 620 0 0 {name=l50 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 450 590 2 0 {name=l51 sig_type=std_logic lab=PS1}
C {devices/lab_pin.sym} 450 620 2 0 {name=l52 sig_type=std_logic lab=VDDA}
T {W/L 16/1: cascode} 370 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 620 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 650 2 0 {name=l53 sig_type=std_logic lab=PS2}
C {devices/lab_pin.sym} 740 620 0 0 {name=l54 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 780 590 2 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 620 2 0 {name=l56 sig_type=std_logic lab=VDDA}
T {W/L 4/4: half unit, 1 uA} 700 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 620 0 0 {name=M14 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1110 650 2 0 {name=l57 sig_type=std_logic lab=IB_FC}
C {devices/lab_pin.sym} 1070 620 0 0 {name=l58 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1110 590 2 0 {name=l59 sig_type=std_logic lab=PS2}
C {devices/lab_pin.sym} 1110 620 2 0 {name=l60 sig_type=std_logic lab=VDDA}
T {W/L 8/1: half cascode} 1030 670 0 0 0.2 0.2 {}
