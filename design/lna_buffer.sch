v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=in_p}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=in_n}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=out_p}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vsink}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Qfollow_p model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=out_p}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qsink_p1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vsink}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=Qsink_p2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 170 -30 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 130 0 0 0 {name=l10 lab=vsink}
C {lab_pin.sym} 170 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 170 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 0 {name=Qfollow_n model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 480 -200 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 520 -170 0 1 {name=l15 lab=out_n}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Qsink_n1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=vsink}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 650 0 0 0 {name=Qsink_n2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 670 -30 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} 630 0 0 0 {name=l22 lab=vsink}
C {lab_pin.sym} 670 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=l24 lab=vss}
T {Nx=6: loss under 0.5 dB, Cin under 17 fF} 80 -240 0 0 0.2 0.2 {}
T {2 x Nx=10: 20 times the Nx=1 reference, 2.0 mA} 0 60 0 0 0.2 0.2 {}
