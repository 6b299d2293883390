v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=data}
C {ipin.sym} 0 40 0 0 {name=p2 lab=pd}
C {ipin.sym} 0 80 0 0 {name=p3 lab=data_test}
C {ipin.sym} 0 120 0 0 {name=p4 lab=pd_test}
C {ipin.sym} 0 160 0 0 {name=p5 lab=test_en}
C {opin.sym} 0 200 0 0 {name=p6 lab=gate}
C {opin.sym} 0 240 0 0 {name=p7 lab=pd_l}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vddl}
C {iopin.sym} 0 320 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} 320 30 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=test_en}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=gnd}
T {select inverter, small load} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=vddl}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=test_en}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vddl}
T {select inverter, small load} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 lab=dsel_b}
C {lab_pin.sym} 1120 30 0 0 {name=l10 lab=nd1}
C {lab_pin.sym} 1080 0 0 0 {name=l11 lab=data}
C {lab_pin.sym} 1120 0 0 0 {name=l12 lab=gnd}
T {two in series, AOI22 data select} 1060 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=nd1}
C {lab_pin.sym} 1520 30 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=en_b}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=gnd}
T {two in series, AOI22 data select} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l17 lab=dsel_b}
C {lab_pin.sym} 1920 30 0 0 {name=l18 lab=nd2}
C {lab_pin.sym} 1880 0 0 0 {name=l19 lab=data_test}
C {lab_pin.sym} 1920 0 0 0 {name=l20 lab=gnd}
T {two in series, AOI22 data select} 1860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=nd2}
C {lab_pin.sym} 2320 30 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 2280 0 0 0 {name=l23 lab=test_en}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=gnd}
T {two in series, AOI22 data select} 2260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 320 280 0 0 {name=l26 lab=pd1}
C {lab_pin.sym} 280 250 0 0 {name=l27 lab=data}
C {lab_pin.sym} 320 250 0 0 {name=l28 lab=vddl}
T {two in series, AOI22 data select} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l29 lab=vddl}
C {lab_pin.sym} 720 280 0 0 {name=l30 lab=pd1}
C {lab_pin.sym} 680 250 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 720 250 0 0 {name=l32 lab=vddl}
T {two in series, AOI22 data select} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 0 {name=l33 lab=pd1}
C {lab_pin.sym} 1120 280 0 0 {name=l34 lab=dsel_b}
C {lab_pin.sym} 1080 250 0 0 {name=l35 lab=data_test}
C {lab_pin.sym} 1120 250 0 0 {name=l36 lab=vddl}
T {two in series, AOI22 data select} 1060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l37 lab=pd1}
C {lab_pin.sym} 1520 280 0 0 {name=l38 lab=dsel_b}
C {lab_pin.sym} 1480 250 0 0 {name=l39 lab=test_en}
C {lab_pin.sym} 1520 250 0 0 {name=l40 lab=vddl}
T {two in series, AOI22 data select} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 220 0 0 {name=l41 lab=psel_b}
C {lab_pin.sym} 1920 280 0 0 {name=l42 lab=np1}
C {lab_pin.sym} 1880 250 0 0 {name=l43 lab=pd}
C {lab_pin.sym} 1920 250 0 0 {name=l44 lab=gnd}
T {two in series, AOI22 pd select} 1860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 250 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 0 {name=l45 lab=np1}
C {lab_pin.sym} 2320 280 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 2280 250 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 2320 250 0 0 {name=l48 lab=gnd}
T {two in series, AOI22 pd select} 2260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l49 lab=psel_b}
C {lab_pin.sym} 320 530 0 0 {name=l50 lab=np2}
C {lab_pin.sym} 280 500 0 0 {name=l51 lab=pd_test}
C {lab_pin.sym} 320 500 0 0 {name=l52 lab=gnd}
T {two in series, AOI22 pd select} 260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l53 lab=np2}
C {lab_pin.sym} 720 530 0 0 {name=l54 lab=gnd}
C {lab_pin.sym} 680 500 0 0 {name=l55 lab=test_en}
C {lab_pin.sym} 720 500 0 0 {name=l56 lab=gnd}
T {two in series, AOI22 pd select} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l57 lab=vddl}
C {lab_pin.sym} 1120 530 0 0 {name=l58 lab=pp1}
C {lab_pin.sym} 1080 500 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 1120 500 0 0 {name=l60 lab=vddl}
T {two in series, AOI22 pd select} 1060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l61 lab=vddl}
C {lab_pin.sym} 1520 530 0 0 {name=l62 lab=pp1}
C {lab_pin.sym} 1480 500 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 1520 500 0 0 {name=l64 lab=vddl}
T {two in series, AOI22 pd select} 1460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=l65 lab=pp1}
C {lab_pin.sym} 1920 530 0 0 {name=l66 lab=psel_b}
C {lab_pin.sym} 1880 500 0 0 {name=l67 lab=pd_test}
C {lab_pin.sym} 1920 500 0 0 {name=l68 lab=vddl}
T {two in series, AOI22 pd select} 1860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l69 lab=pp1}
C {lab_pin.sym} 2320 530 0 0 {name=l70 lab=psel_b}
C {lab_pin.sym} 2280 500 0 0 {name=l71 lab=test_en}
C {lab_pin.sym} 2320 500 0 0 {name=l72 lab=vddl}
T {two in series, AOI22 pd select} 2260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l73 lab=psel}
C {lab_pin.sym} 320 780 0 0 {name=l74 lab=gnd}
C {lab_pin.sym} 280 750 0 0 {name=l75 lab=psel_b}
C {lab_pin.sym} 320 750 0 0 {name=l76 lab=gnd}
T {drives NOR2 and pd chain} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 750 0 0 {name=MP10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 720 0 0 {name=l77 lab=vddl}
C {lab_pin.sym} 720 780 0 0 {name=l78 lab=psel}
C {lab_pin.sym} 680 750 0 0 {name=l79 lab=psel_b}
C {lab_pin.sym} 720 750 0 0 {name=l80 lab=vddl}
T {drives NOR2 and pd chain} 660 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 720 0 0 {name=l81 lab=pd_l_b}
C {lab_pin.sym} 1120 780 0 0 {name=l82 lab=gnd}
C {lab_pin.sym} 1080 750 0 0 {name=l83 lab=psel}
C {lab_pin.sym} 1120 750 0 0 {name=l84 lab=gnd}
T {pd chain, taper 3} 1060 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MP11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l85 lab=vddl}
C {lab_pin.sym} 1520 780 0 0 {name=l86 lab=pd_l_b}
C {lab_pin.sym} 1480 750 0 0 {name=l87 lab=psel}
C {lab_pin.sym} 1520 750 0 0 {name=l88 lab=vddl}
T {pd chain, taper 3} 1460 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 750 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 720 0 0 {name=l89 lab=pd_l}
C {lab_pin.sym} 1920 780 0 0 {name=l90 lab=gnd}
C {lab_pin.sym} 1880 750 0 0 {name=l91 lab=pd_l_b}
C {lab_pin.sym} 1920 750 0 0 {name=l92 lab=gnd}
T {level shifter and comparator load} 1860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 750 0 0 {name=MP12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 720 0 0 {name=l93 lab=vddl}
C {lab_pin.sym} 2320 780 0 0 {name=l94 lab=pd_l}
C {lab_pin.sym} 2280 750 0 0 {name=l95 lab=pd_l_b}
C {lab_pin.sym} 2320 750 0 0 {name=l96 lab=vddl}
T {level shifter and comparator load} 2260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MN13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l97 lab=gated}
C {lab_pin.sym} 320 1030 0 0 {name=l98 lab=gnd}
C {lab_pin.sym} 280 1000 0 0 {name=l99 lab=dsel_b}
C {lab_pin.sym} 320 1000 0 0 {name=l100 lab=gnd}
T {NOR2 forces data low in pd} 260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MN14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l101 lab=gated}
C {lab_pin.sym} 720 1030 0 0 {name=l102 lab=gnd}
C {lab_pin.sym} 680 1000 0 0 {name=l103 lab=psel}
C {lab_pin.sym} 720 1000 0 0 {name=l104 lab=gnd}
T {NOR2 forces data low in pd} 660 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MP13 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l105 lab=vddl}
C {lab_pin.sym} 1120 1030 0 0 {name=l106 lab=pg1}
C {lab_pin.sym} 1080 1000 0 0 {name=l107 lab=psel}
C {lab_pin.sym} 1120 1000 0 0 {name=l108 lab=vddl}
T {two in series, drives stage 1} 1060 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP14 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l109 lab=pg1}
C {lab_pin.sym} 1520 1030 0 0 {name=l110 lab=gated}
C {lab_pin.sym} 1480 1000 0 0 {name=l111 lab=dsel_b}
C {lab_pin.sym} 1520 1000 0 0 {name=l112 lab=vddl}
T {two in series, drives stage 1} 1460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1000 0 0 {name=MN15 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 0 {name=l113 lab=s1}
C {lab_pin.sym} 1920 1030 0 0 {name=l114 lab=gnd}
C {lab_pin.sym} 1880 1000 0 0 {name=l115 lab=gated}
C {lab_pin.sym} 1920 1000 0 0 {name=l116 lab=gnd}
T {stage 1, taper 3.4 from NOR2} 1860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MP15 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l117 lab=vddl}
C {lab_pin.sym} 2320 1030 0 0 {name=l118 lab=s1}
C {lab_pin.sym} 2280 1000 0 0 {name=l119 lab=gated}
C {lab_pin.sym} 2320 1000 0 0 {name=l120 lab=vddl}
T {stage 1, taper 3.4 from NOR2} 2260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MN16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l121 lab=s2}
C {lab_pin.sym} 320 1280 0 0 {name=l122 lab=gnd}
C {lab_pin.sym} 280 1250 0 0 {name=l123 lab=s1}
C {lab_pin.sym} 320 1250 0 0 {name=l124 lab=gnd}
T {stage 2, taper 3.2} 260 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1250 0 0 {name=MP16 l=0.13u w=21u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1220 0 0 {name=l125 lab=vddl}
C {lab_pin.sym} 720 1280 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 680 1250 0 0 {name=l127 lab=s1}
C {lab_pin.sym} 720 1250 0 0 {name=l128 lab=vddl}
T {stage 2, taper 3.2} 660 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1250 0 0 {name=MN17 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1220 0 0 {name=l129 lab=s3}
C {lab_pin.sym} 1120 1280 0 0 {name=l130 lab=gnd}
C {lab_pin.sym} 1080 1250 0 0 {name=l131 lab=s2}
C {lab_pin.sym} 1120 1250 0 0 {name=l132 lab=gnd}
T {stage 3, taper 3} 1060 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=MP17 l=0.13u w=64u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l133 lab=vddl}
C {lab_pin.sym} 1520 1280 0 0 {name=l134 lab=s3}
C {lab_pin.sym} 1480 1250 0 0 {name=l135 lab=s2}
C {lab_pin.sym} 1520 1250 0 0 {name=l136 lab=vddl}
T {stage 3, taper 3} 1460 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1250 0 0 {name=MN18 l=0.13u w=70u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1220 0 0 {name=l137 lab=gate}
C {lab_pin.sym} 1920 1280 0 0 {name=l138 lab=gnd}
C {lab_pin.sym} 1880 1250 0 0 {name=l139 lab=s3}
C {lab_pin.sym} 1920 1250 0 0 {name=l140 lab=gnd}
T {stage 4, 33 ps fall into 0.4 pF} 1860 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1250 0 0 {name=MP18 l=0.13u w=190u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1220 0 0 {name=l141 lab=vddl}
C {lab_pin.sym} 2320 1280 0 0 {name=l142 lab=gate}
C {lab_pin.sym} 2280 1250 0 0 {name=l143 lab=s3}
C {lab_pin.sym} 2320 1250 0 0 {name=l144 lab=vddl}
T {stage 4, 35 ps rise into 0.4 pF} 2260 1310 0 0 0.2 0.2 {}
