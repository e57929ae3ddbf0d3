DLL lock from power-up with bias, clock receiver, tap loads and the bank bias branch
.option klu
.option trtol=1

.param tper=4.16667n
.param rst_phase=0.3
.param tstop=540n

* SUPPLY, CLOCK AND RESET
* The clock source starts 0.2 ns late, so a release phase of 0 falls just before a REF edge.
vsup sup 0 pwl(0 0 10n {vdd})
rsup sup vdd 1
vclk clks 0 pulse(0 {vdd} 0.2n 50p 50p {tper/2-50p} {tper})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {100n+rst_phase*tper} {vdd} {100n+rst_phase*tper+50p} 0)
rrst rsts rst 50

.include spice/dll.spice

* BLOCKS
xbias vdd 0 ibcp ibfe bias
xrx clk ref vdd 0 clk_rx
xdll ref p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 vcn vbnb vbpb rst ibcp vdd 0 dll

* NEXT STAGES
* The front end mirrors IB_FE with a diode and 52 um of p gates.
xfed ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeg vdd ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=52 nf=1 ad=15.08 as=15.08 pd=104.58 ps=104.58

* REF drives the logic clock buffer and its wire besides stage 0.
xclkbuf ref clkbuf vdd 0 tap_buffer
cwref ref 0 20f

* Each tap drives two fold inputs and one coarse tap buffer.
.subckt tap_load A VDD VSS
x1 A y1 VDD VSS tap_buffer
x2 A y2 VDD VSS tap_buffer
x3 A y3 VDD VSS tap_buffer
.ends
xl0 p0 vdd 0 tap_load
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

* BANK BIAS BRANCH
* Gates of the 33 idle elements' starving devices, two of each kind an element, at Vds = 0 as
* in an idle element. The decoupling stands in for the bank's own.
xbn 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=66
xbp vdd vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 m=66
xcbn 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=30
xcbp vdd vbpb vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=30

.save v(vdd) v(ref) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16) v(vcn) v(rst) v(vbnb) v(vbpb)
.tran 20p {tstop}

* Figures come from measure/dll.py, which reads this file.
.control
run
set filetype=binary
write dll_lock.raw
.endc
.end
