v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=rf}
C {iopin.sym} 0 40 0 0 {name=p2 lab=base}
C {iopin.sym} 0 80 0 0 {name=p3 lab=sink}
C {iopin.sym} 0 120 0 0 {name=p4 lab=out}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=b}
T {coupling, 3x base node capacitance} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=base}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=b}
T {20 kohm base feed} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=vdet}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=gnd}
T {follower rectifier} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RC w=0.5e-6 l=96e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vdet}
T {drops 0.5 V, keeps VCE low} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CD model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=vdet}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=gnd}
T {collector bypass} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS l=1u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=sink}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=gnd}
T {15 uA sink, 1.5x bias copy} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CH model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=gnd}
T {hold, 30 mV/ns droop} 1340 50 0 0 0.2 0.2 {}
