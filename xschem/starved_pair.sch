v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1S W=9 L=0.15 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vp1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {three times switch, min delay at ss} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vp1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=MID}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {switch, twice NMOS for equal edges} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vn1}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {switch, sets node and gate load} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN1S W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vn1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {three times switch, min delay at ss} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP2S W=9 L=0.15 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vp2}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {three times switch, min delay at ss} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vp2}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=MID}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {switch, twice NMOS for equal edges} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=MID}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vn2}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {switch, sets node and gate load} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MN2S W=4.5 L=0.15 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=vn2}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=VSS}
T {three times switch, min delay at ss} 460 260 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=q1 lab=IN}
C {opin.sym} -600 -160 0 0 {name=q2 lab=OUT}
C {iopin.sym} -600 -120 0 0 {name=q3 lab=MID}
C {ipin.sym} -600 -80 0 0 {name=q4 lab=VCN}
C {ipin.sym} -600 -40 0 0 {name=q5 lab=VCP}
C {iopin.sym} -600 0 0 0 {name=q6 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=q7 lab=VSS}
