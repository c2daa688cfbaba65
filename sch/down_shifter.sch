v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
down_shifter.sch -- 3.3 V to 1.2 V logic down-shifter
============================================================} -40 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=A}
C {devices/opin.sym} -200 -70 0 0 {name=p4 lab=Y}
T {Thick-oxide inverter on VDDD} 140 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=MHVP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l1 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -190 2 0 {name=l3 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 220 -160 2 0 {name=l4 sig_type=std_logic lab=VDDD}
T {W/L 2/0.45: pulls up with only 1.08 V of gate drive} 310 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MHVN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 10 2 0 {name=l5 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 180 40 0 0 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 70 2 0 {name=l7 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 220 40 2 0 {name=l8 sig_type=std_logic lab=VSSD}
T {W/L 0.6/0.45: full 3.3 V gate drive} 310 0 0 0 0.25 0.25 {}
T {Thin-oxide output inverter} 660 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MLVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -130 2 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l10 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 740 -190 2 0 {name=l11 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 740 -160 2 0 {name=l12 sig_type=std_logic lab=VDDD}
T {W/L 1/0.13: drives 5 fF and wire} 830 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=MLVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 10 2 0 {name=l13 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 40 0 0 {name=l14 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 740 70 2 0 {name=l15 sig_type=std_logic lab=VSSD}
C {devices/lab_pin.sym} 740 40 2 0 {name=l16 sig_type=std_logic lab=VSSD}
T {W/L 0.5/0.13: balanced edges} 830 0 0 0 0.25 0.25 {}
