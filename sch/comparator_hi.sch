v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator_hi.sch -- upper window comparator, differential-difference input
============================================================} -40 -330 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=VO}
C {devices/ipin.sym} -200 -70 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=VRP}
C {devices/ipin.sym} -200 -10 0 0 {name=p6 lab=VB}
C {devices/ipin.sym} -200 20 0 0 {name=p7 lab=IBN}
C {devices/opin.sym} -200 50 0 0 {name=p8 lab=OUT}
T {Bias} 140 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=MBIAS
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -190 2 0 {name=l1 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l2 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 -160 2 0 {name=l4 sig_type=std_logic lab=VSSA}
T {W/L 2/4: 2 uA diode, long L for mirror accuracy} 310 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MTAILA
l=4u
w=3.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 10 2 0 {name=l5 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 180 40 0 0 {name=l6 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 70 2 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 40 2 0 {name=l8 sig_type=std_logic lab=VSSA}
T {W/L 3.6/4: 3.6 uA tail of the VO/VRP pair} 310 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MTAILB
l=4u
w=3.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 210 2 0 {name=l9 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 270 2 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 240 2 0 {name=l12 sig_type=std_logic lab=VSSA}
T {W/L 3.6/4: 3.6 uA tail of the IN/VB pair} 310 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=MTAIL2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 2 0 {name=l13 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 180 440 0 0 {name=l14 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 470 2 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 440 2 0 {name=l16 sig_type=std_logic lab=VSSA}
T {W/L 2/4: 2 uA tail of the second stage} 310 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MTAIL3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 2 0 {name=l17 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 670 2 0 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 640 2 0 {name=l20 sig_type=std_logic lab=VSSA}
T {W/L 2/4: 2 uA tail of the third stage} 310 600 0 0 0.25 0.25 {}
T {Input pairs} 660 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -160 0 0 {name=MVO
l=4u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -190 2 0 {name=l21 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l22 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 740 -130 2 0 {name=l23 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 740 -160 2 0 {name=l24 sig_type=std_logic lab=VSSA}
T {W/L 12/4: 48 um2 for 1.0 mV sigma} 830 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 40 0 0 {name=MVRP
l=4u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 10 2 0 {name=l25 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 700 40 0 0 {name=l26 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 740 70 2 0 {name=l27 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 740 40 2 0 {name=l28 sig_type=std_logic lab=VSSA}
T {W/L 12/4: matches MVO} 830 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MIN
l=4u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 210 2 0 {name=l29 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 740 270 2 0 {name=l31 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 740 240 2 0 {name=l32 sig_type=std_logic lab=VSSA}
T {W/L 12/4: matches MVO} 830 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MVB
l=4u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 410 2 0 {name=l33 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 700 440 0 0 {name=l34 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 740 470 2 0 {name=l35 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 740 440 2 0 {name=l36 sig_type=std_logic lab=VSSA}
T {W/L 12/4: matches MVO} 830 400 0 0 0.25 0.25 {}
T {Cascodes and load} 1180 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -160 0 0 {name=MCASL
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -190 2 0 {name=l37 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 -130 2 0 {name=l39 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1260 -160 2 0 {name=l40 sig_type=std_logic lab=VSSA}
T {W/L 2/0.45: hides the input drains from P1L} 1350 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 40 0 0 {name=MCASR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 10 2 0 {name=l41 sig_type=std_logic lab=P1R}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 70 2 0 {name=l43 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1260 40 2 0 {name=l44 sig_type=std_logic lab=VSSA}
T {W/L 2/0.45: matches MCASL} 1350 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 240 0 0 {name=RLOADL
w=0.5u
l=240u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1240 210 2 0 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1240 270 2 0 {name=l46 sig_type=std_logic lab=P1L}
T {W/L 0.5/240: 125 kOhm, 0.45 V drop, low capacitance} 1350 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 440 0 0 {name=RLOADR
w=0.5u
l=240u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1240 410 2 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1240 470 2 0 {name=l48 sig_type=std_logic lab=P1R}
T {W/L 0.5/240: matches RLOADL} 1350 400 0 0 0.25 0.25 {}
T {Second stage} 1700 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -160 0 0 {name=MPAIR2L
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -190 2 0 {name=l49 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1740 -160 0 0 {name=l50 sig_type=std_logic lab=P1R}
C {devices/lab_pin.sym} 1780 -130 2 0 {name=l51 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 1780 -160 2 0 {name=l52 sig_type=std_logic lab=VSSA}
T {W/L 4/1: offset share 0.9 mV after the first-stage gain} 1870 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 40 0 0 {name=MPAIR2R
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 10 2 0 {name=l53 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 1740 40 0 0 {name=l54 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 1780 70 2 0 {name=l55 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 1780 40 2 0 {name=l56 sig_type=std_logic lab=VSSA}
T {W/L 4/1: matches MPAIR2L} 1870 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 240 0 0 {name=MLOAD2L
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 270 2 0 {name=l57 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l58 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1780 210 2 0 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 240 2 0 {name=l60 sig_type=std_logic lab=VDDA}
T {W/L 1/1: diode, area against offset} 1870 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 440 0 0 {name=MLOAD2R
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 470 2 0 {name=l61 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l62 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 1780 410 2 0 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 440 2 0 {name=l64 sig_type=std_logic lab=VDDA}
T {W/L 1/1: matches MLOAD2L} 1870 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 640 0 0 {name=MCROSS2L
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 670 2 0 {name=l65 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1740 640 0 0 {name=l66 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 1780 610 2 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 640 2 0 {name=l68 sig_type=std_logic lab=VDDA}
T {W/L 0.5/1: half the diode, gain x2, no hysteresis} 1870 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 840 0 0 {name=MCROSS2R
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 870 2 0 {name=l69 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 1740 840 0 0 {name=l70 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1780 810 2 0 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 840 2 0 {name=l72 sig_type=std_logic lab=VDDA}
T {W/L 0.5/1: matches MCROSS2L} 1870 800 0 0 0.25 0.25 {}
T {Third stage} 2220 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -160 0 0 {name=MPAIR3L
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -190 2 0 {name=l73 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2260 -160 0 0 {name=l74 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 2300 -130 2 0 {name=l75 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 2300 -160 2 0 {name=l76 sig_type=std_logic lab=VSSA}
T {W/L 2/1: small, after two gain stages} 2390 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 40 0 0 {name=MPAIR3R
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 10 2 0 {name=l77 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l78 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 2300 70 2 0 {name=l79 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 2300 40 2 0 {name=l80 sig_type=std_logic lab=VSSA}
T {W/L 2/1: matches MPAIR3L} 2390 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 240 0 0 {name=MLOAD3L
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 270 2 0 {name=l81 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2260 240 0 0 {name=l82 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2300 210 2 0 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 240 2 0 {name=l84 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.6: short L for speed} 2390 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 440 0 0 {name=MLOAD3R
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 470 2 0 {name=l85 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2260 440 0 0 {name=l86 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2300 410 2 0 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 440 2 0 {name=l88 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.6: matches MLOAD3L} 2390 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 640 0 0 {name=MCROSS3L
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 670 2 0 {name=l89 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2260 640 0 0 {name=l90 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2300 610 2 0 {name=l91 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 640 2 0 {name=l92 sig_type=std_logic lab=VDDA}
T {W/L 0.3/0.6: half the diode, no hysteresis} 2390 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 840 0 0 {name=MCROSS3R
l=0.6u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 870 2 0 {name=l93 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2260 840 0 0 {name=l94 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2300 810 2 0 {name=l95 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 840 2 0 {name=l96 sig_type=std_logic lab=VDDA}
T {W/L 0.3/0.6: matches MCROSS3L} 2390 800 0 0 0.25 0.25 {}
T {Output stage} 2740 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -160 0 0 {name=MUP
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -130 2 0 {name=l97 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=l98 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2820 -190 2 0 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2820 -160 2 0 {name=l100 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.6: 1:1 copy of MLOAD3L} 2910 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 40 0 0 {name=MCOPY
l=0.6u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 70 2 0 {name=l101 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l102 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2820 10 2 0 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2820 40 2 0 {name=l104 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.6: 1:1 copy of MLOAD3R} 2910 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 240 0 0 {name=MMIRD
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 210 2 0 {name=l105 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l106 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l107 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2820 240 2 0 {name=l108 sig_type=std_logic lab=VSSA}
T {W/L 0.6/0.45: small mirror, low node capacitance} 2910 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 440 0 0 {name=MDOWN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 410 2 0 {name=l109 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l110 sig_type=std_logic lab=MIR}
C {devices/lab_pin.sym} 2820 470 2 0 {name=l111 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2820 440 2 0 {name=l112 sig_type=std_logic lab=VSSA}
T {W/L 0.6/0.45: matches MMIRD} 2910 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 640 0 0 {name=MINV1P
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 670 2 0 {name=l113 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l114 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 2820 610 2 0 {name=l115 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2820 640 2 0 {name=l116 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: small first inverter, light on DEC} 2910 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 840 0 0 {name=MINV1N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 810 2 0 {name=l117 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2780 840 0 0 {name=l118 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 2820 870 2 0 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2820 840 2 0 {name=l120 sig_type=std_logic lab=VSSA}
T {W/L 0.3/0.45: minimum} 2910 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1040 0 0 {name=MINV2P
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1070 2 0 {name=l121 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2780 1040 0 0 {name=l122 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2820 1010 2 0 {name=l123 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2820 1040 2 0 {name=l124 sig_type=std_logic lab=VDDA}
T {W/L 1.2/0.45: drives 10 fF and wire in 1 ns} 2910 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1240 0 0 {name=MINV2N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 1210 2 0 {name=l125 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2780 1240 0 0 {name=l126 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2820 1270 2 0 {name=l127 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2820 1240 2 0 {name=l128 sig_type=std_logic lab=VSSA}
T {W/L 0.6/0.45: balanced edges} 2910 1200 0 0 0.25 0.25 {}
