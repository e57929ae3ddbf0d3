v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPIA W=0.86 L=0.15 nf=1 mult=1 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 nrd=0.3372 nrs=0.3372 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNIA W=0.45 L=0.15 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MPIB W=0.86 L=0.15 nf=1 mult=1 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 nrd=0.3372 nrs=0.3372 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNIB W=0.45 L=0.15 nf=1 mult=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nrd=0.6444 nrs=0.6444 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -160 -20 -100 {}
N -20 -100 -20 -40 {}
N -80 -100 -20 -100 {}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=A}
N 20 -130 20 -100 {}
N 20 -100 20 -70 {}
N 20 -100 100 -100 {}
C {lab_pin.sym} 100 -100 0 1 {name=l2 lab=ai}
C {lab_pin.sym} 20 -190 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -40 0 1 {name=l6 lab=VSS}
N -20 120 -20 180 {}
N -20 180 -20 240 {}
N -80 180 -20 180 {}
C {lab_pin.sym} -80 180 0 0 {name=l7 lab=B}
N 20 150 20 180 {}
N 20 180 20 210 {}
N 20 180 100 180 {}
C {lab_pin.sym} 100 180 0 1 {name=l8 lab=bi}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPA W=1.6 L=0.15 nf=2 mult=1 ad=0.232 as=0.464 pd=2.18 ps=4.36 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=MPB W=1.6 L=0.15 nf=2 mult=1 ad=0.232 as=0.464 pd=2.18 ps=4.36 nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=MNA1 W=0.47 L=0.15 nf=1 mult=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 0 {name=MNB1 W=0.47 L=0.15 nf=1 mult=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -20 0 0 {name=MNB2 W=0.47 L=0.15 nf=1 mult=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 80 0 0 {name=MNA2 W=0.47 L=0.15 nf=1 mult=1 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -190 580 -190 {}
C {lab_pin.sym} 580 -190 0 1 {name=l13 lab=VDD}
N 420 -130 420 -100 {}
N 580 -130 580 -100 {}
N 420 -100 460 -100 {}
N 460 -100 580 -100 {}
N 580 -100 660 -100 {}
N 660 -100 740 -100 {}
N 460 -100 460 -50 {}
N 660 -100 660 -50 {}
C {lab_pin.sym} 740 -100 0 1 {name=l14 lab=Y}
N 460 10 460 50 {}
N 660 10 660 50 {}
N 460 110 460 140 {}
N 460 140 660 140 {}
N 660 140 660 110 {}
C {lab_pin.sym} 660 140 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 580 -160 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 460 -20 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 460 80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 660 -20 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 660 80 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 380 -160 0 0 {name=l22 lab=ai}
C {lab_pin.sym} 540 -160 0 0 {name=l23 lab=bi}
C {lab_pin.sym} 420 -20 0 0 {name=l24 lab=ai}
C {lab_pin.sym} 420 80 0 0 {name=l25 lab=bi}
C {lab_pin.sym} 620 -20 0 0 {name=l26 lab=bi}
C {lab_pin.sym} 620 80 0 0 {name=l27 lab=ai}
T {four terms of one rail: Y high while any of them is active} -200 -320 0 0 0.2 0.2 {}
T {the NAND stacks are mirror images, so both inputs see the same stack and the same history} -200 -300 0 0 0.2 0.2 {}
T {inverters sized for an effort near 3 into the NAND} -200 300 0 0 0.15 0.15 {}
T {NAND p twice fingered to cut the drain load on Y} -200 320 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p28 lab=A}
C {ipin.sym} -500 -260 0 0 {name=p29 lab=B}
C {opin.sym} -500 -220 0 0 {name=p30 lab=Y}
C {iopin.sym} -500 -180 0 0 {name=p31 lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p32 lab=VSS}
