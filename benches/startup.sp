Bias start-up from a slow supply ramp
* KLU factors these netlists several times faster than the default solver.
.option klu

.param tramp=1u

* SUPPLY
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 10

* BIAS AND ITS USERS
* Ammeters sit between the bias outputs and the pump and front-end diodes.
xbias vdd 0 ibcp_out ibfe_out bias
vicp ibcp ibcp_out 0
vife ibfe ibfe_out 0
xcp 0 0 vcn ibcp 0 vdd 0 cp
xfed ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeg vdd ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

.save v(vdd) i(vicp) i(vife)
.tran 1n 2u

.control
run
meas tran icp_final avg i(vicp) from=1.9u to=2u
meas tran ife_final avg i(vife) from=1.9u to=2u

* Settling is the last time either current leaves 5% of its final value,
* counted from the end of the ramp.  A current already settled before the
* ramp ends counts as zero.
let cp_low = 0.95*icp_final
let cp_high = 1.05*icp_final
let fe_low = 0.95*ife_final
let fe_high = 1.05*ife_final
let tcp_low = -1
let tcp_high = 0
let tfe_low = -1
let tfe_high = 0
meas tran tcp_low when i(vicp)=$&cp_low cross=last
meas tran tcp_high when i(vicp)=$&cp_high cross=last
meas tran tfe_low when i(vife)=$&fe_low cross=last
meas tran tfe_high when i(vife)=$&fe_high cross=last
if tcp_low < 0 | tfe_low < 0 | icp_final < 1u | ife_final < 0.5u
  echo "startup: bias currents never reached their final values"
else
  let last = tcp_low
  if tcp_high > last
    let last = tcp_high
  end
  if tfe_low > last
    let last = tfe_low
  end
  if tfe_high > last
    let last = tfe_high
  end
  let settle = (last - 1u)*1e9
  if settle < 0
    let settle = 0
  end
  let icp_ua = icp_final*1e6
  let ife_ua = ife_final*1e6
  echo "settle_ns = $&settle"
  echo "ib_cp_ua = $&icp_ua"
  echo "ib_fe_ua = $&ife_ua"
end
.endc
.end
