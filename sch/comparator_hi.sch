v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator_hi.sch -- upper window comparator with slope prediction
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
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 10 2 0 {name=l5 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 180 40 0 0 {name=l6 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 70 2 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 40 2 0 {name=l8 sig_type=std_logic lab=VSSA}
T {W/L 4/4: 4 uA tail of the VO/VRP pair} 310 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MTAILB
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 210 2 0 {name=l9 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 180 240 0 0 {name=l10 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 270 2 0 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 240 2 0 {name=l12 sig_type=std_logic lab=VSSA}
T {W/L 4/4: 4 uA tail of the IN/VB pair} 310 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=MTAIL2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 2 0 {name=l13 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 180 440 0 0 {name=l14 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 470 2 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 440 2 0 {name=l16 sig_type=std_logic lab=VSSA}
T {W/L 4/4: 4 uA tail of the second stage} 310 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=MTAIL3
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 2 0 {name=l17 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 220 670 2 0 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 640 2 0 {name=l20 sig_type=std_logic lab=VSSA}
T {W/L 4/4: 4 uA tail of the third stage} 310 600 0 0 0.25 0.25 {}
T {Input pairs} 660 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -160 0 0 {name=MVO
l=2u
w=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -190 2 0 {name=l21 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l22 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 740 -130 2 0 {name=l23 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 740 -160 2 0 {name=l24 sig_type=std_logic lab=VSSA}
T {W/L 24/2: 48 um2 for 1 mV sigma, short L for less input lag} 830 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 40 0 0 {name=MVRP
l=2u
w=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 10 2 0 {name=l25 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 700 40 0 0 {name=l26 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 740 70 2 0 {name=l27 sig_type=std_logic lab=TAILA}
C {devices/lab_pin.sym} 740 40 2 0 {name=l28 sig_type=std_logic lab=VSSA}
T {W/L 24/2: matches MVO} 830 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MIN
l=2u
w=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 210 2 0 {name=l29 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 700 240 0 0 {name=l30 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 740 270 2 0 {name=l31 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 740 240 2 0 {name=l32 sig_type=std_logic lab=VSSA}
T {W/L 24/2: matches MVO} 830 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=MVB
l=2u
w=24u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 410 2 0 {name=l33 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 700 440 0 0 {name=l34 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 740 470 2 0 {name=l35 sig_type=std_logic lab=TAILB}
C {devices/lab_pin.sym} 740 440 2 0 {name=l36 sig_type=std_logic lab=VSSA}
T {W/L 24/2: matches MVO} 830 400 0 0 0.25 0.25 {}
T {Cascodes and loads} 1180 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -160 0 0 {name=MCASL
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -190 2 0 {name=l37 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l38 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 -130 2 0 {name=l39 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1260 -160 2 0 {name=l40 sig_type=std_logic lab=VSSA}
T {W/L 4/0.45: hides the input drains from P1L} 1350 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 40 0 0 {name=MCASR
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 10 2 0 {name=l41 sig_type=std_logic lab=P1R}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1260 70 2 0 {name=l43 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1260 40 2 0 {name=l44 sig_type=std_logic lab=VSSA}
T {W/L 4/0.45: matches MCASL} 1350 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 240 0 0 {name=RLOADL
w=0.5u
l=288u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1240 210 2 0 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1240 270 2 0 {name=l46 sig_type=std_logic lab=P1L}
T {W/L 0.5/288: 146 kOhm, gain against later-stage offset} 1350 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 440 0 0 {name=RLOADR
w=0.5u
l=288u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1240 410 2 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1240 470 2 0 {name=l48 sig_type=std_logic lab=P1R}
T {W/L 0.5/288: matches RLOADL} 1350 400 0 0 0.25 0.25 {}
T {Slope prediction} 1700 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1760 -160 0 0 {name=CD
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -190 2 0 {name=l49 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1760 -130 2 0 {name=l50 sig_type=std_logic lab=VO}
T {16x16 um: 384 fF, bottom plate on the driven VO} 1870 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 40 0 0 {name=MSDR
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 10 2 0 {name=l51 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1740 40 0 0 {name=l52 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1780 70 2 0 {name=l53 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1780 40 2 0 {name=l54 sig_type=std_logic lab=VSSA}
T {W/L 0.5/10: 0.2 uA, bounds the firing-side clip to 9 mV} 1870 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 240 0 0 {name=MPDR
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 270 2 0 {name=l55 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l56 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1780 210 2 0 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 240 2 0 {name=l58 sig_type=std_logic lab=VDDA}
T {W/L 2/4: diode that takes the derivative current} 1870 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 440 0 0 {name=MPDRM
l=4u
w=6.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 470 2 0 {name=l59 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l60 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1780 410 2 0 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 440 2 0 {name=l62 sig_type=std_logic lab=VDDA}
T {W/L 6.5/4: copy ratio sets the prediction} 1870 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 640 0 0 {name=MSDL
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 610 2 0 {name=l63 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1740 640 0 0 {name=l64 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1780 670 2 0 {name=l65 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1780 640 2 0 {name=l66 sig_type=std_logic lab=VSSA}
T {W/L 0.5/10: matches MSDR} 1870 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 840 0 0 {name=MCR
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 870 2 0 {name=l67 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1740 840 0 0 {name=l68 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1780 810 2 0 {name=l69 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1780 840 2 0 {name=l70 sig_type=std_logic lab=VDDA}
T {W/L 2/2: catches DR within 0.1 V after a fast rise} 1870 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1040 0 0 {name=MCG
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1070 2 0 {name=l71 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l72 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1780 1010 2 0 {name=l73 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1780 1040 2 0 {name=l74 sig_type=std_logic lab=VDDA}
T {W/L 2/2: replica of MCR, sets its 50 nA} 1870 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1240 0 0 {name=MSG
l=24u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1210 2 0 {name=l75 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1740 1240 0 0 {name=l76 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1780 1270 2 0 {name=l77 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1780 1240 2 0 {name=l78 sig_type=std_logic lab=VSSA}
T {W/L 0.3/24: 50 nA through MCG} 1870 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1440 0 0 {name=MPDL
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1470 2 0 {name=l79 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1740 1440 0 0 {name=l80 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1780 1410 2 0 {name=l81 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 1440 2 0 {name=l82 sig_type=std_logic lab=VDDA}
T {W/L 2/4: matches MPDR, no capacitor} 1870 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1640 0 0 {name=MPDLM
l=4u
w=6.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1670 2 0 {name=l83 sig_type=std_logic lab=P1R}
C {devices/lab_pin.sym} 1740 1640 0 0 {name=l84 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1780 1610 2 0 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 1640 2 0 {name=l86 sig_type=std_logic lab=VDDA}
T {W/L 6.5/4: balances the standing current of MPDRM} 1870 1600 0 0 0.25 0.25 {}
T {Second stage} 2220 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -160 0 0 {name=MPAIR2L
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -190 2 0 {name=l87 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 2260 -160 0 0 {name=l88 sig_type=std_logic lab=P1R}
C {devices/lab_pin.sym} 2300 -130 2 0 {name=l89 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 2300 -160 2 0 {name=l90 sig_type=std_logic lab=VSSA}
T {W/L 8/1: offset share 0.5 mV after the first-stage gain} 2390 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 40 0 0 {name=MPAIR2R
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 10 2 0 {name=l91 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l92 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 2300 70 2 0 {name=l93 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 2300 40 2 0 {name=l94 sig_type=std_logic lab=VSSA}
T {W/L 8/1: matches MPAIR2L} 2390 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 240 0 0 {name=MLOAD2L
l=0.9u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 270 2 0 {name=l95 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 2260 240 0 0 {name=l96 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 2300 210 2 0 {name=l97 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 240 2 0 {name=l98 sig_type=std_logic lab=VDDA}
T {W/L 1.2/0.9: diode load, area against offset} 2390 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 440 0 0 {name=MLOAD2R
l=0.9u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 470 2 0 {name=l99 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 2260 440 0 0 {name=l100 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 2300 410 2 0 {name=l101 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2300 440 2 0 {name=l102 sig_type=std_logic lab=VDDA}
T {W/L 1.2/0.9: matches MLOAD2L} 2390 400 0 0 0.25 0.25 {}
T {Third stage} 2740 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -160 0 0 {name=MPAIR3L
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -190 2 0 {name=l103 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=l104 sig_type=std_logic lab=P2R}
C {devices/lab_pin.sym} 2820 -130 2 0 {name=l105 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 2820 -160 2 0 {name=l106 sig_type=std_logic lab=VSSA}
T {W/L 2/0.45: small, after two gain stages} 2910 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 40 0 0 {name=MPAIR3R
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 10 2 0 {name=l107 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l108 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 2820 70 2 0 {name=l109 sig_type=std_logic lab=TAIL3}
C {devices/lab_pin.sym} 2820 40 2 0 {name=l110 sig_type=std_logic lab=VSSA}
T {W/L 2/0.45: matches MPAIR3L} 2910 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 240 0 0 {name=MLOAD3L
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l111 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l112 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 2820 210 2 0 {name=l113 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2820 240 2 0 {name=l114 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: diode, reference of every copy below} 2910 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 440 0 0 {name=MLOAD3R
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 470 2 0 {name=l115 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l116 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 2820 410 2 0 {name=l117 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2820 440 2 0 {name=l118 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: matches MLOAD3L} 2910 400 0 0 0.25 0.25 {}
T {Current comparison} 3260 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -160 0 0 {name=MUP
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 -130 2 0 {name=l119 sig_type=std_logic lab=UPL}
C {devices/lab_pin.sym} 3300 -160 0 0 {name=l120 sig_type=std_logic lab=P3L}
C {devices/lab_pin.sym} 3340 -190 2 0 {name=l121 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3340 -160 2 0 {name=l122 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: 1:1 copy of MLOAD3L} 3430 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 40 0 0 {name=MUPC
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 70 2 0 {name=l123 sig_type=std_logic lab=DECC}
C {devices/lab_pin.sym} 3300 40 0 0 {name=l124 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3340 10 2 0 {name=l125 sig_type=std_logic lab=UPL}
C {devices/lab_pin.sym} 3340 40 2 0 {name=l126 sig_type=std_logic lab=VDDA}
T {W/L 1/0.45: holds MUP at the MLOAD3L drain voltage} 3430 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 240 0 0 {name=MDECC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 210 2 0 {name=l127 sig_type=std_logic lab=DECC}
C {devices/lab_pin.sym} 3300 240 0 0 {name=l128 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3340 270 2 0 {name=l129 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 3340 240 2 0 {name=l130 sig_type=std_logic lab=VSSA}
T {W/L 0.5/0.45: cascode of the mirror input} 3430 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 440 0 0 {name=MDECD
l=2u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 410 2 0 {name=l131 sig_type=std_logic lab=DEC}
C {devices/lab_pin.sym} 3300 440 0 0 {name=l132 sig_type=std_logic lab=DECC}
C {devices/lab_pin.sym} 3340 470 2 0 {name=l133 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3340 440 2 0 {name=l134 sig_type=std_logic lab=VSSA}
T {W/L 0.6/2: mirror input, long L for accuracy} 3430 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 640 0 0 {name=MINV1P
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 670 2 0 {name=l135 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 3300 640 0 0 {name=l136 sig_type=std_logic lab=P3R}
C {devices/lab_pin.sym} 3340 610 2 0 {name=l137 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3340 640 2 0 {name=l138 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: 1:1 copy of MLOAD3R} 3430 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 840 0 0 {name=MINV1N
l=2u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 810 2 0 {name=l139 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 3300 840 0 0 {name=l140 sig_type=std_logic lab=DECC}
C {devices/lab_pin.sym} 3340 870 2 0 {name=l141 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3340 840 2 0 {name=l142 sig_type=std_logic lab=VSSA}
T {W/L 0.6/2: matches MDECD} 3430 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 1040 0 0 {name=MINV1C
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 1010 2 0 {name=l143 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 3300 1040 0 0 {name=l144 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3340 1070 2 0 {name=l145 sig_type=std_logic lab=OC}
C {devices/lab_pin.sym} 3340 1040 2 0 {name=l146 sig_type=std_logic lab=VSSA}
T {W/L 0.5/0.45: matches MDECC, high OUTB impedance} 3430 1000 0 0 0.25 0.25 {}
T {Cascode bias} 3780 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -160 0 0 {name=MCBS
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -190 2 0 {name=l147 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3820 -160 0 0 {name=l148 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 3860 -130 2 0 {name=l149 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3860 -160 2 0 {name=l150 sig_type=std_logic lab=VSSA}
T {W/L 1/4: 1 uA for both bias stacks} 3950 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 40 0 0 {name=MCBC
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 70 2 0 {name=l151 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3820 40 0 0 {name=l152 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3860 10 2 0 {name=l153 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 3860 40 2 0 {name=l154 sig_type=std_logic lab=VDDA}
T {W/L 0.5/0.45: MUPC at half the current} 3950 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 240 0 0 {name=MCBL
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 270 2 0 {name=l155 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 3820 240 0 0 {name=l156 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 3860 210 2 0 {name=l157 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3860 240 2 0 {name=l158 sig_type=std_logic lab=VDDA}
T {W/L 0.3/0.45: MLOAD3L at half the current} 3950 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 440 0 0 {name=MCBS2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 470 2 0 {name=l159 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3820 440 0 0 {name=l160 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 3860 410 2 0 {name=l161 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 3860 440 2 0 {name=l162 sig_type=std_logic lab=VDDA}
T {W/L 0.3/0.45: 1 uA copy of MCBL} 3950 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 640 0 0 {name=MCBN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 610 2 0 {name=l163 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3820 640 0 0 {name=l164 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3860 670 2 0 {name=l165 sig_type=std_logic lab=VCN2}
C {devices/lab_pin.sym} 3860 640 2 0 {name=l166 sig_type=std_logic lab=VSSA}
T {W/L 0.3/0.45: replica of MDECC} 3950 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 840 0 0 {name=MCBN2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 810 2 0 {name=l167 sig_type=std_logic lab=VCN2}
C {devices/lab_pin.sym} 3820 840 0 0 {name=l168 sig_type=std_logic lab=VCN2}
C {devices/lab_pin.sym} 3860 870 2 0 {name=l169 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3860 840 2 0 {name=l170 sig_type=std_logic lab=VSSA}
T {W/L 4/0.45: low Vgs leaves MDECC in saturation} 3950 800 0 0 0.25 0.25 {}
T {Output} 4300 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 -160 0 0 {name=MP5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4380 -130 2 0 {name=l171 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 4340 -160 0 0 {name=l172 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 4380 -190 2 0 {name=l173 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4380 -160 2 0 {name=l174 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: MLOAD3R size, trips 25 mV above the OUTB balance} 4470 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 40 0 0 {name=MN5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4380 10 2 0 {name=l175 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 4340 40 0 0 {name=l176 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 4380 70 2 0 {name=l177 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4380 40 2 0 {name=l178 sig_type=std_logic lab=VSSA}
T {W/L 1/4: 1 uA, a quarter of the third-stage tail} 4470 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 240 0 0 {name=MINV2P
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4380 270 2 0 {name=l179 sig_type=std_logic lab=OUTX}
C {devices/lab_pin.sym} 4340 240 0 0 {name=l180 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 4380 210 2 0 {name=l181 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4380 240 2 0 {name=l182 sig_type=std_logic lab=VDDA}
T {W/L 0.6/0.45: small first inverter} 4470 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 440 0 0 {name=MINV2N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4380 410 2 0 {name=l183 sig_type=std_logic lab=OUTX}
C {devices/lab_pin.sym} 4340 440 0 0 {name=l184 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 4380 470 2 0 {name=l185 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4380 440 2 0 {name=l186 sig_type=std_logic lab=VSSA}
T {W/L 0.3/0.45: minimum} 4470 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 640 0 0 {name=MINV3P
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4380 670 2 0 {name=l187 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4340 640 0 0 {name=l188 sig_type=std_logic lab=OUTX}
C {devices/lab_pin.sym} 4380 610 2 0 {name=l189 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 4380 640 2 0 {name=l190 sig_type=std_logic lab=VDDA}
T {W/L 1.2/0.45: drives 15 fF in 1 ns} 4470 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 840 0 0 {name=MINV3N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4380 810 2 0 {name=l191 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4340 840 0 0 {name=l192 sig_type=std_logic lab=OUTX}
C {devices/lab_pin.sym} 4380 870 2 0 {name=l193 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4380 840 2 0 {name=l194 sig_type=std_logic lab=VSSA}
T {W/L 0.6/0.45: balanced edges} 4470 800 0 0 0.25 0.25 {}
