v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DC block,
part of input match} 180 185 0 0 0.2 0.2 {}
T {2 kohm base feed,
base node RC 1.1 ns} 325 25 0 0 0.2 0.2 {}
T {Nx=6, most gain at slow_hot,
1 mA an emitter} 700 180 0 0 0.2 0.2 {}
T {Nx=6, same density as Q1} 700 -20 0 0 0.2 0.2 {}
T {1.5 pF to gnd, Q2 base AC ground
clear of the supply's inductance} 420 -95 0 0 0.2 0.2 {}
T {1 kohm feed, carries only
Q2's base current, RC 1.5 ns} 300 -250 0 0 0.2 0.2 {}
T {1 pF, AC ground
at 60 GHz} 990 -215 0 0 0.2 0.2 {}
T {4 pF and 10 ohm damp the
package resonance, 1 to 0.1 nH} 1110 -215 0 0 0.2 0.2 {}
T {Q3 dump, Nx=6 as Q2, so the
steering ratio holds at slow_hot} 850 -10 0 0 0.2 0.2 {}
T {1 pF, Q3's own bypass,
away from Lc's top} 990 -85 0 0 0.2 0.2 {}
T {4 pF and 5 ohm damp it
against the package, 1 nH} 1090 -85 0 0 0.2 0.2 {}
T {Input damper: 17 ohm into a tank of
its own 100 pH and 70 fF at 60 GHz,
loads the 20 to 40 GHz loop only} 270 285 0 0 0.2 0.2 {}
N 160 280 240 280 {}
N 240 340 240 360 {}
N 240 360 400 360 {}
N 160 160 270 160 {}
N 330 160 460 160 {}
N 460 160 580 160 {}
N 460 90 460 160 {}
N 160 0 460 0 {}
N 460 0 460 30 {}
N 620 -10 620 60 {}
N 620 60 620 130 {}
N 620 190 620 230 {}
N 620 230 840 230 {}
N 620 -70 620 -120 {}
N 620 -120 840 -120 {}
N 160 -40 580 -40 {}
N 160 -160 400 -160 {}
N 400 -100 400 -80 {}
N 160 -80 400 -80 {}
N 620 160 680 160 {}
N 620 -40 680 -40 {}
N 160 -280 280 -280 {}
N 280 -280 280 -250 {}
N 280 -190 280 -160 {}
N 900 -260 960 -260 {}
N 960 -260 960 -230 {}
N 960 -260 1080 -260 {}
N 1080 -260 1080 -230 {}
N 1080 -170 1080 -150 {}
N 620 60 820 60 {}
N 820 60 840 60 {}
N 820 -10 820 60 {}
N 740 -40 780 -40 {}
N 820 -40 860 -40 {}
N 820 -70 820 -100 {}
N 820 -100 880 -100 {}
N 960 -100 1000 -100 {}
N 1000 -100 1060 -100 {}
C {iopin.sym} 160 160 0 1 {name=p1 lab=rf}
C {iopin.sym} 840 230 0 0 {name=p2 lab=emit}
C {iopin.sym} 840 -120 0 0 {name=p3 lab=coll}
C {iopin.sym} 160 0 0 1 {name=p4 lab=vb1}
C {iopin.sym} 160 -40 0 1 {name=p5 lab=base2}
C {iopin.sym} 160 -160 0 1 {name=p6 lab=vb2}
C {iopin.sym} 160 -280 0 1 {name=p9 lab=vdd}
C {iopin.sym} 900 -260 0 1 {name=p10 lab=lc_top}
C {iopin.sym} 160 -80 0 1 {name=p7 lab=gnd}
C {iopin.sym} 840 60 0 0 {name=p8 lab=mid}
C {iopin.sym} 740 -40 0 1 {name=p11 lab=base3}
C {iopin.sym} 880 -100 0 0 {name=p13 lab=coll3}
C {iopin.sym} 1000 -100 0 0 {name=p12 lab=vdd_dump}
C {iopin.sym} 160 280 0 1 {name=p14 lab=din}
C {iopin.sym} 400 360 0 0 {name=p15 lab=dtank}
C {sg13g2_pr/rppd.sym} 240 310 0 0 {name=Rdin w=12e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 240 390 0 0 {name=Cdin model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 420 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -40 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/cap_cmim.sym} 960 -70 0 0 {name=Cdump model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -40 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1060 -70 0 0 {name=Cdamp3 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1060 -10 0 0 {name=Rdamp3 w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1060 -40 0 0 {name=l10 lab=damp3}
C {lab_pin.sym} 1060 20 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 860 -40 2 0 {name=l9 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 160 3 0 {name=Cin model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 60 0 0 {name=R1 w=1e-6 l=7.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 600 160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 600 -40 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/cap_cmim.sym} 400 -130 0 0 {name=Cdec model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 -220 0 0 {name=Rfeed w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=Cbypass model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 -200 0 0 {name=Cdamp model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1080 -120 0 0 {name=Rdamp w=20e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -170 0 0 {name=l5 lab=gnd}
C {lab_pin.sym} 1080 -90 0 0 {name=l6 lab=gnd}
C {lab_wire.sym} 1080 -160 0 0 {name=l7 lab=damp}
C {lab_wire.sym} 460 160 0 0 {name=l1 lab=base1}
C {lab_wire.sym} 620 60 0 0 {name=l2 lab=mid}
C {lab_pin.sym} 680 160 2 0 {name=l3 lab=gnd}
C {lab_pin.sym} 680 -40 2 0 {name=l4 lab=gnd}
