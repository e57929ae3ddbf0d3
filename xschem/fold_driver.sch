v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse clock driver in the bank} -300 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l0_0 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l0_2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VSS}
T {light load on the coarse_clock element} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1_0 lab=A}
C {lab_pin.sym} 320 -30 0 1 {name=l1_1 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l1_2 lab=x}
C {lab_pin.sym} 320 0 0 1 {name=l1_3 lab=VDD}
T {2x n} 360 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l2_0 lab=x}
C {lab_pin.sym} 620 -30 0 1 {name=l2_1 lab=Y}
C {lab_pin.sym} 620 30 0 1 {name=l2_2 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l2_3 lab=VSS}
T {16 coarse arbiter clocks and the CCK net} 660 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l3_0 lab=x}
C {lab_pin.sym} 920 -30 0 1 {name=l3_1 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l3_2 lab=Y}
C {lab_pin.sym} 920 0 0 1 {name=l3_3 lab=VDD}
T {2x n} 960 10 0 0 0.15 0.15 {}
C {ipin.sym} -600 -200 0 0 {name=p0 lab=A}
C {opin.sym} -600 -160 0 0 {name=p1 lab=Y}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p3 lab=VSS}
