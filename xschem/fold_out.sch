v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=5.9 L=0.15 nf=2 mult=1 ad=0.8555 as=1.711 pd=6.48 ps=12.96 nrd=0.0492 nrs=0.0492 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1 W=1.65 L=0.15 nf=1 mult=1 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 nrd=0.1758 nrs=0.1758 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP2 W=14.85 L=0.15 nf=4 mult=1 ad=2.1532 as=3.2299 pd=16.01 ps=24.015 nrd=0.0195 nrs=0.0195 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MN2 W=4.45 L=0.15 nf=2 mult=1 ad=0.6452 as=1.2905 pd=5.03 ps=10.06 nrd=0.0652 nrs=0.0652 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 220 -130 {}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
N 20 50 220 50 {}
C {lab_pin.sym} 220 50 0 1 {name=l2 lab=VSS}
N -20 -100 -20 -40 {}
N -20 -40 -20 20 {}
N -80 -40 -20 -40 {}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=A}
N 20 -70 20 -40 {}
N 20 -40 20 -10 {}
N 20 -40 100 -40 {}
N 100 -40 180 -40 {}
C {lab_pin.sym} 100 -40 0 1 {name=l4 lab=mid}
N 180 -100 180 -40 {}
N 180 -40 180 20 {}
N 220 -70 220 -40 {}
N 220 -40 220 -10 {}
N 220 -40 300 -40 {}
C {lab_pin.sym} 300 -40 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 20 -100 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 220 20 0 1 {name=l9 lab=VSS}
T {fold rail driver} -200 -240 0 0 0.2 0.2 {}
T {first stage sized for an effort near 3.5} -200 80 0 0 0.15 0.15 {}
T {second stage drives 32 arbiter inputs, their dummies and the rail wire,} -200 100 0 0 0.15 0.15 {}
T {p about 3.3 times n so the rise matches the fall at tt} -200 120 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p10 lab=A}
C {opin.sym} -500 -260 0 0 {name=p11 lab=Y}
C {iopin.sym} -500 -220 0 0 {name=p12 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p13 lab=VSS}
