DLL lock from power-up with bias, clock receiver and tap loads
* KLU factors these netlists several times faster than the default solver.
.option klu

.param tper=4.16667n
.param tstop=700n

* SUPPLY, CLOCK AND RESET
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vclk clks 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rrst rsts rst 50

.include spice/dll.spice

* BLOCKS
xbias vdd 0 ibcp ibfe bias
xrx clk ref vdd 0 clk_rx
xdll ref p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 vcn vcp rst ibcp vdd 0 dll

* NEXT STAGES
* The front end mirrors IB_FE with a diode and 13 um of PMOS gates.
xfed ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeg vdd ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
.subckt tap_load A VDD VSS
x1 A y1 VDD VSS tap_buffer
x2 A y2 VDD VSS tap_buffer
x3 A y3 VDD VSS tap_buffer
.ends
* The logic clock buffer on REF is taken as one more tap_buffer input.
xclkbuf ref clkbuf vdd 0 tap_buffer
xl0 ref vdd 0 tap_load
xl1 p1 vdd 0 tap_load
xl2 p2 vdd 0 tap_load
xl3 p3 vdd 0 tap_load
xl4 p4 vdd 0 tap_load
xl5 p5 vdd 0 tap_load
xl6 p6 vdd 0 tap_load
xl7 p7 vdd 0 tap_load
xl8 p8 vdd 0 tap_load
xl9 p9 vdd 0 tap_load
xl10 p10 vdd 0 tap_load
xl11 p11 vdd 0 tap_load
xl12 p12 vdd 0 tap_load
xl13 p13 vdd 0 tap_load
xl14 p14 vdd 0 tap_load
xl15 p15 vdd 0 tap_load

.save v(vdd) v(ref) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(vcn)
.tran 5p {tstop}

* Figures come from measure/dll.py, which reads this file.
.control
run
set filetype=binary
write dll_lock.raw
.endc
.end
