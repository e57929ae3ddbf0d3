v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smallest inverter; every DLL node carries three} -40 -150 0 0 0.2 0.2 {}
T {first cell of fold and replica, never gated} -40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=p1 lab=A}
C {lab_pin.sym} -20 60 0 0 {name=p2 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=p3 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=p4 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=p8 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p9 lab=A}
C {opin.sym} 200 -100 0 0 {name=p10 lab=Y}
C {iopin.sym} 200 -140 0 0 {name=p11 lab=VDD}
C {iopin.sym} 200 -180 0 0 {name=p12 lab=VSS}
