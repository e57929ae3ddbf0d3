v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPA W=1.8 L=0.15 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=MPB W=1.8 L=0.15 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -20 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 80 0 0 {name=MNB1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=MNB2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MNA2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 180 -190 {}
C {lab_pin.sym} 180 -190 0 1 {name=l1 lab=VDD}
N 20 -130 20 -100 {}
N 180 -130 180 -100 {}
N 20 -100 60 -100 {}
N 60 -100 180 -100 {}
N 180 -100 260 -100 {}
N 260 -100 340 -100 {}
N 60 -100 60 -50 {}
N 260 -100 260 -50 {}
C {lab_pin.sym} 340 -100 0 1 {name=l2 lab=Y}
N 60 10 60 50 {}
N 260 10 260 50 {}
N 60 110 60 140 {}
N 60 140 260 140 {}
N 260 140 260 110 {}
C {lab_pin.sym} 260 140 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 180 -160 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 60 -20 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 60 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -20 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=A}
C {lab_pin.sym} 140 -160 0 0 {name=l11 lab=B}
C {lab_pin.sym} 20 -20 0 0 {name=l12 lab=A}
C {lab_pin.sym} 20 80 0 0 {name=l13 lab=B}
C {lab_pin.sym} 220 -20 0 0 {name=l14 lab=B}
C {lab_pin.sym} 220 80 0 0 {name=l15 lab=A}
T {all eight terms of one rail: Y high while any of them is active} -200 -300 0 0 0.2 0.2 {}
T {mirror-image n stacks, as in fold_or2} -200 -280 0 0 0.2 0.2 {}
T {rise matched to both stacks at tt} 240 -180 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p16 lab=A}
C {ipin.sym} -500 -260 0 0 {name=p17 lab=B}
C {opin.sym} -500 -220 0 0 {name=p18 lab=Y}
C {iopin.sym} -500 -180 0 0 {name=p19 lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p20 lab=VSS}
