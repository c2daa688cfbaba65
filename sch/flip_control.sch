v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 flip_control.sch -- trigger latches, blanking, phase, gate drive, counts
============================================================} -260 -420 0 0 0.4 0.4 {}
T {Written by tools/schematics/flip_control.py, edit that file and run make schematics} -260 -330 0 0 0.25 0.25 {}
N 60 -20 40 -20 {lab=CPH}
N 40 -20 40 210 {lab=CPH}
N 60 0 20 0 {lab=CPL}
N 20 0 20 230 {lab=CPL}
N 60 20 0 20 {lab=armed}
N 0 20 0 510 {lab=armed}
N 240 -20 260 -20 {lab=grant_up}
N 260 -20 260 530 {lab=grant_up}
N 240 0 280 0 {lab=grant_down}
N 280 0 280 550 {lab=grant_down}
N 240 20 300 20 {lab=start_n}
N 300 20 300 570 {lab=start_n}
N 100 -60 100 -80 {lab=VDDA}
N 100 -80 320 -80 {lab=VDDA}
N 320 -80 320 170 {lab=VDDA}
N 100 60 100 190 {lab=VSSA}
N 580 -30 560 -30 {lab=IBN}
N 560 -30 560 270 {lab=IBN}
N 580 -10 540 -10 {lab=grant_up}
N 540 -10 540 530 {lab=grant_up}
N 580 10 520 10 {lab=grant_down}
N 520 10 520 550 {lab=grant_down}
N 580 30 500 30 {lab=start_n}
N 500 30 500 570 {lab=start_n}
N 760 -30 780 -30 {lab=armed}
N 780 -30 780 510 {lab=armed}
N 620 -70 620 -90 {lab=VDDA}
N 620 -90 800 -90 {lab=VDDA}
N 800 -90 800 170 {lab=VDDA}
N 620 70 620 190 {lab=VSSA}
N 150 850 190 850 {lab=VSSA}
N 190 190 190 850 {lab=VSSA}
N 150 790 210 790 {lab=grant_up}
N 210 530 210 790 {lab=grant_up}
N 670 850 710 850 {lab=VSSA}
N 710 190 710 850 {lab=VSSA}
N 670 790 730 790 {lab=grant_down}
N 730 550 730 790 {lab=grant_down}
N 1170 850 1210 850 {lab=VSSA}
N 1210 190 1210 850 {lab=VSSA}
N 1170 790 1230 790 {lab=start_n}
N 1230 570 1230 790 {lab=start_n}
N 1630 850 1670 850 {lab=VSSA}
N 1670 190 1670 850 {lab=VSSA}
N 1630 790 1690 790 {lab=armed}
N 1690 510 1690 790 {lab=armed}
N 1080 -10 1060 -10 {lab=start_n}
N 1060 -10 1060 570 {lab=start_n}
N 1260 -10 1280 -10 {lab=phase}
N 1280 -10 1280 590 {lab=phase}
N 1260 10 1300 10 {lab=phase_b}
N 1300 10 1300 610 {lab=phase_b}
N 1120 -50 1120 -70 {lab=VDDA}
N 1120 -70 1320 -70 {lab=VDDA}
N 1320 -70 1320 170 {lab=VDDA}
N 1120 50 1120 190 {lab=VSSA}
N 1540 -10 1520 -10 {lab=grant_up}
N 1520 -10 1520 530 {lab=grant_up}
N 1720 -10 1740 -10 {lab=FLIP_UP}
N 1740 -10 1740 290 {lab=FLIP_UP}
N 1720 10 1760 10 {lab=count_up_n}
N 1760 10 1760 630 {lab=count_up_n}
N 1580 -50 1580 -70 {lab=VDDA}
N 1580 -70 1780 -70 {lab=VDDA}
N 1780 -70 1780 170 {lab=VDDA}
N 1580 50 1580 190 {lab=VSSA}
N 2000 -10 1980 -10 {lab=grant_down}
N 1980 -10 1980 550 {lab=grant_down}
N 2180 -10 2200 -10 {lab=FLIP_DN}
N 2200 -10 2200 310 {lab=FLIP_DN}
N 2180 10 2220 10 {lab=count_down_n}
N 2220 10 2220 650 {lab=count_down_n}
N 2040 -50 2040 -70 {lab=VDDA}
N 2040 -70 2240 -70 {lab=VDDA}
N 2240 -70 2240 170 {lab=VDDA}
N 2040 50 2040 190 {lab=VSSA}
N 2090 850 2130 850 {lab=VSSA}
N 2130 190 2130 850 {lab=VSSA}
N 2090 790 2150 790 {lab=phase}
N 2150 590 2150 790 {lab=phase}
N 2550 850 2590 850 {lab=VSSA}
N 2590 190 2590 850 {lab=VSSA}
N 2550 790 2610 790 {lab=phase_b}
N 2610 610 2610 790 {lab=phase_b}
N 2460 -20 2440 -20 {lab=phase_b}
N 2440 -20 2440 610 {lab=phase_b}
N 2460 0 2420 0 {lab=range_hi}
N 2420 0 2420 670 {lab=range_hi}
N 2460 20 2400 20 {lab=SH1B}
N 2400 20 2400 410 {lab=SH1B}
N 2640 -20 2660 -20 {lab=SH0}
N 2660 -20 2660 350 {lab=SH0}
N 2640 0 2680 0 {lab=SH0B}
N 2680 0 2680 370 {lab=SH0B}
N 2500 -60 2500 -80 {lab=VDDA}
N 2500 -80 2700 -80 {lab=VDDA}
N 2700 -80 2700 170 {lab=VDDA}
N 2500 60 2500 190 {lab=VSSA}
N 2960 -20 2940 -20 {lab=phase}
N 2940 -20 2940 590 {lab=phase}
N 2960 0 2920 0 {lab=range_hi}
N 2920 0 2920 670 {lab=range_hi}
N 2960 20 2900 20 {lab=SH0B}
N 2900 20 2900 370 {lab=SH0B}
N 3140 -20 3160 -20 {lab=SH1}
N 3160 -20 3160 390 {lab=SH1}
N 3140 0 3180 0 {lab=SH1B}
N 3180 0 3180 410 {lab=SH1B}
N 3000 -60 3000 -80 {lab=VDDA}
N 3000 -80 3200 -80 {lab=VDDA}
N 3200 -80 3200 170 {lab=VDDA}
N 3000 60 3000 190 {lab=VSSA}
N 3460 -20 3440 -20 {lab=phase_b}
N 3440 -20 3440 610 {lab=phase_b}
N 3460 0 3420 0 {lab=range_lo}
N 3420 0 3420 690 {lab=range_lo}
N 3460 20 3400 20 {lab=SL1B}
N 3400 20 3400 490 {lab=SL1B}
N 3640 -20 3660 -20 {lab=SL0}
N 3660 -20 3660 430 {lab=SL0}
N 3640 0 3680 0 {lab=SL0B}
N 3680 0 3680 450 {lab=SL0B}
N 3500 -60 3500 -80 {lab=VDDA}
N 3500 -80 3700 -80 {lab=VDDA}
N 3700 -80 3700 170 {lab=VDDA}
N 3500 60 3500 190 {lab=VSSA}
N 3960 -20 3940 -20 {lab=phase}
N 3940 -20 3940 590 {lab=phase}
N 3960 0 3920 0 {lab=range_lo}
N 3920 0 3920 690 {lab=range_lo}
N 3960 20 3900 20 {lab=SL0B}
N 3900 20 3900 450 {lab=SL0B}
N 4140 -20 4160 -20 {lab=SL1}
N 4160 -20 4160 470 {lab=SL1}
N 4140 0 4180 0 {lab=SL1B}
N 4180 0 4180 490 {lab=SL1B}
N 4000 -60 4000 -80 {lab=VDDA}
N 4000 -80 4200 -80 {lab=VDDA}
N 4200 -80 4200 170 {lab=VDDA}
N 4000 60 4000 190 {lab=VSSA}
N 4500 -30 4510 -30 {lab=VDDA}
N 4500 0 4510 0 {lab=VDDA}
N 4510 -30 4510 0 {lab=VDDA}
N 4510 0 4510 170 {lab=VDDA}
N 4500 30 4530 30 {lab=range_lo}
N 4530 30 4530 690 {lab=range_lo}
N 4460 0 4440 0 {lab=RNG}
N 4440 0 4440 250 {lab=RNG}
N 4500 850 4520 850 {lab=VSSA}
N 4500 820 4520 820 {lab=VSSA}
N 4520 190 4520 820 {lab=VSSA}
N 4520 820 4520 850 {lab=VSSA}
N 4500 790 4540 790 {lab=range_lo}
N 4540 690 4540 790 {lab=range_lo}
N 4460 820 4420 820 {lab=RNG}
N 4420 250 4420 820 {lab=RNG}
N 4860 -30 4870 -30 {lab=VDDA}
N 4860 0 4870 0 {lab=VDDA}
N 4870 -30 4870 0 {lab=VDDA}
N 4870 0 4870 170 {lab=VDDA}
N 4860 30 4890 30 {lab=range_hi}
N 4890 30 4890 670 {lab=range_hi}
N 4820 0 4800 0 {lab=range_lo}
N 4800 0 4800 690 {lab=range_lo}
N 4860 850 4880 850 {lab=VSSA}
N 4860 820 4880 820 {lab=VSSA}
N 4880 190 4880 820 {lab=VSSA}
N 4880 820 4880 850 {lab=VSSA}
N 4860 790 4900 790 {lab=range_hi}
N 4900 670 4900 790 {lab=range_hi}
N 4820 820 4780 820 {lab=range_lo}
N 4780 690 4780 820 {lab=range_lo}
N 5220 -30 5230 -30 {lab=VDDA}
N 5220 0 5230 0 {lab=VDDA}
N 5230 -30 5230 0 {lab=VDDA}
N 5230 0 5230 170 {lab=VDDA}
N 5220 30 5250 30 {lab=RANGE}
N 5250 30 5250 330 {lab=RANGE}
N 5180 0 5160 0 {lab=range_lo}
N 5160 0 5160 690 {lab=range_lo}
N 5220 850 5240 850 {lab=VSSA}
N 5220 820 5240 820 {lab=VSSA}
N 5240 190 5240 820 {lab=VSSA}
N 5240 820 5240 850 {lab=VSSA}
N 5220 790 5260 790 {lab=RANGE}
N 5260 330 5260 790 {lab=RANGE}
N 5180 820 5140 820 {lab=range_lo}
N 5140 690 5140 820 {lab=range_lo}
N -260 170 320 170 {lab=VDDA}
N 320 170 800 170 {lab=VDDA}
N 800 170 1320 170 {lab=VDDA}
N 1320 170 1780 170 {lab=VDDA}
N 1780 170 2240 170 {lab=VDDA}
N 2240 170 2700 170 {lab=VDDA}
N 2700 170 3200 170 {lab=VDDA}
N 3200 170 3700 170 {lab=VDDA}
N 3700 170 4200 170 {lab=VDDA}
N 4200 170 4510 170 {lab=VDDA}
N 4510 170 4870 170 {lab=VDDA}
N 4870 170 5230 170 {lab=VDDA}
N -260 190 100 190 {lab=VSSA}
N 100 190 190 190 {lab=VSSA}
N 190 190 620 190 {lab=VSSA}
N 620 190 710 190 {lab=VSSA}
N 710 190 1120 190 {lab=VSSA}
N 1120 190 1210 190 {lab=VSSA}
N 1210 190 1580 190 {lab=VSSA}
N 1580 190 1670 190 {lab=VSSA}
N 1670 190 2040 190 {lab=VSSA}
N 2040 190 2130 190 {lab=VSSA}
N 2130 190 2500 190 {lab=VSSA}
N 2500 190 2590 190 {lab=VSSA}
N 2590 190 3000 190 {lab=VSSA}
N 3000 190 3500 190 {lab=VSSA}
N 3500 190 4000 190 {lab=VSSA}
N 4000 190 4520 190 {lab=VSSA}
N 4520 190 4880 190 {lab=VSSA}
N 4880 190 5240 190 {lab=VSSA}
N -260 210 40 210 {lab=CPH}
N -260 230 20 230 {lab=CPL}
N -260 250 4420 250 {lab=RNG}
N 4420 250 4440 250 {lab=RNG}
N -260 270 560 270 {lab=IBN}
N -260 290 1740 290 {lab=FLIP_UP}
N -260 310 2200 310 {lab=FLIP_DN}
N -260 330 5250 330 {lab=RANGE}
N 5250 330 5260 330 {lab=RANGE}
N -260 350 2660 350 {lab=SH0}
N -260 370 2680 370 {lab=SH0B}
N 2680 370 2900 370 {lab=SH0B}
N -260 390 3160 390 {lab=SH1}
N -260 410 2400 410 {lab=SH1B}
N 2400 410 3180 410 {lab=SH1B}
N -260 430 3660 430 {lab=SL0}
N -260 450 3680 450 {lab=SL0B}
N 3680 450 3900 450 {lab=SL0B}
N -260 470 4160 470 {lab=SL1}
N -260 490 3400 490 {lab=SL1B}
N 3400 490 4180 490 {lab=SL1B}
N 0 510 780 510 {lab=armed}
N 780 510 1690 510 {lab=armed}
N 210 530 260 530 {lab=grant_up}
N 260 530 540 530 {lab=grant_up}
N 540 530 1520 530 {lab=grant_up}
N 280 550 520 550 {lab=grant_down}
N 520 550 730 550 {lab=grant_down}
N 730 550 1980 550 {lab=grant_down}
N 300 570 500 570 {lab=start_n}
N 500 570 1060 570 {lab=start_n}
N 1060 570 1230 570 {lab=start_n}
N 1280 590 2150 590 {lab=phase}
N 2150 590 2940 590 {lab=phase}
N 2940 590 3940 590 {lab=phase}
N 1300 610 2440 610 {lab=phase_b}
N 2440 610 2610 610 {lab=phase_b}
N 2610 610 3440 610 {lab=phase_b}
N 1760 630 1800 630 {lab=count_up_n}
N 2220 650 2260 650 {lab=count_down_n}
N 2420 670 2920 670 {lab=range_hi}
N 2920 670 4890 670 {lab=range_hi}
N 4890 670 4900 670 {lab=range_hi}
N 3420 690 3920 690 {lab=range_lo}
N 3920 690 4530 690 {lab=range_lo}
N 4530 690 4540 690 {lab=range_lo}
N 4540 690 4780 690 {lab=range_lo}
N 4780 690 4800 690 {lab=range_lo}
N 4800 690 5140 690 {lab=range_lo}
N 5140 690 5160 690 {lab=range_lo}
C {devices/iopin.sym} -260 170 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 190 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -260 210 0 0 {name=p3 lab=CPH}
C {devices/ipin.sym} -260 230 0 0 {name=p4 lab=CPL}
C {devices/ipin.sym} -260 250 0 0 {name=p5 lab=RNG}
C {devices/ipin.sym} -260 270 0 0 {name=p6 lab=IBN}
C {devices/opin.sym} -260 290 0 0 {name=p7 lab=FLIP_UP}
C {devices/opin.sym} -260 310 0 0 {name=p8 lab=FLIP_DN}
C {devices/opin.sym} -260 330 0 0 {name=p9 lab=RANGE}
C {devices/opin.sym} -260 350 0 0 {name=p10 lab=SH0}
C {devices/opin.sym} -260 370 0 0 {name=p11 lab=SH0B}
C {devices/opin.sym} -260 390 0 0 {name=p12 lab=SH1}
C {devices/opin.sym} -260 410 0 0 {name=p13 lab=SH1B}
C {devices/opin.sym} -260 430 0 0 {name=p14 lab=SL0}
C {devices/opin.sym} -260 450 0 0 {name=p15 lab=SL0B}
C {devices/opin.sym} -260 470 0 0 {name=p16 lab=SL1}
C {devices/opin.sym} -260 490 0 0 {name=p17 lab=SL1B}
C {sch/direction_arbiter.sym} 150 0 0 0 {name=xarbiter}
C {sch/blanking_timer.sym} 670 0 0 0 {name=xtimer}
C {sg13g2_pr/cap_cpara.sym} 150 820 0 0 {name=CWGU model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 670 820 0 0 {name=CWGD model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1170 820 0 0 {name=CWST model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1630 820 0 0 {name=CWAR model=cparasitic C=3f spiceprefix=X}
C {sch/toggle_flop.sym} 1170 0 0 0 {name=xphase}
C {sch/toggle_flop.sym} 1630 0 0 0 {name=xup}
C {sch/toggle_flop.sym} 2090 0 0 0 {name=xdown}
C {sg13g2_pr/cap_cpara.sym} 2090 820 0 0 {name=CWPH model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2550 820 0 0 {name=CWPB model=cparasitic C=5f spiceprefix=X}
C {sch/gate_driver.sym} 2550 0 0 0 {name=xdrive_h0 wg=12u wgb=16u}
C {sch/gate_driver.sym} 3050 0 0 0 {name=xdrive_h1 wg=12u wgb=16u}
C {sch/gate_driver.sym} 3550 0 0 0 {name=xdrive_l0 wg=2u wgb=2u}
C {sch/gate_driver.sym} 4050 0 0 0 {name=xdrive_l1 wg=2u wgb=2u}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 0 0 0 {name=MPR1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 820 0 0 {name=MNR1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 0 0 0 {name=MPR2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 820 0 0 {name=MNR2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 0 0 0 {name=MPR3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 820 0 0 {name=MNR3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 0 510 0 0 {name=l1 sig_type=std_logic lab=armed}
C {devices/lab_wire.sym} 210 530 0 0 {name=l2 sig_type=std_logic lab=grant_up}
C {devices/lab_wire.sym} 280 550 0 0 {name=l3 sig_type=std_logic lab=grant_down}
C {devices/lab_wire.sym} 300 570 0 0 {name=l4 sig_type=std_logic lab=start_n}
C {devices/lab_wire.sym} 1280 590 0 0 {name=l5 sig_type=std_logic lab=phase}
C {devices/lab_wire.sym} 1300 610 0 0 {name=l6 sig_type=std_logic lab=phase_b}
C {devices/lab_wire.sym} 1760 630 0 0 {name=l7 sig_type=std_logic lab=count_up_n}
C {devices/lab_wire.sym} 2220 650 0 0 {name=l8 sig_type=std_logic lab=count_down_n}
C {devices/lab_wire.sym} 2420 670 0 0 {name=l9 sig_type=std_logic lab=range_hi}
C {devices/lab_wire.sym} 3420 690 0 0 {name=l10 sig_type=std_logic lab=range_lo}
T {wire to the timer and flip-flops} 110 978 0 0 0.15 0.15 {}
T {wire to the timer and flip-flops} 630 930 0 0 0.15 0.15 {}
T {wire to the phase flip-flop} 1130 954 0 0 0.15 0.15 {}
T {wire from the timer} 1590 978 0 0 0.15 0.15 {}
T {wire to both quads} 2050 930 0 0 0.15 0.15 {}
T {wire to both quads} 2510 954 0 0 0.15 0.15 {}
T {range logic, P twice N} 4440 -120 0 0 0.15 0.15 {}
T {range logic} 4440 954 0 0 0.15 0.15 {}
T {range logic, P twice N} 4800 -168 0 0 0.15 0.15 {}
T {range logic} 4800 930 0 0 0.15 0.15 {}
T {drives the down-shifter and wire} 5160 -144 0 0 0.15 0.15 {}
T {drives the down-shifter and wire} 5160 978 0 0 0.15 0.15 {}
T {Trigger latches and blanking} 90 -230 0 0 0.3 0.3 {}
T {Phase and counts} 1110 -230 0 0 0.3 0.3 {}
T {Gate drivers, high quad then low quad} 2490 -230 0 0 0.3 0.3 {}
T {Range select} 4420 -230 0 0 0.3 0.3 {}
