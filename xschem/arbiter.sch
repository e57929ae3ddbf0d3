v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 110 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 1 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MD2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 1 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 30 120 60 {}
N 120 60 200 60 {}
N 200 60 280 60 {}
N 280 60 280 30 {}
N 200 60 200 80 {}
C {lab_pin.sym} 200 140 0 1 {name=l1 lab=VSS}
N 120 -90 120 -60 {}
N 120 -60 120 -30 {}
N 280 -90 280 -60 {}
N 280 -60 280 -30 {}
N 120 -60 40 -60 {}
C {lab_pin.sym} 40 -60 0 0 {name=l2 lab=di_p}
N 280 -60 360 -60 {}
C {lab_pin.sym} 360 -60 0 1 {name=l3 lab=di_n}
N 120 -150 120 -180 {}
N 120 -180 280 -180 {}
N 280 -180 280 -150 {}
C {lab_pin.sym} 200 -180 0 1 {name=l4 lab=VDD}
N 120 -180 200 -180 {}
C {lab_pin.sym} 80 -120 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 320 -120 0 1 {name=l6 lab=CK}
C {lab_pin.sym} 160 110 0 0 {name=l7 lab=CK}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=INP}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=INN}
C {lab_pin.sym} -120 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} -80 -30 0 1 {name=l11 lab=CK}
C {lab_pin.sym} -80 30 0 1 {name=l12 lab=CK}
C {lab_pin.sym} 520 0 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 480 -30 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 480 30 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 200 110 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 120 -120 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 280 -120 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=VSS}
T {double-tail latch: the input stage discharges di_p and di_n, the latch below runs on its own tail} -300 -340 0 0 0.2 0.2 {}
T {so its regeneration does not wait for the input pair, which is weak at 0.7 V common mode at ss_cold} -300 -320 0 0 0.2 0.2 {}
T {dummy: channel while CK is low, none while high,} -260 60 0 0 0.15 0.15 {}
T {so each input loads the fold the same before and after a decision} -260 80 0 0 0.15 0.15 {}
T {small input pair for the fold's power} 140 20 0 0 0.15 0.15 {}
T {narrow tail slows di at high common mode,} 220 140 0 0 0.15 0.15 {}
T {so the latch is on before di has fallen} 220 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MPI W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 780 -120 780 -60 {}
N 780 -60 780 0 {}
N 720 -60 780 -60 {}
C {lab_pin.sym} 720 -60 0 0 {name=l23 lab=CK}
N 820 -90 820 -60 {}
N 820 -60 820 -30 {}
N 820 -60 900 -60 {}
C {lab_pin.sym} 900 -60 0 1 {name=l24 lab=ck_b}
C {lab_pin.sym} 820 -150 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VSS}
T {fast fall, turns the latch on early} 860 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 420 0 1 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 1 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 540 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 540 0 1 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=ck_b}
N 320 330 320 360 {}
N 220 390 220 360 {}
N 220 360 320 360 {}
N 320 360 380 360 {}
N 380 360 380 390 {}
N 220 450 220 480 {}
N 220 480 220 510 {}
N 380 450 380 480 {}
N 380 480 380 510 {}
N 80 510 80 480 {}
N 80 480 220 480 {}
N 520 510 520 480 {}
N 520 480 380 480 {}
C {lab_pin.sym} 80 480 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 520 480 0 1 {name=l32 lab=out_n}
N 80 570 80 600 {}
N 80 600 220 600 {}
N 220 600 220 570 {}
N 220 570 220 600 {}
N 220 600 380 600 {}
N 380 600 380 570 {}
N 380 600 520 600 {}
N 520 600 520 570 {}
C {lab_pin.sym} 300 600 0 1 {name=l33 lab=VSS}
N 220 600 300 600 {}
C {lab_pin.sym} 180 420 0 0 {name=l34 lab=out_n}
C {lab_pin.sym} 180 540 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 420 420 0 1 {name=l36 lab=out_p}
C {lab_pin.sym} 420 540 0 1 {name=l37 lab=out_p}
C {lab_pin.sym} 40 540 0 0 {name=l38 lab=di_p}
C {lab_pin.sym} 560 540 0 1 {name=l39 lab=di_n}
C {lab_pin.sym} 320 300 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 220 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 420 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 220 540 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 380 540 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 80 540 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 520 540 0 0 {name=l46 lab=VSS}
T {latch tail} 360 290 0 0 0.15 0.15 {}
T {hold both outputs low until di falls} -100 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP10 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP11 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l47 lab=VDD}
N 820 330 820 370 {}
N 820 430 820 480 {}
N 820 480 820 510 {}
N 820 480 980 480 {}
N 980 480 980 510 {}
N 980 480 1060 480 {}
C {lab_pin.sym} 1060 480 0 1 {name=l48 lab=Q}
N 820 570 980 570 {}
C {lab_pin.sym} 980 570 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=out_n}
C {lab_pin.sym} 780 540 0 0 {name=l51 lab=out_n}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=q_b}
C {lab_pin.sym} 940 540 0 0 {name=l53 lab=q_b}
C {lab_pin.sym} 820 300 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 820 540 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 980 540 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP12 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP13 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 540 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l58 lab=VDD}
N 1220 330 1220 370 {}
N 1220 430 1220 480 {}
N 1220 480 1220 510 {}
N 1220 480 1380 480 {}
N 1380 480 1380 510 {}
N 1380 480 1460 480 {}
C {lab_pin.sym} 1460 480 0 1 {name=l59 lab=q_b}
N 1220 570 1380 570 {}
C {lab_pin.sym} 1380 570 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=out_p}
C {lab_pin.sym} 1180 540 0 0 {name=l62 lab=out_p}
C {lab_pin.sym} 1180 400 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 1340 540 0 0 {name=l64 lab=Q}
C {lab_pin.sym} 1220 300 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 540 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1380 540 0 1 {name=l68 lab=VSS}
T {NOR latch. out_p sets Q and out_n clears it, each output driving one NOR input} 800 240 0 0 0.15 0.15 {}
C {ipin.sym} -500 200 0 0 {name=p69 lab=CK}
C {ipin.sym} -500 240 0 0 {name=p70 lab=INP}
C {ipin.sym} -500 280 0 0 {name=p71 lab=INN}
C {opin.sym} -500 320 0 0 {name=p72 lab=Q}
C {iopin.sym} -500 360 0 0 {name=p73 lab=VDD}
C {iopin.sym} -500 400 0 0 {name=p74 lab=VSS}
