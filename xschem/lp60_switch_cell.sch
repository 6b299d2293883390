v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1 pF DC block,
2.6 ohm at 60 GHz} 180 -25 0 0 0.2 0.2 {}
T {10 kohm,
holds la at 0 V} 335 120 0 0 0.2 0.2 {}
T {Ron 14 ohm, Coff 28 fF, with
its drawn strips sets the trap} 840 55 0 0 0.2 0.2 {}
T {5 fF, centres
the off-state trap} 1010 55 0 0 0.2 0.2 {}
T {10 kohm,
holds lb at 0 V} 1150 55 0 0 0.2 0.2 {}
T {0.3 pF, holds the gate at AC ground.
Without it the off-state trap loses 3 ohm
through Cgd and the driver's output resistance.} 540 250 0 0 0.2 0.2 {}
N 160 -60 300 -60 {}
N 300 -60 300 -30 {}
N 300 30 300 80 {}
N 300 80 420 80 {}
N 300 80 300 110 {}
N 300 170 300 230 {}
N 540 40 820 40 {}
N 820 40 1000 40 {}
N 1000 40 1140 40 {}
N 820 40 820 110 {}
N 1000 40 1000 110 {}
N 1140 40 1140 110 {}
N 540 140 620 140 {}
N 620 140 780 140 {}
N 820 140 820 170 {}
N 820 170 820 230 {}
N 1000 170 1000 230 {}
N 1140 170 1140 230 {}
N 620 200 620 230 {}
N 160 230 300 230 {}
N 300 230 620 230 {}
N 620 230 820 230 {}
N 820 230 1000 230 {}
N 1000 230 1140 230 {}
C {iopin.sym} 160 -60 0 1 {name=p1 lab=node}
C {iopin.sym} 420 80 0 0 {name=p2 lab=la}
C {iopin.sym} 540 40 0 1 {name=p3 lab=lb}
C {iopin.sym} 540 140 0 1 {name=p4 lab=gate}
C {iopin.sym} 160 230 0 1 {name=p5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 140 0 1 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=M1 l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 140 0 0 {name=C4 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1140 140 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 620 170 0 0 {name=C5 model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
