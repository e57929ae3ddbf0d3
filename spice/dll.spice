.subckt dll REF P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 VCN VBN_B VBP_B DLL_RST IB_CP VDD VSS

* LINE
* Stage 0 gives P0 the same edge as every later tap, so the detector compares like with like.
* REF reaches it through a filter that gives it the slow edge of a tap, because a sharp input
* would let stage 0 turn its switch thresholds into a duty error.
xrf REF ref0 VDD VSS ref_filter
xs0 ref0 P0 mid0 VBN VBP VDD VSS starved_pair
xs1 P0 P1 mid1 VBN VBP VDD VSS starved_pair
xs2 P1 P2 mid2 VBN VBP VDD VSS starved_pair
xs3 P2 P3 mid3 VBN VBP VDD VSS starved_pair
xs4 P3 P4 mid4 VBN VBP VDD VSS starved_pair
xs5 P4 P5 mid5 VBN VBP VDD VSS starved_pair
xs6 P5 P6 mid6 VBN VBP VDD VSS starved_pair
xs7 P6 P7 mid7 VBN VBP VDD VSS starved_pair
xs8 P7 P8 mid8 VBN VBP VDD VSS starved_pair
xs9 P8 P9 mid9 VBN VBP VDD VSS starved_pair
xs10 P9 P10 mid10 VBN VBP VDD VSS starved_pair
xs11 P10 P11 mid11 VBN VBP VDD VSS starved_pair
xs12 P11 P12 mid12 VBN VBP VDD VSS starved_pair
xs13 P12 P13 mid13 VBN VBP VDD VSS starved_pair
xs14 P13 P14 mid14 VBN VBP VDD VSS starved_pair
xs15 P14 P15 mid15 VBN VBP VDD VSS starved_pair
xs16 P15 P16 mid16 VBN VBP VDD VSS starved_pair
* Stage 17 only loads P16 as every tap is loaded by the next stage.
xs17 P16 out17 mid17 VBN VBP VDD VSS starved_pair

* INNER NODE LOADS
* Each inner node carries what a tap carries: two fold inputs, a coarse buffer and a detector input.
xm0a mid0 ym0a VDD VSS tap_buffer
xm0b mid0 ym0b VDD VSS tap_buffer
xm0c mid0 ym0c VDD VSS tap_buffer
xm0d mid0 ym0d VDD VSS tap_buffer
xm1a mid1 ym1a VDD VSS tap_buffer
xm1b mid1 ym1b VDD VSS tap_buffer
xm1c mid1 ym1c VDD VSS tap_buffer
xm1d mid1 ym1d VDD VSS tap_buffer
xm2a mid2 ym2a VDD VSS tap_buffer
xm2b mid2 ym2b VDD VSS tap_buffer
xm2c mid2 ym2c VDD VSS tap_buffer
xm2d mid2 ym2d VDD VSS tap_buffer
xm3a mid3 ym3a VDD VSS tap_buffer
xm3b mid3 ym3b VDD VSS tap_buffer
xm3c mid3 ym3c VDD VSS tap_buffer
xm3d mid3 ym3d VDD VSS tap_buffer
xm4a mid4 ym4a VDD VSS tap_buffer
xm4b mid4 ym4b VDD VSS tap_buffer
xm4c mid4 ym4c VDD VSS tap_buffer
xm4d mid4 ym4d VDD VSS tap_buffer
xm5a mid5 ym5a VDD VSS tap_buffer
xm5b mid5 ym5b VDD VSS tap_buffer
xm5c mid5 ym5c VDD VSS tap_buffer
xm5d mid5 ym5d VDD VSS tap_buffer
xm6a mid6 ym6a VDD VSS tap_buffer
xm6b mid6 ym6b VDD VSS tap_buffer
xm6c mid6 ym6c VDD VSS tap_buffer
xm6d mid6 ym6d VDD VSS tap_buffer
xm7a mid7 ym7a VDD VSS tap_buffer
xm7b mid7 ym7b VDD VSS tap_buffer
xm7c mid7 ym7c VDD VSS tap_buffer
xm7d mid7 ym7d VDD VSS tap_buffer
xm8a mid8 ym8a VDD VSS tap_buffer
xm8b mid8 ym8b VDD VSS tap_buffer
xm8c mid8 ym8c VDD VSS tap_buffer
xm8d mid8 ym8d VDD VSS tap_buffer
xm9a mid9 ym9a VDD VSS tap_buffer
xm9b mid9 ym9b VDD VSS tap_buffer
xm9c mid9 ym9c VDD VSS tap_buffer
xm9d mid9 ym9d VDD VSS tap_buffer
xm10a mid10 ym10a VDD VSS tap_buffer
xm10b mid10 ym10b VDD VSS tap_buffer
xm10c mid10 ym10c VDD VSS tap_buffer
xm10d mid10 ym10d VDD VSS tap_buffer
xm11a mid11 ym11a VDD VSS tap_buffer
xm11b mid11 ym11b VDD VSS tap_buffer
xm11c mid11 ym11c VDD VSS tap_buffer
xm11d mid11 ym11d VDD VSS tap_buffer
xm12a mid12 ym12a VDD VSS tap_buffer
xm12b mid12 ym12b VDD VSS tap_buffer
xm12c mid12 ym12c VDD VSS tap_buffer
xm12d mid12 ym12d VDD VSS tap_buffer
xm13a mid13 ym13a VDD VSS tap_buffer
xm13b mid13 ym13b VDD VSS tap_buffer
xm13c mid13 ym13c VDD VSS tap_buffer
xm13d mid13 ym13d VDD VSS tap_buffer
xm14a mid14 ym14a VDD VSS tap_buffer
xm14b mid14 ym14b VDD VSS tap_buffer
xm14c mid14 ym14c VDD VSS tap_buffer
xm14d mid14 ym14d VDD VSS tap_buffer
xm15a mid15 ym15a VDD VSS tap_buffer
xm15b mid15 ym15b VDD VSS tap_buffer
xm15c mid15 ym15c VDD VSS tap_buffer
xm15d mid15 ym15d VDD VSS tap_buffer
xm16a mid16 ym16a VDD VSS tap_buffer
xm16b mid16 ym16b VDD VSS tap_buffer
xm16c mid16 ym16c VDD VSS tap_buffer
xm16d mid16 ym16d VDD VSS tap_buffer
xm17a mid17 ym17a VDD VSS tap_buffer
xm17b mid17 ym17b VDD VSS tap_buffer
xm17c mid17 ym17c VDD VSS tap_buffer
xm17d mid17 ym17d VDD VSS tap_buffer

