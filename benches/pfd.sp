Phase detector reset pulse with coincident edges
* KLU factors these netlists several times faster than the default solver.
.option klu

.param tper=4.16667n

* SUPPLY AND SOURCES
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
rref refs ref 50
vfb fbs 0 pulse(0 {vdd} 2n 50p 50p {tper/2-50p} {tper})
rfb fbs fb 50
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rsts rst 50

* DETECTOR AND ITS PUMP
xpfd ref fb inc dec rst vdd 0 pfd
xbias vdd 0 ibcp ibfe bias
xpfe ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp inc dec vcn ibcp rst vdd 0 cp

.save v(inc) v(dec) v(vdd)
.tran 1p 24n

.control
run
let half = v(vdd)[0]/2

* The first feedback edge arms the detector and the next one starts the
* coincident pulses, so take the fourth period.
let t0 = 2n + 3*4.16667n - 1n
let wi = -1
let wd = -1
meas tran ir when v(inc)=half rise=1 td=t0
meas tran if when v(inc)=half fall=1 td=t0
meas tran dr when v(dec)=half rise=1 td=t0
meas tran df when v(dec)=half fall=1 td=t0
let wi = (if - ir)*1e12
let wd = (df - dr)*1e12
if wi > 0 & wd > 0 & ir < t0 + 2n & dr < t0 + 2n
  let width = wi
  if wd > wi
    let width = wd
  end
  echo "reset_ps = $&width"
  echo "reset_inc_ps = $&wi"
  echo "reset_dec_ps = $&wd"
else
  echo "pfd: no coincident INC and DEC pulse found"
end
.endc
.end
