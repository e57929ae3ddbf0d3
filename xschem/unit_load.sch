v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one step of the delay bank} -300 -240 0 0 0.2 0.2 {}
T {a sixteenth of a line node} -300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l0_0 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l0_2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VSS}
T {smallest device; T/512 at 1/16 of a node} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1_0 lab=A}
C {lab_pin.sym} 320 -30 0 1 {name=l1_1 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l1_2 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l1_3 lab=VDD}
T {keeps the load alike on both edges} 360 10 0 0 0.15 0.15 {}
C {ipin.sym} -600 -200 0 0 {name=p0 lab=A}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=VSS}
