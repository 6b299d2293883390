v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=pd_l}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vb1}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vb2}
C {iopin.sym} 0 120 0 0 {name=p4 lab=det_base}
C {iopin.sym} 0 160 0 0 {name=p5 lab=det_sink}
C {iopin.sym} 0 200 0 0 {name=p6 lab=icmp}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vddl}
C {iopin.sym} 0 320 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=en_l}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pd_l}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vddl}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vddl}
T {pd_l inverter} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en_l}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd_l}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=gnd}
T {pd_l inverter} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=off_b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pd_l}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=gnd}
T {shifter pull-down} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=ML2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=off_h}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=en_l}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=gnd}
T {shifter pull-down} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=ML3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=off_b}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=off_h}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {weak latch, 1.08 V drive} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=ML4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=off_h}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=off_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vdd}
T {weak latch, 1.08 V drive} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l25 lab=vbe}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=vbe}
C {lab_pin.sym} 1420 30 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=gnd}
T {reference unit, 1x side} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=vbe}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=vbe}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=gnd}
T {reference unit, 1x side} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=vbe}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=vbe}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=gnd}
T {reference unit, 1x side} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=vbe}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=nr}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=gnd}
T {reference unit, 8x side} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=vbe}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=nr}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=gnd}
T {reference unit, 8x side} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=vbe}
C {lab_pin.sym} 820 230 0 0 {name=l47 lab=nr}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=gnd}
T {reference unit, 8x side} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=vbe}
C {lab_pin.sym} 1020 230 0 0 {name=l51 lab=nr}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=gnd}
T {reference unit, 8x side} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=vbe}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=nr}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=gnd}
T {reference unit, 8x side} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=vbe}
C {lab_pin.sym} 1420 230 0 0 {name=l59 lab=nr}
C {lab_pin.sym} 1420 200 0 0 {name=l60 lab=gnd}
T {reference unit, 8x side} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=vbe}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=nr}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=gnd}
T {reference unit, 8x side} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=vbe}
C {lab_pin.sym} 220 430 0 0 {name=l67 lab=nr}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=gnd}
T {reference unit, 8x side} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=vbe}
C {lab_pin.sym} 420 430 0 0 {name=l71 lab=nr}
C {lab_pin.sym} 420 400 0 0 {name=l72 lab=gnd}
T {reference unit, 8x side} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=vbe}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=nr}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=gnd}
T {reference unit, 8x side} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 780 400 0 0 {name=l78 lab=vbe}
C {lab_pin.sym} 820 430 0 0 {name=l79 lab=nr}
C {lab_pin.sym} 820 400 0 0 {name=l80 lab=gnd}
T {reference unit, 8x side} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=vbe}
C {lab_pin.sym} 1020 430 0 0 {name=l83 lab=nr}
C {lab_pin.sym} 1020 400 0 0 {name=l84 lab=gnd}
T {reference unit, 8x side} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=vbe}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=nr}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=gnd}
T {reference unit, 8x side} 1140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 370 0 0 {name=l89 lab=pg}
C {lab_pin.sym} 1380 400 0 0 {name=l90 lab=vbe}
C {lab_pin.sym} 1420 430 0 0 {name=l91 lab=nr}
C {lab_pin.sym} 1420 400 0 0 {name=l92 lab=gnd}
T {reference unit, 8x side} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l93 lab=pg}
C {lab_pin.sym} 1580 400 0 0 {name=l94 lab=vbe}
C {lab_pin.sym} 1620 430 0 0 {name=l95 lab=nr}
C {lab_pin.sym} 1620 400 0 0 {name=l96 lab=gnd}
T {reference unit, 8x side} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 180 600 0 0 {name=l98 lab=vbe}
C {lab_pin.sym} 220 630 0 0 {name=l99 lab=nr}
C {lab_pin.sym} 220 600 0 0 {name=l100 lab=gnd}
T {reference unit, 8x side} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QB17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=vbe}
C {lab_pin.sym} 420 630 0 0 {name=l103 lab=nr}
C {lab_pin.sym} 420 600 0 0 {name=l104 lab=gnd}
T {reference unit, 8x side} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QB18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=vbe}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=nr}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=gnd}
T {reference unit, 8x side} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QB19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 780 600 0 0 {name=l110 lab=vbe}
C {lab_pin.sym} 820 630 0 0 {name=l111 lab=nr}
C {lab_pin.sym} 820 600 0 0 {name=l112 lab=gnd}
T {reference unit, 8x side} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QB20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 570 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 980 600 0 0 {name=l114 lab=vbe}
C {lab_pin.sym} 1020 630 0 0 {name=l115 lab=nr}
C {lab_pin.sym} 1020 600 0 0 {name=l116 lab=gnd}
T {reference unit, 8x side} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QB21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=pg}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=vbe}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=nr}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=gnd}
T {reference unit, 8x side} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QB22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 570 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 1380 600 0 0 {name=l122 lab=vbe}
C {lab_pin.sym} 1420 630 0 0 {name=l123 lab=nr}
C {lab_pin.sym} 1420 600 0 0 {name=l124 lab=gnd}
T {reference unit, 8x side} 1340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QB23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 1580 600 0 0 {name=l126 lab=vbe}
C {lab_pin.sym} 1620 630 0 0 {name=l127 lab=nr}
C {lab_pin.sym} 1620 600 0 0 {name=l128 lab=gnd}
T {reference unit, 8x side} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QB24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 770 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 180 800 0 0 {name=l130 lab=vbe}
C {lab_pin.sym} 220 830 0 0 {name=l131 lab=nr}
C {lab_pin.sym} 220 800 0 0 {name=l132 lab=gnd}
T {reference unit, 8x side} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R1 w=2u l=20.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l133 lab=nr}
C {lab_pin.sym} 400 830 0 0 {name=l134 lab=gnd}
T {R1, sets 20 uA PTAT} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPA l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l135 lab=vbe}
C {lab_pin.sym} 580 800 0 0 {name=l136 lab=pg}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=vdd}
T {20 uA, long for matching} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MPB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l139 lab=pg}
C {lab_pin.sym} 780 800 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 820 770 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l142 lab=vdd}
T {20 uA, long for matching} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l143 lab=sense}
C {lab_pin.sym} 980 800 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 1020 770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l146 lab=vdd}
T {senses reference current} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=kick}
C {lab_pin.sym} 1180 800 0 0 {name=l148 lab=sense}
C {lab_pin.sym} 1220 770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l150 lab=vdd}
T {sense inverter} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l151 lab=kick}
C {lab_pin.sym} 1380 800 0 0 {name=l152 lab=sense}
C {lab_pin.sym} 1420 830 0 0 {name=l153 lab=gnd}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=gnd}
T {sense inverter} 1340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MS4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l155 lab=kick_s}
C {lab_pin.sym} 1580 800 0 0 {name=l156 lab=kick}
C {lab_pin.sym} 1620 830 0 0 {name=l157 lab=vbe}
C {lab_pin.sym} 1620 800 0 0 {name=l158 lab=gnd}
T {start-up, pg into vbe} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MS5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l159 lab=pg}
C {lab_pin.sym} 180 1000 0 0 {name=l160 lab=off_b}
C {lab_pin.sym} 220 1030 0 0 {name=l161 lab=kick_s}
C {lab_pin.sym} 220 1000 0 0 {name=l162 lab=gnd}
T {open in power-down} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MS7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l163 lab=kick_s}
C {lab_pin.sym} 380 1000 0 0 {name=l164 lab=kick}
C {lab_pin.sym} 420 1030 0 0 {name=l165 lab=kick_g}
C {lab_pin.sym} 420 1000 0 0 {name=l166 lab=gnd}
T {start-up, pulls pg down} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MS8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l167 lab=kick_g}
C {lab_pin.sym} 580 1000 0 0 {name=l168 lab=en_l}
C {lab_pin.sym} 620 1030 0 0 {name=l169 lab=gnd}
C {lab_pin.sym} 620 1000 0 0 {name=l170 lab=gnd}
T {open in power-down} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MS6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l171 lab=sense}
C {lab_pin.sym} 780 1000 0 0 {name=l172 lab=off_h}
C {lab_pin.sym} 820 1030 0 0 {name=l173 lab=gnd}
C {lab_pin.sym} 820 1000 0 0 {name=l174 lab=gnd}
T {re-arms start-up} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MP1 l=0.5u w=46.8u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l175 lab=vb1}
C {lab_pin.sym} 980 1000 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 1020 970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l178 lab=vdd}
T {PTAT part of vb1 current} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 970 0 0 {name=l179 lab=vb1}
C {lab_pin.sym} 1180 1000 0 0 {name=l180 lab=vb1}
C {lab_pin.sym} 1220 1030 0 0 {name=l181 lab=nd}
C {lab_pin.sym} 1220 1000 0 0 {name=l182 lab=gnd}
T {diode, 1/3 of Q1 area} 1140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RD w=2u l=12u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l183 lab=nd}
C {lab_pin.sym} 1400 1030 0 0 {name=l184 lab=gnd}
T {sets 6 mA in hot Q1} 1340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=MP6 l=0.5u w=7.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l185 lab=ctat}
C {lab_pin.sym} 1580 1000 0 0 {name=l186 lab=pg}
C {lab_pin.sym} 1620 970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l188 lab=vdd}
T {two mirror units} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QW model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 0 0 {name=l189 lab=ctat}
C {lab_pin.sym} 180 1200 0 0 {name=l190 lab=ctat}
C {lab_pin.sym} 220 1230 0 0 {name=l191 lab=gnd}
C {lab_pin.sym} 220 1200 0 0 {name=l192 lab=gnd}
T {PTAT less VBE/R3} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R3 w=1u l=170u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l193 lab=ctat}
C {lab_pin.sym} 400 1230 0 0 {name=l194 lab=gnd}
T {sets CTAT share of vb1 current} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QW1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 0 {name=l195 lab=vb1}
C {lab_pin.sym} 580 1200 0 0 {name=l196 lab=ctat}
C {lab_pin.sym} 620 1230 0 0 {name=l197 lab=gnd}
C {lab_pin.sym} 620 1200 0 0 {name=l198 lab=gnd}
T {subtracts QW current} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QW2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 0 {name=l199 lab=vb1}
C {lab_pin.sym} 780 1200 0 0 {name=l200 lab=ctat}
C {lab_pin.sym} 820 1230 0 0 {name=l201 lab=gnd}
C {lab_pin.sym} 820 1200 0 0 {name=l202 lab=gnd}
T {subtracts QW current} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MP2 l=0.5u w=3.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l203 lab=n2}
C {lab_pin.sym} 980 1200 0 0 {name=l204 lab=pg}
C {lab_pin.sym} 1020 1170 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l206 lab=vdd}
T {mirror unit, 10 uA} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MN2D l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l207 lab=n2}
C {lab_pin.sym} 1180 1200 0 0 {name=l208 lab=n2}
C {lab_pin.sym} 1220 1230 0 0 {name=l209 lab=gnd}
C {lab_pin.sym} 1220 1200 0 0 {name=l210 lab=gnd}
T {sink diode} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MN2 l=1u w=28u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l211 lab=vb2}
C {lab_pin.sym} 1380 1200 0 0 {name=l212 lab=n2}
C {lab_pin.sym} 1420 1230 0 0 {name=l213 lab=gnd}
C {lab_pin.sym} 1420 1200 0 0 {name=l214 lab=gnd}
T {vb2 sink, 14x} 1340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RVB2 w=4u l=22u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1600 1230 0 0 {name=l216 lab=vb2}
T {0.22 V drop, RC under 3 ns} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MP3 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l217 lab=det_base}
C {lab_pin.sym} 180 1400 0 0 {name=l218 lab=pg}
C {lab_pin.sym} 220 1370 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l220 lab=vdd}
T {10 uA, long for matching} 140 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=R2 w=2u l=178u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l221 lab=det_base}
C {lab_pin.sym} 400 1430 0 0 {name=l222 lab=dbd}
T {0.22 V PTAT at 10 uA} 340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1400 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1370 0 0 {name=l223 lab=dbd}
C {lab_pin.sym} 580 1400 0 0 {name=l224 lab=dbd}
C {lab_pin.sym} 620 1430 0 0 {name=l225 lab=gnd}
C {lab_pin.sym} 620 1400 0 0 {name=l226 lab=gnd}
T {matches detector follower} 540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=MP4 l=0.5u w=3.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l227 lab=det_sink}
C {lab_pin.sym} 780 1400 0 0 {name=l228 lab=pg}
C {lab_pin.sym} 820 1370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l230 lab=vdd}
T {mirror unit, 10 uA} 740 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MDS l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l231 lab=det_sink}
C {lab_pin.sym} 980 1400 0 0 {name=l232 lab=det_sink}
C {lab_pin.sym} 1020 1430 0 0 {name=l233 lab=dss}
C {lab_pin.sym} 1020 1400 0 0 {name=l234 lab=gnd}
T {copy of detector sink} 940 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MDS2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l235 lab=dss}
C {lab_pin.sym} 1180 1400 0 0 {name=l236 lab=en_l}
C {lab_pin.sym} 1220 1430 0 0 {name=l237 lab=gnd}
C {lab_pin.sym} 1220 1400 0 0 {name=l238 lab=gnd}
T {opens diode in power-down} 1140 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MDS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l239 lab=det_sink}
C {lab_pin.sym} 1380 1400 0 0 {name=l240 lab=en_l}
C {lab_pin.sym} 1420 1370 0 0 {name=l241 lab=vddl}
C {lab_pin.sym} 1420 1400 0 0 {name=l242 lab=vddl}
T {holds sinks on in power-down} 1340 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1400 0 0 {name=MP5 l=0.5u w=9.36u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l243 lab=nc}
C {lab_pin.sym} 1580 1400 0 0 {name=l244 lab=pg}
C {lab_pin.sym} 1620 1370 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1620 1400 0 0 {name=l246 lab=vdd}
T {24 uA} 1540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MC1 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l247 lab=nc}
C {lab_pin.sym} 180 1600 0 0 {name=l248 lab=nc}
C {lab_pin.sym} 220 1630 0 0 {name=l249 lab=gnd}
C {lab_pin.sym} 220 1600 0 0 {name=l250 lab=gnd}
T {sink diode} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MC2 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l251 lab=icmp}
C {lab_pin.sym} 380 1600 0 0 {name=l252 lab=nc}
C {lab_pin.sym} 420 1630 0 0 {name=l253 lab=gnd}
C {lab_pin.sym} 420 1600 0 0 {name=l254 lab=gnd}
T {comparator bias sink} 340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l255 lab=nc}
C {lab_pin.sym} 580 1600 0 0 {name=l256 lab=pd_l}
C {lab_pin.sym} 620 1630 0 0 {name=l257 lab=gnd}
C {lab_pin.sym} 620 1600 0 0 {name=l258 lab=gnd}
T {power-down clamp} 540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MX1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l259 lab=pg}
C {lab_pin.sym} 780 1600 0 0 {name=l260 lab=off_b}
C {lab_pin.sym} 820 1570 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l262 lab=vdd}
T {power-down clamp} 740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1600 0 0 {name=MX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l263 lab=vbe}
C {lab_pin.sym} 980 1600 0 0 {name=l264 lab=off_h}
C {lab_pin.sym} 1020 1630 0 0 {name=l265 lab=gnd}
C {lab_pin.sym} 1020 1600 0 0 {name=l266 lab=gnd}
T {power-down clamp} 940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MX3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l267 lab=vb1}
C {lab_pin.sym} 1180 1600 0 0 {name=l268 lab=off_h}
C {lab_pin.sym} 1220 1630 0 0 {name=l269 lab=gnd}
C {lab_pin.sym} 1220 1600 0 0 {name=l270 lab=gnd}
T {power-down clamp} 1140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MX4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l271 lab=n2}
C {lab_pin.sym} 1380 1600 0 0 {name=l272 lab=off_h}
C {lab_pin.sym} 1420 1630 0 0 {name=l273 lab=gnd}
C {lab_pin.sym} 1420 1600 0 0 {name=l274 lab=gnd}
T {power-down clamp} 1340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MX5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l275 lab=det_base}
C {lab_pin.sym} 1580 1600 0 0 {name=l276 lab=off_h}
C {lab_pin.sym} 1620 1630 0 0 {name=l277 lab=gnd}
C {lab_pin.sym} 1620 1600 0 0 {name=l278 lab=gnd}
T {power-down clamp} 1540 1650 0 0 0.2 0.2 {}
