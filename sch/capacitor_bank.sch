v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 capacitor_bank.sch -- MIM units, common centroid with dummies
============================================================} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=CHA}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=CHB}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=CLA}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=CLB}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=IN}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=VO}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=VSSA}
T {Placement, row r0 on top, column c0 on the left, 7 x 7 units at 24 um pitch} 0 40 0 0 0.25 0.25 {}
T {r0   D  D  D  D  D  D  D
r1   D  H  H  H  H  H  D
r2   D  H  H  F  H  H  D
r3   D  H  D  L  D  H  D
r4   D  H  H  D  H  H  D
r5   D  H  H  H  H  H  D
r6   D  D  D  D  D  D  D
H high range (20), L low range, F CFIX, D dummy} 0 70 0 0 0.25 0.25 {}
T {Every unit has its top plate (PLUS) on CHA, CLA or IN and its bottom plate (MINUS, larger
substrate load) on CHB, CLB or VO. Dummies have both plates on VSSA.} 1500 40 0 0 0.25 0.25 {}
T {Units, 18.2 x 18.2 um, 0.50 pF each, named by row and column} 0 420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CD_r0c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 470 3 0 {name=l1 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 530 1 0 {name=l2 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 500 0 0 {name=CD_r0c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 470 3 0 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 360 530 1 0 {name=l4 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 400 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 500 0 0 {name=CD_r0c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 3 0 {name=l5 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 530 1 0 {name=l6 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 660 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 500 0 0 {name=CD_r0c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 470 3 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 880 530 1 0 {name=l8 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 920 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 500 0 0 {name=CD_r0c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 470 3 0 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1140 530 1 0 {name=l10 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1180 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CD_r0c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 3 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1400 530 1 0 {name=l12 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1440 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 500 0 0 {name=CD_r0c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 470 3 0 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 530 1 0 {name=l14 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 680 0 0 {name=CD_r1c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 650 3 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 710 1 0 {name=l16 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 680 0 0 {name=CH_r1c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 650 3 0 {name=l17 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 360 710 1 0 {name=l18 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 400 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 680 0 0 {name=CH_r1c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 650 3 0 {name=l19 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 620 710 1 0 {name=l20 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 660 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 680 0 0 {name=CH_r1c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 650 3 0 {name=l21 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 880 710 1 0 {name=l22 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 920 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 680 0 0 {name=CH_r1c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 650 3 0 {name=l23 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1140 710 1 0 {name=l24 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1180 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 680 0 0 {name=CH_r1c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 650 3 0 {name=l25 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1400 710 1 0 {name=l26 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1440 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 680 0 0 {name=CD_r1c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 650 3 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 710 1 0 {name=l28 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 860 0 0 {name=CD_r2c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 830 3 0 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 890 1 0 {name=l30 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 860 0 0 {name=CH_r2c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 830 3 0 {name=l31 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 360 890 1 0 {name=l32 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 400 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 860 0 0 {name=CH_r2c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 3 0 {name=l33 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 620 890 1 0 {name=l34 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 660 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 860 0 0 {name=CF_r2c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 830 3 0 {name=l35 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 880 890 1 0 {name=l36 sig_type=std_logic lab=VO}
T {18.2 um: 0.50 pF unit} 920 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 860 0 0 {name=CH_r2c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 830 3 0 {name=l37 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1140 890 1 0 {name=l38 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1180 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 860 0 0 {name=CH_r2c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 830 3 0 {name=l39 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1400 890 1 0 {name=l40 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1440 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 860 0 0 {name=CD_r2c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 830 3 0 {name=l41 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 890 1 0 {name=l42 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1040 0 0 {name=CD_r3c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1010 3 0 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 1070 1 0 {name=l44 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1040 0 0 {name=CH_r3c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 3 0 {name=l45 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 360 1070 1 0 {name=l46 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 400 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1040 0 0 {name=CD_r3c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 3 0 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 1070 1 0 {name=l48 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 660 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1040 0 0 {name=CL_r3c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1010 3 0 {name=l49 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 880 1070 1 0 {name=l50 sig_type=std_logic lab=CLB}
T {18.2 um: 0.50 pF unit} 920 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1040 0 0 {name=CD_r3c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1010 3 0 {name=l51 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1140 1070 1 0 {name=l52 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1180 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1040 0 0 {name=CH_r3c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1010 3 0 {name=l53 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1400 1070 1 0 {name=l54 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1440 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1040 0 0 {name=CD_r3c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1010 3 0 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 1070 1 0 {name=l56 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1220 0 0 {name=CD_r4c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1190 3 0 {name=l57 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 1250 1 0 {name=l58 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1220 0 0 {name=CH_r4c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1190 3 0 {name=l59 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 360 1250 1 0 {name=l60 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 400 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1220 0 0 {name=CH_r4c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1190 3 0 {name=l61 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 620 1250 1 0 {name=l62 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 660 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1220 0 0 {name=CD_r4c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1190 3 0 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 880 1250 1 0 {name=l64 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 920 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1220 0 0 {name=CH_r4c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1190 3 0 {name=l65 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1140 1250 1 0 {name=l66 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1180 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1220 0 0 {name=CH_r4c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1190 3 0 {name=l67 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1400 1250 1 0 {name=l68 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1440 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1220 0 0 {name=CD_r4c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1190 3 0 {name=l69 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 1250 1 0 {name=l70 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=CD_r5c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1370 3 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 1430 1 0 {name=l72 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1400 0 0 {name=CH_r5c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1370 3 0 {name=l73 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 360 1430 1 0 {name=l74 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 400 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1400 0 0 {name=CH_r5c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 3 0 {name=l75 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 620 1430 1 0 {name=l76 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 660 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1400 0 0 {name=CH_r5c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1370 3 0 {name=l77 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 880 1430 1 0 {name=l78 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 920 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1400 0 0 {name=CH_r5c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1370 3 0 {name=l79 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1140 1430 1 0 {name=l80 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1180 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CH_r5c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 3 0 {name=l81 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 1400 1430 1 0 {name=l82 sig_type=std_logic lab=CHB}
T {18.2 um: 0.50 pF unit} 1440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1400 0 0 {name=CD_r5c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1370 3 0 {name=l83 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 1430 1 0 {name=l84 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 1580 0 0 {name=CD_r6c0 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1550 3 0 {name=l85 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 100 1610 1 0 {name=l86 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 140 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 1580 0 0 {name=CD_r6c1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1550 3 0 {name=l87 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 360 1610 1 0 {name=l88 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 400 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1580 0 0 {name=CD_r6c2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1550 3 0 {name=l89 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 1610 1 0 {name=l90 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 660 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 1580 0 0 {name=CD_r6c3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1550 3 0 {name=l91 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 880 1610 1 0 {name=l92 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 920 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1580 0 0 {name=CD_r6c4 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1550 3 0 {name=l93 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1140 1610 1 0 {name=l94 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1180 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1580 0 0 {name=CD_r6c5 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1550 3 0 {name=l95 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1400 1610 1 0 {name=l96 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1440 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1580 0 0 {name=CD_r6c6 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1550 3 0 {name=l97 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1660 1610 1 0 {name=l98 sig_type=std_logic lab=VSSA}
T {dummy, unit size} 1700 1620 0 0 0.15 0.15 {}
