v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 schmitt_trigger.sch -- Schmitt trigger with buffered output
============================================================} 0 -260 0 0 0.4 0.4 {}
N 120 70 120 -100 {lab=VDDA}
N 120 -100 -300 -100 {lab=VDDA}
N 120 100 130 100 {lab=VDDA}
N 130 100 130 70 {lab=VDDA}
N 130 70 120 70 {lab=VDDA}
N 120 250 130 250 {lab=VDDA}
N 130 250 130 100 {lab=VDDA}
N 290 250 300 250 {lab=VDDA}
N 300 250 300 210 {lab=VDDA}
N 300 210 130 210 {lab=VDDA}
N 290 370 300 370 {lab=VDDA}
N 300 370 300 250 {lab=VDDA}
N 460 220 460 210 {lab=VDDA}
N 460 210 300 210 {lab=VDDA}
N 460 250 470 250 {lab=VDDA}
N 470 250 470 220 {lab=VDDA}
N 470 220 460 220 {lab=VDDA}
N 120 400 140 400 {lab=VSSA}
N 140 400 140 -60 {lab=VSSA}
N 140 -60 -300 -60 {lab=VSSA}
N 290 280 290 290 {lab=VSSA}
N 290 290 140 290 {lab=VSSA}
N 120 550 130 550 {lab=VSSA}
N 130 550 130 400 {lab=VSSA}
N 290 400 310 400 {lab=VSSA}
N 310 400 310 290 {lab=VSSA}
N 310 290 290 290 {lab=VSSA}
N 120 580 130 580 {lab=VSSA}
N 130 580 130 550 {lab=VSSA}
N 460 400 470 400 {lab=VSSA}
N 470 400 470 360 {lab=VSSA}
N 470 360 310 360 {lab=VSSA}
N 460 430 470 430 {lab=VSSA}
N 470 430 470 400 {lab=VSSA}
N 120 370 120 280 {lab=Z}
N 250 250 250 280 {lab=Z}
N 250 280 120 280 {lab=Z}
N 250 400 250 280 {lab=Z}
N 420 250 420 300 {lab=Z}
N 420 300 250 300 {lab=Z}
N 420 400 420 300 {lab=Z}
N 80 100 80 -20 {lab=A}
N 80 -20 -300 -20 {lab=A}
N 80 250 80 100 {lab=A}
N 80 400 80 250 {lab=A}
N 80 550 80 400 {lab=A}
N 460 280 480 280 {lab=Y}
N 480 280 480 40 {lab=Y}
N 480 40 -310 40 {lab=Y}
N -310 40 -310 20 {lab=Y}
N -310 20 -300 20 {lab=Y}
N 460 370 460 280 {lab=Y}
N 120 220 120 130 {lab=upper}
N 290 220 290 200 {lab=upper}
N 290 200 120 200 {lab=upper}
N 120 520 120 430 {lab=lower}
N 290 430 290 440 {lab=lower}
N 290 440 120 440 {lab=lower}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=A}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MP2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 250 0 0 {name=MP3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 400 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 250 0 0 {name=MPO
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MNO
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 250 280 0 0 {name=l1 sig_type=std_logic lab=Z}
C {devices/lab_wire.sym} 120 440 0 0 {name=l2 sig_type=std_logic lab=lower}
C {devices/lab_wire.sym} 120 200 0 0 {name=l3 sig_type=std_logic lab=upper}
T {input, P twice N} 130 134 0 0 0.15 0.15 {}
T {input, P twice N} 130 284 0 0 0.15 0.15 {}
T {input, fast for the loop delay} 130 434 0 0 0.15 0.15 {}
T {input, fast for the loop delay} 130 584 0 0 0.15 0.15 {}
T {feedback, falling threshold 0.41 VDDA} 300 284 0 0 0.15 0.15 {}
T {feedback, rising threshold 0.55 VDDA} 300 434 0 0 0.15 0.15 {}
T {output, drives the arbiter} 470 284 0 0 0.15 0.15 {}
T {output, drives the arbiter} 470 434 0 0 0.15 0.15 {}
