v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {select inverter,
small load} 230 30 0 0 0.2 0.2 {}
T {AOI22 data select, two in series} 520 -70 0 0 0.2 0.2 {}
T {two in series,
drive stage 1} 1440 -10 0 0 0.2 0.2 {}
T {NOR2 forces data
low in pd} 1360 300 0 0 0.2 0.2 {}
T {stage 1, taper 3.4
from NOR2} 1920 20 0 0 0.2 0.2 {}
T {stage 2, taper 3.2} 2200 20 0 0 0.2 0.2 {}
T {stage 3, taper 3} 2480 20 0 0 0.2 0.2 {}
T {stage 4, 35 ps rise
into 0.4 pF} 2760 20 0 0 0.2 0.2 {}
T {stage 4, 33 ps fall
into 0.4 pF} 2760 300 0 0 0.2 0.2 {}
T {AOI22 pd select, two in series} 520 570 0 0 0.2 0.2 {}
T {drives NOR2
and pd chain} 1080 660 0 0 0.2 0.2 {}
T {pd chain, taper 3} 1360 660 0 0 0.2 0.2 {}
T {level shifter and
comparator load} 1640 660 0 0 0.2 0.2 {}
T {iso inverter,
small load} 230 1310 0 0 0.2 0.2 {}
T {NOR2 holds iso_l low
in self-test, two in series} 880 1260 0 0 0.2 0.2 {}
T {static mode line,
no buffer} 1080 1390 0 0 0.2 0.2 {}
N 60 -80 220 -80 {}
N 220 -80 500 -80 {}
N 500 -80 780 -80 {}
N 780 -80 1340 -80 {}
N 1340 -80 1900 -80 {}
N 1900 -80 2180 -80 {}
N 2180 -80 2460 -80 {}
N 2460 -80 2740 -80 {}
N 60 440 220 440 {}
N 220 440 500 440 {}
N 500 440 780 440 {}
N 780 440 1340 440 {}
N 1340 440 1620 440 {}
N 1620 440 1900 440 {}
N 1900 440 2180 440 {}
N 2180 440 2460 440 {}
N 2460 440 2740 440 {}
N 60 180 180 180 {}
N 180 120 180 180 {}
N 180 180 180 240 {}
N 220 150 220 180 {}
N 220 180 220 210 {}
N 220 180 280 180 {}
N 220 120 220 90 {}
N 220 90 220 -80 {}
N 220 240 220 270 {}
N 220 270 220 440 {}
N 500 0 500 -30 {}
N 500 -30 500 -80 {}
N 500 30 500 60 {}
N 780 0 780 -30 {}
N 780 -30 780 -80 {}
N 780 30 780 60 {}
N 500 60 640 60 {}
N 640 60 780 60 {}
N 500 60 500 90 {}
N 780 60 780 90 {}
N 500 120 560 120 {}
N 780 120 840 120 {}
N 500 150 500 180 {}
N 780 150 780 180 {}
N 500 180 780 180 {}
N 780 180 1040 180 {}
N 1040 180 1300 180 {}
N 500 180 500 210 {}
N 780 180 780 210 {}
N 500 240 560 240 {}
N 780 240 840 240 {}
N 500 270 500 300 {}
N 500 300 500 330 {}
N 780 270 780 300 {}
N 780 300 780 330 {}
N 500 360 500 390 {}
N 500 390 500 440 {}
N 780 360 780 390 {}
N 780 390 780 440 {}
N 1340 0 1340 -30 {}
N 1340 -30 1340 -80 {}
N 1340 30 1340 60 {}
N 1340 60 1340 90 {}
N 1340 120 1420 120 {}
N 1340 150 1340 180 {}
N 1300 120 1300 180 {}
N 1300 180 1300 240 {}
N 1340 180 1340 210 {}
N 1340 240 1340 270 {}
N 1340 270 1340 440 {}
N 1620 180 1620 210 {}
N 1620 240 1620 270 {}
N 1620 270 1620 440 {}
N 1340 180 1620 180 {}
N 1620 180 1740 180 {}
N 1740 180 1860 180 {}
N 1860 120 1860 180 {}
N 1860 180 1860 240 {}
N 1900 150 1900 180 {}
N 1900 180 1900 210 {}
N 1900 120 1900 90 {}
N 1900 90 1900 -80 {}
N 1900 240 1900 270 {}
N 1900 270 1900 440 {}
N 1900 180 2020 180 {}
N 2020 180 2140 180 {}
N 2140 120 2140 180 {}
N 2140 180 2140 240 {}
N 2180 150 2180 180 {}
N 2180 180 2180 210 {}
N 2180 120 2180 90 {}
N 2180 90 2180 -80 {}
N 2180 240 2180 270 {}
N 2180 270 2180 440 {}
N 2180 180 2300 180 {}
N 2300 180 2420 180 {}
N 2420 120 2420 180 {}
N 2420 180 2420 240 {}
N 2460 150 2460 180 {}
N 2460 180 2460 210 {}
N 2460 120 2460 90 {}
N 2460 90 2460 -80 {}
N 2460 240 2460 270 {}
N 2460 270 2460 440 {}
N 2460 180 2580 180 {}
N 2580 180 2700 180 {}
N 2580 180 2580 340 {}
T {last stage's input,
taps the steer driver} 2590 260 0 0 0.2 0.2 {}
N 2700 120 2700 180 {}
N 2700 180 2700 240 {}
N 2740 150 2740 180 {}
N 2740 180 2740 210 {}
N 2740 120 2740 90 {}
N 2740 90 2740 -80 {}
N 2740 240 2740 270 {}
N 2740 270 2740 440 {}
N 2740 180 2880 180 {}
N 420 560 500 560 {}
N 500 560 780 560 {}
N 780 560 1060 560 {}
N 1060 560 1340 560 {}
N 1340 560 1620 560 {}
N 420 1080 500 1080 {}
N 500 1080 780 1080 {}
N 780 1080 1060 1080 {}
N 1060 1080 1340 1080 {}
N 1340 1080 1620 1080 {}
N 500 640 500 610 {}
N 500 610 500 560 {}
N 500 670 500 700 {}
N 780 640 780 610 {}
N 780 610 780 560 {}
N 780 670 780 700 {}
N 500 700 640 700 {}
N 640 700 780 700 {}
N 500 700 500 730 {}
N 780 700 780 730 {}
N 500 760 560 760 {}
N 780 760 840 760 {}
N 500 790 500 820 {}
N 780 790 780 820 {}
N 500 820 780 820 {}
N 780 820 900 820 {}
N 900 820 1020 820 {}
N 500 820 500 850 {}
N 780 820 780 850 {}
N 500 880 560 880 {}
N 780 880 840 880 {}
N 500 910 500 940 {}
N 500 940 500 970 {}
N 780 910 780 940 {}
N 780 940 780 970 {}
N 500 1000 500 1030 {}
N 500 1030 500 1080 {}
N 780 1000 780 1030 {}
N 780 1030 780 1080 {}
N 1020 760 1020 820 {}
N 1020 820 1020 880 {}
N 1060 790 1060 820 {}
N 1060 820 1060 850 {}
N 1060 760 1060 730 {}
N 1060 730 1060 560 {}
N 1060 880 1060 910 {}
N 1060 910 1060 1080 {}
N 1060 820 1180 820 {}
N 1180 820 1300 820 {}
N 1300 760 1300 820 {}
N 1300 820 1300 880 {}
N 1340 790 1340 820 {}
N 1340 820 1340 850 {}
N 1340 760 1340 730 {}
N 1340 730 1340 560 {}
N 1340 880 1340 910 {}
N 1340 910 1340 1080 {}
N 1340 820 1460 820 {}
N 1460 820 1580 820 {}
N 1580 760 1580 820 {}
N 1580 820 1580 880 {}
N 1620 790 1620 820 {}
N 1620 820 1620 850 {}
N 1620 760 1620 730 {}
N 1620 730 1620 560 {}
N 1620 880 1620 910 {}
N 1620 910 1620 1080 {}
N 1620 820 1760 820 {}
N 140 1200 220 1200 {}
N 220 1200 780 1200 {}
N 140 1640 220 1640 {}
N 220 1640 780 1640 {}
N 780 1640 1060 1640 {}
N 60 1460 180 1460 {}
N 180 1400 180 1460 {}
N 180 1460 180 1520 {}
N 220 1400 220 1370 {}
N 220 1370 220 1200 {}
N 220 1430 220 1460 {}
N 220 1460 220 1490 {}
N 220 1520 220 1550 {}
N 220 1550 220 1640 {}
N 220 1460 480 1460 {}
N 480 1460 740 1460 {}
N 780 1280 780 1250 {}
N 780 1250 780 1200 {}
N 780 1310 780 1340 {}
N 780 1340 780 1370 {}
N 780 1400 860 1400 {}
N 780 1430 780 1460 {}
N 780 1460 780 1490 {}
N 740 1400 740 1460 {}
N 740 1460 740 1520 {}
N 780 1520 780 1550 {}
N 780 1550 780 1640 {}
N 780 1460 1060 1460 {}
N 1060 1460 1060 1490 {}
N 1060 1520 1060 1550 {}
N 1060 1550 1060 1640 {}
N 1060 1460 1200 1460 {}
C {iopin.sym} 60 20 0 1 {name=p1 lab=data}
C {iopin.sym} 60 700 0 1 {name=p2 lab=pd}
C {iopin.sym} 60 1460 0 1 {name=p10 lab=iso}
C {iopin.sym} 60 80 0 1 {name=p3 lab=data_test}
C {iopin.sym} 60 760 0 1 {name=p4 lab=pd_test}
C {iopin.sym} 60 180 0 1 {name=p5 lab=test_en}
C {iopin.sym} 2880 180 0 0 {name=p6 lab=gate}
C {iopin.sym} 2580 340 0 0 {name=p12 lab=gate_b}
C {iopin.sym} 1760 820 0 0 {name=p7 lab=pd_l}
C {iopin.sym} 1200 1460 0 0 {name=p11 lab=iso_l}
C {iopin.sym} 60 -80 0 1 {name=p8 lab=vddl}
C {iopin.sym} 60 440 0 1 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 120 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 120 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 880 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 880 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1000 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 640 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 640 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 760 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 760 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 760 0 0 {name=MP10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 880 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 760 0 0 {name=MP11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 760 0 0 {name=MP12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 240 0 0 {name=MN13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MN14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP13 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 120 0 0 {name=MP14 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 240 0 0 {name=MN15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 120 0 0 {name=MP15 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 240 0 0 {name=MN16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 120 0 0 {name=MP16 l=0.13u w=21u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 240 0 0 {name=MN17 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 120 0 0 {name=MP17 l=0.13u w=64u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 240 0 0 {name=MN18 l=0.13u w=70u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 120 0 0 {name=MP18 l=0.13u w=190u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1520 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1280 0 0 {name=MP20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1400 0 0 {name=MP21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1520 0 0 {name=MN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1520 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 180 2 0 {name=l1 lab=en_b}
C {lab_pin.sym} 460 0 0 0 {name=l2 lab=data}
C {lab_pin.sym} 740 0 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 460 120 0 0 {name=l4 lab=data_test}
C {lab_pin.sym} 740 120 0 0 {name=l5 lab=test_en}
C {lab_pin.sym} 460 240 0 0 {name=l6 lab=data}
C {lab_pin.sym} 740 240 0 0 {name=l7 lab=data_test}
C {lab_pin.sym} 460 360 0 0 {name=l8 lab=en_b}
C {lab_pin.sym} 740 360 0 0 {name=l9 lab=test_en}
C {lab_pin.sym} 560 120 2 0 {name=l10 lab=vddl}
C {lab_pin.sym} 840 120 2 0 {name=l11 lab=vddl}
C {lab_pin.sym} 560 240 2 0 {name=l12 lab=gnd}
C {lab_pin.sym} 840 240 2 0 {name=l13 lab=gnd}
C {lab_wire.sym} 640 60 0 0 {name=l14 lab=pd1}
C {lab_wire.sym} 1040 180 0 0 {name=l15 lab=dsel_b}
C {lab_wire.sym} 500 300 0 0 {name=l16 lab=nd1}
C {lab_wire.sym} 780 300 0 0 {name=l17 lab=nd2}
C {lab_pin.sym} 1300 0 0 0 {name=l18 lab=psel}
C {lab_pin.sym} 1580 240 0 0 {name=l19 lab=psel}
C {lab_pin.sym} 1420 120 2 0 {name=l20 lab=vddl}
C {lab_wire.sym} 1340 60 0 0 {name=l21 lab=pg1}
C {lab_wire.sym} 1740 180 0 0 {name=l22 lab=gated}
C {lab_wire.sym} 2020 180 0 0 {name=l23 lab=s1}
C {lab_wire.sym} 2300 180 0 0 {name=l24 lab=s2}
C {lab_pin.sym} 420 560 0 0 {name=l26 lab=vddl}
C {lab_pin.sym} 420 1080 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 460 640 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 740 640 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 460 760 0 0 {name=l30 lab=pd_test}
C {lab_pin.sym} 740 760 0 0 {name=l31 lab=test_en}
C {lab_pin.sym} 460 880 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 740 880 0 0 {name=l33 lab=pd_test}
C {lab_pin.sym} 460 1000 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 740 1000 0 0 {name=l35 lab=test_en}
C {lab_pin.sym} 560 760 2 0 {name=l36 lab=vddl}
C {lab_pin.sym} 840 760 2 0 {name=l37 lab=vddl}
C {lab_pin.sym} 560 880 2 0 {name=l38 lab=gnd}
C {lab_pin.sym} 840 880 2 0 {name=l39 lab=gnd}
C {lab_wire.sym} 640 700 0 0 {name=l40 lab=pp1}
C {lab_wire.sym} 900 820 0 0 {name=l41 lab=psel_b}
C {lab_wire.sym} 500 940 0 0 {name=l42 lab=np1}
C {lab_wire.sym} 780 940 0 0 {name=l43 lab=np2}
C {lab_wire.sym} 1180 820 0 0 {name=l44 lab=psel}
C {lab_wire.sym} 1460 820 0 0 {name=l45 lab=pd_l_b}
C {lab_pin.sym} 140 1200 0 0 {name=l46 lab=vddl}
C {lab_pin.sym} 140 1640 0 0 {name=l47 lab=gnd}
C {lab_wire.sym} 480 1460 0 0 {name=l48 lab=iso_b}
C {lab_pin.sym} 740 1280 0 0 {name=l49 lab=test_en}
C {lab_wire.sym} 780 1340 0 0 {name=l50 lab=pi1}
C {lab_pin.sym} 860 1400 2 0 {name=l51 lab=vddl}
C {lab_pin.sym} 1020 1520 0 0 {name=l52 lab=test_en}
