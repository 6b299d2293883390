v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1000 200 0 0 {name=p1 lab=inp}
C {iopin.sym} 620 200 0 1 {name=p2 lab=inn}
C {iopin.sym} 380 260 0 1 {name=p3 lab=icmp}
C {iopin.sym} 0 200 0 1 {name=p4 lab=pd_l}
C {iopin.sym} 2040 250 0 0 {name=p5 lab=out}
C {iopin.sym} 0 0 0 1 {name=p6 lab=vddl}
C {iopin.sym} 0 440 0 1 {name=p7 lab=gnd}
T {ENABLE AND BIAS} 100 -40 0 0 0.2 0.2 {}
T {INPUT STAGE} 700 -40 0 0 0.2 0.2 {}
T {SECOND STAGE} 1140 -40 0 0 0.2 0.2 {}
T {OUTPUT} 1500 -40 0 0 0.2 0.2 {}
N 0 0 120 0 {}
N 120 0 340 0 {}
N 340 0 600 0 {}
N 600 0 800 0 {}
N 800 0 1240 0 {}
N 1240 0 1580 0 {}
N 1580 0 1780 0 {}
N 1780 0 1880 0 {}
N 0 440 120 440 {}
N 120 440 700 440 {}
N 700 440 900 440 {}
N 900 440 1100 440 {}
N 1100 440 1240 440 {}
N 1240 440 1420 440 {}
N 1420 440 1580 440 {}
N 1580 440 1780 440 {}
N 1780 440 1960 440 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 0 120 30 {}
N 120 30 120 60 {}
N 120 340 120 370 {}
N 120 370 120 440 {}
N 0 200 60 200 {}
N 60 60 60 200 {}
N 60 200 60 340 {}
N 60 60 80 60 {}
N 60 340 80 340 {}
N 120 90 120 200 {}
N 120 200 120 310 {}
N 120 200 260 200 {}
N 260 60 260 200 {}
N 260 60 300 60 {}
C {lab_wire.sym} 260 200 0 0 {name=l6 lab=en}
T {pd_l inverter} 130 215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 60 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 1 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 0 340 30 {}
N 340 30 340 60 {}
N 600 0 600 30 {}
N 600 30 600 60 {}
N 800 0 800 30 {}
N 800 30 800 60 {}
N 340 90 340 150 {}
N 600 90 600 150 {}
N 340 150 460 150 {}
N 460 150 600 150 {}
N 600 150 660 150 {}
N 640 60 660 60 {}
N 660 60 760 60 {}
N 660 60 660 150 {}
N 460 150 460 260 {}
N 380 260 460 260 {}
T {power-down clamp} 350 100 0 0 0.2 0.2 {}
T {bias diode,
icmp current} 510 100 0 0 0.2 0.2 {}
T {tail, 24 uA} 810 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=MB l=0.7u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 200 0 1 {name=MA l=0.7u w=14.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 340 0 1 {name=MNY l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 340 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 90 800 130 {}
N 700 130 800 130 {}
N 800 130 900 130 {}
N 700 130 700 170 {}
N 700 170 700 200 {}
N 900 130 900 170 {}
N 900 170 900 200 {}
N 620 200 660 200 {}
N 940 200 1000 200 {}
N 700 230 700 280 {}
N 700 280 700 310 {}
N 700 280 760 280 {}
N 760 280 760 340 {}
N 740 340 760 340 {}
N 760 340 860 340 {}
N 900 230 900 270 {}
N 900 270 900 310 {}
N 700 340 700 370 {}
N 700 370 700 440 {}
N 900 340 900 370 {}
N 900 370 900 440 {}
C {lab_wire.sym} 800 130 0 0 {name=l7 lab=tail}
C {lab_wire.sym} 760 280 0 0 {name=l8 lab=y}
T {weak inversion} 710 240 0 0 0.2 0.2 {}
T {1.48x wider, about 30 mV offset} 910 240 0 0 0.2 0.2 {}
T {load mirror, MNY diode} 720 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1080 340 0 0 {name=MXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 340 0 0 {name=l1 lab=pd_l}
N 900 270 1100 270 {}
N 1100 270 1180 270 {}
N 1100 270 1100 310 {}
N 1100 340 1100 370 {}
N 1100 370 1100 440 {}
C {lab_wire.sym} 1100 270 0 0 {name=l9 lab=x}
T {holds x low
in power-down} 1110 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1220 60 0 0 {name=MPL l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=MCS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 60 0 0 {name=l2 lab=icmp}
C {lab_pin.sym} 1380 340 0 0 {name=l3 lab=pd_l}
N 1240 0 1240 30 {}
N 1240 30 1240 60 {}
N 1180 270 1180 340 {}
N 1180 340 1200 340 {}
N 1240 90 1240 250 {}
N 1240 250 1240 310 {}
N 1240 250 1420 250 {}
N 1420 250 1520 250 {}
N 1420 250 1420 310 {}
N 1240 340 1240 370 {}
N 1240 370 1240 440 {}
N 1420 340 1420 370 {}
N 1420 370 1420 440 {}
C {lab_wire.sym} 1420 250 0 0 {name=l10 lab=o1}
T {second stage load} 1250 100 0 0 0.2 0.2 {}
T {second stage, MNY's current density,
2 um2 so its mismatch stays
under 3 mV at the input when hot} 1250 380 0 0 0.2 0.2 {}
T {holds o1 low
in power-down} 1430 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 340 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 60 1540 60 {}
N 1520 340 1540 340 {}
N 1520 60 1520 250 {}
N 1520 250 1520 340 {}
N 1580 0 1580 30 {}
N 1580 30 1580 60 {}
N 1580 90 1580 200 {}
N 1580 200 1580 310 {}
N 1580 340 1580 370 {}
N 1580 370 1580 440 {}
N 1580 200 1680 200 {}
C {lab_wire.sym} 1680 200 0 0 {name=l11 lab=o1b}
T {output
inverter} 1590 215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1760 60 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 160 0 0 {name=MO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 340 0 0 {name=MO5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 340 0 0 {name=MO6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 160 0 0 {name=l4 lab=pd_l}
C {lab_pin.sym} 1920 340 0 0 {name=l5 lab=pd_l}
N 1680 60 1680 200 {}
N 1680 200 1680 340 {}
N 1680 60 1740 60 {}
N 1680 340 1740 340 {}
N 1780 0 1780 30 {}
N 1780 30 1780 60 {}
N 1780 90 1780 110 {}
N 1780 110 1780 130 {}
C {lab_wire.sym} 1780 110 0 0 {name=l12 lab=no}
N 1780 160 1880 160 {}
N 1880 0 1880 160 {}
N 1780 190 1780 250 {}
N 1780 250 1780 310 {}
N 1780 250 1960 250 {}
N 1960 250 2040 250 {}
N 1960 250 1960 310 {}
N 1780 340 1780 370 {}
N 1780 370 1780 440 {}
N 1960 340 1960 370 {}
N 1960 370 1960 440 {}
T {output NOR} 1790 210 0 0 0.2 0.2 {}
T {pulls out low
in power-down} 1970 380 0 0 0.2 0.2 {}
