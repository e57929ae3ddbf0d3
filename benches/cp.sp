Charge pump alone with VCN held: currents across the window, net charge at zero phase error, amplifier step
.option klu
.option trtol=1

.param tper=4.16667n
.csparam lo=0.5
.csparam hi={vdd-0.5}

* VCN AT LOCK
* Taken from dll_lock at each corner and temperature end, and picked here by the supply, which
* tells the three corners apart, and by temperature. Keep these in step with dll_lock.
.param tt_cold=0.857 tt_room=0.822 tt_hot=0.793 ss_cold=1.094 ss_hot=0.992 ff_cold=0.742 ff_hot=0.708

* SUPPLY
vdd vdd 0 {vdd}

* PUMPS A AND B, HELD UP AND HELD DOWN
* Each pump takes IB_CP from its own bias cell, as in the line.
vhab hab 0 0.8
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
bhc hc 0 v = vdd < 1.7 ? ss_cold + (ss_hot - ss_cold)*(temper + 20)/105 :
+ vdd > 1.9 ? ff_cold + (ff_hot - ff_cold)*(temper + 20)/105 :
+ temper < 27 ? tt_cold + (tt_room - tt_cold)*(temper + 20)/47 : tt_room + (tt_hot - tt_room)*(temper - 27)/58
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
bhd hd 0 v=v(hc) + 0.03*min(max((time - 10n)/0.1n, 0), 1) - 0.03*min(max((time - 20n)/0.1n, 0), 1)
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
* One period of pump C's charge into VCN at this corner's lock value, in ps of its own current.
* The amplifier step of pump D runs in the same transient.
tran 1p 30n
meas tran vcn_lock avg v(hc) from=17.2n to=21.36667n
meas tran q integ i(vc) from=17.2n to=21.36667n
meas tran iref avg i(vb) from=17.2n to=21.36667n
let net_charge_signed_ps = -q/abs(iref)*1e12
let net_charge_ps = abs(net_charge_signed_ps)
echo "vcn_held_v = $&vcn_lock"
echo "net_charge_ps = $&net_charge_ps"
echo "net_charge_signed_ps = $&net_charge_signed_ps"

* AMPLIFIER STEP
* vrep of the idle pump D follows a 30 mV step of VCN; overshoot and 1% settling.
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
meas tran held avg v(hd) from=9n to=10n
let amp_offset_mv = (base - held)*1e3
echo "amp_overshoot_pct = $&amp_overshoot_pct"
echo "amp_settle_ns = $&amp_settle_ns"
echo "amp_offset_mv = $&amp_offset_mv"
.endc
.end
