v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first clock stage,
small DET load} 215 -465 0 0 0.2 0.2 {}
T {drives four gates} 515 -465 0 0 0.2 0.2 {}
T {minimum, clear is slow} 915 -465 0 0 0.2 0.2 {}
T {input gate} 60 290 0 0 0.2 0.2 {}
T {minimum storage} 415 -125 0 0 0.2 0.2 {}
T {minimum storage} 415 75 0 0 0.2 0.2 {}
T {feedback and
slave drive} 755 -45 0 0 0.2 0.2 {}
T {feedback gate} 340 850 0 0 0.2 0.2 {}
T {MN9: input gate, falling side unused
MP9: input gate on the hit path} 830 290 0 0 0.2 0.2 {}
T {minimum, clear side} 1175 -125 0 0 0.2 0.2 {}
T {MN10: fast fall on the hit path
MN11: series clear device} 1175 75 0 0 0.2 0.2 {}
T {feedback gate} 1040 850 0 0 0.2 0.2 {}
T {weak feedback} 1375 485 0 0 0.2 0.2 {}
T {fanout 3.5 a stage} 1715 -45 0 0 0.2 0.2 {}
T {fanout 3.5 a stage} 1975 -45 0 0 0.2 0.2 {}
T {drives 33 bank inputs
and the logic} 2235 -45 0 0 0.2 0.2 {}
N 60 -480 100 -480 {}
N 60 -480 60 -420 {}
N 60 -420 60 -360 {}
N 60 -360 100 -360 {}
N 140 -450 140 -420 {}
N 140 -420 140 -390 {}
N 140 -510 140 -550 {}
N 140 -480 200 -480 {}
N 200 -480 200 -550 {}
N 140 -330 140 -290 {}
N 140 -360 200 -360 {}
N 200 -360 200 -290 {}
N 360 -480 400 -480 {}
N 360 -480 360 -420 {}
N 360 -420 360 -360 {}
N 360 -360 400 -360 {}
N 440 -450 440 -420 {}
N 440 -420 440 -390 {}
N 440 -510 440 -550 {}
N 440 -480 500 -480 {}
N 500 -480 500 -550 {}
N 440 -330 440 -290 {}
N 440 -360 500 -360 {}
N 500 -360 500 -290 {}
N 760 -480 800 -480 {}
N 760 -480 760 -420 {}
N 760 -420 760 -360 {}
N 760 -360 800 -360 {}
N 840 -450 840 -420 {}
N 840 -420 840 -390 {}
N 840 -510 840 -550 {}
N 840 -480 900 -480 {}
N 900 -480 900 -550 {}
N 840 -330 840 -290 {}
N 840 -360 900 -360 {}
N 900 -360 900 -290 {}
N 0 -420 60 -420 {}
N 140 -420 280 -420 {}
N 280 -420 360 -420 {}
N 440 -420 560 -420 {}
N 700 -420 760 -420 {}
N 840 -420 960 -420 {}
N 90 0 90 220 {}
N 150 0 150 220 {}
N 120 0 120 60 {}
N 120 220 120 160 {}
N 280 -70 320 -70 {}
N 280 -70 280 0 {}
N 280 0 280 30 {}
N 280 30 320 30 {}
N 360 -40 360 -20 {}
N 520 -40 520 -20 {}
N 360 -20 520 -20 {}
N 360 -20 360 0 {}
N 360 60 360 90 {}
N 360 150 360 380 {}
N 360 -100 360 -130 {}
N 520 -100 520 -130 {}
N 360 -70 400 -70 {}
N 400 -70 400 -130 {}
N 520 -70 560 -70 {}
N 560 -70 560 -130 {}
N 360 30 400 30 {}
N 400 30 400 120 {}
N 360 120 400 120 {}
N 400 120 400 380 {}
N 600 -60 640 -60 {}
N 600 -60 600 0 {}
N 600 0 600 60 {}
N 600 60 640 60 {}
N 680 -30 680 0 {}
N 680 0 680 30 {}
N 680 -90 680 -130 {}
N 680 -60 740 -60 {}
N 740 -60 740 -130 {}
N 680 90 680 380 {}
N 680 60 740 60 {}
N 740 60 740 380 {}
N 370 560 370 780 {}
N 430 560 430 780 {}
N 400 560 400 620 {}
N 400 780 400 720 {}
N 0 0 90 0 {}
N 150 0 210 0 {}
N 210 0 280 0 {}
N 210 0 210 560 {}
N 210 560 370 560 {}
N 360 0 600 0 {}
N 680 0 790 0 {}
N 790 0 860 0 {}
N 790 0 790 560 {}
N 430 560 790 560 {}
N 860 0 860 220 {}
N 920 0 920 220 {}
N 890 0 890 60 {}
N 890 220 890 160 {}
N 1040 -70 1080 -70 {}
N 1040 -70 1040 0 {}
N 1040 0 1040 30 {}
N 1040 30 1080 30 {}
N 1120 -40 1120 -20 {}
N 1280 -40 1280 -20 {}
N 1120 -20 1280 -20 {}
N 1120 -20 1120 0 {}
N 1120 60 1120 90 {}
N 1120 150 1120 380 {}
N 1120 -100 1120 -130 {}
N 1280 -100 1280 -130 {}
N 1120 -70 1160 -70 {}
N 1160 -70 1160 -130 {}
N 1280 -70 1320 -70 {}
N 1320 -70 1320 -130 {}
N 1120 30 1160 30 {}
N 1160 30 1160 120 {}
N 1120 120 1160 120 {}
N 1160 120 1160 380 {}
N 1070 560 1070 780 {}
N 1130 560 1130 780 {}
N 1100 560 1100 620 {}
N 1100 780 1100 720 {}
N 920 0 980 0 {}
N 980 0 1040 0 {}
N 980 0 980 560 {}
N 980 560 1070 560 {}
N 1280 530 1280 560 {}
N 1280 560 1280 590 {}
N 1130 560 1280 560 {}
N 1320 500 1360 500 {}
N 1360 500 1360 560 {}
N 1360 560 1360 620 {}
N 1320 620 1360 620 {}
N 1280 470 1280 440 {}
N 1240 500 1280 500 {}
N 1240 470 1240 500 {}
N 1240 470 1280 470 {}
N 1280 650 1280 680 {}
N 1240 620 1280 620 {}
N 1240 620 1240 650 {}
N 1240 650 1280 650 {}
N 1120 0 1480 0 {}
N 1480 0 1560 0 {}
N 1480 0 1480 560 {}
N 1360 560 1480 560 {}
N 1560 -60 1600 -60 {}
N 1560 -60 1560 0 {}
N 1560 0 1560 60 {}
N 1560 60 1600 60 {}
N 1640 -30 1640 0 {}
N 1640 0 1640 30 {}
N 1640 -90 1640 -130 {}
N 1640 -60 1700 -60 {}
N 1700 -60 1700 -130 {}
N 1640 90 1640 380 {}
N 1640 60 1700 60 {}
N 1700 60 1700 380 {}
N 1820 -60 1860 -60 {}
N 1820 -60 1820 0 {}
N 1820 0 1820 60 {}
N 1820 60 1860 60 {}
N 1900 -30 1900 0 {}
N 1900 0 1900 30 {}
N 1900 -90 1900 -130 {}
N 1900 -60 1960 -60 {}
N 1960 -60 1960 -130 {}
N 1900 90 1900 380 {}
N 1900 60 1960 60 {}
N 1960 60 1960 380 {}
N 2080 -60 2120 -60 {}
N 2080 -60 2080 0 {}
N 2080 0 2080 60 {}
N 2080 60 2120 60 {}
N 2160 -30 2160 0 {}
N 2160 0 2160 30 {}
N 2160 -90 2160 -130 {}
N 2160 -60 2220 -60 {}
N 2220 -60 2220 -130 {}
N 2160 90 2160 380 {}
N 2160 60 2220 60 {}
N 2220 60 2220 380 {}
N 1640 0 1820 0 {}
N 1900 0 2080 0 {}
N 2160 0 2400 0 {}
N -100 -550 140 -550 {}
N 140 -550 200 -550 {}
N 200 -550 440 -550 {}
N 440 -550 500 -550 {}
N 500 -550 840 -550 {}
N 840 -550 900 -550 {}
N -100 -130 360 -130 {}
N 360 -130 400 -130 {}
N 400 -130 520 -130 {}
N 520 -130 560 -130 {}
N 560 -130 680 -130 {}
N 680 -130 740 -130 {}
N 740 -130 1120 -130 {}
N 1120 -130 1160 -130 {}
N 1160 -130 1280 -130 {}
N 1280 -130 1320 -130 {}
N 1320 -130 1640 -130 {}
N 1640 -130 1700 -130 {}
N 1700 -130 1900 -130 {}
N 1900 -130 1960 -130 {}
N 1960 -130 2160 -130 {}
N 2160 -130 2220 -130 {}
N -100 -290 140 -290 {}
N 140 -290 200 -290 {}
N 200 -290 440 -290 {}
N 440 -290 500 -290 {}
N 500 -290 840 -290 {}
N 840 -290 900 -290 {}
N -100 380 360 380 {}
N 360 380 400 380 {}
N 400 380 680 380 {}
N 680 380 740 380 {}
N 740 380 1120 380 {}
N 1120 380 1160 380 {}
N 1160 380 1640 380 {}
N 1640 380 1700 380 {}
N 1700 380 1900 380 {}
N 1900 380 1960 380 {}
N 1960 380 2160 380 {}
N 2160 380 2220 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -480 0 0 {name=MP1 W=1.28 L=0.15 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -360 0 0 {name=MN1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -480 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -480 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -20 1 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 240 3 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -70 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -70 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 30 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 -60 0 0 {name=MP7 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 1 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 3 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 890 -20 1 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 240 3 0 {name=MP9 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -70 0 0 {name=MP10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -70 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 30 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 540 1 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 3 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 1 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 1 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -60 0 0 {name=MP14 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 60 0 0 {name=MN14 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -60 0 0 {name=MP15 W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 60 0 0 {name=MN15 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -60 0 0 {name=MP16 W=36 L=0.15 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 60 0 0 {name=MN16 W=18 L=0.15 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -420 0 1 {name=l1 lab=clock_b}
C {lab_pin.sym} 560 -420 0 1 {name=l2 lab=clock}
C {lab_pin.sym} 960 -420 0 1 {name=l3 lab=clear_b}
C {lab_pin.sym} 120 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 -40 0 0 {name=l6 lab=clock_b}
C {lab_pin.sym} 120 260 0 0 {name=l7 lab=clock}
C {lab_pin.sym} 480 -70 0 0 {name=l8 lab=clear_b}
C {lab_pin.sym} 320 120 0 0 {name=l9 lab=clear_b}
C {lab_pin.sym} 400 620 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 400 720 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 400 520 0 0 {name=l12 lab=clock_b}
C {lab_pin.sym} 400 820 0 0 {name=l13 lab=clock}
C {lab_pin.sym} 890 60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 890 160 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 890 -40 0 0 {name=l16 lab=clock}
C {lab_pin.sym} 890 260 0 0 {name=l17 lab=clock_b}
C {lab_pin.sym} 1240 -70 0 0 {name=l18 lab=clear_b}
C {lab_pin.sym} 1080 120 0 0 {name=l19 lab=clear_b}
C {lab_pin.sym} 1100 620 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1100 720 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1100 520 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 1100 820 0 0 {name=l23 lab=clock_b}
C {lab_pin.sym} 1280 440 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1280 680 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -100 -550 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -100 -130 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -100 -290 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -100 380 0 0 {name=l29 lab=VSS}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=DET}
C {ipin.sym} 0 0 0 0 {name=p2 lab=ARM}
C {ipin.sym} 700 -420 0 0 {name=p3 lab=CLEAR}
C {opin.sym} 2400 0 0 0 {name=p4 lab=HIT}
C {iopin.sym} -100 -620 0 1 {name=p5 lab=VDD}
C {iopin.sym} -100 -660 0 1 {name=p6 lab=VSS}
