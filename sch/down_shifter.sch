v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -160 230 -160 {lab=VDDD}
N 230 -160 230 -200 {lab=VDDD}
N 230 -200 -190 -200 {lab=VDDD}
N -190 -200 -190 -160 {lab=VDDD}
N -190 -160 -200 -160 {lab=VDDD}
N 220 -190 220 -200 {lab=VDDD}
N 740 -160 750 -160 {lab=VDDD}
N 750 -160 750 -200 {lab=VDDD}
N 750 -200 230 -200 {lab=VDDD}
N 740 -190 740 -200 {lab=VDDD}
N 220 40 230 40 {lab=VSSD}
N 230 40 230 -120 {lab=VSSD}
N 230 -120 -190 -120 {lab=VSSD}
N -190 -120 -190 -130 {lab=VSSD}
N -190 -130 -200 -130 {lab=VSSD}
N 220 70 230 70 {lab=VSSD}
N 230 70 230 40 {lab=VSSD}
N 740 40 750 40 {lab=VSSD}
N 750 40 750 0 {lab=VSSD}
N 750 0 230 0 {lab=VSSD}
N 740 70 750 70 {lab=VSSD}
N 750 70 750 40 {lab=VSSD}
N 220 10 220 -130 {lab=AB}
N 700 -160 700 -130 {lab=AB}
N 700 -130 220 -130 {lab=AB}
N 700 40 700 -130 {lab=AB}
N 180 -160 180 -100 {lab=A}
N 180 -100 -200 -100 {lab=A}
N 180 40 180 -100 {lab=A}
N 740 -130 740 -50 {lab=Y}
N 740 -50 -210 -50 {lab=Y}
N -210 -50 -210 -70 {lab=Y}
N -210 -70 -200 -70 {lab=Y}
N 740 10 740 -50 {lab=Y}
T {============================================================
down_shifter.sch -- 3.3 V to 1.2 V logic down-shifter
============================================================} -40 -330 0 0 0.4 0.4 {}
T {Thick-oxide inverter on VDDD} 140 -220 0 0 0.4 0.4 {}
T {W/L 2/0.45: pulls up with only 1.08 V of gate drive} 310 -200 0 0 0.25 0.25 {}
T {W/L 0.6/0.45: full 3.3 V gate drive} 310 0 0 0 0.25 0.25 {}
T {Thin-oxide output inverter} 660 -220 0 0 0.4 0.4 {}
T {W/L 1/0.13: drives 5 fF and wire} 830 -200 0 0 0.25 0.25 {}
T {W/L 0.5/0.13: balanced edges} 830 0 0 0 0.25 0.25 {}

C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDDD}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSSD}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=A}
C {devices/opin.sym} -200 -70 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=MHVP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MHVN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MLVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 40 0 0 {name=MLVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 700 -130 0 0 {name=l1 sig_type=std_logic lab=AB}
