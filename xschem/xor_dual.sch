v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Y = A xor B, YN its complement} -300 -240 0 0 0.2 0.2 {}
T {both rails from the same AOI22, so every input} -300 -260 0 0 0.2 0.2 {}
T {sees two n and two p gates and both outputs} -300 -280 0 0 0.2 0.2 {}
T {switch through the same stack} -300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MY1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l0_0 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l0_1 lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l0_2 lab=MY_ab}
C {lab_pin.sym} 20 0 0 1 {name=l0_3 lab=VSS}
T {series pair 60 ps per level at ss_cold} 60 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MY2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l1_0 lab=B}
C {lab_pin.sym} 320 -30 0 1 {name=l1_1 lab=MY_ab}
C {lab_pin.sym} 320 30 0 1 {name=l1_2 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l1_3 lab=VSS}
T {series pair} 360 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MY3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l2_0 lab=AN}
C {lab_pin.sym} 620 -30 0 1 {name=l2_1 lab=Y}
C {lab_pin.sym} 620 30 0 1 {name=l2_2 lab=MY_cd}
C {lab_pin.sym} 620 0 0 1 {name=l2_3 lab=VSS}
T {series pair} 660 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MY4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l3_0 lab=BN}
C {lab_pin.sym} 920 -30 0 1 {name=l3_1 lab=MY_cd}
C {lab_pin.sym} 920 30 0 1 {name=l3_2 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l3_3 lab=VSS}
T {series pair} 960 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MY5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l4_0 lab=A}
C {lab_pin.sym} 1220 -30 0 1 {name=l4_1 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l4_2 lab=MY_up}
C {lab_pin.sym} 1220 0 0 1 {name=l4_3 lab=VDD}
T {2x n for equal rise and fall} 1260 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MY6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l5_0 lab=B}
C {lab_pin.sym} 1520 -30 0 1 {name=l5_1 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l5_2 lab=MY_up}
C {lab_pin.sym} 1520 0 0 1 {name=l5_3 lab=VDD}
T {2x n} 1560 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MY7 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l6_0 lab=AN}
C {lab_pin.sym} 20 170 0 1 {name=l6_1 lab=MY_up}
C {lab_pin.sym} 20 230 0 1 {name=l6_2 lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=l6_3 lab=VDD}
T {2x n} 60 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MY8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l7_0 lab=BN}
C {lab_pin.sym} 320 170 0 1 {name=l7_1 lab=MY_up}
C {lab_pin.sym} 320 230 0 1 {name=l7_2 lab=Y}
C {lab_pin.sym} 320 200 0 1 {name=l7_3 lab=VDD}
T {2x n} 360 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l8_0 lab=A}
C {lab_pin.sym} 620 170 0 1 {name=l8_1 lab=YN}
C {lab_pin.sym} 620 230 0 1 {name=l8_2 lab=MN_ab}
C {lab_pin.sym} 620 200 0 1 {name=l8_3 lab=VSS}
T {series pair } 660 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l9_0 lab=BN}
C {lab_pin.sym} 920 170 0 1 {name=l9_1 lab=MN_ab}
C {lab_pin.sym} 920 230 0 1 {name=l9_2 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l9_3 lab=VSS}
T {series pair} 960 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l10_0 lab=AN}
C {lab_pin.sym} 1220 170 0 1 {name=l10_1 lab=YN}
C {lab_pin.sym} 1220 230 0 1 {name=l10_2 lab=MN_cd}
C {lab_pin.sym} 1220 200 0 1 {name=l10_3 lab=VSS}
T {series pair} 1260 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l11_0 lab=B}
C {lab_pin.sym} 1520 170 0 1 {name=l11_1 lab=MN_cd}
C {lab_pin.sym} 1520 230 0 1 {name=l11_2 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l11_3 lab=VSS}
T {series pair} 1560 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MN5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l12_0 lab=A}
C {lab_pin.sym} 20 370 0 1 {name=l12_1 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l12_2 lab=MN_up}
C {lab_pin.sym} 20 400 0 1 {name=l12_3 lab=VDD}
T {2x n for equal rise and fall} 60 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MN6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l13_0 lab=BN}
C {lab_pin.sym} 320 370 0 1 {name=l13_1 lab=VDD}
C {lab_pin.sym} 320 430 0 1 {name=l13_2 lab=MN_up}
C {lab_pin.sym} 320 400 0 1 {name=l13_3 lab=VDD}
T {2x n} 360 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MN7 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l14_0 lab=AN}
C {lab_pin.sym} 620 370 0 1 {name=l14_1 lab=MN_up}
C {lab_pin.sym} 620 430 0 1 {name=l14_2 lab=YN}
C {lab_pin.sym} 620 400 0 1 {name=l14_3 lab=VDD}
T {2x n} 660 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l15_0 lab=B}
C {lab_pin.sym} 920 370 0 1 {name=l15_1 lab=MN_up}
C {lab_pin.sym} 920 430 0 1 {name=l15_2 lab=YN}
C {lab_pin.sym} 920 400 0 1 {name=l15_3 lab=VDD}
T {2x n} 960 410 0 0 0.15 0.15 {}
C {ipin.sym} -600 -200 0 0 {name=p0 lab=A}
C {ipin.sym} -600 -160 0 0 {name=p1 lab=AN}
C {ipin.sym} -600 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=BN}
C {opin.sym} -600 -40 0 0 {name=p4 lab=Y}
C {opin.sym} -600 0 0 0 {name=p5 lab=YN}
C {iopin.sym} -600 40 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 80 0 0 {name=p7 lab=VSS}
