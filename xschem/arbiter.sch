v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail, evaluates on CK high} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=drain_p}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {input pair, wide for offset} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=drain_n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {input pair, wide for offset} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=out_n}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=drain_p}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {latch, regeneration speed} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=out_p}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=drain_n}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {latch, regeneration speed} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 440 170 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=VDD}
T {latch, regeneration speed} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 860 170 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=VDD}
T {latch, regeneration speed} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 1280 170 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=out_n}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=VDD}
T {reset within the low phase} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 20 370 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {reset within the low phase} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 400 0 0 {name=l37 lab=CK}
C {lab_pin.sym} 440 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=drain_n}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=VDD}
T {clears the input-pair memory} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 400 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 860 370 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=drain_p}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=VDD}
T {clears the input-pair memory} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 400 0 0 {name=l45 lab=out_n}
C {lab_pin.sym} 1280 370 0 1 {name=l46 lab=set}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=VSS}
T {state-independent load on out_n} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=out_n}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=set}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {state-independent load on out_n} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l53 lab=out_p}
C {lab_pin.sym} 440 570 0 1 {name=l54 lab=reset}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=VSS}
T {state-independent load on out_p} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l57 lab=out_p}
C {lab_pin.sym} 860 570 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=reset}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=VDD}
T {state-independent load on out_p} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 1280 570 0 1 {name=l62 lab=Q}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=VSS}
T {minimum, holds the decision} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=q_b}
C {lab_pin.sym} 20 770 0 1 {name=l66 lab=Q}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {minimum, holds the decision} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MP10 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 800 0 0 {name=l69 lab=reset}
C {lab_pin.sym} 440 770 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=nor_x}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=VDD}
T {minimum, holds the decision} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MP11 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 800 0 0 {name=l73 lab=q_b}
C {lab_pin.sym} 860 770 0 1 {name=l74 lab=nor_x}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=Q}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=VDD}
T {minimum, holds the decision} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 800 0 0 {name=l77 lab=set}
C {lab_pin.sym} 1280 770 0 1 {name=l78 lab=q_b}
C {lab_pin.sym} 1280 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 800 0 1 {name=l80 lab=VSS}
T {minimum, holds the decision} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 20 970 0 1 {name=l82 lab=q_b}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {minimum, holds the decision} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MP12 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l85 lab=set}
C {lab_pin.sym} 440 970 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=nor_y}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=VDD}
T {minimum, holds the decision} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MP13 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 860 970 0 1 {name=l90 lab=nor_y}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=q_b}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=VDD}
T {minimum, holds the decision} 900 1040 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INN}
C {opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
