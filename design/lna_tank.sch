v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_tank: fixed capacitors, load resistors, 3-bit bank (written by design/draw_cells.py)} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=tank_p}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=tank_n}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=tc2}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=tc1}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=tc0}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cfixed_p0 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {fixed share of about 3.75 pF per side, with 0.25 nH} 40 -45 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=Cfixed_p1 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=tank_p}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cfixed_p2 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=tank_p}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cfixed_p3 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=lf1 lab=tank_p}
C {lab_pin.sym} 360 30 0 0 {name=lf2 lab=vss}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=Rload_p model=rppd spiceprefix=X w=20e-6 l=4e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 540 30 0 0 {name=l8 lab=tank_p}
T {about 40 ohm with the coil loss gives 30 ohm per side, loaded Q 3.7} 580 -45 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cfixed_n0 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=tank_n}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=vss}
T {fixed share of about 3.75 pF per side, with 0.25 nH} 40 255 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=Cfixed_n1 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l11 lab=tank_n}
C {lab_pin.sym} 120 330 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=Cfixed_n2 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l13 lab=tank_n}
C {lab_pin.sym} 240 330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=Cfixed_n3 model=cap_cmim spiceprefix=X w=21.13e-6 l=21.13e-6 m=1}
C {lab_pin.sym} 360 270 0 0 {name=lf3 lab=tank_n}
C {lab_pin.sym} 360 330 0 0 {name=lf4 lab=vss}
C {sg13g2_pr/rppd.sym} 540 300 0 0 {name=Rload_n model=rppd spiceprefix=X w=20e-6 l=4e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 540 270 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 540 330 0 0 {name=l16 lab=tank_n}
T {about 40 ohm with the coil loss gives 30 ohm per side, loaded Q 3.7} 580 255 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=Cbank0_p0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l17 lab=tank_p}
C {lab_pin.sym} 1200 630 0 0 {name=l18 lab=sw0_p}
T {one LSB unit, about 3 % of the tank after the switch's off capacitance} 1240 555 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=Rhold0_p model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1200 770 0 0 {name=l19 lab=sw0_p}
C {lab_pin.sym} 1200 830 0 0 {name=l20 lab=vss}
T {20 kohm holds the off switch at 0 V, far above the bank's reactance} 1240 755 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=Cbank0_n0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l21 lab=tank_n}
C {lab_pin.sym} 1200 930 0 0 {name=l22 lab=sw0_n}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=Rhold0_n model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1200 1070 0 0 {name=l23 lab=sw0_n}
C {lab_pin.sym} 1200 1130 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=Mbank0 model=sg13_lv_nmos spiceprefix=X w=24e-6 l=0.13e-6 ng=4 m=1}
C {lab_pin.sym} 1520 1270 0 0 {name=l25 lab=sw0_p}
C {lab_pin.sym} 1480 1300 0 0 {name=l26 lab=tc0}
C {lab_pin.sym} 1520 1330 0 0 {name=l27 lab=sw0_n}
C {lab_pin.sym} 1520 1300 0 0 {name=l28 lab=vss}
T {width scales with the bit so every bit has the same Q} 1540 1255 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=Cbank1_p0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l29 lab=tank_p}
C {lab_pin.sym} 1700 630 0 0 {name=l30 lab=sw1_p}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=Cbank1_p1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l31 lab=tank_p}
C {lab_pin.sym} 1800 630 0 0 {name=l32 lab=sw1_p}
C {sg13g2_pr/rppd.sym} 1700 800 0 0 {name=Rhold1_p model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1700 770 0 0 {name=l33 lab=sw1_p}
C {lab_pin.sym} 1700 830 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 900 0 0 {name=Cbank1_n0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1700 870 0 0 {name=l35 lab=tank_n}
C {lab_pin.sym} 1700 930 0 0 {name=l36 lab=sw1_n}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=Cbank1_n1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l37 lab=tank_n}
C {lab_pin.sym} 1800 930 0 0 {name=l38 lab=sw1_n}
C {sg13g2_pr/rppd.sym} 1700 1100 0 0 {name=Rhold1_n model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1700 1070 0 0 {name=l39 lab=sw1_n}
C {lab_pin.sym} 1700 1130 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=Mbank1 model=sg13_lv_nmos spiceprefix=X w=48e-6 l=0.13e-6 ng=8 m=1}
C {lab_pin.sym} 2020 1270 0 0 {name=l41 lab=sw1_p}
C {lab_pin.sym} 1980 1300 0 0 {name=l42 lab=tc1}
C {lab_pin.sym} 2020 1330 0 0 {name=l43 lab=sw1_n}
C {lab_pin.sym} 2020 1300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=Cbank2_p0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l45 lab=tank_p}
C {lab_pin.sym} 2200 630 0 0 {name=l46 lab=sw2_p}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=Cbank2_p1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2300 570 0 0 {name=l47 lab=tank_p}
C {lab_pin.sym} 2300 630 0 0 {name=l48 lab=sw2_p}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=Cbank2_p2 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l49 lab=tank_p}
C {lab_pin.sym} 2400 630 0 0 {name=l50 lab=sw2_p}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=Cbank2_p3 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l51 lab=tank_p}
C {lab_pin.sym} 2500 630 0 0 {name=l52 lab=sw2_p}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=Rhold2_p model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 2200 770 0 0 {name=l53 lab=sw2_p}
C {lab_pin.sym} 2200 830 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 0 {name=Cbank2_n0 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l55 lab=tank_n}
C {lab_pin.sym} 2200 930 0 0 {name=l56 lab=sw2_n}
C {sg13g2_pr/cap_cmim.sym} 2300 900 0 0 {name=Cbank2_n1 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2300 870 0 0 {name=l57 lab=tank_n}
C {lab_pin.sym} 2300 930 0 0 {name=l58 lab=sw2_n}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=Cbank2_n2 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l59 lab=tank_n}
C {lab_pin.sym} 2400 930 0 0 {name=l60 lab=sw2_n}
C {sg13g2_pr/cap_cmim.sym} 2500 900 0 0 {name=Cbank2_n3 model=cap_cmim spiceprefix=X w=9e-6 l=9e-6 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l61 lab=tank_n}
C {lab_pin.sym} 2500 930 0 0 {name=l62 lab=sw2_n}
C {sg13g2_pr/rppd.sym} 2200 1100 0 0 {name=Rhold2_n model=rppd spiceprefix=X w=0.5e-6 l=40e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 2200 1070 0 0 {name=l63 lab=sw2_n}
C {lab_pin.sym} 2200 1130 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1300 0 0 {name=Mbank2 model=sg13_lv_nmos spiceprefix=X w=96e-6 l=0.13e-6 ng=16 m=1}
C {lab_pin.sym} 2520 1270 0 0 {name=l65 lab=sw2_p}
C {lab_pin.sym} 2480 1300 0 0 {name=l66 lab=tc2}
C {lab_pin.sym} 2520 1330 0 0 {name=l67 lab=sw2_n}
C {lab_pin.sym} 2520 1300 0 0 {name=l68 lab=vss}
