Phase detector on equal tap edges: reset pulse and the delays of its two inputs
.option klu
.option trtol=1

.param tper=4.16667n

* SUPPLY AND SOURCES
* P0 and P16 have the slow edges of a tap and equal loads, its fold and coarse buffer inputs.
vdd vdd 0 {vdd}
vp0 p0s 0 pulse(0 {vdd} 2n 200p 200p {tper/2-200p} {tper})
rp0 p0s p0 50
vp16 p16s 0 pulse(0 {vdd} 2n 200p 200p {tper/2-200p} {tper})
rp16 p16s p16 50
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rsts rst 50

.subckt tap_load A VDD VSS
x1 A y1 VDD VSS tap_buffer
x2 A y2 VDD VSS tap_buffer
x3 A y3 VDD VSS tap_buffer
.ends
xl0 p0 vdd 0 tap_load
xl16 p16 vdd 0 tap_load

* DETECTOR AND ITS PUMP
xpfd p0 p16 inc dec rst vdd 0 pfd
xbias vdd 0 ibcp ibfe bias
xfed ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp inc dec vcn ibcp rst vdd 0 cp

.save v(inc) v(dec) v(vdd) v(p0) v(p16) v(xpfd.refd) v(xpfd.fbd) v(xpfd.armed)
.tran 2p 24n

.control
run
let half = v(vdd)[0]/2

* The first P16 edge arms the detector and sets DEC alone; the coincident pulses are taken
* in the fourth period.
let t0 = 2n + 3*4.16667n - 1n
meas tran ir when v(inc)=half rise=1 td=t0
meas tran if when v(inc)=half fall=1 td=t0
meas tran dr when v(dec)=half rise=1 td=t0
meas tran df when v(dec)=half fall=1 td=t0
let reset_inc_ps = (if - ir)*1e12
let reset_dec_ps = (df - dr)*1e12
let reset_ps = reset_inc_ps
if reset_dec_ps > reset_inc_ps
  let reset_ps = reset_dec_ps
end
echo "reset_ps = $&reset_ps"
echo "reset_inc_ps = $&reset_inc_ps"
echo "reset_dec_ps = $&reset_dec_ps"

* INPUT DELAYS
* From each input's crossing to the rising edge of its inner node, refd or fbd.
meas tran a0 when v(p0)=half rise=1 td=t0
meas tran a16 when v(p16)=half rise=1 td=t0
meas tran b0 when v(xpfd.refd)=half rise=1 td=t0
meas tran b16 when v(xpfd.fbd)=half rise=1 td=t0
let input_delay_p0_ps = (b0 - a0)*1e12
let input_delay_p16_ps = (b16 - a16)*1e12
let input_delay_diff_ps = abs(input_delay_p0_ps - input_delay_p16_ps)
echo "input_delay_p0_ps = $&input_delay_p0_ps"
echo "input_delay_p16_ps = $&input_delay_p16_ps"
echo "input_delay_diff_ps = $&input_delay_diff_ps"

* ARMING
* armed must be high from the first P16 edge on.
meas tran armed_v find v(xpfd.armed) at=t0
echo "armed_level_v = $&armed_v"
.endc
.end
