.subckt dll REF P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16 VCN VCP DLL_RST IB_CP VDD VSS

* LINE
xs1 REF P1 mid1 VCN VCP VDD VSS starved_pair
xs2 P1 P2 mid2 VCN VCP VDD VSS starved_pair
xs3 P2 P3 mid3 VCN VCP VDD VSS starved_pair
xs4 P3 P4 mid4 VCN VCP VDD VSS starved_pair
xs5 P4 P5 mid5 VCN VCP VDD VSS starved_pair
xs6 P5 P6 mid6 VCN VCP VDD VSS starved_pair
xs7 P6 P7 mid7 VCN VCP VDD VSS starved_pair
xs8 P7 P8 mid8 VCN VCP VDD VSS starved_pair
xs9 P8 P9 mid9 VCN VCP VDD VSS starved_pair
xs10 P9 P10 mid10 VCN VCP VDD VSS starved_pair
xs11 P10 P11 mid11 VCN VCP VDD VSS starved_pair
xs12 P11 P12 mid12 VCN VCP VDD VSS starved_pair
xs13 P12 P13 mid13 VCN VCP VDD VSS starved_pair
xs14 P13 P14 mid14 VCN VCP VDD VSS starved_pair
xs15 P14 P15 mid15 VCN VCP VDD VSS starved_pair
xs16 P15 P16 mid16 VCN VCP VDD VSS starved_pair

* DUMMY LOADS
* Every inner node and P16 carry three tap_buffer inputs, like the taps outside.
xdm1_0 mid1 dm1_0 VDD VSS tap_buffer
xdm1_1 mid1 dm1_1 VDD VSS tap_buffer
xdm1_2 mid1 dm1_2 VDD VSS tap_buffer
xdm2_0 mid2 dm2_0 VDD VSS tap_buffer
xdm2_1 mid2 dm2_1 VDD VSS tap_buffer
xdm2_2 mid2 dm2_2 VDD VSS tap_buffer
xdm3_0 mid3 dm3_0 VDD VSS tap_buffer
xdm3_1 mid3 dm3_1 VDD VSS tap_buffer
xdm3_2 mid3 dm3_2 VDD VSS tap_buffer
xdm4_0 mid4 dm4_0 VDD VSS tap_buffer
xdm4_1 mid4 dm4_1 VDD VSS tap_buffer
xdm4_2 mid4 dm4_2 VDD VSS tap_buffer
xdm5_0 mid5 dm5_0 VDD VSS tap_buffer
xdm5_1 mid5 dm5_1 VDD VSS tap_buffer
xdm5_2 mid5 dm5_2 VDD VSS tap_buffer
xdm6_0 mid6 dm6_0 VDD VSS tap_buffer
xdm6_1 mid6 dm6_1 VDD VSS tap_buffer
xdm6_2 mid6 dm6_2 VDD VSS tap_buffer
xdm7_0 mid7 dm7_0 VDD VSS tap_buffer
xdm7_1 mid7 dm7_1 VDD VSS tap_buffer
xdm7_2 mid7 dm7_2 VDD VSS tap_buffer
xdm8_0 mid8 dm8_0 VDD VSS tap_buffer
xdm8_1 mid8 dm8_1 VDD VSS tap_buffer
xdm8_2 mid8 dm8_2 VDD VSS tap_buffer
xdm9_0 mid9 dm9_0 VDD VSS tap_buffer
xdm9_1 mid9 dm9_1 VDD VSS tap_buffer
xdm9_2 mid9 dm9_2 VDD VSS tap_buffer
xdm10_0 mid10 dm10_0 VDD VSS tap_buffer
xdm10_1 mid10 dm10_1 VDD VSS tap_buffer
xdm10_2 mid10 dm10_2 VDD VSS tap_buffer
xdm11_0 mid11 dm11_0 VDD VSS tap_buffer
xdm11_1 mid11 dm11_1 VDD VSS tap_buffer
xdm11_2 mid11 dm11_2 VDD VSS tap_buffer
xdm12_0 mid12 dm12_0 VDD VSS tap_buffer
xdm12_1 mid12 dm12_1 VDD VSS tap_buffer
xdm12_2 mid12 dm12_2 VDD VSS tap_buffer
xdm13_0 mid13 dm13_0 VDD VSS tap_buffer
xdm13_1 mid13 dm13_1 VDD VSS tap_buffer
xdm13_2 mid13 dm13_2 VDD VSS tap_buffer
xdm14_0 mid14 dm14_0 VDD VSS tap_buffer
xdm14_1 mid14 dm14_1 VDD VSS tap_buffer
xdm14_2 mid14 dm14_2 VDD VSS tap_buffer
xdm15_0 mid15 dm15_0 VDD VSS tap_buffer
xdm15_1 mid15 dm15_1 VDD VSS tap_buffer
xdm15_2 mid15 dm15_2 VDD VSS tap_buffer
xdm16_0 mid16 dm16_0 VDD VSS tap_buffer
xdm16_1 mid16 dm16_1 VDD VSS tap_buffer
xdm16_2 mid16 dm16_2 VDD VSS tap_buffer
xd16_0 P16 d16_0 VDD VSS tap_buffer
xd16_1 P16 d16_1 VDD VSS tap_buffer
xd16_2 P16 d16_2 VDD VSS tap_buffer

* LOOP
xpfd REF P16 inc dec DLL_RST VDD VSS pfd
xcp inc dec VCN IB_CP DLL_RST VDD VSS cp
xmir VCN VCP VDD VSS vcp_mirror
.ends dll
