arbiter at four common modes, and its aperture
.option trtol=1

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK
* A bank element's edge through the arbiter's own clock driver, so CK rises just after
* 10, 30, 50 and 70 ns and stays high for 10 ns.
vclock clock_source 0 pulse(0 {vdd} 10n 120p 120p 10n 20n)
rclock clock_source clock_in 1k
xdriver clock_in ck vdd 0 ck_driver

* INPUTS
* Every arbiter takes a full-swing excursion while CK is low, then settles 2 ns before CK
* rises at its common mode with INP - INN = -1, +1, -1, +1 mV.
.param half=0.5m cm1=0.5 cm2=0.7 cm3=0.9 cm4=1.2
vinp1 inp1_source 0 pwl(0 {cm1-half}
+ 1n {cm1-half} 1.05n 0 3n 0 3.05n {cm1-half}
+ 21n {cm1-half} 21.05n {vdd} 24n {vdd} 24.05n {cm1+half}
+ 41n {cm1+half} 41.05n 0 44n 0 44.05n {cm1-half}
+ 61n {cm1-half} 61.05n {vdd} 64n {vdd} 64.05n {cm1+half})
rinp1 inp1_source inp1 100
vinn1 inn1_source 0 pwl(0 {cm1+half}
+ 1n {cm1+half} 1.05n {vdd} 3n {vdd} 3.05n {cm1+half}
+ 21n {cm1+half} 21.05n 0 24n 0 24.05n {cm1-half}
+ 41n {cm1-half} 41.05n {vdd} 44n {vdd} 44.05n {cm1+half}
+ 61n {cm1+half} 61.05n 0 64n 0 64.05n {cm1-half})
rinn1 inn1_source inn1 100
vinp2 inp2_source 0 pwl(0 {cm2-half}
+ 1n {cm2-half} 1.05n 0 3n 0 3.05n {cm2-half}
+ 21n {cm2-half} 21.05n {vdd} 24n {vdd} 24.05n {cm2+half}
+ 41n {cm2+half} 41.05n 0 44n 0 44.05n {cm2-half}
+ 61n {cm2-half} 61.05n {vdd} 64n {vdd} 64.05n {cm2+half})
rinp2 inp2_source inp2 100
vinn2 inn2_source 0 pwl(0 {cm2+half}
+ 1n {cm2+half} 1.05n {vdd} 3n {vdd} 3.05n {cm2+half}
+ 21n {cm2+half} 21.05n 0 24n 0 24.05n {cm2-half}
+ 41n {cm2-half} 41.05n {vdd} 44n {vdd} 44.05n {cm2+half}
+ 61n {cm2+half} 61.05n 0 64n 0 64.05n {cm2-half})
rinn2 inn2_source inn2 100
vinp3 inp3_source 0 pwl(0 {cm3-half}
+ 1n {cm3-half} 1.05n 0 3n 0 3.05n {cm3-half}
+ 21n {cm3-half} 21.05n {vdd} 24n {vdd} 24.05n {cm3+half}
+ 41n {cm3+half} 41.05n 0 44n 0 44.05n {cm3-half}
+ 61n {cm3-half} 61.05n {vdd} 64n {vdd} 64.05n {cm3+half})
rinp3 inp3_source inp3 100
vinn3 inn3_source 0 pwl(0 {cm3+half}
+ 1n {cm3+half} 1.05n {vdd} 3n {vdd} 3.05n {cm3+half}
+ 21n {cm3+half} 21.05n 0 24n 0 24.05n {cm3-half}
+ 41n {cm3-half} 41.05n {vdd} 44n {vdd} 44.05n {cm3+half}
+ 61n {cm3+half} 61.05n 0 64n 0 64.05n {cm3-half})
rinn3 inn3_source inn3 100
vinp4 inp4_source 0 pwl(0 {cm4-half}
+ 1n {cm4-half} 1.05n 0 3n 0 3.05n {cm4-half}
+ 21n {cm4-half} 21.05n {vdd} 24n {vdd} 24.05n {cm4+half}
+ 41n {cm4+half} 41.05n 0 44n 0 44.05n {cm4-half}
+ 61n {cm4-half} 61.05n {vdd} 64n {vdd} 64.05n {cm4+half})
rinp4 inp4_source inp4 100
vinn4 inn4_source 0 pwl(0 {cm4+half}
+ 1n {cm4+half} 1.05n {vdd} 3n {vdd} 3.05n {cm4+half}
+ 21n {cm4+half} 21.05n 0 24n 0 24.05n {cm4-half}
+ 41n {cm4-half} 41.05n {vdd} 44n {vdd} 44.05n {cm4+half}
+ 61n {cm4+half} 61.05n 0 64n 0 64.05n {cm4-half})
rinn4 inn4_source inn4 100

* ARBITERS AND THEIR LOADS
xdut1 ck inp1 inn1 q1 vdd 0 arbiter
xload1 q1 q_load1 vdd 0 tap_buffer
xdut2 ck inp2 inn2 q2 vdd 0 arbiter
xload2 q2 q_load2 vdd 0 tap_buffer
xdut3 ck inp3 inn3 q3 vdd 0 arbiter
xload3 q3 q_load3 vdd 0 tap_buffer
xdut4 ck inp4 inn4 q4 vdd 0 arbiter
xload4 q4 q_load4 vdd 0 tap_buffer

* APERTURE
* Rails like the fold's cross at tcross, which the control loop moves by bisection until
* the decision flips.
.param tcross=10.2n
vap ap_source 0 pwl(0 0 {tcross-37.5p} 0 {tcross+37.5p} {vdd})
van an_source 0 pwl(0 {vdd} {tcross-37.5p} {vdd} {tcross+37.5p} 0)
rap ap_source ap 100
ran an_source an 100
xaperture ck ap an qa vdd 0 arbiter
xload5 qa qa_load vdd 0 tap_buffer

