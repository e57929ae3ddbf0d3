v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPA W=0.95 L=0.15 nf=2 mult=1 ad=0.1377 as=0.2755 pd=1.53 ps=3.06 nrd=0.3053 nrs=0.3053 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=MPB W=0.95 L=0.15 nf=2 mult=1 ad=0.1377 as=0.2755 pd=1.53 ps=3.06 nrd=0.3053 nrs=0.3053 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -20 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 80 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -20 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 80 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 190 0 0 {name=MNE W=1.67 L=0.15 nf=1 mult=1 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 nrd=0.1737 nrs=0.1737 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 180 -190 {}
N 180 -190 340 -190 {}
C {lab_pin.sym} 340 -190 0 1 {name=l1 lab=VDD}
N 20 -130 20 -100 {}
N 180 -130 180 -100 {}
N 340 -130 340 -100 {}
N 20 -100 60 -100 {}
N 60 -100 180 -100 {}
N 180 -100 260 -100 {}
N 260 -100 340 -100 {}
N 340 -100 420 -100 {}
N 60 -100 60 -50 {}
N 260 -100 260 -50 {}
C {lab_pin.sym} 420 -100 0 1 {name=l2 lab=Y}
N 60 10 60 50 {}
N 260 10 260 50 {}
N 60 110 60 140 {}
N 60 140 160 140 {}
N 160 140 260 140 {}
N 260 140 260 110 {}
N 160 140 160 160 {}
C {lab_pin.sym} 160 220 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 180 -160 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 -160 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 60 -20 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 80 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 260 -20 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 260 80 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 160 190 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 -160 0 0 {name=l12 lab=A}
C {lab_pin.sym} 140 -160 0 0 {name=l13 lab=B}
C {lab_pin.sym} 300 -160 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 -20 0 0 {name=l15 lab=A}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=B}
C {lab_pin.sym} 220 -20 0 0 {name=l17 lab=B}
C {lab_pin.sym} 220 80 0 0 {name=l18 lab=A}
C {lab_pin.sym} 120 190 0 0 {name=l19 lab=EN}
T {two terms of one rail, gated: Y high while either term is active or while EN is low} -200 -300 0 0 0.2 0.2 {}
T {the two stacks are mirror images, so both inputs see the same stack and the same history} -200 -280 0 0 0.2 0.2 {}
T {small: the term cell must stay fast at ss_cold, two fingers} 400 -180 0 0 0.15 0.15 {}
T {smallest width} 300 0 0 0 0.15 0.15 {}
T {foot, wide so it adds little to the fall} 200 200 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p20 lab=A}
C {ipin.sym} -500 -260 0 0 {name=p21 lab=B}
C {ipin.sym} -500 -220 0 0 {name=p22 lab=EN}
C {opin.sym} -500 -180 0 0 {name=p23 lab=Y}
C {iopin.sym} -500 -140 0 0 {name=p24 lab=VDD}
C {iopin.sym} -500 -100 0 0 {name=p25 lab=VSS}
