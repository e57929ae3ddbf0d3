v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weak start-up pull-up, about 1 uA} 95 -215 0 0 0.2 0.2 {}
T {turns start-up off once running} 95 -25 0 0 0.2 0.2 {}
T {kicks the core out of zero} 395 -75 0 0 0.2 0.2 {}
T {unit mirror, long for match} 655 -215 0 1 0.2 0.2 {}
T {unit, long for match} 655 -75 0 1 0.2 0.2 {}
T {unit mirror diode} 1045 -215 0 0 0.2 0.2 {}
T {four units, sets constant gm} 1045 -75 0 0 0.2 0.2 {}
T {sets 3.5 uA core current} 905 45 0 1 0.2 0.2 {}
T {three units, 10 uA to the pump} 1445 -75 0 0 0.2 0.2 {}
T {0.57 unit by length, 2 uA to the front end;
unit width, because a 1.2 um device read 23% low at ss_cold} 1745 -75 0 0 0.2 0.2 {}
N -150 -260 20 -260 {}
N 20 -260 80 -260 {}
N 80 -260 670 -260 {}
N 670 -260 730 -260 {}
N 730 -260 970 -260 {}
N 970 -260 1030 -260 {}
N -150 110 20 110 {}
N 20 110 80 110 {}
N 80 110 320 110 {}
N 320 110 380 110 {}
N 380 110 670 110 {}
N 670 110 730 110 {}
N 730 110 920 110 {}
N 920 110 970 110 {}
N 970 110 1030 110 {}
N 1030 110 1370 110 {}
N 1370 110 1430 110 {}
N 1430 110 1670 110 {}
N 1670 110 1730 110 {}
N -60 -200 -20 -200 {}
N 20 -260 20 -230 {}
N 20 -200 80 -200 {}
N 80 -260 80 -200 {}
N -60 -60 -20 -60 {}
N 20 -30 20 110 {}
N 20 -60 80 -60 {}
N 80 -60 80 110 {}
N 20 -170 20 -130 {}
N 20 -130 20 -90 {}
N 20 -130 240 -130 {}
N 240 -130 240 -60 {}
N 240 -60 280 -60 {}
N 320 -140 320 -90 {}
N 320 -30 320 110 {}
N 320 -60 380 -60 {}
N 380 -60 380 110 {}
N 730 -260 730 -230 {}
N 670 -200 730 -200 {}
N 670 -260 670 -200 {}
N 730 -170 730 -120 {}
N 730 -120 730 -90 {}
N 730 -30 730 110 {}
N 670 -60 730 -60 {}
N 670 -60 670 110 {}
N 970 -260 970 -230 {}
N 970 -200 1030 -200 {}
N 1030 -260 1030 -200 {}
N 970 -170 970 -140 {}
N 970 -140 970 -90 {}
N 970 -30 970 10 {}
N 970 -60 1030 -60 {}
N 1030 -60 1030 110 {}
N 970 70 970 110 {}
N 920 40 950 40 {}
N 920 40 920 110 {}
N 770 -200 850 -200 {}
N 850 -200 930 -200 {}
N 850 -200 850 -140 {}
N 850 -140 970 -140 {}
N 770 -60 830 -60 {}
N 830 -60 930 -60 {}
N 830 -120 830 -60 {}
N 730 -120 830 -120 {}
N 1290 -60 1330 -60 {}
N 1370 -170 1370 -90 {}
N 1370 -30 1370 110 {}
N 1370 -60 1430 -60 {}
N 1430 -60 1430 110 {}
N 1590 -60 1630 -60 {}
N 1670 -170 1670 -90 {}
N 1670 -30 1670 110 {}
N 1670 -60 1730 -60 {}
N 1730 -60 1730 110 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPS1 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNS1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MNS2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 1 {name=MP1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 750 -60 0 1 {name=MN1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 950 -60 0 0 {name=MN2 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 970 40 0 0 {name=R1 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -60 0 0 {name=MNO1 W=6 L=2 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -60 0 0 {name=MNO2 W=2 L=3.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -200 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -60 -60 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 320 -140 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 830 -120 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 850 -140 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 1290 -60 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 1590 -60 0 0 {name=l5 lab=vbn}
C {iopin.sym} -150 -260 0 1 {name=q1 lab=VDD}
C {iopin.sym} -150 110 0 1 {name=q2 lab=VSS}
C {iopin.sym} 1370 -170 0 0 {name=q3 lab=IB_CP}
C {iopin.sym} 1670 -170 0 0 {name=q4 lab=IB_FE}
