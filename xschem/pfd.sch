v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -760 0 0 {name=p1 lab=P0}
C {ipin.sym} -700 -730 0 0 {name=p2 lab=P16}
C {opin.sym} -700 -700 0 0 {name=p3 lab=INC}
C {opin.sym} -700 -670 0 0 {name=p4 lab=DEC}
C {ipin.sym} -700 -640 0 0 {name=p5 lab=DLL_RST}
C {iopin.sym} -700 -610 0 0 {name=p6 lab=VDD}
C {iopin.sym} -700 -580 0 0 {name=p7 lab=VSS}
T {Input buffers: the first inverter is a tap_buffer input, so every tap sees one.} -700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=MPI0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as tap_buffer} -530 -408 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MNI0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 -430 -580 -460 {}
C {lab_pin.sym} -580 -460 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -580 -370 -580 -330 {}
C {lab_pin.sym} -580 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -580 -270 -580 -240 {}
C {lab_pin.sym} -580 -240 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -620 -400 -640 -400 {}
N -640 -400 -640 -300 {}
N -640 -300 -620 -300 {}
N -680 -350 -640 -350 {}
C {lab_pin.sym} -680 -350 0 0 {name=l12 sig_type=std_logic lab=P0}
N -580 -350 -520 -350 {}
C {lab_pin.sym} -520 -350 0 1 {name=l13 sig_type=std_logic lab=refb}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPB0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MNB0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 -430 -280 -460 {}
C {lab_pin.sym} -280 -460 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l15 sig_type=std_logic lab=VDD}
N -280 -370 -280 -330 {}
C {lab_pin.sym} -280 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
N -280 -270 -280 -240 {}
C {lab_pin.sym} -280 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
N -320 -400 -340 -400 {}
N -340 -400 -340 -300 {}
N -340 -300 -320 -300 {}
N -380 -350 -340 -350 {}
C {lab_pin.sym} -380 -350 0 0 {name=l18 sig_type=std_logic lab=refb}
N -280 -350 -220 -350 {}
C {lab_pin.sym} -220 -350 0 1 {name=l19 sig_type=std_logic lab=refd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MPI16 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as tap_buffer} -530 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MNI16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 -130 -580 -160 {}
C {lab_pin.sym} -580 -160 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
N -580 -70 -580 -30 {}
C {lab_pin.sym} -580 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
N -580 30 -580 60 {}
C {lab_pin.sym} -580 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
N -620 -100 -640 -100 {}
N -640 -100 -640 0 {}
N -640 0 -620 0 {}
N -680 -50 -640 -50 {}
C {lab_pin.sym} -680 -50 0 0 {name=l24 sig_type=std_logic lab=P16}
N -580 -50 -520 -50 {}
C {lab_pin.sym} -520 -50 0 1 {name=l25 sig_type=std_logic lab=fbb}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=MPB16 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNB16 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 -130 -280 -160 {}
C {lab_pin.sym} -280 -160 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -100 0 1 {name=l27 sig_type=std_logic lab=VDD}
N -280 -70 -280 -30 {}
C {lab_pin.sym} -280 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
N -280 30 -280 60 {}
C {lab_pin.sym} -280 60 0 1 {name=l29 sig_type=std_logic lab=VSS}
N -320 -100 -340 -100 {}
N -340 -100 -340 0 {}
N -340 0 -320 0 {}
N -380 -50 -340 -50 {}
C {lab_pin.sym} -380 -50 0 0 {name=l30 sig_type=std_logic lab=fbb}
N -280 -50 -220 -50 {}
C {lab_pin.sym} -220 -50 0 1 {name=l31 sig_type=std_logic lab=fbd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dummy, matches the arming load on fbd} 70 -408 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNX W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -400 -40 -400 {}
N -40 -400 -40 -280 {}
N -40 -280 -20 -280 {}
N -80 -340 -40 -340 {}
C {lab_pin.sym} -80 -340 0 0 {name=l32 sig_type=std_logic lab=refd}
N 20 -430 20 -460 {}
N 20 -460 60 -460 {}
N 60 -460 60 -370 {}
N 60 -370 20 -370 {}
N 20 -400 60 -400 {}
C {lab_pin.sym} 60 -460 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 20 -310 20 -330 {}
N 20 -330 60 -330 {}
N 60 -330 60 -230 {}
N 60 -230 20 -230 {}
N 20 -230 20 -250 {}
N 20 -280 60 -280 {}
C {lab_pin.sym} 60 -230 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {INC side, held until the first P16 edge arms it} 400 -480 0 0 0.3 0.3 {}
N 420 -460 420 -430 {}
C {lab_pin.sym} 420 -460 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPU1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, series of three} 470 -408 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 -400 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 380 -400 360 -400 {}
C {lab_pin.sym} 360 -400 0 0 {name=l37 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPU2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -370 420 -330 {}
C {lab_pin.sym} 420 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 380 -300 360 -300 {}
C {lab_pin.sym} 360 -300 0 0 {name=l39 sig_type=std_logic lab=idle}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPU3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -270 420 -230 {}
C {lab_pin.sym} 420 -200 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 380 -200 360 -200 {}
C {lab_pin.sym} 360 -200 0 0 {name=l41 sig_type=std_logic lab=refd}
C {lab_pin.sym} 460 -150 0 1 {name=l42 sig_type=std_logic lab=upa}
N 420 -150 460 -150 {}
N 420 -170 420 -140 {}
C {lab_pin.sym} 420 -140 0 1 {name=l43 sig_type=std_logic lab=upa}
N 670 -460 670 -430 {}
C {lab_pin.sym} 670 -460 0 1 {name=l44 sig_type=std_logic lab=upa}
C {sky130_fd_pr/nfet_01v8.sym} 650 -400 0 0 {name=MNU1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast reset of upa} 720 -408 0 0 0.25 0.25 {}
C {lab_pin.sym} 670 -400 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 630 -400 610 -400 {}
C {lab_pin.sym} 610 -400 0 0 {name=l46 sig_type=std_logic lab=rst}
N 670 -370 670 -340 {}
C {lab_pin.sym} 670 -340 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 670 -210 670 -180 {}
C {lab_pin.sym} 670 -210 0 1 {name=l48 sig_type=std_logic lab=upa}
C {sky130_fd_pr/nfet_01v8.sym} 650 -150 0 0 {name=MNU2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {held low until armed} 720 -158 0 0 0.25 0.25 {}
C {lab_pin.sym} 670 -150 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 630 -150 610 -150 {}
C {lab_pin.sym} 610 -150 0 0 {name=l50 sig_type=std_logic lab=idle}
N 670 -120 670 -90 {}
C {lab_pin.sym} 670 -90 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 920 -460 920 -430 {}
C {lab_pin.sym} 920 -460 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPU4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores upb on reset} 970 -408 0 0 0.25 0.25 {}
C {lab_pin.sym} 920 -400 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l54 sig_type=std_logic lab=upa}
C {lab_pin.sym} 960 -350 0 1 {name=l55 sig_type=std_logic lab=upb}
N 920 -350 960 -350 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MNU3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {evaluates on the edge} 970 -308 0 0 0.25 0.25 {}
N 920 -370 920 -330 {}
C {lab_pin.sym} 920 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 880 -300 860 -300 {}
C {lab_pin.sym} 860 -300 0 0 {name=l57 sig_type=std_logic lab=refd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNU4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -270 920 -230 {}
C {lab_pin.sym} 920 -200 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 880 -200 860 -200 {}
C {lab_pin.sym} 860 -200 0 0 {name=l59 sig_type=std_logic lab=upa}
N 920 -170 920 -140 {}
C {lab_pin.sym} 920 -140 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {DEC side, live from the release of DLL_RST} 400 20 0 0 0.3 0.3 {}
N 420 40 420 70 {}
C {lab_pin.sym} 420 40 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, series of three} 470 92 0 0 0.25 0.25 {}
C {lab_pin.sym} 420 100 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 380 100 360 100 {}
C {lab_pin.sym} 360 100 0 0 {name=l63 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 130 420 170 {}
C {lab_pin.sym} 420 200 0 1 {name=l64 sig_type=std_logic lab=VDD}
N 380 200 360 200 {}
C {lab_pin.sym} 360 200 0 0 {name=l65 sig_type=std_logic lab=DLL_RST}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPD3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 230 420 270 {}
C {lab_pin.sym} 420 300 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 380 300 360 300 {}
C {lab_pin.sym} 360 300 0 0 {name=l67 sig_type=std_logic lab=fbd}
N 420 330 420 360 {}
C {lab_pin.sym} 420 360 0 1 {name=l68 sig_type=std_logic lab=dna}
N 670 40 670 70 {}
C {lab_pin.sym} 670 40 0 1 {name=l69 sig_type=std_logic lab=dna}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=MND1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fast reset of dna} 720 92 0 0 0.25 0.25 {}
C {lab_pin.sym} 670 100 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 630 100 610 100 {}
C {lab_pin.sym} 610 100 0 0 {name=l71 sig_type=std_logic lab=rst}
N 670 130 670 160 {}
C {lab_pin.sym} 670 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 670 290 670 320 {}
C {lab_pin.sym} 670 290 0 1 {name=l73 sig_type=std_logic lab=dna}
C {sky130_fd_pr/nfet_01v8.sym} 650 350 0 0 {name=MND2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {held low in reset} 720 342 0 0 0.25 0.25 {}
C {lab_pin.sym} 670 350 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 630 350 610 350 {}
C {lab_pin.sym} 610 350 0 0 {name=l75 sig_type=std_logic lab=DLL_RST}
N 670 380 670 410 {}
C {lab_pin.sym} 670 410 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 920 40 920 70 {}
C {lab_pin.sym} 920 40 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPD4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores dnb on reset} 970 92 0 0 0.25 0.25 {}
C {lab_pin.sym} 920 100 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 880 100 860 100 {}
C {lab_pin.sym} 860 100 0 0 {name=l79 sig_type=std_logic lab=dna}
C {lab_pin.sym} 960 150 0 1 {name=l80 sig_type=std_logic lab=dnb}
N 920 150 960 150 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MND3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {evaluates on the edge} 970 192 0 0 0.25 0.25 {}
N 920 130 920 170 {}
C {lab_pin.sym} 920 200 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 880 200 860 200 {}
C {lab_pin.sym} 860 200 0 0 {name=l82 sig_type=std_logic lab=fbd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MND4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 230 920 270 {}
C {lab_pin.sym} 920 300 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 880 300 860 300 {}
C {lab_pin.sym} 860 300 0 0 {name=l84 sig_type=std_logic lab=dna}
N 920 330 920 360 {}
C {lab_pin.sym} 920 360 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {Reset, NOR of upb and dnb} 1300 -480 0 0 0.3 0.3 {}
N 1320 -460 1320 -430 {}
C {lab_pin.sym} 1320 -460 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPN1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up, short reset} 1370 -408 0 0 0.25 0.25 {}
C {lab_pin.sym} 1320 -400 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 1280 -400 1260 -400 {}
C {lab_pin.sym} 1260 -400 0 0 {name=l88 sig_type=std_logic lab=upb}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPN2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 -370 1320 -330 {}
C {lab_pin.sym} 1320 -300 0 1 {name=l89 sig_type=std_logic lab=VDD}
N 1280 -300 1260 -300 {}
C {lab_pin.sym} 1260 -300 0 0 {name=l90 sig_type=std_logic lab=dnb}
N 1320 -270 1320 -240 {}
C {lab_pin.sym} 1320 -240 0 1 {name=l91 sig_type=std_logic lab=rst}
N 1570 -460 1570 -430 {}
C {lab_pin.sym} 1570 -460 0 1 {name=l92 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -400 0 0 {name=MNN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {light load on rst} 1620 -408 0 0 0.25 0.25 {}
C {lab_pin.sym} 1570 -400 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 1530 -400 1510 -400 {}
C {lab_pin.sym} 1510 -400 0 0 {name=l94 sig_type=std_logic lab=upb}
N 1570 -370 1570 -340 {}
C {lab_pin.sym} 1570 -340 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 1570 -210 1570 -180 {}
C {lab_pin.sym} 1570 -210 0 1 {name=l96 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -150 0 0 {name=MNN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -150 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1530 -150 1510 -150 {}
C {lab_pin.sym} 1510 -150 0 0 {name=l98 sig_type=std_logic lab=dnb}
N 1570 -120 1570 -90 {}
C {lab_pin.sym} 1570 -90 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {Arming, set by the first P16 edge after DLL_RST} 1300 20 0 0 0.3 0.3 {}
N 1320 40 1320 70 {}
C {lab_pin.sym} 1320 40 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPA1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, loads fbd lightly} 1370 92 0 0 0.25 0.25 {}
C {lab_pin.sym} 1320 100 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 1280 100 1260 100 {}
C {lab_pin.sym} 1260 100 0 0 {name=l102 sig_type=std_logic lab=fbd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPA2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1320 130 1320 170 {}
C {lab_pin.sym} 1320 200 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 1280 200 1260 200 {}
C {lab_pin.sym} 1260 200 0 0 {name=l104 sig_type=std_logic lab=DLL_RST}
N 1320 230 1320 260 {}
C {lab_pin.sym} 1320 260 0 1 {name=l105 sig_type=std_logic lab=pre}
N 1570 40 1570 70 {}
C {lab_pin.sym} 1570 40 0 1 {name=l106 sig_type=std_logic lab=pre}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears pre in reset} 1620 92 0 0 0.25 0.25 {}
C {lab_pin.sym} 1570 100 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 1530 100 1510 100 {}
C {lab_pin.sym} 1510 100 0 0 {name=l108 sig_type=std_logic lab=DLL_RST}
N 1570 130 1570 160 {}
C {lab_pin.sym} 1570 160 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 1820 40 1820 70 {}
C {lab_pin.sym} 1820 40 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPA3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 100 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 1780 100 1760 100 {}
C {lab_pin.sym} 1760 100 0 0 {name=l112 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1860 150 0 1 {name=l113 sig_type=std_logic lab=idle}
N 1820 150 1860 150 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNA2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, loads fbd lightly} 1870 192 0 0 0.25 0.25 {}
N 1820 130 1820 170 {}
C {lab_pin.sym} 1820 200 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 1780 200 1760 200 {}
C {lab_pin.sym} 1760 200 0 0 {name=l115 sig_type=std_logic lab=fbd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNA3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 230 1820 270 {}
C {lab_pin.sym} 1820 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 1780 300 1760 300 {}
C {lab_pin.sym} 1760 300 0 0 {name=l117 sig_type=std_logic lab=pre}
N 1820 330 1820 360 {}
C {lab_pin.sym} 1820 360 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 2120 40 2120 70 {}
C {lab_pin.sym} 2120 40 0 1 {name=l119 sig_type=std_logic lab=idle}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNA4 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper, holds idle low} 2170 92 0 0 0.25 0.25 {}
C {lab_pin.sym} 2120 100 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 2080 100 2060 100 {}
C {lab_pin.sym} 2060 100 0 0 {name=l121 sig_type=std_logic lab=armed}
N 2120 130 2120 160 {}
C {lab_pin.sym} 2120 160 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2120 270 2120 240 {}
C {lab_pin.sym} 2120 240 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 300 0 1 {name=l124 sig_type=std_logic lab=VDD}
N 2120 330 2120 370 {}
C {lab_pin.sym} 2120 400 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 2120 430 2120 460 {}
C {lab_pin.sym} 2120 460 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 2080 300 2060 300 {}
N 2060 300 2060 400 {}
N 2060 400 2080 400 {}
N 2020 350 2060 350 {}
C {lab_pin.sym} 2020 350 0 0 {name=l127 sig_type=std_logic lab=idle}
N 2120 350 2180 350 {}
C {lab_pin.sym} 2180 350 0 1 {name=l128 sig_type=std_logic lab=armed}
C {sky130_fd_pr/pfet_01v8.sym} 1300 450 0 0 {name=MPOU W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the pump switch drivers} 1370 442 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MNOU W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1320 420 1320 390 {}
C {lab_pin.sym} 1320 390 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 450 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 1320 480 1320 520 {}
C {lab_pin.sym} 1320 550 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 1320 580 1320 610 {}
C {lab_pin.sym} 1320 610 0 1 {name=l132 sig_type=std_logic lab=VSS}
N 1280 450 1260 450 {}
N 1260 450 1260 550 {}
N 1260 550 1280 550 {}
N 1220 500 1260 500 {}
C {lab_pin.sym} 1220 500 0 0 {name=l133 sig_type=std_logic lab=upb}
N 1320 500 1380 500 {}
C {lab_pin.sym} 1380 500 0 1 {name=l134 sig_type=std_logic lab=INC}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MPOD W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MNOD W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 420 1620 390 {}
C {lab_pin.sym} 1620 390 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 450 0 1 {name=l136 sig_type=std_logic lab=VDD}
N 1620 480 1620 520 {}
C {lab_pin.sym} 1620 550 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 1620 580 1620 610 {}
C {lab_pin.sym} 1620 610 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 1580 450 1560 450 {}
N 1560 450 1560 550 {}
N 1560 550 1580 550 {}
N 1520 500 1560 500 {}
C {lab_pin.sym} 1520 500 0 0 {name=l139 sig_type=std_logic lab=dnb}
N 1620 500 1680 500 {}
C {lab_pin.sym} 1680 500 0 1 {name=l140 sig_type=std_logic lab=DEC}
