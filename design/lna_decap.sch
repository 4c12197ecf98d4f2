v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=vcc}
C {iopin.sym} -200 160 0 1 {name=p2 lab=vss}
T {lna_decap: vcc decoupling and supply snubber (written by design/draw_cells.py)} -200 -380 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=Cdecouple0 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 80 -60 0 0 {name=Cdecouple1 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 160 -60 0 0 {name=Cdecouple2 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 240 -60 0 0 {name=Cdecouple3 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
N 0 -90 0 -160 {lab=vcc}
N 80 -90 80 -160 {lab=vcc}
N 160 -90 160 -160 {lab=vcc}
N 240 -90 240 -160 {lab=vcc}
N 0 -30 0 160 {lab=vss}
N 80 -30 80 160 {lab=vss}
N 160 -30 160 160 {lab=vss}
N 240 -30 240 160 {lab=vss}
T {Cdecouple0 to Cdecouple3:} -20 -280 0 0 0.3 0.3 {}
T {cap_cmim 50 x 50 um} -20 -245 0 0 0.3 0.3 {}
T {vcc decoupling, 3.8 pF a unit} -20 -205 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 480 -60 0 0 {name=Csnubber0 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 560 -60 0 0 {name=Csnubber1 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 640 -60 0 0 {name=Csnubber2 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 720 -60 0 0 {name=Csnubber3 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=Csnubber4 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 880 -60 0 0 {name=Csnubber5 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 960 -60 0 0 {name=Csnubber6 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1040 -60 0 0 {name=Csnubber7 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=1 hide_texts=true}
N 480 -90 480 -160 {lab=vcc}
N 560 -90 560 -160 {lab=vcc}
N 640 -90 640 -160 {lab=vcc}
N 720 -90 720 -160 {lab=vcc}
N 800 -90 800 -160 {lab=vcc}
N 880 -90 880 -160 {lab=vcc}
N 960 -90 960 -160 {lab=vcc}
N 1040 -90 1040 -160 {lab=vcc}
N 480 -30 480 20 {lab=snubber}
N 560 -30 560 20 {lab=snubber}
N 640 -30 640 20 {lab=snubber}
N 720 -30 720 20 {lab=snubber}
N 800 -30 800 20 {lab=snubber}
N 880 -30 880 20 {lab=snubber}
N 960 -30 960 20 {lab=snubber}
N 1040 -30 1040 20 {lab=snubber}
N 480 20 1120 20 {lab=snubber}
C {sg13g2_pr/rppd.sym} 1120 80 0 0 {name=Rsnubber model=rppd spiceprefix=X w=30e-6 l=0.8e-6 m=1 b=0 body=vss}
N 1120 50 1120 20 {lab=snubber}
N 1120 110 1120 160 {lab=vss}
C {lab_wire.sym} 1080 20 0 0 {name=n1 lab=snubber}
T {Csnubber0 to Csnubber7: cap_cmim 50 x 50 um} 460 -280 0 0 0.3 0.3 {}
T {30 pF in series with 8 ohm damps the vcc bond wire's resonance} 460 -205 0 0 0.25 0.25 {}
T {8 ohm, near the square root of 1 nH over 15 pF} 1140 190 0 0 0.25 0.25 {}
N -200 -160 1040 -160 {lab=vcc}
N -200 160 1120 160 {lab=vss}
