v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator_lo.sch -- lower window comparator with lead input
============================================================} -100 -640 0 0 0.4 0.4 {}
T {Written by tools/schematics/comparator_lo.py, edit that file and run make schematics} -100 -560 0 0 0.25 0.25 {}
N 20 -430 20 -500 {lab=VDDA}
N 20 -400 30 -400 {lab=VDDA}
N 30 -400 30 -430 {lab=VDDA}
N 30 -430 20 -430 {lab=VDDA}
N -20 -400 -20 -460 {lab=IBP}
N 320 -430 320 -500 {lab=VDDA}
N 320 -400 330 -400 {lab=VDDA}
N 330 -400 330 -430 {lab=VDDA}
N 330 -430 320 -430 {lab=VDDA}
N 280 -400 280 -460 {lab=IBP}
N 720 -430 720 -500 {lab=VDDA}
N 720 -400 730 -400 {lab=VDDA}
N 730 -400 730 -430 {lab=VDDA}
N 730 -430 720 -430 {lab=VDDA}
N 680 -400 680 -460 {lab=IBP}
N 1120 -430 1120 -500 {lab=VDDA}
N 1120 -400 1130 -400 {lab=VDDA}
N 1130 -400 1130 -430 {lab=VDDA}
N 1130 -430 1120 -430 {lab=VDDA}
N 1080 -400 1080 -460 {lab=IBP}
N 1320 -430 1320 -500 {lab=VDDA}
N 1320 -400 1330 -400 {lab=VDDA}
N 1330 -400 1330 -430 {lab=VDDA}
N 1330 -430 1320 -430 {lab=VDDA}
N 1280 -400 1280 -460 {lab=IBP}
N 1720 -430 1720 -500 {lab=VDDA}
N 1720 -400 1730 -400 {lab=VDDA}
N 1730 -400 1730 -430 {lab=VDDA}
N 1730 -430 1720 -430 {lab=VDDA}
N 1680 -400 1680 -460 {lab=IBP}
N 2220 -430 2220 -500 {lab=VDDA}
N 2220 -400 2230 -400 {lab=VDDA}
N 2230 -400 2230 -430 {lab=VDDA}
N 2230 -430 2220 -430 {lab=VDDA}
N 2180 -400 2180 -460 {lab=IBP}
N -100 -460 -20 -460 {lab=IBP}
N -20 -460 280 -460 {lab=IBP}
N 280 -460 680 -460 {lab=IBP}
N 680 -460 1080 -460 {lab=IBP}
N 1080 -460 1280 -460 {lab=IBP}
N 1280 -460 1680 -460 {lab=IBP}
N 1680 -460 2180 -460 {lab=IBP}
N 20 -370 -40 -370 {lab=IBP}
N -40 -370 -40 -460 {lab=IBP}
N 280 -280 280 -310 {lab=TAILA}
N 280 -310 320 -310 {lab=TAILA}
N 320 -310 400 -310 {lab=TAILA}
N 400 -310 400 -280 {lab=TAILA}
N 320 -370 320 -310 {lab=TAILA}
N 280 -250 300 -250 {lab=TAILA}
N 300 -250 300 -310 {lab=TAILA}
N 400 -250 380 -250 {lab=TAILA}
N 380 -250 380 -310 {lab=TAILA}
N 680 -280 680 -310 {lab=TAILB}
N 680 -310 720 -310 {lab=TAILB}
N 720 -310 800 -310 {lab=TAILB}
N 800 -310 800 -280 {lab=TAILB}
N 720 -370 720 -310 {lab=TAILB}
N 680 -250 700 -250 {lab=TAILB}
N 700 -250 700 -310 {lab=TAILB}
N 800 -250 780 -250 {lab=TAILB}
N 780 -250 780 -310 {lab=TAILB}
N 240 -250 180 -250 {lab=VO}
N 440 -250 480 -250 {lab=VRM}
N 640 -250 600 -250 {lab=VB}
N 840 -250 880 -250 {lab=IN}
N 280 -220 280 -180 {lab=XL}
N 680 -220 680 -180 {lab=XL}
N 400 -220 400 -160 {lab=XR}
N 800 -220 800 -160 {lab=XR}
N 280 -180 520 -180 {lab=XL}
N 520 -180 680 -180 {lab=XL}
N 400 -160 600 -160 {lab=XR}
N 600 -160 800 -160 {lab=XR}
N 520 -110 520 -180 {lab=XL}
N 520 -80 540 -80 {lab=XL}
N 540 -80 540 -110 {lab=XL}
N 540 -110 520 -110 {lab=XL}
N 600 -110 600 -160 {lab=XR}
N 600 -80 580 -80 {lab=XR}
N 580 -80 580 -110 {lab=XR}
N 580 -110 600 -110 {lab=XR}
N 480 -80 480 180 {lab=VSSA}
N 640 -80 640 180 {lab=VSSA}
N 520 -50 520 -20 {lab=P1L}
N 520 -20 520 10 {lab=P1L}
N 600 -50 600 0 {lab=P1R}
N 600 0 600 10 {lab=P1R}
N 520 70 520 180 {lab=VSSA}
N 600 70 600 180 {lab=VSSA}
N 1120 -370 1120 -330 {lab=LS}
N 1120 -330 1120 -280 {lab=LS}
N 1120 -330 1200 -330 {lab=LS}
N 1200 -270 1260 -270 {lab=LEAD}
N 1320 -370 1320 -330 {lab=RS}
N 1320 -330 1320 -280 {lab=RS}
N 1120 -250 1140 -250 {lab=VDDA}
N 1140 -250 1140 -500 {lab=VDDA}
N 1080 -250 1080 180 {lab=VSSA}
N 1320 -250 1340 -250 {lab=VDDA}
N 1340 -250 1340 -500 {lab=VDDA}
N 1280 -250 1280 180 {lab=VSSA}
N 1120 -220 1120 0 {lab=P1R}
N 1320 -220 1320 -20 {lab=P1L}
N 520 -20 1320 -20 {lab=P1L}
N 1320 -20 1840 -20 {lab=P1L}
N 600 0 1120 0 {lab=P1R}
N 1120 0 1640 0 {lab=P1R}
N 1680 -280 1680 -310 {lab=TAIL2}
N 1680 -310 1720 -310 {lab=TAIL2}
N 1720 -310 1800 -310 {lab=TAIL2}
N 1800 -310 1800 -280 {lab=TAIL2}
N 1720 -370 1720 -310 {lab=TAIL2}
N 1680 -250 1700 -250 {lab=TAIL2}
N 1700 -250 1700 -310 {lab=TAIL2}
N 1800 -250 1780 -250 {lab=TAIL2}
N 1780 -250 1780 -310 {lab=TAIL2}
N 1640 0 1640 -250 {lab=P1R}
N 1840 -20 1840 -250 {lab=P1L}
N 1680 -220 1680 -180 {lab=P2L}
N 1680 -180 1680 -130 {lab=P2L}
N 1800 -220 1800 -160 {lab=P2R}
N 1800 -160 1800 -130 {lab=P2R}
N 1680 -70 1680 180 {lab=VSSA}
N 1800 -70 1800 180 {lab=VSSA}
N 1800 -160 2140 -160 {lab=P2R}
N 1680 -180 2340 -180 {lab=P2L}
N 2180 -280 2180 -310 {lab=TAIL3}
N 2180 -310 2220 -310 {lab=TAIL3}
N 2220 -310 2300 -310 {lab=TAIL3}
N 2300 -310 2300 -280 {lab=TAIL3}
N 2220 -370 2220 -310 {lab=TAIL3}
N 2180 -250 2200 -250 {lab=TAIL3}
N 2200 -250 2200 -310 {lab=TAIL3}
N 2300 -250 2280 -250 {lab=TAIL3}
N 2280 -250 2280 -310 {lab=TAIL3}
N 2140 -160 2140 -250 {lab=P2R}
N 2340 -180 2340 -250 {lab=P2L}
N 2180 -220 2180 -150 {lab=P3L}
N 2180 -150 2180 -130 {lab=P3L}
N 2180 -130 2180 -70 {lab=P3L}
N 2300 -220 2300 -170 {lab=P3R}
N 2300 -170 2300 -130 {lab=P3R}
N 2300 -130 2300 -70 {lab=P3R}
N 2080 -70 2080 -130 {lab=P3L}
N 2080 -130 2140 -130 {lab=P3L}
N 2140 -130 2180 -130 {lab=P3L}
N 2140 -40 2140 -130 {lab=P3L}
N 2300 -130 2340 -130 {lab=P3R}
N 2340 -130 2400 -130 {lab=P3R}
N 2400 -70 2400 -130 {lab=P3R}
N 2340 -40 2340 -130 {lab=P3R}
N 2300 -170 2040 -170 {lab=P3R}
N 2040 -170 2040 -40 {lab=P3R}
N 2180 -150 2440 -150 {lab=P3L}
N 2440 -150 2580 -150 {lab=P3L}
N 2440 -150 2440 -40 {lab=P3L}
N 2300 -170 2740 -170 {lab=P3R}
N 2080 -40 2090 -40 {lab=VSSA}
N 2090 -40 2090 -10 {lab=VSSA}
N 2090 -10 2080 -10 {lab=VSSA}
N 2080 -10 2080 180 {lab=VSSA}
N 2180 -40 2190 -40 {lab=VSSA}
N 2190 -40 2190 -10 {lab=VSSA}
N 2190 -10 2180 -10 {lab=VSSA}
N 2180 -10 2180 180 {lab=VSSA}
N 2300 -40 2290 -40 {lab=VSSA}
N 2290 -40 2290 -10 {lab=VSSA}
N 2290 -10 2300 -10 {lab=VSSA}
N 2300 -10 2300 180 {lab=VSSA}
N 2400 -40 2390 -40 {lab=VSSA}
N 2390 -40 2390 -10 {lab=VSSA}
N 2390 -10 2400 -10 {lab=VSSA}
N 2400 -10 2400 180 {lab=VSSA}
N 2480 -260 2480 -150 {lab=P3L}
N 2640 -260 2640 -170 {lab=P3R}
N 2520 -230 2520 -290 {lab=VDDA}
N 2520 -290 2520 -500 {lab=VDDA}
N 2680 -230 2680 -290 {lab=VDDA}
N 2680 -290 2680 -500 {lab=VDDA}
N 2580 -150 2580 -40 {lab=P3L}
N 2740 -170 2740 -40 {lab=P3R}
N 2620 -370 2620 -340 {lab=P4}
N 2620 -340 2620 -70 {lab=P4}
N 2580 -400 2580 -340 {lab=P4}
N 2580 -340 2620 -340 {lab=P4}
N 2620 -340 2740 -340 {lab=P4}
N 2740 -340 2740 -400 {lab=P4}
N 2780 -370 2780 -220 {lab=DX}
N 2780 -220 2780 -70 {lab=DX}
N 2620 -430 2620 -500 {lab=VDDA}
N 2620 -400 2630 -400 {lab=VDDA}
N 2630 -400 2630 -430 {lab=VDDA}
N 2630 -430 2620 -430 {lab=VDDA}
N 2780 -430 2780 -500 {lab=VDDA}
N 2780 -400 2790 -400 {lab=VDDA}
N 2790 -400 2790 -430 {lab=VDDA}
N 2790 -430 2780 -430 {lab=VDDA}
N 2620 -40 2630 -40 {lab=VSSA}
N 2630 -40 2630 -10 {lab=VSSA}
N 2630 -10 2620 -10 {lab=VSSA}
N 2620 -10 2620 180 {lab=VSSA}
N 2780 -40 2790 -40 {lab=VSSA}
N 2790 -40 2790 -10 {lab=VSSA}
N 2790 -10 2780 -10 {lab=VSSA}
N 2780 -10 2780 180 {lab=VSSA}
N 2860 -300 2860 -220 {lab=DX}
N 2860 -220 2860 -140 {lab=DX}
N 2780 -220 2860 -220 {lab=DX}
N 2900 -270 2900 -220 {lab=DXB}
N 2900 -220 2900 -170 {lab=DXB}
N 2900 -330 2900 -500 {lab=VDDA}
N 2900 -300 2910 -300 {lab=VDDA}
N 2910 -300 2910 -330 {lab=VDDA}
N 2910 -330 2900 -330 {lab=VDDA}
N 2900 -110 2900 180 {lab=VSSA}
N 2900 -140 2910 -140 {lab=VSSA}
N 2910 -140 2910 -110 {lab=VSSA}
N 2910 -110 2900 -110 {lab=VSSA}
N 3020 -300 3020 -220 {lab=DXB}
N 3020 -220 3020 -140 {lab=DXB}
N 2900 -220 3020 -220 {lab=DXB}
N 3060 -270 3060 -220 {lab=DXC}
N 3060 -220 3060 -170 {lab=DXC}
N 3060 -330 3060 -500 {lab=VDDA}
N 3060 -300 3070 -300 {lab=VDDA}
N 3070 -300 3070 -330 {lab=VDDA}
N 3070 -330 3060 -330 {lab=VDDA}
N 3060 -110 3060 180 {lab=VSSA}
N 3060 -140 3070 -140 {lab=VSSA}
N 3070 -140 3070 -110 {lab=VSSA}
N 3070 -110 3060 -110 {lab=VSSA}
N 3180 -300 3180 -220 {lab=DXC}
N 3180 -220 3180 -140 {lab=DXC}
N 3060 -220 3180 -220 {lab=DXC}
N 3220 -270 3220 -220 {lab=DXD}
N 3220 -220 3220 -170 {lab=DXD}
N 3220 -330 3220 -500 {lab=VDDA}
N 3220 -300 3230 -300 {lab=VDDA}
N 3230 -300 3230 -330 {lab=VDDA}
N 3230 -330 3220 -330 {lab=VDDA}
N 3220 -110 3220 180 {lab=VSSA}
N 3220 -140 3230 -140 {lab=VSSA}
N 3230 -140 3230 -110 {lab=VSSA}
N 3230 -110 3220 -110 {lab=VSSA}
N 3340 -300 3340 -220 {lab=DXD}
N 3340 -220 3340 -140 {lab=DXD}
N 3220 -220 3340 -220 {lab=DXD}
N 3380 -270 3380 -220 {lab=OUT}
N 3380 -220 3380 -170 {lab=OUT}
N 3380 -330 3380 -500 {lab=VDDA}
N 3380 -300 3390 -300 {lab=VDDA}
N 3390 -300 3390 -330 {lab=VDDA}
N 3390 -330 3380 -330 {lab=VDDA}
N 3380 -110 3380 180 {lab=VSSA}
N 3380 -140 3390 -140 {lab=VSSA}
N 3390 -140 3390 -110 {lab=VSSA}
N 3390 -110 3380 -110 {lab=VSSA}
N 3380 -220 3440 -220 {lab=OUT}
N 2880 -10 2840 -10 {lab=DX}
N 2840 -10 2840 -220 {lab=DX}
N 2880 50 2880 60 {lab=DXB}
N 2880 60 2920 60 {lab=DXB}
N 2920 60 2920 -220 {lab=DXB}
N -100 -500 20 -500 {lab=VDDA}
N 20 -500 320 -500 {lab=VDDA}
N 320 -500 720 -500 {lab=VDDA}
N 720 -500 1120 -500 {lab=VDDA}
N 1120 -500 1140 -500 {lab=VDDA}
N 1140 -500 1320 -500 {lab=VDDA}
N 1320 -500 1340 -500 {lab=VDDA}
N 1340 -500 1720 -500 {lab=VDDA}
N 1720 -500 2220 -500 {lab=VDDA}
N 2220 -500 2520 -500 {lab=VDDA}
N 2520 -500 2620 -500 {lab=VDDA}
N 2620 -500 2680 -500 {lab=VDDA}
N 2680 -500 2780 -500 {lab=VDDA}
N 2780 -500 2900 -500 {lab=VDDA}
N 2900 -500 3060 -500 {lab=VDDA}
N 3060 -500 3220 -500 {lab=VDDA}
N 3220 -500 3380 -500 {lab=VDDA}
N -100 180 480 180 {lab=VSSA}
N 480 180 520 180 {lab=VSSA}
N 520 180 600 180 {lab=VSSA}
N 600 180 640 180 {lab=VSSA}
N 640 180 1080 180 {lab=VSSA}
N 1080 180 1280 180 {lab=VSSA}
N 1280 180 1680 180 {lab=VSSA}
N 1680 180 1800 180 {lab=VSSA}
N 1800 180 2080 180 {lab=VSSA}
N 2080 180 2180 180 {lab=VSSA}
N 2180 180 2300 180 {lab=VSSA}
N 2300 180 2400 180 {lab=VSSA}
N 2400 180 2620 180 {lab=VSSA}
N 2620 180 2780 180 {lab=VSSA}
N 2780 180 2900 180 {lab=VSSA}
N 2900 180 3060 180 {lab=VSSA}
N 3060 180 3220 180 {lab=VSSA}
N 3220 180 3380 180 {lab=VSSA}
C {devices/iopin.sym} -100 -500 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -100 180 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 180 -250 0 0 {name=p3 lab=VO}
C {devices/ipin.sym} 880 -250 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} 480 -250 0 0 {name=p5 lab=VRM}
C {devices/ipin.sym} 600 -250 0 0 {name=p6 lab=VB}
C {devices/ipin.sym} -100 -460 0 0 {name=p7 lab=IBP}
C {devices/ipin.sym} 1260 -270 0 0 {name=p8 lab=LEAD}
C {devices/opin.sym} 3440 -220 0 0 {name=p9 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MBIAS
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MTAILA
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MTAILB
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MLS
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MRS
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MTAIL2
l=4u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MTAIL3
l=4u
w=14u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -250 0 0 {name=MVO
l=0.7u
w=56u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -250 0 1 {name=MVRM
l=0.7u
w=56u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -250 0 0 {name=MVB
l=0.7u
w=56u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -250 0 1 {name=MIN
l=0.7u
w=56u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -80 0 0 {name=MCL
l=0.5u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -80 0 1 {name=MCR
l=0.5u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 520 40 0 0 {name=RL w=0.5e-6 l=77e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 40 0 0 {name=RR w=0.5e-6 l=77e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=MLC
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=MRC
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CLEAD model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -250 0 0 {name=M2L
l=0.5u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -250 0 1 {name=M2R
l=0.5u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1680 -100 0 0 {name=R2L w=0.5e-6 l=128e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=R2R w=0.5e-6 l=128e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -250 0 0 {name=M3L
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -250 0 1 {name=M3R
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -40 0 0 {name=M3DL
l=0.6u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 -40 0 0 {name=M3XL
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -40 0 1 {name=M3DR
l=0.6u
w=1.25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 -40 0 1 {name=M3XR
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -260 0 0 {name=MCAPL
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -260 0 0 {name=MCAPR
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -40 0 0 {name=M4L
l=0.6u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -40 0 0 {name=M4R
l=0.6u
w=0.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=M4PD
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -400 0 0 {name=M4PO
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -300 0 0 {name=MI1P
l=3u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -140 0 0 {name=MI1N
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -300 0 0 {name=MI2P
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 -140 0 0 {name=MI2N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MI3P
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -140 0 0 {name=MI3N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -300 0 0 {name=MI4P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -140 0 0 {name=MI4N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2880 20 0 0 {name=RFB w=0.5u l=92u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 320 -310 0 0 {name=l1 sig_type=std_logic lab=TAILA}
C {devices/lab_wire.sym} 720 -310 0 0 {name=l2 sig_type=std_logic lab=TAILB}
C {devices/lab_wire.sym} 680 -180 0 0 {name=l3 sig_type=std_logic lab=XL}
C {devices/lab_wire.sym} 800 -160 0 0 {name=l4 sig_type=std_logic lab=XR}
C {devices/lab_wire.sym} 1120 -330 0 0 {name=l5 sig_type=std_logic lab=LS}
C {devices/lab_wire.sym} 1320 -330 0 0 {name=l6 sig_type=std_logic lab=RS}
C {devices/lab_wire.sym} 1840 -20 0 0 {name=l7 sig_type=std_logic lab=P1L}
C {devices/lab_wire.sym} 1640 0 0 0 {name=l8 sig_type=std_logic lab=P1R}
C {devices/lab_wire.sym} 1720 -310 0 0 {name=l9 sig_type=std_logic lab=TAIL2}
C {devices/lab_wire.sym} 1680 -180 0 0 {name=l10 sig_type=std_logic lab=P2L}
C {devices/lab_wire.sym} 1800 -160 0 0 {name=l11 sig_type=std_logic lab=P2R}
C {devices/lab_wire.sym} 2220 -310 0 0 {name=l12 sig_type=std_logic lab=TAIL3}
C {devices/lab_wire.sym} 2080 -130 0 0 {name=l13 sig_type=std_logic lab=P3L}
C {devices/lab_wire.sym} 2400 -130 0 0 {name=l14 sig_type=std_logic lab=P3R}
C {devices/lab_wire.sym} 2620 -340 0 0 {name=l15 sig_type=std_logic lab=P4}
C {devices/lab_wire.sym} 2780 -220 0 0 {name=l16 sig_type=std_logic lab=DX}
C {devices/lab_wire.sym} 2900 -220 0 0 {name=l17 sig_type=std_logic lab=DXB}
C {devices/lab_wire.sym} 3060 -220 0 0 {name=l18 sig_type=std_logic lab=DXC}
C {devices/lab_wire.sym} 3220 -220 0 0 {name=l19 sig_type=std_logic lab=DXD}
T {W/L 4/4: diode of the 2 uA
bias, long L for the mirrors} 35 -445 0 0 0.15 0.15 {}
T {W/L 10/4: 5 uA tail,
VO/VRM pair} 335 -445 0 0 0.15 0.15 {}
T {W/L 10/4: 5 uA tail,
IN/VB pair, equal gm} 735 -445 0 0 0.15 0.15 {}
T {W/L 1/4: 0.5 uA, lead
saturates at 2 mV/ns} 1135 -445 0 0 0.15 0.15 {}
T {W/L 1/4: 0.5 uA,
copy of MLS} 1335 -445 0 0 0.15 0.15 {}
T {W/L 12/4: 6 uA,
second stage} 1735 -445 0 0 0.15 0.15 {}
T {W/L 14/4: 7 uA,
cross-coupled stage} 2235 -445 0 0 0.15 0.15 {}
T {W/L 56/0.7, 4 fingers:
39 um2 for offset} 295 -295 0 0 0.15 0.15 {}
T {W/L 56/0.7, 4 fingers:
39 um2 for offset} 450 -295 0 0 0.15 0.15 {}
T {W/L 56/0.7, 4 fingers:
39 um2 for offset} 695 -295 0 0 0.15 0.15 {}
T {W/L 56/0.7, 4 fingers:
39 um2 for offset} 850 -295 0 0 0.15 0.15 {}
T {W/L 16/0.5, 2 fingers: cascode
keeps the pair drains off P1L} 535 -125 0 0 0.15 0.15 {}
T {W/L 16/0.5, 2 fingers: cascode
keeps the pair drains off P1R} 650 -125 0 0 0.15 0.15 {}
T {0.5/77: 40 kOhm,
A1 = 2} 540 20 0 0 0.15 0.15 {}
T {0.5/77: 40 kOhm,
A1 = 2} 620 20 0 0 0.15 0.15 {}
T {W/L 8/1: common gate,
keeps Clead off P1R} 1135 -295 0 0 0.15 0.15 {}
T {W/L 8/1: matches MLC
without the lead} 1335 -295 0 0 0.15 0.15 {}
T {13.5 x 13.5: 0.27 pF,
advance Clead/gm1 = 5 ns} 1220 -320 0 0 0.15 0.15 {}
T {W/L 12/0.5: 6 um2, offset
divided by A1} 1695 -295 0 0 0.15 0.15 {}
T {W/L 12/0.5: 6 um2, offset
divided by A1} 1850 -295 0 0 0.15 0.15 {}
T {0.5/128: 67 kOhm,
A2 = 3} 1700 -120 0 0 0.15 0.15 {}
T {0.5/128: 67 kOhm,
A2 = 3} 1820 -120 0 0 0.15 0.15 {}
T {W/L 4/0.5: light
load on P2} 2195 -295 0 0 0.15 0.15 {}
T {W/L 4/0.5: light
load on P2} 2350 -295 0 0 0.15 0.15 {}
T {1.25/0.6:
diode clamp} 2195 -85 0 0 0.15 0.15 {}
T {1.25/0.6:
diode clamp} 2350 -85 0 0 0.15 0.15 {}
T {1/0.6: cross,
0.8 of diode} 2095 -85 0 0 0.15 0.15 {}
T {1/0.6: cross,
0.8 of diode} 2450 -85 0 0 0.15 0.15 {}
T {0.8/0.6: copy
of M3DL} 2635 -85 0 0 0.15 0.15 {}
T {0.8/0.6: copy
of M3DR} 2795 -85 0 0 0.15 0.15 {}
T {0.5/0.45: small
mirror, low DX load} 2635 -445 0 0 0.15 0.15 {}
T {0.5/0.45: small
mirror, low DX load} 2795 -445 0 0 0.15 0.15 {}
T {rhigh 0.5/92: 300 kOhm
feedback, bounds the gain} 2900 0 0 0 0.15 0.15 {}
T {W/L 0.6/1: 4 fF, makes
the clamped swing visible} 2535 -305 0 0 0.15 0.15 {}
T {W/L 0.6/1:
matches MCAPL} 2695 -305 0 0 0.15 0.15 {}
T {0.6/3: long, about 10 uA
at its threshold} 2915 -345 0 0 0.15 0.15 {}
T {0.3/3: matches
MI1P} 2915 -185 0 0 0.15 0.15 {}
T {0.6/0.45: minimum
inverter} 3075 -345 0 0 0.15 0.15 {}
T {0.3/0.45: minimum
inverter} 3075 -185 0 0 0.15 0.15 {}
T {1/0.45: fanout
of about 2} 3235 -345 0 0 0.15 0.15 {}
T {0.5/0.45: fanout
of about 2} 3235 -185 0 0 0.15 0.15 {}
T {2/0.45: drives the
flip-control latch} 3395 -345 0 0 0.15 0.15 {}
T {1/0.45: 0.2 ns
edge into 15 fF} 3395 -185 0 0 0.15 0.15 {}
