v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 250 0 1 {name=p1 lab=pd_l}
C {iopin.sym} 7420 250 0 0 {name=p2 lab=vb1}
C {iopin.sym} 6480 140 0 0 {name=p4 lab=det_base}
C {iopin.sym} 6000 400 0 0 {name=p5 lab=det_sink}
C {iopin.sym} 4280 620 0 0 {name=p6 lab=icmp}
C {iopin.sym} 6860 200 0 0 {name=p10 lab=ibias}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 100 0 1 {name=p8 lab=vddl}
C {iopin.sym} 0 820 0 1 {name=p9 lab=gnd}

N 0 0 320 0 {}
N 320 0 540 0 {}
N 540 0 760 0 {}
N 760 0 960 0 {}
N 960 0 2140 0 {}
N 2140 0 2340 0 {}
N 2340 0 2660 0 {}
N 2660 0 4000 0 {}
N 4000 0 4640 0 {}
N 4640 0 5260 0 {}
N 5260 0 5460 0 {}
N 5460 0 5660 0 {}
N 5660 0 5880 0 {}
N 5880 0 6400 0 {}
N 6400 0 6780 0 {}
N 6780 0 7180 0 {}

N 0 820 160 820 {}
N 160 820 320 820 {}
N 320 820 540 820 {}
N 540 820 760 820 {}
N 760 820 850 820 {}
N 850 820 960 820 {}
N 960 820 1220 820 {}
N 1220 820 1680 820 {}
N 1680 820 1780 820 {}
N 1780 820 1900 820 {}
N 1900 820 2020 820 {}
N 2020 820 3640 820 {}
N 3640 820 3880 820 {}
N 3880 820 4000 820 {}
N 4000 820 4200 820 {}
N 4200 820 4500 820 {}
N 4500 820 4640 820 {}
N 4640 820 4760 820 {}
N 4760 820 4960 820 {}
N 4960 820 5120 820 {}
N 5120 820 5260 820 {}
N 5260 820 5460 820 {}
N 5460 820 5880 820 {}
N 5880 820 7040 820 {}
N 7040 820 7180 820 {}

