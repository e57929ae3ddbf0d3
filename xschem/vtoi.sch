v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -560 0 0 {name=p1 lab=VCN}
C {opin.sym} -560 -530 0 0 {name=p2 lab=VBN}
C {opin.sym} -560 -500 0 0 {name=p3 lab=VBP}
C {opin.sym} -560 -470 0 0 {name=p4 lab=VBN_B}
C {opin.sym} -560 -440 0 0 {name=p5 lab=VBP_B}
C {iopin.sym} -560 -410 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 -380 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP0 W=6.5 L=0.5 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {master diode, one p unit} 70 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MV W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {wide lvt, near weak inversion, keeps VCN mid-rail} 70 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 120 0 0 {name=R1 L=29 model=res_high_po_1p41 spiceprefix=X mult=1}
T {7.6 k, 0.28 V at lock for 15 ps/mV at most} 50 128 0 0 0.25 0.25 {}
N 20 -230 20 -290 {}
N 20 -200 50 -200 {}
N 50 -200 50 -250 {}
N 50 -250 20 -250 {}
C {lab_pin.sym} 20 -290 0 1 {name=l8 sig_type=std_logic lab=VDD}
N -20 -200 -40 -200 {}
N -40 -200 -40 -120 {}
N -40 -120 20 -120 {}
N 20 -170 20 -30 {}
N -20 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l9 sig_type=std_logic lab=VCN}
N 20 30 20 90 {}
N 20 0 60 0 {}
N 60 0 60 200 {}
N 60 200 20 200 {}
N 20 150 20 200 {}
N 20 200 20 220 {}
C {lab_pin.sym} 20 220 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 120 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -40 -120 -40 -330 {}
N -40 -330 1040 -330 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPN W=6.5 L=0.5 nf=1 mult=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two copies of MP0 for the VBN pole} 370 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND W=2 L=0.5 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VBN diode, two n units} 370 -8 0 0 0.25 0.25 {}
N 320 -230 320 -290 {}
N 320 -200 350 -200 {}
N 350 -200 350 -250 {}
N 350 -250 320 -250 {}
C {lab_pin.sym} 320 -290 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 320 30 320 70 {}
N 320 0 350 0 {}
N 350 0 350 50 {}
N 350 50 320 50 {}
C {lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 280 -200 260 -200 {}
N 260 -200 260 -330 {}
N 320 -170 320 -30 {}
N 280 0 260 0 {}
N 260 0 260 -100 {}
N 260 -100 320 -100 {}
C {lab_pin.sym} 260 -100 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPD W=6.5 L=0.5 nf=1 mult=4 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {VBP diode, four p units for the VBP pole} 670 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNP W=2 L=0.5 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of MND, four units} 670 -8 0 0 0.25 0.25 {}
N 620 -230 620 -290 {}
N 620 -200 650 -200 {}
N 650 -200 650 -250 {}
N 650 -250 620 -250 {}
C {lab_pin.sym} 620 -290 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 620 30 620 70 {}
N 620 0 650 0 {}
N 650 0 650 50 {}
N 650 50 620 50 {}
C {lab_pin.sym} 620 70 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 620 -170 620 -30 {}
N 580 -200 560 -200 {}
N 560 -200 560 -120 {}
N 560 -120 620 -120 {}
C {lab_pin.sym} 560 -120 0 0 {name=l17 sig_type=std_logic lab=VBP}
N 580 0 560 0 {}
N 560 0 560 40 {}
N 560 40 260 40 {}
N 260 40 260 0 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MPB W=6.5 L=0.5 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {bank copy of MP0} 1070 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNBD W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {VBN_B diode, as MND} 1070 -8 0 0 0.25 0.25 {}
N 1020 -230 1020 -290 {}
N 1020 -200 1050 -200 {}
N 1050 -200 1050 -250 {}
N 1050 -250 1020 -250 {}
C {lab_pin.sym} 1020 -290 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1020 30 1020 70 {}
N 1020 0 1050 0 {}
N 1050 0 1050 50 {}
N 1050 50 1020 50 {}
C {lab_pin.sym} 1020 70 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 980 -200 960 -200 {}
N 960 -200 960 -330 {}
N 1020 -170 1020 -30 {}
N 980 0 960 0 {}
N 960 0 960 -100 {}
N 960 -100 1020 -100 {}
C {lab_pin.sym} 960 -100 0 0 {name=l20 sig_type=std_logic lab=VBN_B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=MPBD W=6.5 L=0.5 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {VBP_B diode, one p unit} 1370 -208 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNBC W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of MNBD} 1370 -8 0 0 0.25 0.25 {}
N 1320 -230 1320 -290 {}
N 1320 -200 1350 -200 {}
N 1350 -200 1350 -250 {}
N 1350 -250 1320 -250 {}
C {lab_pin.sym} 1320 -290 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1320 30 1320 70 {}
N 1320 0 1350 0 {}
N 1350 0 1350 50 {}
N 1350 50 1320 50 {}
C {lab_pin.sym} 1320 70 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1320 -170 1320 -30 {}
N 1280 -200 1260 -200 {}
N 1260 -200 1260 -120 {}
N 1260 -120 1320 -120 {}
C {lab_pin.sym} 1260 -120 0 0 {name=l23 sig_type=std_logic lab=VBP_B}
N 1280 0 1260 0 {}
N 1260 0 1260 40 {}
N 1260 40 960 40 {}
N 960 40 960 0 {}
T {The line and the bank copies take the same path at the same current density,} -560 -660 0 0 0.3 0.3 {}
T {so VBN_B and VBP_B equal VBN and VBP at every corner.} -560 -630 0 0 0.3 0.3 {}
