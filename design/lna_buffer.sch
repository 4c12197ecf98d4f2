v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffers} -300 -440 0 0 0.5 0.5 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=in_p}
C {iopin.sym} -300 -230 0 1 {name=p2 lab=in_n}
C {iopin.sym} 840 -100 0 0 {name=p3 lab=out_p}
C {iopin.sym} 840 -60 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 10 0 1 {name=p5 lab=vsink}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=vcc}
C {iopin.sym} -300 160 0 1 {name=p7 lab=vss}
N -300 -300 400 -300 {lab=vcc}
N -300 160 620 160 {lab=vss}
N -300 10 580 10 {lab=vsink}
C {sg13g2_pr/npn13G2.sym} 0 -160 0 0 {name=Qfollow_p model=npn13G2 spiceprefix=X Nx=6}
N 20 -190 20 -300 {lab=vcc}
N -300 -160 -20 -160 {lab=in_p}
N 20 -130 20 -100 {lab=out_p}
N 20 -160 70 -160 {lab=vss}
C {lab_pin.sym} 70 -160 0 1 {name=l1 lab=vss}
N 20 -100 840 -100 {lab=out_p}
C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Qsink_p1 model=npn13G2 spiceprefix=X Nx=10}
N 120 30 120 -100 {lab=out_p}
N 80 60 80 10 {lab=vsink}
N 120 60 120 90 {lab=vss}
N 120 90 120 160 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 60 0 0 {name=Qsink_p2 model=npn13G2 spiceprefix=X Nx=10}
N 240 30 240 -100 {lab=out_p}
N 200 60 200 10 {lab=vsink}
N 240 60 240 90 {lab=vss}
N 240 90 240 160 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 380 -160 0 0 {name=Qfollow_n model=npn13G2 spiceprefix=X Nx=6}
N 400 -190 400 -300 {lab=vcc}
N -300 -230 340 -230 {lab=in_n}
N 340 -230 340 -160 {lab=in_n}
N 340 -160 360 -160 {lab=in_n}
N 400 -130 400 -60 {lab=out_n}
N 400 -160 450 -160 {lab=vss}
C {lab_pin.sym} 450 -160 0 1 {name=l2 lab=vss}
N 400 -60 840 -60 {lab=out_n}
C {sg13g2_pr/npn13G2.sym} 480 60 0 0 {name=Qsink_n1 model=npn13G2 spiceprefix=X Nx=10}
N 500 30 500 -60 {lab=out_n}
N 460 60 460 10 {lab=vsink}
N 500 60 500 90 {lab=vss}
N 500 90 500 160 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 60 0 0 {name=Qsink_n2 model=npn13G2 spiceprefix=X Nx=10}
N 620 30 620 -60 {lab=out_n}
N 580 60 580 10 {lab=vsink}
N 620 60 620 90 {lab=vss}
N 620 90 620 160 {lab=vss}
T {Emitter followers Qfollow_p, Qfollow_n} 480 -300 0 0 0.3 0.3 {}
T {Nx=6: loss under 0.5 dB, Cin under 17 fF} 480 -260 0 0 0.2 0.2 {}
T {Sinks Qsink_p1 to Qsink_n2, base line vsink} 0 200 0 0 0.3 0.3 {}
T {2 x Nx=10: 20 times the Nx=1 reference, 2.0 mA} 0 240 0 0 0.2 0.2 {}
