v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=DLL_RST}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VBN}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=VBP}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -160 {}
C {lab_pin.sym} 20 -160 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 20 -70 20 -10 {}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 50 20 80 {}
C {lab_pin.sym} 20 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -20 -100 -60 -100 {}
N -60 -100 -60 20 {}
N -60 20 -20 20 {}
N -120 -40 -60 -40 {}
C {lab_pin.sym} -120 -40 0 0 {name=l10 sig_type=std_logic lab=DLL_RST}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPC W=20 L=0.15 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds VBN at VDD against its diode} 370 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNC W=12 L=0.15 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds VBP at VSS against its diode} 370 92 0 0 0.25 0.25 {}
N 320 -130 320 -160 {}
C {lab_pin.sym} 320 -160 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 320 -70 320 -40 {}
C {lab_pin.sym} 320 -40 0 1 {name=l13 sig_type=std_logic lab=VBN}
N 280 -100 240 -100 {}
N 240 -100 240 -40 {}
N 240 -40 20 -40 {}
N 320 70 320 40 {}
C {lab_pin.sym} 320 40 0 1 {name=l14 sig_type=std_logic lab=VBP}
N 320 130 320 160 {}
C {lab_pin.sym} 320 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 280 100 240 100 {}
C {lab_pin.sym} 240 100 0 0 {name=l17 sig_type=std_logic lab=DLL_RST}
T {While DLL_RST is held the line runs at its fastest, with the starving gates at the rails.} -500 -480 0 0 0.3 0.3 {}
