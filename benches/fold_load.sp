fold under its 32 fine arbiters, fired in sequence across a crossing
.include spice/fold.spice
.option trtol=1

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 {vdd}

* TAPS
* As in the fold bench: 100 ps ramps through 100 ohm, each tap with its two other loads.
vt0 t0 0 pulse(0 {vdd} 1.000000n 100p 100p 1.983333n 4.166667n)
rt0 t0 p0 100
xc0 p0 c0 vdd 0 tap_buffer
xd0 p0 d0 vdd 0 tap_buffer
vt1 t1 0 pulse(0 {vdd} 1.260417n 100p 100p 1.983333n 4.166667n)
rt1 t1 p1 100
xc1 p1 c1 vdd 0 tap_buffer
xd1 p1 d1 vdd 0 tap_buffer
vt2 t2 0 pulse(0 {vdd} 1.520833n 100p 100p 1.983333n 4.166667n)
rt2 t2 p2 100
xc2 p2 c2 vdd 0 tap_buffer
xd2 p2 d2 vdd 0 tap_buffer
vt3 t3 0 pulse(0 {vdd} 1.781250n 100p 100p 1.983333n 4.166667n)
rt3 t3 p3 100
xc3 p3 c3 vdd 0 tap_buffer
xd3 p3 d3 vdd 0 tap_buffer
vt4 t4 0 pulse(0 {vdd} 2.041667n 100p 100p 1.983333n 4.166667n)
rt4 t4 p4 100
xc4 p4 c4 vdd 0 tap_buffer
xd4 p4 d4 vdd 0 tap_buffer
vt5 t5 0 pulse(0 {vdd} 2.302083n 100p 100p 1.983333n 4.166667n)
rt5 t5 p5 100
xc5 p5 c5 vdd 0 tap_buffer
xd5 p5 d5 vdd 0 tap_buffer
vt6 t6 0 pulse(0 {vdd} 2.562500n 100p 100p 1.983333n 4.166667n)
rt6 t6 p6 100
xc6 p6 c6 vdd 0 tap_buffer
xd6 p6 d6 vdd 0 tap_buffer
vt7 t7 0 pulse(0 {vdd} 2.822917n 100p 100p 1.983333n 4.166667n)
rt7 t7 p7 100
xc7 p7 c7 vdd 0 tap_buffer
xd7 p7 d7 vdd 0 tap_buffer
vt8 t8 0 pulse({vdd} 0 1.000000n 100p 100p 1.983333n 4.166667n)
rt8 t8 p8 100
xc8 p8 c8 vdd 0 tap_buffer
xd8 p8 d8 vdd 0 tap_buffer
vt9 t9 0 pulse({vdd} 0 1.260417n 100p 100p 1.983333n 4.166667n)
rt9 t9 p9 100
xc9 p9 c9 vdd 0 tap_buffer
xd9 p9 d9 vdd 0 tap_buffer
vt10 t10 0 pulse({vdd} 0 1.520833n 100p 100p 1.983333n 4.166667n)
rt10 t10 p10 100
xc10 p10 c10 vdd 0 tap_buffer
xd10 p10 d10 vdd 0 tap_buffer
vt11 t11 0 pulse({vdd} 0 1.781250n 100p 100p 1.983333n 4.166667n)
rt11 t11 p11 100
xc11 p11 c11 vdd 0 tap_buffer
xd11 p11 d11 vdd 0 tap_buffer
vt12 t12 0 pulse({vdd} 0 2.041667n 100p 100p 1.983333n 4.166667n)
rt12 t12 p12 100
xc12 p12 c12 vdd 0 tap_buffer
xd12 p12 d12 vdd 0 tap_buffer
vt13 t13 0 pulse({vdd} 0 2.302083n 100p 100p 1.983333n 4.166667n)
rt13 t13 p13 100
xc13 p13 c13 vdd 0 tap_buffer
xd13 p13 d13 vdd 0 tap_buffer
vt14 t14 0 pulse({vdd} 0 2.562500n 100p 100p 1.983333n 4.166667n)
rt14 t14 p14 100
xc14 p14 c14 vdd 0 tap_buffer
xd14 p14 d14 vdd 0 tap_buffer
vt15 t15 0 pulse({vdd} 0 2.822917n 100p 100p 1.983333n 4.166667n)
rt15 t15 p15 100
xc15 p15 c15 vdd 0 tap_buffer
xd15 p15 d15 vdd 0 tap_buffer

