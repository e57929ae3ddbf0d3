v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MPB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -170 220 -170 {}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=VDD}
N 20 -110 20 -80 {}
N 20 -80 120 -80 {}
N 120 -80 220 -80 {}
N 220 -80 220 -110 {}
N 120 -80 120 -50 {}
N 220 -80 300 -80 {}
C {lab_pin.sym} 300 -80 0 1 {name=l2 lab=Y}
N 120 10 120 50 {}
C {lab_pin.sym} 120 110 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 220 -140 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 -20 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 -140 0 0 {name=l8 lab=A}
C {lab_pin.sym} 180 -140 0 0 {name=l9 lab=B}
C {lab_pin.sym} 80 -20 0 0 {name=l10 lab=A}
C {lab_pin.sym} 80 80 0 0 {name=l11 lab=B}
T {term k: low from the rising edge of P(k) on A until P(k+9) on B falls with the rising edge of P(k+1)} -200 -260 0 0 0.2 0.2 {}
T {each input is one tap_buffer load (0.42 n, 0.84 p)} 260 -160 0 0 0.15 0.15 {}
T {A on top: its stack node is already low when a term starts} 160 -30 0 0 0.15 0.15 {}
C {ipin.sym} -500 -300 0 0 {name=p12 lab=A}
C {ipin.sym} -500 -260 0 0 {name=p13 lab=B}
C {opin.sym} -500 -220 0 0 {name=p14 lab=Y}
C {iopin.sym} -500 -180 0 0 {name=p15 lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p16 lab=VSS}
