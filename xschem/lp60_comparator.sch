v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 80 0 0 {name=p3 lab=icmp}
C {iopin.sym} 0 120 0 0 {name=p4 lab=pd_l}
C {iopin.sym} 0 160 0 0 {name=p5 lab=out}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vddl}
C {iopin.sym} 0 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=en}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pd_l}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vddl}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vddl}
T {pd_l inverter} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=en}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd_l}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=gnd}
T {pd_l inverter} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=icmp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=icmp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vddl}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vddl}
T {bias diode, icmp current} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=icmp}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=vddl}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vddl}
T {power-down clamp} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=icmp}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vddl}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vddl}
T {tail, 24 uA} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MA l=0.7u w=14.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=tail}
T {1.48x wider, 27 mV offset} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MB l=0.7u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=tail}
T {weak inversion} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNY l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=gnd}
T {load mirror diode} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=x}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=y}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=gnd}
T {load mirror} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=pd_l}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=gnd}
T {holds x low in power-down} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=o1}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=x}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=gnd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=gnd}
T {second stage} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=icmp}
C {lab_pin.sym} 820 170 0 0 {name=l47 lab=vddl}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=vddl}
T {second stage load} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=pd_l}
C {lab_pin.sym} 1020 230 0 0 {name=l51 lab=gnd}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=gnd}
T {holds o1 low in power-down} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l53 lab=o1b}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=vddl}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=vddl}
T {output inverter} 1140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l57 lab=o1b}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 1420 230 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 1420 200 0 0 {name=l60 lab=gnd}
T {output inverter} 1340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l61 lab=no}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=o1b}
C {lab_pin.sym} 1620 170 0 0 {name=l63 lab=vddl}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=vddl}
T {output NOR} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l65 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=pd_l}
C {lab_pin.sym} 220 370 0 0 {name=l67 lab=no}
C {lab_pin.sym} 220 400 0 0 {name=l68 lab=vddl}
T {output NOR} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MO5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l69 lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l70 lab=o1b}
C {lab_pin.sym} 420 430 0 0 {name=l71 lab=gnd}
C {lab_pin.sym} 420 400 0 0 {name=l72 lab=gnd}
T {output NOR} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MO6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=pd_l}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=gnd}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=gnd}
T {pulls out low in power-down} 540 450 0 0 0.2 0.2 {}
