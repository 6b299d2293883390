v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=rf}
C {iopin.sym} 0 40 0 0 {name=p2 lab=emit}
C {iopin.sym} 0 80 0 0 {name=p3 lab=coll}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vb1}
C {iopin.sym} 0 160 0 0 {name=p5 lab=base2}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vb2}
C {iopin.sym} 0 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cin model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 200 230 0 0 {name=l2 lab=base1}
T {DC block, part of input match} 130 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l3 lab=vb1}
C {lab_pin.sym} 320 230 0 0 {name=l4 lab=base1}
T {2 kohm, base node RC about 1.1 ns} 260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 520 170 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=base1}
C {lab_pin.sym} 520 230 0 0 {name=l7 lab=emit}
C {lab_pin.sym} 520 200 0 0 {name=l8 lab=gnd}
T {Nx=3, fT peaks near 6 mA at VCE 0.7 V} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=coll}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=base2}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=gnd}
T {Nx=3, same density as Q1} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cdec model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=vb2}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=gnd}
T {1.5 pF, Q2 base AC ground} 640 50 0 0 0.2 0.2 {}
