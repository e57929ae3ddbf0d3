Charge pump alone with VCN held: currents across the window, net charge at zero phase error, amplifier step
.option klu
.option trtol=1

.param tper=4.16667n
.param vcn_hold=0.8
.csparam lo=0.5
.csparam hi={vdd-0.5}

* SUPPLY
vdd vdd 0 {vdd}

* PUMPS A AND B, HELD UP AND HELD DOWN
* Each pump takes IB_CP from its own bias cell, as in the line.
vhab hab 0 {vcn_hold}
vina ina 0 {vdd}
vinb inb 0 0
rina ina inca 50
rinb inb incb 50
va hab vcna 0
vb hab vcnb 0
xba vdd 0 ibcpa ibfea bias
xbb vdd 0 ibcpb ibfeb bias
xcpa inca incb vcna ibcpa 0 vdd 0 cp
xcpb incb inca vcnb ibcpb 0 vdd 0 cp

* PUMP C, DRIVEN BY THE DETECTOR ON COINCIDENT EDGES
* Both detector inputs come from one source through equal resistors, with the slow edge of a tap.
vhc hc 0 {vcn_hold}
vc hc vcnc 0
vtap taps 0 pulse(0 {vdd} 1n 200p 200p {tper/2-200p} {tper})
rp0 taps p0 50
rp16 taps p16 50
xt0 p0 y0 vdd 0 tap_buffer
xt16 p16 y16 vdd 0 tap_buffer
xpfd p0 p16 inc dec 0 vdd 0 pfd
xbc vdd 0 ibcpc ibfec bias
xcpc inc dec vcnc ibcpc 0 vdd 0 cp

* PUMP D, IDLE, FOR THE AMPLIFIER STEP
vhd hd 0 pwl(0 {vcn_hold} 10n {vcn_hold} 10.1n {vcn_hold+0.03} 20n {vcn_hold+0.03} 20.1n {vcn_hold})
xbd vdd 0 ibcpd ibfed bias
xcpd ina inb hd ibcpd 0 vdd 0 cp


* The bias cells' front-end outputs each feed a diode, as in the channel.
xfa ibfea ibfea vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb ibfeb ibfeb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfc ibfec ibfec vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfd ibfed ibfed vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control



* UP AND DOWN CURRENTS ACROSS THE WINDOW
dc vhab $&lo $&hi 0.01
let iup = -i(va)
let idn = i(vb)
let mis = 200*(iup - idn)/(iup + idn)
let mis_abs = abs(mis)
let up_ua = mean(iup)*1e6
let down_ua = mean(idn)*1e6
let mismatch_pct = vecmax(mis_abs)
let up_min_ua = vecmin(iup)*1e6
let up_max_ua = vecmax(iup)*1e6
echo "up_ua = $&up_ua"
echo "down_ua = $&down_ua"
echo "up_min_ua = $&up_min_ua"
echo "up_max_ua = $&up_max_ua"
let mis_low = mis[0]
let mis_high = mis[length(mis)-1]
echo "mismatch_pct = $&mismatch_pct"
echo "mismatch_low_pct = $&mis_low"
echo "mismatch_high_pct = $&mis_high"

* NET CHARGE AT ZERO PHASE ERROR
* One period of pump C's charge into VCN, in ps of its own current, at both ends and the
* middle of the window. Results go to the const plot, which every later run can see.
let mid = (lo + hi)/2
set v0 = "$&lo"
set v1 = "$&mid"
set v2 = "$&hi"
alterparam vcn_hold = $v0
reset
tran 2p 23n
meas tran q integ i(vc) from=17.2n to=21.36667n
meas tran iref avg i(vb) from=17.2n to=21.36667n
let net = -q/abs(iref)*1e12
set n0 = "$&net"
alterparam vcn_hold = $v1
reset
tran 2p 23n
meas tran q integ i(vc) from=17.2n to=21.36667n
meas tran iref avg i(vb) from=17.2n to=21.36667n
let net = -q/abs(iref)*1e12
set n1 = "$&net"
alterparam vcn_hold = $v2
reset
tran 2p 23n
meas tran q integ i(vc) from=17.2n to=21.36667n
meas tran iref avg i(vb) from=17.2n to=21.36667n
let net = -q/abs(iref)*1e12
set n2 = "$&net"
let n0 = $n0
let n1 = $n1
let n2 = $n2
let net_charge_ps = max(abs(n0), max(abs(n1), abs(n2)))
echo "net_charge_low_ps = $&n0"
echo "net_charge_mid_ps = $&n1"
echo "net_charge_high_ps = $&n2"
echo "net_charge_ps = $&net_charge_ps"

* AMPLIFIER STEP
* vrep of the idle pump follows a 30 mV step of VCN; overshoot and 1% settling.
alterparam vcn_hold = $v1
reset
tran 1p 30n
let vr = v(xcpd.vrep)
meas tran base avg vr from=9n to=10n
meas tran top avg vr from=18n to=20n
meas tran peak max vr from=10n to=18n
let amp_overshoot_pct = 100*(peak - top)/(top - base)
let band = 0.01*(top - base)
let upper = top + band
let lower = top - band
let t_hi = 0
meas tran t_hi when vr=upper cross=last from=10n to=20n
meas tran t_lo when vr=lower cross=last from=10n to=20n
let settle = t_lo
if t_hi > t_lo
  let settle = t_hi
end
let amp_settle_ns = (settle - 10.1n)*1e9
let amp_offset_mv = (base - $v1)*1e3
echo "amp_overshoot_pct = $&amp_overshoot_pct"
echo "amp_settle_ns = $&amp_settle_ns"
echo "amp_offset_mv = $&amp_offset_mv"
.endc
.end
