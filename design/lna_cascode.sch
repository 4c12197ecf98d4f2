v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 200 0 1 {name=p1 lab=bin_p}
C {iopin.sym} -560 800 0 1 {name=p2 lab=bin_n}
C {iopin.sym} 1300 320 0 0 {name=p3 lab=e_p}
C {iopin.sym} 1300 920 0 0 {name=p4 lab=e_n}
C {iopin.sym} 1300 20 0 0 {name=p5 lab=tank_p}
C {iopin.sym} 1300 620 0 0 {name=p6 lab=tank_n}
C {iopin.sym} -560 110 0 1 {name=p7 lab=vbias}
C {iopin.sym} -560 50 0 1 {name=p8 lab=vcasc}
C {iopin.sym} -560 1140 0 1 {name=p9 lab=vss}
T {lna_cascode: drivers, cascodes, DC blocks and bias feeds (written by design/draw_cells.py)} -560 -100 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 40 100 0 0 {name=Qcascode_p0 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 60 70 60 20 {lab=tank_p}
N 20 100 20 50 {lab=vcasc}
N 60 130 60 170 {lab=mid_p}
N 60 100 80 100 {lab=vss}
N 80 100 80 150 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Qcascode_p1 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 220 70 220 20 {lab=tank_p}
N 180 100 180 50 {lab=vcasc}
N 220 130 220 170 {lab=mid_p}
N 220 100 240 100 {lab=vss}
N 240 100 240 150 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 100 0 0 {name=Qcascode_p2 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 380 70 380 20 {lab=tank_p}
N 340 100 340 50 {lab=vcasc}
N 380 130 380 170 {lab=mid_p}
N 380 100 400 100 {lab=vss}
N 400 100 400 150 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 100 0 0 {name=Qcascode_p3 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 540 70 540 20 {lab=tank_p}
N 500 100 500 50 {lab=vcasc}
N 540 130 540 170 {lab=mid_p}
N 540 100 560 100 {lab=vss}
N 560 100 560 150 {lab=vss}
N 60 20 1300 20 {lab=tank_p}
N -480 50 500 50 {lab=vcasc}
N 80 150 640 150 {lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l1 lab=vss}
C {lab_wire.sym} 1100 20 0 0 {name=n1 lab=tank_p}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Qdrive_p0 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 20 220 20 170 {lab=mid_p}
N -20 250 -20 200 {lab=base_p}
N 20 280 20 320 {lab=e_p}
N 20 250 40 250 {lab=vss}
N 40 250 40 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 250 0 0 {name=Qdrive_p1 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 100 220 100 170 {lab=mid_p}
N 60 250 60 200 {lab=base_p}
N 100 280 100 320 {lab=e_p}
N 100 250 120 250 {lab=vss}
N 120 250 120 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 250 0 0 {name=Qdrive_p2 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 180 220 180 170 {lab=mid_p}
N 140 250 140 200 {lab=base_p}
N 180 280 180 320 {lab=e_p}
N 180 250 200 250 {lab=vss}
N 200 250 200 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 250 0 0 {name=Qdrive_p3 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 260 220 260 170 {lab=mid_p}
N 220 250 220 200 {lab=base_p}
N 260 280 260 320 {lab=e_p}
N 260 250 280 250 {lab=vss}
N 280 250 280 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 250 0 0 {name=Qdrive_p4 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 340 220 340 170 {lab=mid_p}
N 300 250 300 200 {lab=base_p}
N 340 280 340 320 {lab=e_p}
N 340 250 360 250 {lab=vss}
N 360 250 360 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 250 0 0 {name=Qdrive_p5 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 420 220 420 170 {lab=mid_p}
N 380 250 380 200 {lab=base_p}
N 420 280 420 320 {lab=e_p}
N 420 250 440 250 {lab=vss}
N 440 250 440 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 250 0 0 {name=Qdrive_p6 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 500 220 500 170 {lab=mid_p}
N 460 250 460 200 {lab=base_p}
N 500 280 500 320 {lab=e_p}
N 500 250 520 250 {lab=vss}
N 520 250 520 300 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 250 0 0 {name=Qdrive_p7 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 580 220 580 170 {lab=mid_p}
N 540 250 540 200 {lab=base_p}
N 580 280 580 320 {lab=e_p}
N 580 250 600 250 {lab=vss}
N 600 250 600 300 {lab=vss}
N 20 170 580 170 {lab=mid_p}
C {lab_wire.sym} 100 170 0 0 {name=n2 lab=mid_p}
N -320 200 540 200 {lab=base_p}
N 40 300 640 300 {lab=vss}
C {lab_pin.sym} 640 300 0 1 {name=l2 lab=vss}
N 20 320 1300 320 {lab=e_p}
C {lab_wire.sym} 1100 320 0 0 {name=n3 lab=e_p}
C {sg13g2_pr/cap_cmim.sym} -350 200 3 0 {name=Cblock_p model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1 hide_texts=true}
N -560 200 -380 200 {lab=bin_p}
C {sg13g2_pr/rppd.sym} -220 140 0 0 {name=Rfeed_p model=rppd spiceprefix=X w=0.5e-6 l=9.57e-6 m=1 b=0 body=vss}
N -220 170 -220 200 {lab=base_p}
N -220 110 -440 110 {lab=vbias}
C {lab_wire.sym} -120 200 0 0 {name=n4 lab=base_p}
C {sg13g2_pr/npn13G2.sym} -160 250 2 1 {name=Qclamp_p model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N -140 220 -140 200 {lab=base_p}
N -180 250 -180 320 {lab=e_p}
N -180 320 20 320 {lab=e_p}
N -140 280 -140 320 {lab=e_p}
N -140 250 -110 250 {lab=vss}
C {lab_pin.sym} -110 250 0 1 {name=l3 lab=vss}
T {Qcascode_p0 to Qcascode_p3: npn13G2 Nx=10} 720 70 0 0 0.3 0.3 {}
T {40 emitters: half the driver's, to keep Ccs off the tank} 720 105 0 0 0.25 0.25 {}
T {Qdrive_p0 to Qdrive_p7: npn13G2 Nx=10} 720 215 0 0 0.3 0.3 {}
T {80 emitters at 75 uA each: NFmin floor and Re(Zopt) 50 ohm} 720 250 0 0 0.25 0.25 {}
T {Cblock_p: cap_cmim 36 um square, about 2 pF,} -400 360 0 0 0.25 0.25 {}
T {-15 ohm at 5.2 GHz, absorbed by Lb} -400 390 0 0 0.25 0.25 {}
T {Rfeed_p: 5 kohm feed, 40 times the bias diode's base resistor} -400 420 0 0 0.25 0.25 {}
T {Qclamp_p: npn13G2 Nx=4, emitter on base_p, base and collector on e_p} -400 460 0 0 0.3 0.3 {}
T {conducts when a zap pulls the base below the emitter and holds the} -400 495 0 0 0.25 0.25 {}
T {drivers' reverse Vbe under vbe_max (1.6 V), reverse biased in operation} -400 525 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 40 700 0 0 {name=Qcascode_n0 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 60 670 60 620 {lab=tank_n}
N 20 700 20 650 {lab=vcasc}
N 60 730 60 770 {lab=mid_n}
N 60 700 80 700 {lab=vss}
N 80 700 80 750 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 700 0 0 {name=Qcascode_n1 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 220 670 220 620 {lab=tank_n}
N 180 700 180 650 {lab=vcasc}
N 220 730 220 770 {lab=mid_n}
N 220 700 240 700 {lab=vss}
N 240 700 240 750 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 700 0 0 {name=Qcascode_n2 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 380 670 380 620 {lab=tank_n}
N 340 700 340 650 {lab=vcasc}
N 380 730 380 770 {lab=mid_n}
N 380 700 400 700 {lab=vss}
N 400 700 400 750 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 700 0 0 {name=Qcascode_n3 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 540 670 540 620 {lab=tank_n}
N 500 700 500 650 {lab=vcasc}
N 540 730 540 770 {lab=mid_n}
N 540 700 560 700 {lab=vss}
N 560 700 560 750 {lab=vss}
N 60 620 1300 620 {lab=tank_n}
N -480 650 500 650 {lab=vcasc}
N 80 750 640 750 {lab=vss}
C {lab_pin.sym} 640 750 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 1100 620 0 0 {name=n5 lab=tank_n}
C {sg13g2_pr/npn13G2.sym} 0 850 0 0 {name=Qdrive_n0 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 20 820 20 770 {lab=mid_n}
N -20 850 -20 800 {lab=base_n}
N 20 880 20 920 {lab=e_n}
N 20 850 40 850 {lab=vss}
N 40 850 40 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 850 0 0 {name=Qdrive_n1 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 100 820 100 770 {lab=mid_n}
N 60 850 60 800 {lab=base_n}
N 100 880 100 920 {lab=e_n}
N 100 850 120 850 {lab=vss}
N 120 850 120 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 850 0 0 {name=Qdrive_n2 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 180 820 180 770 {lab=mid_n}
N 140 850 140 800 {lab=base_n}
N 180 880 180 920 {lab=e_n}
N 180 850 200 850 {lab=vss}
N 200 850 200 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 850 0 0 {name=Qdrive_n3 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 260 820 260 770 {lab=mid_n}
N 220 850 220 800 {lab=base_n}
N 260 880 260 920 {lab=e_n}
N 260 850 280 850 {lab=vss}
N 280 850 280 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 850 0 0 {name=Qdrive_n4 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 340 820 340 770 {lab=mid_n}
N 300 850 300 800 {lab=base_n}
N 340 880 340 920 {lab=e_n}
N 340 850 360 850 {lab=vss}
N 360 850 360 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 850 0 0 {name=Qdrive_n5 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 420 820 420 770 {lab=mid_n}
N 380 850 380 800 {lab=base_n}
N 420 880 420 920 {lab=e_n}
N 420 850 440 850 {lab=vss}
N 440 850 440 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 850 0 0 {name=Qdrive_n6 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 500 820 500 770 {lab=mid_n}
N 460 850 460 800 {lab=base_n}
N 500 880 500 920 {lab=e_n}
N 500 850 520 850 {lab=vss}
N 520 850 520 900 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 850 0 0 {name=Qdrive_n7 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
N 580 820 580 770 {lab=mid_n}
N 540 850 540 800 {lab=base_n}
N 580 880 580 920 {lab=e_n}
N 580 850 600 850 {lab=vss}
N 600 850 600 900 {lab=vss}
N 20 770 580 770 {lab=mid_n}
C {lab_wire.sym} 100 770 0 0 {name=n6 lab=mid_n}
N -320 800 540 800 {lab=base_n}
N 40 900 640 900 {lab=vss}
C {lab_pin.sym} 640 900 0 1 {name=l5 lab=vss}
N 20 920 1300 920 {lab=e_n}
C {lab_wire.sym} 1100 920 0 0 {name=n7 lab=e_n}
C {sg13g2_pr/cap_cmim.sym} -350 800 3 0 {name=Cblock_n model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1 hide_texts=true}
N -560 800 -380 800 {lab=bin_n}
C {sg13g2_pr/rppd.sym} -220 740 0 0 {name=Rfeed_n model=rppd spiceprefix=X w=0.5e-6 l=9.57e-6 m=1 b=0 body=vss}
N -220 770 -220 800 {lab=base_n}
N -220 710 -440 710 {lab=vbias}
C {lab_wire.sym} -120 800 0 0 {name=n8 lab=base_n}
C {sg13g2_pr/npn13G2.sym} -160 850 2 1 {name=Qclamp_n model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N -140 820 -140 800 {lab=base_n}
N -180 850 -180 920 {lab=e_n}
N -180 920 20 920 {lab=e_n}
N -140 880 -140 920 {lab=e_n}
N -140 850 -110 850 {lab=vss}
C {lab_pin.sym} -110 850 0 1 {name=l6 lab=vss}
T {Qcascode_n0 to Qcascode_n3: npn13G2 Nx=10} 720 670 0 0 0.3 0.3 {}
T {40 emitters: half the driver's, to keep Ccs off the tank} 720 705 0 0 0.25 0.25 {}
T {Qdrive_n0 to Qdrive_n7: npn13G2 Nx=10} 720 815 0 0 0.3 0.3 {}
T {80 emitters at 75 uA each: NFmin floor and Re(Zopt) 50 ohm} 720 850 0 0 0.25 0.25 {}
T {Cblock_n: cap_cmim 36 um square, about 2 pF,} -400 960 0 0 0.25 0.25 {}
T {-15 ohm at 5.2 GHz, absorbed by Lb} -400 990 0 0 0.25 0.25 {}
T {Rfeed_n: 5 kohm feed, 40 times the bias diode's base resistor} -400 1020 0 0 0.25 0.25 {}
T {Qclamp_n: npn13G2 Nx=4, emitter on base_n, base and collector on e_n} -400 1060 0 0 0.3 0.3 {}
T {conducts when a zap pulls the base below the emitter and holds the} -400 1095 0 0 0.25 0.25 {}
T {drivers' reverse Vbe under vbe_max (1.6 V), reverse biased in operation} -400 1125 0 0 0.25 0.25 {}
N -560 50 -480 50 {lab=vcasc}
N -480 50 -480 650 {lab=vcasc}
N -560 110 -440 110 {lab=vbias}
N -440 110 -440 710 {lab=vbias}
