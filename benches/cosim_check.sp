Cunal logic in d_cosim, one shot with one hit
.param period={1/240e6}
.option trtol=1

* SUPPLY AND LEVELS
vvdd vdd 0 {vdd}
rhi vdd hi 50
rlo lo 0 50

* CLOCK, RESET AND SHOT
* Edges cross mid-supply 15 ps after each multiple of the period. SHOT rises
* 1 ns after the edge at 5 periods, so edge 1 is at 6 periods and the fire
* edge E0 at 13 periods (54.17 ns).
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10n 0 10.03n {vdd})
rrst rst_src rst_n 50
vshot shot_src 0 pwl(0 0 21.83n 0 21.86n {vdd} 27n {vdd} 27.03n 0)
rshot shot_src shot 50

* FRONT END AND HIT LATCH
* Photon 20.3 ns after E0: DET for 3 ns, HIT until after CLEAR has risen.
vdet det_src 0 pwl(0 0 74.47n 0 74.5n {vdd} 77.5n {vdd} 77.53n 0)
rdet det_src det 50
vhit hit_src 0 pwl(0 0 74.47n 0 74.5n {vdd} 110n {vdd} 110.03n 0)
rhit hit_src hit 50

* ARBITERS
* The channel's tt delays put the coarse instant of this hit in interval 0,
* with fifteen fine samples before fold edge 0, and the rising count reads 4 at
* the hit. The logic is built with X_RISE = 5 and FINE_OFFSET = 108, so the
* word must read 4*512 + 512 - 15 - 108 = 2437.
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aarbc [hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo hi] [arbc15 arbc14 arbc13 arbc12 arbc11 arbc10 arbc9 arbc8 arbc7 arbc6 arbc5 arbc4 arbc3 arbc2 arbc1 arbc0] to_digital
aarbf [hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo] [arbf31 arbf30 arbf29 arbf28 arbf27 arbf26 arbf25 arbf24 arbf23 arbf22 arbf21 arbf20 arbf19 arbf18 arbf17 arbf16 arbf15 arbf14 arbf13 arbf12 arbf11 arbf10 arbf9 arbf8 arbf7 arbf6 arbf5 arbf4 arbf3 arbf2 arbf1 arbf0] to_digital
acontrol [det hit shot rst_n clk] [det_d hit_d shot_d rst_n_d clk_d] to_digital

* LOGIC
acosim [det_d hit_d shot_d rst_n_d clk_d arbc15 arbc14 arbc13 arbc12 arbc11 arbc10 arbc9 arbc8 arbc7 arbc6 arbc5 arbc4 arbc3 arbc2 arbc1 arbc0 arbf31 arbf30 arbf29 arbf28 arbf27 arbf26 arbf25 arbf24 arbf23 arbf22 arbf21 arbf20 arbf19 arbf18 arbf17 arbf16 arbf15 arbf14 arbf13 arbf12 arbf11 arbf10 arbf9 arbf8 arbf7 arbf6 arbf5 arbf4 arbf3 arbf2 arbf1 arbf0]
+ [dll_rst_d hold_d fold_en_d clear_d arm_d laser_d valid_d word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] conversion
.model conversion d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cunal_cosim.vvp"] delay=1p

.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
aoutputs [dll_rst_d hold_d fold_en_d clear_d arm_d laser_d valid_d word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0]
+ [dll_rst hold fold_en clear arm laser valid word15_a word14_a word13_a word12_a word11_a word10_a word9_a word8_a word7_a word6_a word5_a word4_a word3_a word2_a word1_a word0_a] to_analog

.control
save vdd clk shot laser valid clear word15_a word14_a word13_a word12_a word11_a word10_a word9_a word8_a word7_a word6_a word5_a word4_a word3_a word2_a word1_a word0_a
tran 5p 700n
let period = 1/240e6
let supply = v(vdd)[0]

* LASER EDGE
let t_shot = -1
let t_laser = -1
meas tran t_shot when v(shot)=0.9 rise=1
meas tran t_laser when v(laser)=0.9 rise=1
let laser_edge = -1
if t_shot gt 0 and t_laser gt 0
  let laser_edge = ceil((t_laser - t_shot) / period)
end
echo "laser_edge = $&laser_edge"

* PULSE COUNTS
* The high time of each signal in periods, which is its count of
* one-period pulses.
meas tran laser_area integ v(laser) from=0 to=700n
meas tran valid_area integ v(valid) from=0 to=700n
let laser_count = floor(laser_area / (supply * period) + 0.5)
let valid_count = floor(valid_area / (supply * period) + 0.5)
echo "laser_count = $&laser_count"
echo "valid_count = $&valid_count"

* WORD AT VALID
* Read half a period after VALID rises.
let t_valid = -1
meas tran t_valid when v(valid)=0.9 rise=1
let t_read = t_valid + period/2
meas tran level0 find v(word0_a) at=$&t_read
meas tran level1 find v(word1_a) at=$&t_read
meas tran level2 find v(word2_a) at=$&t_read
meas tran level3 find v(word3_a) at=$&t_read
meas tran level4 find v(word4_a) at=$&t_read
meas tran level5 find v(word5_a) at=$&t_read
meas tran level6 find v(word6_a) at=$&t_read
meas tran level7 find v(word7_a) at=$&t_read
meas tran level8 find v(word8_a) at=$&t_read
meas tran level9 find v(word9_a) at=$&t_read
meas tran level10 find v(word10_a) at=$&t_read
meas tran level11 find v(word11_a) at=$&t_read
meas tran level12 find v(word12_a) at=$&t_read
meas tran level13 find v(word13_a) at=$&t_read
meas tran level14 find v(word14_a) at=$&t_read
meas tran level15 find v(word15_a) at=$&t_read
let word = -1
if t_valid gt 0
  let word = 0
  let word = word + 1*(level0 gt 0.9) + 2*(level1 gt 0.9) + 4*(level2 gt 0.9) + 8*(level3 gt 0.9)
  let word = word + 16*(level4 gt 0.9) + 32*(level5 gt 0.9) + 64*(level6 gt 0.9) + 128*(level7 gt 0.9)
  let word = word + 256*(level8 gt 0.9) + 512*(level9 gt 0.9) + 1024*(level10 gt 0.9) + 2048*(level11 gt 0.9)
  let word = word + 4096*(level12 gt 0.9) + 8192*(level13 gt 0.9) + 16384*(level14 gt 0.9) + 32768*(level15 gt 0.9)
end
echo "word = $&word"
.endc
.end
