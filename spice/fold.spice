.subckt fold P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 FOLD_EN FOLD_P FOLD_N VDD VSS

* PRODUCT TERMS
* Term k, P(k) and P(k+9), is active from the rising edge of P(k) to that of P(k+1), and fold_term
* gives it active low. The terms are never gated, so every tap sees the same two inputs in and
* out of a shot.
xt0 P0 P9 t0 VDD VSS fold_term
xt1 P1 P10 t1 VDD VSS fold_term
xt2 P2 P11 t2 VDD VSS fold_term
xt3 P3 P12 t3 VDD VSS fold_term
xt4 P4 P13 t4 VDD VSS fold_term
xt5 P5 P14 t5 VDD VSS fold_term
xt6 P6 P15 t6 VDD VSS fold_term
xt7 P7 P0 t7 VDD VSS fold_term
xt8 P8 P1 t8 VDD VSS fold_term
xt9 P9 P2 t9 VDD VSS fold_term
xt10 P10 P3 t10 VDD VSS fold_term
xt11 P11 P4 t11 VDD VSS fold_term
xt12 P12 P5 t12 VDD VSS fold_term
xt13 P13 P6 t13 VDD VSS fold_term
xt14 P14 P7 t14 VDD VSS fold_term
xt15 P15 P8 t15 VDD VSS fold_term

* FOLD_P, TERMS 0, 2, 4, 6, 8, 10, 12 AND 14
xp2_0 t0 t2 FOLD_EN p_or2_0 VDD VSS fold_or2
xp2_1 t4 t6 FOLD_EN p_or2_1 VDD VSS fold_or2
xp2_2 t8 t10 FOLD_EN p_or2_2 VDD VSS fold_or2
xp2_3 t12 t14 FOLD_EN p_or2_3 VDD VSS fold_or2
xp4_0 p_or2_0 p_or2_1 p_or4_0 VDD VSS fold_or4
xp4_1 p_or2_2 p_or2_3 p_or4_1 VDD VSS fold_or4
xp8 p_or4_0 p_or4_1 p_or8 VDD VSS fold_or8
xpout p_or8 FOLD_P VDD VSS fold_out

* FOLD_N, TERMS 1, 3, 5, 7, 9, 11, 13 AND 15
xn2_0 t1 t3 FOLD_EN n_or2_0 VDD VSS fold_or2
xn2_1 t5 t7 FOLD_EN n_or2_1 VDD VSS fold_or2
xn2_2 t9 t11 FOLD_EN n_or2_2 VDD VSS fold_or2
xn2_3 t13 t15 FOLD_EN n_or2_3 VDD VSS fold_or2
xn4_0 n_or2_0 n_or2_1 n_or4_0 VDD VSS fold_or4
xn4_1 n_or2_2 n_or2_3 n_or4_1 VDD VSS fold_or4
xn8 n_or4_0 n_or4_1 n_or8 VDD VSS fold_or8
xnout n_or8 FOLD_N VDD VSS fold_out

* WIRE ESTIMATES
* About 300 um of narrow metal each, along the arbiter row and back to the fold. The two rails
* are shielded from each other, because they switch in opposite directions.
cwp FOLD_P VSS 25f
cwn FOLD_N VSS 25f
.ends fold

.subckt hit_replica HIT FOLD_EN HIT_F VDD VSS
* One term's path through the fold with the same cells and the same loads on every node, so
* HIT_F follows HIT by the fold's own delay. FOLD_EN takes the place of the term's closing tap,
* which holds HIT_F low outside a shot.
xterm HIT FOLD_EN t VDD VSS fold_term
xor2 t VDD VDD a VDD VSS fold_or2
xor4 a VSS b VDD VSS fold_or4
xor8 b VSS c VDD VSS fold_or8
xout c HIT_F VDD VSS hit_out
.ends hit_replica
