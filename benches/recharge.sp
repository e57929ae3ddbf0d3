Front end recharge after one avalanche
* KLU factors these netlists several times faster than the default solver.
.option klu
.option trtol=1

.include benches/spad.spice

* SUPPLIES
vdd vdd 0 {vdd}
vfe vdd_fe 0 {vdd_fe}
vspad spad_bias 0 23
rspad spad_bias cathode 50

* BIAS
* The bias cell and the pump on IB_CP have their own supply source, so the
* supply figures below are the front end's alone.
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 ib_cp ib_fe bias
xcp 0 0 vcn ib_cp 0 vdd_bias 0 cp

* CONTROLS
* HOLD is released at 10 ns and asserted again at 55 ns, the trigger fires at 40 ns.
* Recharge is timed from the trigger, so it includes the detection delay.
vhold hold_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 55n 0 55.05n {vdd})
rhold hold_source hold 50
vtrig trig 0 pwl(0 0 40n 0 40.02n 1 40.12n 1 40.14n 0)
rarm arm 0 50
rclear clear 0 50

* DEVICE UNDER TEST AND ITS LOADS
xspad cathode anode trig spad
xfe anode hold det ib_fe vdd_fe vdd 0 frontend
xlatch det arm clear hit vdd 0 hit_latch
xload hit vdd 0 hit_load

* Stand-in for the delay bank: 33 inputs of four tap_buffer gates each, and the wire.
.subckt bank_input IN VDD VSS
x1 IN out VDD VSS tap_buffer
x2 IN out VDD VSS tap_buffer
x3 IN out VDD VSS tap_buffer
x4 IN out VDD VSS tap_buffer
.ends

.subckt hit_load HIT VDD VSS
x1 HIT VDD VSS bank_input
x2 HIT VDD VSS bank_input
x3 HIT VDD VSS bank_input
x4 HIT VDD VSS bank_input
x5 HIT VDD VSS bank_input
x6 HIT VDD VSS bank_input
x7 HIT VDD VSS bank_input
x8 HIT VDD VSS bank_input
x9 HIT VDD VSS bank_input
x10 HIT VDD VSS bank_input
x11 HIT VDD VSS bank_input
x12 HIT VDD VSS bank_input
x13 HIT VDD VSS bank_input
x14 HIT VDD VSS bank_input
x15 HIT VDD VSS bank_input
x16 HIT VDD VSS bank_input
x17 HIT VDD VSS bank_input
x18 HIT VDD VSS bank_input
x19 HIT VDD VSS bank_input
x20 HIT VDD VSS bank_input
x21 HIT VDD VSS bank_input
x22 HIT VDD VSS bank_input
x23 HIT VDD VSS bank_input
x24 HIT VDD VSS bank_input
x25 HIT VDD VSS bank_input
x26 HIT VDD VSS bank_input
x27 HIT VDD VSS bank_input
x28 HIT VDD VSS bank_input
x29 HIT VDD VSS bank_input
x30 HIT VDD VSS bank_input
x31 HIT VDD VSS bank_input
x32 HIT VDD VSS bank_input
x33 HIT VDD VSS bank_input
cwire HIT VSS 30f
.ends

.tran 20p 70n
.save v(anode) v(det) v(trig) v(hold) v(vdd) v(vdd_fe) i(vdd) i(vfe)

.control
run
let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* anode
meas tran armed find v(anode) at=39.9n
meas tran peak max v(anode) from=40n to=45n
let level = armed + 0.3
meas tran fire when v(trig)=0.5 rise=1
meas tran back when v(anode)=level fall=1 td=40.1n

* DET
meas tran detect when v(det)=half rise=1 td=30n
meas tran release when v(det)=half fall=1 td=30n
meas tran det_low when v(det)=low rise=1 td=30n
meas tran det_high when v(det)=high rise=1 td=30n
meas tran hold_det max v(det) from=0 to=39n
meas tran again_det max v(det) from=55n to=70n
meas tran held find v(anode) at=65n

* supply power, armed and held
meas tran armed_core avg i(vdd) from=25n to=39n
meas tran armed_fe avg i(vfe) from=25n to=39n
meas tran held_core avg i(vdd) from=2n to=9n
meas tran held_fe avg i(vfe) from=2n to=9n

let recharge = (back - fire) * 1e9
let delay = (detect - fire) * 1e12
let width = (release - detect) * 1e9
let rise = (det_high - det_low) * 1e12
let armed_uw = -(armed_core * supply + armed_fe * v(vdd_fe)[0]) * 1e6
let held_uw = -(held_core * supply + held_fe * v(vdd_fe)[0]) * 1e6
echo "recharge_ns = $&recharge"
echo "det_delay_ps = $&delay"
echo "det_width_ns = $&width"
echo "det_rise_ps = $&rise"
echo "anode_armed_v = $&armed"
echo "anode_peak_v = $&peak"
let det_held = (hold_det + again_det + abs(hold_det - again_det)) / 2
echo "det_during_hold_v = $&det_held"
echo "anode_held_v = $&held"
echo "armed_power_uw = $&armed_uw"
echo "held_power_uw = $&held_uw"
.endc
.end
