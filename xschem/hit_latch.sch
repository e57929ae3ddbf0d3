v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=DET}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=clock_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {first clock stage, small DET load} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP1 W=1.28 L=0.15 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=DET}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=clock_b}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {first clock stage, small DET load} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=clock_b}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=clock}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {drives four gates} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=clock_b}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=clock}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {drives four gates} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=CLEAR}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=clear_b}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {minimum, clear is slow} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l21 lab=CLEAR}
C {lab_pin.sym} 440 170 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=clear_b}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=VDD}
T {minimum, clear is slow} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l25 lab=clock_b}
C {lab_pin.sym} 860 170 0 1 {name=l26 lab=master_a}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=ARM}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=VSS}
T {input gate} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l29 lab=clock}
C {lab_pin.sym} 1280 170 0 1 {name=l30 lab=ARM}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=master_a}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=VDD}
T {input gate} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=master_a}
C {lab_pin.sym} 20 370 0 1 {name=l34 lab=master_b}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=nand_x}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {minimum storage} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 400 0 0 {name=l37 lab=clear_b}
C {lab_pin.sym} 440 370 0 1 {name=l38 lab=nand_x}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=VSS}
T {minimum storage} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MP5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 400 0 0 {name=l41 lab=master_a}
C {lab_pin.sym} 860 370 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=master_b}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=VDD}
T {minimum storage} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 400 0 0 {name=l45 lab=clear_b}
C {lab_pin.sym} 1280 370 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=master_b}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=VDD}
T {minimum storage} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=master_b}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=master_f}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {feedback and slave drive} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MP7 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l53 lab=master_b}
C {lab_pin.sym} 440 570 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=master_f}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=VDD}
T {feedback and slave drive} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l57 lab=clock}
C {lab_pin.sym} 860 570 0 1 {name=l58 lab=master_a}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=master_f}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=VSS}
T {feedback gate} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MP8 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l61 lab=clock_b}
C {lab_pin.sym} 1280 570 0 1 {name=l62 lab=master_f}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=master_a}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=VDD}
T {feedback gate} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=clock}
C {lab_pin.sym} 20 770 0 1 {name=l66 lab=slave_a}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=master_f}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {input gate, falling side unused} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MP9 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 800 0 0 {name=l69 lab=clock_b}
C {lab_pin.sym} 440 770 0 1 {name=l70 lab=master_f}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=slave_a}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=VDD}
T {input gate on the hit path} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 800 0 0 {name=l73 lab=slave_a}
C {lab_pin.sym} 860 770 0 1 {name=l74 lab=q_b}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=q_x}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=VSS}
T {fast fall on the hit path} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MN11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 800 0 0 {name=l77 lab=clear_b}
C {lab_pin.sym} 1280 770 0 1 {name=l78 lab=q_x}
C {lab_pin.sym} 1280 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 800 0 1 {name=l80 lab=VSS}
T {series clear device} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=slave_a}
C {lab_pin.sym} 20 970 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=q_b}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VDD}
T {minimum, clear side} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l85 lab=clear_b}
C {lab_pin.sym} 440 970 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=q_b}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=VDD}
T {minimum, clear side} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l89 lab=q_b}
C {lab_pin.sym} 860 970 0 1 {name=l90 lab=slave_f}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=VSS}
T {weak feedback} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1000 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 0 {name=l93 lab=q_b}
C {lab_pin.sym} 1280 970 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1280 1030 0 1 {name=l95 lab=slave_f}
C {lab_pin.sym} 1280 1000 0 1 {name=l96 lab=VDD}
T {weak feedback} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=clock_b}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=slave_a}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=slave_f}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {feedback gate} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l101 lab=clock}
C {lab_pin.sym} 440 1170 0 1 {name=l102 lab=slave_f}
C {lab_pin.sym} 440 1230 0 1 {name=l103 lab=slave_a}
C {lab_pin.sym} 440 1200 0 1 {name=l104 lab=VDD}
T {feedback gate} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MN14 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l105 lab=q_b}
C {lab_pin.sym} 860 1170 0 1 {name=l106 lab=tree_a}
C {lab_pin.sym} 860 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l108 lab=VSS}
T {fanout 3.5 a stage} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MP14 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 0 {name=l109 lab=q_b}
C {lab_pin.sym} 1280 1170 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1280 1230 0 1 {name=l111 lab=tree_a}
C {lab_pin.sym} 1280 1200 0 1 {name=l112 lab=VDD}
T {fanout 3.5 a stage} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN15 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l113 lab=tree_a}
C {lab_pin.sym} 20 1370 0 1 {name=l114 lab=tree_b}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=VSS}
T {fanout 3.5 a stage} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MP15 W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1400 0 0 {name=l117 lab=tree_a}
C {lab_pin.sym} 440 1370 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 440 1430 0 1 {name=l119 lab=tree_b}
C {lab_pin.sym} 440 1400 0 1 {name=l120 lab=VDD}
T {fanout 3.5 a stage} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MN16 W=18 L=0.15 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1400 0 0 {name=l121 lab=tree_b}
C {lab_pin.sym} 860 1370 0 1 {name=l122 lab=HIT}
C {lab_pin.sym} 860 1430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 860 1400 0 1 {name=l124 lab=VSS}
T {drives 33 bank inputs and the logic} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1400 0 0 {name=MP16 W=36 L=0.15 nf=1 mult=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1400 0 0 {name=l125 lab=tree_b}
C {lab_pin.sym} 1280 1370 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1280 1430 0 1 {name=l127 lab=HIT}
C {lab_pin.sym} 1280 1400 0 1 {name=l128 lab=VDD}
T {drives 33 bank inputs and the logic} 1320 1440 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=DET}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ARM}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CLEAR}
C {opin.sym} -400 120 0 0 {name=p4 lab=HIT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
