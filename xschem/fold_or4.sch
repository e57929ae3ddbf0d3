v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPA1 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPB1 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPB2 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPA2 W=1.3 L=0.15 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MNB W=0.55 L=0.15 nf=1 mult=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 220 -190 {}
C {lab_pin.sym} 220 -190 0 1 {name=l1 lab=VDD}
N 20 -130 20 -90 {}
N 220 -130 220 -90 {}
N 20 -30 20 0 {}
N 20 0 20 50 {}
N 220 -30 220 0 {}
N 220 0 220 50 {}
N 20 0 220 0 {}
N 220 0 300 0 {}
C {lab_pin.sym} 300 0 0 1 {name=l2 lab=Y}
N 20 110 220 110 {}
C {lab_pin.sym} 220 110 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l11 lab=B}
C {lab_pin.sym} 180 -160 0 0 {name=l12 lab=B}
C {lab_pin.sym} 180 -60 0 0 {name=l13 lab=A}
C {lab_pin.sym} -20 80 0 0 {name=l14 lab=A}
C {lab_pin.sym} 180 80 0 0 {name=l15 lab=B}
T {four terms of one rail: Y low while any of them is active} -200 -300 0 0 0.2 0.2 {}
T {mirror-image p stacks, so both inputs see the same stack and the same history} -200 -280 0 0 0.2 0.2 {}
T {both stacks together match the fall at tt} 260 -120 0 0 0.15 0.15 {}
T {one device pulls down} 260 100 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p16 lab=A}
C {ipin.sym} -500 -260 0 0 {name=p17 lab=B}
C {opin.sym} -500 -220 0 0 {name=p18 lab=Y}
C {iopin.sym} -500 -180 0 0 {name=p19 lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p20 lab=VSS}
