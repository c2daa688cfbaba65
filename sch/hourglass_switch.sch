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
Front-Ends for Biological Applications, section 4.4.3). Wells of the terminal-side and
middle-tie devices on the IN side sit on VB. Every plate-side well sits on VDDA.} 1000 -160 0 0 0.25 0.25 {}
T {High quad, phase 0} 0 150 0 0 0.4 0.4 {}
C {sch/tswitch.sym} 200 300 0 0 {name=xhai wn=30u wp=60u}
C {devices/lab_pin.sym} 120 240 0 0 {name=l1 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 120 280 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 320 0 0 {name=l3 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 120 360 0 0 {name=l4 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 280 240 2 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 280 280 2 0 {name=l6 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 320 2 0 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 360 2 0 {name=l8 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 140 420 0 0 0.15 0.15 {}
C {sch/tswitch.sym} 700 300 0 0 {name=xhbo wn=30u wp=60u}
C {devices/lab_pin.sym} 620 240 0 0 {name=l9 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 620 280 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 320 0 0 {name=l11 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 620 360 0 0 {name=l12 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 780 240 2 0 {name=l13 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 780 280 2 0 {name=l14 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 320 2 0 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 360 2 0 {name=l16 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 640 420 0 0 0.15 0.15 {}
T {High quad, phase 1} 0 470 0 0 0.4 0.4 {}
C {sch/tswitch.sym} 200 620 0 0 {name=xhao wn=30u wp=60u}
C {devices/lab_pin.sym} 120 560 0 0 {name=l17 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 120 600 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 640 0 0 {name=l19 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 120 680 0 0 {name=l20 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 280 560 2 0 {name=l21 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 280 600 2 0 {name=l22 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 640 2 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 680 2 0 {name=l24 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 140 740 0 0 0.15 0.15 {}
C {sch/tswitch.sym} 700 620 0 0 {name=xhbi wn=30u wp=60u}
C {devices/lab_pin.sym} 620 560 0 0 {name=l25 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 620 600 0 0 {name=l26 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 640 0 0 {name=l27 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 620 680 0 0 {name=l28 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 780 560 2 0 {name=l29 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 780 600 2 0 {name=l30 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 640 2 0 {name=l31 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 680 2 0 {name=l32 sig_type=std_logic lab=VSSA}
T {30/60 um: about 210 ohm a path at tt, 390 at slow} 640 740 0 0 0.15 0.15 {}
T {Low quad, phase 0} 0 790 0 0 0.4 0.4 {}
C {sch/tswitch.sym} 200 940 0 0 {name=xlai wn=1u wp=1u}
C {devices/lab_pin.sym} 120 880 0 0 {name=l33 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 120 920 0 0 {name=l34 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 960 0 0 {name=l35 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l36 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 280 880 2 0 {name=l37 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 280 920 2 0 {name=l38 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 960 2 0 {name=l39 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 1000 2 0 {name=l40 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.1 fF a plate} 140 1060 0 0 0.15 0.15 {}
T {plate well on VDDA, so a plate on VO never forward-biases it} 140 1080 0 0 0.15 0.15 {}
C {sch/tswitch.sym} 700 940 0 0 {name=xlbo wn=1u wp=1u}
C {devices/lab_pin.sym} 620 880 0 0 {name=l41 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 620 920 0 0 {name=l42 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 960 0 0 {name=l43 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l44 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 780 880 2 0 {name=l45 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 780 920 2 0 {name=l46 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 960 2 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 780 1000 2 0 {name=l48 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.1 fF a plate} 640 1060 0 0 0.15 0.15 {}
T {plate well on VDDA, so a plate on VO never forward-biases it} 640 1080 0 0 0.15 0.15 {}
T {Low quad, phase 1} 0 1110 0 0 0.4 0.4 {}
C {sch/tswitch.sym} 200 1260 0 0 {name=xlao wn=1u wp=1u}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l49 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 120 1240 0 0 {name=l50 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 1280 0 0 {name=l51 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l52 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 280 1200 2 0 {name=l53 sig_type=std_logic lab=VO}
C {devices/lab_pin.sym} 280 1240 2 0 {name=l54 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 1280 2 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 1320 2 0 {name=l56 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.1 fF a plate} 140 1380 0 0 0.15 0.15 {}
T {plate well on VDDA, so a plate on VO never forward-biases it} 140 1400 0 0 0.15 0.15 {}
C {sch/tswitch.sym} 700 1260 0 0 {name=xlbi wn=1u wp=1u}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l57 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 620 1240 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l59 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l60 sig_type=std_logic lab=SL1B}
C {devices/lab_pin.sym} 780 1200 2 0 {name=l61 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 780 1240 2 0 {name=l62 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 1280 2 0 {name=l63 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 1320 2 0 {name=l64 sig_type=std_logic lab=VSSA}
T {1 um, N=P: injection cancels, about 2.1 fF a plate} 640 1380 0 0 0.15 0.15 {}
T {plate well on VDDA, so a plate on VO never forward-biases it} 640 1400 0 0 0.15 0.15 {}
