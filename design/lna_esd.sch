v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input ESD protection} -700 -560 0 0 0.5 0.5 {}
C {iopin.sym} -700 -60 0 1 {name=p1 lab=rf_p}
C {iopin.sym} 2000 -60 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -700 -320 0 1 {name=p3 lab=vcc}
C {iopin.sym} -700 200 0 1 {name=p4 lab=vss}
C {iopin.sym} -700 320 0 1 {name=p5 lab=vss_rf}
N -700 -320 1800 -320 {lab=vcc}
N -700 200 1910 200 {lab=vss}
N -700 320 1600 320 {lab=vss_rf}
T {Pad diodes} -620 -460 0 0 0.3 0.3 {}
T {default 2 kV areas, about 50 fF per pad} -620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} -500 -170 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
N -500 -200 -500 -320 {lab=vcc}
N -500 -140 -500 -60 {lab=rf_p}
N -530 -170 -610 -170 {lab=vss}
N -610 -170 -610 200 {lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} -500 50 0 1 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
N -500 20 -500 -60 {lab=rf_p}
N -500 80 -500 200 {lab=vss}
N -470 50 -390 50 {lab=vcc}
N -390 50 -390 -320 {lab=vcc}
N -700 -60 -500 -60 {lab=rf_p}
T {RC trigger} -260 -460 0 0 0.3 0.3 {}
T {100 kohm x 9.6 pF, about 1 us} -260 -420 0 0 0.2 0.2 {}
T {R1: 10 segments of 19 um} -260 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
N -200 -230 -200 -320 {lab=vcc}
N -200 -170 -200 -60 {lab=trig}
C {sg13g2_pr/cap_cmim.sym} -200 60 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
N -200 30 -200 -60 {lab=trig}
N -200 90 -200 200 {lab=vss}
N -200 -60 40 -60 {lab=trig}
C {lab_wire.sym} -80 -60 0 0 {name=l1 lab=trig}
T {Gate driver} 20 -460 0 0 0.3 0.3 {}
T {one stage, so the clamp is on while trig lags vcc} 20 -420 0 0 0.2 0.2 {}
T {M1: 200 um, clamp gate within 0.25 V of vcc in a 1.3 A pulse} 20 -395 0 0 0.2 0.2 {}
T {M2 holds the clamp off in normal operation} 20 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -170 0 0 {name=M1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 -200 80 -320 {lab=vcc}
N 80 -170 80 -200 {lab=vcc}
N 80 -140 80 -60 {lab=gate}
N 40 -170 40 50 {lab=trig}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 50 0 0 {name=M2 l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 20 80 -60 {lab=gate}
N 80 50 80 80 {lab=vss}
N 80 80 80 200 {lab=vss}
N 80 -60 280 -60 {lab=gate}
C {lab_wire.sym} 200 -60 0 0 {name=l2 lab=gate}
T {Rail clamp} 400 -460 0 0 0.3 0.3 {}
T {M3: 3000 um, 1.3 A HBM peak at under 3.5 V} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=M3 l=0.45u w=3000u ng=300 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 -90 320 -320 {lab=vcc}
N 320 -60 320 -30 {lab=vss}
N 320 -30 320 200 {lab=vss}
T {Ground pair} 490 370 0 0 0.3 0.3 {}
T {Four diodevdd_2kv with m=4 (D6), PAD on vss_rf and VDD on vss, hold a 1.3 A zap to about 1.7 V across the grounds} 490 410 0 0 0.2 0.2 {}
T {D5 conducts with vss_rf below vss through the n-well diode of a diodevdd_2kv with PAD and VDD on vss_rf. Every substrate pin stays on vss} 490 435 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 700 260 2 0 {name=D5 model=diodevdd_2kv m=1 spiceprefix=X}
N 700 230 660 230 {lab=vss_rf}
N 660 230 660 320 {lab=vss_rf}
N 700 290 700 320 {lab=vss_rf}
N 730 260 730 200 {lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 520 260 0 0 {name=D6 model=diodevdd_2kv m=4 spiceprefix=X}
N 520 230 520 200 {lab=vss}
N 520 290 520 320 {lab=vss_rf}
N 490 260 490 200 {lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 820 260 0 0 {name=D6_1 model=diodevdd_2kv m=4 spiceprefix=X}
N 820 230 820 200 {lab=vss}
N 820 290 820 320 {lab=vss_rf}
N 790 260 790 200 {lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1120 260 0 0 {name=D6_2 model=diodevdd_2kv m=4 spiceprefix=X}
N 1120 230 1120 200 {lab=vss}
N 1120 290 1120 320 {lab=vss_rf}
N 1090 260 1090 200 {lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 1420 260 0 0 {name=D6_3 model=diodevdd_2kv m=4 spiceprefix=X}
N 1420 230 1420 200 {lab=vss}
N 1420 290 1420 320 {lab=vss_rf}
N 1390 260 1390 200 {lab=vss}
T {Pad diodes} 1640 -460 0 0 0.3 0.3 {}
T {D1 and D3 to vcc, D2 and D4 from vss} 1640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 1800 -170 0 1 {name=D3 model=diodevdd_2kv m=1 spiceprefix=X}
N 1800 -200 1800 -320 {lab=vcc}
N 1800 -140 1800 -60 {lab=rf_n}
N 1830 -170 1910 -170 {lab=vss}
N 1910 -170 1910 200 {lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1800 50 0 0 {name=D4 model=diodevss_2kv m=1 spiceprefix=X}
N 1800 20 1800 -60 {lab=rf_n}
N 1800 80 1800 200 {lab=vss}
N 1770 50 1690 50 {lab=vcc}
N 1690 50 1690 -320 {lab=vcc}
N 1800 -60 2000 -60 {lab=rf_n}
T {Ground damping} 1640 370 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R2 model=rppd spiceprefix=X w=20e-6 l=1.3e-6 m=1 b=0 body=vss}
N 1600 230 1600 200 {lab=vss}
N 1600 290 1600 320 {lab=vss_rf}
T {R2: 20 ohm across the pair. Alone, the pair's 0.5 pF turns the emitters' common return capacitive near 10 GHz} 490 480 0 0 0.2 0.2 {}
