v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LOGIC} 60 -180 0 0 0.4 0.4 {}
T {STEER PAIR AND LEVEL SHIFT} 1480 -300 0 0 0.4 0.4 {}
T {VC BIAS} 1740 -260 0 0 0.4 0.4 {}
T {MIRROR} 960 520 0 0 0.4 0.4 {}
T {DROP SINK} 2400 120 0 0 0.4 0.4 {}
T {iso_b for the NOR,
small load} 180 390 0 0 0.2 0.2 {}
T {lift_b = NAND(iso_l, gate_b),
4u, one gate before MA} 460 390 0 0 0.2 0.2 {}
T {lift = NOR(iso_b, gate), 8u
series PMOS, one gate before MB} 940 390 0 0 0.2 0.2 {}
T {MA, MB: 16u, 1 mA switch
at 1.08 V gate drive} 1680 250 0 0 0.2 0.2 {}
T {QA, QB: Nx=1 cascodes keep
1.8 V off MA, MB} 1680 170 0 0 0.2 0.2 {}
T {RL: 1 mA gives the 0.55 V swing,
edge near 30 ps with Q3's base} 2220 -80 0 0 0.2 0.2 {}
T {RC: 50 uA puts vc
about 0.29 V under vdd} 1600 -180 0 0 0.2 0.2 {}
T {CC holds vc
through the edges} 1620 20 0 0 0.2 0.2 {}
T {MT3: 1x MD, 50 uA into RC; MC hv,
gate on vddl, keeps vc off MT3} 1870 90 0 0 0.2 0.2 {}
T {MKA, MKB: 0.4x MD, 20 uA bleed
so the idle side does not float up} 1480 600 0 0 0.2 0.2 {}
T {MT: 20x MD, 1 mA tail} 1870 600 0 0 0.2 0.2 {}
T {MD: diode, about 52 uA
from the bias's flat line} 1110 540 0 0 0.2 0.2 {}
T {MPD grounds the
mirror in pd} 1000 800 0 0 0.2 0.2 {}
T {MS hv, vb2 sits near vdd. 80u
leaves MT2 in saturation at a 1.08 V
gate, so the 0.20 to 0.24 V drop on
Q2's 1 kohm feed holds at ss} 2490 350 0 0 0.2 0.2 {}
T {MT2: 4.6x MD, drop at most
0.25 V at fast} 2490 600 0 0 0.2 0.2 {}
N 60 -100 220 -100 {}
N 220 -100 500 -100 {}
N 500 -100 700 -100 {}
N 700 -100 980 -100 {}
N 60 360 220 360 {}
N 220 360 500 360 {}
N 500 360 980 360 {}
N 980 360 1180 360 {}
N 60 60 180 60 {}
N 180 0 180 60 {}
N 180 60 180 120 {}
N 220 -100 220 -30 {}
N 220 -30 220 0 {}
N 220 30 220 60 {}
N 220 60 220 90 {}
N 220 60 320 60 {}
N 220 120 220 150 {}
N 220 150 220 360 {}
N 500 -100 500 -30 {}
N 500 -30 500 0 {}
N 700 -100 700 -30 {}
N 700 -30 700 0 {}
N 500 30 500 60 {}
N 500 60 500 90 {}
N 700 30 700 60 {}
N 500 60 700 60 {}
N 700 60 780 60 {}
N 500 120 600 120 {}
N 500 150 500 180 {}
N 500 180 500 210 {}
N 500 240 500 270 {}
N 500 270 500 360 {}
N 420 60 460 60 {}
N 460 0 460 60 {}
N 460 60 460 120 {}
N 980 -100 980 -30 {}
N 980 -30 980 0 {}
N 980 30 980 60 {}
N 980 60 980 90 {}
N 980 120 1060 120 {}
N 980 150 980 180 {}
N 980 180 980 210 {}
N 980 180 1180 180 {}
N 1180 180 1180 210 {}
N 1180 180 1260 180 {}
N 980 240 980 270 {}
N 980 270 980 360 {}
N 1180 240 1180 270 {}
N 1180 270 1180 360 {}
N 900 180 940 180 {}
N 940 120 940 180 {}
N 940 180 940 240 {}
N 1700 -200 1850 -200 {}
N 1850 -200 2120 -200 {}
N 1850 -200 1850 -180 {}
N 1850 -120 1850 -80 {}
N 1760 -80 1850 -80 {}
N 1850 -80 1960 -80 {}
N 1850 -80 1850 140 {}
N 1960 -50 2040 -50 {}
N 1960 -20 1960 0 {}
N 1960 0 1960 20 {}
N 1960 50 1960 80 {}
N 1580 80 1580 110 {}
N 1580 140 1500 140 {}
N 1620 140 1850 140 {}
N 1850 140 2080 140 {}
N 2120 140 2200 140 {}
N 2120 -200 2120 -80 {}
N 2120 -20 2120 40 {}
N 2120 40 2120 110 {}
N 2120 40 2400 40 {}
N 1580 170 1580 220 {}
N 1580 220 1580 270 {}
N 1440 220 1580 220 {}
N 1440 220 1440 670 {}
N 1580 300 1500 300 {}
N 2120 170 2120 220 {}
N 2120 220 2120 270 {}
N 2120 220 2260 220 {}
N 2260 220 2260 670 {}
N 2120 300 2200 300 {}
N 1580 330 1580 400 {}
N 2120 330 2120 400 {}
N 1580 400 1850 400 {}
N 1850 400 2120 400 {}
N 1850 400 1850 670 {}
N 2470 200 2470 270 {}
N 2470 200 2600 200 {}
N 2470 300 2550 300 {}
N 2470 330 2470 500 {}
N 2470 500 2470 670 {}
N 960 700 1040 700 {}
N 960 620 1080 620 {}
N 1080 620 1080 670 {}
N 1080 620 1200 620 {}
N 1200 620 1240 620 {}
N 1200 620 1200 700 {}
N 1240 620 1240 670 {}
N 1080 700 1080 730 {}
N 1240 700 1240 730 {}
N 1440 700 1440 730 {}
N 1850 700 1850 730 {}
N 2260 700 2260 730 {}
N 2470 700 2470 730 {}
N 1080 730 1080 780 {}
N 1240 730 1240 780 {}
N 1440 730 1440 780 {}
N 1850 730 1850 780 {}
N 2260 730 2260 780 {}
N 2470 730 2470 780 {}
N 960 780 1080 780 {}
N 1080 780 1240 780 {}
N 1240 780 1440 780 {}
N 1440 780 1850 780 {}
N 1850 780 2260 780 {}
N 2260 780 2470 780 {}
C {iopin.sym} 60 200 0 1 {name=p1 lab=gate}
C {iopin.sym} 60 260 0 1 {name=p2 lab=gate_b}
C {iopin.sym} 60 60 0 1 {name=p3 lab=iso_l}
C {iopin.sym} 960 700 0 1 {name=p4 lab=pd_l}
C {iopin.sym} 960 620 0 1 {name=p5 lab=ibias}
C {iopin.sym} 2600 200 0 0 {name=p6 lab=vb2}
C {iopin.sym} 2400 40 0 0 {name=p7 lab=base3}
C {iopin.sym} 1700 -200 0 1 {name=p8 lab=vdd}
C {iopin.sym} 60 -100 0 1 {name=p9 lab=vddl}
C {iopin.sym} 60 360 0 1 {name=p10 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 240 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 120 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MA l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 1 {name=MB l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2100 140 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1600 140 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2120 -50 0 0 {name=RL w=2u l=4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1850 -150 0 1 {name=RC w=0.5u l=12u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1760 -50 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 700 0 0 {name=MD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 700 0 0 {name=MT l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 700 0 0 {name=MKA l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 700 0 0 {name=MKB l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -50 0 0 {name=MC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 50 0 0 {name=MT3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 300 0 0 {name=MS l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 700 0 0 {name=MT2 l=1u w=9.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 700 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 320 60 0 0 {name=l1 lab=iso_b}
C {lab_pin.sym} 420 60 0 0 {name=l2 lab=iso_l}
C {lab_pin.sym} 660 0 0 0 {name=l3 lab=gate_b}
C {lab_pin.sym} 460 240 0 0 {name=l4 lab=gate_b}
C {lab_pin.sym} 600 120 2 0 {name=l5 lab=gnd}
C {lab_wire.sym} 500 180 0 0 {name=l6 lab=n1}
C {lab_wire.sym} 780 60 0 0 {name=l7 lab=lift_b}
C {lab_pin.sym} 940 0 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 1140 240 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 900 180 0 0 {name=l10 lab=iso_b}
C {lab_pin.sym} 1060 120 2 0 {name=l11 lab=vddl}
C {lab_wire.sym} 980 60 0 0 {name=l12 lab=p1}
C {lab_wire.sym} 1260 180 0 0 {name=l13 lab=lift}
C {lab_wire.sym} 1850 -80 0 0 {name=l14 lab=vc}
C {lab_pin.sym} 1760 -20 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 1920 -50 0 0 {name=l16 lab=vddl}
C {lab_pin.sym} 2040 -50 2 0 {name=l17 lab=gnd}
C {lab_wire.sym} 1960 0 0 0 {name=l18 lab=nc}
C {lab_pin.sym} 1920 50 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 1960 80 0 0 {name=l20 lab=gnd}
C {lab_pin.sym} 1500 140 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 1580 80 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2200 140 2 0 {name=l22 lab=gnd}
C {lab_wire.sym} 1580 220 0 0 {name=l23 lab=eb}
C {lab_wire.sym} 2260 220 0 0 {name=l24 lab=ea}
C {lab_pin.sym} 1500 300 0 0 {name=l25 lab=gnd}
C {lab_pin.sym} 1620 300 2 0 {name=l26 lab=lift}
C {lab_pin.sym} 2080 300 0 0 {name=l27 lab=lift_b}
C {lab_pin.sym} 2200 300 2 0 {name=l28 lab=gnd}
C {lab_wire.sym} 1850 400 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 2430 300 0 0 {name=l30 lab=iso_l}
C {lab_pin.sym} 2550 300 2 0 {name=l31 lab=gnd}
C {lab_wire.sym} 2470 500 0 0 {name=l32 lab=sink}
C {lab_pin.sym} 1400 700 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1810 700 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 2220 700 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 2430 700 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 960 780 0 0 {name=l37 lab=gnd}
