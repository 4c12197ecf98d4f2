v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_cascode: drivers, cascodes, DC blocks and bias feeds (written by design/draw_cells.py)} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=bin_p}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=bin_n}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=e_p}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=e_n}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=tank_p}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=tank_n}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vbias}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vcasc}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cblock_p model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=bin_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=base_p}
T {36 um square, about 2 pF, -15 ohm at 5.2 GHz, absorbed by Lb} 40 -45 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rfeed_p model=rppd spiceprefix=X w=0.5e-6 l=9.57e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=vbias}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=base_p}
T {5 kohm feed, 40 times the bias diode's base resistor} 40 155 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qdrive_p0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=mid_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=base_p}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=e_p}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {80 emitters at 75 uA each: NFmin floor and Re(Zopt) 50 ohm} 340 -45 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Qdrive_p1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 -30 0 0 {name=l9 lab=mid_p}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=base_p}
C {lab_pin.sym} 440 30 0 0 {name=l11 lab=e_p}
C {lab_pin.sym} 440 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 0 0 0 {name=Qdrive_p2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 560 -30 0 0 {name=l13 lab=mid_p}
C {lab_pin.sym} 520 0 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 560 30 0 0 {name=l15 lab=e_p}
C {lab_pin.sym} 560 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 0 0 0 {name=Qdrive_p3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 680 -30 0 0 {name=l17 lab=mid_p}
C {lab_pin.sym} 640 0 0 0 {name=l18 lab=base_p}
C {lab_pin.sym} 680 30 0 0 {name=l19 lab=e_p}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Qdrive_p4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=mid_p}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=base_p}
C {lab_pin.sym} 800 30 0 0 {name=l23 lab=e_p}
C {lab_pin.sym} 800 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qdrive_p5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=mid_p}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=base_p}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=e_p}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 0 0 0 {name=Qdrive_p6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1040 -30 0 0 {name=l29 lab=mid_p}
C {lab_pin.sym} 1000 0 0 0 {name=l30 lab=base_p}
C {lab_pin.sym} 1040 30 0 0 {name=l31 lab=e_p}
C {lab_pin.sym} 1040 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 0 0 0 {name=Qdrive_p7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1160 -30 0 0 {name=l33 lab=mid_p}
C {lab_pin.sym} 1120 0 0 0 {name=l34 lab=base_p}
C {lab_pin.sym} 1160 30 0 0 {name=l35 lab=e_p}
C {lab_pin.sym} 1160 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Qcascode_p0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=tank_p}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=vcasc}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=mid_p}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {40 emitters: half the driver's, to keep Ccs off the tank} 340 155 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 420 200 0 0 {name=Qcascode_p1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 170 0 0 {name=l41 lab=tank_p}
C {lab_pin.sym} 400 200 0 0 {name=l42 lab=vcasc}
C {lab_pin.sym} 440 230 0 0 {name=l43 lab=mid_p}
C {lab_pin.sym} 440 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 200 0 0 {name=Qcascode_p2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 560 170 0 0 {name=l45 lab=tank_p}
C {lab_pin.sym} 520 200 0 0 {name=l46 lab=vcasc}
C {lab_pin.sym} 560 230 0 0 {name=l47 lab=mid_p}
C {lab_pin.sym} 560 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 200 0 0 {name=Qcascode_p3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 680 170 0 0 {name=l49 lab=tank_p}
C {lab_pin.sym} 640 200 0 0 {name=l50 lab=vcasc}
C {lab_pin.sym} 680 230 0 0 {name=l51 lab=mid_p}
C {lab_pin.sym} 680 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cblock_n model=cap_cmim spiceprefix=X w=36e-6 l=36e-6 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=bin_n}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=base_n}
T {36 um square, about 2 pF, -15 ohm at 5.2 GHz, absorbed by Lb} 40 355 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rfeed_n model=rppd spiceprefix=X w=0.5e-6 l=9.57e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=vbias}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=base_n}
T {5 kohm feed, 40 times the bias diode's base resistor} 40 555 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=Qdrive_n0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 370 0 0 {name=l57 lab=mid_n}
C {lab_pin.sym} 280 400 0 0 {name=l58 lab=base_n}
C {lab_pin.sym} 320 430 0 0 {name=l59 lab=e_n}
C {lab_pin.sym} 320 400 0 0 {name=l60 lab=vss}
T {80 emitters at 75 uA each: NFmin floor and Re(Zopt) 50 ohm} 340 355 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 420 400 0 0 {name=Qdrive_n1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 370 0 0 {name=l61 lab=mid_n}
C {lab_pin.sym} 400 400 0 0 {name=l62 lab=base_n}
C {lab_pin.sym} 440 430 0 0 {name=l63 lab=e_n}
C {lab_pin.sym} 440 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 400 0 0 {name=Qdrive_n2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 560 370 0 0 {name=l65 lab=mid_n}
C {lab_pin.sym} 520 400 0 0 {name=l66 lab=base_n}
C {lab_pin.sym} 560 430 0 0 {name=l67 lab=e_n}
C {lab_pin.sym} 560 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 400 0 0 {name=Qdrive_n3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 680 370 0 0 {name=l69 lab=mid_n}
C {lab_pin.sym} 640 400 0 0 {name=l70 lab=base_n}
C {lab_pin.sym} 680 430 0 0 {name=l71 lab=e_n}
C {lab_pin.sym} 680 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 400 0 0 {name=Qdrive_n4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 800 370 0 0 {name=l73 lab=mid_n}
C {lab_pin.sym} 760 400 0 0 {name=l74 lab=base_n}
C {lab_pin.sym} 800 430 0 0 {name=l75 lab=e_n}
C {lab_pin.sym} 800 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=Qdrive_n5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=mid_n}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=base_n}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=e_n}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1020 400 0 0 {name=Qdrive_n6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1040 370 0 0 {name=l81 lab=mid_n}
C {lab_pin.sym} 1000 400 0 0 {name=l82 lab=base_n}
C {lab_pin.sym} 1040 430 0 0 {name=l83 lab=e_n}
C {lab_pin.sym} 1040 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1140 400 0 0 {name=Qdrive_n7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1160 370 0 0 {name=l85 lab=mid_n}
C {lab_pin.sym} 1120 400 0 0 {name=l86 lab=base_n}
C {lab_pin.sym} 1160 430 0 0 {name=l87 lab=e_n}
C {lab_pin.sym} 1160 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=Qcascode_n0 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 570 0 0 {name=l89 lab=tank_n}
C {lab_pin.sym} 280 600 0 0 {name=l90 lab=vcasc}
C {lab_pin.sym} 320 630 0 0 {name=l91 lab=mid_n}
C {lab_pin.sym} 320 600 0 0 {name=l92 lab=vss}
T {40 emitters: half the driver's, to keep Ccs off the tank} 340 555 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 420 600 0 0 {name=Qcascode_n1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 440 570 0 0 {name=l93 lab=tank_n}
C {lab_pin.sym} 400 600 0 0 {name=l94 lab=vcasc}
C {lab_pin.sym} 440 630 0 0 {name=l95 lab=mid_n}
C {lab_pin.sym} 440 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 600 0 0 {name=Qcascode_n2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 560 570 0 0 {name=l97 lab=tank_n}
C {lab_pin.sym} 520 600 0 0 {name=l98 lab=vcasc}
C {lab_pin.sym} 560 630 0 0 {name=l99 lab=mid_n}
C {lab_pin.sym} 560 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 600 0 0 {name=Qcascode_n3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 680 570 0 0 {name=l101 lab=tank_n}
C {lab_pin.sym} 640 600 0 0 {name=l102 lab=vcasc}
C {lab_pin.sym} 680 630 0 0 {name=l103 lab=mid_n}
C {lab_pin.sym} 680 600 0 0 {name=l104 lab=vss}
