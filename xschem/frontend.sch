v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IB_FE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB_FE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {diode for the bias cell sink} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=IB_FE}
C {lab_pin.sym} 440 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=qbias}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {1:1 copy for the quench diode} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MN1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=qbias}
C {lab_pin.sym} 860 -30 0 1 {name=l10 lab=qbias}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {thick diode matches the quench} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MN2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=qbias}
C {lab_pin.sym} 1280 -30 0 1 {name=l14 lab=ANODE}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {2 uA quench, far below the latch current} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=IB_FE}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=sbias}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {1:1 copy for the delay sink} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l21 lab=sbias}
C {lab_pin.sym} 440 170 0 1 {name=l22 lab=sbias}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=VSS}
T {diode for the delay sink} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 200 0 0 {name=MN4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l25 lab=ANODE}
C {lab_pin.sym} 860 170 0 1 {name=l26 lab=sense}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=VSS}
T {thick gate takes the anode, wide for speed} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=MP4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l29 lab=IB_FE}
C {lab_pin.sym} 1280 170 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1280 230 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 1280 200 0 1 {name=l32 lab=VDD}
T {pull-up of 2x bias current} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=sense}
C {lab_pin.sym} 20 370 0 1 {name=l34 lab=fired}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {high trip, releases mask late} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MP5 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 400 0 0 {name=l37 lab=sense}
C {lab_pin.sym} 440 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 440 430 0 1 {name=l39 lab=fired}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=VDD}
T {high trip, releases mask late} 480 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 400 0 0 {name=l41 lab=fired}
C {lab_pin.sym} 860 370 0 1 {name=l42 lab=fired_b}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=VSS}
T {drives the delay switches} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 400 0 0 {name=l45 lab=fired}
C {lab_pin.sym} 1280 370 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1280 430 0 1 {name=l47 lab=fired_b}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=VDD}
T {drives the delay switches} 1320 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=sense}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=DET}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {low trip against mask release} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l53 lab=mask}
C {lab_pin.sym} 440 570 0 1 {name=l54 lab=DET}
C {lab_pin.sym} 440 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l56 lab=VSS}
T {mask pull-down} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MP7 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l57 lab=sense}
C {lab_pin.sym} 860 570 0 1 {name=l58 lab=det_x}
C {lab_pin.sym} 860 630 0 1 {name=l59 lab=DET}
C {lab_pin.sym} 860 600 0 1 {name=l60 lab=VDD}
T {fast rise, switching side at output} 900 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MP8 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l61 lab=mask}
C {lab_pin.sym} 1280 570 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1280 630 0 1 {name=l63 lab=det_x}
C {lab_pin.sym} 1280 600 0 1 {name=l64 lab=VDD}
T {series mask device} 1320 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l65 lab=mask}
C {lab_pin.sym} 20 770 0 1 {name=l66 lab=mask_b}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=mask_x}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {minimum, latch only} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 800 0 0 {name=l69 lab=fired}
C {lab_pin.sym} 440 770 0 1 {name=l70 lab=mask_x}
C {lab_pin.sym} 440 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 440 800 0 1 {name=l72 lab=VSS}
T {minimum, latch only} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 800 0 0 {name=l73 lab=HOLD}
C {lab_pin.sym} 860 770 0 1 {name=l74 lab=mask_b}
C {lab_pin.sym} 860 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 860 800 0 1 {name=l76 lab=VSS}
T {minimum, latch only} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 800 0 0 {name=MP9 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 800 0 0 {name=l77 lab=mask}
C {lab_pin.sym} 1280 770 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1280 830 0 1 {name=l79 lab=mask_y}
C {lab_pin.sym} 1280 800 0 1 {name=l80 lab=VDD}
T {minimum, latch only} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=fired}
C {lab_pin.sym} 20 970 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=mask_y}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VDD}
T {minimum, latch only} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1000 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l85 lab=HOLD}
C {lab_pin.sym} 440 970 0 1 {name=l86 lab=mask_y}
C {lab_pin.sym} 440 1030 0 1 {name=l87 lab=mask_b}
C {lab_pin.sym} 440 1000 0 1 {name=l88 lab=VDD}
T {minimum, latch only} 480 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1000 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l89 lab=mask_b}
C {lab_pin.sym} 860 970 0 1 {name=l90 lab=mask}
C {lab_pin.sym} 860 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 860 1000 0 1 {name=l92 lab=VSS}
T {minimum, latch only} 900 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1000 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 0 {name=l93 lab=mask_b}
C {lab_pin.sym} 1280 970 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1280 1030 0 1 {name=l95 lab=mask}
C {lab_pin.sym} 1280 1000 0 1 {name=l96 lab=VDD}
T {minimum, latch only} 1320 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP13 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=IB_FE}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=delay_p}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
T {2 uA sets the hold-off} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l101 lab=fired_b}
C {lab_pin.sym} 440 1170 0 1 {name=l102 lab=delay_p}
C {lab_pin.sym} 440 1230 0 1 {name=l103 lab=delay}
C {lab_pin.sym} 440 1200 0 1 {name=l104 lab=VDD}
T {switch only} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l105 lab=fired_b}
C {lab_pin.sym} 860 1170 0 1 {name=l106 lab=delay}
C {lab_pin.sym} 860 1230 0 1 {name=l107 lab=delay_n}
C {lab_pin.sym} 860 1200 0 1 {name=l108 lab=VSS}
T {switch only} 900 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MN13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 0 {name=l109 lab=sbias}
C {lab_pin.sym} 1280 1170 0 1 {name=l110 lab=delay_n}
C {lab_pin.sym} 1280 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l112 lab=VSS}
T {8 uA ends the recharge pulse} 1320 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l113 lab=delay}
C {lab_pin.sym} 0 1430 0 1 {name=l114 lab=VSS}
T {about 5 ns of hold-off at 2 uA} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1400 0 0 {name=l115 lab=delay}
C {lab_pin.sym} 440 1370 0 1 {name=l116 lab=delay_b}
C {lab_pin.sym} 440 1430 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 440 1400 0 1 {name=l118 lab=VSS}
T {slow ramp, keep it small} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1400 0 0 {name=l119 lab=delay}
C {lab_pin.sym} 860 1370 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 860 1430 0 1 {name=l121 lab=delay_b}
C {lab_pin.sym} 860 1400 0 1 {name=l122 lab=VDD}
T {slow ramp, keep it small} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MN17 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1400 0 0 {name=l123 lab=delay_b}
C {lab_pin.sym} 1280 1370 0 1 {name=l124 lab=recharge}
C {lab_pin.sym} 1280 1430 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1280 1400 0 1 {name=l126 lab=VSS}
T {drives the recharge gate} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l127 lab=HOLD}
C {lab_pin.sym} 20 1570 0 1 {name=l128 lab=recharge}
C {lab_pin.sym} 20 1630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l130 lab=VSS}
T {drives the recharge gate} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MP17 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1600 0 0 {name=l131 lab=delay_b}
C {lab_pin.sym} 440 1570 0 1 {name=l132 lab=rch_x}
C {lab_pin.sym} 440 1630 0 1 {name=l133 lab=recharge}
C {lab_pin.sym} 440 1600 0 1 {name=l134 lab=VDD}
T {drives the recharge gate} 480 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=MP18 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1600 0 0 {name=l135 lab=HOLD}
C {lab_pin.sym} 860 1570 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 860 1630 0 1 {name=l137 lab=rch_x}
C {lab_pin.sym} 860 1600 0 1 {name=l138 lab=VDD}
T {drives the recharge gate} 900 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1600 0 0 {name=MN19 W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 1600 0 0 {name=l139 lab=recharge}
C {lab_pin.sym} 1280 1570 0 1 {name=l140 lab=ANODE}
C {lab_pin.sym} 1280 1630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l142 lab=VSS}
T {pulls 0.2 pF down 3 V in 1 ns} 1320 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN26 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l143 lab=recharge}
C {lab_pin.sym} 20 1770 0 1 {name=l144 lab=recharge_b}
C {lab_pin.sym} 20 1830 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l146 lab=VSS}
T {minimum, boost switch only} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1800 0 0 {name=MP26 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1800 0 0 {name=l147 lab=recharge}
C {lab_pin.sym} 440 1770 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 440 1830 0 1 {name=l149 lab=recharge_b}
C {lab_pin.sym} 440 1800 0 1 {name=l150 lab=VDD}
T {minimum, boost switch only} 480 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=MP24 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1800 0 0 {name=l151 lab=IB_FE}
C {lab_pin.sym} 860 1770 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 860 1830 0 1 {name=l153 lab=boost_x}
C {lab_pin.sym} 860 1800 0 1 {name=l154 lab=VDD}
T {8x bias, sense back within 1 ns} 900 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1800 0 0 {name=MP25 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 1800 0 0 {name=l155 lab=recharge_b}
C {lab_pin.sym} 1280 1770 0 1 {name=l156 lab=boost_x}
C {lab_pin.sym} 1280 1830 0 1 {name=l157 lab=sense}
C {lab_pin.sym} 1280 1800 0 1 {name=l158 lab=VDD}
T {switch only} 1320 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MN20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l159 lab=HOLD}
C {lab_pin.sym} 20 1970 0 1 {name=l160 lab=hold_b}
C {lab_pin.sym} 20 2030 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l162 lab=VSS}
T {level shifter input} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=MP20 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2000 0 0 {name=l163 lab=HOLD}
C {lab_pin.sym} 440 1970 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 440 2030 0 1 {name=l165 lab=hold_b}
C {lab_pin.sym} 440 2000 0 1 {name=l166 lab=VDD}
T {level shifter input} 480 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2000 0 0 {name=MN21 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2000 0 0 {name=l167 lab=HOLD}
C {lab_pin.sym} 860 1970 0 1 {name=l168 lab=shift_a}
C {lab_pin.sym} 860 2030 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 860 2000 0 1 {name=l170 lab=VSS}
T {beats the pull-up at 1.62 V} 900 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2000 0 0 {name=MN22 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1240 2000 0 0 {name=l171 lab=hold_b}
C {lab_pin.sym} 1280 1970 0 1 {name=l172 lab=shift_b}
C {lab_pin.sym} 1280 2030 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1280 2000 0 1 {name=l174 lab=VSS}
T {beats the pull-up at 1.62 V} 1320 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=MP21 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l175 lab=shift_b}
C {lab_pin.sym} 20 2170 0 1 {name=l176 lab=VDD_FE}
C {lab_pin.sym} 20 2230 0 1 {name=l177 lab=shift_a}
C {lab_pin.sym} 20 2200 0 1 {name=l178 lab=VDD_FE}
T {weak cross-coupled load} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2200 0 0 {name=MP22 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 2200 0 0 {name=l179 lab=shift_a}
C {lab_pin.sym} 440 2170 0 1 {name=l180 lab=VDD_FE}
C {lab_pin.sym} 440 2230 0 1 {name=l181 lab=shift_b}
C {lab_pin.sym} 440 2200 0 1 {name=l182 lab=VDD_FE}
T {weak cross-coupled load} 480 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2200 0 0 {name=MP23 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2200 0 0 {name=l183 lab=shift_a}
C {lab_pin.sym} 860 2170 0 1 {name=l184 lab=VDD_FE}
C {lab_pin.sym} 860 2230 0 1 {name=l185 lab=ANODE}
C {lab_pin.sym} 860 2200 0 1 {name=l186 lab=VDD_FE}
T {lifts the anode to VDD_FE} 900 2240 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ANODE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=HOLD}
C {opin.sym} -400 80 0 0 {name=p3 lab=DET}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IB_FE}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD_FE}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
