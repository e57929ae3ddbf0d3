v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -520 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -490 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -460 0 0 {name=p3 lab=MID}
C {ipin.sym} -560 -430 0 0 {name=p4 lab=VBN}
C {ipin.sym} -560 -400 0 0 {name=p5 lab=VBP}
C {iopin.sym} -560 -370 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 -340 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=MPS1 W=26 L=0.5 nf=1 mult=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 nrd=0.0112 nrs=0.0112 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {starving, 13 um2 for 2 ps a stage} 70 -228 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {switch, sized with the node} 70 -128 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch, reset delay at ss} 70 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNS1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starving, Vov 0.3 V at lock} 70 92 0 0 0.25 0.25 {}
N 20 -250 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 20 -220 50 -220 {}
N 50 -220 50 -250 {}
N 50 -250 20 -250 {}
N 20 -190 20 -150 {}
C {lab_pin.sym} 20 -120 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 20 -90 20 -30 {}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 20 30 20 70 {}
N 20 130 20 170 {}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 100 50 100 {}
N 50 100 50 130 {}
N 50 130 20 130 {}
N -20 -120 -60 -120 {}
N -60 -120 -60 0 {}
N -60 0 -20 0 {}
N -120 -60 -60 -60 {}
N -20 -220 -80 -220 {}
C {lab_pin.sym} -80 -220 0 0 {name=l12 sig_type=std_logic lab=VBP}
N -20 100 -80 100 {}
C {lab_pin.sym} -80 100 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -220 0 0 {name=MPS2 W=26 L=0.5 nf=1 mult=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 nrd=0.0112 nrs=0.0112 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as MPS1} 670 -228 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MP1} 670 -128 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MN1} 670 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNS2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same as MNS1} 670 92 0 0 0.25 0.25 {}
N 620 -250 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 620 -220 650 -220 {}
N 650 -220 650 -250 {}
N 650 -250 620 -250 {}
N 620 -190 620 -150 {}
C {lab_pin.sym} 620 -120 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 620 -90 620 -30 {}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 620 30 620 70 {}
N 620 130 620 170 {}
C {lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 620 100 650 100 {}
N 650 100 650 130 {}
N 650 130 620 130 {}
N 580 -120 540 -120 {}
N 540 -120 540 0 {}
N 540 0 580 0 {}
N 480 -60 540 -60 {}
N 580 -220 520 -220 {}
C {lab_pin.sym} 520 -220 0 0 {name=l18 sig_type=std_logic lab=VBP}
N 580 100 520 100 {}
C {lab_pin.sym} 520 100 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -120 -60 0 0 {name=l20 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MCN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -20 0 0 {name=MCP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 -60 260 140 {}
N 260 140 280 140 {}
N 280 -20 260 -20 {}
N 320 -50 360 -50 {}
N 360 -50 360 10 {}
N 360 10 320 10 {}
N 320 -20 360 -20 {}
C {lab_pin.sym} 360 -50 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 320 110 360 110 {}
N 360 110 360 170 {}
N 360 170 320 170 {}
N 320 140 360 140 {}
C {lab_pin.sym} 360 170 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {base load, one unit,} 280 200 0 0 0.25 0.25 {}
T {trimmed for a unit of 1/16} 280 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MCN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=MCP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 860 -60 860 140 {}
N 860 140 880 140 {}
N 880 -20 860 -20 {}
N 920 -50 960 -50 {}
N 960 -50 960 10 {}
N 960 10 920 10 {}
N 920 -20 960 -20 {}
C {lab_pin.sym} 960 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 920 110 960 110 {}
N 960 110 960 170 {}
N 960 170 920 170 {}
N 920 140 960 140 {}
C {lab_pin.sym} 960 170 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {base load, one unit,} 880 200 0 0 0.25 0.25 {}
T {trimmed for a unit of 1/16} 880 220 0 0 0.25 0.25 {}
N 20 -60 260 -60 {}
N 260 -60 480 -60 {}
C {lab_pin.sym} 150 -60 0 1 {name=l25 sig_type=std_logic lab=MID}
N 620 -60 860 -60 {}
N 860 -60 1000 -60 {}
C {lab_pin.sym} 1000 -60 0 1 {name=l26 sig_type=std_logic lab=OUT}
T {Both inverters are starved from one current, so each edge passes one pull-down and one pull-up.} -560 -600 0 0 0.3 0.3 {}
