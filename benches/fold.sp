fold and hit replica on sixteen ideal taps
.include spice/fold.spice
.option trtol=1

* SUPPLIES
* The fold and the replica draw from vdd_fold alone, so their power can be taken apart.
vdd vdd 0 {vdd}
vfold vdd_fold 0 {vdd}
ven en 0 {vdd}

* TAPS
* 100 ps ramps through 100 ohm, tap k rising at 1 ns + k*T/16. Taps k and k+8 start
* complementary, as in a running line, so the fold starts from a valid state.
vt0 t0 0 pulse(0 {vdd} 1.000000n 100p 100p 1.983333n 4.166667n)
rt0 t0 p0 100
vt1 t1 0 pulse(0 {vdd} 1.260417n 100p 100p 1.983333n 4.166667n)
rt1 t1 p1 100
vt2 t2 0 pulse(0 {vdd} 1.520833n 100p 100p 1.983333n 4.166667n)
rt2 t2 p2 100
vt3 t3 0 pulse(0 {vdd} 1.781250n 100p 100p 1.983333n 4.166667n)
rt3 t3 p3 100
vt4 t4 0 pulse(0 {vdd} 2.041667n 100p 100p 1.983333n 4.166667n)
rt4 t4 p4 100
vt5 t5 0 pulse(0 {vdd} 2.302083n 100p 100p 1.983333n 4.166667n)
rt5 t5 p5 100
vt6 t6 0 pulse(0 {vdd} 2.562500n 100p 100p 1.983333n 4.166667n)
rt6 t6 p6 100
vt7 t7 0 pulse(0 {vdd} 2.822917n 100p 100p 1.983333n 4.166667n)
rt7 t7 p7 100
vt8 t8 0 pulse({vdd} 0 1.000000n 100p 100p 1.983333n 4.166667n)
rt8 t8 p8 100
vt9 t9 0 pulse({vdd} 0 1.260417n 100p 100p 1.983333n 4.166667n)
rt9 t9 p9 100
vt10 t10 0 pulse({vdd} 0 1.520833n 100p 100p 1.983333n 4.166667n)
rt10 t10 p10 100
vt11 t11 0 pulse({vdd} 0 1.781250n 100p 100p 1.983333n 4.166667n)
rt11 t11 p11 100
vt12 t12 0 pulse({vdd} 0 2.041667n 100p 100p 1.983333n 4.166667n)
rt12 t12 p12 100
vt13 t13 0 pulse({vdd} 0 2.302083n 100p 100p 1.983333n 4.166667n)
rt13 t13 p13 100
vt14 t14 0 pulse({vdd} 0 2.562500n 100p 100p 1.983333n 4.166667n)
rt14 t14 p14 100
vt15 t15 0 pulse({vdd} 0 2.822917n 100p 100p 1.983333n 4.166667n)
rt15 t15 p15 100

* TAP LOADS
* Each tap also drives its coarse tap buffer and the line's dummy detector input.
xc0 p0 c0 vdd 0 tap_buffer
xd0 p0 d0 vdd 0 tap_buffer
xc1 p1 c1 vdd 0 tap_buffer
xd1 p1 d1 vdd 0 tap_buffer
xc2 p2 c2 vdd 0 tap_buffer
xd2 p2 d2 vdd 0 tap_buffer
xc3 p3 c3 vdd 0 tap_buffer
xd3 p3 d3 vdd 0 tap_buffer
xc4 p4 c4 vdd 0 tap_buffer
xd4 p4 d4 vdd 0 tap_buffer
xc5 p5 c5 vdd 0 tap_buffer
xd5 p5 d5 vdd 0 tap_buffer
xc6 p6 c6 vdd 0 tap_buffer
xd6 p6 d6 vdd 0 tap_buffer
xc7 p7 c7 vdd 0 tap_buffer
xd7 p7 d7 vdd 0 tap_buffer
xc8 p8 c8 vdd 0 tap_buffer
xd8 p8 d8 vdd 0 tap_buffer
xc9 p9 c9 vdd 0 tap_buffer
xd9 p9 d9 vdd 0 tap_buffer
xc10 p10 c10 vdd 0 tap_buffer
xd10 p10 d10 vdd 0 tap_buffer
xc11 p11 c11 vdd 0 tap_buffer
xd11 p11 d11 vdd 0 tap_buffer
xc12 p12 c12 vdd 0 tap_buffer
xd12 p12 d12 vdd 0 tap_buffer
xc13 p13 c13 vdd 0 tap_buffer
xd13 p13 d13 vdd 0 tap_buffer
xc14 p14 c14 vdd 0 tap_buffer
xd14 p14 d14 vdd 0 tap_buffer
xc15 p15 c15 vdd 0 tap_buffer
xd15 p15 d15 vdd 0 tap_buffer

