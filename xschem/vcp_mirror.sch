v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {stage PMOS starve over three, diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPW W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VCP}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {stage switch over three, always on} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNW W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VCP}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vn}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {stage switch over three, always on} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNS W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vn}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {stage NMOS starve over three} 1300 40 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=q1 lab=VCN}
C {opin.sym} -600 -160 0 0 {name=q2 lab=VCP}
C {iopin.sym} -600 -120 0 0 {name=q3 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=q4 lab=VSS}
