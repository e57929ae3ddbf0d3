fold and replica on sixteen ideal taps
.include spice/fold.spice
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 {vdd}
vck ck 0 0

* TAPS
* Taps k and k+8 start complementary, as in a running line, so the fold starts in a valid state.
vt0 t0 0 pulse(0 {vdd} 1.000000e-09 40p 40p 2.043333e-09 4.166667e-09)
rt0 t0 p0 100
vt1 t1 0 pulse(0 {vdd} 1.260417e-09 40p 40p 2.043333e-09 4.166667e-09)
rt1 t1 p1 100
vt2 t2 0 pulse(0 {vdd} 1.520833e-09 40p 40p 2.043333e-09 4.166667e-09)
rt2 t2 p2 100
vt3 t3 0 pulse(0 {vdd} 1.781250e-09 40p 40p 2.043333e-09 4.166667e-09)
rt3 t3 p3 100
vt4 t4 0 pulse(0 {vdd} 2.041667e-09 40p 40p 2.043333e-09 4.166667e-09)
rt4 t4 p4 100
vt5 t5 0 pulse(0 {vdd} 2.302083e-09 40p 40p 2.043333e-09 4.166667e-09)
rt5 t5 p5 100
vt6 t6 0 pulse(0 {vdd} 2.562500e-09 40p 40p 2.043333e-09 4.166667e-09)
rt6 t6 p6 100
vt7 t7 0 pulse(0 {vdd} 2.822917e-09 40p 40p 2.043333e-09 4.166667e-09)
rt7 t7 p7 100
vt8 t8 0 pulse({vdd} 0 1.000000e-09 40p 40p 2.043333e-09 4.166667e-09)
rt8 t8 p8 100
vt9 t9 0 pulse({vdd} 0 1.260417e-09 40p 40p 2.043333e-09 4.166667e-09)
rt9 t9 p9 100
vt10 t10 0 pulse({vdd} 0 1.520833e-09 40p 40p 2.043333e-09 4.166667e-09)
rt10 t10 p10 100
vt11 t11 0 pulse({vdd} 0 1.781250e-09 40p 40p 2.043333e-09 4.166667e-09)
rt11 t11 p11 100
vt12 t12 0 pulse({vdd} 0 2.041667e-09 40p 40p 2.043333e-09 4.166667e-09)
rt12 t12 p12 100
vt13 t13 0 pulse({vdd} 0 2.302083e-09 40p 40p 2.043333e-09 4.166667e-09)
rt13 t13 p13 100
vt14 t14 0 pulse({vdd} 0 2.562500e-09 40p 40p 2.043333e-09 4.166667e-09)
rt14 t14 p14 100
vt15 t15 0 pulse({vdd} 0 2.822917e-09 40p 40p 2.043333e-09 4.166667e-09)
rt15 t15 p15 100

