v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input ESD protection} -400 -380 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -400 -200 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -150 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=vss_rf}
T {Pad diodes} -40 -220 0 0 0.3 0.3 {}
T {default 2 kV areas, about 50 fF per pad} -40 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=rf_p}
C {lab_pin.sym} -30 -100 0 0 {name=l3 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 100 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=rf_p}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 200 -100 0 0 {name=D3 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 200 -70 0 0 {name=l8 lab=rf_n}
C {lab_pin.sym} 170 -100 0 0 {name=l9 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 200 100 0 0 {name=D4 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 170 100 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 200 70 0 0 {name=l11 lab=rf_n}
C {lab_pin.sym} 200 130 0 0 {name=l12 lab=vss}
T {RC trigger} 360 -220 0 0 0.3 0.3 {}
T {100 kohm x 9.6 pF, about 1 us} 360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 400 -70 0 0 {name=l14 lab=trig}
T {10 segments of 19 um} 430 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l15 lab=trig}
C {lab_pin.sym} 400 130 0 0 {name=l16 lab=vss}
T {Gate driver} 560 -220 0 0 0.3 0.3 {}
T {one stage, so the clamp is on while trig lags vcc} 560 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=trig}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vcc}
T {200 um: clamp gate within 0.25 V of vcc in a 1.3 A pulse} 650 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M2 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=gate}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=trig}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
T {holds the clamp off in normal operation} 650 90 0 0 0.2 0.2 {}
T {Rail clamp} 860 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M3 l=0.45u w=3000u ng=300 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
T {3000 um: 1.3 A HBM peak at under 3.5 V} 950 -10 0 0 0.2 0.2 {}
T {Ground pair} -40 220 0 0 0.3 0.3 {}
T {D6 in four places conducts with vss_rf above vss: diodevdd_2kv with PAD on vss_rf and VDD on vss, m=4 each. 16 units hold a 1.3 A zap to about 1.7 V across the grounds, so the drivers keep under 1.6 V of reverse Vbe. 24 units pulled the common-mode K below 1 at ss_hot} -40 240 0 0 0.2 0.2 {}
T {D5 conducts with vss_rf below vss through the n-well to substrate diode of a diodevdd_2kv whose PAD and VDD are both on vss_rf. It replaces four diodevss_2kv at a sixth of their capacitance. Every substrate pin stays on vss} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 300 0 0 {name=D5 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l30 lab=vss_rf}
C {lab_pin.sym} 0 330 0 0 {name=l31 lab=vss_rf}
C {lab_pin.sym} -30 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 200 300 0 0 {name=D6 model=diodevdd_2kv m=4 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 200 330 0 0 {name=l34 lab=vss_rf}
C {lab_pin.sym} 170 300 0 0 {name=l35 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 400 300 0 0 {name=D6_1 model=diodevdd_2kv m=4 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 400 330 0 0 {name=l44 lab=vss_rf}
C {lab_pin.sym} 370 300 0 0 {name=l45 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 600 300 0 0 {name=D6_2 model=diodevdd_2kv m=4 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 600 330 0 0 {name=l50 lab=vss_rf}
C {lab_pin.sym} 570 300 0 0 {name=l51 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 800 300 0 0 {name=D6_3 model=diodevdd_2kv m=4 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 330 0 0 {name=l56 lab=vss_rf}
C {lab_pin.sym} 770 300 0 0 {name=l57 lab=vss}
