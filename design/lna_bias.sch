v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA bias with 3-bit trim} -600 -800 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=bc2}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=bc1}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=bc0}
C {opin.sym} -600 -240 0 0 {name=p5 lab=vbias}
C {opin.sym} -600 -200 0 0 {name=p6 lab=vcasc}
C {opin.sym} -600 -160 0 0 {name=p7 lab=vsink}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {reference and trim sinks} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -500 0 0 {name=Qref model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -280 -530 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -280 -470 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -280 -500 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} -100 -500 0 0 {name=Qfixed model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -80 -530 0 0 {name=l5 lab=trim_sum}
C {lab_pin.sym} -120 -500 0 0 {name=l6 lab=iref}
C {lab_pin.sym} -80 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -80 -500 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -500 0 0 {name=Qbit0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -530 0 0 {name=l9 lab=trim_sum}
C {lab_pin.sym} 80 -500 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 120 -470 0 0 {name=l11 lab=emitter0}
C {lab_pin.sym} 120 -500 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -350 0 0 {name=Mbit0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 0 {name=l13 lab=emitter0}
C {lab_pin.sym} 80 -350 0 0 {name=l14 lab=bc0}
C {lab_pin.sym} 120 -320 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -350 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 350 -500 0 0 {name=Qbit1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 370 -530 0 0 {name=l17 lab=trim_sum}
C {lab_pin.sym} 330 -500 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 370 -470 0 0 {name=l19 lab=emitter1}
C {lab_pin.sym} 370 -500 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -350 0 0 {name=Mbit1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -380 0 0 {name=l21 lab=emitter1}
C {lab_pin.sym} 330 -350 0 0 {name=l22 lab=bc1}
C {lab_pin.sym} 370 -320 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 370 -350 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -500 0 0 {name=Qbit2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 -530 0 0 {name=l25 lab=trim_sum}
C {lab_pin.sym} 580 -500 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 620 -470 0 0 {name=l27 lab=emitter2}
C {lab_pin.sym} 620 -500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=Mbit2 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l29 lab=emitter2}
C {lab_pin.sym} 580 -350 0 0 {name=l30 lab=bc2}
C {lab_pin.sym} 620 -320 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -350 0 0 {name=l32 lab=vss}
T {20 um per emitter keeps the switch drop under 1 mV} 100 -280 0 0 0.2 0.2 {}
T {trim mirror and driver reference} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 0 0 0 {name=Mtrim l=0.5u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} -320 0 0 0 {name=l34 lab=trim_sum}
C {lab_pin.sym} -280 30 0 0 {name=l35 lab=trim_sum}
C {lab_pin.sym} -280 0 0 0 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=Mbias l=0.5u w=350u ng=35 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} -120 0 0 0 {name=l38 lab=trim_sum}
C {lab_pin.sym} -80 30 0 0 {name=l39 lab=vbias}
C {lab_pin.sym} -80 0 0 0 {name=l40 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=vbias}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=base_qb}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vss}
T {Nx=4, 1:20 to one driver} 140 250 0 0 0.2 0.2 {}
T {wide fingers keep the sink Vce above 0.5 V at ss_cold} -400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=Rb w=0.5u l=20.6u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l45 lab=vbias}
C {lab_pin.sym} 300 130 0 0 {name=l46 lab=base_qb}
T {20 x 5 kohm plus 8 kohm of base-current compensation} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 100 0 0 {name=Cbias model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=l47 lab=vbias}
C {lab_pin.sym} 500 130 0 0 {name=l48 lab=vss}
T {sink reference} -400 400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 700 0 0 {name=Qsink model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} -280 670 0 0 {name=l49 lab=sink_ref}
C {lab_pin.sym} -320 700 0 0 {name=l50 lab=iref}
C {lab_pin.sym} -280 730 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -280 700 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 500 0 0 {name=Msink l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} -320 500 0 0 {name=l54 lab=sink_ref}
C {lab_pin.sym} -280 530 0 0 {name=l55 lab=sink_ref}
C {lab_pin.sym} -280 500 0 0 {name=l56 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 500 0 0 {name=Mvsink l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} -120 500 0 0 {name=l58 lab=sink_ref}
C {lab_pin.sym} -80 530 0 0 {name=l59 lab=vsink}
C {lab_pin.sym} -80 500 0 0 {name=l60 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 100 700 0 0 {name=Qv model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 670 0 0 {name=l61 lab=vsink}
C {lab_pin.sym} 80 700 0 0 {name=l62 lab=base_qv}
C {lab_pin.sym} 120 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 120 700 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rv w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l65 lab=vsink}
C {lab_pin.sym} 300 630 0 0 {name=l66 lab=base_qv}
T {15 kohm offsets the sink base currents} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=Csink model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l67 lab=vsink}
C {lab_pin.sym} 500 630 0 0 {name=l68 lab=vss}
T {cascode divider} -400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 1000 0 0 {name=Rtop w=4u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 970 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} -300 1030 0 0 {name=l70 lab=vcasc}
T {Rtop length sets the ratio, about 0.08 % per 0.1 um} -260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 1100 0 0 {name=Rbottom w=4u l=38u model=rppd body=vss spiceprefix=X b=2 m=1}
C {lab_pin.sym} -300 1070 0 0 {name=l71 lab=vcasc}
C {lab_pin.sym} -300 1130 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 1050 0 0 {name=Ccasc1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} -100 1020 0 0 {name=l73 lab=vcasc}
C {lab_pin.sym} -100 1080 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 1050 0 0 {name=Ccasc2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1020 0 0 {name=l75 lab=vcasc}
C {lab_pin.sym} 100 1080 0 0 {name=l76 lab=vss}
