v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 hourglass_switch.sch -- two quads of T-switches for the flipped capacitors
============================================================} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VO}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=VB}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=CHA}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=CHB}
C {devices/iopin.sym} -300 110 0 0 {name=p8 lab=CLA}
C {devices/iopin.sym} -300 140 0 0 {name=p9 lab=CLB}
C {devices/ipin.sym} -300 170 0 0 {name=p10 lab=SH0}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=SH0B}
C {devices/ipin.sym} -300 230 0 0 {name=p12 lab=SH1}
C {devices/ipin.sym} -300 260 0 0 {name=p13 lab=SH1B}
C {devices/ipin.sym} -300 290 0 0 {name=p14 lab=SL0}
C {devices/ipin.sym} -300 320 0 0 {name=p15 lab=SL0B}
C {devices/ipin.sym} -300 350 0 0 {name=p16 lab=SL1}
C {devices/ipin.sym} -300 380 0 0 {name=p17 lab=SL1B}
T {Each switch is a T-switch whose middle is tied to VB while it is open, so the
device on the IN side sees almost no voltage (Ultra-Low Noise Current Measurement
Front-Ends for Biological Applications, section 4.4.3). Wells on the IN side sit on VB.} 1400 40 0 0 0.25 0.25 {}
T {High quad, phase 0} 0 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 280 0 0 {name=MNHAIP
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 280 0 0 {name=l1 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 120 250 2 0 {name=l2 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 120 310 2 0 {name=l3 sig_type=std_logic lab=mid_hai}
C {devices/lab_pin.sym} 120 280 2 0 {name=l4 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 160 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 280 0 0 {name=MPHAIP
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 280 0 0 {name=l5 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 440 310 2 0 {name=l6 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 440 250 2 0 {name=l7 sig_type=std_logic lab=mid_hai}
C {devices/lab_pin.sym} 440 280 2 0 {name=l8 sig_type=std_logic lab=VDDA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 480 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 280 0 0 {name=MNHAIN
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 280 0 0 {name=l9 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 760 250 2 0 {name=l10 sig_type=std_logic lab=mid_hai}
C {devices/lab_pin.sym} 760 310 2 0 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 760 280 2 0 {name=l12 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 800 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 280 0 0 {name=MPHAIN
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l13 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 1080 310 2 0 {name=l14 sig_type=std_logic lab=mid_hai}
C {devices/lab_pin.sym} 1080 250 2 0 {name=l15 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1080 280 2 0 {name=l16 sig_type=std_logic lab=VB}
T {well on VB, no junction bias toward IN} 1120 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 280 0 0 {name=MNHAIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l17 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 1400 250 2 0 {name=l18 sig_type=std_logic lab=mid_hai}
C {devices/lab_pin.sym} 1400 310 2 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 280 2 0 {name=l20 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 280 0 0 {name=MPHAIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 280 0 0 {name=l21 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 1720 310 2 0 {name=l22 sig_type=std_logic lab=mid_hai}
C {devices/lab_pin.sym} 1720 250 2 0 {name=l23 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 280 2 0 {name=l24 sig_type=std_logic lab=VB}
T {middle tie, well on VB like its terminals} 1760 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 480 0 0 {name=MNHBOP
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 480 0 0 {name=l25 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 120 450 2 0 {name=l26 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 120 510 2 0 {name=l27 sig_type=std_logic lab=mid_hbo}
C {devices/lab_pin.sym} 120 480 2 0 {name=l28 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 160 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=MPHBOP
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 480 0 0 {name=l29 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 440 510 2 0 {name=l30 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 440 450 2 0 {name=l31 sig_type=std_logic lab=mid_hbo}
C {devices/lab_pin.sym} 440 480 2 0 {name=l32 sig_type=std_logic lab=VDDA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 480 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 480 0 0 {name=MNHBON
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 480 0 0 {name=l33 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 760 450 2 0 {name=l34 sig_type=std_logic lab=mid_hbo}
C {devices/lab_pin.sym} 760 510 2 0 {name=l35 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 760 480 2 0 {name=l36 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 800 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 480 0 0 {name=MPHBON
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l37 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 1080 510 2 0 {name=l38 sig_type=std_logic lab=mid_hbo}
C {devices/lab_pin.sym} 1080 450 2 0 {name=l39 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 1080 480 2 0 {name=l40 sig_type=std_logic lab=VDDA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 1120 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 480 0 0 {name=MNHBOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l41 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 1400 450 2 0 {name=l42 sig_type=std_logic lab=mid_hbo}
C {devices/lab_pin.sym} 1400 510 2 0 {name=l43 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 480 2 0 {name=l44 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 480 0 0 {name=MPHBOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l45 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 1720 510 2 0 {name=l46 sig_type=std_logic lab=mid_hbo}
C {devices/lab_pin.sym} 1720 450 2 0 {name=l47 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 480 2 0 {name=l48 sig_type=std_logic lab=VDDA}
T {0.6 um: holds the middle at VB, small load} 1760 520 0 0 0.15 0.15 {}
T {High quad, phase 1} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 760 0 0 {name=MNHAOP
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 760 0 0 {name=l49 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 120 730 2 0 {name=l50 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 120 790 2 0 {name=l51 sig_type=std_logic lab=mid_hao}
C {devices/lab_pin.sym} 120 760 2 0 {name=l52 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 160 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 760 0 0 {name=MPHAOP
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 760 0 0 {name=l53 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 440 790 2 0 {name=l54 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 440 730 2 0 {name=l55 sig_type=std_logic lab=mid_hao}
C {devices/lab_pin.sym} 440 760 2 0 {name=l56 sig_type=std_logic lab=VDDA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 480 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 760 0 0 {name=MNHAON
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 760 0 0 {name=l57 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 760 730 2 0 {name=l58 sig_type=std_logic lab=mid_hao}
C {devices/lab_pin.sym} 760 790 2 0 {name=l59 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 760 760 2 0 {name=l60 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 800 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 760 0 0 {name=MPHAON
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l61 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 1080 790 2 0 {name=l62 sig_type=std_logic lab=mid_hao}
C {devices/lab_pin.sym} 1080 730 2 0 {name=l63 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 1080 760 2 0 {name=l64 sig_type=std_logic lab=VDDA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 1120 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 760 0 0 {name=MNHAOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l65 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 1400 730 2 0 {name=l66 sig_type=std_logic lab=mid_hao}
C {devices/lab_pin.sym} 1400 790 2 0 {name=l67 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 760 2 0 {name=l68 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 760 0 0 {name=MPHAOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l69 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 1720 790 2 0 {name=l70 sig_type=std_logic lab=mid_hao}
C {devices/lab_pin.sym} 1720 730 2 0 {name=l71 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 760 2 0 {name=l72 sig_type=std_logic lab=VDDA}
T {0.6 um: holds the middle at VB, small load} 1760 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 960 0 0 {name=MNHBIP
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 960 0 0 {name=l73 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 120 930 2 0 {name=l74 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 120 990 2 0 {name=l75 sig_type=std_logic lab=mid_hbi}
C {devices/lab_pin.sym} 120 960 2 0 {name=l76 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 160 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MPHBIP
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 960 0 0 {name=l77 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 440 990 2 0 {name=l78 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 440 930 2 0 {name=l79 sig_type=std_logic lab=mid_hbi}
C {devices/lab_pin.sym} 440 960 2 0 {name=l80 sig_type=std_logic lab=VDDA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 480 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 960 0 0 {name=MNHBIN
l=0.45u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 960 0 0 {name=l81 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 760 930 2 0 {name=l82 sig_type=std_logic lab=mid_hbi}
C {devices/lab_pin.sym} 760 990 2 0 {name=l83 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 760 960 2 0 {name=l84 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 800 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 960 0 0 {name=MPHBIN
l=0.45u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 960 0 0 {name=l85 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 1080 990 2 0 {name=l86 sig_type=std_logic lab=mid_hbi}
C {devices/lab_pin.sym} 1080 930 2 0 {name=l87 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1080 960 2 0 {name=l88 sig_type=std_logic lab=VB}
T {well on VB, no junction bias toward IN} 1120 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 960 0 0 {name=MNHBIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l89 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 1400 930 2 0 {name=l90 sig_type=std_logic lab=mid_hbi}
C {devices/lab_pin.sym} 1400 990 2 0 {name=l91 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 960 2 0 {name=l92 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 960 0 0 {name=MPHBIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l93 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 1720 990 2 0 {name=l94 sig_type=std_logic lab=mid_hbi}
C {devices/lab_pin.sym} 1720 930 2 0 {name=l95 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 960 2 0 {name=l96 sig_type=std_logic lab=VB}
T {middle tie, well on VB like its terminals} 1760 1000 0 0 0.15 0.15 {}
T {Low quad, phase 0} 0 1160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1240 0 0 {name=MNLAIP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l97 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 120 1210 2 0 {name=l98 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 120 1270 2 0 {name=l99 sig_type=std_logic lab=mid_lai}
C {devices/lab_pin.sym} 120 1240 2 0 {name=l100 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 160 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1240 0 0 {name=MPLAIP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1240 0 0 {name=l101 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 440 1270 2 0 {name=l102 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 440 1210 2 0 {name=l103 sig_type=std_logic lab=mid_lai}
C {devices/lab_pin.sym} 440 1240 2 0 {name=l104 sig_type=std_logic lab=VB}
T {well on VB, no reverse bias while on IN} 480 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1240 0 0 {name=MNLAIN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l105 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 760 1210 2 0 {name=l106 sig_type=std_logic lab=mid_lai}
C {devices/lab_pin.sym} 760 1270 2 0 {name=l107 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 760 1240 2 0 {name=l108 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 800 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1240 0 0 {name=MPLAIN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1240 0 0 {name=l109 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 1080 1270 2 0 {name=l110 sig_type=std_logic lab=mid_lai}
C {devices/lab_pin.sym} 1080 1210 2 0 {name=l111 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1080 1240 2 0 {name=l112 sig_type=std_logic lab=VB}
T {well on VB, no junction bias toward IN} 1120 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1240 0 0 {name=MNLAIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1240 0 0 {name=l113 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 1400 1210 2 0 {name=l114 sig_type=std_logic lab=mid_lai}
C {devices/lab_pin.sym} 1400 1270 2 0 {name=l115 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 1240 2 0 {name=l116 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1240 0 0 {name=MPLAIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l117 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 1720 1270 2 0 {name=l118 sig_type=std_logic lab=mid_lai}
C {devices/lab_pin.sym} 1720 1210 2 0 {name=l119 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 1240 2 0 {name=l120 sig_type=std_logic lab=VB}
T {middle tie, well on VB like its terminals} 1760 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1440 0 0 {name=MNLBOP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1440 0 0 {name=l121 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 120 1410 2 0 {name=l122 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 120 1470 2 0 {name=l123 sig_type=std_logic lab=mid_lbo}
C {devices/lab_pin.sym} 120 1440 2 0 {name=l124 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 160 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=MPLBOP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l125 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 440 1470 2 0 {name=l126 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 440 1410 2 0 {name=l127 sig_type=std_logic lab=mid_lbo}
C {devices/lab_pin.sym} 440 1440 2 0 {name=l128 sig_type=std_logic lab=VB}
T {well on VB, no reverse bias while on IN} 480 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1440 0 0 {name=MNLBON
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1440 0 0 {name=l129 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 760 1410 2 0 {name=l130 sig_type=std_logic lab=mid_lbo}
C {devices/lab_pin.sym} 760 1470 2 0 {name=l131 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 760 1440 2 0 {name=l132 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 800 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1440 0 0 {name=MPLBON
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1440 0 0 {name=l133 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 1080 1470 2 0 {name=l134 sig_type=std_logic lab=mid_lbo}
C {devices/lab_pin.sym} 1080 1410 2 0 {name=l135 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 1080 1440 2 0 {name=l136 sig_type=std_logic lab=VDDA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 1120 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1440 0 0 {name=MNLBOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l137 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 1400 1410 2 0 {name=l138 sig_type=std_logic lab=mid_lbo}
C {devices/lab_pin.sym} 1400 1470 2 0 {name=l139 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 1440 2 0 {name=l140 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1440 0 0 {name=MPLBOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l141 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 1720 1470 2 0 {name=l142 sig_type=std_logic lab=mid_lbo}
C {devices/lab_pin.sym} 1720 1410 2 0 {name=l143 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 1440 2 0 {name=l144 sig_type=std_logic lab=VDDA}
T {0.6 um: holds the middle at VB, small load} 1760 1480 0 0 0.15 0.15 {}
T {Low quad, phase 1} 0 1640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1720 0 0 {name=MNLAOP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l145 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 120 1690 2 0 {name=l146 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 120 1750 2 0 {name=l147 sig_type=std_logic lab=mid_lao}
C {devices/lab_pin.sym} 120 1720 2 0 {name=l148 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 160 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1720 0 0 {name=MPLAOP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1720 0 0 {name=l149 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 440 1750 2 0 {name=l150 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 440 1690 2 0 {name=l151 sig_type=std_logic lab=mid_lao}
C {devices/lab_pin.sym} 440 1720 2 0 {name=l152 sig_type=std_logic lab=VB}
T {well on VB, no reverse bias while on IN} 480 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1720 0 0 {name=MNLAON
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1720 0 0 {name=l153 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 760 1690 2 0 {name=l154 sig_type=std_logic lab=mid_lao}
C {devices/lab_pin.sym} 760 1750 2 0 {name=l155 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 760 1720 2 0 {name=l156 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 800 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1720 0 0 {name=MPLAON
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1720 0 0 {name=l157 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 1080 1750 2 0 {name=l158 sig_type=std_logic lab=mid_lao}
C {devices/lab_pin.sym} 1080 1690 2 0 {name=l159 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 1080 1720 2 0 {name=l160 sig_type=std_logic lab=VDDA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 1120 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1720 0 0 {name=MNLAOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1720 0 0 {name=l161 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 1400 1690 2 0 {name=l162 sig_type=std_logic lab=mid_lao}
C {devices/lab_pin.sym} 1400 1750 2 0 {name=l163 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 1720 2 0 {name=l164 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1720 0 0 {name=MPLAOT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1720 0 0 {name=l165 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 1720 1750 2 0 {name=l166 sig_type=std_logic lab=mid_lao}
C {devices/lab_pin.sym} 1720 1690 2 0 {name=l167 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 1720 2 0 {name=l168 sig_type=std_logic lab=VDDA}
T {0.6 um: holds the middle at VB, small load} 1760 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1920 0 0 {name=MNLBIP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1920 0 0 {name=l169 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 120 1890 2 0 {name=l170 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 120 1950 2 0 {name=l171 sig_type=std_logic lab=mid_lbi}
C {devices/lab_pin.sym} 120 1920 2 0 {name=l172 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 160 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=MPLBIP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l173 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 440 1950 2 0 {name=l174 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 440 1890 2 0 {name=l175 sig_type=std_logic lab=mid_lbi}
C {devices/lab_pin.sym} 440 1920 2 0 {name=l176 sig_type=std_logic lab=VB}
T {well on VB, no reverse bias while on IN} 480 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1920 0 0 {name=MNLBIN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1920 0 0 {name=l177 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 760 1890 2 0 {name=l178 sig_type=std_logic lab=mid_lbi}
C {devices/lab_pin.sym} 760 1950 2 0 {name=l179 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 760 1920 2 0 {name=l180 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.3 fF a plate} 800 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1920 0 0 {name=MPLBIN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 1920 0 0 {name=l181 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 1080 1950 2 0 {name=l182 sig_type=std_logic lab=mid_lbi}
C {devices/lab_pin.sym} 1080 1890 2 0 {name=l183 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1080 1920 2 0 {name=l184 sig_type=std_logic lab=VB}
T {well on VB, no junction bias toward IN} 1120 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1920 0 0 {name=MNLBIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 1920 0 0 {name=l185 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 1400 1890 2 0 {name=l186 sig_type=std_logic lab=mid_lbi}
C {devices/lab_pin.sym} 1400 1950 2 0 {name=l187 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 1920 2 0 {name=l188 sig_type=std_logic lab=VSSA}
T {0.6 um: holds the middle at VB, small load} 1440 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1920 0 0 {name=MPLBIT
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 1920 0 0 {name=l189 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 1720 1950 2 0 {name=l190 sig_type=std_logic lab=mid_lbi}
C {devices/lab_pin.sym} 1720 1890 2 0 {name=l191 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1720 1920 2 0 {name=l192 sig_type=std_logic lab=VB}
T {middle tie, well on VB like its terminals} 1760 1960 0 0 0.15 0.15 {}
