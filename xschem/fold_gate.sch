v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gates the fold after the tap buffers} -300 -240 0 0 0.2 0.2 {}
T {so the line sees the same load in and out of a shot} -300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l0_0 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l0_2 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VSS}
T {series pair, 1.5x for the stack} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1_0 lab=EN}
C {lab_pin.sym} 320 -30 0 1 {name=l1_1 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l1_3 lab=VSS}
T {enable device at the rail} 360 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l2_0 lab=A}
C {lab_pin.sym} 620 -30 0 1 {name=l2_1 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l2_2 lab=Y}
C {lab_pin.sym} 620 0 0 1 {name=l2_3 lab=VDD}
T {rise matched to the stack} 660 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l3_0 lab=EN}
C {lab_pin.sym} 920 -30 0 1 {name=l3_1 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l3_2 lab=Y}
C {lab_pin.sym} 920 0 0 1 {name=l3_3 lab=VDD}
T {holds Y high while stopped} 960 10 0 0 0.15 0.15 {}
C {ipin.sym} -600 -200 0 0 {name=p0 lab=A}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=EN}
C {opin.sym} -600 -120 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=VSS}