.control
save v(vdd) v(ck) v(qa) v(q1) v(q2) v(q3) v(q4)

* DECISIONS AT FOUR COMMON MODES
tran 2p 80n
let half_supply = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran clock_2 when v(ck)=half_supply rise=2
meas tran clock_3 when v(ck)=half_supply rise=3
meas tran clock_4 when v(ck)=half_supply rise=4

meas tran d1_1 find v(q1) at=19.5n
meas tran h1_1 find v(q1) at=29.5n
meas tran d1_2 find v(q1) at=39.5n
meas tran h1_2 find v(q1) at=49.5n
meas tran d1_3 find v(q1) at=59.5n
meas tran h1_3 find v(q1) at=69.5n
meas tran d1_4 find v(q1) at=79.5n
let right = (d1_1 lt low) and (d1_2 gt high) and (d1_3 lt low) and (d1_4 gt high)
let held = (h1_1 lt low) and (h1_2 gt high) and (h1_3 lt low)
let correct = right and held
echo "arbiter_correct_cm0_5 = $&correct"

meas tran d2_1 find v(q2) at=19.5n
meas tran h2_1 find v(q2) at=29.5n
meas tran d2_2 find v(q2) at=39.5n
meas tran h2_2 find v(q2) at=49.5n
meas tran d2_3 find v(q2) at=59.5n
meas tran h2_3 find v(q2) at=69.5n
meas tran d2_4 find v(q2) at=79.5n
let right = (d2_1 lt low) and (d2_2 gt high) and (d2_3 lt low) and (d2_4 gt high)
let held = (h2_1 lt low) and (h2_2 gt high) and (h2_3 lt low)
let correct = right and held
echo "arbiter_correct_cm0_7 = $&correct"

meas tran d3_1 find v(q3) at=19.5n
meas tran h3_1 find v(q3) at=29.5n
meas tran d3_2 find v(q3) at=39.5n
meas tran h3_2 find v(q3) at=49.5n
meas tran d3_3 find v(q3) at=59.5n
meas tran h3_3 find v(q3) at=69.5n
meas tran d3_4 find v(q3) at=79.5n
let right = (d3_1 lt low) and (d3_2 gt high) and (d3_3 lt low) and (d3_4 gt high)
let held = (h3_1 lt low) and (h3_2 gt high) and (h3_3 lt low)
let correct = right and held
echo "arbiter_correct_cm0_9 = $&correct"

meas tran d4_1 find v(q4) at=19.5n
meas tran h4_1 find v(q4) at=29.5n
meas tran d4_2 find v(q4) at=39.5n
meas tran h4_2 find v(q4) at=49.5n
meas tran d4_3 find v(q4) at=59.5n
meas tran h4_3 find v(q4) at=69.5n
meas tran d4_4 find v(q4) at=79.5n
let right = (d4_1 lt low) and (d4_2 gt high) and (d4_3 lt low) and (d4_4 gt high)
let held = (h4_1 lt low) and (h4_2 gt high) and (h4_3 lt low)
let correct = right and held
echo "arbiter_correct_cm1_2 = $&correct"

meas tran rise_2 when v(q2)=high rise=1 td=29n
meas tran fall_2 when v(q2)=low fall=1 td=49n
meas tran again_2 when v(q2)=high rise=1 td=69n
let first = rise_2 - clock_2
let second = fall_2 - clock_3
let third = again_2 - clock_4
let worst = (first + second + abs(first - second)) / 2
let worst = (worst + third + abs(worst - third)) / 2 * 1e12
echo "arbiter_decision_cm0_7_ps = $&worst"

meas tran rise_3 when v(q3)=high rise=1 td=29n
meas tran fall_3 when v(q3)=low fall=1 td=49n
meas tran again_3 when v(q3)=high rise=1 td=69n
let first = rise_3 - clock_2
let second = fall_3 - clock_3
let third = again_3 - clock_4
let worst = (first + second + abs(first - second)) / 2
let worst = (worst + third + abs(worst - third)) / 2 * 1e12
echo "arbiter_decision_cm0_9_ps = $&worst"

meas tran rise_4 when v(q4)=high rise=1 td=29n
meas tran fall_4 when v(q4)=low fall=1 td=49n
meas tran again_4 when v(q4)=high rise=1 td=69n
let first = rise_4 - clock_2
let second = fall_4 - clock_3
let third = again_4 - clock_4
let worst = (first + second + abs(first - second)) / 2
let worst = (worst + third + abs(worst - third)) / 2 * 1e12
echo "arbiter_decision_cm1_2_ps = $&worst"

* APERTURE BY BISECTION
reset
tran 2p 11.5n
let half_supply = 0.5 * v(vdd)[0]
meas tran clock_edge when v(ck)=half_supply rise=1
let early = clock_edge - 150e-12
let late = clock_edge + 250e-12
set clock_s = "$&clock_edge"
set early_s = "$&early"
set late_s = "$&late"
set half_s = "$&half_supply"
repeat 12
  let middle = ($early_s + $late_s) / 2
  set middle_s = "$&middle"
  alterparam tcross = $middle_s
  reset
  tran 2p 11.5n
  meas tran qa_end find v(qa) at=11.4n
  if qa_end > $half_s
    set early_s = "$middle_s"
  else
    set late_s = "$middle_s"
  end
end
let aperture_ps = (($early_s + $late_s) / 2 - $clock_s) * 1e12
echo "arbiter_aperture_ps = $&aperture_ps"
.endc
.end
