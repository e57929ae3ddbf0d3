v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit, long for match} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN2 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=rs}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {four units, sets constant gm} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=R1 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=rs}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VSS}
T {sets 3.5 uA core current} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} 1280 0 0 1 {name=l15 lab=VDD}
T {unit mirror, long for match} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 1700 0 0 1 {name=l19 lab=VDD}
T {unit mirror diode} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNO1 W=6 L=2 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=IB_CP}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=VSS}
T {three units, 10 uA to the pump} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNO2 W=1.2 L=2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l24 lab=IB_FE}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VSS}
T {0.6 unit, 2 uA to the front end} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MPS1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 400 220 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 440 250 0 1 {name=l30 lab=su}
C {lab_pin.sym} 440 220 0 1 {name=l31 lab=VDD}
T {weak start-up pull-up, about 1 uA} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNS1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l32 lab=su}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 860 250 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 860 220 0 1 {name=l35 lab=VSS}
T {turns start-up off once running} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MNS2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l36 lab=vbp}
C {lab_pin.sym} 1240 220 0 0 {name=l37 lab=su}
C {lab_pin.sym} 1280 250 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l39 lab=VSS}
T {kicks the core out of zero} 1300 260 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=q1 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=q2 lab=VSS}
C {iopin.sym} -600 -120 0 0 {name=q3 lab=IB_CP}
C {iopin.sym} -600 -80 0 0 {name=q4 lab=IB_FE}
