v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 blanking_timer.sch -- blanking one-shot, MIM ramp into a pair with hysteresis
============================================================} -260 -420 0 0 0.4 0.4 {}
T {Written by tools/schematics/flip_control.py, edit that file and run make schematics} -260 -330 0 0 0.25 0.25 {}
N 100 710 120 710 {lab=VSSA}
N 100 680 120 680 {lab=VSSA}
N 120 150 120 680 {lab=VSSA}
N 120 680 120 710 {lab=VSSA}
N 100 650 140 650 {lab=IBN}
N 140 170 140 650 {lab=IBN}
N 60 680 20 680 {lab=IBN}
N 20 170 20 680 {lab=IBN}
N 100 -30 110 -30 {lab=VDDA}
N 100 0 110 0 {lab=VDDA}
N 110 -30 110 0 {lab=VDDA}
N 110 0 110 130 {lab=VDDA}
N 100 30 130 30 {lab=mirror}
N 130 30 130 270 {lab=mirror}
N 60 0 40 0 {lab=mirror}
N 40 0 40 270 {lab=mirror}
N 460 710 480 710 {lab=VSSA}
N 460 680 480 680 {lab=VSSA}
N 480 150 480 680 {lab=VSSA}
N 480 680 480 710 {lab=VSSA}
N 460 650 500 650 {lab=mirror}
N 500 270 500 650 {lab=mirror}
N 420 680 380 680 {lab=IBN}
N 380 170 380 680 {lab=IBN}
N 460 -30 470 -30 {lab=VDDA}
N 460 0 470 0 {lab=VDDA}
N 470 -30 470 0 {lab=VDDA}
N 470 0 470 130 {lab=VDDA}
N 460 30 490 30 {lab=charge}
N 490 30 490 290 {lab=charge}
N 420 0 400 0 {lab=mirror}
N 400 0 400 270 {lab=mirror}
N 820 -30 830 -30 {lab=VDDA}
N 820 0 830 0 {lab=VDDA}
N 830 -30 830 0 {lab=VDDA}
N 830 0 830 130 {lab=VDDA}
N 820 30 850 30 {lab=reference}
N 850 30 850 310 {lab=reference}
N 780 0 760 0 {lab=mirror}
N 760 0 760 270 {lab=mirror}
N 1180 -30 1190 -30 {lab=VDDA}
N 1180 0 1190 0 {lab=VDDA}
N 1190 -30 1190 0 {lab=VDDA}
N 1190 0 1190 130 {lab=VDDA}
N 1180 30 1210 30 {lab=tail}
N 1210 30 1210 330 {lab=tail}
N 1140 0 1120 0 {lab=mirror}
N 1120 0 1120 270 {lab=mirror}
N 1540 -30 1550 -30 {lab=charge}
N 1550 -30 1550 290 {lab=charge}
N 1540 0 1570 0 {lab=VDDA}
N 1570 0 1570 130 {lab=VDDA}
N 1540 30 1590 30 {lab=timer}
N 1590 30 1590 350 {lab=timer}
N 1500 0 1480 0 {lab=hold}
N 1480 0 1480 370 {lab=hold}
N 1520 710 1560 710 {lab=VSSA}
N 1560 150 1560 710 {lab=VSSA}
N 1520 650 1580 650 {lab=timer}
N 1580 350 1580 650 {lab=timer}
N 1900 710 1920 710 {lab=VSSA}
N 1900 680 1920 680 {lab=VSSA}
N 1920 150 1920 680 {lab=VSSA}
N 1920 680 1920 710 {lab=VSSA}
N 1900 650 1940 650 {lab=timer}
N 1940 350 1940 650 {lab=timer}
N 1860 680 1820 680 {lab=START_UP}
N 1820 190 1820 680 {lab=START_UP}
N 2260 710 2280 710 {lab=VSSA}
N 2260 680 2280 680 {lab=VSSA}
N 2280 150 2280 680 {lab=VSSA}
N 2280 680 2280 710 {lab=VSSA}
N 2260 650 2300 650 {lab=timer}
N 2300 350 2300 650 {lab=timer}
N 2220 680 2180 680 {lab=START_DOWN}
N 2180 210 2180 680 {lab=START_DOWN}
N 2580 710 2620 710 {lab=tap}
N 2620 390 2620 710 {lab=tap}
N 2580 650 2640 650 {lab=reference}
N 2640 310 2640 650 {lab=reference}
N 2940 710 2980 710 {lab=VSSA}
N 2980 150 2980 710 {lab=VSSA}
N 2940 650 3000 650 {lab=tap}
N 3000 390 3000 650 {lab=tap}
N 3340 710 3360 710 {lab=VSSA}
N 3340 680 3360 680 {lab=VSSA}
N 3360 150 3360 680 {lab=VSSA}
N 3360 680 3360 710 {lab=VSSA}
N 3340 650 3380 650 {lab=tap}
N 3380 390 3380 650 {lab=tap}
N 3300 680 3260 680 {lab=expired}
N 3260 410 3260 680 {lab=expired}
N 2940 -30 2970 -30 {lab=tap}
N 2970 -30 2970 390 {lab=tap}
N 2940 30 2990 30 {lab=VSSA}
N 2990 30 2990 150 {lab=VSSA}
N 3700 -30 3710 -30 {lab=tail}
N 3710 -30 3710 330 {lab=tail}
N 3700 0 3730 0 {lab=VDDA}
N 3730 0 3730 130 {lab=VDDA}
N 3700 30 3750 30 {lab=sense}
N 3750 30 3750 430 {lab=sense}
N 3660 0 3640 0 {lab=timer}
N 3640 0 3640 350 {lab=timer}
N 3700 710 3720 710 {lab=VSSA}
N 3700 680 3720 680 {lab=VSSA}
N 3720 150 3720 680 {lab=VSSA}
N 3720 680 3720 710 {lab=VSSA}
N 3700 650 3740 650 {lab=sense}
N 3740 430 3740 650 {lab=sense}
N 3660 680 3620 680 {lab=sense}
N 3620 430 3620 680 {lab=sense}
N 4060 -30 4070 -30 {lab=tail}
N 4070 -30 4070 330 {lab=tail}
N 4060 0 4090 0 {lab=VDDA}
N 4090 0 4090 130 {lab=VDDA}
N 4060 30 4110 30 {lab=above}
N 4110 30 4110 450 {lab=above}
N 4020 0 4000 0 {lab=reference}
N 4000 0 4000 310 {lab=reference}
N 4060 710 4080 710 {lab=VSSA}
N 4060 680 4080 680 {lab=VSSA}
N 4080 150 4080 680 {lab=VSSA}
N 4080 680 4080 710 {lab=VSSA}
N 4060 650 4100 650 {lab=above}
N 4100 450 4100 650 {lab=above}
N 4020 680 3980 680 {lab=sense}
N 3980 430 3980 680 {lab=sense}
N 4380 710 4420 710 {lab=VSSA}
N 4420 150 4420 710 {lab=VSSA}
N 4380 650 4440 650 {lab=above}
N 4440 450 4440 650 {lab=above}
N 4780 710 4800 710 {lab=VSSA}
N 4780 680 4800 680 {lab=VSSA}
N 4800 150 4800 680 {lab=VSSA}
N 4800 680 4800 710 {lab=VSSA}
N 4780 650 4820 650 {lab=above}
N 4820 450 4820 650 {lab=above}
N 4740 680 4700 680 {lab=START_UP}
N 4700 190 4700 680 {lab=START_UP}
N 5140 710 5160 710 {lab=VSSA}
N 5140 680 5160 680 {lab=VSSA}
N 5160 150 5160 680 {lab=VSSA}
N 5160 680 5160 710 {lab=VSSA}
N 5140 650 5180 650 {lab=above}
N 5180 450 5180 650 {lab=above}
N 5100 680 5060 680 {lab=START_DOWN}
N 5060 210 5060 680 {lab=START_DOWN}
N 5500 -30 5510 -30 {lab=VDDA}
N 5500 0 5510 0 {lab=VDDA}
N 5510 -30 5510 0 {lab=VDDA}
N 5510 0 5510 130 {lab=VDDA}
N 5500 30 5530 30 {lab=expired_n}
N 5530 30 5530 470 {lab=expired_n}
N 5460 0 5440 0 {lab=mirror}
N 5440 0 5440 270 {lab=mirror}
N 5500 710 5520 710 {lab=VSSA}
N 5500 680 5520 680 {lab=VSSA}
N 5520 150 5520 680 {lab=VSSA}
N 5520 680 5520 710 {lab=VSSA}
N 5500 650 5540 650 {lab=expired_n}
N 5540 470 5540 650 {lab=expired_n}
N 5460 680 5420 680 {lab=above}
N 5420 450 5420 680 {lab=above}
N 5860 -30 5870 -30 {lab=VDDA}
N 5860 0 5870 0 {lab=VDDA}
N 5870 -30 5870 0 {lab=VDDA}
N 5870 0 5870 130 {lab=VDDA}
N 5860 30 5890 30 {lab=expired_n}
N 5890 30 5890 470 {lab=expired_n}
N 5820 0 5800 0 {lab=expired}
N 5800 0 5800 410 {lab=expired}
N 5840 710 5880 710 {lab=expired_n}
N 5880 470 5880 710 {lab=expired_n}
N 5840 650 5900 650 {lab=VDDA}
N 5900 130 5900 650 {lab=VDDA}
N 6220 -30 6230 -30 {lab=VDDA}
N 6220 0 6230 0 {lab=VDDA}
N 6230 -30 6230 0 {lab=VDDA}
N 6230 0 6230 130 {lab=VDDA}
N 6220 30 6250 30 {lab=expired_n}
N 6250 30 6250 470 {lab=expired_n}
N 6180 0 6160 0 {lab=START_N}
N 6160 0 6160 230 {lab=START_N}
N 6580 -30 6590 -30 {lab=VDDA}
N 6580 0 6590 0 {lab=VDDA}
N 6590 -30 6590 0 {lab=VDDA}
N 6590 0 6590 130 {lab=VDDA}
N 6580 30 6610 30 {lab=expired}
N 6610 30 6610 410 {lab=expired}
N 6540 0 6520 0 {lab=expired_n}
N 6520 0 6520 470 {lab=expired_n}
N 6580 710 6600 710 {lab=VSSA}
N 6580 680 6600 680 {lab=VSSA}
N 6600 150 6600 680 {lab=VSSA}
N 6600 680 6600 710 {lab=VSSA}
N 6580 650 6620 650 {lab=expired}
N 6620 410 6620 650 {lab=expired}
N 6540 680 6500 680 {lab=expired_n}
N 6500 470 6500 680 {lab=expired_n}
N 6200 710 6240 710 {lab=VSSA}
N 6240 150 6240 710 {lab=VSSA}
N 6200 650 6260 650 {lab=expired}
N 6260 410 6260 650 {lab=expired}
N 6940 -30 6950 -30 {lab=VDDA}
N 6940 0 6950 0 {lab=VDDA}
N 6950 -30 6950 0 {lab=VDDA}
N 6950 0 6950 130 {lab=VDDA}
N 6940 30 6970 30 {lab=blank_1}
N 6970 30 6970 490 {lab=blank_1}
N 6900 0 6880 0 {lab=hold}
N 6880 0 6880 370 {lab=hold}
N 6940 710 6960 710 {lab=VSSA}
N 6940 680 6960 680 {lab=VSSA}
N 6960 150 6960 680 {lab=VSSA}
N 6960 680 6960 710 {lab=VSSA}
N 6940 650 6980 650 {lab=blank}
N 6980 510 6980 650 {lab=blank}
N 6900 680 6860 680 {lab=hold}
N 6860 370 6860 680 {lab=hold}
N 7300 -30 7310 -30 {lab=blank_1}
N 7310 -30 7310 490 {lab=blank_1}
N 7300 0 7330 0 {lab=VDDA}
N 7330 0 7330 130 {lab=VDDA}
N 7300 30 7350 30 {lab=blank}
N 7350 30 7350 510 {lab=blank}
N 7260 0 7240 0 {lab=expired}
N 7240 0 7240 410 {lab=expired}
N 7300 710 7320 710 {lab=VSSA}
N 7300 680 7320 680 {lab=VSSA}
N 7320 150 7320 680 {lab=VSSA}
N 7320 680 7320 710 {lab=VSSA}
N 7300 650 7340 650 {lab=blank}
N 7340 510 7340 650 {lab=blank}
N 7260 680 7220 680 {lab=expired}
N 7220 410 7220 680 {lab=expired}
N 7620 710 7660 710 {lab=blank}
N 7660 510 7660 710 {lab=blank}
N 7620 650 7680 650 {lab=VDDA}
N 7680 130 7680 650 {lab=VDDA}
N 8020 -30 8030 -30 {lab=VDDA}
N 8020 0 8030 0 {lab=VDDA}
N 8030 -30 8030 0 {lab=VDDA}
N 8030 0 8030 130 {lab=VDDA}
N 8020 30 8050 30 {lab=hold_1}
N 8050 30 8050 530 {lab=hold_1}
N 7980 0 7960 0 {lab=blank}
N 7960 0 7960 510 {lab=blank}
N 8020 710 8040 710 {lab=VSSA}
N 8020 680 8040 680 {lab=VSSA}
N 8040 150 8040 680 {lab=VSSA}
N 8040 680 8040 710 {lab=VSSA}
N 8020 650 8060 650 {lab=hold}
N 8060 370 8060 650 {lab=hold}
N 7980 680 7940 680 {lab=blank}
N 7940 510 7940 680 {lab=blank}
N 8380 -30 8390 -30 {lab=hold_1}
N 8390 -30 8390 530 {lab=hold_1}
N 8380 0 8410 0 {lab=VDDA}
N 8410 0 8410 130 {lab=VDDA}
N 8380 30 8430 30 {lab=hold_2}
N 8430 30 8430 550 {lab=hold_2}
N 8340 0 8320 0 {lab=START_DOWN}
N 8320 0 8320 210 {lab=START_DOWN}
N 8380 710 8400 710 {lab=VSSA}
N 8380 680 8400 680 {lab=VSSA}
N 8400 150 8400 680 {lab=VSSA}
N 8400 680 8400 710 {lab=VSSA}
N 8380 650 8420 650 {lab=hold}
N 8420 370 8420 650 {lab=hold}
N 8340 680 8300 680 {lab=START_DOWN}
N 8300 210 8300 680 {lab=START_DOWN}
N 8740 -30 8750 -30 {lab=hold_2}
N 8750 -30 8750 550 {lab=hold_2}
N 8740 0 8770 0 {lab=VDDA}
N 8770 0 8770 130 {lab=VDDA}
N 8740 30 8790 30 {lab=hold}
N 8790 30 8790 370 {lab=hold}
N 8700 0 8680 0 {lab=START_UP}
N 8680 0 8680 190 {lab=START_UP}
N 8740 710 8760 710 {lab=VSSA}
N 8740 680 8760 680 {lab=VSSA}
N 8760 150 8760 680 {lab=VSSA}
N 8760 680 8760 710 {lab=VSSA}
N 8740 650 8780 650 {lab=hold}
N 8780 370 8780 650 {lab=hold}
N 8700 680 8660 680 {lab=START_UP}
N 8660 190 8660 680 {lab=START_UP}
N 9100 -30 9110 -30 {lab=VDDA}
N 9100 0 9110 0 {lab=VDDA}
N 9110 -30 9110 0 {lab=VDDA}
N 9110 0 9110 130 {lab=VDDA}
N 9100 30 9130 30 {lab=ARMED}
N 9130 30 9130 250 {lab=ARMED}
N 9060 0 9040 0 {lab=blank}
N 9040 0 9040 510 {lab=blank}
N 9100 710 9120 710 {lab=VSSA}
N 9100 680 9120 680 {lab=VSSA}
N 9120 150 9120 680 {lab=VSSA}
N 9120 680 9120 710 {lab=VSSA}
N 9100 650 9140 650 {lab=ARMED}
N 9140 250 9140 650 {lab=ARMED}
N 9060 680 9020 680 {lab=blank}
N 9020 510 9020 680 {lab=blank}
N -260 130 110 130 {lab=VDDA}
N 110 130 470 130 {lab=VDDA}
N 470 130 830 130 {lab=VDDA}
N 830 130 1190 130 {lab=VDDA}
N 1190 130 1570 130 {lab=VDDA}
N 1570 130 3730 130 {lab=VDDA}
N 3730 130 4090 130 {lab=VDDA}
N 4090 130 5510 130 {lab=VDDA}
N 5510 130 5870 130 {lab=VDDA}
N 5870 130 5900 130 {lab=VDDA}
N 5900 130 6230 130 {lab=VDDA}
N 6230 130 6590 130 {lab=VDDA}
N 6590 130 6950 130 {lab=VDDA}
N 6950 130 7330 130 {lab=VDDA}
N 7330 130 7680 130 {lab=VDDA}
N 7680 130 8030 130 {lab=VDDA}
N 8030 130 8410 130 {lab=VDDA}
N 8410 130 8770 130 {lab=VDDA}
N 8770 130 9110 130 {lab=VDDA}
N -260 150 120 150 {lab=VSSA}
N 120 150 480 150 {lab=VSSA}
N 480 150 1560 150 {lab=VSSA}
N 1560 150 1920 150 {lab=VSSA}
N 1920 150 2280 150 {lab=VSSA}
N 2280 150 2980 150 {lab=VSSA}
N 2980 150 2990 150 {lab=VSSA}
N 2990 150 3360 150 {lab=VSSA}
N 3360 150 3720 150 {lab=VSSA}
N 3720 150 4080 150 {lab=VSSA}
N 4080 150 4420 150 {lab=VSSA}
N 4420 150 4800 150 {lab=VSSA}
N 4800 150 5160 150 {lab=VSSA}
N 5160 150 5520 150 {lab=VSSA}
N 5520 150 6240 150 {lab=VSSA}
N 6240 150 6600 150 {lab=VSSA}
N 6600 150 6960 150 {lab=VSSA}
N 6960 150 7320 150 {lab=VSSA}
N 7320 150 8040 150 {lab=VSSA}
N 8040 150 8400 150 {lab=VSSA}
N 8400 150 8760 150 {lab=VSSA}
N 8760 150 9120 150 {lab=VSSA}
N -260 170 20 170 {lab=IBN}
N 20 170 140 170 {lab=IBN}
N 140 170 380 170 {lab=IBN}
N -260 190 1820 190 {lab=START_UP}
N 1820 190 4700 190 {lab=START_UP}
N 4700 190 8660 190 {lab=START_UP}
N 8660 190 8680 190 {lab=START_UP}
N -260 210 2180 210 {lab=START_DOWN}
N 2180 210 5060 210 {lab=START_DOWN}
N 5060 210 8300 210 {lab=START_DOWN}
N 8300 210 8320 210 {lab=START_DOWN}
N -260 230 6160 230 {lab=START_N}
N -260 250 9130 250 {lab=ARMED}
N 9130 250 9140 250 {lab=ARMED}
N 40 270 130 270 {lab=mirror}
N 130 270 400 270 {lab=mirror}
N 400 270 500 270 {lab=mirror}
N 500 270 760 270 {lab=mirror}
N 760 270 1120 270 {lab=mirror}
N 1120 270 5440 270 {lab=mirror}
N 490 290 1550 290 {lab=charge}
N 850 310 2640 310 {lab=reference}
N 2640 310 4000 310 {lab=reference}
N 1210 330 3710 330 {lab=tail}
N 3710 330 4070 330 {lab=tail}
N 1580 350 1590 350 {lab=timer}
N 1590 350 1940 350 {lab=timer}
N 1940 350 2300 350 {lab=timer}
N 2300 350 3640 350 {lab=timer}
N 1480 370 6860 370 {lab=hold}
N 6860 370 6880 370 {lab=hold}
N 6880 370 8060 370 {lab=hold}
N 8060 370 8420 370 {lab=hold}
N 8420 370 8780 370 {lab=hold}
N 8780 370 8790 370 {lab=hold}
N 2620 390 2970 390 {lab=tap}
N 2970 390 3000 390 {lab=tap}
N 3000 390 3380 390 {lab=tap}
N 3260 410 5800 410 {lab=expired}
N 5800 410 6260 410 {lab=expired}
N 6260 410 6610 410 {lab=expired}
N 6610 410 6620 410 {lab=expired}
N 6620 410 7220 410 {lab=expired}
N 7220 410 7240 410 {lab=expired}
N 3620 430 3740 430 {lab=sense}
N 3740 430 3750 430 {lab=sense}
N 3750 430 3980 430 {lab=sense}
N 4100 450 4110 450 {lab=above}
N 4110 450 4440 450 {lab=above}
N 4440 450 4820 450 {lab=above}
N 4820 450 5180 450 {lab=above}
N 5180 450 5420 450 {lab=above}
N 5530 470 5540 470 {lab=expired_n}
N 5540 470 5880 470 {lab=expired_n}
N 5880 470 5890 470 {lab=expired_n}
N 5890 470 6250 470 {lab=expired_n}
N 6250 470 6500 470 {lab=expired_n}
N 6500 470 6520 470 {lab=expired_n}
N 6970 490 7310 490 {lab=blank_1}
N 6980 510 7340 510 {lab=blank}
N 7340 510 7350 510 {lab=blank}
N 7350 510 7660 510 {lab=blank}
N 7660 510 7940 510 {lab=blank}
N 7940 510 7960 510 {lab=blank}
N 7960 510 9020 510 {lab=blank}
N 9020 510 9040 510 {lab=blank}
N 8050 530 8390 530 {lab=hold_1}
N 8430 550 8750 550 {lab=hold_2}
C {devices/iopin.sym} -260 130 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 150 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -260 170 0 0 {name=p3 lab=IBN}
C {devices/ipin.sym} -260 190 0 0 {name=p4 lab=START_UP}
C {devices/ipin.sym} -260 210 0 0 {name=p5 lab=START_DOWN}
C {devices/ipin.sym} -260 230 0 0 {name=p6 lab=START_N}
C {devices/opin.sym} -260 250 0 0 {name=p7 lab=ARMED}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 680 0 0 {name=MNBD
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MPBD
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 680 0 0 {name=MNBM
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MPBC
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPBR
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=MPBT
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPSW
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1520 680 0 0 {name=CT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 680 0 0 {name=MNDU
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 680 0 0 {name=MNDD
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2580 680 0 0 {name=R1 w=0.5e-6 l=1122e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2940 680 0 0 {name=R2 w=0.5e-6 l=120e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 680 0 0 {name=MNHY
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=CTAP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 0 0 0 {name=MP1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 680 0 0 {name=MN3
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 0 0 0 {name=MP2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 680 0 0 {name=MN4
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4380 680 0 0 {name=CAB model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 680 0 0 {name=MNFU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 680 0 0 {name=MNFD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 0 0 0 {name=MPO1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 680 0 0 {name=MNO1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5840 0 0 0 {name=MPKO
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5840 680 0 0 {name=COB model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 0 0 0 {name=MPFO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 6560 0 0 0 {name=MPO2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6560 680 0 0 {name=MNO2
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6200 680 0 0 {name=CEX model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6920 0 0 0 {name=MPB1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6920 680 0 0 {name=MNB1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 7280 0 0 0 {name=MPB2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 680 0 0 {name=MNB2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 7620 680 0 0 {name=CPO model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 0 0 0 {name=MPT1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8000 680 0 0 {name=MNT1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 8360 0 0 0 {name=MPT2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8360 680 0 0 {name=MNT2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 8720 0 0 0 {name=MPT3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 8720 680 0 0 {name=MNT3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 9080 0 0 0 {name=MPA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 9080 680 0 0 {name=MNA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 40 270 0 0 {name=l1 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 490 290 0 0 {name=l2 sig_type=std_logic lab=charge}
C {devices/lab_wire.sym} 850 310 0 0 {name=l3 sig_type=std_logic lab=reference}
C {devices/lab_wire.sym} 1210 330 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1580 350 0 0 {name=l5 sig_type=std_logic lab=timer}
C {devices/lab_wire.sym} 1480 370 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 2620 390 0 0 {name=l7 sig_type=std_logic lab=tap}
C {devices/lab_wire.sym} 3260 410 0 0 {name=l8 sig_type=std_logic lab=expired}
C {devices/lab_wire.sym} 3620 430 0 0 {name=l9 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 4100 450 0 0 {name=l10 sig_type=std_logic lab=above}
C {devices/lab_wire.sym} 5530 470 0 0 {name=l11 sig_type=std_logic lab=expired_n}
C {devices/lab_wire.sym} 6970 490 0 0 {name=l12 sig_type=std_logic lab=blank_1}
C {devices/lab_wire.sym} 6980 510 0 0 {name=l13 sig_type=std_logic lab=blank}
C {devices/lab_wire.sym} 8050 530 0 0 {name=l14 sig_type=std_logic lab=hold_1}
C {devices/lab_wire.sym} 8430 550 0 0 {name=l15 sig_type=std_logic lab=hold_2}
T {IBN diode, 1 uA, long for matching} 40 790 0 0 0.15 0.15 {}
T {PMOS diode, 0.5 uA} 40 -144 0 0 0.15 0.15 {}
T {half of IBN into the PMOS diode} 400 838 0 0 0.15 0.15 {}
T {0.25 uA ramp current} 400 -120 0 0 0.15 0.15 {}
T {0.5 uA into the reference} 760 -144 0 0 0.15 0.15 {}
T {0.5 uA pair tail} 1120 -168 0 0 0.15 0.15 {}
T {stops the ramp while armed} 1480 -120 0 0 0.15 0.15 {}
T {0.30 pF, 0.5 V in 600 ns at 0.25 uA} 1480 814 0 0 0.15 0.15 {}
T {empties 0.3 pF within the grant} 1840 838 0 0 0.15 0.15 {}
T {empties 0.3 pF within the grant} 2200 790 0 0 0.15 0.15 {}
T {rppd 1.12 mm: reference set by RC with CT} 2540 814 0 0 0.15 0.15 {}
T {rppd 0.12 mm, 10 % hysteresis step} 2900 838 0 0 0.15 0.15 {}
T {lowers the reference once expired} 3280 790 0 0 0.15 0.15 {}
T {80 fF: the hysteresis step settles in about 5 ns} 2900 -144 0 0 0.15 0.15 {}
T {W/L 4/2: pair on the ramp} 3640 -168 0 0 0.15 0.15 {}
T {mirror diode} 3640 790 0 0 0.15 0.15 {}
T {W/L 4/2: pair on the reference} 4000 -144 0 0 0.15 0.15 {}
T {mirror output} 4000 838 0 0 0.15 0.15 {}
T {80 fF: the pair output swings with real capacitance} 4340 790 0 0 0.15 0.15 {}
T {clears the pair output in the grant} 4720 814 0 0 0.15 0.15 {}
T {clears the pair output in the grant} 5080 838 0 0 0.15 0.15 {}
T {0.25 uA load, no crowbar while armed} 5440 -120 0 0 0.15 0.15 {}
T {threshold near 0.8 V on the pair output} 5440 814 0 0 0.15 0.15 {}
T {keeper, holds the idle level without bias} 5800 -168 0 0 0.15 0.15 {}
T {holds expired_n up on the supply ramp} 5800 790 0 0 0.15 0.15 {}
T {clears expired in the grant} 6160 -144 0 0 0.15 0.15 {}
T {lifts expired and its 80 fF in about 2 ns} 6520 -168 0 0 0.15 0.15 {}
T {expired falls in the grant, off the flip path} 6520 790 0 0 0.15 0.15 {}
T {80 fF: expired closes both loops at ns, not ps} 6160 814 0 0 0.15 0.15 {}
T {series pull-up, lifts blank against CPO} 6880 -168 0 0 0.15 0.15 {}
T {empties blank and CPO in about 2 ns} 6880 790 0 0 0.15 0.15 {}
T {series pull-up} 7240 -144 0 0 0.15 0.15 {}
T {sets the latch on expiry} 7240 838 0 0 0.15 0.15 {}
T {power-on: blank follows the supply ramp} 7580 790 0 0 0.15 0.15 {}
T {three series P at 4u} 7960 -144 0 0 0.15 0.15 {}
T {hold carries only gates} 7960 838 0 0 0.15 0.15 {}
T {three series P at 4u} 8320 -120 0 0 0.15 0.15 {}
T {clears the latch on a grant} 8320 814 0 0 0.15 0.15 {}
T {three series P at 4u} 8680 -168 0 0 0.15 0.15 {}
T {clears the latch on a grant} 8680 790 0 0 0.15 0.15 {}
T {drives both arbiter enables} 9040 -144 0 0 0.15 0.15 {}
T {falls only once blank is up} 9040 838 0 0 0.15 0.15 {}
T {Bias from IBN} 20 -230 0 0 0.3 0.3 {}
T {Ramp} 1460 -230 0 0 0.3 0.3 {}
T {Reference with hysteresis} 2520 -230 0 0 0.3 0.3 {}
T {Pair} 3620 -230 0 0 0.3 0.3 {}
T {Level shift to logic} 5420 -230 0 0 0.3 0.3 {}
T {Latch} 6860 -230 0 0 0.3 0.3 {}