T {LEVEL SHIFTER} 200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 160 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 340 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 60 0 1 {name=ML4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 60 0 0 {name=ML3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=ML2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l1 lab=pd_l}
C {lab_wire.sym} 240 300 0 0 {name=l2 lab=en_l}
C {lab_wire.sym} 320 220 0 0 {name=l3 lab=off_h}
C {lab_wire.sym} 540 220 0 0 {name=l4 lab=off_b}
N 0 100 160 100 {}
N 160 100 160 130 {}
N 160 130 160 160 {}
N 0 250 100 250 {}
N 100 160 100 250 {}
N 100 250 100 340 {}
N 100 160 120 160 {}
N 100 340 120 340 {}
N 160 190 160 300 {}
N 160 300 160 310 {}
N 160 300 240 300 {}
N 240 300 280 300 {}
N 160 340 160 370 {}
N 160 370 160 820 {}
N 320 0 320 30 {}
N 320 30 320 60 {}
N 540 0 540 30 {}
N 540 30 540 60 {}
N 320 90 320 180 {}
N 320 180 320 220 {}
N 320 220 320 270 {}
N 540 90 540 140 {}
N 540 140 540 220 {}
N 540 220 540 270 {}
N 360 60 360 140 {}
N 360 140 540 140 {}
N 500 60 500 180 {}
N 320 180 500 180 {}
N 320 300 320 330 {}
N 320 330 320 820 {}
N 540 300 540 330 {}
N 540 330 540 820 {}
T {pd_l
inverter} 170 220 0 0 0.2 0.2 {}
T {weak latch,
1.08 V drive} 375 95 0 0 0.2 0.2 {}
T {shifter pull-downs} 330 345 0 0 0.2 0.2 {}

T {START-UP} 780 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 60 0 0 {name=MS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 200 0 0 {name=MS6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 60 0 0 {name=MS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 200 0 0 {name=MS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 830 420 0 0 {name=MS9 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 60 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 720 200 0 0 {name=l6 lab=off_h}
C {lab_pin.sym} 810 420 0 0 {name=l69 lab=en_l}
C {lab_wire.sym} 900 130 0 0 {name=l7 lab=sense}
C {lab_wire.sym} 1090 110 0 0 {name=l8 lab=kick}
N 760 0 760 30 {}
N 760 30 760 60 {}
N 960 0 960 30 {}
N 960 30 960 60 {}
N 760 90 760 130 {}
N 760 130 760 170 {}
N 760 130 900 130 {}
N 900 60 900 130 {}
N 900 130 900 200 {}
N 900 60 920 60 {}
N 900 200 920 200 {}
N 900 200 900 350 {}
N 900 350 850 350 {}
N 850 350 850 390 {}
N 850 420 850 450 {}
N 850 450 850 820 {}
N 760 200 760 230 {}
N 760 230 760 820 {}
N 960 200 960 230 {}
N 960 230 960 820 {}
N 960 90 960 110 {}
N 960 110 960 170 {}
N 960 110 1090 110 {}
N 1090 110 1560 110 {}
N 1090 110 1090 460 {}
N 1090 460 1180 460 {}
N 1560 110 1560 360 {}
N 1500 360 1560 360 {}
T {senses reference
current} 770 96 0 0 0.2 0.2 {}
T {clears sense
in power-down} 770 245 0 0 0.2 0.2 {}
T {sense inverter} 970 245 0 0 0.2 0.2 {}
T {weak pull-down,
re-arms start-up} 860 465 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MS5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 360 0 1 {name=MS4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 460 0 0 {name=MS7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MS8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 1180 200 0 0 {name=l10 lab=off_b}
C {lab_pin.sym} 1320 200 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 1360 360 0 0 {name=l12 lab=gnd}
C {lab_pin.sym} 1320 460 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 1180 600 0 0 {name=l14 lab=en_l}
C {lab_wire.sym} 1220 290 0 0 {name=l15 lab=kick_s}
C {lab_wire.sym} 1220 530 0 0 {name=l16 lab=kick_g}
N 1220 130 1220 170 {}
N 1220 200 1320 200 {}
N 1220 230 1220 290 {}
N 1220 290 1220 430 {}
N 1220 290 1460 290 {}
N 1460 290 1460 330 {}
N 1360 360 1460 360 {}
N 1460 390 1460 420 {}
N 1460 420 1680 420 {}
N 1220 460 1320 460 {}
N 1220 490 1220 530 {}
N 1220 530 1220 570 {}
N 1220 600 1220 630 {}
N 1220 630 1220 820 {}
T {open in power-down} 1230 245 0 0 0.2 0.2 {}
T {start-up, pg into vbe} 1480 395 0 0 0.2 0.2 {}
T {start-up, pulls pg down} 1230 505 0 0 0.2 0.2 {}
T {open in power-down} 1230 645 0 0 0.2 0.2 {}

T {PTAT REFERENCE} 1740 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 500 0 0 {name=MX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 500 0 0 {name=l17 lab=off_h}
N 1680 210 1680 420 {}
N 1680 420 1680 470 {}
N 1680 500 1680 530 {}
N 1680 530 1680 820 {}
T {power-down
clamp} 1690 545 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 1760 260 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1880 260 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2000 260 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 2140 210 0 0 {name=l18 lab=vbe}
N 1680 210 1740 210 {}
N 1740 210 1780 210 {}
N 1780 210 1860 210 {}
N 1860 210 1900 210 {}
N 1900 210 1980 210 {}
N 1980 210 2020 210 {}
N 2020 210 2140 210 {}
N 2140 210 2240 210 {}
N 2240 210 2300 210 {}
N 1740 260 1740 210 {}
N 1780 230 1780 210 {}
N 1780 260 1780 290 {}
N 1780 290 1780 820 {}
N 1860 260 1860 210 {}
N 1900 230 1900 210 {}
N 1900 260 1900 290 {}
N 1900 290 1900 820 {}
N 1980 260 1980 210 {}
N 2020 230 2020 210 {}
N 2020 260 2020 290 {}
N 2020 290 2020 820 {}
T {reference units, 1x side} 1740 150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2160 60 0 1 {name=MPA l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 60 0 0 {name=MPB l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 60 0 0 {name=MX1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 60 0 0 {name=l19 lab=off_b}
C {lab_wire.sym} 2340 120 0 0 {name=l20 lab=pg}
N 2140 0 2140 30 {}
N 2140 30 2140 60 {}
N 2340 0 2340 30 {}
N 2340 30 2340 60 {}
N 2660 0 2660 30 {}
N 2660 30 2660 60 {}
N 2180 60 2220 60 {}
N 2220 60 2300 60 {}
N 2220 60 2220 120 {}
N 2220 120 2340 120 {}
N 2340 90 2340 120 {}
N 2340 120 2340 190 {}
N 2140 90 2140 210 {}
N 2660 90 2660 190 {}
T {20 uA, long
for matching} 2230 130 0 0 0.2 0.2 {}
T {power-down clamp} 2670 100 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 2320 260 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2480 260 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2640 260 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2800 260 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2960 260 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3120 260 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3280 260 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3440 260 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2400 260 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 2560 260 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 2720 260 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 2880 260 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 3040 260 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 3200 260 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 3360 260 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 3520 260 0 1 {name=l28 lab=gnd}
N 2300 210 2460 210 {}
N 2460 210 2620 210 {}
N 2620 210 2780 210 {}
N 2780 210 2940 210 {}
N 2940 210 3100 210 {}
N 3100 210 3260 210 {}
N 3260 210 3420 210 {}
N 2340 190 2500 190 {}
N 2500 190 2660 190 {}
N 2660 190 2820 190 {}
N 2820 190 2980 190 {}
N 2980 190 3140 190 {}
N 3140 190 3300 190 {}
N 3300 190 3460 190 {}
N 3460 190 3580 190 {}
N 2340 320 2500 320 {}
N 2500 320 2660 320 {}
N 2660 320 2820 320 {}
N 2820 320 2980 320 {}
N 2980 320 3140 320 {}
N 3140 320 3300 320 {}
N 3300 320 3460 320 {}
N 3460 320 3640 320 {}
N 2340 230 2340 190 {}
N 2300 260 2300 210 {}
N 2340 290 2340 320 {}
N 2340 260 2400 260 {}
N 2500 230 2500 190 {}
N 2460 260 2460 210 {}
N 2500 290 2500 320 {}
N 2500 260 2560 260 {}
N 2660 230 2660 190 {}
N 2620 260 2620 210 {}
N 2660 290 2660 320 {}
N 2660 260 2720 260 {}
N 2820 230 2820 190 {}
N 2780 260 2780 210 {}
N 2820 290 2820 320 {}
N 2820 260 2880 260 {}
N 2980 230 2980 190 {}
N 2940 260 2940 210 {}
N 2980 290 2980 320 {}
N 2980 260 3040 260 {}
N 3140 230 3140 190 {}
N 3100 260 3100 210 {}
N 3140 290 3140 320 {}
N 3140 260 3200 260 {}
N 3300 230 3300 190 {}
N 3260 260 3260 210 {}
N 3300 290 3300 320 {}
N 3300 260 3360 260 {}
N 3460 230 3460 190 {}
N 3420 260 3420 210 {}
N 3460 290 3460 320 {}
N 3460 260 3520 260 {}

C {sg13g2_pr/npn13G2.sym} 2320 460 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2480 460 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2640 460 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2800 460 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2960 460 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3120 460 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3280 460 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3440 460 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2400 460 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 2560 460 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 2720 460 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 2880 460 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} 3040 460 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 3200 460 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 3360 460 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 3520 460 0 1 {name=l36 lab=gnd}
N 2240 210 2240 410 {}
N 2240 410 2300 410 {}
N 2300 410 2460 410 {}
N 2460 410 2620 410 {}
N 2620 410 2780 410 {}
N 2780 410 2940 410 {}
N 2940 410 3100 410 {}
N 3100 410 3260 410 {}
N 3260 410 3420 410 {}
N 2340 390 2500 390 {}
N 2500 390 2660 390 {}
N 2660 390 2820 390 {}
N 2820 390 2980 390 {}
N 2980 390 3140 390 {}
N 3140 390 3300 390 {}
N 3300 390 3460 390 {}
N 3460 390 3580 390 {}
N 3580 190 3580 390 {}
N 2340 520 2500 520 {}
N 2500 520 2660 520 {}
N 2660 520 2820 520 {}
N 2820 520 2980 520 {}
N 2980 520 3140 520 {}
N 3140 520 3300 520 {}
N 3300 520 3460 520 {}
N 3460 520 3640 520 {}
N 3640 320 3640 520 {}
N 2340 430 2340 390 {}
N 2300 460 2300 410 {}
N 2340 490 2340 520 {}
N 2340 460 2400 460 {}
N 2500 430 2500 390 {}
N 2460 460 2460 410 {}
N 2500 490 2500 520 {}
N 2500 460 2560 460 {}
N 2660 430 2660 390 {}
N 2620 460 2620 410 {}
N 2660 490 2660 520 {}
N 2660 460 2720 460 {}
N 2820 430 2820 390 {}
N 2780 460 2780 410 {}
N 2820 490 2820 520 {}
N 2820 460 2880 460 {}
N 2980 430 2980 390 {}
N 2940 460 2940 410 {}
N 2980 490 2980 520 {}
N 2980 460 3040 460 {}
N 3140 430 3140 390 {}
N 3100 460 3100 410 {}
N 3140 490 3140 520 {}
N 3140 460 3200 460 {}
N 3300 430 3300 390 {}
N 3260 460 3260 410 {}
N 3300 490 3300 520 {}
N 3300 460 3360 460 {}
N 3460 430 3460 390 {}
N 3420 460 3420 410 {}
N 3460 490 3460 520 {}
N 3460 460 3520 460 {}

C {sg13g2_pr/npn13G2.sym} 2320 660 0 0 {name=QB17 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2480 660 0 0 {name=QB18 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2640 660 0 0 {name=QB19 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2800 660 0 0 {name=QB20 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2960 660 0 0 {name=QB21 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3120 660 0 0 {name=QB22 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3280 660 0 0 {name=QB23 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3440 660 0 0 {name=QB24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2400 660 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 2560 660 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 2720 660 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 2880 660 0 1 {name=l40 lab=gnd}
C {lab_pin.sym} 3040 660 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 3200 660 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} 3360 660 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 3520 660 0 1 {name=l44 lab=gnd}
N 2240 410 2240 610 {}
N 2240 610 2300 610 {}
N 2300 610 2460 610 {}
N 2460 610 2620 610 {}
N 2620 610 2780 610 {}
N 2780 610 2940 610 {}
N 2940 610 3100 610 {}
N 3100 610 3260 610 {}
N 3260 610 3420 610 {}
N 2340 590 2500 590 {}
N 2500 590 2660 590 {}
N 2660 590 2820 590 {}
N 2820 590 2980 590 {}
N 2980 590 3140 590 {}
N 3140 590 3300 590 {}
N 3300 590 3460 590 {}
N 3460 590 3580 590 {}
N 3580 390 3580 590 {}
N 2340 720 2500 720 {}
N 2500 720 2660 720 {}
N 2660 720 2820 720 {}
N 2820 720 2980 720 {}
N 2980 720 3140 720 {}
N 3140 720 3300 720 {}
N 3300 720 3460 720 {}
N 3460 720 3640 720 {}
N 3640 520 3640 720 {}
N 2340 630 2340 590 {}
N 2300 660 2300 610 {}
N 2340 690 2340 720 {}
N 2340 660 2400 660 {}
N 2500 630 2500 590 {}
N 2460 660 2460 610 {}
N 2500 690 2500 720 {}
N 2500 660 2560 660 {}
N 2660 630 2660 590 {}
N 2620 660 2620 610 {}
N 2660 690 2660 720 {}
N 2660 660 2720 660 {}
N 2820 630 2820 590 {}
N 2780 660 2780 610 {}
N 2820 690 2820 720 {}
N 2820 660 2880 660 {}
N 2980 630 2980 590 {}
N 2940 660 2940 610 {}
N 2980 690 2980 720 {}
N 2980 660 3040 660 {}
N 3140 630 3140 590 {}
N 3100 660 3100 610 {}
N 3140 690 3140 720 {}
N 3140 660 3200 660 {}
N 3300 630 3300 590 {}
N 3260 660 3260 610 {}
N 3300 690 3300 720 {}
N 3300 660 3360 660 {}
N 3460 630 3460 590 {}
N 3420 660 3420 610 {}
N 3460 690 3460 720 {}
N 3460 660 3520 660 {}
T {reference units, 8x side} 2360 140 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3640 790 0 1 {name=R1 w=2u l=20.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3640 720 0 0 {name=l45 lab=nr}
N 3640 720 3640 760 {}
T {sets 20 uA PTAT} 3660 740 0 0 0.2 0.2 {}

T {COMPARATOR BIAS} 3900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 60 0 0 {name=MP5 l=0.5u w=9.36u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 730 0 1 {name=MC1 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 730 0 0 {name=MC2 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 600 0 0 {name=MC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 60 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 3840 600 0 0 {name=l47 lab=pd_l}
C {lab_wire.sym} 4000 540 0 0 {name=l48 lab=nc}
N 4000 0 4000 30 {}
N 4000 30 4000 60 {}
N 4000 90 4000 540 {}
N 4000 540 4000 660 {}
N 4000 660 4000 700 {}
N 3880 570 3880 540 {}
N 3880 540 4000 540 {}
N 3880 600 3880 630 {}
N 3880 630 3880 820 {}
N 4040 730 4060 730 {}
N 4060 730 4160 730 {}
N 4060 730 4060 660 {}
N 4000 660 4060 660 {}
N 4000 730 4000 760 {}
N 4000 760 4000 820 {}
N 4200 730 4200 760 {}
N 4200 760 4200 820 {}
N 4200 700 4200 620 {}
N 4200 620 4280 620 {}
T {24 uA} 4010 100 0 0 0.2 0.2 {}
T {power-down clamp} 3890 645 0 0 0.2 0.2 {}
T {sink diode and
comparator bias sink} 4020 770 0 0 0.2 0.2 {}

T {FLAT CURRENT} 4520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 60 0 0 {name=MP6 l=1u w=21u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 520 0 0 {name=MX8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 4620 680 0 0 {name=QW model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 4760 790 0 0 {name=R3 w=0.5e-6 l=95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 4940 680 0 0 {name=QWX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4600 60 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 4460 520 0 0 {name=l50 lab=off_h}
C {lab_wire.sym} 4760 580 0 0 {name=l51 lab=ctat}
N 4640 0 4640 30 {}
N 4640 30 4640 60 {}
N 4640 90 4640 460 {}
N 4640 460 4640 580 {}
N 4640 580 4640 620 {}
N 4640 620 4640 650 {}
N 4500 490 4500 460 {}
N 4500 460 4640 460 {}
N 4500 520 4500 550 {}
N 4500 550 4500 820 {}
N 4600 680 4580 680 {}
N 4580 680 4580 620 {}
N 4580 620 4640 620 {}
N 4640 680 4640 710 {}
N 4640 710 4640 820 {}
N 4640 580 4760 580 {}
N 4760 580 4920 580 {}
N 4760 580 4760 760 {}
N 4920 580 4920 680 {}
N 4960 680 4960 710 {}
N 4960 710 4960 820 {}
T {feeds the
CTAT branch} 4650 100 0 0 0.2 0.2 {}
T {power-down clamp} 4510 565 0 0 0.2 0.2 {}
T {PTAT less
VBE/R3} 4650 725 0 0 0.2 0.2 {}
T {VBE/R3,
about 12 uA} 4770 690 0 0 0.2 0.2 {}
T {pulls PTAT less
CTAT out of n3} 4970 725 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 5240 60 0 0 {name=MP7 l=1u w=25.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 520 0 0 {name=MX9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 730 0 1 {name=MN3D l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 60 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 5080 520 0 0 {name=l53 lab=off_h}
C {lab_wire.sym} 5260 460 0 0 {name=l54 lab=n3}
N 5260 0 5260 30 {}
N 5260 30 5260 60 {}
N 5260 90 5260 460 {}
N 5260 460 5260 660 {}
N 5260 660 5260 700 {}
N 4960 650 4960 460 {}
N 4960 460 5120 460 {}
N 5120 460 5260 460 {}
N 5120 490 5120 460 {}
N 5120 520 5120 550 {}
N 5120 550 5120 820 {}
N 5260 730 5260 760 {}
N 5260 760 5260 820 {}
T {PTAT share
into n3} 5270 100 0 0 0.2 0.2 {}
T {power-down clamp} 5130 565 0 0 0.2 0.2 {}
T {20 uA, flat
within 2%} 5140 775 0 0 0.2 0.2 {}

T {SCALING} 5400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 730 0 0 {name=MNQ l=1u w=21.8u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 60 0 0 {name=MPQ l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 60 0 0 {name=MX6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 60 0 0 {name=l70 lab=off_b}
C {lab_wire.sym} 5460 150 0 0 {name=l71 lab=pq}
N 5300 730 5320 730 {}
N 5320 730 5420 730 {}
N 5320 730 5320 660 {}
N 5320 660 5260 660 {}
N 5460 730 5460 760 {}
N 5460 760 5460 820 {}
N 5460 0 5460 30 {}
N 5460 30 5460 60 {}
N 5420 60 5400 60 {}
N 5400 60 5400 120 {}
N 5400 120 5460 120 {}
N 5460 90 5460 120 {}
N 5460 120 5460 150 {}
N 5460 150 5460 700 {}
N 5660 0 5660 30 {}
N 5660 30 5660 60 {}
N 5660 90 5660 150 {}
N 5660 150 5460 150 {}
T {about 110 uA} 5470 100 0 0 0.2 0.2 {}
T {power-down clamp} 5670 100 0 0 0.2 0.2 {}
T {fingers matched
to MN3D} 5470 775 0 0 0.2 0.2 {}

T {DETECTOR SINK} 5780 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 60 0 0 {name=MP4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 220 0 0 {name=MDS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 560 0 0 {name=MDS l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5860 680 0 0 {name=MDS2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5840 60 0 0 {name=l72 lab=pq}
C {lab_pin.sym} 5980 220 0 0 {name=l73 lab=en_l}
C {lab_pin.sym} 6020 150 0 1 {name=l74 lab=vddl}
C {lab_pin.sym} 5980 560 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 5840 680 0 0 {name=l76 lab=en_l}
C {lab_wire.sym} 5880 620 0 0 {name=l77 lab=dss}
N 5880 0 5880 30 {}
N 5880 30 5880 60 {}
N 5880 90 5880 300 {}
N 5880 300 5880 400 {}
N 5880 400 5880 480 {}
N 5880 480 5880 530 {}
N 5880 400 6000 400 {}
N 6020 150 6020 190 {}
N 6020 190 6020 220 {}
N 6020 250 6020 300 {}
N 5880 300 6020 300 {}
N 5840 560 5820 560 {}
N 5820 560 5820 480 {}
N 5820 480 5880 480 {}
N 5880 560 5980 560 {}
N 5880 590 5880 620 {}
N 5880 620 5880 650 {}
N 5880 680 5880 710 {}
N 5880 710 5880 820 {}
T {flat 11 uA
from pq} 5890 100 0 0 0.2 0.2 {}
T {holds sinks on
in power-down} 6030 260 0 0 0.2 0.2 {}
T {copy of
detector sink} 5980 610 0 0 0.2 0.2 {}
T {opens diode
in power-down} 5980 690 0 0 0.2 0.2 {}

T {DETECTOR BASE} 6320 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6380 60 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6280 300 0 0 {name=MX5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6400 220 0 0 {name=R2 w=2u l=178u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 6380 460 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6360 60 0 0 {name=l64 lab=pq}
C {lab_pin.sym} 6260 300 0 0 {name=l65 lab=off_h}
C {lab_pin.sym} 6300 360 0 0 {name=l66 lab=gnd}
C {lab_pin.sym} 6400 520 0 0 {name=l67 lab=gnd}
C {lab_wire.sym} 6400 400 0 0 {name=l68 lab=dbd}
N 6400 0 6400 30 {}
N 6400 30 6400 60 {}
N 6400 90 6400 140 {}
N 6400 140 6400 170 {}
N 6400 170 6400 190 {}
N 6400 140 6480 140 {}
N 6300 270 6300 170 {}
N 6300 170 6400 170 {}
N 6300 300 6300 330 {}
N 6300 330 6300 360 {}
N 6400 250 6400 400 {}
N 6400 400 6400 430 {}
N 6360 460 6340 460 {}
N 6340 460 6340 400 {}
N 6340 400 6400 400 {}
N 6400 460 6400 490 {}
N 6400 490 6400 520 {}
T {flat 11 uA
from pq} 6410 100 0 0 0.2 0.2 {}
T {power-down
clamp} 6200 330 0 0 0.2 0.2 {}
T {0.25 V at 11 uA} 6530 200 0 0 0.2 0.2 {}
T {matches detector follower} 6460 440 0 0 0.2 0.2 {}

T {STEER TAIL} 6700 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6760 60 0 0 {name=MP8 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6740 60 0 0 {name=l78 lab=pq}
N 6780 0 6780 30 {}
N 6780 30 6780 60 {}
N 6780 90 6780 200 {}
N 6780 200 6860 200 {}
T {20u, half of MPQ,
about 52 uA flat for
lp60_steer's tails} 6790 100 0 0 0.2 0.2 {}

T {VB1} 7080 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7160 60 0 0 {name=MP1 l=0.5u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7020 520 0 0 {name=MX3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 7200 740 0 1 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 7300 310 0 0 {name=RD1 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7300 390 0 0 {name=RD2 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7300 470 0 0 {name=RD3 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7300 550 0 0 {name=RD4 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7300 630 0 0 {name=RD5 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 7300 710 0 0 {name=RD6 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7140 60 0 0 {name=l55 lab=pq}
C {lab_pin.sym} 7000 520 0 0 {name=l56 lab=off_h}
C {lab_wire.sym} 7300 340 0 0 {name=l57 lab=rd1}
C {lab_wire.sym} 7300 420 0 0 {name=l58 lab=rd2}
C {lab_wire.sym} 7300 500 0 0 {name=l59 lab=rd3}
C {lab_wire.sym} 7300 580 0 0 {name=l60 lab=rd4}
C {lab_wire.sym} 7300 660 0 0 {name=l61 lab=rd5}
C {lab_wire.sym} 7260 740 0 0 {name=l62 lab=bd}
N 7180 0 7180 30 {}
N 7180 30 7180 60 {}
N 7180 90 7180 250 {}
N 7180 250 7180 460 {}
N 7180 460 7180 710 {}
N 7180 250 7300 250 {}
N 7300 250 7420 250 {}
N 7040 490 7040 460 {}
N 7040 460 7180 460 {}
N 7040 520 7040 550 {}
N 7040 550 7040 820 {}
N 7300 250 7300 280 {}
N 7300 340 7300 360 {}
N 7300 420 7300 440 {}
N 7300 500 7300 520 {}
N 7300 580 7300 600 {}
N 7300 660 7300 680 {}
N 7300 740 7260 740 {}
N 7260 740 7220 740 {}
N 7180 740 7180 770 {}
N 7180 770 7180 820 {}
T {1 mA, ten
times MPQ} 7190 100 0 0 0.2 0.2 {}
T {power-down clamp} 7050 565 0 0 0.2 0.2 {}
T {six copies of Q1 base R
at 1/6 of its base current
give the same drop} 7460 275 0 0 0.2 0.2 {}
T {Q1 density
at 1 mA} 7195 770 0 0 0.2 0.2 {}
