v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator_hi.sch -- upper window comparator with lead input
============================================================} -260 -520 0 0 0.4 0.4 {}
T {Written by tools/schematics/comparator_hi.py, edit that file and run make schematics} -260 -430 0 0 0.25 0.25 {}
N 20 570 20 540 {lab=IBN}
N -20 600 -20 540 {lab=IBN}
N 240 600 240 540 {lab=IBN}
N 500 600 500 540 {lab=IBN}
N 3360 600 3360 540 {lab=IBN}
N 3620 600 3620 540 {lab=IBN}
N 4140 600 4140 540 {lab=IBN}
N 5440 600 5440 540 {lab=IBN}
N 6740 600 6740 540 {lab=IBN}
N 7000 600 7000 540 {lab=IBN}
N -260 540 -20 540 {lab=IBN}
N -20 540 20 540 {lab=IBN}
N 20 540 240 540 {lab=IBN}
N 240 540 500 540 {lab=IBN}
N 500 540 3360 540 {lab=IBN}
N 3360 540 3620 540 {lab=IBN}
N 3620 540 4140 540 {lab=IBN}
N 4140 540 5440 540 {lab=IBN}
N 5440 540 6740 540 {lab=IBN}
N 6740 540 7000 540 {lab=IBN}
N 20 630 20 720 {lab=VSSA}
N 20 600 40 600 {lab=VSSA}
N 40 600 40 720 {lab=VSSA}
N 280 630 280 720 {lab=VSSA}
N 280 600 300 600 {lab=VSSA}
N 300 600 300 720 {lab=VSSA}
N 540 630 540 720 {lab=VSSA}
N 540 600 560 600 {lab=VSSA}
N 560 600 560 720 {lab=VSSA}
N 800 400 820 400 {lab=VSSA}
N 820 400 820 720 {lab=VSSA}
N 1060 400 1080 400 {lab=VSSA}
N 1080 400 1080 720 {lab=VSSA}
N 1320 400 1340 400 {lab=VSSA}
N 1340 400 1340 720 {lab=VSSA}
N 1580 400 1600 400 {lab=VSSA}
N 1600 400 1600 720 {lab=VSSA}
N 1840 200 1860 200 {lab=VSSA}
N 1860 200 1860 720 {lab=VSSA}
N 2100 200 2120 200 {lab=VSSA}
N 2120 200 2120 720 {lab=VSSA}
N 2880 200 2900 200 {lab=VSSA}
N 2900 200 2900 720 {lab=VSSA}
N 3140 200 3160 200 {lab=VSSA}
N 3160 200 3160 720 {lab=VSSA}
N 3400 630 3400 720 {lab=VSSA}
N 3400 600 3420 600 {lab=VSSA}
N 3420 600 3420 720 {lab=VSSA}
N 3660 630 3660 720 {lab=VSSA}
N 3660 600 3680 600 {lab=VSSA}
N 3680 600 3680 720 {lab=VSSA}
N 4180 630 4180 720 {lab=VSSA}
N 4180 600 4200 600 {lab=VSSA}
N 4200 600 4200 720 {lab=VSSA}
N 4440 400 4460 400 {lab=VSSA}
N 4460 400 4460 720 {lab=VSSA}
N 4700 400 4720 400 {lab=VSSA}
N 4720 400 4720 720 {lab=VSSA}
N 5480 630 5480 720 {lab=VSSA}
N 5480 600 5500 600 {lab=VSSA}
N 5500 600 5500 720 {lab=VSSA}
N 5740 400 5760 400 {lab=VSSA}
N 5760 400 5760 720 {lab=VSSA}
N 6000 400 6020 400 {lab=VSSA}
N 6020 400 6020 720 {lab=VSSA}
N 6780 630 6780 720 {lab=VSSA}
N 6780 600 6800 600 {lab=VSSA}
N 6800 600 6800 720 {lab=VSSA}
N 7040 630 7040 720 {lab=VSSA}
N 7040 600 7060 600 {lab=VSSA}
N 7060 600 7060 720 {lab=VSSA}
N 7300 400 7320 400 {lab=VSSA}
N 7320 400 7320 720 {lab=VSSA}
N 7560 400 7580 400 {lab=VSSA}
N 7580 400 7580 720 {lab=VSSA}
N 7820 400 7840 400 {lab=VSSA}
N 7840 400 7840 720 {lab=VSSA}
N 8080 400 8100 400 {lab=VSSA}
N 8100 400 8100 720 {lab=VSSA}
N 8340 370 8340 720 {lab=VSSA}
N 8340 430 8340 720 {lab=VSSA}
N 8340 400 8360 400 {lab=VSSA}
N 8360 400 8360 720 {lab=VSSA}
N 8600 370 8600 720 {lab=VSSA}
N 8600 430 8600 720 {lab=VSSA}
N 8600 400 8620 400 {lab=VSSA}
N 8620 400 8620 720 {lab=VSSA}
N 9900 430 9900 720 {lab=VSSA}
N 9900 400 9920 400 {lab=VSSA}
N 9920 400 9920 720 {lab=VSSA}
N 10160 430 10160 720 {lab=VSSA}
N 10160 400 10180 400 {lab=VSSA}
N 10180 400 10180 720 {lab=VSSA}
N 10680 430 10680 720 {lab=VSSA}
N 10680 400 10700 400 {lab=VSSA}
N 10700 400 10700 720 {lab=VSSA}
N 11460 430 11460 720 {lab=VSSA}
N 11460 400 11480 400 {lab=VSSA}
N 11480 400 11480 720 {lab=VSSA}
N 11980 430 11980 720 {lab=VSSA}
N 11980 400 12000 400 {lab=VSSA}
N 12000 400 12000 720 {lab=VSSA}
N 12500 430 12500 720 {lab=VSSA}
N 12500 400 12520 400 {lab=VSSA}
N 12520 400 12520 720 {lab=VSSA}
N -260 720 20 720 {lab=VSSA}
N 20 720 40 720 {lab=VSSA}
N 40 720 280 720 {lab=VSSA}
N 280 720 300 720 {lab=VSSA}
N 300 720 540 720 {lab=VSSA}
N 540 720 560 720 {lab=VSSA}
N 560 720 820 720 {lab=VSSA}
N 820 720 1080 720 {lab=VSSA}
N 1080 720 1340 720 {lab=VSSA}
N 1340 720 1600 720 {lab=VSSA}
N 1600 720 1860 720 {lab=VSSA}
N 1860 720 2120 720 {lab=VSSA}
N 2120 720 2900 720 {lab=VSSA}
N 2900 720 3160 720 {lab=VSSA}
N 3160 720 3400 720 {lab=VSSA}
N 3400 720 3420 720 {lab=VSSA}
N 3420 720 3660 720 {lab=VSSA}
N 3660 720 3680 720 {lab=VSSA}
N 3680 720 4180 720 {lab=VSSA}
N 4180 720 4200 720 {lab=VSSA}
N 4200 720 4460 720 {lab=VSSA}
N 4460 720 4720 720 {lab=VSSA}
N 4720 720 5480 720 {lab=VSSA}
N 5480 720 5500 720 {lab=VSSA}
N 5500 720 5760 720 {lab=VSSA}
N 5760 720 6020 720 {lab=VSSA}
N 6020 720 6780 720 {lab=VSSA}
N 6780 720 6800 720 {lab=VSSA}
N 6800 720 7040 720 {lab=VSSA}
N 7040 720 7060 720 {lab=VSSA}
N 7060 720 7320 720 {lab=VSSA}
N 7320 720 7580 720 {lab=VSSA}
N 7580 720 7840 720 {lab=VSSA}
N 7840 720 8100 720 {lab=VSSA}
N 8100 720 8340 720 {lab=VSSA}
N 8340 720 8360 720 {lab=VSSA}
N 8360 720 8600 720 {lab=VSSA}
N 8600 720 8620 720 {lab=VSSA}
N 8620 720 9900 720 {lab=VSSA}
N 9900 720 9920 720 {lab=VSSA}
N 9920 720 10160 720 {lab=VSSA}
N 10160 720 10180 720 {lab=VSSA}
N 10180 720 10680 720 {lab=VSSA}
N 10680 720 10700 720 {lab=VSSA}
N 10700 720 11460 720 {lab=VSSA}
N 11460 720 11480 720 {lab=VSSA}
N 11480 720 11980 720 {lab=VSSA}
N 11980 720 12000 720 {lab=VSSA}
N 12000 720 12500 720 {lab=VSSA}
N 12500 720 12520 720 {lab=VSSA}
N 280 570 280 455 {lab=TAILA}
N 800 430 800 455 {lab=TAILA}
N 1060 430 1060 455 {lab=TAILA}
N 280 455 800 455 {lab=TAILA}
N 800 455 1060 455 {lab=TAILA}
N 540 570 540 475 {lab=TAILB}
N 1320 430 1320 475 {lab=TAILB}
N 1580 430 1580 475 {lab=TAILB}
N 540 475 1320 475 {lab=TAILB}
N 1320 475 1580 475 {lab=TAILB}
N 800 370 800 255 {lab=XL}
N 1320 370 1320 255 {lab=XL}
N 1840 230 1840 255 {lab=XL}
N 800 255 1320 255 {lab=XL}
N 1320 255 1840 255 {lab=XL}
N 760 400 760 355 {lab=VO}
N -260 355 760 355 {lab=VO}
N 1060 370 1060 275 {lab=XR}
N 1580 370 1580 275 {lab=XR}
N 2100 230 2100 275 {lab=XR}
N 1060 275 1580 275 {lab=XR}
N 1580 275 2100 275 {lab=XR}
N 1020 400 1020 345 {lab=VRP}
N -260 345 1020 345 {lab=VRP}
N 1280 400 1280 325 {lab=VB}
N -260 325 1280 325 {lab=VB}
N 1540 400 1540 305 {lab=IN}
N -260 305 1540 305 {lab=IN}
N 1840 170 1840 60 {lab=P1L}
N 2340 30 2340 60 {lab=P1L}
N 2880 170 2880 60 {lab=P1L}
N 4660 400 4660 60 {lab=P1L}
N 1840 60 2340 60 {lab=P1L}
N 2340 60 2880 60 {lab=P1L}
N 2880 60 4660 60 {lab=P1L}
N 1800 200 1800 -120 {lab=VDDA}
N 2060 200 2060 -120 {lab=VDDA}
N 2340 -30 2340 -120 {lab=VDDA}
N 2600 -30 2600 -120 {lab=VDDA}
N 2840 200 2840 -120 {lab=VDDA}
N 3100 200 3100 -120 {lab=VDDA}
N 4960 -30 4960 -120 {lab=VDDA}
N 4960 0 4980 0 {lab=VDDA}
N 4980 0 4980 -120 {lab=VDDA}
N 5220 -30 5220 -120 {lab=VDDA}
N 5220 0 5240 0 {lab=VDDA}
N 5240 0 5240 -120 {lab=VDDA}
N 6260 -30 6260 -120 {lab=VDDA}
N 6260 0 6280 0 {lab=VDDA}
N 6280 0 6280 -120 {lab=VDDA}
N 6520 -30 6520 -120 {lab=VDDA}
N 6520 0 6540 0 {lab=VDDA}
N 6540 0 6540 -120 {lab=VDDA}
N 8860 -30 8860 -120 {lab=VDDA}
N 8860 0 8880 0 {lab=VDDA}
N 8880 0 8880 -120 {lab=VDDA}
N 9120 -30 9120 -120 {lab=VDDA}
N 9120 0 9140 0 {lab=VDDA}
N 9140 0 9140 -120 {lab=VDDA}
N 9380 -30 9380 -120 {lab=VDDA}
N 9380 0 9400 0 {lab=VDDA}
N 9400 0 9400 -120 {lab=VDDA}
N 9640 -30 9640 -120 {lab=VDDA}
N 9640 0 9660 0 {lab=VDDA}
N 9660 0 9660 -120 {lab=VDDA}
N 10420 -30 10420 -120 {lab=VDDA}
N 10420 0 10440 0 {lab=VDDA}
N 10440 0 10440 -120 {lab=VDDA}
N 11200 -30 11200 -120 {lab=VDDA}
N 11200 0 11220 0 {lab=VDDA}
N 11220 0 11220 -120 {lab=VDDA}
N 11720 -30 11720 -120 {lab=VDDA}
N 11720 0 11740 0 {lab=VDDA}
N 11740 0 11740 -120 {lab=VDDA}
N 12240 -30 12240 -120 {lab=VDDA}
N 12240 0 12260 0 {lab=VDDA}
N 12260 0 12260 -120 {lab=VDDA}
N -260 -120 1800 -120 {lab=VDDA}
N 1800 -120 2060 -120 {lab=VDDA}
N 2060 -120 2340 -120 {lab=VDDA}
N 2340 -120 2600 -120 {lab=VDDA}
N 2600 -120 2840 -120 {lab=VDDA}
N 2840 -120 3100 -120 {lab=VDDA}
N 3100 -120 4960 -120 {lab=VDDA}
N 4960 -120 4980 -120 {lab=VDDA}
N 4980 -120 5220 -120 {lab=VDDA}
N 5220 -120 5240 -120 {lab=VDDA}
N 5240 -120 6260 -120 {lab=VDDA}
N 6260 -120 6280 -120 {lab=VDDA}
N 6280 -120 6520 -120 {lab=VDDA}
N 6520 -120 6540 -120 {lab=VDDA}
N 6540 -120 8860 -120 {lab=VDDA}
N 8860 -120 8880 -120 {lab=VDDA}
N 8880 -120 9120 -120 {lab=VDDA}
N 9120 -120 9140 -120 {lab=VDDA}
N 9140 -120 9380 -120 {lab=VDDA}
N 9380 -120 9400 -120 {lab=VDDA}
N 9400 -120 9640 -120 {lab=VDDA}
N 9640 -120 9660 -120 {lab=VDDA}
N 9660 -120 10420 -120 {lab=VDDA}
N 10420 -120 10440 -120 {lab=VDDA}
N 10440 -120 11200 -120 {lab=VDDA}
N 11200 -120 11220 -120 {lab=VDDA}
N 11220 -120 11720 -120 {lab=VDDA}
N 11720 -120 11740 -120 {lab=VDDA}
N 11740 -120 12240 -120 {lab=VDDA}
N 12240 -120 12260 -120 {lab=VDDA}
N 2100 170 2100 80 {lab=P1R}
N 2600 30 2600 80 {lab=P1R}
N 3140 170 3140 80 {lab=P1R}
N 4400 400 4400 80 {lab=P1R}
N 2100 80 2600 80 {lab=P1R}
N 2600 80 3140 80 {lab=P1R}
N 3140 80 4400 80 {lab=P1R}
N 2880 230 2880 295 {lab=SL}
N 3400 570 3400 295 {lab=SL}
N 2880 295 3400 295 {lab=SL}
N 3140 230 3140 315 {lab=SR}
N 3660 570 3660 315 {lab=SR}
N 3900 370 3900 315 {lab=SR}
N 3140 315 3660 315 {lab=SR}
N 3660 315 3900 315 {lab=SR}
N 3900 430 3900 520 {lab=LEAD}
N -260 520 3900 520 {lab=LEAD}
N 4180 570 4180 495 {lab=TAIL2}
N 4440 430 4440 495 {lab=TAIL2}
N 4700 430 4700 495 {lab=TAIL2}
N 4180 495 4440 495 {lab=TAIL2}
N 4440 495 4700 495 {lab=TAIL2}
N 4440 370 4440 100 {lab=P2L}
N 4960 30 4960 100 {lab=P2L}
N 4920 0 4920 100 {lab=P2L}
N 5960 400 5960 100 {lab=P2L}
N 4440 100 4920 100 {lab=P2L}
N 4920 100 4960 100 {lab=P2L}
N 4960 100 5960 100 {lab=P2L}
N 4700 370 4700 120 {lab=P2R}
N 5220 30 5220 120 {lab=P2R}
N 5180 0 5180 120 {lab=P2R}
N 5700 400 5700 120 {lab=P2R}
N 4700 120 5180 120 {lab=P2R}
N 5180 120 5220 120 {lab=P2R}
N 5220 120 5700 120 {lab=P2R}
N 5480 570 5480 455 {lab=TAIL3}
N 5740 430 5740 455 {lab=TAIL3}
N 6000 430 6000 455 {lab=TAIL3}
N 5480 455 5740 455 {lab=TAIL3}
N 5740 455 6000 455 {lab=TAIL3}
N 5740 370 5740 140 {lab=P3L}
N 6260 30 6260 140 {lab=P3L}
N 6220 0 6220 140 {lab=P3L}
N 7520 400 7520 140 {lab=P3L}
N 5740 140 6220 140 {lab=P3L}
N 6220 140 6260 140 {lab=P3L}
N 6260 140 7520 140 {lab=P3L}
N 6000 370 6000 160 {lab=P3R}
N 6520 30 6520 160 {lab=P3R}
N 6480 0 6480 160 {lab=P3R}
N 7260 400 7260 160 {lab=P3R}
N 6000 160 6480 160 {lab=P3R}
N 6480 160 6520 160 {lab=P3R}
N 6520 160 7260 160 {lab=P3R}
N 6780 570 6780 475 {lab=TAIL4}
N 7300 430 7300 475 {lab=TAIL4}
N 7560 430 7560 475 {lab=TAIL4}
N 6780 475 7300 475 {lab=TAIL4}
N 7300 475 7560 475 {lab=TAIL4}
N 7040 570 7040 495 {lab=TAILX}
N 7820 430 7820 495 {lab=TAILX}
N 8080 430 8080 495 {lab=TAILX}
N 7040 495 7820 495 {lab=TAILX}
N 7820 495 8080 495 {lab=TAILX}
N 7300 370 7300 45 {lab=P4L}
N 7820 370 7820 45 {lab=P4L}
N 8040 400 8040 45 {lab=P4L}
N 8300 400 8300 45 {lab=P4L}
N 8860 30 8860 45 {lab=P4L}
N 8820 0 8820 45 {lab=P4L}
N 9340 0 9340 45 {lab=P4L}
N 7300 45 7820 45 {lab=P4L}
N 7820 45 8040 45 {lab=P4L}
N 8040 45 8300 45 {lab=P4L}
N 8300 45 8820 45 {lab=P4L}
N 8820 45 8860 45 {lab=P4L}
N 8860 45 9340 45 {lab=P4L}
N 7560 370 7560 65 {lab=P4R}
N 7780 400 7780 65 {lab=P4R}
N 8080 370 8080 65 {lab=P4R}
N 8560 400 8560 65 {lab=P4R}
N 9120 30 9120 65 {lab=P4R}
N 9080 0 9080 65 {lab=P4R}
N 9600 0 9600 65 {lab=P4R}
N 7560 65 7780 65 {lab=P4R}
N 7780 65 8080 65 {lab=P4R}
N 8080 65 8560 65 {lab=P4R}
N 8560 65 9080 65 {lab=P4R}
N 9080 65 9120 65 {lab=P4R}
N 9120 65 9600 65 {lab=P4R}
N 9380 30 9380 85 {lab=SUM}
N 10160 370 10160 85 {lab=SUM}
N 10380 0 10380 85 {lab=SUM}
N 10640 400 10640 85 {lab=SUM}
N 10920 75 10920 85 {lab=SUM}
N 9380 85 10160 85 {lab=SUM}
N 10160 85 10380 85 {lab=SUM}
N 10380 85 10640 85 {lab=SUM}
N 10640 85 10920 85 {lab=SUM}
N 9640 30 9640 105 {lab=MIR}
N 9900 370 9900 105 {lab=MIR}
N 9860 400 9860 105 {lab=MIR}
N 10120 400 10120 105 {lab=MIR}
N 9640 105 9860 105 {lab=MIR}
N 9860 105 9900 105 {lab=MIR}
N 9900 105 10120 105 {lab=MIR}
N 10420 30 10420 125 {lab=BUF1}
N 10680 370 10680 125 {lab=BUF1}
N 10920 135 10920 125 {lab=BUF1}
N 11160 0 11160 125 {lab=BUF1}
N 11420 400 11420 125 {lab=BUF1}
N 10420 125 10680 125 {lab=BUF1}
N 10680 125 10920 125 {lab=BUF1}
N 10920 125 11160 125 {lab=BUF1}
N 11160 125 11420 125 {lab=BUF1}
N 11200 30 11200 145 {lab=BUF2}
N 11460 370 11460 145 {lab=BUF2}
N 11680 0 11680 145 {lab=BUF2}
N 11940 400 11940 145 {lab=BUF2}
N 11200 145 11460 145 {lab=BUF2}
N 11460 145 11680 145 {lab=BUF2}
N 11680 145 11940 145 {lab=BUF2}
N 11720 30 11720 165 {lab=BUF3}
N 11980 370 11980 165 {lab=BUF3}
N 12200 0 12200 165 {lab=BUF3}
N 12460 400 12460 165 {lab=BUF3}
N 11720 165 11980 165 {lab=BUF3}
N 11980 165 12200 165 {lab=BUF3}
N 12200 165 12460 165 {lab=BUF3}
N 12240 30 12240 35 {lab=OUT}
N 12500 370 12500 35 {lab=OUT}
N 12240 35 12500 35 {lab=OUT}
N 12500 35 12600 35 {lab=OUT}
C {devices/iopin.sym} -260 -120 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -260 720 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -260 355 0 0 {name=p3 lab=VO}
C {devices/ipin.sym} -260 305 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -260 345 0 0 {name=p5 lab=VRP}
C {devices/ipin.sym} -260 325 0 0 {name=p6 lab=VB}
C {devices/ipin.sym} -260 540 0 0 {name=p7 lab=IBN}
C {devices/ipin.sym} -260 520 0 0 {name=p8 lab=LEAD}
C {devices/opin.sym} 12600 35 0 0 {name=p9 lab=OUT}
C {devices/lab_wire.sym} 10420 125 0 0 {name=l1 sig_type=std_logic lab=BUF1}
C {devices/lab_wire.sym} 11200 145 0 0 {name=l2 sig_type=std_logic lab=BUF2}
C {devices/lab_wire.sym} 11720 165 0 0 {name=l3 sig_type=std_logic lab=BUF3}
C {devices/lab_wire.sym} 9640 105 0 0 {name=l4 sig_type=std_logic lab=MIR}
C {devices/lab_wire.sym} 1840 60 0 0 {name=l5 sig_type=std_logic lab=P1L}
C {devices/lab_wire.sym} 2100 80 0 0 {name=l6 sig_type=std_logic lab=P1R}
C {devices/lab_wire.sym} 4440 100 0 0 {name=l7 sig_type=std_logic lab=P2L}
C {devices/lab_wire.sym} 4700 120 0 0 {name=l8 sig_type=std_logic lab=P2R}
C {devices/lab_wire.sym} 5740 140 0 0 {name=l9 sig_type=std_logic lab=P3L}
C {devices/lab_wire.sym} 6000 160 0 0 {name=l10 sig_type=std_logic lab=P3R}
C {devices/lab_wire.sym} 7300 45 0 0 {name=l11 sig_type=std_logic lab=P4L}
C {devices/lab_wire.sym} 7560 65 0 0 {name=l12 sig_type=std_logic lab=P4R}
C {devices/lab_wire.sym} 2880 295 0 0 {name=l13 sig_type=std_logic lab=SL}
C {devices/lab_wire.sym} 3140 315 0 0 {name=l14 sig_type=std_logic lab=SR}
C {devices/lab_wire.sym} 9380 85 0 0 {name=l15 sig_type=std_logic lab=SUM}
C {devices/lab_wire.sym} 4180 495 0 0 {name=l16 sig_type=std_logic lab=TAIL2}
C {devices/lab_wire.sym} 5480 455 0 0 {name=l17 sig_type=std_logic lab=TAIL3}
C {devices/lab_wire.sym} 6780 475 0 0 {name=l18 sig_type=std_logic lab=TAIL4}
C {devices/lab_wire.sym} 280 455 0 0 {name=l19 sig_type=std_logic lab=TAILA}
C {devices/lab_wire.sym} 540 475 0 0 {name=l20 sig_type=std_logic lab=TAILB}
C {devices/lab_wire.sym} 7040 495 0 0 {name=l21 sig_type=std_logic lab=TAILX}
C {devices/lab_wire.sym} 800 255 0 0 {name=l22 sig_type=std_logic lab=XL}
C {devices/lab_wire.sym} 1060 275 0 0 {name=l23 sig_type=std_logic lab=XR}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MBIAS
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 8/8: 2 uA diode,
long L for the mirrors} 45 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MTAILA
l=8u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 20/8: 5 uA,
53 uS a device} 305 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MTAILB
l=8u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 20/8:
matches MTAILA} 565 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MVO
l=2.5u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 40/2.5, 2 fingers:
100 um2 for the offset} 825 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MVRP
l=2.5u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 40/2.5:
matches MVO} 1085 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MVB
l=2.5u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 40/2.5:
matches MVO} 1345 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=MIN
l=2.5u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 40/2.5:
matches MVO} 1605 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=MCASL
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 2/0.5: small
drain on P1L} 1865 238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 200 0 0 {name=MCASR
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 2/0.5:
matches MCASL} 2125 238 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=RLOADL
w=0.5u
l=124u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1
}
T {0.5/124: 64 kOhm,
A1 = 3.4} 2385 38 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RLOADR
w=0.5u
l=124u
model=rppd
body=VSSA
spiceprefix=X
b=0
m=1
}
T {0.5/124:
matches RLOADL} 2645 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 200 0 0 {name=MLEADL
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 1/0.5: balances
MLEADR, no capacitor} 2905 238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 200 0 0 {name=MLEADR
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 1/0.5: common
gate, 17 uS} 3165 238 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 600 0 0 {name=MSINKL
l=8u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 3/8: 0.73 uA,
24 um2 for matching} 3425 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 600 0 0 {name=MSINKR
l=8u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 3/8:
matches MSINKL} 3685 638 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3900 400 0 0 {name=CLEAD
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X
}
T {14 x 14 um: 0.30 pF, 5.4 ns
advance, bottom plate on LEAD} 3945 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 600 0 0 {name=MTAIL2
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 16/8: 4 uA,
2 uA a side} 4205 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 400 0 0 {name=MPAIR2L
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 4/1: 4 um2,
offset over A1} 4465 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 400 0 0 {name=MPAIR2R
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 4/1:
matches MPAIR2L} 4725 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4940 0 0 0 {name=MLOAD2L
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1/1: diode,
gain 2.9} 4985 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 0 0 0 {name=MLOAD2R
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1/1:
matches MLOAD2L} 5245 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 600 0 0 {name=MTAIL3
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 16/8: 4 uA,
2 uA a side} 5505 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5720 400 0 0 {name=MPAIR3L
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 2/0.5:
light on P2} 5765 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 400 0 0 {name=MPAIR3R
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 2/0.5:
matches MPAIR3L} 6025 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6240 0 0 0 {name=MLOAD3L
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 0.5/1: diode,
gain 4.7} 6285 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 0 0 0 {name=MLOAD3R
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 0.5/1:
matches MLOAD3L} 6545 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6760 600 0 0 {name=MTAIL4
l=8u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 16/8: 4 uA,
2 uA a side} 6805 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7020 600 0 0 {name=MTAILX
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 4/8: 1 uA,
weak cross-coupling} 7065 638 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7280 400 0 0 {name=MPAIR4L
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 2/0.5:
light on P3} 7325 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7540 400 0 0 {name=MPAIR4R
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 2/0.5:
matches MPAIR4L} 7585 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 400 0 0 {name=MCROSSL
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.5/0.5: loop
gain 0.5, no hysteresis} 7845 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8060 400 0 0 {name=MCROSSR
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.5/0.5:
matches MCROSSL} 8105 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8320 400 0 0 {name=MCAPL
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.6/1: 4 fF, makes
the clamped swing visible} 8365 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8580 400 0 0 {name=MCAPR
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.6/1:
matches MCAPL} 8625 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8840 0 0 0 {name=MCLAMPL
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1/0.5: diode
clamp, copy master} 8885 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 0 0 0 {name=MCLAMPR
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1/0.5:
matches MCLAMPL} 9145 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9360 0 0 0 {name=MUP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1/0.5: 1:1
copy of MCLAMPL} 9405 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9620 0 0 0 {name=MCOPY
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1/0.5: 1:1
copy of MCLAMPR} 9665 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9880 400 0 0 {name=MMIR
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.3/0.5:
small, light on SUM} 9925 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10140 400 0 0 {name=MDOWN
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.3/0.5:
matches MMIR} 10185 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10400 0 0 0 {name=MINV1P
l=3u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 0.6/3: long, about
7 uA at its threshold} 10445 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10660 400 0 0 {name=MINV1N
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.3/3:
matches MINV1P} 10705 438 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 10920 105 0 0 {name=RFB
w=0.5u
l=92u
model=rhigh
body=VSSA
spiceprefix=X
b=0
m=1
}
T {rhigh 0.5/92: 300 kOhm
feedback, bounds the gain} 10965 143 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11180 0 0 0 {name=MINV2P
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 0.6/0.45:
taper x2} 11225 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11440 400 0 0 {name=MINV2N
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.3/0.45:
half of MINV2P} 11485 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11700 0 0 0 {name=MINV3P
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 1.2/0.45:
taper x2} 11745 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11960 400 0 0 {name=MINV3N
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 0.6/0.45:
half of MINV3P} 12005 438 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12220 0 0 0 {name=MINV4P
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {W/L 3/0.45: 15 fF
latch input in 0.15 ns} 12265 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12480 400 0 0 {name=MINV4N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {W/L 1.5/0.45:
half of MINV4P} 12525 438 0 0 0.15 0.15 {}
T {Bias} -40 -260 0 0 0.4 0.4 {}
T {Differential-difference input pairs} 740 -260 0 0 0.4 0.4 {}
T {Cascodes, loads and lead input} 1780 -260 0 0 0.4 0.4 {}
T {Second stage} 4120 -260 0 0 0.4 0.4 {}
T {Third stage} 5420 -260 0 0 0.4 0.4 {}
T {Clamped stage with cross-coupled pair} 6720 -260 0 0 0.4 0.4 {}
T {Current comparison and output} 8800 -260 0 0 0.4 0.4 {}
