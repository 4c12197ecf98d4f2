v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_decap: vcc decoupling and supply snubber (written by design/draw_cells.py)} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cdecouple0 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {vcc decoupling, 3.8 pF a unit} 40 -45 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=Cdecouple1 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Cdecouple2 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=Cdecouple3 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Csnubber0 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=snubber}
T {30 pF in series with 8 ohm damps the vcc bond wire's resonance} 40 255 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 120 300 0 0 {name=Csnubber1 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 120 330 0 0 {name=l12 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=Csnubber2 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 240 330 0 0 {name=l14 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 360 300 0 0 {name=Csnubber3 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 360 330 0 0 {name=l16 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=Csnubber4 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 480 330 0 0 {name=l18 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Csnubber5 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 600 330 0 0 {name=l20 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=Csnubber6 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 720 270 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 720 330 0 0 {name=l22 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 840 300 0 0 {name=Csnubber7 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1}
C {lab_pin.sym} 840 270 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 840 330 0 0 {name=l24 lab=snubber}
C {sg13g2_pr/rppd.sym} 1020 300 0 0 {name=Rsnubber model=rppd spiceprefix=X w=30e-6 l=0.8e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l25 lab=snubber}
C {lab_pin.sym} 1020 330 0 0 {name=l26 lab=vss}
T {8 ohm, near the square root of 1 nH over 15 pF} 1060 255 0 0 0.25 0.25 {}