* TAP LOADS
* Detector dummies on P1 to P15, and P16's own fold and coarse dummies.
xd1 P1 yd1 VDD VSS tap_buffer
xd2 P2 yd2 VDD VSS tap_buffer
xd3 P3 yd3 VDD VSS tap_buffer
xd4 P4 yd4 VDD VSS tap_buffer
xd5 P5 yd5 VDD VSS tap_buffer
xd6 P6 yd6 VDD VSS tap_buffer
xd7 P7 yd7 VDD VSS tap_buffer
xd8 P8 yd8 VDD VSS tap_buffer
xd9 P9 yd9 VDD VSS tap_buffer
xd10 P10 yd10 VDD VSS tap_buffer
xd11 P11 yd11 VDD VSS tap_buffer
xd12 P12 yd12 VDD VSS tap_buffer
xd13 P13 yd13 VDD VSS tap_buffer
xd14 P14 yd14 VDD VSS tap_buffer
xd15 P15 yd15 VDD VSS tap_buffer
xd16a P16 yd16a VDD VSS tap_buffer
xd16b P16 yd16b VDD VSS tap_buffer
xd16c P16 yd16c VDD VSS tap_buffer

* LOOP
xpfd P0 P16 INC DEC DLL_RST VDD VSS pfd
xcp INC DEC VCN IB_CP DLL_RST VDD VSS cp
xvtoi VCN VBN VBP VBN_B VBP_B VDD VSS vtoi
xrst DLL_RST VBN VBP VDD VSS line_reset

* WIRE ESTIMATES
* The inner nodes are routed like the taps, so both carry the same estimate.
cwp0 P0 VSS 1.5f
cwp1 P1 VSS 1.5f
cwp2 P2 VSS 1.5f
cwp3 P3 VSS 1.5f
cwp4 P4 VSS 1.5f
cwp5 P5 VSS 1.5f
cwp6 P6 VSS 1.5f
cwp7 P7 VSS 1.5f
cwp8 P8 VSS 1.5f
cwp9 P9 VSS 1.5f
cwp10 P10 VSS 1.5f
cwp11 P11 VSS 1.5f
cwp12 P12 VSS 1.5f
cwp13 P13 VSS 1.5f
cwp14 P14 VSS 1.5f
cwp15 P15 VSS 1.5f
cwp16 P16 VSS 1.5f
cwm0 mid0 VSS 1.5f
cwm1 mid1 VSS 1.5f
cwm2 mid2 VSS 1.5f
cwm3 mid3 VSS 1.5f
cwm4 mid4 VSS 1.5f
cwm5 mid5 VSS 1.5f
cwm6 mid6 VSS 1.5f
cwm7 mid7 VSS 1.5f
cwm8 mid8 VSS 1.5f
cwm9 mid9 VSS 1.5f
cwm10 mid10 VSS 1.5f
cwm11 mid11 VSS 1.5f
cwm12 mid12 VSS 1.5f
cwm13 mid13 VSS 1.5f
cwm14 mid14 VSS 1.5f
cwm15 mid15 VSS 1.5f
cwm16 mid16 VSS 1.5f
cwm17 mid17 VSS 1.5f
.ends dll
