.subckt cunal CLK ANODE HOLD ARM CLEAR FOLD_EN DLL_RST CLK_BUF HIT DET ARBC0 ARBC1 ARBC2 ARBC3 ARBC4 ARBC5 ARBC6 ARBC7 ARBC8 ARBC9 ARBC10 ARBC11 ARBC12 ARBC13 ARBC14 ARBC15 ARBF0 ARBF1 ARBF2 ARBF3 ARBF4 ARBF5 ARBF6 ARBF7 ARBF8 ARBF9 ARBF10 ARBF11 ARBF12 ARBF13 ARBF14 ARBF15 ARBF16 ARBF17 ARBF18 ARBF19 ARBF20 ARBF21 ARBF22 ARBF23 ARBF24 ARBF25 ARBF26 ARBF27 ARBF28 ARBF29 ARBF30 ARBF31 VDD VDD_FE VSS
* REFERENCE AND CLOCK
xbias VDD VSS IB_CP IB_FE bias
xclk CLK REF VDD VSS clk_rx
xlb1 REF lb VDD VSS tap_buffer
xlb2 lb CLK_BUF VDD VSS tap_buffer

* DELAY-LOCKED LINE
* REF is tap 0. Every tap drives the fold, the replica and the replica's dummy, three tap buffers in all.
xdll REF P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 VCN VCP DLL_RST IB_CP VDD VSS dll

* FOLD AND REPLICA
xfold REF P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 FOLD_EN FOLD_P FOLD_N VDD VSS fold
xrep REF P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 FOLD_EN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 VDD VSS fold_replica

* FRONT END AND HIT
xfe ANODE HOLD DET IB_FE VDD_FE VDD VSS frontend
xhit DET ARM CLEAR HIT VDD VSS hit_latch

* DELAY BANK
xbank HIT FOLD_P FOLD_N VCN ARBF0 ARBF1 ARBF2 ARBF3 ARBF4 ARBF5 ARBF6 ARBF7 ARBF8 ARBF9 ARBF10 ARBF11 ARBF12 ARBF13 ARBF14 ARBF15 ARBF16 ARBF17 ARBF18 ARBF19 ARBF20 ARBF21 ARBF22 ARBF23 ARBF24 ARBF25 ARBF26 ARBF27 ARBF28 ARBF29 ARBF30 ARBF31 CCK VDD VSS fine_bank

* COARSE ARBITERS
* R(k) is tap k inverted, so arbiter k takes R(k+8) on its positive input.
xca0 CCK R8 R0 ARBC0 VDD VSS arbiter
xca1 CCK R9 R1 ARBC1 VDD VSS arbiter
xca2 CCK R10 R2 ARBC2 VDD VSS arbiter
xca3 CCK R11 R3 ARBC3 VDD VSS arbiter
xca4 CCK R12 R4 ARBC4 VDD VSS arbiter
xca5 CCK R13 R5 ARBC5 VDD VSS arbiter
xca6 CCK R14 R6 ARBC6 VDD VSS arbiter
xca7 CCK R15 R7 ARBC7 VDD VSS arbiter
xca8 CCK R0 R8 ARBC8 VDD VSS arbiter
xca9 CCK R1 R9 ARBC9 VDD VSS arbiter
xca10 CCK R2 R10 ARBC10 VDD VSS arbiter
xca11 CCK R3 R11 ARBC11 VDD VSS arbiter
xca12 CCK R4 R12 ARBC12 VDD VSS arbiter
xca13 CCK R5 R13 ARBC13 VDD VSS arbiter
xca14 CCK R6 R14 ARBC14 VDD VSS arbiter
xca15 CCK R7 R15 ARBC15 VDD VSS arbiter

* WIRE ESTIMATES
cwref REF VSS 20f
.ends cunal
