v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -860 0 0 {name=p1 lab=INC}
C {ipin.sym} -800 -830 0 0 {name=p2 lab=DEC}
C {iopin.sym} -800 -800 0 0 {name=p3 lab=VCN}
C {iopin.sym} -800 -770 0 0 {name=p4 lab=IB_CP}
C {ipin.sym} -800 -740 0 0 {name=p5 lab=DLL_RST}
C {iopin.sym} -800 -710 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -680 0 0 {name=p7 lab=VSS}
T {Bias from IB_CP, 10 uA at tt} -800 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -480 0 0 {name=MPB W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {IB_CP diode} -630 -488 0 0 0.25 0.25 {}
N -680 -510 -680 -540 {}
C {lab_pin.sym} -680 -540 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 -480 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -720 -480 -740 -480 {}
N -740 -480 -740 -420 {}
N -740 -420 -680 -420 {}
N -680 -450 -680 -380 {}
C {lab_pin.sym} -680 -380 0 1 {name=l10 sig_type=std_logic lab=IB_CP}
N -380 -540 -380 -510 {}
C {lab_pin.sym} -380 -540 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -400 -480 0 0 {name=MPC W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy to the n side} -330 -488 0 0 0.25 0.25 {}
C {lab_pin.sym} -380 -480 0 1 {name=l12 sig_type=std_logic lab=VDD}
N -420 -480 -440 -480 {}
C {lab_pin.sym} -440 -480 0 0 {name=l13 sig_type=std_logic lab=IB_CP}
C {lab_pin.sym} -340 -430 0 1 {name=l14 sig_type=std_logic lab=vbnc}
N -380 -430 -340 -430 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -380 0 0 {name=MNB W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n diode} -330 -388 0 0 0.25 0.25 {}
N -380 -450 -380 -410 {}
C {lab_pin.sym} -380 -380 0 1 {name=l15 sig_type=std_logic lab=VSS}
N -420 -380 -440 -380 {}
C {lab_pin.sym} -440 -380 0 0 {name=l16 sig_type=std_logic lab=vbnc}
N -380 -350 -380 -320 {}
C {lab_pin.sym} -380 -320 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {Steered up source and down sink} 300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=MPS W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {up source, copy of MPB} 470 -488 0 0 0.25 0.25 {}
N 420 -510 420 -540 {}
C {lab_pin.sym} 420 -540 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -480 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 380 -480 360 -480 {}
C {lab_pin.sym} 360 -480 0 0 {name=l20 sig_type=std_logic lab=IB_CP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -330 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -330 0 0 {name=MPUX W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {idle path into vrep} 610 -338 0 0 0.25 0.25 {}
N 420 -450 420 -400 {}
N 420 -400 320 -400 {}
N 320 -400 320 -360 {}
N 420 -400 560 -400 {}
N 560 -400 560 -360 {}
C {lab_pin.sym} 420 -400 0 1 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 -330 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -330 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 280 -330 240 -330 {}
C {lab_pin.sym} 240 -330 0 0 {name=l24 sig_type=std_logic lab=incb}
N 520 -330 480 -330 {}
C {lab_pin.sym} 480 -330 0 0 {name=l25 sig_type=std_logic lab=inct}
C {sky130_fd_pr/nfet_01v8.sym} 300 -130 0 0 {name=MNDN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -130 0 0 {name=MNDX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {idle path from vrep} 610 -138 0 0 0.25 0.25 {}
N 320 -300 320 -160 {}
N 560 -300 560 -160 {}
N 320 -230 200 -230 {}
C {lab_pin.sym} 200 -230 0 0 {name=l26 sig_type=std_logic lab=VCN}
N 560 -230 680 -230 {}
C {lab_pin.sym} 680 -230 0 1 {name=l27 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 320 -130 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -130 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 280 -130 240 -130 {}
C {lab_pin.sym} 240 -130 0 0 {name=l30 sig_type=std_logic lab=dect}
N 520 -130 480 -130 {}
C {lab_pin.sym} 480 -130 0 0 {name=l31 sig_type=std_logic lab=decb}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MNS W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {down sink, copy of MNB} 470 12 0 0 0.25 0.25 {}
N 320 -100 320 -60 {}
N 320 -60 420 -60 {}
N 420 -60 420 -10 {}
N 560 -100 560 -60 {}
N 560 -60 420 -60 {}
C {lab_pin.sym} 420 -60 0 1 {name=l32 sig_type=std_logic lab=sn}
N 380 20 360 20 {}
C {lab_pin.sym} 360 20 0 0 {name=l33 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 20 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 420 50 420 80 {}
C {lab_pin.sym} 420 80 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {Replica amplifier, two stages, holds vrep at VCN} 900 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -480 0 0 {name=MA3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load} 1070 -488 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -480 0 0 {name=MA4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 -510 1020 -540 {}
C {lab_pin.sym} 1020 -540 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -480 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1320 -510 1320 -540 {}
C {lab_pin.sym} 1320 -540 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -480 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 980 -480 960 -480 {}
N 960 -480 960 -420 {}
N 960 -420 1020 -420 {}
N 1280 -480 1240 -480 {}
N 1240 -480 1240 -520 {}
N 1240 -520 960 -520 {}
N 960 -520 960 -480 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -340 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, vrep} 1070 -348 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -340 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input, VCN, tracks the vtoi device} 1370 -348 0 0 0.25 0.25 {}
N 1020 -450 1020 -370 {}
N 1320 -450 1320 -370 {}
C {lab_pin.sym} 1020 -340 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -340 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 980 -340 960 -340 {}
C {lab_pin.sym} 960 -340 0 0 {name=l42 sig_type=std_logic lab=vrep}
N 1280 -340 1260 -340 {}
C {lab_pin.sym} 1260 -340 0 0 {name=l43 sig_type=std_logic lab=VCN}
N 1020 -310 1020 -280 {}
N 1020 -280 1320 -280 {}
N 1320 -280 1320 -310 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -200 0 0 {name=MAT W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 10 uA} 1220 -208 0 0 0.25 0.25 {}
N 1170 -230 1170 -280 {}
N 1130 -200 1110 -200 {}
C {lab_pin.sym} 1110 -200 0 0 {name=l44 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1170 -200 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 1170 -170 1170 -140 {}
C {lab_pin.sym} 1170 -140 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 1320 -420 1460 -420 {}
C {lab_pin.sym} 1400 -420 0 1 {name=l47 sig_type=std_logic lab=amp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -480 0 0 {name=MA5 W=16 L=1 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {second stage, density of MA3} 1570 -488 0 0 0.25 0.25 {}
N 1520 -510 1520 -540 {}
C {lab_pin.sym} 1520 -540 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -480 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1480 -480 1460 -480 {}
N 1460 -480 1460 -420 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MA6 W=4 L=4 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 uA, covers a lone up or down pulse} 1570 -308 0 0 0.25 0.25 {}
N 1520 -450 1520 -330 {}
N 1480 -300 1460 -300 {}
C {lab_pin.sym} 1460 -300 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1520 -300 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 1520 -270 1520 -240 {}
C {lab_pin.sym} 1520 -240 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1520 -390 1700 -390 {}
C {lab_pin.sym} 1700 -390 0 1 {name=l53 sig_type=std_logic lab=vrep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -560 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {Miller capacitor} 1630 -552 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -470 0 0 {name=RZ L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
T {nulling resistor, about 1/gm of MA5} 1630 -462 0 0 0.25 0.25 {}
N 1600 -590 1600 -610 {}
N 1600 -610 1460 -610 {}
N 1460 -610 1460 -480 {}
N 1600 -530 1600 -500 {}
N 1600 -440 1600 -390 {}
C {lab_pin.sym} 1580 -470 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {Switch drivers: the switch to VCN turns on one inverter before the idle switch turns off,} -800 200 0 0 0.3 0.3 {}
T {on both sides, so the up and down pulses see the same sequence} -800 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 300 0 0 {name=MPI1 W=3.5 L=0.15 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {threshold trims the up charge} -630 292 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 400 0 0 {name=MNI1 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 270 -680 240 {}
C {lab_pin.sym} -680 240 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 300 0 1 {name=l56 sig_type=std_logic lab=VDD}
N -680 330 -680 370 {}
C {lab_pin.sym} -680 400 0 1 {name=l57 sig_type=std_logic lab=VSS}
N -680 430 -680 460 {}
C {lab_pin.sym} -680 460 0 1 {name=l58 sig_type=std_logic lab=VSS}
N -720 300 -740 300 {}
N -740 300 -740 400 {}
N -740 400 -720 400 {}
N -780 350 -740 350 {}
C {lab_pin.sym} -780 350 0 0 {name=l59 sig_type=std_logic lab=INC}
N -680 350 -620 350 {}
C {lab_pin.sym} -620 350 0 1 {name=l60 sig_type=std_logic lab=incb}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=MPI2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MNI2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 270 -380 240 {}
C {lab_pin.sym} -380 240 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 300 0 1 {name=l62 sig_type=std_logic lab=VDD}
N -380 330 -380 370 {}
C {lab_pin.sym} -380 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
N -380 430 -380 460 {}
C {lab_pin.sym} -380 460 0 1 {name=l64 sig_type=std_logic lab=VSS}
N -420 300 -440 300 {}
N -440 300 -440 400 {}
N -440 400 -420 400 {}
N -480 350 -440 350 {}
C {lab_pin.sym} -480 350 0 0 {name=l65 sig_type=std_logic lab=incb}
N -380 350 -320 350 {}
C {lab_pin.sym} -320 350 0 1 {name=l66 sig_type=std_logic lab=inct}
C {sky130_fd_pr/pfet_01v8.sym} -700 600 0 0 {name=MPI3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 700 0 0 {name=MNI3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 570 -680 540 {}
C {lab_pin.sym} -680 540 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -680 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
N -680 630 -680 670 {}
C {lab_pin.sym} -680 700 0 1 {name=l69 sig_type=std_logic lab=VSS}
N -680 730 -680 760 {}
C {lab_pin.sym} -680 760 0 1 {name=l70 sig_type=std_logic lab=VSS}
N -720 600 -740 600 {}
N -740 600 -740 700 {}
N -740 700 -720 700 {}
N -780 650 -740 650 {}
C {lab_pin.sym} -780 650 0 0 {name=l71 sig_type=std_logic lab=DEC}
N -680 650 -620 650 {}
C {lab_pin.sym} -620 650 0 1 {name=l72 sig_type=std_logic lab=decn}
C {sky130_fd_pr/pfet_01v8.sym} -400 600 0 0 {name=MPI4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 700 0 0 {name=MNI4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -380 570 -380 540 {}
C {lab_pin.sym} -380 540 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 600 0 1 {name=l74 sig_type=std_logic lab=VDD}
N -380 630 -380 670 {}
C {lab_pin.sym} -380 700 0 1 {name=l75 sig_type=std_logic lab=VSS}
N -380 730 -380 760 {}
C {lab_pin.sym} -380 760 0 1 {name=l76 sig_type=std_logic lab=VSS}
N -420 600 -440 600 {}
N -440 600 -440 700 {}
N -440 700 -420 700 {}
N -480 650 -440 650 {}
C {lab_pin.sym} -480 650 0 0 {name=l77 sig_type=std_logic lab=decn}
N -380 650 -320 650 {}
C {lab_pin.sym} -320 650 0 1 {name=l78 sig_type=std_logic lab=dect}
C {sky130_fd_pr/pfet_01v8.sym} -100 600 0 0 {name=MPI5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 700 0 0 {name=MNI5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -80 570 -80 540 {}
C {lab_pin.sym} -80 540 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
N -80 630 -80 670 {}
C {lab_pin.sym} -80 700 0 1 {name=l81 sig_type=std_logic lab=VSS}
N -80 730 -80 760 {}
C {lab_pin.sym} -80 760 0 1 {name=l82 sig_type=std_logic lab=VSS}
N -120 600 -140 600 {}
N -140 600 -140 700 {}
N -140 700 -120 700 {}
N -180 650 -140 650 {}
C {lab_pin.sym} -180 650 0 0 {name=l83 sig_type=std_logic lab=dect}
N -80 650 -20 650 {}
C {lab_pin.sym} -20 650 0 1 {name=l84 sig_type=std_logic lab=decb}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPI6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MNI6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 670 720 640 {}
C {lab_pin.sym} 720 640 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 700 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 720 730 720 770 {}
C {lab_pin.sym} 720 800 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 720 830 720 860 {}
C {lab_pin.sym} 720 860 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 680 700 660 700 {}
N 660 700 660 800 {}
N 660 800 680 800 {}
N 620 750 660 750 {}
C {lab_pin.sym} 620 750 0 0 {name=l89 sig_type=std_logic lab=DLL_RST}
N 720 750 780 750 {}
C {lab_pin.sym} 780 750 0 1 {name=l90 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pulls VCN to VDD in reset} 1070 692 0 0 0.25 0.25 {}
N 1020 670 1020 640 {}
C {lab_pin.sym} 1020 640 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 700 0 1 {name=l92 sig_type=std_logic lab=VDD}
N 980 700 960 700 {}
C {lab_pin.sym} 960 700 0 0 {name=l93 sig_type=std_logic lab=rstb}
N 1020 730 1020 800 {}
C {lab_pin.sym} 1020 800 0 1 {name=l94 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 750 0 0 {name=C1 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
T {control capacitor, loop gain 0.15 at tt} 1330 758 0 0 0.25 0.25 {}
N 1300 720 1300 680 {}
C {lab_pin.sym} 1300 680 0 1 {name=l95 sig_type=std_logic lab=VCN}
N 1300 780 1300 820 {}
C {lab_pin.sym} 1300 820 0 1 {name=l96 sig_type=std_logic lab=VSS}
