.subckt cunal CLK ANODE HOLD ARM CLEAR FOLD_EN DLL_RST CLK_BUF HIT DET ARBC0 ARBC1 ARBC2 ARBC3 ARBC4 ARBC5 ARBC6 ARBC7 ARBC8 ARBC9 ARBC10 ARBC11 ARBC12 ARBC13 ARBC14 ARBC15 ARBF0 ARBF1 ARBF2 ARBF3 ARBF4 ARBF5 ARBF6 ARBF7 ARBF8 ARBF9 ARBF10 ARBF11 ARBF12 ARBF13 ARBF14 ARBF15 ARBF16 ARBF17 ARBF18 ARBF19 ARBF20 ARBF21 ARBF22 ARBF23 ARBF24 ARBF25 ARBF26 ARBF27 ARBF28 ARBF29 ARBF30 ARBF31 VDD VDD_FE VSS
* REFERENCE AND CLOCK
xbias VDD VSS IB_CP IB_FE bias
xclk CLK REF VDD VSS clk_rx
xlb1 REF lb VDD VSS tap_buffer
xlb2 lb CLK_BUF VDD VSS tap_buffer

* DELAY-LOCKED LINE
xdll REF P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 VCN VBN_B VBP_B DLL_RST IB_CP VDD VSS dll

* FOLD
xfold P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 FOLD_EN FOLD_P FOLD_N VDD VSS fold

* FRONT END AND HIT
xfe ANODE HOLD DET IB_FE VDD_FE VDD VSS frontend
xhit DET ARM CLEAR HIT VDD VSS hit_latch
xrep HIT FOLD_EN HIT_F VDD VSS hit_replica

* DELAY BANK
xbank HIT HIT_F FOLD_P FOLD_N VBN_B VBP_B ARBF0 ARBF1 ARBF2 ARBF3 ARBF4 ARBF5 ARBF6 ARBF7 ARBF8 ARBF9 ARBF10 ARBF11 ARBF12 ARBF13 ARBF14 ARBF15 ARBF16 ARBF17 ARBF18 ARBF19 ARBF20 ARBF21 ARBF22 ARBF23 ARBF24 ARBF25 ARBF26 ARBF27 ARBF28 ARBF29 ARBF30 ARBF31 CCK VDD VSS fine_bank

* COARSE ARBITERS
* C(k) is tap k inverted, so arbiter k takes C(k+8) on its positive input and reads 1 while P(k) is high.
xcb0 P0 C0 VDD VSS tap_buffer
xcb1 P1 C1 VDD VSS tap_buffer
xcb2 P2 C2 VDD VSS tap_buffer
xcb3 P3 C3 VDD VSS tap_buffer
xcb4 P4 C4 VDD VSS tap_buffer
xcb5 P5 C5 VDD VSS tap_buffer
xcb6 P6 C6 VDD VSS tap_buffer
xcb7 P7 C7 VDD VSS tap_buffer
xcb8 P8 C8 VDD VSS tap_buffer
xcb9 P9 C9 VDD VSS tap_buffer
xcb10 P10 C10 VDD VSS tap_buffer
xcb11 P11 C11 VDD VSS tap_buffer
xcb12 P12 C12 VDD VSS tap_buffer
xcb13 P13 C13 VDD VSS tap_buffer
xcb14 P14 C14 VDD VSS tap_buffer
xcb15 P15 C15 VDD VSS tap_buffer
xca0 CCK C8 C0 ARBC0 VDD VSS arbiter
xca1 CCK C9 C1 ARBC1 VDD VSS arbiter
xca2 CCK C10 C2 ARBC2 VDD VSS arbiter
xca3 CCK C11 C3 ARBC3 VDD VSS arbiter
xca4 CCK C12 C4 ARBC4 VDD VSS arbiter
xca5 CCK C13 C5 ARBC5 VDD VSS arbiter
xca6 CCK C14 C6 ARBC6 VDD VSS arbiter
xca7 CCK C15 C7 ARBC7 VDD VSS arbiter
xca8 CCK C0 C8 ARBC8 VDD VSS arbiter
xca9 CCK C1 C9 ARBC9 VDD VSS arbiter
xca10 CCK C2 C10 ARBC10 VDD VSS arbiter
xca11 CCK C3 C11 ARBC11 VDD VSS arbiter
xca12 CCK C4 C12 ARBC12 VDD VSS arbiter
xca13 CCK C5 C13 ARBC13 VDD VSS arbiter
xca14 CCK C6 C14 ARBC14 VDD VSS arbiter
xca15 CCK C7 C15 ARBC15 VDD VSS arbiter

* WIRE ESTIMATES
* HIT_F and CCK are the bank's own nets, estimated here until the bank is simulated extracted.
cwref REF VSS 20f
cwhit HIT_F VSS 100f
cwck CCK VSS 60f
.ends cunal
