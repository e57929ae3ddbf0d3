.subckt fine_bank HIT FOLD_P FOLD_N VCN ARBF0 ARBF1 ARBF2 ARBF3 ARBF4 ARBF5 ARBF6 ARBF7 ARBF8 ARBF9 ARBF10 ARBF11 ARBF12 ARBF13 ARBF14 ARBF15 ARBF16 ARBF17 ARBF18 ARBF19 ARBF20 ARBF21 ARBF22 ARBF23 ARBF24 ARBF25 ARBF26 ARBF27 ARBF28 ARBF29 ARBF30 ARBF31 CCK VDD VSS
* BANK MIRROR
* The bank's own VCP_B keeps its 33 p gates off the loop's VCP pole.
xmirror VCN VCP_B VDD VSS vcp_mirror

* ELEMENTS
* Element i carries i unit loads on its first node, so it is i steps of T/512 later than element 0.
xe0 HIT e0 m0 VCN VCP_B VDD VSS starved_pair
xc0 e0 k0 VDD VSS ck_driver
xa0 k0 FOLD_P FOLD_N ARBF0 VDD VSS arbiter
xe1 HIT e1 m1 VCN VCP_B VDD VSS starved_pair
xu1 m1 VDD VSS unit_load m=1
xc1 e1 k1 VDD VSS ck_driver
xa1 k1 FOLD_P FOLD_N ARBF1 VDD VSS arbiter
xe2 HIT e2 m2 VCN VCP_B VDD VSS starved_pair
xu2 m2 VDD VSS unit_load m=2
xc2 e2 k2 VDD VSS ck_driver
xa2 k2 FOLD_P FOLD_N ARBF2 VDD VSS arbiter
xe3 HIT e3 m3 VCN VCP_B VDD VSS starved_pair
xu3 m3 VDD VSS unit_load m=3
xc3 e3 k3 VDD VSS ck_driver
xa3 k3 FOLD_P FOLD_N ARBF3 VDD VSS arbiter
xe4 HIT e4 m4 VCN VCP_B VDD VSS starved_pair
xu4 m4 VDD VSS unit_load m=4
xc4 e4 k4 VDD VSS ck_driver
xa4 k4 FOLD_P FOLD_N ARBF4 VDD VSS arbiter
xe5 HIT e5 m5 VCN VCP_B VDD VSS starved_pair
xu5 m5 VDD VSS unit_load m=5
xc5 e5 k5 VDD VSS ck_driver
xa5 k5 FOLD_P FOLD_N ARBF5 VDD VSS arbiter
xe6 HIT e6 m6 VCN VCP_B VDD VSS starved_pair
xu6 m6 VDD VSS unit_load m=6
xc6 e6 k6 VDD VSS ck_driver
xa6 k6 FOLD_P FOLD_N ARBF6 VDD VSS arbiter
xe7 HIT e7 m7 VCN VCP_B VDD VSS starved_pair
xu7 m7 VDD VSS unit_load m=7
xc7 e7 k7 VDD VSS ck_driver
xa7 k7 FOLD_P FOLD_N ARBF7 VDD VSS arbiter
xe8 HIT e8 m8 VCN VCP_B VDD VSS starved_pair
xu8 m8 VDD VSS unit_load m=8
xc8 e8 k8 VDD VSS ck_driver
xa8 k8 FOLD_P FOLD_N ARBF8 VDD VSS arbiter
xe9 HIT e9 m9 VCN VCP_B VDD VSS starved_pair
xu9 m9 VDD VSS unit_load m=9
xc9 e9 k9 VDD VSS ck_driver
xa9 k9 FOLD_P FOLD_N ARBF9 VDD VSS arbiter
xe10 HIT e10 m10 VCN VCP_B VDD VSS starved_pair
xu10 m10 VDD VSS unit_load m=10
xc10 e10 k10 VDD VSS ck_driver
xa10 k10 FOLD_P FOLD_N ARBF10 VDD VSS arbiter
xe11 HIT e11 m11 VCN VCP_B VDD VSS starved_pair
xu11 m11 VDD VSS unit_load m=11
xc11 e11 k11 VDD VSS ck_driver
xa11 k11 FOLD_P FOLD_N ARBF11 VDD VSS arbiter
xe12 HIT e12 m12 VCN VCP_B VDD VSS starved_pair
xu12 m12 VDD VSS unit_load m=12
xc12 e12 k12 VDD VSS ck_driver
xa12 k12 FOLD_P FOLD_N ARBF12 VDD VSS arbiter
xe13 HIT e13 m13 VCN VCP_B VDD VSS starved_pair
xu13 m13 VDD VSS unit_load m=13
xc13 e13 k13 VDD VSS ck_driver
xa13 k13 FOLD_P FOLD_N ARBF13 VDD VSS arbiter
xe14 HIT e14 m14 VCN VCP_B VDD VSS starved_pair
xu14 m14 VDD VSS unit_load m=14
xc14 e14 k14 VDD VSS ck_driver
xa14 k14 FOLD_P FOLD_N ARBF14 VDD VSS arbiter
xe15 HIT e15 m15 VCN VCP_B VDD VSS starved_pair
xu15 m15 VDD VSS unit_load m=15
xc15 e15 k15 VDD VSS ck_driver
xa15 k15 FOLD_P FOLD_N ARBF15 VDD VSS arbiter
xe16 HIT e16 m16 VCN VCP_B VDD VSS starved_pair
xu16 m16 VDD VSS unit_load m=16
xc16 e16 k16 VDD VSS ck_driver
xa16 k16 FOLD_P FOLD_N ARBF16 VDD VSS arbiter
xe17 HIT e17 m17 VCN VCP_B VDD VSS starved_pair
xu17 m17 VDD VSS unit_load m=17
xc17 e17 k17 VDD VSS ck_driver
xa17 k17 FOLD_P FOLD_N ARBF17 VDD VSS arbiter
xe18 HIT e18 m18 VCN VCP_B VDD VSS starved_pair
xu18 m18 VDD VSS unit_load m=18
xc18 e18 k18 VDD VSS ck_driver
xa18 k18 FOLD_P FOLD_N ARBF18 VDD VSS arbiter
xe19 HIT e19 m19 VCN VCP_B VDD VSS starved_pair
xu19 m19 VDD VSS unit_load m=19
xc19 e19 k19 VDD VSS ck_driver
xa19 k19 FOLD_P FOLD_N ARBF19 VDD VSS arbiter
xe20 HIT e20 m20 VCN VCP_B VDD VSS starved_pair
xu20 m20 VDD VSS unit_load m=20
xc20 e20 k20 VDD VSS ck_driver
xa20 k20 FOLD_P FOLD_N ARBF20 VDD VSS arbiter
xe21 HIT e21 m21 VCN VCP_B VDD VSS starved_pair
xu21 m21 VDD VSS unit_load m=21
xc21 e21 k21 VDD VSS ck_driver
xa21 k21 FOLD_P FOLD_N ARBF21 VDD VSS arbiter
xe22 HIT e22 m22 VCN VCP_B VDD VSS starved_pair
xu22 m22 VDD VSS unit_load m=22
xc22 e22 k22 VDD VSS ck_driver
xa22 k22 FOLD_P FOLD_N ARBF22 VDD VSS arbiter
xe23 HIT e23 m23 VCN VCP_B VDD VSS starved_pair
xu23 m23 VDD VSS unit_load m=23
xc23 e23 k23 VDD VSS ck_driver
xa23 k23 FOLD_P FOLD_N ARBF23 VDD VSS arbiter
xe24 HIT e24 m24 VCN VCP_B VDD VSS starved_pair
xu24 m24 VDD VSS unit_load m=24
xc24 e24 k24 VDD VSS ck_driver
xa24 k24 FOLD_P FOLD_N ARBF24 VDD VSS arbiter
xe25 HIT e25 m25 VCN VCP_B VDD VSS starved_pair
xu25 m25 VDD VSS unit_load m=25
xc25 e25 k25 VDD VSS ck_driver
xa25 k25 FOLD_P FOLD_N ARBF25 VDD VSS arbiter
xe26 HIT e26 m26 VCN VCP_B VDD VSS starved_pair
xu26 m26 VDD VSS unit_load m=26
xc26 e26 k26 VDD VSS ck_driver
xa26 k26 FOLD_P FOLD_N ARBF26 VDD VSS arbiter
xe27 HIT e27 m27 VCN VCP_B VDD VSS starved_pair
xu27 m27 VDD VSS unit_load m=27
xc27 e27 k27 VDD VSS ck_driver
xa27 k27 FOLD_P FOLD_N ARBF27 VDD VSS arbiter
xe28 HIT e28 m28 VCN VCP_B VDD VSS starved_pair
xu28 m28 VDD VSS unit_load m=28
xc28 e28 k28 VDD VSS ck_driver
xa28 k28 FOLD_P FOLD_N ARBF28 VDD VSS arbiter
xe29 HIT e29 m29 VCN VCP_B VDD VSS starved_pair
xu29 m29 VDD VSS unit_load m=29
xc29 e29 k29 VDD VSS ck_driver
xa29 k29 FOLD_P FOLD_N ARBF29 VDD VSS arbiter
xe30 HIT e30 m30 VCN VCP_B VDD VSS starved_pair
xu30 m30 VDD VSS unit_load m=30
xc30 e30 k30 VDD VSS ck_driver
xa30 k30 FOLD_P FOLD_N ARBF30 VDD VSS arbiter
xe31 HIT e31 m31 VCN VCP_B VDD VSS starved_pair
xu31 m31 VDD VSS unit_load m=31
xc31 e31 k31 VDD VSS ck_driver
xa31 k31 FOLD_P FOLD_N ARBF31 VDD VSS arbiter

* COARSE CLOCK
* Three units put the coarse sampling at the middle of the fine window, because its driver
* carries sixteen arbiter clocks and is slower than an element's own by about 13 steps.
xe32 HIT e32 m32 VCN VCP_B VDD VSS starved_pair
xu32 m32 VDD VSS unit_load m=3
xc32 e32 CCK VDD VSS fold_driver

* WIRE ESTIMATES
cwhit HIT VSS 40f
cwck CCK VSS 60f
.ends fine_bank
