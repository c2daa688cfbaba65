v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 ota.sch -- two-stage Miller OTA of the integrator
============================================================} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 2 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 0 2 0 {name=l2 sig_type=std_logic lab=VDDA}
T {W/L 4/2: 2 uA input diode, unit of the
tail and load mirrors} -20 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M6 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {W/L 20/2: 5 x M5, 10 uA tail} 240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M8 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 720 0 2 0 {name=l6 sig_type=std_logic lab=VDDA}
T {W/L 160/2: 40 x M5, 80 uA second stage.
It outslews the first stage, so X never rails
and the flip recovery does not overshoot} 760 -110 0 0 0.2 0.2 {}
C {devices/iopin.sym} 20 60 0 1 {name=p1 lab=IBP}
N 20 60 60 60 {}
N 80 0 60 0 {}
N 60 0 60 60 {}
N 120 30 120 60 {}
N 60 60 120 60 {}
N 120 60 260 60 {}
N 260 60 260 0 {}
N 260 0 280 0 {}
N 260 60 660 60 {}
N 660 60 660 0 {}
N 660 0 680 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 180 0 0 {name=M1 l=2u w=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 180 2 0 {name=l7 sig_type=std_logic lab=TAIL}
T {W/L 100/2: 200 um2 for flicker and offset,
weak inversion for gm, bulk on TAIL for headroom} -240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 180 0 0 {name=M2 l=2u w=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 180 2 0 {name=l8 sig_type=std_logic lab=TAIL}
T {W/L 100/2: pair half matched to M1} 440 140 0 0 0.2 0.2 {}
N 320 30 320 120 {}
N 220 150 220 120 {}
N 420 150 420 120 {}
N 220 120 320 120 {}
N 320 120 420 120 {}
C {devices/ipin.sym} 140 180 0 0 {name=p2 lab=INN}
N 140 180 180 180 {}
C {devices/ipin.sym} 340 180 0 0 {name=p3 lab=INP}
N 340 180 380 180 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 330 0 0 {name=M3 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 360 2 0 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 330 2 0 {name=l10 sig_type=std_logic lab=VSSA}
T {W/L 10/8: low gm against the pair,
so mirror offset stays small} -60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 330 0 0 {name=M4 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 360 2 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 330 2 0 {name=l12 sig_type=std_logic lab=VSSA}
T {W/L 10/8: mirror half matched to M3} 360 380 0 0 0.2 0.2 {}
N 220 210 220 270 {}
N 220 270 220 300 {}
N 180 330 160 330 {}
N 160 330 160 270 {}
N 160 270 220 270 {}
N 220 270 300 270 {}
N 300 270 300 330 {}
N 300 330 380 330 {}
N 420 210 420 270 {}
N 420 270 420 300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 330 0 0 {name=M7 l=0.5u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 360 2 0 {name=l13 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 720 330 2 0 {name=l14 sig_type=std_logic lab=VSSA}
T {W/L 60/0.5: gm near 1 mS at 80 uA
puts the second pole past 20 MHz} 740 380 0 0 0.2 0.2 {}
N 420 270 520 270 {}
N 520 270 520 330 {}
N 520 330 520 390 {}
N 520 330 680 330 {}
C {sg13g2_pr/rppd.sym} 520 420 0 0 {name=R1 w=1e-6 l=40e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {10.4 kOhm: zero near 14 MHz,
adds phase at the high-range crossover} 380 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 480 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
T {1.2 pF Miller: GBW near 10 MHz
from 80 uS of pair gm} 660 520 0 0 0.2 0.2 {}
N 520 450 620 450 {}
N 720 30 720 200 {}
N 720 200 720 300 {}
N 720 200 780 200 {}
N 780 200 840 200 {}
N 620 510 780 510 {}
N 780 510 780 200 {}
C {devices/opin.sym} 840 200 0 0 {name=p4 lab=OUT}
C {devices/lab_pin.sym} 240 270 3 0 {name=l15 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 460 270 3 0 {name=l16 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 360 120 3 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 570 450 3 0 {name=l18 sig_type=std_logic lab=Z}
C {devices/iopin.sym} -200 0 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 40 0 1 {name=p6 lab=VSSA}
