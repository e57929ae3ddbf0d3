v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=c1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PMOS four times NMOS, evens the duty} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {PMOS four times NMOS, evens the duty} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=c2}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {PMOS four times NMOS, evens the duty} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {PMOS four times NMOS, evens the duty} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=c3}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {PMOS four times NMOS, evens the duty} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=c3}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {PMOS four times NMOS, evens the duty} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP4 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=REF}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VDD}
T {PMOS four times NMOS, evens the duty} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=REF}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=VSS}
T {PMOS four times NMOS, evens the duty} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MPD1 W=10.8 L=0.15 nf=1 mult=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 nrd=0.0269 nrs=0.0269 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=c1}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=dummy1}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=VDD}
T {dummy, inner load equals REF load} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MND1 W=2.7 L=0.15 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=dummy1}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=VSS}
T {dummy, inner load equals REF load} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MPD2 W=10.8 L=0.15 nf=1 mult=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 nrd=0.0269 nrs=0.0269 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 1700 250 0 1 {name=l43 lab=dummy2}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=VDD}
T {dummy, inner load equals REF load} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MND2 W=2.7 L=0.15 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=dummy2}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=c2}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=VSS}
T {dummy, inner load equals REF load} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPD3 W=10.8 L=0.15 nf=1 mult=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 nrd=0.0269 nrs=0.0269 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=c3}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=dummy3}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VDD}
T {dummy, inner load equals REF load} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MND3 W=2.7 L=0.15 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=dummy3}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=c3}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=VSS}
T {dummy, inner load equals REF load} 460 480 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=q1 lab=CLK}
C {opin.sym} -600 -160 0 0 {name=q2 lab=REF}
C {iopin.sym} -600 -120 0 0 {name=q3 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=q4 lab=VSS}
