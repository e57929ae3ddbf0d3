v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1 W=3.6 L=0.15 nf=2 mult=1 ad=0.522 as=1.044 pd=4.18 ps=8.36 nrd=0.0806 nrs=0.0806 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP2 W=60 L=0.15 nf=8 mult=1 ad=8.7 as=10.875 pd=62.32 ps=77.9 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MN2 W=5 L=0.15 nf=2 mult=1 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
T {hit replica driver into the bank's HIT_F tree} -200 -240 0 0 0.2 0.2 {}
T {only the rising edge of HIT_F is timed: the first stage} -200 80 0 0 0.15 0.15 {}
T {is skewed to fall fast and the second to rise fast} -200 100 0 0 0.15 0.15 {}
T {so the replica keeps the fold's delay into four times its load} -200 120 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p10 lab=A}
C {opin.sym} -500 -260 0 0 {name=p11 lab=Y}
C {iopin.sym} -500 -220 0 0 {name=p12 lab=VDD}
C {iopin.sym} -500 -180 0 0 {name=p13 lab=VSS}