* FOLD, REPLICA AND THEIR LOADS
xfold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 en fold_p fold_n vdd 0 fold
xrep p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 en r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd 0 fold_replica
xl0 p0 nl0 vdd 0 tap_buffer
xl1 p1 nl1 vdd 0 tap_buffer
xl2 p2 nl2 vdd 0 tap_buffer
xl3 p3 nl3 vdd 0 tap_buffer
xl4 p4 nl4 vdd 0 tap_buffer
xl5 p5 nl5 vdd 0 tap_buffer
xl6 p6 nl6 vdd 0 tap_buffer
xl7 p7 nl7 vdd 0 tap_buffer
xl8 p8 nl8 vdd 0 tap_buffer
xl9 p9 nl9 vdd 0 tap_buffer
xl10 p10 nl10 vdd 0 tap_buffer
xl11 p11 nl11 vdd 0 tap_buffer
xl12 p12 nl12 vdd 0 tap_buffer
xl13 p13 nl13 vdd 0 tap_buffer
xl14 p14 nl14 vdd 0 tap_buffer
xl15 p15 nl15 vdd 0 tap_buffer
xfa0 ck fold_p fold_n qf0 vdd 0 arbiter
xfa1 ck fold_p fold_n qf1 vdd 0 arbiter
xfa2 ck fold_p fold_n qf2 vdd 0 arbiter
xfa3 ck fold_p fold_n qf3 vdd 0 arbiter
xfa4 ck fold_p fold_n qf4 vdd 0 arbiter
xfa5 ck fold_p fold_n qf5 vdd 0 arbiter
xfa6 ck fold_p fold_n qf6 vdd 0 arbiter
xfa7 ck fold_p fold_n qf7 vdd 0 arbiter
xfa8 ck fold_p fold_n qf8 vdd 0 arbiter
xfa9 ck fold_p fold_n qf9 vdd 0 arbiter
xfa10 ck fold_p fold_n qf10 vdd 0 arbiter
xfa11 ck fold_p fold_n qf11 vdd 0 arbiter
xfa12 ck fold_p fold_n qf12 vdd 0 arbiter
xfa13 ck fold_p fold_n qf13 vdd 0 arbiter
xfa14 ck fold_p fold_n qf14 vdd 0 arbiter
xfa15 ck fold_p fold_n qf15 vdd 0 arbiter
xfa16 ck fold_p fold_n qf16 vdd 0 arbiter
xfa17 ck fold_p fold_n qf17 vdd 0 arbiter
xfa18 ck fold_p fold_n qf18 vdd 0 arbiter
xfa19 ck fold_p fold_n qf19 vdd 0 arbiter
xfa20 ck fold_p fold_n qf20 vdd 0 arbiter
xfa21 ck fold_p fold_n qf21 vdd 0 arbiter
xfa22 ck fold_p fold_n qf22 vdd 0 arbiter
xfa23 ck fold_p fold_n qf23 vdd 0 arbiter
xfa24 ck fold_p fold_n qf24 vdd 0 arbiter
xfa25 ck fold_p fold_n qf25 vdd 0 arbiter
xfa26 ck fold_p fold_n qf26 vdd 0 arbiter
xfa27 ck fold_p fold_n qf27 vdd 0 arbiter
xfa28 ck fold_p fold_n qf28 vdd 0 arbiter
xfa29 ck fold_p fold_n qf29 vdd 0 arbiter
xfa30 ck fold_p fold_n qf30 vdd 0 arbiter
xfa31 ck fold_p fold_n qf31 vdd 0 arbiter
xca0 ck r8 r0 qc0 vdd 0 arbiter
xca1 ck r9 r1 qc1 vdd 0 arbiter
xca2 ck r10 r2 qc2 vdd 0 arbiter
xca3 ck r11 r3 qc3 vdd 0 arbiter
xca4 ck r12 r4 qc4 vdd 0 arbiter
xca5 ck r13 r5 qc5 vdd 0 arbiter
xca6 ck r14 r6 qc6 vdd 0 arbiter
xca7 ck r15 r7 qc7 vdd 0 arbiter
xca8 ck r0 r8 qc8 vdd 0 arbiter
xca9 ck r1 r9 qc9 vdd 0 arbiter
xca10 ck r2 r10 qc10 vdd 0 arbiter
xca11 ck r3 r11 qc11 vdd 0 arbiter
xca12 ck r4 r12 qc12 vdd 0 arbiter
xca13 ck r5 r13 qc13 vdd 0 arbiter
xca14 ck r6 r14 qc14 vdd 0 arbiter
xca15 ck r7 r15 qc15 vdd 0 arbiter

.tran 10p 16n
.save v(vdd) v(fold_p) v(fold_n) v(r0) v(r8) v(p0)

.control
run
* the 16 crossings of the third period, against the tap edges
let half = v(vdd)[0]/2
meas tran t0 when v(p0)=$&half rise=3
let tau = 4.1666667e-9/16
let err = vector(16)
let cm = vector(16)
let k = 0
while k < 16
  let n = k + 1
  meas tran tc when v(fold_p)=v(fold_n) td=$&t0 cross=$&n
  let err[k] = tc - t0 - k*tau
  meas tran vc find v(fold_p) at=$&tc
  let cm[k] = vc
  let k = k + 1
end
meas tran trep when v(r8)=v(r0) td=$&t0 cross=1
let delay = mean(err)
let dev = err - delay
let worst = vecmax(abs(dev))*1e12
* Edges still in flight when tap 0 rises are counted from the replica, whose tap is unambiguous.
let delay_ps = (delay + tau*floor((trep - t0 - delay)/tau + 0.5))*1e12
let replica_ps = (trep - t0)*1e12
let cm_low = vecmin(cm)
let cm_high = vecmax(cm)
print dev
echo "fold_delay_ps = $&delay_ps"
echo "replica_delay_ps = $&replica_ps"
echo "fold_edge_error_ps = $&worst"
echo "fold_cross_low_v = $&cm_low"
echo "fold_cross_high_v = $&cm_high"
.endc
.end
