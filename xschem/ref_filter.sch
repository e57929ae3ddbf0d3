v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {opin.sym} -400 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=9.2 model=res_high_po_0p69 spiceprefix=X mult=1}
T {slows REF to the edge of a tap} 30 8 0 0 0.25 0.25 {}
N 0 -30 0 -80 {}
C {lab_pin.sym} 0 -80 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 0 30 0 80 {}
N 0 80 240 80 {}
C {lab_pin.sym} 240 80 0 1 {name=l7 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MCN W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitors, track the node capacitance} 270 192 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MCP W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 200 160 200 {}
N 160 200 160 140 {}
N 160 140 360 140 {}
N 360 140 380 200 {}
N 160 140 160 80 {}
N 220 170 260 170 {}
N 260 170 260 230 {}
N 260 230 220 230 {}
N 220 200 260 200 {}
N 220 230 220 260 {}
C {lab_pin.sym} 220 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 420 170 460 170 {}
N 460 170 460 230 {}
N 460 230 420 230 {}
N 420 200 460 200 {}
N 420 170 420 120 {}
N 420 120 500 120 {}
C {lab_pin.sym} 500 120 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {Stage 0 then sees an input edge like every later stage, so it adds no duty error.} -400 -380 0 0 0.3 0.3 {}
