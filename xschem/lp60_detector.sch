v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {coupling, 3x base
node capacitance} 420 -110 0 0 0.2 0.2 {}
T {20 kohm base feed} 260 -100 0 0 0.2 0.2 {}
T {follower rectifier} 470 30 0 0 0.2 0.2 {}
T {drops 0.2 V, collector
0.3 V over base at DC} 505 -170 0 0 0.2 0.2 {}
T {collector bypass} 880 -60 0 0 0.2 0.2 {}
T {15 uA sink,
1.5x bias copy} 470 160 0 0 0.2 0.2 {}
T {hold, 30 mV/ns droop} 780 170 0 0 0.2 0.2 {}
N 160 -160 400 -160 {}
N 400 -160 400 -60 {}
N 160 -120 240 -120 {}
N 240 -120 240 -90 {}
N 240 -30 240 0 {}
N 240 0 400 0 {}
N 400 0 500 0 {}
N 500 0 580 0 {}
N 160 -240 620 -240 {}
N 620 -240 620 -180 {}
N 620 -120 620 -90 {}
N 620 -90 620 -30 {}
N 620 -90 760 -90 {}
N 620 0 760 0 {}
N 760 -30 760 0 {}
N 760 0 800 0 {}
N 620 30 620 80 {}
N 620 80 760 80 {}
N 760 80 880 80 {}
N 760 80 760 100 {}
N 620 80 620 110 {}
N 160 140 580 140 {}
N 620 140 620 170 {}
N 620 170 620 220 {}
N 760 160 760 220 {}
N 160 220 620 220 {}
N 760 -90 880 -90 {}
N 620 220 760 220 {}
C {iopin.sym} 160 -160 0 1 {name=p1 lab=rf}
C {iopin.sym} 160 -120 0 1 {name=p2 lab=base}
C {iopin.sym} 160 140 0 1 {name=p3 lab=sink}
C {iopin.sym} 880 80 0 0 {name=p4 lab=out}
C {iopin.sym} 160 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} 160 220 0 1 {name=p6 lab=gnd}
C {iopin.sym} 880 -90 0 0 {name=p7 lab=vdet}
C {sg13g2_pr/cap_cmim.sym} 400 -30 0 0 {name=CC model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 -60 0 1 {name=RF w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 -150 0 0 {name=RC w=0.5e-6 l=25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 -60 0 0 {name=CD model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MS l=1u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 130 0 0 {name=CH model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 500 0 0 0 {name=l1 lab=b}
C {lab_wire.sym} 620 -90 0 0 {name=l2 lab=vdet}
C {lab_pin.sym} 800 0 2 0 {name=l3 lab=gnd}
