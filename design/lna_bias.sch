v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: reference mirror with 3-bit trim, cascode divider, sink reference (written by design/draw_cells.py)} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=iref}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=bc2}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=bc1}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=bc0}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vbias}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vcasc}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vsink}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qref0 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {100 uA over 100 emitters sets 1 uA a trim emitter} 40 -45 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 0 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 80 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 40 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 140 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 100 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 140 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=Qref3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 200 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 160 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 200 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Qref4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 260 -30 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 260 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Qref5 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Qref6 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 380 -30 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 340 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 380 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Qref7 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 440 -30 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 400 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 440 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qref8 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 500 -30 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 460 0 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 500 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 0 0 0 {name=Qref9 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 560 -30 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 520 0 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 560 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qref10 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 0 0 0 {name=Qref11 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 680 -30 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 640 0 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 680 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Qref12 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 740 -30 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 700 0 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 740 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Qref13 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 800 -30 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 760 0 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 800 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Qref14 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 860 -30 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 860 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qref15 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 920 -30 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 880 0 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 920 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 80 0 0 {name=Qref16 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 50 0 0 {name=l65 lab=iref}
C {lab_pin.sym} -20 80 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 20 110 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 80 0 0 {name=Qref17 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 80 50 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 40 80 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 80 110 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 80 80 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 80 0 0 {name=Qref18 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 140 50 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 100 80 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 140 110 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 140 80 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 80 0 0 {name=Qref19 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 200 50 0 0 {name=l77 lab=iref}
C {lab_pin.sym} 160 80 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 200 110 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 200 80 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qfixed0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 170 0 0 {name=l81 lab=trim_sum}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l84 lab=vss}
T {fixed leg, 124 emitters} 40 155 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 200 0 0 {name=Qfixed1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 80 170 0 0 {name=l85 lab=trim_sum}
C {lab_pin.sym} 40 200 0 0 {name=l86 lab=iref}
C {lab_pin.sym} 80 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 200 0 0 {name=Qfixed2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 140 170 0 0 {name=l89 lab=trim_sum}
C {lab_pin.sym} 100 200 0 0 {name=l90 lab=iref}
C {lab_pin.sym} 140 230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 140 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 200 0 0 {name=Qfixed3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 200 170 0 0 {name=l93 lab=trim_sum}
C {lab_pin.sym} 160 200 0 0 {name=l94 lab=iref}
C {lab_pin.sym} 200 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 200 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=Qfixed4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 260 170 0 0 {name=l97 lab=trim_sum}
C {lab_pin.sym} 220 200 0 0 {name=l98 lab=iref}
C {lab_pin.sym} 260 230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 260 200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Qfixed5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 170 0 0 {name=l101 lab=trim_sum}
C {lab_pin.sym} 280 200 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 320 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 200 0 0 {name=Qfixed6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 170 0 0 {name=l105 lab=trim_sum}
C {lab_pin.sym} 340 200 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 380 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 200 0 0 {name=Qfixed7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 440 170 0 0 {name=l109 lab=trim_sum}
C {lab_pin.sym} 400 200 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 440 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Qfixed8 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 500 170 0 0 {name=l113 lab=trim_sum}
C {lab_pin.sym} 460 200 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 500 230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 200 0 0 {name=Qfixed9 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 560 170 0 0 {name=l117 lab=trim_sum}
C {lab_pin.sym} 520 200 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 560 230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 560 200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qfixed10 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 170 0 0 {name=l121 lab=trim_sum}
C {lab_pin.sym} 580 200 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 620 230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 200 0 0 {name=Qfixed11 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 680 170 0 0 {name=l125 lab=trim_sum}
C {lab_pin.sym} 640 200 0 0 {name=l126 lab=iref}
C {lab_pin.sym} 680 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Qfixed12 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 740 170 0 0 {name=l129 lab=trim_sum}
C {lab_pin.sym} 700 200 0 0 {name=l130 lab=iref}
C {lab_pin.sym} 740 230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 740 200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 200 0 0 {name=Qfixed13 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 800 170 0 0 {name=l133 lab=trim_sum}
C {lab_pin.sym} 760 200 0 0 {name=l134 lab=iref}
C {lab_pin.sym} 800 230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=Qfixed14 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 860 170 0 0 {name=l137 lab=trim_sum}
C {lab_pin.sym} 820 200 0 0 {name=l138 lab=iref}
C {lab_pin.sym} 860 230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=Qfixed15 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 920 170 0 0 {name=l141 lab=trim_sum}
C {lab_pin.sym} 880 200 0 0 {name=l142 lab=iref}
C {lab_pin.sym} 920 230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=Qfixed16 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 250 0 0 {name=l145 lab=trim_sum}
C {lab_pin.sym} -20 280 0 0 {name=l146 lab=iref}
C {lab_pin.sym} 20 310 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 280 0 0 {name=Qfixed17 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 80 250 0 0 {name=l149 lab=trim_sum}
C {lab_pin.sym} 40 280 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 80 310 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 80 280 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 280 0 0 {name=Qfixed18 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 140 250 0 0 {name=l153 lab=trim_sum}
C {lab_pin.sym} 100 280 0 0 {name=l154 lab=iref}
C {lab_pin.sym} 140 310 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 140 280 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 280 0 0 {name=Qfixed19 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 200 250 0 0 {name=l157 lab=trim_sum}
C {lab_pin.sym} 160 280 0 0 {name=l158 lab=iref}
C {lab_pin.sym} 200 310 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 200 280 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 280 0 0 {name=Qfixed20 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 260 250 0 0 {name=l161 lab=trim_sum}
C {lab_pin.sym} 220 280 0 0 {name=l162 lab=iref}
C {lab_pin.sym} 260 310 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 280 0 0 {name=Qfixed21 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 250 0 0 {name=l165 lab=trim_sum}
C {lab_pin.sym} 280 280 0 0 {name=l166 lab=iref}
C {lab_pin.sym} 320 310 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 320 280 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 280 0 0 {name=Qfixed22 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 250 0 0 {name=l169 lab=trim_sum}
C {lab_pin.sym} 340 280 0 0 {name=l170 lab=iref}
C {lab_pin.sym} 380 310 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 380 280 0 0 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 280 0 0 {name=Qfixed23 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 440 250 0 0 {name=l173 lab=trim_sum}
C {lab_pin.sym} 400 280 0 0 {name=l174 lab=iref}
C {lab_pin.sym} 440 310 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 440 280 0 0 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 280 0 0 {name=Qfixed24 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 500 250 0 0 {name=l177 lab=trim_sum}
C {lab_pin.sym} 460 280 0 0 {name=l178 lab=iref}
C {lab_pin.sym} 500 310 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 500 280 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 280 0 0 {name=Qfixed25 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 560 250 0 0 {name=l181 lab=trim_sum}
C {lab_pin.sym} 520 280 0 0 {name=l182 lab=iref}
C {lab_pin.sym} 560 310 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 280 0 0 {name=Qfixed26 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 250 0 0 {name=l185 lab=trim_sum}
C {lab_pin.sym} 580 280 0 0 {name=l186 lab=iref}
C {lab_pin.sym} 620 310 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 620 280 0 0 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 280 0 0 {name=Qfixed27 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 680 250 0 0 {name=l189 lab=trim_sum}
C {lab_pin.sym} 640 280 0 0 {name=l190 lab=iref}
C {lab_pin.sym} 680 310 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 680 280 0 0 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 280 0 0 {name=Qfixed28 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 740 250 0 0 {name=l193 lab=trim_sum}
C {lab_pin.sym} 700 280 0 0 {name=l194 lab=iref}
C {lab_pin.sym} 740 310 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 740 280 0 0 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 280 0 0 {name=Qfixed29 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 800 250 0 0 {name=l197 lab=trim_sum}
C {lab_pin.sym} 760 280 0 0 {name=l198 lab=iref}
C {lab_pin.sym} 800 310 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 800 280 0 0 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 280 0 0 {name=Qfixed30 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 860 250 0 0 {name=l201 lab=trim_sum}
C {lab_pin.sym} 820 280 0 0 {name=l202 lab=iref}
C {lab_pin.sym} 860 310 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 860 280 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Qbit0_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 0 {name=l205 lab=trim_sum}
C {lab_pin.sym} -20 500 0 0 {name=l206 lab=iref}
C {lab_pin.sym} 20 530 0 0 {name=l207 lab=emitter0}
C {lab_pin.sym} 20 500 0 0 {name=l208 lab=vss}
T {bit 0: 12 single emitters} 40 455 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 500 0 0 {name=Qbit0_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 470 0 0 {name=l209 lab=trim_sum}
C {lab_pin.sym} 40 500 0 0 {name=l210 lab=iref}
C {lab_pin.sym} 80 530 0 0 {name=l211 lab=emitter0}
C {lab_pin.sym} 80 500 0 0 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 500 0 0 {name=Qbit0_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 470 0 0 {name=l213 lab=trim_sum}
C {lab_pin.sym} 100 500 0 0 {name=l214 lab=iref}
C {lab_pin.sym} 140 530 0 0 {name=l215 lab=emitter0}
C {lab_pin.sym} 140 500 0 0 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 500 0 0 {name=Qbit0_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 470 0 0 {name=l217 lab=trim_sum}
C {lab_pin.sym} 160 500 0 0 {name=l218 lab=iref}
C {lab_pin.sym} 200 530 0 0 {name=l219 lab=emitter0}
C {lab_pin.sym} 200 500 0 0 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 500 0 0 {name=Qbit0_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 470 0 0 {name=l221 lab=trim_sum}
C {lab_pin.sym} 220 500 0 0 {name=l222 lab=iref}
C {lab_pin.sym} 260 530 0 0 {name=l223 lab=emitter0}
C {lab_pin.sym} 260 500 0 0 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Qbit0_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 0 {name=l225 lab=trim_sum}
C {lab_pin.sym} 280 500 0 0 {name=l226 lab=iref}
C {lab_pin.sym} 320 530 0 0 {name=l227 lab=emitter0}
C {lab_pin.sym} 320 500 0 0 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 500 0 0 {name=Qbit0_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 470 0 0 {name=l229 lab=trim_sum}
C {lab_pin.sym} 340 500 0 0 {name=l230 lab=iref}
C {lab_pin.sym} 380 530 0 0 {name=l231 lab=emitter0}
C {lab_pin.sym} 380 500 0 0 {name=l232 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 500 0 0 {name=Qbit0_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 470 0 0 {name=l233 lab=trim_sum}
C {lab_pin.sym} 400 500 0 0 {name=l234 lab=iref}
C {lab_pin.sym} 440 530 0 0 {name=l235 lab=emitter0}
C {lab_pin.sym} 440 500 0 0 {name=l236 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 500 0 0 {name=Qbit0_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 470 0 0 {name=l237 lab=trim_sum}
C {lab_pin.sym} 460 500 0 0 {name=l238 lab=iref}
C {lab_pin.sym} 500 530 0 0 {name=l239 lab=emitter0}
C {lab_pin.sym} 500 500 0 0 {name=l240 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 500 0 0 {name=Qbit0_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 470 0 0 {name=l241 lab=trim_sum}
C {lab_pin.sym} 520 500 0 0 {name=l242 lab=iref}
C {lab_pin.sym} 560 530 0 0 {name=l243 lab=emitter0}
C {lab_pin.sym} 560 500 0 0 {name=l244 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Qbit0_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 0 {name=l245 lab=trim_sum}
C {lab_pin.sym} 580 500 0 0 {name=l246 lab=iref}
C {lab_pin.sym} 620 530 0 0 {name=l247 lab=emitter0}
C {lab_pin.sym} 620 500 0 0 {name=l248 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 500 0 0 {name=Qbit0_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 470 0 0 {name=l249 lab=trim_sum}
C {lab_pin.sym} 640 500 0 0 {name=l250 lab=iref}
C {lab_pin.sym} 680 530 0 0 {name=l251 lab=emitter0}
C {lab_pin.sym} 680 500 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=Mbit0 model=sg13_lv_nmos spiceprefix=X w=20e-6 l=0.13e-6 ng=2 m=1}
C {lab_pin.sym} 1120 470 0 0 {name=l253 lab=emitter0}
C {lab_pin.sym} 1080 500 0 0 {name=l254 lab=bc0}
C {lab_pin.sym} 1120 530 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1120 500 0 0 {name=l256 lab=vss}
T {wide enough to drop under 1 mV} 1140 455 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Qbit1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=l257 lab=trim_sum}
C {lab_pin.sym} -20 800 0 0 {name=l258 lab=iref}
C {lab_pin.sym} 20 830 0 0 {name=l259 lab=emitter1}
C {lab_pin.sym} 20 800 0 0 {name=l260 lab=vss}
T {bit 1: 24 single emitters} 40 755 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 800 0 0 {name=Qbit1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 770 0 0 {name=l261 lab=trim_sum}
C {lab_pin.sym} 40 800 0 0 {name=l262 lab=iref}
C {lab_pin.sym} 80 830 0 0 {name=l263 lab=emitter1}
C {lab_pin.sym} 80 800 0 0 {name=l264 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 800 0 0 {name=Qbit1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 770 0 0 {name=l265 lab=trim_sum}
C {lab_pin.sym} 100 800 0 0 {name=l266 lab=iref}
C {lab_pin.sym} 140 830 0 0 {name=l267 lab=emitter1}
C {lab_pin.sym} 140 800 0 0 {name=l268 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 800 0 0 {name=Qbit1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 770 0 0 {name=l269 lab=trim_sum}
C {lab_pin.sym} 160 800 0 0 {name=l270 lab=iref}
C {lab_pin.sym} 200 830 0 0 {name=l271 lab=emitter1}
C {lab_pin.sym} 200 800 0 0 {name=l272 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=Qbit1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 770 0 0 {name=l273 lab=trim_sum}
C {lab_pin.sym} 220 800 0 0 {name=l274 lab=iref}
C {lab_pin.sym} 260 830 0 0 {name=l275 lab=emitter1}
C {lab_pin.sym} 260 800 0 0 {name=l276 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 800 0 0 {name=Qbit1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 770 0 0 {name=l277 lab=trim_sum}
C {lab_pin.sym} 280 800 0 0 {name=l278 lab=iref}
C {lab_pin.sym} 320 830 0 0 {name=l279 lab=emitter1}
C {lab_pin.sym} 320 800 0 0 {name=l280 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 800 0 0 {name=Qbit1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 770 0 0 {name=l281 lab=trim_sum}
C {lab_pin.sym} 340 800 0 0 {name=l282 lab=iref}
C {lab_pin.sym} 380 830 0 0 {name=l283 lab=emitter1}
C {lab_pin.sym} 380 800 0 0 {name=l284 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 800 0 0 {name=Qbit1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 770 0 0 {name=l285 lab=trim_sum}
C {lab_pin.sym} 400 800 0 0 {name=l286 lab=iref}
C {lab_pin.sym} 440 830 0 0 {name=l287 lab=emitter1}
C {lab_pin.sym} 440 800 0 0 {name=l288 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 800 0 0 {name=Qbit1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 770 0 0 {name=l289 lab=trim_sum}
C {lab_pin.sym} 460 800 0 0 {name=l290 lab=iref}
C {lab_pin.sym} 500 830 0 0 {name=l291 lab=emitter1}
C {lab_pin.sym} 500 800 0 0 {name=l292 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 800 0 0 {name=Qbit1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 770 0 0 {name=l293 lab=trim_sum}
C {lab_pin.sym} 520 800 0 0 {name=l294 lab=iref}
C {lab_pin.sym} 560 830 0 0 {name=l295 lab=emitter1}
C {lab_pin.sym} 560 800 0 0 {name=l296 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=Qbit1_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 0 {name=l297 lab=trim_sum}
C {lab_pin.sym} 580 800 0 0 {name=l298 lab=iref}
C {lab_pin.sym} 620 830 0 0 {name=l299 lab=emitter1}
C {lab_pin.sym} 620 800 0 0 {name=l300 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 800 0 0 {name=Qbit1_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 770 0 0 {name=l301 lab=trim_sum}
C {lab_pin.sym} 640 800 0 0 {name=l302 lab=iref}
C {lab_pin.sym} 680 830 0 0 {name=l303 lab=emitter1}
C {lab_pin.sym} 680 800 0 0 {name=l304 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=Qbit1_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 770 0 0 {name=l305 lab=trim_sum}
C {lab_pin.sym} 700 800 0 0 {name=l306 lab=iref}
C {lab_pin.sym} 740 830 0 0 {name=l307 lab=emitter1}
C {lab_pin.sym} 740 800 0 0 {name=l308 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 800 0 0 {name=Qbit1_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 770 0 0 {name=l309 lab=trim_sum}
C {lab_pin.sym} 760 800 0 0 {name=l310 lab=iref}
C {lab_pin.sym} 800 830 0 0 {name=l311 lab=emitter1}
C {lab_pin.sym} 800 800 0 0 {name=l312 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 800 0 0 {name=Qbit1_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 770 0 0 {name=l313 lab=trim_sum}
C {lab_pin.sym} 820 800 0 0 {name=l314 lab=iref}
C {lab_pin.sym} 860 830 0 0 {name=l315 lab=emitter1}
C {lab_pin.sym} 860 800 0 0 {name=l316 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 800 0 0 {name=Qbit1_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 770 0 0 {name=l317 lab=trim_sum}
C {lab_pin.sym} 880 800 0 0 {name=l318 lab=iref}
C {lab_pin.sym} 920 830 0 0 {name=l319 lab=emitter1}
C {lab_pin.sym} 920 800 0 0 {name=l320 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=Qbit1_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 850 0 0 {name=l321 lab=trim_sum}
C {lab_pin.sym} -20 880 0 0 {name=l322 lab=iref}
C {lab_pin.sym} 20 910 0 0 {name=l323 lab=emitter1}
C {lab_pin.sym} 20 880 0 0 {name=l324 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 880 0 0 {name=Qbit1_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 850 0 0 {name=l325 lab=trim_sum}
C {lab_pin.sym} 40 880 0 0 {name=l326 lab=iref}
C {lab_pin.sym} 80 910 0 0 {name=l327 lab=emitter1}
C {lab_pin.sym} 80 880 0 0 {name=l328 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 880 0 0 {name=Qbit1_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 850 0 0 {name=l329 lab=trim_sum}
C {lab_pin.sym} 100 880 0 0 {name=l330 lab=iref}
C {lab_pin.sym} 140 910 0 0 {name=l331 lab=emitter1}
C {lab_pin.sym} 140 880 0 0 {name=l332 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 880 0 0 {name=Qbit1_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 850 0 0 {name=l333 lab=trim_sum}
C {lab_pin.sym} 160 880 0 0 {name=l334 lab=iref}
C {lab_pin.sym} 200 910 0 0 {name=l335 lab=emitter1}
C {lab_pin.sym} 200 880 0 0 {name=l336 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 880 0 0 {name=Qbit1_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 850 0 0 {name=l337 lab=trim_sum}
C {lab_pin.sym} 220 880 0 0 {name=l338 lab=iref}
C {lab_pin.sym} 260 910 0 0 {name=l339 lab=emitter1}
C {lab_pin.sym} 260 880 0 0 {name=l340 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 880 0 0 {name=Qbit1_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 850 0 0 {name=l341 lab=trim_sum}
C {lab_pin.sym} 280 880 0 0 {name=l342 lab=iref}
C {lab_pin.sym} 320 910 0 0 {name=l343 lab=emitter1}
C {lab_pin.sym} 320 880 0 0 {name=l344 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 880 0 0 {name=Qbit1_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 850 0 0 {name=l345 lab=trim_sum}
C {lab_pin.sym} 340 880 0 0 {name=l346 lab=iref}
C {lab_pin.sym} 380 910 0 0 {name=l347 lab=emitter1}
C {lab_pin.sym} 380 880 0 0 {name=l348 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 880 0 0 {name=Qbit1_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 850 0 0 {name=l349 lab=trim_sum}
C {lab_pin.sym} 400 880 0 0 {name=l350 lab=iref}
C {lab_pin.sym} 440 910 0 0 {name=l351 lab=emitter1}
C {lab_pin.sym} 440 880 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=Mbit1 model=sg13_lv_nmos spiceprefix=X w=40e-6 l=0.13e-6 ng=4 m=1}
C {lab_pin.sym} 1120 770 0 0 {name=l353 lab=emitter1}
C {lab_pin.sym} 1080 800 0 0 {name=l354 lab=bc1}
C {lab_pin.sym} 1120 830 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l356 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Qbit2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=l357 lab=trim_sum}
C {lab_pin.sym} -20 1100 0 0 {name=l358 lab=iref}
C {lab_pin.sym} 20 1130 0 0 {name=l359 lab=emitter2}
C {lab_pin.sym} 20 1100 0 0 {name=l360 lab=vss}
T {bit 2: 48 single emitters} 40 1055 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 1100 0 0 {name=Qbit2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 1070 0 0 {name=l361 lab=trim_sum}
C {lab_pin.sym} 40 1100 0 0 {name=l362 lab=iref}
C {lab_pin.sym} 80 1130 0 0 {name=l363 lab=emitter2}
C {lab_pin.sym} 80 1100 0 0 {name=l364 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1100 0 0 {name=Qbit2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1070 0 0 {name=l365 lab=trim_sum}
C {lab_pin.sym} 100 1100 0 0 {name=l366 lab=iref}
C {lab_pin.sym} 140 1130 0 0 {name=l367 lab=emitter2}
C {lab_pin.sym} 140 1100 0 0 {name=l368 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1100 0 0 {name=Qbit2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1070 0 0 {name=l369 lab=trim_sum}
C {lab_pin.sym} 160 1100 0 0 {name=l370 lab=iref}
C {lab_pin.sym} 200 1130 0 0 {name=l371 lab=emitter2}
C {lab_pin.sym} 200 1100 0 0 {name=l372 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1100 0 0 {name=Qbit2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 1070 0 0 {name=l373 lab=trim_sum}
C {lab_pin.sym} 220 1100 0 0 {name=l374 lab=iref}
C {lab_pin.sym} 260 1130 0 0 {name=l375 lab=emitter2}
C {lab_pin.sym} 260 1100 0 0 {name=l376 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1100 0 0 {name=Qbit2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1070 0 0 {name=l377 lab=trim_sum}
C {lab_pin.sym} 280 1100 0 0 {name=l378 lab=iref}
C {lab_pin.sym} 320 1130 0 0 {name=l379 lab=emitter2}
C {lab_pin.sym} 320 1100 0 0 {name=l380 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1100 0 0 {name=Qbit2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1070 0 0 {name=l381 lab=trim_sum}
C {lab_pin.sym} 340 1100 0 0 {name=l382 lab=iref}
C {lab_pin.sym} 380 1130 0 0 {name=l383 lab=emitter2}
C {lab_pin.sym} 380 1100 0 0 {name=l384 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 1100 0 0 {name=Qbit2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1070 0 0 {name=l385 lab=trim_sum}
C {lab_pin.sym} 400 1100 0 0 {name=l386 lab=iref}
C {lab_pin.sym} 440 1130 0 0 {name=l387 lab=emitter2}
C {lab_pin.sym} 440 1100 0 0 {name=l388 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1100 0 0 {name=Qbit2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1070 0 0 {name=l389 lab=trim_sum}
C {lab_pin.sym} 460 1100 0 0 {name=l390 lab=iref}
C {lab_pin.sym} 500 1130 0 0 {name=l391 lab=emitter2}
C {lab_pin.sym} 500 1100 0 0 {name=l392 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 1100 0 0 {name=Qbit2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 1070 0 0 {name=l393 lab=trim_sum}
C {lab_pin.sym} 520 1100 0 0 {name=l394 lab=iref}
C {lab_pin.sym} 560 1130 0 0 {name=l395 lab=emitter2}
C {lab_pin.sym} 560 1100 0 0 {name=l396 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1100 0 0 {name=Qbit2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1070 0 0 {name=l397 lab=trim_sum}
C {lab_pin.sym} 580 1100 0 0 {name=l398 lab=iref}
C {lab_pin.sym} 620 1130 0 0 {name=l399 lab=emitter2}
C {lab_pin.sym} 620 1100 0 0 {name=l400 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 1100 0 0 {name=Qbit2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 1070 0 0 {name=l401 lab=trim_sum}
C {lab_pin.sym} 640 1100 0 0 {name=l402 lab=iref}
C {lab_pin.sym} 680 1130 0 0 {name=l403 lab=emitter2}
C {lab_pin.sym} 680 1100 0 0 {name=l404 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1100 0 0 {name=Qbit2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1070 0 0 {name=l405 lab=trim_sum}
C {lab_pin.sym} 700 1100 0 0 {name=l406 lab=iref}
C {lab_pin.sym} 740 1130 0 0 {name=l407 lab=emitter2}
C {lab_pin.sym} 740 1100 0 0 {name=l408 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1100 0 0 {name=Qbit2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1070 0 0 {name=l409 lab=trim_sum}
C {lab_pin.sym} 760 1100 0 0 {name=l410 lab=iref}
C {lab_pin.sym} 800 1130 0 0 {name=l411 lab=emitter2}
C {lab_pin.sym} 800 1100 0 0 {name=l412 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1100 0 0 {name=Qbit2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1070 0 0 {name=l413 lab=trim_sum}
C {lab_pin.sym} 820 1100 0 0 {name=l414 lab=iref}
C {lab_pin.sym} 860 1130 0 0 {name=l415 lab=emitter2}
C {lab_pin.sym} 860 1100 0 0 {name=l416 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1100 0 0 {name=Qbit2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1070 0 0 {name=l417 lab=trim_sum}
C {lab_pin.sym} 880 1100 0 0 {name=l418 lab=iref}
C {lab_pin.sym} 920 1130 0 0 {name=l419 lab=emitter2}
C {lab_pin.sym} 920 1100 0 0 {name=l420 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1180 0 0 {name=Qbit2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1150 0 0 {name=l421 lab=trim_sum}
C {lab_pin.sym} -20 1180 0 0 {name=l422 lab=iref}
C {lab_pin.sym} 20 1210 0 0 {name=l423 lab=emitter2}
C {lab_pin.sym} 20 1180 0 0 {name=l424 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 1180 0 0 {name=Qbit2_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 1150 0 0 {name=l425 lab=trim_sum}
C {lab_pin.sym} 40 1180 0 0 {name=l426 lab=iref}
C {lab_pin.sym} 80 1210 0 0 {name=l427 lab=emitter2}
C {lab_pin.sym} 80 1180 0 0 {name=l428 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1180 0 0 {name=Qbit2_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1150 0 0 {name=l429 lab=trim_sum}
C {lab_pin.sym} 100 1180 0 0 {name=l430 lab=iref}
C {lab_pin.sym} 140 1210 0 0 {name=l431 lab=emitter2}
C {lab_pin.sym} 140 1180 0 0 {name=l432 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1180 0 0 {name=Qbit2_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1150 0 0 {name=l433 lab=trim_sum}
C {lab_pin.sym} 160 1180 0 0 {name=l434 lab=iref}
C {lab_pin.sym} 200 1210 0 0 {name=l435 lab=emitter2}
C {lab_pin.sym} 200 1180 0 0 {name=l436 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1180 0 0 {name=Qbit2_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 1150 0 0 {name=l437 lab=trim_sum}
C {lab_pin.sym} 220 1180 0 0 {name=l438 lab=iref}
C {lab_pin.sym} 260 1210 0 0 {name=l439 lab=emitter2}
C {lab_pin.sym} 260 1180 0 0 {name=l440 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1180 0 0 {name=Qbit2_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1150 0 0 {name=l441 lab=trim_sum}
C {lab_pin.sym} 280 1180 0 0 {name=l442 lab=iref}
C {lab_pin.sym} 320 1210 0 0 {name=l443 lab=emitter2}
C {lab_pin.sym} 320 1180 0 0 {name=l444 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1180 0 0 {name=Qbit2_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1150 0 0 {name=l445 lab=trim_sum}
C {lab_pin.sym} 340 1180 0 0 {name=l446 lab=iref}
C {lab_pin.sym} 380 1210 0 0 {name=l447 lab=emitter2}
C {lab_pin.sym} 380 1180 0 0 {name=l448 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 1180 0 0 {name=Qbit2_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1150 0 0 {name=l449 lab=trim_sum}
C {lab_pin.sym} 400 1180 0 0 {name=l450 lab=iref}
C {lab_pin.sym} 440 1210 0 0 {name=l451 lab=emitter2}
C {lab_pin.sym} 440 1180 0 0 {name=l452 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1180 0 0 {name=Qbit2_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1150 0 0 {name=l453 lab=trim_sum}
C {lab_pin.sym} 460 1180 0 0 {name=l454 lab=iref}
C {lab_pin.sym} 500 1210 0 0 {name=l455 lab=emitter2}
C {lab_pin.sym} 500 1180 0 0 {name=l456 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 1180 0 0 {name=Qbit2_25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 1150 0 0 {name=l457 lab=trim_sum}
C {lab_pin.sym} 520 1180 0 0 {name=l458 lab=iref}
C {lab_pin.sym} 560 1210 0 0 {name=l459 lab=emitter2}
C {lab_pin.sym} 560 1180 0 0 {name=l460 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1180 0 0 {name=Qbit2_26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1150 0 0 {name=l461 lab=trim_sum}
C {lab_pin.sym} 580 1180 0 0 {name=l462 lab=iref}
C {lab_pin.sym} 620 1210 0 0 {name=l463 lab=emitter2}
C {lab_pin.sym} 620 1180 0 0 {name=l464 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 1180 0 0 {name=Qbit2_27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 1150 0 0 {name=l465 lab=trim_sum}
C {lab_pin.sym} 640 1180 0 0 {name=l466 lab=iref}
C {lab_pin.sym} 680 1210 0 0 {name=l467 lab=emitter2}
C {lab_pin.sym} 680 1180 0 0 {name=l468 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1180 0 0 {name=Qbit2_28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1150 0 0 {name=l469 lab=trim_sum}
C {lab_pin.sym} 700 1180 0 0 {name=l470 lab=iref}
C {lab_pin.sym} 740 1210 0 0 {name=l471 lab=emitter2}
C {lab_pin.sym} 740 1180 0 0 {name=l472 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1180 0 0 {name=Qbit2_29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1150 0 0 {name=l473 lab=trim_sum}
C {lab_pin.sym} 760 1180 0 0 {name=l474 lab=iref}
C {lab_pin.sym} 800 1210 0 0 {name=l475 lab=emitter2}
C {lab_pin.sym} 800 1180 0 0 {name=l476 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1180 0 0 {name=Qbit2_30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1150 0 0 {name=l477 lab=trim_sum}
C {lab_pin.sym} 820 1180 0 0 {name=l478 lab=iref}
C {lab_pin.sym} 860 1210 0 0 {name=l479 lab=emitter2}
C {lab_pin.sym} 860 1180 0 0 {name=l480 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1180 0 0 {name=Qbit2_31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1150 0 0 {name=l481 lab=trim_sum}
C {lab_pin.sym} 880 1180 0 0 {name=l482 lab=iref}
C {lab_pin.sym} 920 1210 0 0 {name=l483 lab=emitter2}
C {lab_pin.sym} 920 1180 0 0 {name=l484 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1260 0 0 {name=Qbit2_32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1230 0 0 {name=l485 lab=trim_sum}
C {lab_pin.sym} -20 1260 0 0 {name=l486 lab=iref}
C {lab_pin.sym} 20 1290 0 0 {name=l487 lab=emitter2}
C {lab_pin.sym} 20 1260 0 0 {name=l488 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 1260 0 0 {name=Qbit2_33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 1230 0 0 {name=l489 lab=trim_sum}
C {lab_pin.sym} 40 1260 0 0 {name=l490 lab=iref}
C {lab_pin.sym} 80 1290 0 0 {name=l491 lab=emitter2}
C {lab_pin.sym} 80 1260 0 0 {name=l492 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1260 0 0 {name=Qbit2_34 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1230 0 0 {name=l493 lab=trim_sum}
C {lab_pin.sym} 100 1260 0 0 {name=l494 lab=iref}
C {lab_pin.sym} 140 1290 0 0 {name=l495 lab=emitter2}
C {lab_pin.sym} 140 1260 0 0 {name=l496 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1260 0 0 {name=Qbit2_35 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 1230 0 0 {name=l497 lab=trim_sum}
C {lab_pin.sym} 160 1260 0 0 {name=l498 lab=iref}
C {lab_pin.sym} 200 1290 0 0 {name=l499 lab=emitter2}
C {lab_pin.sym} 200 1260 0 0 {name=l500 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1260 0 0 {name=Qbit2_36 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 1230 0 0 {name=l501 lab=trim_sum}
C {lab_pin.sym} 220 1260 0 0 {name=l502 lab=iref}
C {lab_pin.sym} 260 1290 0 0 {name=l503 lab=emitter2}
C {lab_pin.sym} 260 1260 0 0 {name=l504 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1260 0 0 {name=Qbit2_37 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1230 0 0 {name=l505 lab=trim_sum}
C {lab_pin.sym} 280 1260 0 0 {name=l506 lab=iref}
C {lab_pin.sym} 320 1290 0 0 {name=l507 lab=emitter2}
C {lab_pin.sym} 320 1260 0 0 {name=l508 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1260 0 0 {name=Qbit2_38 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1230 0 0 {name=l509 lab=trim_sum}
C {lab_pin.sym} 340 1260 0 0 {name=l510 lab=iref}
C {lab_pin.sym} 380 1290 0 0 {name=l511 lab=emitter2}
C {lab_pin.sym} 380 1260 0 0 {name=l512 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 1260 0 0 {name=Qbit2_39 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1230 0 0 {name=l513 lab=trim_sum}
C {lab_pin.sym} 400 1260 0 0 {name=l514 lab=iref}
C {lab_pin.sym} 440 1290 0 0 {name=l515 lab=emitter2}
C {lab_pin.sym} 440 1260 0 0 {name=l516 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1260 0 0 {name=Qbit2_40 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1230 0 0 {name=l517 lab=trim_sum}
C {lab_pin.sym} 460 1260 0 0 {name=l518 lab=iref}
C {lab_pin.sym} 500 1290 0 0 {name=l519 lab=emitter2}
C {lab_pin.sym} 500 1260 0 0 {name=l520 lab=vss}
C {sg13g2_pr/npn13G2.sym} 540 1260 0 0 {name=Qbit2_41 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 1230 0 0 {name=l521 lab=trim_sum}
C {lab_pin.sym} 520 1260 0 0 {name=l522 lab=iref}
C {lab_pin.sym} 560 1290 0 0 {name=l523 lab=emitter2}
C {lab_pin.sym} 560 1260 0 0 {name=l524 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1260 0 0 {name=Qbit2_42 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1230 0 0 {name=l525 lab=trim_sum}
C {lab_pin.sym} 580 1260 0 0 {name=l526 lab=iref}
C {lab_pin.sym} 620 1290 0 0 {name=l527 lab=emitter2}
C {lab_pin.sym} 620 1260 0 0 {name=l528 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 1260 0 0 {name=Qbit2_43 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 1230 0 0 {name=l529 lab=trim_sum}
C {lab_pin.sym} 640 1260 0 0 {name=l530 lab=iref}
C {lab_pin.sym} 680 1290 0 0 {name=l531 lab=emitter2}
C {lab_pin.sym} 680 1260 0 0 {name=l532 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1260 0 0 {name=Qbit2_44 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1230 0 0 {name=l533 lab=trim_sum}
C {lab_pin.sym} 700 1260 0 0 {name=l534 lab=iref}
C {lab_pin.sym} 740 1290 0 0 {name=l535 lab=emitter2}
C {lab_pin.sym} 740 1260 0 0 {name=l536 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1260 0 0 {name=Qbit2_45 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1230 0 0 {name=l537 lab=trim_sum}
C {lab_pin.sym} 760 1260 0 0 {name=l538 lab=iref}
C {lab_pin.sym} 800 1290 0 0 {name=l539 lab=emitter2}
C {lab_pin.sym} 800 1260 0 0 {name=l540 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 1260 0 0 {name=Qbit2_46 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1230 0 0 {name=l541 lab=trim_sum}
C {lab_pin.sym} 820 1260 0 0 {name=l542 lab=iref}
C {lab_pin.sym} 860 1290 0 0 {name=l543 lab=emitter2}
C {lab_pin.sym} 860 1260 0 0 {name=l544 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1260 0 0 {name=Qbit2_47 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1230 0 0 {name=l545 lab=trim_sum}
C {lab_pin.sym} 880 1260 0 0 {name=l546 lab=iref}
C {lab_pin.sym} 920 1290 0 0 {name=l547 lab=emitter2}
C {lab_pin.sym} 920 1260 0 0 {name=l548 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=Mbit2 model=sg13_lv_nmos spiceprefix=X w=80e-6 l=0.13e-6 ng=8 m=1}
C {lab_pin.sym} 1120 1070 0 0 {name=l549 lab=emitter2}
C {lab_pin.sym} 1080 1100 0 0 {name=l550 lab=bc2}
C {lab_pin.sym} 1120 1130 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l552 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mtrim model=sg13_hv_pmos spiceprefix=X w=240e-6 l=0.5e-6 ng=24 m=1}
C {lab_pin.sym} 20 1630 0 0 {name=l553 lab=trim_sum}
C {lab_pin.sym} -20 1600 0 0 {name=l554 lab=trim_sum}
C {lab_pin.sym} 20 1570 0 0 {name=l555 lab=vcc}
C {lab_pin.sym} 20 1600 0 0 {name=l556 lab=vcc}
T {10 um fingers keep Vsg low at ss_cold} 40 1555 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=Mbias model=sg13_hv_pmos spiceprefix=X w=330e-6 l=0.5e-6 ng=33 m=1}
C {lab_pin.sym} 220 1630 0 0 {name=l557 lab=vbias}
C {lab_pin.sym} 180 1600 0 0 {name=l558 lab=trim_sum}
C {lab_pin.sym} 220 1570 0 0 {name=l559 lab=vcc}
C {lab_pin.sym} 220 1600 0 0 {name=l560 lab=vcc}
T {finger count sets the driver current scale} 240 1555 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 400 1600 0 0 {name=Qb0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1570 0 0 {name=l561 lab=vbias}
C {lab_pin.sym} 380 1600 0 0 {name=l562 lab=base_qb}
C {lab_pin.sym} 420 1630 0 0 {name=l563 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l564 lab=vss}
T {four single emitters, 1:20 to one driver} 440 1555 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 460 1600 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 1570 0 0 {name=l565 lab=vbias}
C {lab_pin.sym} 440 1600 0 0 {name=l566 lab=base_qb}
C {lab_pin.sym} 480 1630 0 0 {name=l567 lab=vss}
C {lab_pin.sym} 480 1600 0 0 {name=l568 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1600 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1570 0 0 {name=l569 lab=vbias}
C {lab_pin.sym} 500 1600 0 0 {name=l570 lab=base_qb}
C {lab_pin.sym} 540 1630 0 0 {name=l571 lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l572 lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 1600 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 1570 0 0 {name=l573 lab=vbias}
C {lab_pin.sym} 560 1600 0 0 {name=l574 lab=base_qb}
C {lab_pin.sym} 600 1630 0 0 {name=l575 lab=vss}
C {lab_pin.sym} 600 1600 0 0 {name=l576 lab=vss}
C {sg13g2_pr/rppd.sym} 700 1600 0 0 {name=Rb model=rppd spiceprefix=X w=0.5e-6 l=20.6e-6 m=1 b=9 body=vss}
C {lab_pin.sym} 700 1570 0 0 {name=l577 lab=vbias}
C {lab_pin.sym} 700 1630 0 0 {name=l578 lab=base_qb}
T {20 x 5 kohm plus 8 kohm of base-current compensation} 740 1555 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=Cbias model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l579 lab=vbias}
C {lab_pin.sym} 900 1630 0 0 {name=l580 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1900 0 0 {name=Qsink0 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 1870 0 0 {name=l581 lab=sink_ref}
C {lab_pin.sym} -20 1900 0 0 {name=l582 lab=iref}
C {lab_pin.sym} 20 1930 0 0 {name=l583 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l584 lab=vss}
T {40 uA for the sink branch} 40 1855 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 60 1900 0 0 {name=Qsink1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 80 1870 0 0 {name=l585 lab=sink_ref}
C {lab_pin.sym} 40 1900 0 0 {name=l586 lab=iref}
C {lab_pin.sym} 80 1930 0 0 {name=l587 lab=vss}
C {lab_pin.sym} 80 1900 0 0 {name=l588 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 1900 0 0 {name=Qsink2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 140 1870 0 0 {name=l589 lab=sink_ref}
C {lab_pin.sym} 100 1900 0 0 {name=l590 lab=iref}
C {lab_pin.sym} 140 1930 0 0 {name=l591 lab=vss}
C {lab_pin.sym} 140 1900 0 0 {name=l592 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1900 0 0 {name=Qsink3 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 200 1870 0 0 {name=l593 lab=sink_ref}
C {lab_pin.sym} 160 1900 0 0 {name=l594 lab=iref}
C {lab_pin.sym} 200 1930 0 0 {name=l595 lab=vss}
C {lab_pin.sym} 200 1900 0 0 {name=l596 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1900 0 0 {name=Qsink4 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 260 1870 0 0 {name=l597 lab=sink_ref}
C {lab_pin.sym} 220 1900 0 0 {name=l598 lab=iref}
C {lab_pin.sym} 260 1930 0 0 {name=l599 lab=vss}
C {lab_pin.sym} 260 1900 0 0 {name=l600 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1900 0 0 {name=Qsink5 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 320 1870 0 0 {name=l601 lab=sink_ref}
C {lab_pin.sym} 280 1900 0 0 {name=l602 lab=iref}
C {lab_pin.sym} 320 1930 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 320 1900 0 0 {name=l604 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 1900 0 0 {name=Qsink6 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 380 1870 0 0 {name=l605 lab=sink_ref}
C {lab_pin.sym} 340 1900 0 0 {name=l606 lab=iref}
C {lab_pin.sym} 380 1930 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 380 1900 0 0 {name=l608 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 1900 0 0 {name=Qsink7 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 440 1870 0 0 {name=l609 lab=sink_ref}
C {lab_pin.sym} 400 1900 0 0 {name=l610 lab=iref}
C {lab_pin.sym} 440 1930 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 440 1900 0 0 {name=l612 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1900 0 0 {name=Msink model=sg13_hv_pmos spiceprefix=X w=60e-6 l=0.5e-6 ng=6 m=1}
C {lab_pin.sym} 620 1930 0 0 {name=l613 lab=sink_ref}
C {lab_pin.sym} 580 1900 0 0 {name=l614 lab=sink_ref}
C {lab_pin.sym} 620 1870 0 0 {name=l615 lab=vcc}
C {lab_pin.sym} 620 1900 0 0 {name=l616 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1900 0 0 {name=Mvsink model=sg13_hv_pmos spiceprefix=X w=300e-6 l=0.5e-6 ng=30 m=1}
C {lab_pin.sym} 820 1930 0 0 {name=l617 lab=vsink}
C {lab_pin.sym} 780 1900 0 0 {name=l618 lab=sink_ref}
C {lab_pin.sym} 820 1870 0 0 {name=l619 lab=vcc}
C {lab_pin.sym} 820 1900 0 0 {name=l620 lab=vcc}
T {1:5, 200 uA into the sink diode} 840 1855 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1000 1900 0 0 {name=Qv0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1870 0 0 {name=l621 lab=vsink}
C {lab_pin.sym} 980 1900 0 0 {name=l622 lab=base_qv}
C {lab_pin.sym} 1020 1930 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=l624 lab=vss}
T {two single emitters, 1:10 to each buffer sink pair} 1040 1855 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1060 1900 0 0 {name=Qv1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1080 1870 0 0 {name=l625 lab=vsink}
C {lab_pin.sym} 1040 1900 0 0 {name=l626 lab=base_qv}
C {lab_pin.sym} 1080 1930 0 0 {name=l627 lab=vss}
C {lab_pin.sym} 1080 1900 0 0 {name=l628 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1900 0 0 {name=Rv model=rppd spiceprefix=X w=0.5e-6 l=11e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 1300 1870 0 0 {name=l629 lab=vsink}
C {lab_pin.sym} 1300 1930 0 0 {name=l630 lab=base_qv}
T {offsets the sink base currents} 1340 1855 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1900 0 0 {name=Csink model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {lab_pin.sym} 1500 1870 0 0 {name=l631 lab=vsink}
C {lab_pin.sym} 1500 1930 0 0 {name=l632 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=Rtop model=rppd spiceprefix=X w=4e-6 l=3e-6 m=1 b=0 body=vss}
C {lab_pin.sym} 0 2170 0 0 {name=l633 lab=vcc}
C {lab_pin.sym} 0 2230 0 0 {name=l634 lab=vcasc}
T {length sets the ratio, about 0.08 % per 0.1 um} 40 2155 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rbottom model=rppd spiceprefix=X w=4e-6 l=38e-6 m=1 b=2 body=vss}
C {lab_pin.sym} 0 2370 0 0 {name=l635 lab=vcasc}
C {lab_pin.sym} 0 2430 0 0 {name=l636 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 2300 0 0 {name=Ccasc1 model=cap_cmim spiceprefix=X w=58e-6 l=58e-6 m=1}
C {lab_pin.sym} 220 2270 0 0 {name=l637 lab=vcasc}
C {lab_pin.sym} 220 2330 0 0 {name=l638 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 340 2300 0 0 {name=Ccasc2 model=cap_cmim spiceprefix=X w=58e-6 l=58e-6 m=1}
C {lab_pin.sym} 340 2270 0 0 {name=l639 lab=vcasc}
C {lab_pin.sym} 340 2330 0 0 {name=l640 lab=vss}