* FOLD
xfold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 en fold_p fold_n vdd 0 fold

* ARBITERS
* Each clock comes through its own ck_driver from an element-like edge (120 ps ramp through 1 kohm).
* The sources step 8 ps apart from first. The control block sets first so that the clocks of
* arbiters 15 and 16 fall either side of the crossing under test. Arbiter 15 alone fires in the
* kickback run.
.param fire_all=0 fire_one=0 first=10n step=8p
vs0 s0 0 pwl(0 0 {first+0*step} 0 {first+0*step+120p} {vdd*fire_all})
rs0 s0 g0 1k
xk0 g0 k0 vdd 0 ck_driver
xa0 k0 fold_p fold_n q0 vdd 0 arbiter
vs1 s1 0 pwl(0 0 {first+1*step} 0 {first+1*step+120p} {vdd*fire_all})
rs1 s1 g1 1k
xk1 g1 k1 vdd 0 ck_driver
xa1 k1 fold_p fold_n q1 vdd 0 arbiter
vs2 s2 0 pwl(0 0 {first+2*step} 0 {first+2*step+120p} {vdd*fire_all})
rs2 s2 g2 1k
xk2 g2 k2 vdd 0 ck_driver
xa2 k2 fold_p fold_n q2 vdd 0 arbiter
vs3 s3 0 pwl(0 0 {first+3*step} 0 {first+3*step+120p} {vdd*fire_all})
rs3 s3 g3 1k
xk3 g3 k3 vdd 0 ck_driver
xa3 k3 fold_p fold_n q3 vdd 0 arbiter
vs4 s4 0 pwl(0 0 {first+4*step} 0 {first+4*step+120p} {vdd*fire_all})
rs4 s4 g4 1k
xk4 g4 k4 vdd 0 ck_driver
xa4 k4 fold_p fold_n q4 vdd 0 arbiter
vs5 s5 0 pwl(0 0 {first+5*step} 0 {first+5*step+120p} {vdd*fire_all})
rs5 s5 g5 1k
xk5 g5 k5 vdd 0 ck_driver
xa5 k5 fold_p fold_n q5 vdd 0 arbiter
vs6 s6 0 pwl(0 0 {first+6*step} 0 {first+6*step+120p} {vdd*fire_all})
rs6 s6 g6 1k
xk6 g6 k6 vdd 0 ck_driver
xa6 k6 fold_p fold_n q6 vdd 0 arbiter
vs7 s7 0 pwl(0 0 {first+7*step} 0 {first+7*step+120p} {vdd*fire_all})
rs7 s7 g7 1k
xk7 g7 k7 vdd 0 ck_driver
xa7 k7 fold_p fold_n q7 vdd 0 arbiter
vs8 s8 0 pwl(0 0 {first+8*step} 0 {first+8*step+120p} {vdd*fire_all})
rs8 s8 g8 1k
xk8 g8 k8 vdd 0 ck_driver
xa8 k8 fold_p fold_n q8 vdd 0 arbiter
vs9 s9 0 pwl(0 0 {first+9*step} 0 {first+9*step+120p} {vdd*fire_all})
rs9 s9 g9 1k
xk9 g9 k9 vdd 0 ck_driver
xa9 k9 fold_p fold_n q9 vdd 0 arbiter
vs10 s10 0 pwl(0 0 {first+10*step} 0 {first+10*step+120p} {vdd*fire_all})
rs10 s10 g10 1k
xk10 g10 k10 vdd 0 ck_driver
xa10 k10 fold_p fold_n q10 vdd 0 arbiter
vs11 s11 0 pwl(0 0 {first+11*step} 0 {first+11*step+120p} {vdd*fire_all})
rs11 s11 g11 1k
xk11 g11 k11 vdd 0 ck_driver
xa11 k11 fold_p fold_n q11 vdd 0 arbiter
vs12 s12 0 pwl(0 0 {first+12*step} 0 {first+12*step+120p} {vdd*fire_all})
rs12 s12 g12 1k
xk12 g12 k12 vdd 0 ck_driver
xa12 k12 fold_p fold_n q12 vdd 0 arbiter
vs13 s13 0 pwl(0 0 {first+13*step} 0 {first+13*step+120p} {vdd*fire_all})
rs13 s13 g13 1k
xk13 g13 k13 vdd 0 ck_driver
xa13 k13 fold_p fold_n q13 vdd 0 arbiter
vs14 s14 0 pwl(0 0 {first+14*step} 0 {first+14*step+120p} {vdd*fire_all})
rs14 s14 g14 1k
xk14 g14 k14 vdd 0 ck_driver
xa14 k14 fold_p fold_n q14 vdd 0 arbiter
vs15 s15 0 pwl(0 0 {first+15*step} 0 {first+15*step+120p} {vdd*max(fire_all,fire_one)})
rs15 s15 g15 1k
xk15 g15 k15 vdd 0 ck_driver
xa15 k15 fold_p fold_n q15 vdd 0 arbiter
vs16 s16 0 pwl(0 0 {first+16*step} 0 {first+16*step+120p} {vdd*fire_all})
rs16 s16 g16 1k
xk16 g16 k16 vdd 0 ck_driver
xa16 k16 fold_p fold_n q16 vdd 0 arbiter
vs17 s17 0 pwl(0 0 {first+17*step} 0 {first+17*step+120p} {vdd*fire_all})
rs17 s17 g17 1k
xk17 g17 k17 vdd 0 ck_driver
xa17 k17 fold_p fold_n q17 vdd 0 arbiter
vs18 s18 0 pwl(0 0 {first+18*step} 0 {first+18*step+120p} {vdd*fire_all})
rs18 s18 g18 1k
xk18 g18 k18 vdd 0 ck_driver
xa18 k18 fold_p fold_n q18 vdd 0 arbiter
vs19 s19 0 pwl(0 0 {first+19*step} 0 {first+19*step+120p} {vdd*fire_all})
rs19 s19 g19 1k
xk19 g19 k19 vdd 0 ck_driver
xa19 k19 fold_p fold_n q19 vdd 0 arbiter
vs20 s20 0 pwl(0 0 {first+20*step} 0 {first+20*step+120p} {vdd*fire_all})
rs20 s20 g20 1k
xk20 g20 k20 vdd 0 ck_driver
xa20 k20 fold_p fold_n q20 vdd 0 arbiter
vs21 s21 0 pwl(0 0 {first+21*step} 0 {first+21*step+120p} {vdd*fire_all})
rs21 s21 g21 1k
xk21 g21 k21 vdd 0 ck_driver
xa21 k21 fold_p fold_n q21 vdd 0 arbiter
vs22 s22 0 pwl(0 0 {first+22*step} 0 {first+22*step+120p} {vdd*fire_all})
rs22 s22 g22 1k
xk22 g22 k22 vdd 0 ck_driver
xa22 k22 fold_p fold_n q22 vdd 0 arbiter
vs23 s23 0 pwl(0 0 {first+23*step} 0 {first+23*step+120p} {vdd*fire_all})
rs23 s23 g23 1k
xk23 g23 k23 vdd 0 ck_driver
xa23 k23 fold_p fold_n q23 vdd 0 arbiter
vs24 s24 0 pwl(0 0 {first+24*step} 0 {first+24*step+120p} {vdd*fire_all})
rs24 s24 g24 1k
xk24 g24 k24 vdd 0 ck_driver
xa24 k24 fold_p fold_n q24 vdd 0 arbiter
vs25 s25 0 pwl(0 0 {first+25*step} 0 {first+25*step+120p} {vdd*fire_all})
rs25 s25 g25 1k
xk25 g25 k25 vdd 0 ck_driver
xa25 k25 fold_p fold_n q25 vdd 0 arbiter
vs26 s26 0 pwl(0 0 {first+26*step} 0 {first+26*step+120p} {vdd*fire_all})
rs26 s26 g26 1k
xk26 g26 k26 vdd 0 ck_driver
xa26 k26 fold_p fold_n q26 vdd 0 arbiter
vs27 s27 0 pwl(0 0 {first+27*step} 0 {first+27*step+120p} {vdd*fire_all})
rs27 s27 g27 1k
xk27 g27 k27 vdd 0 ck_driver
xa27 k27 fold_p fold_n q27 vdd 0 arbiter
vs28 s28 0 pwl(0 0 {first+28*step} 0 {first+28*step+120p} {vdd*fire_all})
rs28 s28 g28 1k
xk28 g28 k28 vdd 0 ck_driver
xa28 k28 fold_p fold_n q28 vdd 0 arbiter
vs29 s29 0 pwl(0 0 {first+29*step} 0 {first+29*step+120p} {vdd*fire_all})
rs29 s29 g29 1k
xk29 g29 k29 vdd 0 ck_driver
xa29 k29 fold_p fold_n q29 vdd 0 arbiter
vs30 s30 0 pwl(0 0 {first+30*step} 0 {first+30*step+120p} {vdd*fire_all})
rs30 s30 g30 1k
xk30 g30 k30 vdd 0 ck_driver
xa30 k30 fold_p fold_n q30 vdd 0 arbiter
vs31 s31 0 pwl(0 0 {first+31*step} 0 {first+31*step+120p} {vdd*fire_all})
rs31 s31 g31 1k
xk31 g31 k31 vdd 0 ck_driver
xa31 k31 fold_p fold_n q31 vdd 0 arbiter

