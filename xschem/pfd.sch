v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRI W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=refb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {same gate load as a line stage} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNRI W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=refb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {same gate load as a line stage} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPFI W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=FB}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=fbb}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {same gate load as a line stage} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNFI W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=fbb}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {same gate load as a line stage} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPRD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=refb}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=refd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {sharp edge into the detector} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNRD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=refd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=refb}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {sharp edge into the detector} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPFD W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=fbb}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=fbd}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VDD}
T {sharp edge into the detector} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MNFD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=fbd}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=fbb}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=VSS}
T {sharp edge into the detector} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MPR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=r1}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=VDD}
T {precharge, series of three} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MPR2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=r1}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=idle}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=r2}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=VDD}
T {precharge, series of three} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MPR3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l41 lab=r2}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=refd}
C {lab_pin.sym} 1700 250 0 1 {name=l43 lab=ar}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=VDD}
T {precharge, series of three} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=ar}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=VSS}
T {fast reset of dynamic node} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNR2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=ar}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=idle}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
T {held low until armed} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MPR4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=ar}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=br}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=VDD}
T {restores output node on reset} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MNR3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=br}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=refd}
C {lab_pin.sym} 860 470 0 1 {name=l59 lab=r3}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=VSS}
T {evaluate on the edge} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MNR4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=r3}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=ar}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=VSS}
T {evaluate on the edge} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MPF1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1700 470 0 1 {name=l67 lab=f1}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=VDD}
T {precharge, series of three} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MPF2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=f1}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=DLL_RST}
C {lab_pin.sym} 2120 470 0 1 {name=l71 lab=f2}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=VDD}
T {precharge, series of three} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPF3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=f2}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=fbd}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=af}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VDD}
T {precharge, series of three} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MNF1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=af}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=VSS}
T {fast reset of dynamic node} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MNF2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=af}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=DLL_RST}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=VSS}
T {held low in reset} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MPF4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=af}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=bf}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=VDD}
T {restores output node on reset} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MNF3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=bf}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=fbd}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=f3}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=VSS}
T {evaluate on the edge} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MNF4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=f3}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=af}
C {lab_pin.sym} 2120 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=VSS}
T {evaluate on the edge} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPN1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=br}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=n1}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=VDD}
T {series pull-up, short reset} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MPN2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=n1}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=bf}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=rst}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=VDD}
T {series pull-up, short reset} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MNN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=rst}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=br}
C {lab_pin.sym} 860 910 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=VSS}
T {light load on the reset node} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MNN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l109 lab=rst}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=bf}
C {lab_pin.sym} 1280 910 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=VSS}
T {light load on the reset node} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=MPA1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=fbd}
C {lab_pin.sym} 1700 910 0 1 {name=l115 lab=a1}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=VDD}
T {minimum, loads fbd lightly} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MPA2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=a1}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=DLL_RST}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=aa}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=VDD}
T {minimum} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=aa}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=DLL_RST}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=VSS}
T {minimum} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MPA3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 400 1100 0 0 {name=l126 lab=aa}
C {lab_pin.sym} 440 1130 0 1 {name=l127 lab=idle}
C {lab_pin.sym} 440 1100 0 1 {name=l128 lab=VDD}
T {minimum, beats the keeper} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MNA2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l129 lab=idle}
C {lab_pin.sym} 820 1100 0 0 {name=l130 lab=fbd}
C {lab_pin.sym} 860 1130 0 1 {name=l131 lab=a2}
C {lab_pin.sym} 860 1100 0 1 {name=l132 lab=VSS}
T {minimum, loads fbd lightly} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MNA3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l133 lab=a2}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 lab=aa}
C {lab_pin.sym} 1280 1130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 1100 0 1 {name=l136 lab=VSS}
T {minimum} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MNA4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l137 lab=idle}
C {lab_pin.sym} 1660 1100 0 0 {name=l138 lab=armed}
C {lab_pin.sym} 1700 1130 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1700 1100 0 1 {name=l140 lab=VSS}
T {weak keeper, holds armed state} 1720 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2080 1100 0 0 {name=l142 lab=idle}
C {lab_pin.sym} 2120 1130 0 1 {name=l143 lab=armed}
C {lab_pin.sym} 2120 1100 0 1 {name=l144 lab=VDD}
T {minimum} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=armed}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=idle}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=VSS}
T {minimum} 40 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=MPX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 400 1320 0 0 {name=l150 lab=refd}
C {lab_pin.sym} 440 1350 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 440 1320 0 1 {name=l152 lab=VDD}
T {dummy, matches arming load on fbd} 460 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=MNX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 820 1320 0 0 {name=l154 lab=refd}
C {lab_pin.sym} 860 1350 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 860 1320 0 1 {name=l156 lab=VSS}
T {dummy, matches arming load on fbd} 880 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1320 0 0 {name=MPOR W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1240 1320 0 0 {name=l158 lab=br}
C {lab_pin.sym} 1280 1350 0 1 {name=l159 lab=DEC}
C {lab_pin.sym} 1280 1320 0 1 {name=l160 lab=VDD}
T {light load on the output node} 1300 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=MNOR W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l161 lab=DEC}
C {lab_pin.sym} 1660 1320 0 0 {name=l162 lab=br}
C {lab_pin.sym} 1700 1350 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1700 1320 0 1 {name=l164 lab=VSS}
T {light load on the output node} 1720 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MPOF W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 2080 1320 0 0 {name=l166 lab=bf}
C {lab_pin.sym} 2120 1350 0 1 {name=l167 lab=INC}
C {lab_pin.sym} 2120 1320 0 1 {name=l168 lab=VDD}
T {light load on the output node} 2140 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNOF W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=INC}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=bf}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=VSS}
T {light load on the output node} 40 1580 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=q1 lab=REF}
C {ipin.sym} -600 -160 0 0 {name=q2 lab=FB}
C {opin.sym} -600 -120 0 0 {name=q3 lab=INC}
C {opin.sym} -600 -80 0 0 {name=q4 lab=DEC}
C {ipin.sym} -600 -40 0 0 {name=q5 lab=DLL_RST}
C {iopin.sym} -600 0 0 0 {name=q6 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=q7 lab=VSS}
