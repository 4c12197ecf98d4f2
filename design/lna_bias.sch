v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -80 0 1 {name=p1 lab=iref}
C {iopin.sym} -440 2640 0 1 {name=p2 lab=bc2}
C {iopin.sym} -440 1850 0 1 {name=p3 lab=bc1}
C {iopin.sym} -440 1420 0 1 {name=p4 lab=bc0}
C {iopin.sym} 2760 1000 0 0 {name=p5 lab=vbias}
C {iopin.sym} 2760 2620 0 0 {name=p6 lab=vcasc}
C {iopin.sym} 2760 1100 0 0 {name=p7 lab=vsink}
C {iopin.sym} -440 -400 0 1 {name=p8 lab=vcc}
C {iopin.sym} -440 2760 0 1 {name=p9 lab=vss}
T {lna_bias: reference mirror with 3-bit trim, cascode divider, sink reference (written by design/draw_cells.py)} -440 -560 0 0 0.5 0.5 {}
T {Qref0 to Qref19: npn13G2 Nx=5, reference diode} 0 -250 0 0 0.3 0.3 {}
T {100 uA over 100 emitters sets 1 uA a trim emitter} 0 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref0 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 20 -30 20 -80 {lab=iref}
N -20 0 -20 -80 {lab=iref}
N 20 30 20 70 {lab=vss}
N 20 0 20 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 0 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 100 -30 100 -80 {lab=iref}
N 60 0 60 -80 {lab=iref}
N 100 30 100 70 {lab=vss}
N 100 0 100 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 180 -30 180 -80 {lab=iref}
N 140 0 140 -80 {lab=iref}
N 180 30 180 70 {lab=vss}
N 180 0 180 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Qref3 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 260 -30 260 -80 {lab=iref}
N 220 0 220 -80 {lab=iref}
N 260 30 260 70 {lab=vss}
N 260 0 260 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Qref4 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 340 -30 340 -80 {lab=iref}
N 300 0 300 -80 {lab=iref}
N 340 30 340 70 {lab=vss}
N 340 0 340 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qref5 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 420 -30 420 -80 {lab=iref}
N 380 0 380 -80 {lab=iref}
N 420 30 420 70 {lab=vss}
N 420 0 420 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qref6 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 500 -30 500 -80 {lab=iref}
N 460 0 460 -80 {lab=iref}
N 500 30 500 70 {lab=vss}
N 500 0 500 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Qref7 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 580 -30 580 -80 {lab=iref}
N 540 0 540 -80 {lab=iref}
N 580 30 580 70 {lab=vss}
N 580 0 580 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Qref8 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 660 -30 660 -80 {lab=iref}
N 620 0 620 -80 {lab=iref}
N 660 30 660 70 {lab=vss}
N 660 0 660 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Qref9 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 740 -30 740 -80 {lab=iref}
N 700 0 700 -80 {lab=iref}
N 740 30 740 70 {lab=vss}
N 740 0 740 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qref10 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 820 -30 820 -80 {lab=iref}
N 780 0 780 -80 {lab=iref}
N 820 30 820 70 {lab=vss}
N 820 0 820 30 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=Qref11 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 900 -30 900 -80 {lab=iref}
N 860 0 860 -80 {lab=iref}
N 900 30 900 70 {lab=vss}
N 900 0 900 30 {lab=vss}
N -100 -80 900 -80 {lab=iref}
N -340 70 900 70 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 180 0 0 {name=Qref12 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 20 150 20 100 {lab=iref}
N -20 180 -20 100 {lab=iref}
N 20 210 20 250 {lab=vss}
N 20 180 20 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 180 0 0 {name=Qref13 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 100 150 100 100 {lab=iref}
N 60 180 60 100 {lab=iref}
N 100 210 100 250 {lab=vss}
N 100 180 100 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 180 0 0 {name=Qref14 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 180 150 180 100 {lab=iref}
N 140 180 140 100 {lab=iref}
N 180 210 180 250 {lab=vss}
N 180 180 180 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 180 0 0 {name=Qref15 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 260 150 260 100 {lab=iref}
N 220 180 220 100 {lab=iref}
N 260 210 260 250 {lab=vss}
N 260 180 260 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 180 0 0 {name=Qref16 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 340 150 340 100 {lab=iref}
N 300 180 300 100 {lab=iref}
N 340 210 340 250 {lab=vss}
N 340 180 340 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 180 0 0 {name=Qref17 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 420 150 420 100 {lab=iref}
N 380 180 380 100 {lab=iref}
N 420 210 420 250 {lab=vss}
N 420 180 420 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 180 0 0 {name=Qref18 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 500 150 500 100 {lab=iref}
N 460 180 460 100 {lab=iref}
N 500 210 500 250 {lab=vss}
N 500 180 500 210 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 180 0 0 {name=Qref19 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 580 150 580 100 {lab=iref}
N 540 180 540 100 {lab=iref}
N 580 210 580 250 {lab=vss}
N 580 180 580 210 {lab=vss}
N -100 100 580 100 {lab=iref}
N -340 250 580 250 {lab=vss}
T {Qsink0 to Qsink7: npn13G2 Nx=5} 0 280 0 0 0.3 0.3 {}
T {40 uA for the sink branch} 660 280 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 430 0 0 {name=Qsink0 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 20 400 20 350 {lab=sink_ref}
N -20 430 -20 380 {lab=iref}
N 20 460 20 500 {lab=vss}
N 20 430 20 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 430 0 0 {name=Qsink1 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 100 400 100 350 {lab=sink_ref}
N 60 430 60 380 {lab=iref}
N 100 460 100 500 {lab=vss}
N 100 430 100 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 430 0 0 {name=Qsink2 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 180 400 180 350 {lab=sink_ref}
N 140 430 140 380 {lab=iref}
N 180 460 180 500 {lab=vss}
N 180 430 180 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 430 0 0 {name=Qsink3 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 260 400 260 350 {lab=sink_ref}
N 220 430 220 380 {lab=iref}
N 260 460 260 500 {lab=vss}
N 260 430 260 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 430 0 0 {name=Qsink4 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 340 400 340 350 {lab=sink_ref}
N 300 430 300 380 {lab=iref}
N 340 460 340 500 {lab=vss}
N 340 430 340 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 430 0 0 {name=Qsink5 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 420 400 420 350 {lab=sink_ref}
N 380 430 380 380 {lab=iref}
N 420 460 420 500 {lab=vss}
N 420 430 420 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 430 0 0 {name=Qsink6 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 500 400 500 350 {lab=sink_ref}
N 460 430 460 380 {lab=iref}
N 500 460 500 500 {lab=vss}
N 500 430 500 460 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 430 0 0 {name=Qsink7 model=npn13G2 spiceprefix=X Nx=5 hide_texts=true}
N 580 400 580 350 {lab=sink_ref}
N 540 430 540 380 {lab=iref}
N 580 460 580 500 {lab=vss}
N 580 430 580 460 {lab=vss}
N 20 350 1640 350 {lab=sink_ref}
N -100 380 540 380 {lab=iref}
N -340 500 580 500 {lab=vss}
T {Qfixed0 to Qfixed30: npn13G2 Nx=4} 0 530 0 0 0.3 0.3 {}
T {fixed leg, 124 emitters} 660 530 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 680 0 0 {name=Qfixed0 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 20 650 20 600 {lab=trim_sum}
N -20 680 -20 630 {lab=iref}
N 20 710 20 750 {lab=vss}
N 20 680 20 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 680 0 0 {name=Qfixed1 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 100 650 100 600 {lab=trim_sum}
N 60 680 60 630 {lab=iref}
N 100 710 100 750 {lab=vss}
N 100 680 100 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 680 0 0 {name=Qfixed2 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 180 650 180 600 {lab=trim_sum}
N 140 680 140 630 {lab=iref}
N 180 710 180 750 {lab=vss}
N 180 680 180 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 680 0 0 {name=Qfixed3 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 260 650 260 600 {lab=trim_sum}
N 220 680 220 630 {lab=iref}
N 260 710 260 750 {lab=vss}
N 260 680 260 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 680 0 0 {name=Qfixed4 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 340 650 340 600 {lab=trim_sum}
N 300 680 300 630 {lab=iref}
N 340 710 340 750 {lab=vss}
N 340 680 340 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 680 0 0 {name=Qfixed5 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 420 650 420 600 {lab=trim_sum}
N 380 680 380 630 {lab=iref}
N 420 710 420 750 {lab=vss}
N 420 680 420 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 680 0 0 {name=Qfixed6 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 500 650 500 600 {lab=trim_sum}
N 460 680 460 630 {lab=iref}
N 500 710 500 750 {lab=vss}
N 500 680 500 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 680 0 0 {name=Qfixed7 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 580 650 580 600 {lab=trim_sum}
N 540 680 540 630 {lab=iref}
N 580 710 580 750 {lab=vss}
N 580 680 580 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 680 0 0 {name=Qfixed8 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 660 650 660 600 {lab=trim_sum}
N 620 680 620 630 {lab=iref}
N 660 710 660 750 {lab=vss}
N 660 680 660 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 680 0 0 {name=Qfixed9 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 740 650 740 600 {lab=trim_sum}
N 700 680 700 630 {lab=iref}
N 740 710 740 750 {lab=vss}
N 740 680 740 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 680 0 0 {name=Qfixed10 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 820 650 820 600 {lab=trim_sum}
N 780 680 780 630 {lab=iref}
N 820 710 820 750 {lab=vss}
N 820 680 820 710 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 680 0 0 {name=Qfixed11 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 900 650 900 600 {lab=trim_sum}
N 860 680 860 630 {lab=iref}
N 900 710 900 750 {lab=vss}
N 900 680 900 710 {lab=vss}
N 20 600 1000 600 {lab=trim_sum}
N -100 630 860 630 {lab=iref}
N -340 750 900 750 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 860 0 0 {name=Qfixed12 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 20 830 20 780 {lab=trim_sum}
N -20 860 -20 810 {lab=iref}
N 20 890 20 930 {lab=vss}
N 20 860 20 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 860 0 0 {name=Qfixed13 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 100 830 100 780 {lab=trim_sum}
N 60 860 60 810 {lab=iref}
N 100 890 100 930 {lab=vss}
N 100 860 100 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 860 0 0 {name=Qfixed14 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 180 830 180 780 {lab=trim_sum}
N 140 860 140 810 {lab=iref}
N 180 890 180 930 {lab=vss}
N 180 860 180 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 860 0 0 {name=Qfixed15 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 260 830 260 780 {lab=trim_sum}
N 220 860 220 810 {lab=iref}
N 260 890 260 930 {lab=vss}
N 260 860 260 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 860 0 0 {name=Qfixed16 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 340 830 340 780 {lab=trim_sum}
N 300 860 300 810 {lab=iref}
N 340 890 340 930 {lab=vss}
N 340 860 340 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 860 0 0 {name=Qfixed17 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 420 830 420 780 {lab=trim_sum}
N 380 860 380 810 {lab=iref}
N 420 890 420 930 {lab=vss}
N 420 860 420 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 860 0 0 {name=Qfixed18 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 500 830 500 780 {lab=trim_sum}
N 460 860 460 810 {lab=iref}
N 500 890 500 930 {lab=vss}
N 500 860 500 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 860 0 0 {name=Qfixed19 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 580 830 580 780 {lab=trim_sum}
N 540 860 540 810 {lab=iref}
N 580 890 580 930 {lab=vss}
N 580 860 580 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 860 0 0 {name=Qfixed20 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 660 830 660 780 {lab=trim_sum}
N 620 860 620 810 {lab=iref}
N 660 890 660 930 {lab=vss}
N 660 860 660 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 860 0 0 {name=Qfixed21 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 740 830 740 780 {lab=trim_sum}
N 700 860 700 810 {lab=iref}
N 740 890 740 930 {lab=vss}
N 740 860 740 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 860 0 0 {name=Qfixed22 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 820 830 820 780 {lab=trim_sum}
N 780 860 780 810 {lab=iref}
N 820 890 820 930 {lab=vss}
N 820 860 820 890 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 860 0 0 {name=Qfixed23 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 900 830 900 780 {lab=trim_sum}
N 860 860 860 810 {lab=iref}
N 900 890 900 930 {lab=vss}
N 900 860 900 890 {lab=vss}
N 20 780 1000 780 {lab=trim_sum}
N -100 810 860 810 {lab=iref}
N -340 930 900 930 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=Qfixed24 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 20 1010 20 960 {lab=trim_sum}
N -20 1040 -20 990 {lab=iref}
N 20 1070 20 1110 {lab=vss}
N 20 1040 20 1070 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 1040 0 0 {name=Qfixed25 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 100 1010 100 960 {lab=trim_sum}
N 60 1040 60 990 {lab=iref}
N 100 1070 100 1110 {lab=vss}
N 100 1040 100 1070 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1040 0 0 {name=Qfixed26 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 180 1010 180 960 {lab=trim_sum}
N 140 1040 140 990 {lab=iref}
N 180 1070 180 1110 {lab=vss}
N 180 1040 180 1070 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1040 0 0 {name=Qfixed27 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 260 1010 260 960 {lab=trim_sum}
N 220 1040 220 990 {lab=iref}
N 260 1070 260 1110 {lab=vss}
N 260 1040 260 1070 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1040 0 0 {name=Qfixed28 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 340 1010 340 960 {lab=trim_sum}
N 300 1040 300 990 {lab=iref}
N 340 1070 340 1110 {lab=vss}
N 340 1040 340 1070 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1040 0 0 {name=Qfixed29 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 420 1010 420 960 {lab=trim_sum}
N 380 1040 380 990 {lab=iref}
N 420 1070 420 1110 {lab=vss}
N 420 1040 420 1070 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1040 0 0 {name=Qfixed30 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
N 500 1010 500 960 {lab=trim_sum}
N 460 1040 460 990 {lab=iref}
N 500 1070 500 1110 {lab=vss}
N 500 1040 500 1070 {lab=vss}
N 20 960 1000 960 {lab=trim_sum}
N -100 990 460 990 {lab=iref}
N -340 1110 500 1110 {lab=vss}
T {Qbit0_0 to Qbit0_11: npn13G2 Nx=1} 0 1140 0 0 0.3 0.3 {}
T {bit 0: 12 single emitters} 660 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1290 0 0 {name=Qbit0_0 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 1260 20 1210 {lab=trim_sum}
N -20 1290 -20 1240 {lab=iref}
N 20 1320 20 1360 {lab=emitter0}
N 20 1290 40 1290 {lab=vss}
N 40 1290 40 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 1290 0 0 {name=Qbit0_1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 1260 100 1210 {lab=trim_sum}
N 60 1290 60 1240 {lab=iref}
N 100 1320 100 1360 {lab=emitter0}
N 100 1290 120 1290 {lab=vss}
N 120 1290 120 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1290 0 0 {name=Qbit0_2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 1260 180 1210 {lab=trim_sum}
N 140 1290 140 1240 {lab=iref}
N 180 1320 180 1360 {lab=emitter0}
N 180 1290 200 1290 {lab=vss}
N 200 1290 200 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1290 0 0 {name=Qbit0_3 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 1260 260 1210 {lab=trim_sum}
N 220 1290 220 1240 {lab=iref}
N 260 1320 260 1360 {lab=emitter0}
N 260 1290 280 1290 {lab=vss}
N 280 1290 280 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1290 0 0 {name=Qbit0_4 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 1260 340 1210 {lab=trim_sum}
N 300 1290 300 1240 {lab=iref}
N 340 1320 340 1360 {lab=emitter0}
N 340 1290 360 1290 {lab=vss}
N 360 1290 360 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1290 0 0 {name=Qbit0_5 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 1260 420 1210 {lab=trim_sum}
N 380 1290 380 1240 {lab=iref}
N 420 1320 420 1360 {lab=emitter0}
N 420 1290 440 1290 {lab=vss}
N 440 1290 440 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1290 0 0 {name=Qbit0_6 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 1260 500 1210 {lab=trim_sum}
N 460 1290 460 1240 {lab=iref}
N 500 1320 500 1360 {lab=emitter0}
N 500 1290 520 1290 {lab=vss}
N 520 1290 520 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1290 0 0 {name=Qbit0_7 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 1260 580 1210 {lab=trim_sum}
N 540 1290 540 1240 {lab=iref}
N 580 1320 580 1360 {lab=emitter0}
N 580 1290 600 1290 {lab=vss}
N 600 1290 600 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1290 0 0 {name=Qbit0_8 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 1260 660 1210 {lab=trim_sum}
N 620 1290 620 1240 {lab=iref}
N 660 1320 660 1360 {lab=emitter0}
N 660 1290 680 1290 {lab=vss}
N 680 1290 680 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1290 0 0 {name=Qbit0_9 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 1260 740 1210 {lab=trim_sum}
N 700 1290 700 1240 {lab=iref}
N 740 1320 740 1360 {lab=emitter0}
N 740 1290 760 1290 {lab=vss}
N 760 1290 760 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1290 0 0 {name=Qbit0_10 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 1260 820 1210 {lab=trim_sum}
N 780 1290 780 1240 {lab=iref}
N 820 1320 820 1360 {lab=emitter0}
N 820 1290 840 1290 {lab=vss}
N 840 1290 840 1340 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 1290 0 0 {name=Qbit0_11 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 1260 900 1210 {lab=trim_sum}
N 860 1290 860 1240 {lab=iref}
N 900 1320 900 1360 {lab=emitter0}
N 900 1290 920 1290 {lab=vss}
N 920 1290 920 1340 {lab=vss}
N 20 1210 1000 1210 {lab=trim_sum}
N -100 1240 860 1240 {lab=iref}
N -220 1360 900 1360 {lab=emitter0}
N 40 1340 960 1340 {lab=vss}
C {lab_pin.sym} 960 1340 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1420 0 0 {name=Mbit0 model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=2 m=1}
N -220 1360 -220 1390 {lab=emitter0}
N -220 1420 -220 1450 {lab=vss}
N -220 1450 -340 1450 {lab=vss}
N -440 1420 -260 1420 {lab=bc0}
C {lab_wire.sym} -160 1360 0 0 {name=n1 lab=emitter0}
T {Qbit1_0 to Qbit1_23: npn13G2 Nx=1} 0 1390 0 0 0.3 0.3 {}
T {bit 1: 24 single emitters} 660 1390 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1540 0 0 {name=Qbit1_0 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 1510 20 1460 {lab=trim_sum}
N -20 1540 -20 1490 {lab=iref}
N 20 1570 20 1610 {lab=emitter1}
N 20 1540 40 1540 {lab=vss}
N 40 1540 40 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 1540 0 0 {name=Qbit1_1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 1510 100 1460 {lab=trim_sum}
N 60 1540 60 1490 {lab=iref}
N 100 1570 100 1610 {lab=emitter1}
N 100 1540 120 1540 {lab=vss}
N 120 1540 120 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1540 0 0 {name=Qbit1_2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 1510 180 1460 {lab=trim_sum}
N 140 1540 140 1490 {lab=iref}
N 180 1570 180 1610 {lab=emitter1}
N 180 1540 200 1540 {lab=vss}
N 200 1540 200 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1540 0 0 {name=Qbit1_3 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 1510 260 1460 {lab=trim_sum}
N 220 1540 220 1490 {lab=iref}
N 260 1570 260 1610 {lab=emitter1}
N 260 1540 280 1540 {lab=vss}
N 280 1540 280 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1540 0 0 {name=Qbit1_4 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 1510 340 1460 {lab=trim_sum}
N 300 1540 300 1490 {lab=iref}
N 340 1570 340 1610 {lab=emitter1}
N 340 1540 360 1540 {lab=vss}
N 360 1540 360 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1540 0 0 {name=Qbit1_5 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 1510 420 1460 {lab=trim_sum}
N 380 1540 380 1490 {lab=iref}
N 420 1570 420 1610 {lab=emitter1}
N 420 1540 440 1540 {lab=vss}
N 440 1540 440 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1540 0 0 {name=Qbit1_6 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 1510 500 1460 {lab=trim_sum}
N 460 1540 460 1490 {lab=iref}
N 500 1570 500 1610 {lab=emitter1}
N 500 1540 520 1540 {lab=vss}
N 520 1540 520 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1540 0 0 {name=Qbit1_7 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 1510 580 1460 {lab=trim_sum}
N 540 1540 540 1490 {lab=iref}
N 580 1570 580 1610 {lab=emitter1}
N 580 1540 600 1540 {lab=vss}
N 600 1540 600 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1540 0 0 {name=Qbit1_8 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 1510 660 1460 {lab=trim_sum}
N 620 1540 620 1490 {lab=iref}
N 660 1570 660 1610 {lab=emitter1}
N 660 1540 680 1540 {lab=vss}
N 680 1540 680 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1540 0 0 {name=Qbit1_9 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 1510 740 1460 {lab=trim_sum}
N 700 1540 700 1490 {lab=iref}
N 740 1570 740 1610 {lab=emitter1}
N 740 1540 760 1540 {lab=vss}
N 760 1540 760 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1540 0 0 {name=Qbit1_10 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 1510 820 1460 {lab=trim_sum}
N 780 1540 780 1490 {lab=iref}
N 820 1570 820 1610 {lab=emitter1}
N 820 1540 840 1540 {lab=vss}
N 840 1540 840 1590 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 1540 0 0 {name=Qbit1_11 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 1510 900 1460 {lab=trim_sum}
N 860 1540 860 1490 {lab=iref}
N 900 1570 900 1610 {lab=emitter1}
N 900 1540 920 1540 {lab=vss}
N 920 1540 920 1590 {lab=vss}
N 20 1460 1000 1460 {lab=trim_sum}
N -100 1490 860 1490 {lab=iref}
N -220 1610 900 1610 {lab=emitter1}
N 40 1590 960 1590 {lab=vss}
C {lab_pin.sym} 960 1590 0 1 {name=l2 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1720 0 0 {name=Qbit1_12 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 1690 20 1640 {lab=trim_sum}
N -20 1720 -20 1670 {lab=iref}
N 20 1750 20 1790 {lab=emitter1}
N 20 1720 40 1720 {lab=vss}
N 40 1720 40 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 1720 0 0 {name=Qbit1_13 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 1690 100 1640 {lab=trim_sum}
N 60 1720 60 1670 {lab=iref}
N 100 1750 100 1790 {lab=emitter1}
N 100 1720 120 1720 {lab=vss}
N 120 1720 120 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1720 0 0 {name=Qbit1_14 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 1690 180 1640 {lab=trim_sum}
N 140 1720 140 1670 {lab=iref}
N 180 1750 180 1790 {lab=emitter1}
N 180 1720 200 1720 {lab=vss}
N 200 1720 200 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1720 0 0 {name=Qbit1_15 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 1690 260 1640 {lab=trim_sum}
N 220 1720 220 1670 {lab=iref}
N 260 1750 260 1790 {lab=emitter1}
N 260 1720 280 1720 {lab=vss}
N 280 1720 280 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1720 0 0 {name=Qbit1_16 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 1690 340 1640 {lab=trim_sum}
N 300 1720 300 1670 {lab=iref}
N 340 1750 340 1790 {lab=emitter1}
N 340 1720 360 1720 {lab=vss}
N 360 1720 360 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1720 0 0 {name=Qbit1_17 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 1690 420 1640 {lab=trim_sum}
N 380 1720 380 1670 {lab=iref}
N 420 1750 420 1790 {lab=emitter1}
N 420 1720 440 1720 {lab=vss}
N 440 1720 440 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1720 0 0 {name=Qbit1_18 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 1690 500 1640 {lab=trim_sum}
N 460 1720 460 1670 {lab=iref}
N 500 1750 500 1790 {lab=emitter1}
N 500 1720 520 1720 {lab=vss}
N 520 1720 520 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1720 0 0 {name=Qbit1_19 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 1690 580 1640 {lab=trim_sum}
N 540 1720 540 1670 {lab=iref}
N 580 1750 580 1790 {lab=emitter1}
N 580 1720 600 1720 {lab=vss}
N 600 1720 600 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1720 0 0 {name=Qbit1_20 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 1690 660 1640 {lab=trim_sum}
N 620 1720 620 1670 {lab=iref}
N 660 1750 660 1790 {lab=emitter1}
N 660 1720 680 1720 {lab=vss}
N 680 1720 680 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1720 0 0 {name=Qbit1_21 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 1690 740 1640 {lab=trim_sum}
N 700 1720 700 1670 {lab=iref}
N 740 1750 740 1790 {lab=emitter1}
N 740 1720 760 1720 {lab=vss}
N 760 1720 760 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1720 0 0 {name=Qbit1_22 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 1690 820 1640 {lab=trim_sum}
N 780 1720 780 1670 {lab=iref}
N 820 1750 820 1790 {lab=emitter1}
N 820 1720 840 1720 {lab=vss}
N 840 1720 840 1770 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 1720 0 0 {name=Qbit1_23 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 1690 900 1640 {lab=trim_sum}
N 860 1720 860 1670 {lab=iref}
N 900 1750 900 1790 {lab=emitter1}
N 900 1720 920 1720 {lab=vss}
N 920 1720 920 1770 {lab=vss}
N 20 1640 1000 1640 {lab=trim_sum}
N -100 1670 860 1670 {lab=iref}
N -220 1790 900 1790 {lab=emitter1}
N 40 1770 960 1770 {lab=vss}
C {lab_pin.sym} 960 1770 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1850 0 0 {name=Mbit1 model=sg13_lv_nmos spiceprefix=X w=40e-6 l=0.13e-6 ng=4 m=1}
N -220 1610 -220 1820 {lab=emitter1}
N -220 1850 -220 1880 {lab=vss}
N -220 1880 -340 1880 {lab=vss}
N -440 1850 -260 1850 {lab=bc1}
C {lab_wire.sym} -160 1610 0 0 {name=n2 lab=emitter1}
T {Qbit2_0 to Qbit2_47: npn13G2 Nx=1} 0 1820 0 0 0.3 0.3 {}
T {bit 2: 48 single emitters} 660 1820 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 1970 0 0 {name=Qbit2_0 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 1940 20 1890 {lab=trim_sum}
N -20 1970 -20 1920 {lab=iref}
N 20 2000 20 2040 {lab=emitter2}
N 20 1970 40 1970 {lab=vss}
N 40 1970 40 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 1970 0 0 {name=Qbit2_1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 1940 100 1890 {lab=trim_sum}
N 60 1970 60 1920 {lab=iref}
N 100 2000 100 2040 {lab=emitter2}
N 100 1970 120 1970 {lab=vss}
N 120 1970 120 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 1970 0 0 {name=Qbit2_2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 1940 180 1890 {lab=trim_sum}
N 140 1970 140 1920 {lab=iref}
N 180 2000 180 2040 {lab=emitter2}
N 180 1970 200 1970 {lab=vss}
N 200 1970 200 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1970 0 0 {name=Qbit2_3 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 1940 260 1890 {lab=trim_sum}
N 220 1970 220 1920 {lab=iref}
N 260 2000 260 2040 {lab=emitter2}
N 260 1970 280 1970 {lab=vss}
N 280 1970 280 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 1970 0 0 {name=Qbit2_4 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 1940 340 1890 {lab=trim_sum}
N 300 1970 300 1920 {lab=iref}
N 340 2000 340 2040 {lab=emitter2}
N 340 1970 360 1970 {lab=vss}
N 360 1970 360 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1970 0 0 {name=Qbit2_5 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 1940 420 1890 {lab=trim_sum}
N 380 1970 380 1920 {lab=iref}
N 420 2000 420 2040 {lab=emitter2}
N 420 1970 440 1970 {lab=vss}
N 440 1970 440 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1970 0 0 {name=Qbit2_6 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 1940 500 1890 {lab=trim_sum}
N 460 1970 460 1920 {lab=iref}
N 500 2000 500 2040 {lab=emitter2}
N 500 1970 520 1970 {lab=vss}
N 520 1970 520 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 1970 0 0 {name=Qbit2_7 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 1940 580 1890 {lab=trim_sum}
N 540 1970 540 1920 {lab=iref}
N 580 2000 580 2040 {lab=emitter2}
N 580 1970 600 1970 {lab=vss}
N 600 1970 600 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 1970 0 0 {name=Qbit2_8 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 1940 660 1890 {lab=trim_sum}
N 620 1970 620 1920 {lab=iref}
N 660 2000 660 2040 {lab=emitter2}
N 660 1970 680 1970 {lab=vss}
N 680 1970 680 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1970 0 0 {name=Qbit2_9 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 1940 740 1890 {lab=trim_sum}
N 700 1970 700 1920 {lab=iref}
N 740 2000 740 2040 {lab=emitter2}
N 740 1970 760 1970 {lab=vss}
N 760 1970 760 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1970 0 0 {name=Qbit2_10 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 1940 820 1890 {lab=trim_sum}
N 780 1970 780 1920 {lab=iref}
N 820 2000 820 2040 {lab=emitter2}
N 820 1970 840 1970 {lab=vss}
N 840 1970 840 2020 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 1970 0 0 {name=Qbit2_11 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 1940 900 1890 {lab=trim_sum}
N 860 1970 860 1920 {lab=iref}
N 900 2000 900 2040 {lab=emitter2}
N 900 1970 920 1970 {lab=vss}
N 920 1970 920 2020 {lab=vss}
N 20 1890 1000 1890 {lab=trim_sum}
N -100 1920 860 1920 {lab=iref}
N -220 2040 900 2040 {lab=emitter2}
N 40 2020 960 2020 {lab=vss}
C {lab_pin.sym} 960 2020 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2150 0 0 {name=Qbit2_12 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 2120 20 2070 {lab=trim_sum}
N -20 2150 -20 2100 {lab=iref}
N 20 2180 20 2220 {lab=emitter2}
N 20 2150 40 2150 {lab=vss}
N 40 2150 40 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 2150 0 0 {name=Qbit2_13 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 2120 100 2070 {lab=trim_sum}
N 60 2150 60 2100 {lab=iref}
N 100 2180 100 2220 {lab=emitter2}
N 100 2150 120 2150 {lab=vss}
N 120 2150 120 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 2150 0 0 {name=Qbit2_14 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 2120 180 2070 {lab=trim_sum}
N 140 2150 140 2100 {lab=iref}
N 180 2180 180 2220 {lab=emitter2}
N 180 2150 200 2150 {lab=vss}
N 200 2150 200 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 2150 0 0 {name=Qbit2_15 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 2120 260 2070 {lab=trim_sum}
N 220 2150 220 2100 {lab=iref}
N 260 2180 260 2220 {lab=emitter2}
N 260 2150 280 2150 {lab=vss}
N 280 2150 280 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2150 0 0 {name=Qbit2_16 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 2120 340 2070 {lab=trim_sum}
N 300 2150 300 2100 {lab=iref}
N 340 2180 340 2220 {lab=emitter2}
N 340 2150 360 2150 {lab=vss}
N 360 2150 360 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2150 0 0 {name=Qbit2_17 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 2120 420 2070 {lab=trim_sum}
N 380 2150 380 2100 {lab=iref}
N 420 2180 420 2220 {lab=emitter2}
N 420 2150 440 2150 {lab=vss}
N 440 2150 440 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 2150 0 0 {name=Qbit2_18 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 2120 500 2070 {lab=trim_sum}
N 460 2150 460 2100 {lab=iref}
N 500 2180 500 2220 {lab=emitter2}
N 500 2150 520 2150 {lab=vss}
N 520 2150 520 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 2150 0 0 {name=Qbit2_19 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 2120 580 2070 {lab=trim_sum}
N 540 2150 540 2100 {lab=iref}
N 580 2180 580 2220 {lab=emitter2}
N 580 2150 600 2150 {lab=vss}
N 600 2150 600 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2150 0 0 {name=Qbit2_20 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 2120 660 2070 {lab=trim_sum}
N 620 2150 620 2100 {lab=iref}
N 660 2180 660 2220 {lab=emitter2}
N 660 2150 680 2150 {lab=vss}
N 680 2150 680 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 2150 0 0 {name=Qbit2_21 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 2120 740 2070 {lab=trim_sum}
N 700 2150 700 2100 {lab=iref}
N 740 2180 740 2220 {lab=emitter2}
N 740 2150 760 2150 {lab=vss}
N 760 2150 760 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2150 0 0 {name=Qbit2_22 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 2120 820 2070 {lab=trim_sum}
N 780 2150 780 2100 {lab=iref}
N 820 2180 820 2220 {lab=emitter2}
N 820 2150 840 2150 {lab=vss}
N 840 2150 840 2200 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 2150 0 0 {name=Qbit2_23 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 2120 900 2070 {lab=trim_sum}
N 860 2150 860 2100 {lab=iref}
N 900 2180 900 2220 {lab=emitter2}
N 900 2150 920 2150 {lab=vss}
N 920 2150 920 2200 {lab=vss}
N 20 2070 1000 2070 {lab=trim_sum}
N -100 2100 860 2100 {lab=iref}
N -220 2220 900 2220 {lab=emitter2}
N 40 2200 960 2200 {lab=vss}
C {lab_pin.sym} 960 2200 0 1 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2330 0 0 {name=Qbit2_24 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 2300 20 2250 {lab=trim_sum}
N -20 2330 -20 2280 {lab=iref}
N 20 2360 20 2400 {lab=emitter2}
N 20 2330 40 2330 {lab=vss}
N 40 2330 40 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 2330 0 0 {name=Qbit2_25 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 2300 100 2250 {lab=trim_sum}
N 60 2330 60 2280 {lab=iref}
N 100 2360 100 2400 {lab=emitter2}
N 100 2330 120 2330 {lab=vss}
N 120 2330 120 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 2330 0 0 {name=Qbit2_26 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 2300 180 2250 {lab=trim_sum}
N 140 2330 140 2280 {lab=iref}
N 180 2360 180 2400 {lab=emitter2}
N 180 2330 200 2330 {lab=vss}
N 200 2330 200 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 2330 0 0 {name=Qbit2_27 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 2300 260 2250 {lab=trim_sum}
N 220 2330 220 2280 {lab=iref}
N 260 2360 260 2400 {lab=emitter2}
N 260 2330 280 2330 {lab=vss}
N 280 2330 280 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2330 0 0 {name=Qbit2_28 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 2300 340 2250 {lab=trim_sum}
N 300 2330 300 2280 {lab=iref}
N 340 2360 340 2400 {lab=emitter2}
N 340 2330 360 2330 {lab=vss}
N 360 2330 360 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2330 0 0 {name=Qbit2_29 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 2300 420 2250 {lab=trim_sum}
N 380 2330 380 2280 {lab=iref}
N 420 2360 420 2400 {lab=emitter2}
N 420 2330 440 2330 {lab=vss}
N 440 2330 440 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 2330 0 0 {name=Qbit2_30 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 2300 500 2250 {lab=trim_sum}
N 460 2330 460 2280 {lab=iref}
N 500 2360 500 2400 {lab=emitter2}
N 500 2330 520 2330 {lab=vss}
N 520 2330 520 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 2330 0 0 {name=Qbit2_31 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 2300 580 2250 {lab=trim_sum}
N 540 2330 540 2280 {lab=iref}
N 580 2360 580 2400 {lab=emitter2}
N 580 2330 600 2330 {lab=vss}
N 600 2330 600 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2330 0 0 {name=Qbit2_32 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 2300 660 2250 {lab=trim_sum}
N 620 2330 620 2280 {lab=iref}
N 660 2360 660 2400 {lab=emitter2}
N 660 2330 680 2330 {lab=vss}
N 680 2330 680 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 2330 0 0 {name=Qbit2_33 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 2300 740 2250 {lab=trim_sum}
N 700 2330 700 2280 {lab=iref}
N 740 2360 740 2400 {lab=emitter2}
N 740 2330 760 2330 {lab=vss}
N 760 2330 760 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2330 0 0 {name=Qbit2_34 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 2300 820 2250 {lab=trim_sum}
N 780 2330 780 2280 {lab=iref}
N 820 2360 820 2400 {lab=emitter2}
N 820 2330 840 2330 {lab=vss}
N 840 2330 840 2380 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 2330 0 0 {name=Qbit2_35 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 2300 900 2250 {lab=trim_sum}
N 860 2330 860 2280 {lab=iref}
N 900 2360 900 2400 {lab=emitter2}
N 900 2330 920 2330 {lab=vss}
N 920 2330 920 2380 {lab=vss}
N 20 2250 1000 2250 {lab=trim_sum}
N -100 2280 860 2280 {lab=iref}
N -220 2400 900 2400 {lab=emitter2}
N 40 2380 960 2380 {lab=vss}
C {lab_pin.sym} 960 2380 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2510 0 0 {name=Qbit2_36 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 20 2480 20 2430 {lab=trim_sum}
N -20 2510 -20 2460 {lab=iref}
N 20 2540 20 2580 {lab=emitter2}
N 20 2510 40 2510 {lab=vss}
N 40 2510 40 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 2510 0 0 {name=Qbit2_37 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 100 2480 100 2430 {lab=trim_sum}
N 60 2510 60 2460 {lab=iref}
N 100 2540 100 2580 {lab=emitter2}
N 100 2510 120 2510 {lab=vss}
N 120 2510 120 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 2510 0 0 {name=Qbit2_38 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 180 2480 180 2430 {lab=trim_sum}
N 140 2510 140 2460 {lab=iref}
N 180 2540 180 2580 {lab=emitter2}
N 180 2510 200 2510 {lab=vss}
N 200 2510 200 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 2510 0 0 {name=Qbit2_39 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 260 2480 260 2430 {lab=trim_sum}
N 220 2510 220 2460 {lab=iref}
N 260 2540 260 2580 {lab=emitter2}
N 260 2510 280 2510 {lab=vss}
N 280 2510 280 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 2510 0 0 {name=Qbit2_40 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 340 2480 340 2430 {lab=trim_sum}
N 300 2510 300 2460 {lab=iref}
N 340 2540 340 2580 {lab=emitter2}
N 340 2510 360 2510 {lab=vss}
N 360 2510 360 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2510 0 0 {name=Qbit2_41 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 420 2480 420 2430 {lab=trim_sum}
N 380 2510 380 2460 {lab=iref}
N 420 2540 420 2580 {lab=emitter2}
N 420 2510 440 2510 {lab=vss}
N 440 2510 440 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 2510 0 0 {name=Qbit2_42 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 500 2480 500 2430 {lab=trim_sum}
N 460 2510 460 2460 {lab=iref}
N 500 2540 500 2580 {lab=emitter2}
N 500 2510 520 2510 {lab=vss}
N 520 2510 520 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 2510 0 0 {name=Qbit2_43 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 580 2480 580 2430 {lab=trim_sum}
N 540 2510 540 2460 {lab=iref}
N 580 2540 580 2580 {lab=emitter2}
N 580 2510 600 2510 {lab=vss}
N 600 2510 600 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 2510 0 0 {name=Qbit2_44 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 660 2480 660 2430 {lab=trim_sum}
N 620 2510 620 2460 {lab=iref}
N 660 2540 660 2580 {lab=emitter2}
N 660 2510 680 2510 {lab=vss}
N 680 2510 680 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 2510 0 0 {name=Qbit2_45 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 740 2480 740 2430 {lab=trim_sum}
N 700 2510 700 2460 {lab=iref}
N 740 2540 740 2580 {lab=emitter2}
N 740 2510 760 2510 {lab=vss}
N 760 2510 760 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2510 0 0 {name=Qbit2_46 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 820 2480 820 2430 {lab=trim_sum}
N 780 2510 780 2460 {lab=iref}
N 820 2540 820 2580 {lab=emitter2}
N 820 2510 840 2510 {lab=vss}
N 840 2510 840 2560 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 880 2510 0 0 {name=Qbit2_47 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 900 2480 900 2430 {lab=trim_sum}
N 860 2510 860 2460 {lab=iref}
N 900 2540 900 2580 {lab=emitter2}
N 900 2510 920 2510 {lab=vss}
N 920 2510 920 2560 {lab=vss}
N 20 2430 1000 2430 {lab=trim_sum}
N -100 2460 860 2460 {lab=iref}
N -220 2580 900 2580 {lab=emitter2}
N 40 2560 960 2560 {lab=vss}
C {lab_pin.sym} 960 2560 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 2640 0 0 {name=Mbit2 model=sg13_lv_nmos spiceprefix=X w=80e-6 l=0.13e-6 ng=8 m=1}
N -220 2040 -220 2610 {lab=emitter2}
N -220 2640 -220 2670 {lab=vss}
N -220 2670 -340 2670 {lab=vss}
N -440 2640 -260 2640 {lab=bc2}
C {lab_wire.sym} -160 2040 0 0 {name=n3 lab=emitter2}
T {Mbit0 to Mbit2: wide enough to drop under 1 mV} 0 2660 0 0 0.25 0.25 {}
N -440 -80 -100 -80 {lab=iref}
N -100 -80 -100 2460 {lab=iref}
N -340 70 -340 2760 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -300 0 1 {name=Mtrim model=sg13_hv_pmos spiceprefix=X w=240e-6 l=0.5e-6 ng=24 m=1}
N 1000 -300 1000 -330 {lab=vcc}
N 1000 -330 1000 -400 {lab=vcc}
N 1000 -270 1000 2430 {lab=trim_sum}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 0 {name=Mbias model=sg13_hv_pmos spiceprefix=X w=330e-6 l=0.5e-6 ng=33 m=1}
N 1160 -300 1160 -330 {lab=vcc}
N 1160 -330 1160 -400 {lab=vcc}
N 1040 -300 1120 -300 {lab=trim_sum}
N 1060 -300 1060 -240 {lab=trim_sum}
N 1060 -240 1000 -240 {lab=trim_sum}
C {lab_wire.sym} 1000 450 0 0 {name=n4 lab=trim_sum}
T {Mtrim: 10 um fingers keep Vsg low at ss_cold} 1190 -190 0 0 0.25 0.25 {}
T {Mbias: finger count sets the driver current scale} 1190 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -300 0 1 {name=Msink model=sg13_hv_pmos spiceprefix=X w=60e-6 l=0.5e-6 ng=6 m=1}
N 1640 -300 1640 -330 {lab=vcc}
N 1640 -330 1640 -400 {lab=vcc}
N 1640 -270 1640 350 {lab=sink_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -300 0 0 {name=Mvsink model=sg13_hv_pmos spiceprefix=X w=300e-6 l=0.5e-6 ng=30 m=1}
N 1800 -300 1800 -330 {lab=vcc}
N 1800 -330 1800 -400 {lab=vcc}
N 1680 -300 1760 -300 {lab=sink_ref}
N 1700 -300 1700 -240 {lab=sink_ref}
N 1700 -240 1640 -240 {lab=sink_ref}
C {lab_wire.sym} 1640 100 0 0 {name=n5 lab=sink_ref}
T {Mvsink: 1:5, 200 uA into the sink diode} 1830 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1240 2690 0 0 {name=Qb0 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 1260 2660 1260 2550 {lab=vbias}
N 1220 2690 1220 2640 {lab=base_qb}
N 1260 2720 1260 2760 {lab=vss}
N 1260 2690 1260 2720 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 2690 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 1340 2660 1340 2550 {lab=vbias}
N 1300 2690 1300 2640 {lab=base_qb}
N 1340 2720 1340 2760 {lab=vss}
N 1340 2690 1340 2720 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 2690 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 1420 2660 1420 2550 {lab=vbias}
N 1380 2690 1380 2640 {lab=base_qb}
N 1420 2720 1420 2760 {lab=vss}
N 1420 2690 1420 2720 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1480 2690 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 1500 2660 1500 2550 {lab=vbias}
N 1460 2690 1460 2640 {lab=base_qb}
N 1500 2720 1500 2760 {lab=vss}
N 1500 2690 1500 2720 {lab=vss}
C {sg13g2_pr/rppd.sym} 1200 2595 0 0 {name=Rb model=rppd spiceprefix=X w=0.5e-6 l=20.6e-6 m=1 b=9 body=vss hide_texts=true}
N 1200 2565 1200 2550 {lab=vbias}
N 1200 2625 1200 2640 {lab=base_qb}
N 1200 2640 1460 2640 {lab=base_qb}
C {sg13g2_pr/cap_cmim.sym} 1560 2620 0 0 {name=Cbias model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1 hide_texts=true}
N 1560 2590 1560 2550 {lab=vbias}
N 1560 2650 1560 2760 {lab=vss}
N 1160 2550 1560 2550 {lab=vbias}
C {lab_wire.sym} 1460 2640 0 0 {name=n6 lab=base_qb}
N 1160 -270 1160 2550 {lab=vbias}
C {sg13g2_pr/npn13G2.sym} 1880 2690 0 0 {name=Qv0 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 1900 2660 1900 2550 {lab=vsink}
N 1860 2690 1860 2640 {lab=base_qv}
N 1900 2720 1900 2760 {lab=vss}
N 1900 2690 1900 2720 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 2690 0 0 {name=Qv1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
N 1980 2660 1980 2550 {lab=vsink}
N 1940 2690 1940 2640 {lab=base_qv}
N 1980 2720 1980 2760 {lab=vss}
N 1980 2690 1980 2720 {lab=vss}
C {sg13g2_pr/rppd.sym} 1840 2595 0 0 {name=Rv model=rppd spiceprefix=X w=0.5e-6 l=11e-6 m=1 b=0 body=vss hide_texts=true}
N 1840 2565 1840 2550 {lab=vsink}
N 1840 2625 1840 2640 {lab=base_qv}
N 1840 2640 1940 2640 {lab=base_qv}
C {sg13g2_pr/cap_cmim.sym} 2040 2620 0 0 {name=Csink model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1 hide_texts=true}
N 2040 2590 2040 2550 {lab=vsink}
N 2040 2650 2040 2760 {lab=vss}
N 1800 2550 2040 2550 {lab=vsink}
C {lab_wire.sym} 1940 2640 0 0 {name=n7 lab=base_qv}
N 1800 -270 1800 2550 {lab=vsink}
C {sg13g2_pr/rppd.sym} 2240 2560 0 0 {name=Rtop model=rppd spiceprefix=X w=4e-6 l=3e-6 m=1 b=0 body=vss hide_texts=true}
N 2240 2530 2240 -400 {lab=vcc}
N 2240 2590 2240 2620 {lab=vcasc}
C {sg13g2_pr/rppd.sym} 2240 2690 0 0 {name=Rbottom model=rppd spiceprefix=X w=4e-6 l=38e-6 m=1 b=2 body=vss hide_texts=true}
N 2240 2660 2240 2620 {lab=vcasc}
N 2240 2720 2240 2760 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 2690 0 0 {name=Ccasc1 model=cap_cmim spiceprefix=X w=58e-6 l=58e-6 m=1 hide_texts=true}
N 2320 2660 2320 2620 {lab=vcasc}
N 2320 2720 2320 2760 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 2690 0 0 {name=Ccasc2 model=cap_cmim spiceprefix=X w=58e-6 l=58e-6 m=1 hide_texts=true}
N 2400 2660 2400 2620 {lab=vcasc}
N 2400 2720 2400 2760 {lab=vss}
N 2240 2620 2760 2620 {lab=vcasc}
T {Qb0 to Qb3: npn13G2 Nx=1} 1190 1900 0 0 0.3 0.3 {}
T {four single emitters, 1:20 to one driver} 1190 1940 0 0 0.25 0.25 {}
T {Rb: rppd 0.5 x 20.6 um, b=9, that is 20 x 5 kohm} 1190 1980 0 0 0.25 0.25 {}
T {plus 8 kohm of base-current compensation} 1190 2020 0 0 0.25 0.25 {}
T {Cbias: cap_cmim 40 um square} 1190 2060 0 0 0.25 0.25 {}
T {Qv0 to Qv1: npn13G2 Nx=1} 1830 1900 0 0 0.3 0.3 {}
T {two single emitters, 1:10 to} 1830 1940 0 0 0.25 0.25 {}
T {each buffer sink pair} 1830 1980 0 0 0.25 0.25 {}
T {Rv: rppd 0.5 x 11 um, offsets} 1830 2020 0 0 0.25 0.25 {}
T {the sink base currents} 1830 2060 0 0 0.25 0.25 {}
T {Csink: cap_cmim 40 um square} 1830 2100 0 0 0.25 0.25 {}
T {Rtop, Rbottom, Ccasc1, Ccasc2} 2270 1900 0 0 0.3 0.3 {}
T {Rtop: rppd 4 x 3 um} 2270 1940 0 0 0.25 0.25 {}
T {Rbottom: rppd 4 x 38 um, b=2} 2270 1980 0 0 0.25 0.25 {}
T {Ccasc1, Ccasc2: cap_cmim 58 um square} 2270 2020 0 0 0.25 0.25 {}
T {Rtop's length sets the ratio,} 2270 2060 0 0 0.25 0.25 {}
T {about 0.08 % per 0.1 um} 2270 2100 0 0 0.25 0.25 {}
N 1160 1000 2760 1000 {lab=vbias}
N 1800 1100 2760 1100 {lab=vsink}
N -440 -400 2240 -400 {lab=vcc}
N -440 2760 2400 2760 {lab=vss}
