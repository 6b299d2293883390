v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=node}
C {iopin.sym} 0 40 0 0 {name=p2 lab=la}
C {iopin.sym} 0 80 0 0 {name=p3 lab=lb}
C {iopin.sym} 0 120 0 0 {name=p4 lab=gate}
C {iopin.sym} 0 160 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=la}
T {1 pF DC block, 2.6 ohm at 60 GHz} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=la}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=gnd}
T {10 kohm, holds la at 0 V} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=75u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=lb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=gnd}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=gnd}
T {Ron 8 ohm, Coff 48 fF sets the trap} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=lb}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=gnd}
T {5 fF, centres the off-state trap} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=lb}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=gnd}
T {10 kohm, holds lb at 0 V} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 0 0 0 {name=C5 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 940 30 0 0 {name=l14 lab=gnd}
T {0.3 pF, holds the gate at AC ground} 880 50 0 0 0.2 0.2 {}
T {Without it the off-state trap loses 3 ohm} 880 70 0 0 0.2 0.2 {}
T {through Cgd and the driver's output resistance.} 880 90 0 0 0.2 0.2 {}
