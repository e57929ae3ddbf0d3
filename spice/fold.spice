.subckt fold P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 FOLD_EN FOLD_P FOLD_N VDD VSS
* TAP BUFFERS AND GATES
xb0 P0 b0 VDD VSS tap_buffer
xb1 P1 b1 VDD VSS tap_buffer
xb2 P2 b2 VDD VSS tap_buffer
xb3 P3 b3 VDD VSS tap_buffer
xb4 P4 b4 VDD VSS tap_buffer
xb5 P5 b5 VDD VSS tap_buffer
xb6 P6 b6 VDD VSS tap_buffer
xb7 P7 b7 VDD VSS tap_buffer
xb8 P8 b8 VDD VSS tap_buffer
xb9 P9 b9 VDD VSS tap_buffer
xb10 P10 b10 VDD VSS tap_buffer
xb11 P11 b11 VDD VSS tap_buffer
xb12 P12 b12 VDD VSS tap_buffer
xb13 P13 b13 VDD VSS tap_buffer
xb14 P14 b14 VDD VSS tap_buffer
xb15 P15 b15 VDD VSS tap_buffer
xg0 b0 FOLD_EN g0 VDD VSS fold_gate
xg1 b1 FOLD_EN g1 VDD VSS fold_gate
xg2 b2 FOLD_EN g2 VDD VSS fold_gate
xg3 b3 FOLD_EN g3 VDD VSS fold_gate
xg4 b4 FOLD_EN g4 VDD VSS fold_gate
xg5 b5 FOLD_EN g5 VDD VSS fold_gate
xg6 b6 FOLD_EN g6 VDD VSS fold_gate
xg7 b7 FOLD_EN g7 VDD VSS fold_gate
xg8 b8 FOLD_EN g8 VDD VSS fold_gate
xg9 b9 FOLD_EN g9 VDD VSS fold_gate
xg10 b10 FOLD_EN g10 VDD VSS fold_gate
xg11 b11 FOLD_EN g11 VDD VSS fold_gate
xg12 b12 FOLD_EN g12 VDD VSS fold_gate
xg13 b13 FOLD_EN g13 VDD VSS fold_gate
xg14 b14 FOLD_EN g14 VDD VSS fold_gate
xg15 b15 FOLD_EN g15 VDD VSS fold_gate

* XOR TREE
* g(k+8) is the complement of g(k), so taps k and k+8 form one dual-rail input
x1_0 g0 g8 g1 g9 s1_0 s1n_0 VDD VSS xor_dual
x1_1 g2 g10 g3 g11 s1_1 s1n_1 VDD VSS xor_dual
x1_2 g4 g12 g5 g13 s1_2 s1n_2 VDD VSS xor_dual
x1_3 g6 g14 g7 g15 s1_3 s1n_3 VDD VSS xor_dual
x2_0 s1_0 s1n_0 s1_1 s1n_1 s2_0 s2n_0 VDD VSS xor_dual
x2_1 s1_2 s1n_2 s1_3 s1n_3 s2_1 s2n_1 VDD VSS xor_dual
x3 s2_0 s2n_0 s2_1 s2n_1 s3 s3n VDD VSS xor_dual

* OUTPUT DRIVERS
xdp s3 FOLD_P VDD VSS fold_driver
xdn s3n FOLD_N VDD VSS fold_driver
cwp FOLD_P VSS 60f
cwn FOLD_N VSS 60f
.ends fold

.subckt fold_replica P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 FOLD_EN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 VDD VSS
* Each tap runs through the fold's own cells, one AOI22 a level with the other pair held,
* so the coarse arbiters see the taps in the fold's time frame. R(k) is tap k inverted.
xb0 P0 b0 VDD VSS tap_buffer
xd0 P0 d0 VDD VSS tap_buffer
xg0 b0 FOLD_EN g0 VDD VSS fold_gate
x1_0 g0 VDD g0 VSS r1_0 VDD VSS xor_half
x2_0 r1_0 VDD r1_0 VSS r2_0 VDD VSS xor_half
x3_0 r2_0 VDD r2_0 VSS r3_0 VDD VSS xor_half
xo0 r3_0 o0 VDD VSS tap_buffer
xp0 o0 R0 VDD VSS tap_buffer
cw0 R0 VSS 8f

