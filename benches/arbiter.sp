StrongARM arbiter with a 1 mV input
* KLU factors these netlists several times faster than the default solver.
.option klu

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK
* A bank element output: tap_buffer, then a 2x inverter made of two tap_buffer.
* The source is inverted three times, so CK rises at 10, 30, 50 and 70 ns.
vclock clock_source 0 pulse({vdd} 0 10n 40p 40p 10n 20n)
rclock clock_source clock_in 50
x1 clock_in clock_a vdd 0 tap_buffer
x2 clock_a clock_b vdd 0 tap_buffer
x3 clock_b ck vdd 0 tap_buffer
x4 clock_b ck vdd 0 tap_buffer

* INPUTS
* Full-swing edges while CK is low, settling 2 ns before CK rises at mid-supply
* with INP - INN = -1, +1, -1, +1 mV.
.param mid={vdd/2} half=0.5m
vinp inp_source 0 pwl(0 {mid-half}
+ 1n {mid-half} 1.05n 0 3n 0 3.05n {mid-half}
+ 21n {mid-half} 21.05n {vdd} 24n {vdd} 24.05n {mid+half}
+ 41n {mid+half} 41.05n 0 44n 0 44.05n {mid-half}
+ 61n {mid-half} 61.05n {vdd} 64n {vdd} 64.05n {mid+half})
vinn inn_source 0 pwl(0 {mid+half}
+ 1n {mid+half} 1.05n {vdd} 3n {vdd} 3.05n {mid+half}
+ 21n {mid+half} 21.05n 0 24n 0 24.05n {mid-half}
+ 41n {mid-half} 41.05n {vdd} 44n {vdd} 44.05n {mid+half}
+ 61n {mid+half} 61.05n 0 64n 0 64.05n {mid-half})
rinp inp_source inp 50
rinn inn_source inn 50

* DEVICE UNDER TEST AND ITS LOAD
xdut ck inp inn q vdd 0 arbiter
xload q q_load vdd 0 tap_buffer

.tran 10p 80n
.save v(ck) v(q) v(inp) v(inn) v(vdd)

.control
run
let half_supply = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* decisions at the end of each high phase, and held at the end of each low phase
meas tran q1 find v(q) at=19.5n
meas tran q1_held find v(q) at=29.5n
meas tran q2 find v(q) at=39.5n
meas tran q2_held find v(q) at=49.5n
meas tran q3 find v(q) at=59.5n
meas tran q3_held find v(q) at=69.5n
meas tran q4 find v(q) at=79.5n

* decision times, CK at half supply to Q within 10% of its rail
meas tran clock_2 when v(ck)=half_supply rise=2
meas tran settle_2 when v(q)=high rise=1 td=29n
meas tran clock_3 when v(ck)=half_supply rise=3
meas tran settle_3 when v(q)=low fall=1 td=49n
meas tran clock_4 when v(ck)=half_supply rise=4
meas tran settle_4 when v(q)=high rise=1 td=69n
let rise_ps = (settle_2 - clock_2) * 1e12
let fall_ps = (settle_3 - clock_3) * 1e12
let again_ps = (settle_4 - clock_4) * 1e12
let worst = (rise_ps + fall_ps + abs(rise_ps - fall_ps)) / 2
let worst = (worst + again_ps + abs(worst - again_ps)) / 2

let q_pos = (q2 gt half_supply) and (q4 gt half_supply)
let q_neg = (q1 gt half_supply) or (q3 gt half_supply)
let q_held = (q1_held lt low) and (q2_held gt high) and (q3_held lt low)
echo "arbiter_decision_ps = $&worst"
echo "arbiter_decision_rise_ps = $&rise_ps"
echo "arbiter_decision_fall_ps = $&fall_ps"
echo "arbiter_q_pos = $&q_pos"
echo "arbiter_q_neg = $&q_neg"
echo "arbiter_q_held = $&q_held"
.endc
.end
