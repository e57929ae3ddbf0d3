v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pb1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {replica of up switch, always on} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPB2 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=pb1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IB_CP}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=pb2}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {up mirror reference, 10 uA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPB3 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=pb2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vcasp}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=IB_CP}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {cascode, like the output} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPB4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=pb4}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {replica of up switch, always on} 1300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPB5 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=pb4}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=IB_CP}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=pb5}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {copies 10 uA into the NMOS side} 1720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPB6 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=pb5}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=vcasp}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {cascode, like the output} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNB1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vcasn}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=nb1}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {cascode, like the output} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MNB2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 lab=nb1}
C {lab_pin.sym} 400 220 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 440 250 0 1 {name=l31 lab=nb2}
C {lab_pin.sym} 440 220 0 1 {name=l32 lab=VSS}
T {down mirror reference, 10 uA} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MNB3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l33 lab=nb2}
C {lab_pin.sym} 820 220 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 860 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 860 220 0 1 {name=l36 lab=VSS}
T {replica of down switch, always on} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MPB7 W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 220 0 0 {name=l38 lab=IB_CP}
C {lab_pin.sym} 1280 250 0 1 {name=l39 lab=vcasn}
C {lab_pin.sym} 1280 220 0 1 {name=l40 lab=VDD}
T {cascode bias current} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=MNB4 W=0.5 L=2.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l41 lab=vcasn}
C {lab_pin.sym} 1660 220 0 0 {name=l42 lab=vcasn}
C {lab_pin.sym} 1700 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1700 220 0 1 {name=l44 lab=VSS}
T {one tenth aspect, wide-swing cascode bias} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MNB5 W=0.5 L=2.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 lab=vcasp}
C {lab_pin.sym} 2080 220 0 0 {name=l46 lab=vcasn}
C {lab_pin.sym} 2120 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l48 lab=VSS}
T {copy of the diode above, no bias loop} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPB8 W=1.4 L=1 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=vcasp}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=vcasp}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VDD}
T {one fifth aspect, wide-swing cascode bias} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l54 lab=decb}
C {lab_pin.sym} 440 470 0 1 {name=l55 lab=sp}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=VDD}
T {source switch, keeps charge off VCN} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 820 440 0 0 {name=l58 lab=DEC}
C {lab_pin.sym} 860 470 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=VDD}
T {half-size dummy cancels switch charge} 880 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 440 0 0 {name=MPO W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 1240 440 0 0 {name=l62 lab=IB_CP}
C {lab_pin.sym} 1280 470 0 1 {name=l63 lab=cp1}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=VDD}
T {up source, 10 uA, small to keep its tail short} 1300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MPC W=2.5 L=0.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l65 lab=cp1}
C {lab_pin.sym} 1660 440 0 0 {name=l66 lab=vcasp}
C {lab_pin.sym} 1700 470 0 1 {name=l67 lab=VCN}
C {lab_pin.sym} 1700 440 0 1 {name=l68 lab=VDD}
T {cascode, flat over the VCN window} 1720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MNC W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l69 lab=VCN}
C {lab_pin.sym} 2080 440 0 0 {name=l70 lab=vcasn}
C {lab_pin.sym} 2120 470 0 1 {name=l71 lab=cn1}
C {lab_pin.sym} 2120 440 0 1 {name=l72 lab=VSS}
T {cascode, flat over the VCN window} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=cn1}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
T {down sink, 10 uA, small to keep its tail short} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MND W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 400 660 0 0 {name=l78 lab=incb}
C {lab_pin.sym} 440 690 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 440 660 0 1 {name=l80 lab=VSS}
T {half-size dummy cancels switch charge} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MNS W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 820 660 0 0 {name=l82 lab=incd}
C {lab_pin.sym} 860 690 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 860 660 0 1 {name=l84 lab=VSS}
T {source switch, keeps charge off VCN} 880 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MNK W=1 L=0.8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 1240 660 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1280 690 0 1 {name=l87 lab=sn}
C {lab_pin.sym} 1280 660 0 1 {name=l88 lab=VSS}
T {gate capacitor, evens the two turn-off tails} 1300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MPI1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1660 660 0 0 {name=l90 lab=INC}
C {lab_pin.sym} 1700 690 0 1 {name=l91 lab=incb}
C {lab_pin.sym} 1700 660 0 1 {name=l92 lab=VDD}
T {switch driver} 1720 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MNI1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=incb}
C {lab_pin.sym} 2080 660 0 0 {name=l94 lab=INC}
C {lab_pin.sym} 2120 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 660 0 1 {name=l96 lab=VSS}
T {switch driver} 2140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPI2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=incb}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=incd}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=VDD}
T {switch driver} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MNI2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l101 lab=incd}
C {lab_pin.sym} 400 880 0 0 {name=l102 lab=incb}
C {lab_pin.sym} 440 910 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 440 880 0 1 {name=l104 lab=VSS}
T {switch driver} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 880 0 0 {name=l106 lab=DEC}
C {lab_pin.sym} 860 910 0 1 {name=l107 lab=decb}
C {lab_pin.sym} 860 880 0 1 {name=l108 lab=VDD}
T {switch driver} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MND1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l109 lab=decb}
C {lab_pin.sym} 1240 880 0 0 {name=l110 lab=DEC}
C {lab_pin.sym} 1280 910 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1280 880 0 1 {name=l112 lab=VSS}
T {switch driver} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=MPR1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1660 880 0 0 {name=l114 lab=DLL_RST}
C {lab_pin.sym} 1700 910 0 1 {name=l115 lab=rstb}
C {lab_pin.sym} 1700 880 0 1 {name=l116 lab=VDD}
T {reset driver} 1720 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=MNR1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 850 0 1 {name=l117 lab=rstb}
C {lab_pin.sym} 2080 880 0 0 {name=l118 lab=DLL_RST}
C {lab_pin.sym} 2120 910 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 880 0 1 {name=l120 lab=VSS}
T {reset driver} 2140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPR W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=rstb}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=VCN}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=VDD}
T {pulls 2 pF to VDD within ns} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l125 lab=VCN}
C {lab_pin.sym} 420 1130 0 1 {name=l126 lab=VSS}
T {control capacitor, loop gain 0.2 at tt} 460 1140 0 0 0.2 0.2 {}
C {ipin.sym} -600 -200 0 0 {name=q1 lab=INC}
C {ipin.sym} -600 -160 0 0 {name=q2 lab=DEC}
C {iopin.sym} -600 -120 0 0 {name=q3 lab=VCN}
C {iopin.sym} -600 -80 0 0 {name=q4 lab=IB_CP}
C {ipin.sym} -600 -40 0 0 {name=q5 lab=DLL_RST}
C {iopin.sym} -600 0 0 0 {name=q6 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=q7 lab=VSS}
