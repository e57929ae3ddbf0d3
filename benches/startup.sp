Bias start-up from a fast and a slow supply ramp
* KLU factors these netlists several times faster than the default solver.
.option klu
.option trtol=1
* Trapezoidal integration rings on the ammeters, alternate samples 7% either
* side of the current, which reads as microseconds of settling. Gear damps it.
.option method=gear

* SUPPLIES
* Two copies of the bias cell and its loads, one on a 20 ns ramp and one on
* a 100 us ramp, both starting at 10 ns.
vfast fast_src 0 pwl(0 0 10n 0 30n {vdd})
rfast fast_src vdd_fast 10
vfast_fe fast_fe_src 0 pwl(0 0 10n 0 30n {vdd_fe})
rfast_fe fast_fe_src vdd_fe_fast 10
vslow slow_src 0 pwl(0 0 10n 0 100.01u {vdd})
rslow slow_src vdd_slow 10
vslow_fe slow_fe_src 0 pwl(0 0 10n 0 100.01u {vdd_fe})
rslow_fe slow_fe_src vdd_fe_slow 10

* BIAS AND ITS LOADS
* Ammeters sit between the bias outputs and the pump and front end. HOLD is
* high, as the logic holds it from reset.
xbias_fast vdd_fast 0 cp_out_fast fe_out_fast bias
vcp_fast cp_fast cp_out_fast 0
vfe_fast fe_fast fe_out_fast 0
xcp_fast 0 0 vcn_fast cp_fast 0 vdd_fast 0 cp
xfe_fast anode_fast vdd_fast det_fast fe_fast vdd_fe_fast vdd_fast 0 frontend

xbias_slow vdd_slow 0 cp_out_slow fe_out_slow bias
vcp_slow cp_slow cp_out_slow 0
vfe_slow fe_slow fe_out_slow 0
xcp_slow 0 0 vcn_slow cp_slow 0 vdd_slow 0 cp
xfe_slow anode_slow vdd_slow det_slow fe_slow vdd_fe_slow vdd_slow 0 frontend

.save v(vdd_fast) v(vdd_slow) i(vcp_fast) i(vfe_fast) i(vcp_slow) i(vfe_slow)
.tran 1n 102u 0 2n

.control
run

* FINAL CURRENTS
meas tran cp_final_fast avg i(vcp_fast) from=101u to=102u
meas tran fe_final_fast avg i(vfe_fast) from=101u to=102u
meas tran cp_final_slow avg i(vcp_slow) from=101u to=102u
meas tran fe_final_slow avg i(vfe_slow) from=101u to=102u

* SUPPLY AT 95%
let last_sample = length(time) - 1
let supply_high = 0.95 * v(vdd_fast)[last_sample]
meas tran supply_fast when v(vdd_fast)=$&supply_high rise=1
meas tran supply_slow when v(vdd_slow)=$&supply_high rise=1

* SETTLING
* The last sample at which a current lies outside 5% of its final value, taken
* from the supply's 95% point. A current already inside the band by then
* settles in zero time.
let cp_out_fast = abs(i(vcp_fast) - cp_final_fast) gt 0.05 * abs(cp_final_fast)
let fe_out_fast = abs(i(vfe_fast) - fe_final_fast) gt 0.05 * abs(fe_final_fast)
let cp_out_slow = abs(i(vcp_slow) - cp_final_slow) gt 0.05 * abs(cp_final_slow)
let fe_out_slow = abs(i(vfe_slow) - fe_final_slow) gt 0.05 * abs(fe_final_slow)
let last_cp_fast = vecmax(time * cp_out_fast)
let last_fe_fast = vecmax(time * fe_out_fast)
let last_cp_slow = vecmax(time * cp_out_slow)
let last_fe_slow = vecmax(time * fe_out_slow)
let cp_fast_ns = (last_cp_fast - supply_fast) * 1e9
let fe_fast_ns = (last_fe_fast - supply_fast) * 1e9
let cp_slow_ns = (last_cp_slow - supply_slow) * 1e9
let fe_slow_ns = (last_fe_slow - supply_slow) * 1e9
let cp_fast_ns = abs(cp_fast_ns * (cp_fast_ns gt 0))
let fe_fast_ns = abs(fe_fast_ns * (fe_fast_ns gt 0))
let cp_slow_ns = abs(cp_slow_ns * (cp_slow_ns gt 0))
let fe_slow_ns = abs(fe_slow_ns * (fe_slow_ns gt 0))
let settle_fast = cp_fast_ns + (fe_fast_ns - cp_fast_ns) * (fe_fast_ns gt cp_fast_ns)
let settle_slow = cp_slow_ns + (fe_slow_ns - cp_slow_ns) * (fe_slow_ns gt cp_slow_ns)

* Both ramps print under the same names, so every row judges both.
let cp_fast_ua = cp_final_fast * 1e6
let fe_fast_ua = fe_final_fast * 1e6
let cp_slow_ua = cp_final_slow * 1e6
let fe_slow_ua = fe_final_slow * 1e6
echo "settle_ns = $&settle_fast"
echo "settle_ns = $&settle_slow"
echo "settle_cp_fast_ns = $&cp_fast_ns"
echo "settle_fe_fast_ns = $&fe_fast_ns"
echo "settle_cp_slow_ns = $&cp_slow_ns"
echo "settle_fe_slow_ns = $&fe_slow_ns"
echo "ib_cp_ua = $&cp_fast_ua"
echo "ib_cp_ua = $&cp_slow_ua"
echo "ib_fe_ua = $&fe_fast_ua"
echo "ib_fe_ua = $&fe_slow_ua"
.endc
.end