* CLOCK DRIVER PROBE
* One more driver and arbiter, off the fold, fire at 3 ns in every run to time the driver.
vsprobe sprobe 0 pwl(0 0 3n 0 3.12n {vdd})
rsprobe sprobe gprobe 1k
xkprobe gprobe kprobe vdd 0 ck_driver
vprobe_p probe_p 0 {vdd/2}
vprobe_n probe_n 0 {vdd/2}
xaprobe kprobe probe_p probe_n qprobe vdd 0 arbiter

.control
save v(vdd) v(fold_p) v(fold_n) v(sprobe) v(kprobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)

* NONE FIRED
tran 2p 13n
let half_supply = 0.5 * v(vdd)[0]
meas tran source_edge when v(sprobe)=half_supply rise=1
meas tran clock_edge when v(kprobe)=half_supply rise=1
meas tran cross_none when v(fold_p)=v(fold_n) cross=1 td=10n
meas tran later_none when v(fold_p)=v(fold_n) cross=8 td=10n
let driver_delay = clock_edge - source_edge
let start = cross_none - driver_delay - 15.5 * 8p - 60p
set start_s = "$&start"
set cross_none_s = "$&cross_none"
set later_none_s = "$&later_none"
let driver_ps = driver_delay * 1e12
echo "ck_driver_delay_ps = $&driver_ps"

