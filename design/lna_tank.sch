v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=tank_p}
C {iopin.sym} -400 20 0 1 {name=p2 lab=tank_n}
C {iopin.sym} -400 280 0 1 {name=p3 lab=tc2}
C {iopin.sym} -400 240 0 1 {name=p4 lab=tc1}
C {iopin.sym} -400 200 0 1 {name=p5 lab=tc0}
C {iopin.sym} -400 -560 0 1 {name=p6 lab=vcc}
C {iopin.sym} -400 140 0 1 {name=p7 lab=vss}
T {lna_tank: fixed capacitors, load resistors, 3-bit bank (written by design/draw_cells.py)} -400 -680 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} -300 -500 0 0 {name=Rload_p model=rppd spiceprefix=X w=20e-6 l=4e-6 m=1 b=0 body=vss}
N -300 -530 -300 -560 {lab=vcc}
N -300 -470 -300 -440 {lab=tank_p}
C {sg13g2_pr/cap_cmim.sym} -200 -360 0 0 {name=Cfixed_p0 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -120 -360 0 0 {name=Cfixed_p1 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -40 -360 0 0 {name=Cfixed_p2 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 40 -360 0 0 {name=Cfixed_p3 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
N -200 -390 -200 -440 {lab=tank_p}
N -120 -390 -120 -440 {lab=tank_p}
N -40 -390 -40 -440 {lab=tank_p}
N 40 -390 40 -440 {lab=tank_p}
N -200 -330 -200 -290 {lab=vss}
N -120 -330 -120 -290 {lab=vss}
N -40 -330 -40 -290 {lab=vss}
N 40 -330 40 -290 {lab=vss}
N -200 -290 100 -290 {lab=vss}
N 100 -290 100 140 {lab=vss}
T {Cfixed_p0 to Cfixed_p3,} -220 -250 0 0 0.3 0.3 {}
T {Cfixed_n0 to Cfixed_n3:} -220 -215 0 0 0.3 0.3 {}
T {cap_cmim 21.13 x 21.13 um, fixed share} -220 -170 0 0 0.25 0.25 {}
T {of about 3.75 pF per side, with 0.25 nH} -220 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 80 0 0 {name=Cfixed_n0 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -120 80 0 0 {name=Cfixed_n1 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -40 80 0 0 {name=Cfixed_n2 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 40 80 0 0 {name=Cfixed_n3 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1 hide_texts=true}
N -200 50 -200 20 {lab=tank_n}
N -120 50 -120 20 {lab=tank_n}
N -40 50 -40 20 {lab=tank_n}
N 40 50 40 20 {lab=tank_n}
N -200 110 -200 140 {lab=vss}
N -120 110 -120 140 {lab=vss}
N -40 110 -40 140 {lab=vss}
N 40 110 40 140 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 -360 0 0 {name=Cbank0_p0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
N 280 -390 280 -440 {lab=tank_p}
N 280 -330 280 -290 {lab=sw0_p}
N 280 -290 360 -290 {lab=sw0_p}
C {sg13g2_pr/rppd.sym} 360 -245 0 0 {name=Rhold0_p model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss hide_texts=true}
N 360 -275 360 -290 {lab=sw0_p}
N 360 -215 360 -200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=Mbank0 model=sg13_lv_nmos spiceprefix=X w=24.3e-6 l=0.13e-6 ng=5 m=1 hide_texts=true}
T {Mbank0} 190 -245 0 0 0.25 0.25 {}
N 280 -230 280 -290 {lab=sw0_p}
N 280 -170 280 -110 {lab=sw0_n}
N 280 -200 360 -200 {lab=vss}
N 360 -200 400 -200 {lab=vss}
N 400 -200 400 140 {lab=vss}
C {lab_wire.sym} 340 -290 0 0 {name=n1 lab=sw0_p}
C {lab_wire.sym} 340 -110 0 0 {name=n2 lab=sw0_n}
C {sg13g2_pr/cap_cmim.sym} 280 -60 2 1 {name=Cbank0_n0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
N 280 -90 280 -110 {lab=sw0_n}
N 280 -30 280 20 {lab=tank_n}
N 280 -110 360 -110 {lab=sw0_n}
C {sg13g2_pr/rppd.sym} 360 -155 2 1 {name=Rhold0_n model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss hide_texts=true}
N 360 -125 360 -110 {lab=sw0_n}
N 360 -185 360 -200 {lab=vss}
N -400 200 220 200 {lab=tc0}
N 220 200 220 -200 {lab=tc0}
N 220 -200 240 -200 {lab=tc0}
T {bit 0: Cbank0_p0 and Cbank0_n0, cap_cmim 9 um square. Mbank0: sg13_lv_nmos 24.3 um in 5 fingers} 220 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 520 -360 0 0 {name=Cbank1_p0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 600 -360 0 0 {name=Cbank1_p1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
N 520 -390 520 -440 {lab=tank_p}
N 600 -390 600 -440 {lab=tank_p}
N 520 -330 520 -290 {lab=sw1_p}
N 600 -330 600 -290 {lab=sw1_p}
N 520 -290 680 -290 {lab=sw1_p}
C {sg13g2_pr/rppd.sym} 680 -245 0 0 {name=Rhold1_p model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss hide_texts=true}
N 680 -275 680 -290 {lab=sw1_p}
N 680 -215 680 -200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=Mbank1 model=sg13_lv_nmos spiceprefix=X w=47.67e-6 l=0.13e-6 ng=7 m=1 hide_texts=true}
T {Mbank1} 430 -245 0 0 0.25 0.25 {}
N 520 -230 520 -290 {lab=sw1_p}
N 520 -170 520 -110 {lab=sw1_n}
N 520 -200 680 -200 {lab=vss}
N 680 -200 720 -200 {lab=vss}
N 720 -200 720 140 {lab=vss}
C {lab_wire.sym} 660 -290 0 0 {name=n3 lab=sw1_p}
C {lab_wire.sym} 660 -110 0 0 {name=n4 lab=sw1_n}
C {sg13g2_pr/cap_cmim.sym} 520 -60 2 1 {name=Cbank1_n0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 600 -60 2 1 {name=Cbank1_n1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
N 520 -90 520 -110 {lab=sw1_n}
N 600 -90 600 -110 {lab=sw1_n}
N 520 -30 520 20 {lab=tank_n}
N 600 -30 600 20 {lab=tank_n}
N 520 -110 680 -110 {lab=sw1_n}
C {sg13g2_pr/rppd.sym} 680 -155 2 1 {name=Rhold1_n model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss hide_texts=true}
N 680 -125 680 -110 {lab=sw1_n}
N 680 -185 680 -200 {lab=vss}
N -400 240 460 240 {lab=tc1}
N 460 240 460 -200 {lab=tc1}
N 460 -200 480 -200 {lab=tc1}
T {bit 1: Cbank1_p0 to Cbank1_p1 and Cbank1_n0 to Cbank1_n1, cap_cmim 9 um square. Mbank1: sg13_lv_nmos 47.67 um in 7 fingers} 220 375 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 840 -360 0 0 {name=Cbank2_p0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 920 -360 0 0 {name=Cbank2_p1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1000 -360 0 0 {name=Cbank2_p2 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1080 -360 0 0 {name=Cbank2_p3 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
N 840 -390 840 -440 {lab=tank_p}
N 920 -390 920 -440 {lab=tank_p}
N 1000 -390 1000 -440 {lab=tank_p}
N 1080 -390 1080 -440 {lab=tank_p}
N 840 -330 840 -290 {lab=sw2_p}
N 920 -330 920 -290 {lab=sw2_p}
N 1000 -330 1000 -290 {lab=sw2_p}
N 1080 -330 1080 -290 {lab=sw2_p}
N 840 -290 1160 -290 {lab=sw2_p}
C {sg13g2_pr/rppd.sym} 1160 -245 0 0 {name=Rhold2_p model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss hide_texts=true}
N 1160 -275 1160 -290 {lab=sw2_p}
N 1160 -215 1160 -200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -200 0 0 {name=Mbank2 model=sg13_lv_nmos spiceprefix=X w=95.7e-6 l=0.13e-6 ng=15 m=1 hide_texts=true}
T {Mbank2} 750 -245 0 0 0.25 0.25 {}
N 840 -230 840 -290 {lab=sw2_p}
N 840 -170 840 -110 {lab=sw2_n}
N 840 -200 1160 -200 {lab=vss}
N 1160 -200 1200 -200 {lab=vss}
N 1200 -200 1200 140 {lab=vss}
C {lab_wire.sym} 1140 -290 0 0 {name=n5 lab=sw2_p}
C {lab_wire.sym} 1140 -110 0 0 {name=n6 lab=sw2_n}
C {sg13g2_pr/cap_cmim.sym} 840 -60 2 1 {name=Cbank2_n0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 920 -60 2 1 {name=Cbank2_n1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 2 1 {name=Cbank2_n2 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1080 -60 2 1 {name=Cbank2_n3 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1 hide_texts=true}
N 840 -90 840 -110 {lab=sw2_n}
N 920 -90 920 -110 {lab=sw2_n}
N 1000 -90 1000 -110 {lab=sw2_n}
N 1080 -90 1080 -110 {lab=sw2_n}
N 840 -30 840 20 {lab=tank_n}
N 920 -30 920 20 {lab=tank_n}
N 1000 -30 1000 20 {lab=tank_n}
N 1080 -30 1080 20 {lab=tank_n}
N 840 -110 1160 -110 {lab=sw2_n}
C {sg13g2_pr/rppd.sym} 1160 -155 2 1 {name=Rhold2_n model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss hide_texts=true}
N 1160 -125 1160 -110 {lab=sw2_n}
N 1160 -185 1160 -200 {lab=vss}
N -400 280 780 280 {lab=tc2}
N 780 280 780 -200 {lab=tc2}
N 780 -200 800 -200 {lab=tc2}
T {bit 2: Cbank2_p0 to Cbank2_p3 and Cbank2_n0 to Cbank2_n3, cap_cmim 9 um square. Mbank2: sg13_lv_nmos 95.7 um in 15 fingers} 220 410 0 0 0.3 0.3 {}
T {one LSB unit is about 3 % of the tank after the switch's off capacitance} 220 460 0 0 0.25 0.25 {}
T {Rhold: rppd 0.5 x 40 um, 20 kohm holds the off switch at 0 V, far above the bank's reactance} 220 490 0 0 0.25 0.25 {}
T {switch width scales with the bit so every bit has the same Q} 220 520 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1280 -500 0 0 {name=Rload_n model=rppd spiceprefix=X w=20e-6 l=4e-6 m=1 b=0 body=vss}
N 1280 -530 1280 -560 {lab=vcc}
N 1280 -470 1280 20 {lab=tank_n}
T {Rload_p, Rload_n: about 40 ohm with the coil loss} 1360 -420 0 0 0.25 0.25 {}
T {gives 30 ohm per side, loaded Q 3.7} 1360 -390 0 0 0.25 0.25 {}
N -400 -560 1280 -560 {lab=vcc}
N -400 -440 1080 -440 {lab=tank_p}
N -400 20 1280 20 {lab=tank_n}
N -400 140 1200 140 {lab=vss}
