.subckt fine_bank HIT HIT_F FOLD_P FOLD_N VBN_B VBP_B ARBF0 ARBF1 ARBF2 ARBF3 ARBF4 ARBF5 ARBF6 ARBF7 ARBF8 ARBF9 ARBF10 ARBF11 ARBF12 ARBF13 ARBF14 ARBF15 ARBF16 ARBF17 ARBF18 ARBF19 ARBF20 ARBF21 ARBF22 ARBF23 ARBF24 ARBF25 ARBF26 ARBF27 ARBF28 ARBF29 ARBF30 ARBF31 CCK VDD VSS
* BIAS DECOUPLING
* The 33 elements fire together and their starving devices give up channel charge to VBN_B and
* VBP_B at once. MOS capacitors of the same oxide hold the kick to about 2% of the step at every
* corner, because the kick's share of the bias is set by the ratio of gate areas.
xdcn VSS VBN_B VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 mult=80 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcp VDD VBP_B VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10 nf=1 mult=160 m=160 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ELEMENTS
* Element i carries i unit loads on its first node, each unit two n gates of 0.42/0.15 um.
* The units of one element are one kit device with mult, so they draw their mismatch as
* separate devices would.
xe0 HIT_F e0 m0 VBN_B VBP_B VDD VSS starved_pair
xc0 e0 k0 VDD VSS ck_driver
xa0 k0 FOLD_P FOLD_N ARBF0 VDD VSS arbiter
xe1 HIT_F e1 m1 VBN_B VBP_B VDD VSS starved_pair
xu1 VSS m1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1 e1 k1 VDD VSS ck_driver
xa1 k1 FOLD_P FOLD_N ARBF1 VDD VSS arbiter
xe2 HIT_F e2 m2 VBN_B VBP_B VDD VSS starved_pair
xu2 VSS m2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 e2 k2 VDD VSS ck_driver
xa2 k2 FOLD_P FOLD_N ARBF2 VDD VSS arbiter
xe3 HIT_F e3 m3 VBN_B VBP_B VDD VSS starved_pair
xu3 VSS m3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=6 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3 e3 k3 VDD VSS ck_driver
xa3 k3 FOLD_P FOLD_N ARBF3 VDD VSS arbiter
xe4 HIT_F e4 m4 VBN_B VBP_B VDD VSS starved_pair
xu4 VSS m4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4 e4 k4 VDD VSS ck_driver
xa4 k4 FOLD_P FOLD_N ARBF4 VDD VSS arbiter
xe5 HIT_F e5 m5 VBN_B VBP_B VDD VSS starved_pair
xu5 VSS m5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=10 m=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5 e5 k5 VDD VSS ck_driver
xa5 k5 FOLD_P FOLD_N ARBF5 VDD VSS arbiter
xe6 HIT_F e6 m6 VBN_B VBP_B VDD VSS starved_pair
xu6 VSS m6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=12 m=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6 e6 k6 VDD VSS ck_driver
xa6 k6 FOLD_P FOLD_N ARBF6 VDD VSS arbiter
xe7 HIT_F e7 m7 VBN_B VBP_B VDD VSS starved_pair
xu7 VSS m7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=14 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7 e7 k7 VDD VSS ck_driver
xa7 k7 FOLD_P FOLD_N ARBF7 VDD VSS arbiter
xe8 HIT_F e8 m8 VBN_B VBP_B VDD VSS starved_pair
xu8 VSS m8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8 e8 k8 VDD VSS ck_driver
xa8 k8 FOLD_P FOLD_N ARBF8 VDD VSS arbiter
xe9 HIT_F e9 m9 VBN_B VBP_B VDD VSS starved_pair
xu9 VSS m9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=18 m=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc9 e9 k9 VDD VSS ck_driver
xa9 k9 FOLD_P FOLD_N ARBF9 VDD VSS arbiter
xe10 HIT_F e10 m10 VBN_B VBP_B VDD VSS starved_pair
xu10 VSS m10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=20 m=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc10 e10 k10 VDD VSS ck_driver
xa10 k10 FOLD_P FOLD_N ARBF10 VDD VSS arbiter
xe11 HIT_F e11 m11 VBN_B VBP_B VDD VSS starved_pair
xu11 VSS m11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=22 m=22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc11 e11 k11 VDD VSS ck_driver
xa11 k11 FOLD_P FOLD_N ARBF11 VDD VSS arbiter
xe12 HIT_F e12 m12 VBN_B VBP_B VDD VSS starved_pair
xu12 VSS m12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=24 m=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12 e12 k12 VDD VSS ck_driver
xa12 k12 FOLD_P FOLD_N ARBF12 VDD VSS arbiter
xe13 HIT_F e13 m13 VBN_B VBP_B VDD VSS starved_pair
xu13 VSS m13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=26 m=26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc13 e13 k13 VDD VSS ck_driver
xa13 k13 FOLD_P FOLD_N ARBF13 VDD VSS arbiter
xe14 HIT_F e14 m14 VBN_B VBP_B VDD VSS starved_pair
xu14 VSS m14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=28 m=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc14 e14 k14 VDD VSS ck_driver
xa14 k14 FOLD_P FOLD_N ARBF14 VDD VSS arbiter
xe15 HIT_F e15 m15 VBN_B VBP_B VDD VSS starved_pair
xu15 VSS m15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=30 m=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc15 e15 k15 VDD VSS ck_driver
xa15 k15 FOLD_P FOLD_N ARBF15 VDD VSS arbiter
xe16 HIT_F e16 m16 VBN_B VBP_B VDD VSS starved_pair
xu16 VSS m16 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=32 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc16 e16 k16 VDD VSS ck_driver
xa16 k16 FOLD_P FOLD_N ARBF16 VDD VSS arbiter
xe17 HIT_F e17 m17 VBN_B VBP_B VDD VSS starved_pair
xu17 VSS m17 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=34 m=34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc17 e17 k17 VDD VSS ck_driver
xa17 k17 FOLD_P FOLD_N ARBF17 VDD VSS arbiter
xe18 HIT_F e18 m18 VBN_B VBP_B VDD VSS starved_pair
xu18 VSS m18 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=36 m=36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc18 e18 k18 VDD VSS ck_driver
xa18 k18 FOLD_P FOLD_N ARBF18 VDD VSS arbiter
xe19 HIT_F e19 m19 VBN_B VBP_B VDD VSS starved_pair
xu19 VSS m19 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=38 m=38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc19 e19 k19 VDD VSS ck_driver
xa19 k19 FOLD_P FOLD_N ARBF19 VDD VSS arbiter
xe20 HIT_F e20 m20 VBN_B VBP_B VDD VSS starved_pair
xu20 VSS m20 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=40 m=40 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc20 e20 k20 VDD VSS ck_driver
xa20 k20 FOLD_P FOLD_N ARBF20 VDD VSS arbiter
xe21 HIT_F e21 m21 VBN_B VBP_B VDD VSS starved_pair
xu21 VSS m21 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=42 m=42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc21 e21 k21 VDD VSS ck_driver
xa21 k21 FOLD_P FOLD_N ARBF21 VDD VSS arbiter
xe22 HIT_F e22 m22 VBN_B VBP_B VDD VSS starved_pair
xu22 VSS m22 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=44 m=44 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc22 e22 k22 VDD VSS ck_driver
xa22 k22 FOLD_P FOLD_N ARBF22 VDD VSS arbiter
xe23 HIT_F e23 m23 VBN_B VBP_B VDD VSS starved_pair
xu23 VSS m23 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=46 m=46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc23 e23 k23 VDD VSS ck_driver
xa23 k23 FOLD_P FOLD_N ARBF23 VDD VSS arbiter
xe24 HIT_F e24 m24 VBN_B VBP_B VDD VSS starved_pair
xu24 VSS m24 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=48 m=48 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc24 e24 k24 VDD VSS ck_driver
xa24 k24 FOLD_P FOLD_N ARBF24 VDD VSS arbiter
xe25 HIT_F e25 m25 VBN_B VBP_B VDD VSS starved_pair
xu25 VSS m25 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=50 m=50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc25 e25 k25 VDD VSS ck_driver
xa25 k25 FOLD_P FOLD_N ARBF25 VDD VSS arbiter
xe26 HIT_F e26 m26 VBN_B VBP_B VDD VSS starved_pair
xu26 VSS m26 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=52 m=52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc26 e26 k26 VDD VSS ck_driver
xa26 k26 FOLD_P FOLD_N ARBF26 VDD VSS arbiter
xe27 HIT_F e27 m27 VBN_B VBP_B VDD VSS starved_pair
xu27 VSS m27 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=54 m=54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc27 e27 k27 VDD VSS ck_driver
xa27 k27 FOLD_P FOLD_N ARBF27 VDD VSS arbiter
xe28 HIT_F e28 m28 VBN_B VBP_B VDD VSS starved_pair
xu28 VSS m28 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=56 m=56 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc28 e28 k28 VDD VSS ck_driver
xa28 k28 FOLD_P FOLD_N ARBF28 VDD VSS arbiter
xe29 HIT_F e29 m29 VBN_B VBP_B VDD VSS starved_pair
xu29 VSS m29 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=58 m=58 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc29 e29 k29 VDD VSS ck_driver
xa29 k29 FOLD_P FOLD_N ARBF29 VDD VSS arbiter
xe30 HIT_F e30 m30 VBN_B VBP_B VDD VSS starved_pair
xu30 VSS m30 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=60 m=60 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc30 e30 k30 VDD VSS ck_driver
xa30 k30 FOLD_P FOLD_N ARBF30 VDD VSS arbiter
xe31 HIT_F e31 m31 VBN_B VBP_B VDD VSS starved_pair
xu31 VSS m31 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=62 m=62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc31 e31 k31 VDD VSS ck_driver
xa31 k31 FOLD_P FOLD_N ARBF31 VDD VSS arbiter

* COARSE CLOCK
* Driven from HIT ahead of the replica, with its 18 units set so that CCK samples the taps
* at the middle of the fine window.
xe32 HIT e32 m32 VBN_B VBP_B VDD VSS starved_pair
xu32 VSS m32 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=36 m=36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc32 e32 CCK VDD VSS fold_driver

.ends fine_bank
