v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smallest inverter; every DLL node carries three} 110 -50 0 0 0.2 0.2 {}
T {first cell of fold and replica, never gated} 110 30 0 0 0.2 0.2 {}
N -140 0 -60 0 {lab=A}
N -60 -40 -60 0 {lab=A}
N -60 0 -60 40 {lab=A}
N -60 -40 -20 -40 {lab=A}
N -60 40 -20 40 {lab=A}
N 20 -10 20 0 {lab=Y}
N 20 0 20 10 {lab=Y}
N 20 0 220 0 {lab=Y}
N 20 -100 20 -70 {lab=VDD}
N 20 -40 90 -40 {lab=VDD}
N 90 -100 90 -40 {lab=VDD}
N 20 -100 90 -100 {lab=VDD}
N 90 -100 220 -100 {lab=VDD}
N 20 70 20 100 {lab=VSS}
N 20 40 90 40 {lab=VSS}
N 90 40 90 100 {lab=VSS}
N 20 100 90 100 {lab=VSS}
N 90 100 220 100 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -140 0 0 0 {name=p9 lab=A}
C {opin.sym} 220 0 0 0 {name=p10 lab=Y}
C {iopin.sym} 220 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} 220 100 0 0 {name=p12 lab=VSS}
