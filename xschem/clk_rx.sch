v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS four times NMOS,
evens the duty} 405 -45 0 0 0.2 0.2 {}
T {PMOS four times NMOS,
evens the duty} 735 -45 0 0 0.2 0.2 {}
T {PMOS four times NMOS,
evens the duty} 1065 -45 0 0 0.2 0.2 {}
T {PMOS four times NMOS,
evens the duty} 1395 -45 0 0 0.2 0.2 {}
T {dummy, inner load
equals REF load} 735 275 0 0 0.2 0.2 {}
T {dummy, inner load
equals REF load} 1065 275 0 0 0.2 0.2 {}
T {dummy, inner load
equals REF load} 1395 275 0 0 0.2 0.2 {}
N 240 -60 280 -60 {}
N 240 60 280 60 {}
N 240 -60 240 0 {}
N 240 0 240 60 {}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 -130 320 -90 {}
N 320 -60 390 -60 {}
N 390 -130 390 -60 {}
N 320 90 320 130 {}
N 320 60 390 60 {}
N 390 60 390 130 {}
N 570 -60 610 -60 {}
N 570 60 610 60 {}
N 570 -60 570 0 {}
N 570 0 570 60 {}
N 650 -30 650 0 {}
N 650 0 650 30 {}
N 650 -130 650 -90 {}
N 650 -60 720 -60 {}
N 720 -130 720 -60 {}
N 650 90 650 130 {}
N 650 60 720 60 {}
N 720 60 720 130 {}
N 900 -60 940 -60 {}
N 900 60 940 60 {}
N 900 -60 900 0 {}
N 900 0 900 60 {}
N 980 -30 980 0 {}
N 980 0 980 30 {}
N 980 -130 980 -90 {}
N 980 -60 1050 -60 {}
N 1050 -130 1050 -60 {}
N 980 90 980 130 {}
N 980 60 1050 60 {}
N 1050 60 1050 130 {}
N 1230 -60 1270 -60 {}
N 1230 60 1270 60 {}
N 1230 -60 1230 0 {}
N 1230 0 1230 60 {}
N 1310 -30 1310 0 {}
N 1310 0 1310 30 {}
N 1310 -130 1310 -90 {}
N 1310 -60 1380 -60 {}
N 1380 -130 1380 -60 {}
N 1310 90 1310 130 {}
N 1310 60 1380 60 {}
N 1380 60 1380 130 {}
N 570 260 610 260 {}
N 570 380 610 380 {}
N 570 260 570 320 {}
N 570 320 570 380 {}
N 650 290 650 320 {}
N 650 320 650 350 {}
N 650 190 650 230 {}
N 650 260 720 260 {}
N 720 190 720 260 {}
N 650 410 650 450 {}
N 650 380 720 380 {}
N 720 380 720 450 {}
N 570 60 570 260 {}
N 900 260 940 260 {}
N 900 380 940 380 {}
N 900 260 900 320 {}
N 900 320 900 380 {}
N 980 290 980 320 {}
N 980 320 980 350 {}
N 980 190 980 230 {}
N 980 260 1050 260 {}
N 1050 190 1050 260 {}
N 980 410 980 450 {}
N 980 380 1050 380 {}
N 1050 380 1050 450 {}
N 900 60 900 260 {}
N 1230 260 1270 260 {}
N 1230 380 1270 380 {}
N 1230 260 1230 320 {}
N 1230 320 1230 380 {}
N 1310 290 1310 320 {}
N 1310 320 1310 350 {}
N 1310 190 1310 230 {}
N 1310 260 1380 260 {}
N 1380 190 1380 260 {}
N 1310 410 1310 450 {}
N 1310 380 1380 380 {}
N 1380 380 1380 450 {}
N 1230 60 1230 260 {}
N 100 0 240 0 {}
N 320 0 570 0 {}
N 650 0 900 0 {}
N 980 0 1230 0 {}
N 1310 0 1560 0 {}
N 320 -130 390 -130 {}
N 390 -130 650 -130 {}
N 650 -130 720 -130 {}
N 720 -130 980 -130 {}
N 980 -130 1050 -130 {}
N 1050 -130 1310 -130 {}
N 1310 -130 1380 -130 {}
N 1380 -130 1560 -130 {}
N 320 130 390 130 {}
N 390 130 650 130 {}
N 650 130 720 130 {}
N 720 130 980 130 {}
N 980 130 1050 130 {}
N 1050 130 1310 130 {}
N 1310 130 1380 130 {}
N 1380 130 1560 130 {}
N 650 190 720 190 {}
N 720 190 980 190 {}
N 980 190 1050 190 {}
N 1050 190 1310 190 {}
N 1310 190 1380 190 {}
N 1380 190 1400 190 {}
N 650 450 720 450 {}
N 720 450 980 450 {}
N 980 450 1050 450 {}
N 1050 450 1310 450 {}
N 1310 450 1380 450 {}
N 1380 450 1400 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP1 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 630 -60 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 60 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1290 -60 0 0 {name=MP4 W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1290 60 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 630 260 0 0 {name=MPD1 W=10.8 L=0.15 nf=1 mult=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 nrd=0.0269 nrs=0.0269 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 380 0 0 {name=MND1 W=2.7 L=0.15 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MPD2 W=10.8 L=0.15 nf=1 mult=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 nrd=0.0269 nrs=0.0269 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 380 0 0 {name=MND2 W=2.7 L=0.15 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1290 260 0 0 {name=MPD3 W=10.8 L=0.15 nf=1 mult=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 nrd=0.0269 nrs=0.0269 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1290 380 0 0 {name=MND3 W=2.7 L=0.15 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0.1074 nrs=0.1074 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} 100 0 0 0 {name=q1 lab=CLK}
C {opin.sym} 1560 0 0 0 {name=q2 lab=REF}
C {iopin.sym} 1560 -130 0 0 {name=q3 lab=VDD}
C {iopin.sym} 1560 130 0 0 {name=q4 lab=VSS}
C {lab_pin.sym} 1400 190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 1400 450 0 1 {name=l2 lab=VSS}
