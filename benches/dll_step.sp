DLL response to a 30 ps REF phase step with the fine bank load on VCN
* KLU factors these netlists several times faster than the default solver.
.option klu

.param tper=4.16667n
.param periods=40
.param tstep={periods*tper}
.param tstop={tstep+30*tper}
.param vcn_start=0.865

* SUPPLY AND CLOCK
* The clock is two pulse trains in series: the first stops after its last
* period and the second takes over 30 ps late.
vdd vdd 0 {vdd}
vclka clks clkb pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper} {periods})
vclkb clkb 0 pulse(0 {vdd} {tstep+30p} 50p 50p {tper/2-50p} {tper})
rclk clks clk 50
vrst rst 0 0

.include spice/dll.spice

* BLOCKS
xbias vdd 0 ibcp ibfe bias
xrx clk ref vdd 0 clk_rx
xdll ref p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 vcn vcp rst ibcp vdd 0 dll

* NEXT STAGES
xfed ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.subckt tap_load A VDD VSS
x1 A y1 VDD VSS tap_buffer
x2 A y2 VDD VSS tap_buffer
x3 A y3 VDD VSS tap_buffer
.ends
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

* FINE BANK LOAD ON VCN
* Thirty-three held elements and their own VCP_B mirror.
xbankmirror vcn vcpb vdd 0 vcp_mirror
xb0 0 bo0 bm0 vcn vcpb vdd 0 starved_pair
xb1 0 bo1 bm1 vcn vcpb vdd 0 starved_pair
xb2 0 bo2 bm2 vcn vcpb vdd 0 starved_pair
xb3 0 bo3 bm3 vcn vcpb vdd 0 starved_pair
xb4 0 bo4 bm4 vcn vcpb vdd 0 starved_pair
xb5 0 bo5 bm5 vcn vcpb vdd 0 starved_pair
xb6 0 bo6 bm6 vcn vcpb vdd 0 starved_pair
xb7 0 bo7 bm7 vcn vcpb vdd 0 starved_pair
xb8 0 bo8 bm8 vcn vcpb vdd 0 starved_pair
xb9 0 bo9 bm9 vcn vcpb vdd 0 starved_pair
xb10 0 bo10 bm10 vcn vcpb vdd 0 starved_pair
xb11 0 bo11 bm11 vcn vcpb vdd 0 starved_pair
xb12 0 bo12 bm12 vcn vcpb vdd 0 starved_pair
xb13 0 bo13 bm13 vcn vcpb vdd 0 starved_pair
xb14 0 bo14 bm14 vcn vcpb vdd 0 starved_pair
xb15 0 bo15 bm15 vcn vcpb vdd 0 starved_pair
xb16 0 bo16 bm16 vcn vcpb vdd 0 starved_pair
xb17 0 bo17 bm17 vcn vcpb vdd 0 starved_pair
xb18 0 bo18 bm18 vcn vcpb vdd 0 starved_pair
xb19 0 bo19 bm19 vcn vcpb vdd 0 starved_pair
xb20 0 bo20 bm20 vcn vcpb vdd 0 starved_pair
xb21 0 bo21 bm21 vcn vcpb vdd 0 starved_pair
xb22 0 bo22 bm22 vcn vcpb vdd 0 starved_pair
xb23 0 bo23 bm23 vcn vcpb vdd 0 starved_pair
xb24 0 bo24 bm24 vcn vcpb vdd 0 starved_pair
xb25 0 bo25 bm25 vcn vcpb vdd 0 starved_pair
xb26 0 bo26 bm26 vcn vcpb vdd 0 starved_pair
xb27 0 bo27 bm27 vcn vcpb vdd 0 starved_pair
xb28 0 bo28 bm28 vcn vcpb vdd 0 starved_pair
xb29 0 bo29 bm29 vcn vcpb vdd 0 starved_pair
xb30 0 bo30 bm30 vcn vcpb vdd 0 starved_pair
xb31 0 bo31 bm31 vcn vcpb vdd 0 starved_pair
xb32 0 bo32 bm32 vcn vcpb vdd 0 starved_pair

* START LOCKED
* VCN starts near its typical lock value and the detector starts disarmed,
* so the first P16 edge arms it as after a reset.
.ic v(vcn)={vcn_start} v(xdll.xpfd.idle)={vdd} v(xdll.xpfd.armed)=0

.save v(vdd) v(ref) v(p16) v(vcn)
.tran 5p {tstop}

* Figures come from measure/dll.py, which reads this file.
.control
run
set filetype=binary
write dll_step.raw
.endc
.end