xb1 P1 b1 VDD VSS tap_buffer
xd1 P1 d1 VDD VSS tap_buffer
xg1 b1 FOLD_EN g1 VDD VSS fold_gate
x1_1 g1 VDD g1 VSS r1_1 VDD VSS xor_half
x2_1 r1_1 VDD r1_1 VSS r2_1 VDD VSS xor_half
x3_1 r2_1 VDD r2_1 VSS r3_1 VDD VSS xor_half
xo1 r3_1 o1 VDD VSS tap_buffer
xp1 o1 R1 VDD VSS tap_buffer
cw1 R1 VSS 8f

xb2 P2 b2 VDD VSS tap_buffer
xd2 P2 d2 VDD VSS tap_buffer
xg2 b2 FOLD_EN g2 VDD VSS fold_gate
x1_2 g2 VDD g2 VSS r1_2 VDD VSS xor_half
x2_2 r1_2 VDD r1_2 VSS r2_2 VDD VSS xor_half
x3_2 r2_2 VDD r2_2 VSS r3_2 VDD VSS xor_half
xo2 r3_2 o2 VDD VSS tap_buffer
xp2 o2 R2 VDD VSS tap_buffer
cw2 R2 VSS 8f

xb3 P3 b3 VDD VSS tap_buffer
xd3 P3 d3 VDD VSS tap_buffer
xg3 b3 FOLD_EN g3 VDD VSS fold_gate
x1_3 g3 VDD g3 VSS r1_3 VDD VSS xor_half
x2_3 r1_3 VDD r1_3 VSS r2_3 VDD VSS xor_half
x3_3 r2_3 VDD r2_3 VSS r3_3 VDD VSS xor_half
xo3 r3_3 o3 VDD VSS tap_buffer
xp3 o3 R3 VDD VSS tap_buffer
cw3 R3 VSS 8f

xb4 P4 b4 VDD VSS tap_buffer
xd4 P4 d4 VDD VSS tap_buffer
xg4 b4 FOLD_EN g4 VDD VSS fold_gate
x1_4 g4 VDD g4 VSS r1_4 VDD VSS xor_half
x2_4 r1_4 VDD r1_4 VSS r2_4 VDD VSS xor_half
x3_4 r2_4 VDD r2_4 VSS r3_4 VDD VSS xor_half
xo4 r3_4 o4 VDD VSS tap_buffer
xp4 o4 R4 VDD VSS tap_buffer
cw4 R4 VSS 8f

xb5 P5 b5 VDD VSS tap_buffer
xd5 P5 d5 VDD VSS tap_buffer
xg5 b5 FOLD_EN g5 VDD VSS fold_gate
x1_5 g5 VDD g5 VSS r1_5 VDD VSS xor_half
x2_5 r1_5 VDD r1_5 VSS r2_5 VDD VSS xor_half
x3_5 r2_5 VDD r2_5 VSS r3_5 VDD VSS xor_half
xo5 r3_5 o5 VDD VSS tap_buffer
xp5 o5 R5 VDD VSS tap_buffer
cw5 R5 VSS 8f

xb6 P6 b6 VDD VSS tap_buffer
xd6 P6 d6 VDD VSS tap_buffer
xg6 b6 FOLD_EN g6 VDD VSS fold_gate
x1_6 g6 VDD g6 VSS r1_6 VDD VSS xor_half
x2_6 r1_6 VDD r1_6 VSS r2_6 VDD VSS xor_half
x3_6 r2_6 VDD r2_6 VSS r3_6 VDD VSS xor_half
xo6 r3_6 o6 VDD VSS tap_buffer
xp6 o6 R6 VDD VSS tap_buffer
cw6 R6 VSS 8f

xb7 P7 b7 VDD VSS tap_buffer
xd7 P7 d7 VDD VSS tap_buffer
xg7 b7 FOLD_EN g7 VDD VSS fold_gate
x1_7 g7 VDD g7 VSS r1_7 VDD VSS xor_half
x2_7 r1_7 VDD r1_7 VSS r2_7 VDD VSS xor_half
x3_7 r2_7 VDD r2_7 VSS r3_7 VDD VSS xor_half
xo7 r3_7 o7 VDD VSS tap_buffer
xp7 o7 R7 VDD VSS tap_buffer
cw7 R7 VSS 8f

xb8 P8 b8 VDD VSS tap_buffer
xd8 P8 d8 VDD VSS tap_buffer
xg8 b8 FOLD_EN g8 VDD VSS fold_gate
x1_8 g8 VDD g8 VSS r1_8 VDD VSS xor_half
x2_8 r1_8 VDD r1_8 VSS r2_8 VDD VSS xor_half
x3_8 r2_8 VDD r2_8 VSS r3_8 VDD VSS xor_half
xo8 r3_8 o8 VDD VSS tap_buffer
xp8 o8 R8 VDD VSS tap_buffer
cw8 R8 VSS 8f

