v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 ota.sch -- two-stage Miller OTA of the integrator
============================================================} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=IBP}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=M1 l=2u w=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 130 2 0 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 120 70 2 0 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 120 100 2 0 {name=l4 sig_type=std_logic lab=TAIL}
T {W/L 100/2: 200 um2 for flicker and offset,
weak inversion for gm, bulk on TAIL for headroom} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 100 0 0 {name=M2 l=2u w=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 130 2 0 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 410 100 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 450 70 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 450 100 2 0 {name=l8 sig_type=std_logic lab=TAIL}
T {W/L 100/2: pair half matched to M1} 370 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 100 0 0 {name=M3 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 70 2 0 {name=l9 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 100 0 0 {name=l10 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 780 130 2 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 100 2 0 {name=l12 sig_type=std_logic lab=VSSA}
T {W/L 10/8: low gm against the pair,
so mirror offset stays small} 700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 100 0 0 {name=M4 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1110 70 2 0 {name=l13 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1070 100 0 0 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1110 130 2 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1110 100 2 0 {name=l16 sig_type=std_logic lab=VSSA}
T {W/L 10/8: mirror half matched to M3} 1030 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 100 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 130 2 0 {name=l17 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l18 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1440 70 2 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1440 100 2 0 {name=l20 sig_type=std_logic lab=VDDA}
T {W/L 4/2: 2 uA input diode, unit of the
tail and load mirrors} 1360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 100 0 0 {name=M6 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 130 2 0 {name=l21 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l22 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 1770 70 2 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1770 100 2 0 {name=l24 sig_type=std_logic lab=VDDA}
T {W/L 20/2: 5 x M5, 10 uA tail} 1690 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=M7 l=0.5u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 330 2 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 360 0 0 {name=l26 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 120 390 2 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 120 360 2 0 {name=l28 sig_type=std_logic lab=VSSA}
T {W/L 60/0.5: gm near 1 mS at 80 uA
puts the second pole past 20 MHz} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 360 0 0 {name=M8 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 390 2 0 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 410 360 0 0 {name=l30 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 450 330 2 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 450 360 2 0 {name=l32 sig_type=std_logic lab=VDDA}
T {W/L 160/2: 40 x M5, 80 uA second stage.
It outslews the first stage, so X never rails
and the flip recovery does not overshoot} 370 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 360 0 0 {name=R1 w=1e-6 l=40e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 760 330 2 0 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 390 2 0 {name=l34 sig_type=std_logic lab=Z}
T {10.4 kOhm: zero near 14 MHz,
adds phase at the high-range crossover} 700 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1090 360 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1090 330 2 0 {name=l35 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1090 390 2 0 {name=l36 sig_type=std_logic lab=OUT}
T {1.2 pF Miller: GBW near 10 MHz
from 80 uS of pair gm} 1030 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1420 360 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1420 390 2 0 {name=l38 sig_type=std_logic lab=VSSA}
T {wire load} 1360 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 360 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1750 330 2 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1750 390 2 0 {name=l40 sig_type=std_logic lab=VSSA}
T {wire load} 1690 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 620 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 100 590 2 0 {name=l41 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 100 650 2 0 {name=l42 sig_type=std_logic lab=VDDA}
T {wire load} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 430 620 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 430 590 2 0 {name=l43 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 430 650 2 0 {name=l44 sig_type=std_logic lab=VSSA}
T {wire load} 370 670 0 0 0.2 0.2 {}
