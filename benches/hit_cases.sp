Front end and hit latch against review finding R5
* KLU factors these netlists several times faster than the default solver.
.option klu
.option trtol=1

.include benches/spad.spice

* SUPPLIES
vdd vdd 0 {vdd}
vfe vdd_fe 0 {vdd_fe}
vspad spad_bias 0 23
rspad spad_bias cathode 50

* BIAS CELL STAND-IN
* The bias drops at 200 ns, which stretches the last hold-off to about 15 ns.
ibias ib_fe 0 pwl(0 2u 200n 2u 201n {ib_long})
.param ib_long=0.55u

* TRIGGERS
* early: 57.13 ns, 3 ns before ARM rises
* pairs 22 ns and 25 ns apart: 100.37 and 122.37 ns, 150.37 and 175.37 ns
* long hold-off: 220.81 ns
vtrig trig 0 pwl(0 0
+ 57.13n 0 57.15n 1 57.25n 1 57.27n 0
+ 100.37n 0 100.39n 1 100.49n 1 100.51n 0
+ 122.37n 0 122.39n 1 122.49n 1 122.51n 0
+ 150.37n 0 150.39n 1 150.49n 1 150.51n 0
+ 175.37n 0 175.39n 1 175.49n 1 175.51n 0
+ 220.81n 0 220.83n 1 220.93n 1 220.95n 0)

* CONTROLS
* HOLD is released at 10 ns as a shot starts, ARM rises at 60.13 ns.
vhold hold_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rhold hold_source hold 50
varm arm_source 0 pwl(0 0 60.13n 0 60.18n {vdd})
rarm arm_source arm 50

* CLEAR AS THE LOGIC DRIVES IT
* Clocked by REF: HIT through two synchronizer flops, a two-period wait for the
* arbiters and one period of VALID, then CLEAR, held until DET is seen low.
* The width of 2.0533 ns is deliberate: 2.053 ns stalled the time step at one falling edge.
vref ref 0 pulse(0 {vdd} 1.3n 30p 30p 2.0533n 4.1667n)
aref [ref hit det] [ref_d hit_d det_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ahit1 hit_d ref_d NULL NULL hit_1 NULL flop
ahit2 hit_1 ref_d NULL NULL hit_2 NULL flop
ahit3 hit_2 ref_d NULL NULL hit_3 hit_3_b flop
anew [hit_2 hit_3_b] new gate_and
await1 new ref_d NULL NULL wait_1 NULL flop
await2 wait_1 ref_d NULL NULL wait_2 NULL flop
avalid wait_2 ref_d NULL NULL valid NULL flop
adet1 det_d ref_d NULL NULL det_1 NULL flop
adet2 det_1 ref_d NULL NULL det_2 NULL flop
ahold [clear_d det_2] keep gate_and
anext [valid keep] clear_next gate_or
aclear clear_next ref_d NULL NULL clear_d NULL flop_set
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flop_set d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
aout [clear_d] [clear_source] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
rclear clear_source clear 50

* DEVICES UNDER TEST AND THEIR LOADS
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


.tran 20p 270n
.save v(hit) v(det) v(trig) v(clear) v(vdd)

.control
run
let supply = v(vdd)[0]
let half = 0.5 * supply

* HIT rising edges
define total(vector) mean(vector) * length(vector)
let high = v(hit) gt half
let last = length(high) - 1
let before = high[0,last-1]
let after = high[1,last]
let edge = after and not(before)
let stamp = time[1,last]

* edges in each case, and those within 1 ns of a trigger
let early = edge * ((stamp gt 50n) and (stamp lt 95n))
let pair_22 = edge * ((stamp gt 95n) and (stamp lt 145n))
let pair_25 = edge * ((stamp gt 145n) and (stamp lt 200n))
let long = edge * ((stamp gt 200n) and (stamp lt 270n))
let prompt_1 = edge * ((stamp gt 100.37n) and (stamp lt 101.37n))
let prompt_2 = edge * ((stamp gt 122.37n) and (stamp lt 123.37n))
let prompt_3 = edge * ((stamp gt 150.37n) and (stamp lt 151.37n))
let prompt_4 = edge * ((stamp gt 175.37n) and (stamp lt 176.37n))
let hits_early = total(early)
let hits_22 = total(pair_22)
let hits_25 = total(pair_25)
let hits_long = total(long)
let ghosts = hits_22 + hits_25 - total(prompt_1) - total(prompt_2) - total(prompt_3) - total(prompt_4)
let second_22 = total(prompt_2)
let second_25 = total(prompt_4)
echo "hits_early = $&hits_early"
echo "hits_pair_22 = $&hits_22"
echo "hits_pair_22_second = $&second_22"
echo "hits_pair_25 = $&hits_25"
echo "hits_pair_25_second = $&second_25"
echo "hits_ghost = $&ghosts"
echo "hits_long = $&hits_long"

* delay and edge of the first hit
let low = 0.1 * supply
let top = 0.9 * supply
meas tran hit_first when v(hit)=half rise=1 td=100.37n
meas tran hit_low when v(hit)=low rise=1 td=100.37n
meas tran hit_high when v(hit)=top rise=1 td=100.37n
meas tran det_first when v(det)=half rise=1 td=100.37n
let delay = (hit_first - 100.38n) * 1e12
let latch = (hit_first - det_first) * 1e12
let rise = (hit_high - hit_low) * 1e12
echo "hit_delay_ps = $&delay"
echo "det_to_hit_ps = $&latch"
echo "hit_rise_ps = $&rise"

* hit times of the second triggers
if second_22 > 0
  meas tran hit_22 when v(hit)=half rise=1 td=122.37n
  let delay = (hit_22 - 122.38n) * 1e12
  echo "hit_pair_22_second_ps = $&delay"
end
if second_25 > 0
  meas tran hit_25 when v(hit)=half rise=1 td=175.37n
  let delay = (hit_25 - 175.38n) * 1e12
  echo "hit_pair_25_second_ps = $&delay"
end

* DET width of the stretched hold-off
meas tran det_on when v(det)=half rise=1 td=220n
meas tran det_off when v(det)=half fall=1 td=221n
let width = (det_off - det_on) * 1e9
echo "det_long_ns = $&width"
.endc
.end