xb9 P9 b9 VDD VSS tap_buffer
xd9 P9 d9 VDD VSS tap_buffer
xg9 b9 FOLD_EN g9 VDD VSS fold_gate
x1_9 g9 VDD g9 VSS r1_9 VDD VSS xor_half
x2_9 r1_9 VDD r1_9 VSS r2_9 VDD VSS xor_half
x3_9 r2_9 VDD r2_9 VSS r3_9 VDD VSS xor_half
xo9 r3_9 o9 VDD VSS tap_buffer
xp9 o9 R9 VDD VSS tap_buffer
cw9 R9 VSS 8f

xb10 P10 b10 VDD VSS tap_buffer
xd10 P10 d10 VDD VSS tap_buffer
xg10 b10 FOLD_EN g10 VDD VSS fold_gate
x1_10 g10 VDD g10 VSS r1_10 VDD VSS xor_half
x2_10 r1_10 VDD r1_10 VSS r2_10 VDD VSS xor_half
x3_10 r2_10 VDD r2_10 VSS r3_10 VDD VSS xor_half
xo10 r3_10 o10 VDD VSS tap_buffer
xp10 o10 R10 VDD VSS tap_buffer
cw10 R10 VSS 8f

xb11 P11 b11 VDD VSS tap_buffer
xd11 P11 d11 VDD VSS tap_buffer
xg11 b11 FOLD_EN g11 VDD VSS fold_gate
x1_11 g11 VDD g11 VSS r1_11 VDD VSS xor_half
x2_11 r1_11 VDD r1_11 VSS r2_11 VDD VSS xor_half
x3_11 r2_11 VDD r2_11 VSS r3_11 VDD VSS xor_half
xo11 r3_11 o11 VDD VSS tap_buffer
xp11 o11 R11 VDD VSS tap_buffer
cw11 R11 VSS 8f

xb12 P12 b12 VDD VSS tap_buffer
xd12 P12 d12 VDD VSS tap_buffer
xg12 b12 FOLD_EN g12 VDD VSS fold_gate
x1_12 g12 VDD g12 VSS r1_12 VDD VSS xor_half
x2_12 r1_12 VDD r1_12 VSS r2_12 VDD VSS xor_half
x3_12 r2_12 VDD r2_12 VSS r3_12 VDD VSS xor_half
xo12 r3_12 o12 VDD VSS tap_buffer
xp12 o12 R12 VDD VSS tap_buffer
cw12 R12 VSS 8f

xb13 P13 b13 VDD VSS tap_buffer
xd13 P13 d13 VDD VSS tap_buffer
xg13 b13 FOLD_EN g13 VDD VSS fold_gate
x1_13 g13 VDD g13 VSS r1_13 VDD VSS xor_half
x2_13 r1_13 VDD r1_13 VSS r2_13 VDD VSS xor_half
x3_13 r2_13 VDD r2_13 VSS r3_13 VDD VSS xor_half
xo13 r3_13 o13 VDD VSS tap_buffer
xp13 o13 R13 VDD VSS tap_buffer
cw13 R13 VSS 8f

xb14 P14 b14 VDD VSS tap_buffer
xd14 P14 d14 VDD VSS tap_buffer
xg14 b14 FOLD_EN g14 VDD VSS fold_gate
x1_14 g14 VDD g14 VSS r1_14 VDD VSS xor_half
x2_14 r1_14 VDD r1_14 VSS r2_14 VDD VSS xor_half
x3_14 r2_14 VDD r2_14 VSS r3_14 VDD VSS xor_half
xo14 r3_14 o14 VDD VSS tap_buffer
xp14 o14 R14 VDD VSS tap_buffer
cw14 R14 VSS 8f

xb15 P15 b15 VDD VSS tap_buffer
xd15 P15 d15 VDD VSS tap_buffer
xg15 b15 FOLD_EN g15 VDD VSS fold_gate
x1_15 g15 VDD g15 VSS r1_15 VDD VSS xor_half
x2_15 r1_15 VDD r1_15 VSS r2_15 VDD VSS xor_half
x3_15 r2_15 VDD r2_15 VSS r3_15 VDD VSS xor_half
xo15 r3_15 o15 VDD VSS tap_buffer
xp15 o15 R15 VDD VSS tap_buffer
cw15 R15 VSS 8f
.ends fold_replica