* ALL FIRED
alterparam first = $start_s
alterparam fire_all = 1
reset
tran 2p 13n
meas tran cross_all when v(fold_p)=v(fold_n) cross=1 td=10n
meas tran later_all when v(fold_p)=v(fold_n) cross=8 td=10n
meas tran final_0 find v(q0) at=12.9n
meas tran final_1 find v(q1) at=12.9n
meas tran final_2 find v(q2) at=12.9n
meas tran final_3 find v(q3) at=12.9n
meas tran final_4 find v(q4) at=12.9n
meas tran final_5 find v(q5) at=12.9n
meas tran final_6 find v(q6) at=12.9n
meas tran final_7 find v(q7) at=12.9n
meas tran final_8 find v(q8) at=12.9n
meas tran final_9 find v(q9) at=12.9n
meas tran final_10 find v(q10) at=12.9n
meas tran final_11 find v(q11) at=12.9n
meas tran final_12 find v(q12) at=12.9n
meas tran final_13 find v(q13) at=12.9n
meas tran final_14 find v(q14) at=12.9n
meas tran final_15 find v(q15) at=12.9n
meas tran final_16 find v(q16) at=12.9n
meas tran final_17 find v(q17) at=12.9n
meas tran final_18 find v(q18) at=12.9n
meas tran final_19 find v(q19) at=12.9n
meas tran final_20 find v(q20) at=12.9n
meas tran final_21 find v(q21) at=12.9n
meas tran final_22 find v(q22) at=12.9n
meas tran final_23 find v(q23) at=12.9n
meas tran final_24 find v(q24) at=12.9n
meas tran final_25 find v(q25) at=12.9n
meas tran final_26 find v(q26) at=12.9n
meas tran final_27 find v(q27) at=12.9n
meas tran final_28 find v(q28) at=12.9n
meas tran final_29 find v(q29) at=12.9n
meas tran final_30 find v(q30) at=12.9n
meas tran final_31 find v(q31) at=12.9n
let high_count = (final_0 gt 0.5 * v(vdd)[0]) + (final_1 gt 0.5 * v(vdd)[0]) + (final_2 gt 0.5 * v(vdd)[0]) + (final_3 gt 0.5 * v(vdd)[0]) + (final_4 gt 0.5 * v(vdd)[0]) + (final_5 gt 0.5 * v(vdd)[0]) + (final_6 gt 0.5 * v(vdd)[0]) + (final_7 gt 0.5 * v(vdd)[0]) + (final_8 gt 0.5 * v(vdd)[0]) + (final_9 gt 0.5 * v(vdd)[0]) + (final_10 gt 0.5 * v(vdd)[0]) + (final_11 gt 0.5 * v(vdd)[0]) + (final_12 gt 0.5 * v(vdd)[0]) + (final_13 gt 0.5 * v(vdd)[0]) + (final_14 gt 0.5 * v(vdd)[0]) + (final_15 gt 0.5 * v(vdd)[0]) + (final_16 gt 0.5 * v(vdd)[0]) + (final_17 gt 0.5 * v(vdd)[0]) + (final_18 gt 0.5 * v(vdd)[0]) + (final_19 gt 0.5 * v(vdd)[0]) + (final_20 gt 0.5 * v(vdd)[0]) + (final_21 gt 0.5 * v(vdd)[0]) + (final_22 gt 0.5 * v(vdd)[0]) + (final_23 gt 0.5 * v(vdd)[0]) + (final_24 gt 0.5 * v(vdd)[0]) + (final_25 gt 0.5 * v(vdd)[0]) + (final_26 gt 0.5 * v(vdd)[0]) + (final_27 gt 0.5 * v(vdd)[0]) + (final_28 gt 0.5 * v(vdd)[0]) + (final_29 gt 0.5 * v(vdd)[0]) + (final_30 gt 0.5 * v(vdd)[0]) + (final_31 gt 0.5 * v(vdd)[0])
echo "arbiters_high = $&high_count"
let shift_ps = (later_all - $later_none_s) * 1e12
let window_ps = (cross_all - $cross_none_s) * 1e12
echo "crossing_shift_ps = $&shift_ps"
echo "window_crossing_shift_ps = $&window_ps"

* ONE FIRED
alterparam fire_all = 0
alterparam fire_one = 1
reset
tran 2p 13n
meas tran cross_one when v(fold_p)=v(fold_n) cross=1 td=10n
let kick_ps = (cross_one - $cross_none_s) * 1e12
echo "kickback_ps = $&kick_ps"
.endc
.end
