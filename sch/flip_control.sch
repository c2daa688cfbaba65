v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 flip_control.sch -- triggers, arbiter, blanking, gate drive and counts
============================================================} 0 -260 0 0 0.4 0.4 {}
N 70 140 -260 140 {lab=VSSA}
N -260 140 -260 -60 {lab=VSSA}
N -260 -60 -300 -60 {lab=VSSA}
N 70 440 40 440 {lab=VSSA}
N 40 440 40 140 {lab=VSSA}
N 390 320 40 320 {lab=VSSA}
N 800 250 810 250 {lab=VSSA}
N 810 250 810 320 {lab=VSSA}
N 810 320 390 320 {lab=VSSA}
N 800 280 810 280 {lab=VSSA}
N 390 760 360 760 {lab=VSSA}
N 360 760 360 320 {lab=VSSA}
N 970 250 980 250 {lab=VSSA}
N 980 250 980 290 {lab=VSSA}
N 980 290 810 290 {lab=VSSA}
N 970 280 970 290 {lab=VSSA}
N 1140 250 1150 250 {lab=VSSA}
N 1150 250 1150 290 {lab=VSSA}
N 1150 290 980 290 {lab=VSSA}
N 1140 280 1140 290 {lab=VSSA}
N 920 600 890 600 {lab=VSSA}
N 890 600 890 290 {lab=VSSA}
N 1430 150 1430 250 {lab=VSSA}
N 1430 250 1150 250 {lab=VSSA}
N 290 1300 360 1300 {lab=VSSA}
N 360 1300 360 760 {lab=VSSA}
N 290 1330 300 1330 {lab=VSSA}
N 300 1330 300 1300 {lab=VSSA}
N 1120 580 1120 600 {lab=VSSA}
N 1120 600 920 600 {lab=VSSA}
N 460 1300 470 1300 {lab=VSSA}
N 470 1300 470 1260 {lab=VSSA}
N 470 1260 360 1260 {lab=VSSA}
N 460 1330 470 1330 {lab=VSSA}
N 470 1330 470 1300 {lab=VSSA}
N 920 900 890 900 {lab=VSSA}
N 890 900 890 600 {lab=VSSA}
N 1290 580 1290 590 {lab=VSSA}
N 1290 590 1120 590 {lab=VSSA}
N 630 1300 640 1300 {lab=VSSA}
N 640 1300 640 1260 {lab=VSSA}
N 640 1260 470 1260 {lab=VSSA}
N 630 1330 640 1330 {lab=VSSA}
N 640 1330 640 1300 {lab=VSSA}
N 1630 580 1630 590 {lab=VSSA}
N 1630 590 1290 590 {lab=VSSA}
N 1820 400 1830 400 {lab=VSSA}
N 1830 400 1830 590 {lab=VSSA}
N 1830 590 1630 590 {lab=VSSA}
N 1820 430 1830 430 {lab=VSSA}
N 1800 580 1800 590 {lab=VSSA}
N 1990 400 2000 400 {lab=VSSA}
N 2000 400 2000 440 {lab=VSSA}
N 2000 440 1830 440 {lab=VSSA}
N 1990 430 1990 440 {lab=VSSA}
N 2160 400 2170 400 {lab=VSSA}
N 2170 400 2170 440 {lab=VSSA}
N 2170 440 2000 440 {lab=VSSA}
N 2160 430 2160 440 {lab=VSSA}
N 2450 150 2170 150 {lab=VSSA}
N 2170 150 2170 400 {lab=VSSA}
N 2450 450 2450 440 {lab=VSSA}
N 2450 440 2170 440 {lab=VSSA}
N 1820 1150 1830 1150 {lab=VSSA}
N 1830 1150 1830 590 {lab=VSSA}
N 1820 1180 1830 1180 {lab=VSSA}
N 1830 1180 1830 1150 {lab=VSSA}
N 1990 1150 2000 1150 {lab=VSSA}
N 2000 1150 2000 1110 {lab=VSSA}
N 2000 1110 1830 1110 {lab=VSSA}
N 1990 1180 2000 1180 {lab=VSSA}
N 2000 1180 2000 1150 {lab=VSSA}
N 2450 750 2420 750 {lab=VSSA}
N 2420 750 2420 440 {lab=VSSA}
N 2160 1150 2170 1150 {lab=VSSA}
N 2170 1150 2170 1110 {lab=VSSA}
N 2170 1110 2000 1110 {lab=VSSA}
N 2140 1180 2140 1190 {lab=VSSA}
N 2140 1190 2170 1190 {lab=VSSA}
N 2170 1190 2170 1150 {lab=VSSA}
N 2160 1180 2160 1190 {lab=VSSA}
N 2310 1180 2310 1190 {lab=VSSA}
N 2310 1190 2170 1190 {lab=VSSA}
N 2450 1050 2450 1190 {lab=VSSA}
N 2450 1190 2310 1190 {lab=VSSA}
N 70 60 70 -100 {lab=VDDA}
N 70 -100 -300 -100 {lab=VDDA}
N 70 360 20 360 {lab=VDDA}
N 20 360 20 60 {lab=VDDA}
N 20 60 70 60 {lab=VDDA}
N 390 180 20 180 {lab=VDDA}
N 800 -80 800 -90 {lab=VDDA}
N 800 -90 70 -90 {lab=VDDA}
N 800 -50 810 -50 {lab=VDDA}
N 810 -50 810 -80 {lab=VDDA}
N 810 -80 800 -80 {lab=VDDA}
N 800 100 810 100 {lab=VDDA}
N 810 100 810 -50 {lab=VDDA}
N 390 640 340 640 {lab=VDDA}
N 340 640 340 180 {lab=VDDA}
N 1140 70 1140 60 {lab=VDDA}
N 1140 60 810 60 {lab=VDDA}
N 1140 100 1150 100 {lab=VDDA}
N 1150 100 1150 70 {lab=VDDA}
N 1150 70 1140 70 {lab=VDDA}
N 290 1120 290 640 {lab=VDDA}
N 290 640 340 640 {lab=VDDA}
N 920 500 920 60 {lab=VDDA}
N 290 1150 300 1150 {lab=VDDA}
N 300 1150 300 1120 {lab=VDDA}
N 300 1120 290 1120 {lab=VDDA}
N 1430 50 1430 60 {lab=VDDA}
N 1430 60 1140 60 {lab=VDDA}
N 460 1120 460 1110 {lab=VDDA}
N 460 1110 290 1110 {lab=VDDA}
N 460 1150 470 1150 {lab=VDDA}
N 470 1150 470 1120 {lab=VDDA}
N 470 1120 460 1120 {lab=VDDA}
N 920 800 870 800 {lab=VDDA}
N 870 800 870 500 {lab=VDDA}
N 870 500 920 500 {lab=VDDA}
N 1820 -80 1830 -80 {lab=VDDA}
N 1830 -80 1830 50 {lab=VDDA}
N 1830 50 1430 50 {lab=VDDA}
N 630 1120 630 1110 {lab=VDDA}
N 630 1110 460 1110 {lab=VDDA}
N 1820 -50 1830 -50 {lab=VDDA}
N 630 1150 640 1150 {lab=VDDA}
N 640 1150 640 1120 {lab=VDDA}
N 640 1120 630 1120 {lab=VDDA}
N 1820 100 1830 100 {lab=VDDA}
N 1830 100 1830 50 {lab=VDDA}
N 1820 250 1830 250 {lab=VDDA}
N 1830 250 1830 100 {lab=VDDA}
N 1820 670 1840 670 {lab=VDDA}
N 1840 670 1840 250 {lab=VDDA}
N 1840 250 1830 250 {lab=VDDA}
N 2450 50 1830 50 {lab=VDDA}
N 1820 700 1840 700 {lab=VDDA}
N 1840 700 1840 670 {lab=VDDA}
N 1820 850 1840 850 {lab=VDDA}
N 1840 850 1840 700 {lab=VDDA}
N 2450 350 2420 350 {lab=VDDA}
N 2420 350 2420 50 {lab=VDDA}
N 1820 1000 1840 1000 {lab=VDDA}
N 1840 1000 1840 850 {lab=VDDA}
N 2450 650 2400 650 {lab=VDDA}
N 2400 650 2400 350 {lab=VDDA}
N 2400 350 2420 350 {lab=VDDA}
N 2450 950 2400 950 {lab=VDDA}
N 2400 950 2400 650 {lab=VDDA}
N 2410 1010 2390 1010 {lab=range_lo}
N 2390 1010 2390 710 {lab=range_lo}
N 2390 710 2410 710 {lab=range_lo}
N 590 1150 590 1040 {lab=range_lo}
N 590 1040 2390 1040 {lab=range_lo}
N 2390 1040 2390 1010 {lab=range_lo}
N 590 1300 590 1150 {lab=range_lo}
N 420 1150 420 1190 {lab=range_lo}
N 420 1190 590 1190 {lab=range_lo}
N 420 1300 420 1190 {lab=range_lo}
N 290 1180 420 1180 {lab=range_lo}
N 290 1270 290 1180 {lab=range_lo}
N 1820 370 1820 280 {lab=on0}
N 1990 370 1990 360 {lab=on0}
N 1990 360 1820 360 {lab=on0}
N 2160 370 2160 360 {lab=on0}
N 2160 360 1990 360 {lab=on0}
N 2410 90 2160 90 {lab=on0}
N 2160 90 2160 360 {lab=on0}
N 2410 690 2110 690 {lab=on0}
N 2110 690 2110 360 {lab=on0}
N 2140 1120 2140 690 {lab=on0}
N 1820 1120 1820 1030 {lab=on1}
N 1990 1120 1990 1100 {lab=on1}
N 1990 1100 1820 1100 {lab=on1}
N 2160 1120 2160 1100 {lab=on1}
N 2160 1100 1990 1100 {lab=on1}
N 2310 1120 2310 1100 {lab=on1}
N 2310 1100 2160 1100 {lab=on1}
N 2410 990 2310 990 {lab=on1}
N 2310 990 2310 1100 {lab=on1}
N 2410 390 2380 390 {lab=on1}
N 2380 390 2380 990 {lab=on1}
N 760 250 760 220 {lab=grant_up}
N 760 220 530 220 {lab=grant_up}
N 760 -50 750 -50 {lab=grant_up}
N 750 -50 750 220 {lab=grant_up}
N 350 700 340 700 {lab=grant_up}
N 340 700 340 650 {lab=grant_up}
N 340 650 540 650 {lab=grant_up}
N 540 650 540 220 {lab=grant_up}
N 880 540 540 540 {lab=grant_up}
N 1120 520 1120 510 {lab=grant_up}
N 1120 510 880 510 {lab=grant_up}
N 880 510 880 540 {lab=grant_up}
N 760 100 520 100 {lab=grant_down}
N 520 100 520 240 {lab=grant_down}
N 520 240 530 240 {lab=grant_down}
N 930 250 930 140 {lab=grant_down}
N 930 140 760 140 {lab=grant_down}
N 760 140 760 100 {lab=grant_down}
N 350 720 350 750 {lab=grant_down}
N 350 750 520 750 {lab=grant_down}
N 520 750 520 240 {lab=grant_down}
N 880 840 520 840 {lab=grant_down}
N 520 840 520 750 {lab=grant_down}
N 1290 520 1290 210 {lab=grant_down}
N 1290 210 930 210 {lab=grant_down}
N 800 220 800 130 {lab=start_n}
N 970 220 970 200 {lab=start_n}
N 970 200 800 200 {lab=start_n}
N 1100 100 1100 200 {lab=start_n}
N 1100 200 970 200 {lab=start_n}
N 1100 250 1100 200 {lab=start_n}
N 1780 850 1780 810 {lab=SH0}
N 1780 810 -310 810 {lab=SH0}
N -310 810 -310 260 {lab=SH0}
N -310 260 -300 260 {lab=SH0}
N 2550 90 2540 90 {lab=SH0}
N 2540 90 2540 810 {lab=SH0}
N 2540 810 1780 810 {lab=SH0}
N 1950 1150 1950 810 {lab=SH0}
N 1950 400 1950 480 {lab=SH1}
N 1950 480 -320 480 {lab=SH1}
N -320 480 -320 340 {lab=SH1}
N -320 340 -300 340 {lab=SH1}
N 1780 100 1770 100 {lab=SH1}
N 1770 100 1770 480 {lab=SH1}
N 2550 390 2560 390 {lab=SH1}
N 2560 390 2560 460 {lab=SH1}
N 2560 460 1950 460 {lab=SH1}
N 1780 1000 -330 1000 {lab=SL0}
N -330 1000 -330 420 {lab=SL0}
N -330 420 -300 420 {lab=SL0}
N 2550 690 2560 690 {lab=SL0}
N 2560 690 2560 960 {lab=SL0}
N 2560 960 1780 960 {lab=SL0}
N 1780 960 1780 1000 {lab=SL0}
N 2120 1150 2120 960 {lab=SL0}
N 1780 250 1780 390 {lab=SL1}
N 1780 390 160 390 {lab=SL1}
N 160 390 160 520 {lab=SL1}
N 160 520 -320 520 {lab=SL1}
N -320 520 -320 500 {lab=SL1}
N -320 500 -300 500 {lab=SL1}
N 2120 400 2120 350 {lab=SL1}
N 2120 350 1780 350 {lab=SL1}
N 2550 990 2550 760 {lab=SL1}
N 2550 760 2120 760 {lab=SL1}
N 2120 760 2120 400 {lab=SL1}
N 1780 -50 1780 90 {lab=phase}
N 1780 90 1530 90 {lab=phase}
N 1630 520 1630 90 {lab=phase}
N 1780 400 1630 400 {lab=phase}
N 1800 520 1800 490 {lab=phase_b}
N 1800 490 1530 490 {lab=phase_b}
N 1530 490 1530 110 {lab=phase_b}
N 1780 700 1780 490 {lab=phase_b}
N 1780 1150 1770 1150 {lab=phase_b}
N 1770 1150 1770 700 {lab=phase_b}
N 1770 700 1780 700 {lab=phase_b}
N 2410 410 2390 410 {lab=range_hi}
N 2390 410 2390 110 {lab=range_hi}
N 2390 110 2410 110 {lab=range_hi}
N 460 1180 460 1200 {lab=range_hi}
N 460 1200 2370 1200 {lab=range_hi}
N 2370 1200 2370 410 {lab=range_hi}
N 2370 410 2390 410 {lab=range_hi}
N 460 1270 460 1200 {lab=range_hi}
N 250 1150 -250 1150 {lab=RNG}
N -250 1150 -250 60 {lab=RNG}
N -250 60 -300 60 {lab=RNG}
N 250 1300 250 1150 {lab=RNG}
N 630 1180 650 1180 {lab=RANGE}
N 650 1180 650 1010 {lab=RANGE}
N 650 1010 -340 1010 {lab=RANGE}
N -340 1010 -340 220 {lab=RANGE}
N -340 220 -300 220 {lab=RANGE}
N 630 1270 630 1180 {lab=RANGE}
N 1140 220 1140 130 {lab=start}
N 1390 90 1390 130 {lab=start}
N 1390 130 1140 130 {lab=start}
N 30 100 30 -20 {lab=CPH}
N 30 -20 -300 -20 {lab=CPH}
N 30 400 -240 400 {lab=CPL}
N -240 400 -240 20 {lab=CPL}
N -240 20 -300 20 {lab=CPL}
N 350 680 -230 680 {lab=IBN}
N -230 680 -230 100 {lab=IBN}
N -230 100 -300 100 {lab=IBN}
N 1020 540 1020 160 {lab=FLIP_UP}
N 1020 160 -310 160 {lab=FLIP_UP}
N -310 160 -310 140 {lab=FLIP_UP}
N -310 140 -300 140 {lab=FLIP_UP}
N 1020 840 1020 770 {lab=FLIP_DN}
N 1020 770 -350 770 {lab=FLIP_DN}
N -350 770 -350 180 {lab=FLIP_DN}
N -350 180 -300 180 {lab=FLIP_DN}
N 2550 110 2560 110 {lab=SH0B}
N 2560 110 2560 40 {lab=SH0B}
N 2560 40 -360 40 {lab=SH0B}
N -360 40 -360 300 {lab=SH0B}
N -360 300 -300 300 {lab=SH0B}
N 2550 410 2550 470 {lab=SH1B}
N 2550 470 -260 470 {lab=SH1B}
N -260 470 -260 400 {lab=SH1B}
N -260 400 -330 400 {lab=SH1B}
N -330 400 -330 380 {lab=SH1B}
N -330 380 -300 380 {lab=SH1B}
N 2550 710 2570 710 {lab=SL0B}
N 2570 710 2570 610 {lab=SL0B}
N 2570 610 -360 610 {lab=SL0B}
N -360 610 -360 460 {lab=SL0B}
N -360 460 -300 460 {lab=SL0B}
N 2550 1010 2540 1010 {lab=SL1B}
N 2540 1010 2540 910 {lab=SL1B}
N 2540 910 -320 910 {lab=SL1B}
N -320 910 -320 540 {lab=SL1B}
N -320 540 -300 540 {lab=SL1B}
N 350 220 350 100 {lab=high}
N 350 100 170 100 {lab=high}
N 350 240 170 240 {lab=low}
N 170 240 170 400 {lab=low}
N 530 680 530 310 {lab=armed}
N 530 310 360 310 {lab=armed}
N 360 310 360 260 {lab=armed}
N 360 260 350 260 {lab=armed}
N 530 700 550 700 {lab=reset_n}
N 550 700 550 550 {lab=reset_n}
N 550 550 350 550 {lab=reset_n}
N 350 550 350 280 {lab=reset_n}
N 800 70 800 -20 {lab=start_p}
N 1820 70 1820 -20 {lab=on0_1}
N 1820 220 1820 130 {lab=on0_2}
N 1820 820 1820 730 {lab=on1_1}
N 1820 970 1820 880 {lab=on1_2}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=CPH}
C {devices/ipin.sym} -300 20 0 0 {name=p4 lab=CPL}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=RNG}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=IBN}
C {devices/opin.sym} -300 140 0 0 {name=p7 lab=FLIP_UP}
C {devices/opin.sym} -300 180 0 0 {name=p8 lab=FLIP_DN}
C {devices/opin.sym} -300 220 0 0 {name=p9 lab=RANGE}
C {devices/opin.sym} -300 260 0 0 {name=p10 lab=SH0}
C {devices/opin.sym} -300 300 0 0 {name=p11 lab=SH0B}
C {devices/opin.sym} -300 340 0 0 {name=p12 lab=SH1}
C {devices/opin.sym} -300 380 0 0 {name=p13 lab=SH1B}
C {devices/opin.sym} -300 420 0 0 {name=p14 lab=SL0}
C {devices/opin.sym} -300 460 0 0 {name=p15 lab=SL0B}
C {devices/opin.sym} -300 500 0 0 {name=p16 lab=SL1}
C {devices/opin.sym} -300 540 0 0 {name=p17 lab=SL1B}
C {sch/schmitt_trigger.sym} 100 100 0 0 {name=xhigh}
C {sch/schmitt_trigger.sym} 100 400 0 0 {name=xlow}
C {sch/direction_arbiter.sym} 440 250 0 0 {name=xarbiter}
C {sch/blanking_timer.sym} 440 700 0 0 {name=xtimer}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -50 0 0 {name=MPS1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 100 0 0 {name=MPS2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 250 0 0 {name=MNS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 250 0 0 {name=MNS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 100 0 0 {name=MPS3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 250 0 0 {name=MNS3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sch/toggle_flop.sym} 1460 100 0 0 {name=xphase}
C {sch/toggle_flop.sym} 950 550 0 0 {name=xup}
C {sch/toggle_flop.sym} 950 850 0 0 {name=xdown}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -50 0 0 {name=MPON01
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=MPON02
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MPON03
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MNON01
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 400 0 0 {name=MNON02
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 400 0 0 {name=MNON03
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 700 0 0 {name=MPON11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 850 0 0 {name=MPON12
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=MPON13
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1150 0 0 {name=MNON11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 1150 0 0 {name=MNON12
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1150 0 0 {name=MNON13
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sch/gate_driver.sym} 2480 100 0 0 {name=xdrive_h0 wg=12u wgb=16u}
C {sch/gate_driver.sym} 2480 400 0 0 {name=xdrive_h1 wg=12u wgb=16u}
C {sch/gate_driver.sym} 2480 700 0 0 {name=xdrive_l0 wg=2u wgb=2u}
C {sch/gate_driver.sym} 2480 1000 0 0 {name=xdrive_l1 wg=2u wgb=2u}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 1150 0 0 {name=MPR1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 1300 0 0 {name=MNR1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1150 0 0 {name=MPR2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1300 0 0 {name=MNR2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 610 1150 0 0 {name=MPR3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 610 1300 0 0 {name=MNR3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1120 550 0 0 {name=CWGU model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1290 550 0 0 {name=CWGD model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1630 550 0 0 {name=CWPH model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 550 0 0 {name=CWPB model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2140 1150 0 0 {name=CWON0 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2310 1150 0 0 {name=CWON1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_wire.sym} 360 260 0 0 {name=l1 sig_type=std_logic lab=armed}
C {devices/lab_wire.sym} 520 100 0 0 {name=l2 sig_type=std_logic lab=grant_down}
C {devices/lab_wire.sym} 750 -50 0 0 {name=l3 sig_type=std_logic lab=grant_up}
C {devices/lab_wire.sym} 350 100 0 0 {name=l4 sig_type=std_logic lab=high}
C {devices/lab_wire.sym} 170 240 0 0 {name=l5 sig_type=std_logic lab=low}
C {devices/lab_wire.sym} 2160 90 0 0 {name=l6 sig_type=std_logic lab=on0}
C {devices/lab_wire.sym} 1820 -20 0 0 {name=l7 sig_type=std_logic lab=on0_1}
C {devices/lab_wire.sym} 1820 130 0 0 {name=l8 sig_type=std_logic lab=on0_2}
C {devices/lab_wire.sym} 2380 390 0 0 {name=l9 sig_type=std_logic lab=on1}
C {devices/lab_wire.sym} 1820 730 0 0 {name=l10 sig_type=std_logic lab=on1_1}
C {devices/lab_wire.sym} 1820 880 0 0 {name=l11 sig_type=std_logic lab=on1_2}
C {devices/lab_wire.sym} 1630 90 0 0 {name=l12 sig_type=std_logic lab=phase}
C {devices/lab_wire.sym} 1530 490 0 0 {name=l13 sig_type=std_logic lab=phase_b}
C {devices/lab_wire.sym} 2390 110 0 0 {name=l14 sig_type=std_logic lab=range_hi}
C {devices/lab_wire.sym} 2390 710 0 0 {name=l15 sig_type=std_logic lab=range_lo}
C {devices/lab_wire.sym} 350 550 0 0 {name=l16 sig_type=std_logic lab=reset_n}
C {devices/lab_wire.sym} 1390 130 0 0 {name=l17 sig_type=std_logic lab=start}
C {devices/lab_wire.sym} 800 200 0 0 {name=l18 sig_type=std_logic lab=start_n}
C {devices/lab_wire.sym} 800 -20 0 0 {name=l19 sig_type=std_logic lab=start_p}
T {phase clock NOR, series P doubled} 810 -16 0 0 0.15 0.15 {}
T {phase clock NOR, series P doubled} 810 134 0 0 0.15 0.15 {}
T {phase clock NOR} 810 284 0 0 0.15 0.15 {}
T {phase clock NOR} 980 284 0 0 0.15 0.15 {}
T {phase clock, in the loop delay} 1150 134 0 0 0.15 0.15 {}
T {phase clock, in the loop delay} 1150 284 0 0 0.15 0.15 {}
T {non-overlap NOR, three series P} 1830 -16 0 0 0.15 0.15 {}
T {non-overlap NOR, three series P} 1830 134 0 0 0.15 0.15 {}
T {non-overlap NOR, three series P} 1830 284 0 0 0.15 0.15 {}
T {non-overlap NOR, opens first} 1830 434 0 0 0.15 0.15 {}
T {feedback from the other side} 2000 434 0 0 0.15 0.15 {}
T {feedback from the other side} 2170 434 0 0 0.15 0.15 {}
T {non-overlap NOR, three series P} 1830 734 0 0 0.15 0.15 {}
T {non-overlap NOR, three series P} 1830 884 0 0 0.15 0.15 {}
T {non-overlap NOR, three series P} 1830 1034 0 0 0.15 0.15 {}
T {non-overlap NOR, opens first} 1830 1184 0 0 0.15 0.15 {}
T {feedback from the other side} 2000 1184 0 0 0.15 0.15 {}
T {feedback from the other side} 2170 1184 0 0 0.15 0.15 {}
T {range logic, P twice N} 300 1184 0 0 0.15 0.15 {}
T {range logic} 300 1334 0 0 0.15 0.15 {}
T {range logic, P twice N} 470 1184 0 0 0.15 0.15 {}
T {range logic} 470 1334 0 0 0.15 0.15 {}
T {drives the down-shifter and wire} 640 1184 0 0 0.15 0.15 {}
T {drives the down-shifter and wire} 640 1334 0 0 0.15 0.15 {}
T {wire to the timer and flip-flops} 1136 546 0 0 0.15 0.15 {}
T {wire to the timer and flip-flops} 1306 546 0 0 0.15 0.15 {}
T {wire to the non-overlap} 1646 546 0 0 0.15 0.15 {}
T {wire to the non-overlap} 1816 546 0 0 0.15 0.15 {}
T {wire to both quads} 2156 1146 0 0 0.15 0.15 {}
T {wire to both quads} 2326 1146 0 0 0.15 0.15 {}
T {Input triggers and arbiter} 0 -250 0 0 0.3 0.3 {}
T {Blanking timer} 600 410 0 0 0.3 0.3 {}
T {Phase clock and flip-flops} 680 -400 0 0 0.3 0.3 {}
T {Non-overlap} 1700 -400 0 0 0.3 0.3 {}
T {Gate drivers, high quad above, low quad below} 2380 -250 0 0 0.3 0.3 {}
T {130 fF of N and 260 fF of P gates in a high quad} 2560 60 0 0 0.15 0.15 {}
T {slow edges hold the charge injected into the 0.5 pF range near 0.1%} 2560 660 0 0 0.15 0.15 {}
T {Range select} 0 1030 0 0 0.3 0.3 {}
