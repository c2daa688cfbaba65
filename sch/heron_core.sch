v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 heron_core.sch -- drawn integrator core: OTA, switch and bank
============================================================} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=IN}
C {devices/iopin.sym} -300 20 0 0 {name=p5 lab=VOUT}
C {devices/iopin.sym} -300 50 0 0 {name=p6 lab=IB_OTA}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=SH0}
C {devices/ipin.sym} -300 110 0 0 {name=p8 lab=SH0B}
C {devices/ipin.sym} -300 140 0 0 {name=p9 lab=SH1}
C {devices/ipin.sym} -300 170 0 0 {name=p10 lab=SH1B}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=SL0}
C {devices/ipin.sym} -300 230 0 0 {name=p12 lab=SL0B}
C {devices/ipin.sym} -300 260 0 0 {name=p13 lab=SL1}
C {devices/ipin.sym} -300 290 0 0 {name=p14 lab=SL1B}
C {sch/ota.sym} 300 0 0 0 {name=xota}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 200 10 0 0 {name=l3 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l5 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 400 -10 2 0 {name=l6 sig_type=std_logic lab=IB_OTA}
C {sch/hourglass_switch.sym} 300 400 0 0 {name=xswitch}
C {devices/lab_pin.sym} 200 320 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 200 340 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 200 360 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 200 380 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 200 400 0 0 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 200 420 0 0 {name=l12 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 200 440 0 0 {name=l13 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 200 460 0 0 {name=l14 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 200 480 0 0 {name=l15 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 400 320 2 0 {name=l16 sig_type=std_logic lab=SH0}
C {devices/lab_pin.sym} 400 340 2 0 {name=l17 sig_type=std_logic lab=SH0B}
C {devices/lab_pin.sym} 400 360 2 0 {name=l18 sig_type=std_logic lab=SH1}
C {devices/lab_pin.sym} 400 380 2 0 {name=l19 sig_type=std_logic lab=SH1B}
C {devices/lab_pin.sym} 400 400 2 0 {name=l20 sig_type=std_logic lab=SL0}
C {devices/lab_pin.sym} 400 420 2 0 {name=l21 sig_type=std_logic lab=SL0B}
C {devices/lab_pin.sym} 400 440 2 0 {name=l22 sig_type=std_logic lab=SL1}
C {devices/lab_pin.sym} 400 460 2 0 {name=l23 sig_type=std_logic lab=SL1B}
C {sch/capacitor_bank.sym} 800 400 0 0 {name=xbank}
C {devices/lab_pin.sym} 700 370 0 0 {name=l24 sig_type=std_logic lab=CHA}
C {devices/lab_pin.sym} 700 390 0 0 {name=l25 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 700 410 0 0 {name=l26 sig_type=std_logic lab=CLA}
C {devices/lab_pin.sym} 700 430 0 0 {name=l27 sig_type=std_logic lab=CLB}
C {devices/lab_pin.sym} 900 370 2 0 {name=l28 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 900 390 2 0 {name=l29 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 900 410 2 0 {name=l30 sig_type=std_logic lab=VSSA}
T {The OTA holds IN at VB. The switch reverses the flipped plates between IN and VOUT.} 0 -200 0 0 0.25 0.25 {}
