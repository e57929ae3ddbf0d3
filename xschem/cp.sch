v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -1160 0 0 {name=p1 lab=INC}
C {ipin.sym} -1100 -1130 0 0 {name=p2 lab=DEC}
C {iopin.sym} -1100 -1100 0 0 {name=p3 lab=VCN}
C {iopin.sym} -1100 -1070 0 0 {name=p4 lab=IB_CP}
C {ipin.sym} -1100 -1040 0 0 {name=p5 lab=DLL_RST}
C {iopin.sym} -1100 -1010 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1100 -980 0 0 {name=p7 lab=VSS}
T {Bias mirrors from IB_CP, 10 uA at tt, self-biased cascodes} -900 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -900 0 0 {name=MPB W=24 L=2 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -780 -930 -780 -950 {}
C {lab_pin.sym} -780 -950 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -900 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -820 -900 -840 -900 {}
C {lab_pin.sym} -840 -900 0 0 {name=l3 sig_type=std_logic lab=vbp}
N -780 -870 -780 -830 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -800 0 0 {name=MPBC W=24 L=0.5 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -820 -800 -840 -800 {}
C {lab_pin.sym} -840 -800 0 0 {name=l5 sig_type=std_logic lab=IB_CP}
N -780 -770 -780 -730 {}
C {lab_pin.sym} -780 -750 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/res_high_po_0p35.sym} -780 -700 0 0 {name=RB L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -800 -700 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -780 -670 -780 -640 {}
C {lab_pin.sym} -780 -640 0 1 {name=l8 sig_type=std_logic lab=IB_CP}
T {lvt: vbp sits 0.8 V below VDD at ss_cold, so the bias} -740 -918 0 0 0.25 0.25 {}
T {output keeps its headroom early in the supply ramp} -740 -893 0 0 0.25 0.25 {}
T {cascode, gate at the foot of RB} -740 -808 0 0 0.25 0.25 {}
T {0.22 to 0.27 V across RB leaves 0.3 to 0.4 V across MPB and} -740 -708 0 0 0.25 0.25 {}
T {its copies; the cascode gate needs no other branch, so there} -740 -683 0 0 0.25 0.25 {}
T {is no start-up state without current} -740 -658 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -900 0 0 {name=MPC W=24 L=2 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -280 -930 -280 -950 {}
C {lab_pin.sym} -280 -950 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
N -320 -900 -340 -900 {}
C {lab_pin.sym} -340 -900 0 0 {name=l11 sig_type=std_logic lab=vbp}
N -280 -870 -280 -830 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -800 0 0 {name=MPCC W=24 L=0.5 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -320 -800 -340 -800 {}
C {lab_pin.sym} -340 -800 0 0 {name=l13 sig_type=std_logic lab=IB_CP}
T {copy of MPB for the n side} -240 -908 0 0 0.25 0.25 {}
N -280 -770 -280 -680 {}
C {lab_pin.sym} -280 -720 0 1 {name=l14 sig_type=std_logic lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} -300 -650 0 0 {name=MNBC W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -650 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -320 -650 -340 -650 {}
C {lab_pin.sym} -340 -650 0 0 {name=l16 sig_type=std_logic lab=vcnc}
N -280 -620 -280 -580 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -550 0 0 {name=MNB W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -550 0 1 {name=l17 sig_type=std_logic lab=VSS}
N -320 -550 -340 -550 {}
C {lab_pin.sym} -340 -550 0 0 {name=l18 sig_type=std_logic lab=vbnc}
N -280 -520 -280 -500 {}
C {lab_pin.sym} -280 -500 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {n reference, diode taken above its cascode} -240 -658 0 0 0.25 0.25 {}
T {L = 2 for match} -240 -558 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=MPN W=24 L=2 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -930 220 -950 {}
C {lab_pin.sym} 220 -950 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -900 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 180 -900 160 -900 {}
C {lab_pin.sym} 160 -900 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 220 -870 220 -680 {}
C {lab_pin.sym} 220 -760 0 1 {name=l23 sig_type=std_logic lab=vcnc}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 0 0 {name=MNCB W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -650 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 180 -650 160 -650 {}
N 160 -650 160 -720 {}
N 160 -720 220 -720 {}
N 220 -620 220 -600 {}
C {lab_pin.sym} 220 -600 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {10 uA copy of MPB} 260 -908 0 0 0.25 0.25 {}
T {W/L an eighth of MNS, for the n cascode gates} 260 -658 0 0 0.25 0.25 {}
T {Steered up source and down sink} 100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -350 0 0 {name=MPS W=24 L=2 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -380 320 -400 {}
C {lab_pin.sym} 320 -400 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -350 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 280 -350 260 -350 {}
C {lab_pin.sym} 260 -350 0 0 {name=l28 sig_type=std_logic lab=vbp}
N 320 -320 320 -280 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -250 0 0 {name=MPSC W=24 L=0.5 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -250 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 280 -250 260 -250 {}
C {lab_pin.sym} 260 -250 0 0 {name=l30 sig_type=std_logic lab=IB_CP}
T {up source, copy of MPB} 360 -358 0 0 0.25 0.25 {}
T {cascode: up and down within 1.3% over the VCN window,} 360 -258 0 0 0.25 0.25 {}
T {and the large source drain kept off the switches} 360 -233 0 0 0.25 0.25 {}
N 320 -220 320 -150 {}
N 220 -150 460 -150 {}
C {lab_pin.sym} 320 -150 0 1 {name=l31 sig_type=std_logic lab=sp}
N 220 -150 220 -110 {}
N 460 -150 460 -110 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 180 -80 160 -80 {}
C {lab_pin.sym} 160 -80 0 0 {name=l33 sig_type=std_logic lab=incb}
C {sky130_fd_pr/pfet_01v8.sym} 440 -80 0 0 {name=MPUX W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -80 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 420 -80 400 -80 {}
C {lab_pin.sym} 400 -80 0 0 {name=l35 sig_type=std_logic lab=inct}
T {small, for little channel charge} 500 -88 0 0 0.25 0.25 {}
N 220 -50 220 70 {}
N 460 -50 460 70 {}
N 220 10 120 10 {}
C {lab_pin.sym} 120 10 0 0 {name=l36 sig_type=std_logic lab=VCN}
N 460 10 560 10 {}
C {lab_pin.sym} 560 10 0 1 {name=l37 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNDN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 180 100 160 100 {}
C {lab_pin.sym} 160 100 0 0 {name=l39 sig_type=std_logic lab=dect}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MNDX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 420 100 400 100 {}
C {lab_pin.sym} 400 100 0 0 {name=l41 sig_type=std_logic lab=decb}
N 220 130 220 170 {}
N 460 130 460 170 {}
N 220 170 460 170 {}
C {lab_pin.sym} 320 170 0 1 {name=l42 sig_type=std_logic lab=sn}
N 320 170 320 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MNSC W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 280 250 260 250 {}
C {lab_pin.sym} 260 250 0 0 {name=l44 sig_type=std_logic lab=vcnc}
N 320 280 320 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MNS W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 280 350 260 350 {}
C {lab_pin.sym} 260 350 0 0 {name=l46 sig_type=std_logic lab=vbnc}
N 320 380 320 400 {}
C {lab_pin.sym} 320 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {cascode, as MPSC} 360 242 0 0 0.25 0.25 {}
T {down sink, copy of MNB} 360 342 0 0 0.25 0.25 {}
T {Replica amplifier, two stages, holds vrep at VCN} 900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -340 0 0 {name=MA3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load} 1070 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -340 0 0 {name=MA4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -370 1020 -400 {}
C {lab_pin.sym} 1020 -400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -340 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1320 -370 1320 -400 {}
C {lab_pin.sym} 1320 -400 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -340 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 980 -340 960 -340 {}
N 960 -340 960 -280 {}
N 960 -280 1020 -280 {}
N 1280 -340 1240 -340 {}
N 1240 -340 1240 -380 {}
N 1240 -380 960 -380 {}
N 960 -380 960 -340 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, vrep} 1070 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, VCN, tracks the vtoi device} 1370 -208 0 0 0.25 0.25 {}
N 1020 -310 1020 -230 {}
N 1320 -310 1320 -230 {}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 980 -200 960 -200 {}
C {lab_pin.sym} 960 -200 0 0 {name=l54 sig_type=std_logic lab=vrep}
N 1280 -200 1260 -200 {}
C {lab_pin.sym} 1260 -200 0 0 {name=l55 sig_type=std_logic lab=VCN}
N 1020 -170 1020 -140 {}
N 1020 -140 1320 -140 {}
N 1320 -140 1320 -170 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -60 0 0 {name=MAT W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 10 uA, copy of MNB} 1220 -68 0 0 0.25 0.25 {}
N 1170 -90 1170 -140 {}
N 1130 -60 1110 -60 {}
C {lab_pin.sym} 1110 -60 0 0 {name=l56 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1170 -60 0 1 {name=l57 sig_type=std_logic lab=VSS}
N 1170 -30 1170 0 {}
C {lab_pin.sym} 1170 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1320 -280 1460 -280 {}
C {lab_pin.sym} 1400 -280 0 1 {name=l59 sig_type=std_logic lab=amp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -340 0 0 {name=MA5 W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {second stage, density of MA3} 1570 -348 0 0 0.25 0.25 {}
N 1520 -370 1520 -400 {}
C {lab_pin.sym} 1520 -400 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -340 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 1480 -340 1460 -340 {}
N 1460 -340 1460 -280 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=MA6 W=8 L=2 nf=1 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA, covers a lone up or down pulse} 1570 -168 0 0 0.25 0.25 {}
N 1520 -310 1520 -190 {}
N 1480 -160 1460 -160 {}
C {lab_pin.sym} 1460 -160 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1520 -160 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 1520 -130 1520 -100 {}
C {lab_pin.sym} 1520 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 1520 -250 1700 -250 {}
C {lab_pin.sym} 1700 -250 0 1 {name=l65 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -420 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {Miller capacitor} 1630 -412 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -330 0 0 {name=RZ L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
T {nulling resistor, about 1/gm of MA5} 1630 -322 0 0 0.25 0.25 {}
N 1600 -450 1600 -470 {}
N 1600 -470 1460 -470 {}
N 1460 -470 1460 -340 {}
N 1600 -390 1600 -360 {}
N 1600 -300 1600 -250 {}
C {lab_pin.sym} 1580 -330 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {Switch drivers. Each switch gate is driven alone, for fast edges. The switch to VCN turns on} -900 520 0 0 0.3 0.3 {}
T {one stage before the idle switch turns off, on both sides, and turns off first, so each side} -900 550 0 0 0.3 0.3 {}
T {hands its current over on the same sequence and its charge ends with its own switch edge} -900 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 680 0 0 {name=MPI1 W=3.5 L=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 780 0 0 {name=MNI1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -780 650 -780 630 {}
C {lab_pin.sym} -780 630 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 680 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 780 0 1 {name=l69 sig_type=std_logic lab=VSS}
N -780 810 -780 830 {}
C {lab_pin.sym} -780 830 0 1 {name=l70 sig_type=std_logic lab=VSS}
N -780 710 -780 750 {}
N -820 680 -840 680 {}
N -840 680 -840 780 {}
N -840 780 -820 780 {}
N -880 730 -840 730 {}
C {lab_pin.sym} -880 730 0 0 {name=l71 sig_type=std_logic lab=INC}
N -780 730 -720 730 {}
C {lab_pin.sym} -720 730 0 1 {name=l72 sig_type=std_logic lab=incb}
T {threshold trims the up charge} -700 722 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 960 0 0 {name=MPI2A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 1060 0 0 {name=MNI2A W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -780 930 -780 910 {}
C {lab_pin.sym} -780 910 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 960 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 1060 0 1 {name=l75 sig_type=std_logic lab=VSS}
N -780 1090 -780 1110 {}
C {lab_pin.sym} -780 1110 0 1 {name=l76 sig_type=std_logic lab=VSS}
N -780 990 -780 1030 {}
N -820 960 -840 960 {}
N -840 960 -840 1060 {}
N -840 1060 -820 1060 {}
N -880 1010 -840 1010 {}
C {lab_pin.sym} -880 1010 0 0 {name=l77 sig_type=std_logic lab=INC}
N -780 1010 -720 1010 {}
C {lab_pin.sym} -720 1010 0 1 {name=l78 sig_type=std_logic lab=incn}
C {sky130_fd_pr/pfet_01v8.sym} -400 960 0 0 {name=MPI2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 1060 0 0 {name=MNI2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 930 -380 910 {}
C {lab_pin.sym} -380 910 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 960 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 1060 0 1 {name=l81 sig_type=std_logic lab=VSS}
N -380 1090 -380 1110 {}
C {lab_pin.sym} -380 1110 0 1 {name=l82 sig_type=std_logic lab=VSS}
N -380 990 -380 1030 {}
N -420 960 -440 960 {}
N -440 960 -440 1060 {}
N -440 1060 -420 1060 {}
N -480 1010 -440 1010 {}
C {lab_pin.sym} -480 1010 0 0 {name=l83 sig_type=std_logic lab=incn}
N -380 1010 -320 1010 {}
C {lab_pin.sym} -320 1010 0 1 {name=l84 sig_type=std_logic lab=inct}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=MPI3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 780 0 0 {name=MNI3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 650 120 630 {}
C {lab_pin.sym} 120 630 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 680 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 780 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 120 810 120 830 {}
C {lab_pin.sym} 120 830 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 120 710 120 750 {}
N 80 680 60 680 {}
N 60 680 60 780 {}
N 60 780 80 780 {}
N 20 730 60 730 {}
C {lab_pin.sym} 20 730 0 0 {name=l89 sig_type=std_logic lab=DEC}
N 120 730 180 730 {}
C {lab_pin.sym} 180 730 0 1 {name=l90 sig_type=std_logic lab=decn}
C {sky130_fd_pr/pfet_01v8.sym} 500 680 0 0 {name=MPI4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 780 0 0 {name=MNI4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 650 520 630 {}
C {lab_pin.sym} 520 630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 680 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 780 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 520 810 520 830 {}
C {lab_pin.sym} 520 830 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 520 710 520 750 {}
N 480 680 460 680 {}
N 460 680 460 780 {}
N 460 780 480 780 {}
N 420 730 460 730 {}
C {lab_pin.sym} 420 730 0 0 {name=l95 sig_type=std_logic lab=decn}
N 520 730 580 730 {}
C {lab_pin.sym} 580 730 0 1 {name=l96 sig_type=std_logic lab=dect}
C {sky130_fd_pr/pfet_01v8.sym} 500 960 0 0 {name=MPI5A W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=MNI5A W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 520 930 520 910 {}
C {lab_pin.sym} 520 910 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 960 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1060 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 520 1090 520 1110 {}
C {lab_pin.sym} 520 1110 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 520 990 520 1030 {}
N 480 960 460 960 {}
N 460 960 460 1060 {}
N 460 1060 480 1060 {}
N 420 1010 460 1010 {}
C {lab_pin.sym} 420 1010 0 0 {name=l101 sig_type=std_logic lab=decn}
N 520 1010 580 1010 {}
C {lab_pin.sym} 580 1010 0 1 {name=l102 sig_type=std_logic lab=decd}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPI5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 1060 0 0 {name=MNI5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 930 920 910 {}
C {lab_pin.sym} 920 910 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 960 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1060 0 1 {name=l105 sig_type=std_logic lab=VSS}
N 920 1090 920 1110 {}
C {lab_pin.sym} 920 1110 0 1 {name=l106 sig_type=std_logic lab=VSS}
N 920 990 920 1030 {}
N 880 960 860 960 {}
N 860 960 860 1060 {}
N 860 1060 880 1060 {}
N 820 1010 860 1010 {}
C {lab_pin.sym} 820 1010 0 0 {name=l107 sig_type=std_logic lab=decd}
N 920 1010 980 1010 {}
C {lab_pin.sym} 980 1010 0 1 {name=l108 sig_type=std_logic lab=decb}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=MPD3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=MND3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 930 120 910 {}
C {lab_pin.sym} 120 910 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 960 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1060 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 120 1090 120 1110 {}
C {lab_pin.sym} 120 1110 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 120 990 120 1030 {}
N 80 960 60 960 {}
N 60 960 60 1060 {}
N 60 1060 80 1060 {}
N 20 1010 60 1010 {}
C {lab_pin.sym} 20 1010 0 0 {name=l113 sig_type=std_logic lab=DEC}
N 120 1010 180 1010 {}
C {lab_pin.sym} 180 1010 0 1 {name=l114 sig_type=std_logic lab=decx}
T {dummy: DEC carries the load of INC} 200 1002 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 680 0 0 {name=MPI6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 780 0 0 {name=MNI6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 650 1420 630 {}
C {lab_pin.sym} 1420 630 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 680 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 780 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 1420 810 1420 830 {}
C {lab_pin.sym} 1420 830 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 1420 710 1420 750 {}
N 1380 680 1360 680 {}
N 1360 680 1360 780 {}
N 1360 780 1380 780 {}
N 1320 730 1360 730 {}
C {lab_pin.sym} 1320 730 0 0 {name=l119 sig_type=std_logic lab=DLL_RST}
N 1420 730 1480 730 {}
C {lab_pin.sym} 1480 730 0 1 {name=l120 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/pfet_01v8.sym} 1800 680 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 650 1820 630 {}
C {lab_pin.sym} 1820 630 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 680 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 1780 680 1760 680 {}
C {lab_pin.sym} 1760 680 0 0 {name=l123 sig_type=std_logic lab=rstb}
N 1820 710 1820 740 {}
C {lab_pin.sym} 1820 740 0 1 {name=l124 sig_type=std_logic lab=VCN}
T {pulls VCN to VDD in reset} 1860 672 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {control capacitor: loop gain 0.07 a cycle at tt and ss_cold} 2230 708 0 0 0.25 0.25 {}
N 2200 670 2200 640 {}
C {lab_pin.sym} 2200 640 0 1 {name=l125 sig_type=std_logic lab=VCN}
N 2200 730 2200 760 {}
C {lab_pin.sym} 2200 760 0 1 {name=l126 sig_type=std_logic lab=VSS}