* FOLD AND THE 32 FINE ARBITERS
* Arbiter clocks are held low, as before a hit.
xfold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 en fold_p fold_n vdd_fold 0 fold
vck ck 0 0
xa0 ck fold_p fold_n q0 vdd 0 arbiter
xa1 ck fold_p fold_n q1 vdd 0 arbiter
xa2 ck fold_p fold_n q2 vdd 0 arbiter
xa3 ck fold_p fold_n q3 vdd 0 arbiter
xa4 ck fold_p fold_n q4 vdd 0 arbiter
xa5 ck fold_p fold_n q5 vdd 0 arbiter
xa6 ck fold_p fold_n q6 vdd 0 arbiter
xa7 ck fold_p fold_n q7 vdd 0 arbiter
xa8 ck fold_p fold_n q8 vdd 0 arbiter
xa9 ck fold_p fold_n q9 vdd 0 arbiter
xa10 ck fold_p fold_n q10 vdd 0 arbiter
xa11 ck fold_p fold_n q11 vdd 0 arbiter
xa12 ck fold_p fold_n q12 vdd 0 arbiter
xa13 ck fold_p fold_n q13 vdd 0 arbiter
xa14 ck fold_p fold_n q14 vdd 0 arbiter
xa15 ck fold_p fold_n q15 vdd 0 arbiter
xa16 ck fold_p fold_n q16 vdd 0 arbiter
xa17 ck fold_p fold_n q17 vdd 0 arbiter
xa18 ck fold_p fold_n q18 vdd 0 arbiter
xa19 ck fold_p fold_n q19 vdd 0 arbiter
xa20 ck fold_p fold_n q20 vdd 0 arbiter
xa21 ck fold_p fold_n q21 vdd 0 arbiter
xa22 ck fold_p fold_n q22 vdd 0 arbiter
xa23 ck fold_p fold_n q23 vdd 0 arbiter
xa24 ck fold_p fold_n q24 vdd 0 arbiter
xa25 ck fold_p fold_n q25 vdd 0 arbiter
xa26 ck fold_p fold_n q26 vdd 0 arbiter
xa27 ck fold_p fold_n q27 vdd 0 arbiter
xa28 ck fold_p fold_n q28 vdd 0 arbiter
xa29 ck fold_p fold_n q29 vdd 0 arbiter
xa30 ck fold_p fold_n q30 vdd 0 arbiter
xa31 ck fold_p fold_n q31 vdd 0 arbiter

* HIT REPLICA AND ITS LOAD
* HIT rises at 2 ns, in the first period, so the replica is idle while the fold's power is taken.
* Its load stands for the bank's tree: 32 starved_pair inputs and 100 fF of wire, biased from vtoi.
* VCN only sets the operating point of these loads.
vhit hit_source 0 pwl(0 0 2n 0 2.1n {vdd})
rhit hit_source hit 100
xreplica hit en hit_f vdd_fold 0 hit_replica
vcn vcn 0 {vdd/2}
xvtoi vcn vbn vbp vbn_b vbp_b vdd 0 vtoi
cvbn_b vbn_b 0 1p
cvbp_b vbp_b vdd 1p
xe0 hit_f e0 m0 vbn_b vbp_b vdd 0 starved_pair
xe1 hit_f e1 m1 vbn_b vbp_b vdd 0 starved_pair
xe2 hit_f e2 m2 vbn_b vbp_b vdd 0 starved_pair
xe3 hit_f e3 m3 vbn_b vbp_b vdd 0 starved_pair
xe4 hit_f e4 m4 vbn_b vbp_b vdd 0 starved_pair
xe5 hit_f e5 m5 vbn_b vbp_b vdd 0 starved_pair
xe6 hit_f e6 m6 vbn_b vbp_b vdd 0 starved_pair
xe7 hit_f e7 m7 vbn_b vbp_b vdd 0 starved_pair
xe8 hit_f e8 m8 vbn_b vbp_b vdd 0 starved_pair
xe9 hit_f e9 m9 vbn_b vbp_b vdd 0 starved_pair
xe10 hit_f e10 m10 vbn_b vbp_b vdd 0 starved_pair
xe11 hit_f e11 m11 vbn_b vbp_b vdd 0 starved_pair
xe12 hit_f e12 m12 vbn_b vbp_b vdd 0 starved_pair
xe13 hit_f e13 m13 vbn_b vbp_b vdd 0 starved_pair
xe14 hit_f e14 m14 vbn_b vbp_b vdd 0 starved_pair
xe15 hit_f e15 m15 vbn_b vbp_b vdd 0 starved_pair
xe16 hit_f e16 m16 vbn_b vbp_b vdd 0 starved_pair
xe17 hit_f e17 m17 vbn_b vbp_b vdd 0 starved_pair
xe18 hit_f e18 m18 vbn_b vbp_b vdd 0 starved_pair
xe19 hit_f e19 m19 vbn_b vbp_b vdd 0 starved_pair
xe20 hit_f e20 m20 vbn_b vbp_b vdd 0 starved_pair
xe21 hit_f e21 m21 vbn_b vbp_b vdd 0 starved_pair
xe22 hit_f e22 m22 vbn_b vbp_b vdd 0 starved_pair
xe23 hit_f e23 m23 vbn_b vbp_b vdd 0 starved_pair
xe24 hit_f e24 m24 vbn_b vbp_b vdd 0 starved_pair
xe25 hit_f e25 m25 vbn_b vbp_b vdd 0 starved_pair
xe26 hit_f e26 m26 vbn_b vbp_b vdd 0 starved_pair
xe27 hit_f e27 m27 vbn_b vbp_b vdd 0 starved_pair
xe28 hit_f e28 m28 vbn_b vbp_b vdd 0 starved_pair
xe29 hit_f e29 m29 vbn_b vbp_b vdd 0 starved_pair
xe30 hit_f e30 m30 vbn_b vbp_b vdd 0 starved_pair
xe31 hit_f e31 m31 vbn_b vbp_b vdd 0 starved_pair
chit hit_f 0 100f

.tran 2p 10.2n

.control
save v(vdd) i(vfold) v(hit) v(hit_f) v(fold_p) v(fold_n) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(xfold.t0) v(xfold.p_or2_0) v(xfold.xp4_0.ai) v(xfold.p_or4_0) v(xfold.xp8.ai) v(xfold.p_or8) v(xfold.xpout.mid) v(xfold.t1) v(xfold.n_or2_0) v(xfold.xn4_0.ai) v(xfold.n_or4_0) v(xfold.xn8.ai) v(xfold.n_or8) v(xfold.xnout.mid)
run
set filetype=binary
write fold.raw
.endc
.end
