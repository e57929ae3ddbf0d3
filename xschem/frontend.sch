v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the bias cell sink, wide
for the sink's headroom at ss, -20 C, 1.54 V} 75 -215 0 0 0.2 0.2 {}
T {1:1 copy for the quench diode} 375 -215 0 0 0.2 0.2 {}
T {thick diode matches the quench} 265 -55 0 1 0.2 0.2 {}
T {2 uA quench, far below
the latch current} 560 -55 0 0 0.2 0.2 {}
T {1:1 copy for the delay sink} 825 -215 0 0 0.2 0.2 {}
T {diode for the delay sink} 850 -15 0 0 0.2 0.2 {}
T {pull-up of 2x bias current} 1175 -215 0 0 0.2 0.2 {}
T {thick gate takes the anode,
wide for speed} 1200 -55 0 0 0.2 0.2 {}
T {high trip,
releases mask late} 1795 -155 0 0 0.2 0.2 {}
T {drives the
delay switches} 2095 -155 0 0 0.2 0.2 {}
T {8x bias, sense back within 1 ns} 2525 -215 0 0 0.2 0.2 {}
T {switch only} 2525 -125 0 0 0.2 0.2 {}
T {series mask device} 175 245 0 0 0.2 0.2 {}
T {fast rise, switching
side at output} 175 335 0 0 0.2 0.2 {}
T {MN7: low trip against mask release
MN8: mask pull-down} 335 455 0 0 0.2 0.2 {}
T {MN9 to MN12, MP9 to MP12:
minimum, latch only} 1045 290 0 0 0.2 0.2 {}
T {2 uA sets the hold-off} 1275 235 0 0 0.2 0.2 {}
T {MP14, MN14: switch only} 1275 325 0 0 0.2 0.2 {}
T {8 uA ends the
recharge pulse} 1275 505 0 0 0.2 0.2 {}
T {about 5 ns of
hold-off at 2 uA} 1400 470 0 0 0.2 0.2 {}
T {slow ramp,
keep it small} 1695 340 0 0 0.2 0.2 {}
T {MN17, MN18, MP17, MP18:
drives the recharge gate} 1875 235 0 0 0.2 0.2 {}
T {minimum, boost
switch only} 2255 355 0 0 0.2 0.2 {}
T {pulls 0.2 pF down
3 V in 1 ns} 2600 415 0 0 0.2 0.2 {}
T {lifts the anode
to VDD_FE} 120 800 0 1 0.2 0.2 {}
T {weak cross-
coupled load} 470 775 0 0 0.2 0.2 {}
T {beats the pull-up
at 1.62 V} 470 1010 0 0 0.2 0.2 {}
T {level shifter input} 920 905 0 0 0.2 0.2 {}
N 20 -170 20 -140 {}
N -60 -140 20 -140 {}
N -60 -200 -60 -140 {}
N -60 -200 -20 -200 {}
N -150 -140 -60 -140 {}
N 20 -230 20 -260 {}
N 20 -200 60 -200 {}
N 60 -200 60 -260 {}
N 320 -230 320 -260 {}
N 320 -200 360 -200 {}
N 360 -200 360 -260 {}
N 320 -170 320 -110 {}
N 320 -110 320 -70 {}
N 320 -110 400 -110 {}
N 400 -110 400 -40 {}
N 360 -40 400 -40 {}
N 400 -40 440 -40 {}
N 320 -10 320 40 {}
N 280 -40 320 -40 {}
N 280 -40 280 40 {}
N 480 -10 480 40 {}
N 480 -40 520 -40 {}
N 520 -40 520 40 {}
N 480 -70 480 -120 {}
N 770 -230 770 -260 {}
N 770 -200 810 -200 {}
N 810 -200 810 -260 {}
N 770 -170 770 -110 {}
N 770 -110 770 -70 {}
N 770 -110 850 -110 {}
N 850 -110 850 -40 {}
N 810 -40 850 -40 {}
N 850 -40 890 -40 {}
N 770 -10 770 40 {}
N 730 -40 770 -40 {}
N 730 -40 730 40 {}
N 1120 -230 1120 -260 {}
N 1120 -200 1160 -200 {}
N 1160 -200 1160 -260 {}
N 1120 -10 1120 40 {}
N 1120 -40 1160 -40 {}
N 1160 -40 1160 40 {}
N 1120 -170 1120 -110 {}
N 1120 -110 1120 -70 {}
N 1120 -110 1400 -110 {}
N 1400 -110 1640 -110 {}
N 1400 -110 1400 -80 {}
N 1640 -170 1680 -170 {}
N 1640 -170 1640 -110 {}
N 1640 -110 1640 -50 {}
N 1640 -50 1680 -50 {}
N 1720 -140 1720 -110 {}
N 1720 -110 1720 -80 {}
N 1720 -200 1720 -260 {}
N 1720 -170 1780 -170 {}
N 1780 -170 1780 -260 {}
N 1720 -20 1720 40 {}
N 1720 -50 1780 -50 {}
N 1780 -50 1780 40 {}
N 1720 -110 1830 -110 {}
N 1830 -110 1940 -110 {}
N 1830 -110 1830 -80 {}
N 1940 -170 1980 -170 {}
N 1940 -170 1940 -110 {}
N 1940 -110 1940 -50 {}
N 1940 -50 1980 -50 {}
N 2020 -140 2020 -110 {}
N 2020 -110 2020 -80 {}
N 2020 -200 2020 -260 {}
N 2020 -170 2080 -170 {}
N 2080 -170 2080 -260 {}
N 2020 -20 2020 40 {}
N 2020 -50 2080 -50 {}
N 2080 -50 2080 40 {}
N 2020 -110 2120 -110 {}
N 2470 -230 2470 -260 {}
N 2470 -200 2510 -200 {}
N 2510 -200 2510 -260 {}
N 2470 -170 2470 -140 {}
N 2470 -110 2510 -110 {}
N 2510 -110 2510 -200 {}
N 2470 -80 2470 -50 {}
N 120 230 120 200 {}
N 120 260 160 260 {}
N 160 260 160 200 {}
N 120 290 120 320 {}
N 120 350 160 350 {}
N 160 350 160 260 {}
N 120 380 120 410 {}
N 120 410 280 410 {}
N 280 410 400 410 {}
N 120 470 120 620 {}
N 120 440 160 440 {}
N 160 440 160 620 {}
N 280 470 280 620 {}
N 280 440 320 440 {}
N 320 440 320 620 {}
N 620 230 620 200 {}
N 620 260 660 260 {}
N 660 260 660 200 {}
N 780 230 780 200 {}
N 780 260 820 260 {}
N 820 260 820 200 {}
N 620 290 620 310 {}
N 620 310 780 310 {}
N 780 290 780 310 {}
N 620 340 660 340 {}
N 660 340 660 260 {}
N 620 370 620 400 {}
N 620 400 780 400 {}
N 780 400 890 400 {}
N 620 460 620 490 {}
N 620 550 620 620 {}
N 620 430 660 430 {}
N 660 430 660 520 {}
N 620 520 660 520 {}
N 660 520 660 620 {}
N 780 460 780 620 {}
N 780 430 820 430 {}
N 820 430 820 620 {}
N 890 340 930 340 {}
N 890 340 890 400 {}
N 890 400 890 460 {}
N 890 460 930 460 {}
N 970 370 970 400 {}
N 970 400 970 430 {}
N 970 310 970 200 {}
N 970 340 1030 340 {}
N 1030 340 1030 200 {}
N 970 490 970 620 {}
N 970 460 1030 460 {}
N 1030 460 1030 620 {}
N 970 400 1050 400 {}
N 1050 400 1050 440 {}
N 1220 220 1220 200 {}
N 1220 250 1260 250 {}
N 1260 250 1260 200 {}
N 1220 280 1220 310 {}
N 1220 340 1260 340 {}
N 1260 340 1260 250 {}
N 1220 370 1220 385 {}
N 1220 385 1220 400 {}
N 1220 460 1220 490 {}
N 1220 550 1220 620 {}
N 1220 430 1260 430 {}
N 1260 430 1260 520 {}
N 1220 520 1260 520 {}
N 1260 520 1260 620 {}
N 1140 340 1180 340 {}
N 1140 340 1140 385 {}
N 1140 385 1140 430 {}
N 1140 430 1180 430 {}
N 1100 385 1140 385 {}
N 1220 385 1380 385 {}
N 1380 385 1380 415 {}
N 1380 385 1540 385 {}
N 1380 475 1380 620 {}
N 1540 325 1580 325 {}
N 1540 325 1540 385 {}
N 1540 385 1540 445 {}
N 1540 445 1580 445 {}
N 1620 355 1620 385 {}
N 1620 385 1620 415 {}
N 1620 295 1620 200 {}
N 1620 325 1680 325 {}
N 1680 325 1680 200 {}
N 1620 475 1620 620 {}
N 1620 445 1680 445 {}
N 1680 445 1680 620 {}
N 1820 220 1820 200 {}
N 1820 250 1860 250 {}
N 1860 250 1860 200 {}
N 1820 280 1820 310 {}
N 1820 340 1860 340 {}
N 1860 340 1860 250 {}
N 1820 370 1820 400 {}
N 1820 400 1980 400 {}
N 1980 400 2050 400 {}
N 2050 400 2100 400 {}
N 2050 400 2050 370 {}
N 1820 460 1820 620 {}
N 1820 430 1860 430 {}
N 1860 430 1860 620 {}
N 1980 460 1980 620 {}
N 1980 430 2020 430 {}
N 2020 430 2020 620 {}
N 1620 385 1740 385 {}
N 1740 340 1740 385 {}
N 1740 385 1740 430 {}
N 1740 340 1780 340 {}
N 1740 430 1780 430 {}
N 2100 340 2140 340 {}
N 2100 340 2100 400 {}
N 2100 400 2100 460 {}
N 2100 460 2140 460 {}
N 2180 370 2180 400 {}
N 2180 400 2180 430 {}
N 2180 310 2180 200 {}
N 2180 340 2240 340 {}
N 2240 340 2240 200 {}
N 2180 490 2180 620 {}
N 2180 460 2240 460 {}
N 2240 460 2240 620 {}
N 2180 400 2280 400 {}
N 2520 400 2520 370 {}
N 2520 460 2520 620 {}
N 2520 430 2560 430 {}
N 2560 430 2560 620 {}
N 220 810 220 760 {}
N 220 840 260 840 {}
N 260 840 260 760 {}
N 220 870 220 910 {}
N 420 810 420 760 {}
N 380 840 420 840 {}
N 380 840 380 760 {}
N 620 810 620 760 {}
N 620 840 660 840 {}
N 660 840 660 760 {}
N 420 870 420 890 {}
N 420 890 420 930 {}
N 380 890 420 890 {}
N 620 870 620 880 {}
N 620 880 620 930 {}
N 420 890 540 890 {}
N 540 890 540 840 {}
N 540 840 580 840 {}
N 620 880 500 880 {}
N 500 880 500 840 {}
N 460 840 500 840 {}
N 420 990 420 1100 {}
N 420 960 460 960 {}
N 460 960 460 1100 {}
N 620 990 620 1100 {}
N 580 960 620 960 {}
N 580 960 580 1100 {}
N 820 930 820 960 {}
N 820 960 820 990 {}
N 660 960 820 960 {}
N 860 900 900 900 {}
N 900 900 900 960 {}
N 900 960 900 1020 {}
N 860 1020 900 1020 {}
N 900 960 980 960 {}
N 820 870 820 830 {}
N 780 900 820 900 {}
N 780 870 780 900 {}
N 780 870 820 870 {}
N 820 1050 820 1100 {}
N 780 1020 820 1020 {}
N 780 1020 780 1100 {}
N -150 -260 20 -260 {}
N 20 -260 60 -260 {}
N 60 -260 320 -260 {}
N 320 -260 360 -260 {}
N 360 -260 770 -260 {}
N 770 -260 810 -260 {}
N 810 -260 1120 -260 {}
N 1120 -260 1160 -260 {}
N 1160 -260 1720 -260 {}
N 1720 -260 1780 -260 {}
N 1780 -260 2020 -260 {}
N 2020 -260 2080 -260 {}
N 2080 -260 2470 -260 {}
N 2470 -260 2510 -260 {}
N -150 40 280 40 {}
N 280 40 320 40 {}
N 320 40 480 40 {}
N 480 40 520 40 {}
N 520 40 730 40 {}
N 730 40 770 40 {}
N 770 40 1120 40 {}
N 1120 40 1160 40 {}
N 1160 40 1720 40 {}
N 1720 40 1780 40 {}
N 1780 40 2020 40 {}
N 2020 40 2080 40 {}
N 0 200 120 200 {}
N 120 200 160 200 {}
N 160 200 620 200 {}
N 620 200 660 200 {}
N 660 200 780 200 {}
N 780 200 820 200 {}
N 820 200 970 200 {}
N 970 200 1030 200 {}
N 1030 200 1220 200 {}
N 1220 200 1260 200 {}
N 1260 200 1620 200 {}
N 1620 200 1680 200 {}
N 1680 200 1820 200 {}
N 1820 200 1860 200 {}
N 1860 200 2180 200 {}
N 2180 200 2240 200 {}
N 0 620 120 620 {}
N 120 620 160 620 {}
N 160 620 280 620 {}
N 280 620 320 620 {}
N 320 620 620 620 {}
N 620 620 660 620 {}
N 660 620 780 620 {}
N 780 620 820 620 {}
N 820 620 970 620 {}
N 970 620 1030 620 {}
N 1030 620 1220 620 {}
N 1220 620 1260 620 {}
N 1260 620 1380 620 {}
N 1380 620 1620 620 {}
N 1620 620 1680 620 {}
N 1680 620 1820 620 {}
N 1820 620 1860 620 {}
N 1860 620 1980 620 {}
N 1980 620 2020 620 {}
N 2020 620 2180 620 {}
N 2180 620 2240 620 {}
N 2240 620 2520 620 {}
N 2520 620 2560 620 {}
N -150 760 220 760 {}
N 220 760 260 760 {}
N 260 760 380 760 {}
N 380 760 420 760 {}
N 420 760 620 760 {}
N 620 760 660 760 {}
N 100 1100 420 1100 {}
N 420 1100 460 1100 {}
N 460 1100 580 1100 {}
N 580 1100 620 1100 {}
N 620 1100 780 1100 {}
N 780 1100 820 1100 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -40 0 1 {name=MN1 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -40 0 0 {name=MN2 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MP3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 790 -40 0 1 {name=MN3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MP4 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -40 0 0 {name=MN4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -170 0 0 {name=MP5 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -170 0 0 {name=MP6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -200 0 0 {name=MP24 W=32 L=2 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -110 0 0 {name=MP25 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MP8 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=MP7 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MP9 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 260 0 0 {name=MP10 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MP11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 430 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 430 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 950 340 0 0 {name=MP12 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 950 460 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MP13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=MP14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 430 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MN13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 445 0 0 {name=C1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 325 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 445 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MP18 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 340 0 0 {name=MP17 W=3.36 L=0.15 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 430 0 0 {name=MN17 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 430 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 340 0 0 {name=MP26 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 460 0 0 {name=MN26 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 430 0 0 {name=MN19 W=12 L=0.5 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 840 0 0 {name=MP23 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 840 0 1 {name=MP21 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 840 0 0 {name=MP22 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 960 0 0 {name=MN21 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 960 0 1 {name=MN22 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 1 {name=MP20 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1020 0 1 {name=MN20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l1 lab=IB_FE}
C {lab_pin.sym} 480 -120 0 1 {name=l2 lab=ANODE}
C {lab_pin.sym} 730 -200 0 0 {name=l3 lab=IB_FE}
C {lab_pin.sym} 890 -40 0 1 {name=l4 lab=sbias}
C {lab_pin.sym} 1080 -200 0 0 {name=l5 lab=IB_FE}
C {lab_pin.sym} 1080 -40 0 0 {name=l6 lab=ANODE}
C {lab_pin.sym} 1400 -80 0 1 {name=l7 lab=sense}
C {lab_pin.sym} 1830 -80 0 1 {name=l8 lab=fired}
C {lab_pin.sym} 2120 -110 0 1 {name=l9 lab=fired_b}
C {lab_pin.sym} 2430 -200 0 0 {name=l10 lab=IB_FE}
C {lab_pin.sym} 2430 -110 0 0 {name=l11 lab=recharge_b}
C {lab_pin.sym} 2470 -50 0 1 {name=l12 lab=sense}
C {lab_pin.sym} 80 260 0 0 {name=l13 lab=mask}
C {lab_pin.sym} 80 350 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 80 440 0 0 {name=l15 lab=sense}
C {lab_pin.sym} 240 440 0 0 {name=l16 lab=mask}
C {lab_pin.sym} 580 260 0 0 {name=l17 lab=mask}
C {lab_pin.sym} 740 260 0 0 {name=l18 lab=fired}
C {lab_pin.sym} 580 340 0 0 {name=l19 lab=HOLD}
C {lab_pin.sym} 580 430 0 0 {name=l20 lab=mask}
C {lab_pin.sym} 580 520 0 0 {name=l21 lab=fired}
C {lab_pin.sym} 740 430 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} 1050 440 0 1 {name=l23 lab=mask}
C {lab_pin.sym} 1180 250 0 0 {name=l24 lab=IB_FE}
C {lab_pin.sym} 1180 520 0 0 {name=l25 lab=sbias}
C {lab_pin.sym} 1100 385 0 0 {name=l26 lab=fired_b}
C {lab_pin.sym} 1780 250 0 0 {name=l27 lab=HOLD}
C {lab_pin.sym} 1940 430 0 0 {name=l28 lab=HOLD}
C {lab_pin.sym} 2050 370 0 1 {name=l29 lab=recharge}
C {lab_pin.sym} 2280 400 0 1 {name=l30 lab=recharge_b}
C {lab_pin.sym} 2480 430 0 0 {name=l31 lab=recharge}
C {lab_pin.sym} 2520 370 0 1 {name=l32 lab=ANODE}
C {lab_pin.sym} 180 840 0 0 {name=l33 lab=shift_a}
C {lab_pin.sym} 380 890 0 0 {name=l34 lab=shift_a}
C {lab_pin.sym} 380 960 0 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 820 830 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 0 200 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 0 620 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 100 1100 0 0 {name=l39 lab=VSS}
C {iopin.sym} 220 910 0 0 {name=p1 lab=ANODE}
C {ipin.sym} 980 960 0 1 {name=p2 lab=HOLD}
C {opin.sym} 400 410 0 0 {name=p3 lab=DET}
C {iopin.sym} -150 -140 0 1 {name=p4 lab=IB_FE}
C {iopin.sym} -150 760 0 1 {name=p5 lab=VDD_FE}
C {iopin.sym} -150 -260 0 1 {name=p6 lab=VDD}
C {iopin.sym} -150 40 0 1 {name=p7 lab=VSS}
