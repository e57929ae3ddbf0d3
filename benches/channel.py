import sys

import numpy as np

from measure import blocks, channel, spice

PERIOD = blocks.PERIOD
ENV = spice.environment()
VDD = float(ENV["SIGNOFF_VDD"])

# BLOCK RUNS AT THIS CORNER
# The locked VCN starts the channel. The bank run gives the delays that place the last stop
# where the coarse interval wraps from 15 to 0, which is where the decoder switches counters.
count = int(sys.argv[1]) if len(sys.argv) > 1 else 9
lock = blocks.lock_vcn()
delays = spice.run(blocks.bank_deck(lock["vcn_lock_v"], 1e-9 + 1.37 * PERIOD), "bank",
                   ["hit_delay_ps", "cck_delay_ps", "replica_delay_ps", "window_offset_c"])
wrap = 1e-12 * (lock["clock_to_ref_ps"] + delays["replica_delay_ps"] - delays["cck_delay_ps"] - delays["hit_delay_ps"])

# STOPS
# Fire edge on clock edge 9. Stops lie 12 periods (50 ns) apart at eight fine phases,
# the first in period 0, and the last at the wrap.
FIRE_EDGE = 9
PHASES = [0.55, 0.93, 0.31, 0.69, 0.07, 0.45, 0.83, 0.21]
stops = [(FIRE_EDGE + 12 * j + PHASES[j]) * PERIOD for j in range(min(count, 8))]
if count > 8:
    stops.append((FIRE_EDGE + 96) * PERIOD + wrap)
end = stops[-1] + 30e-9
# SHOT a quarter period after clock edge 1. The logic takes it on edge 2 and raises LASER
# on the eighth edge from there.
shot = (FIRE_EDGE - 8 + 0.25) * PERIOD

arbc = [f"arbc{k}" for k in range(16)]
arbf = [f"arbf{i}" for i in range(32)]
word = [f"word{bit}" for bit in range(16)]
logic_in = ["det_d", "hit_d", "shot_d", "rst_n_d", "clk_d"] + [f"{name}_d" for name in arbc[::-1] + arbf[::-1]]
logic_out = ["dll_rst_d", "hold_d", "fold_en_d", "clear_d", "arm_d", "laser_d", "valid_d"] + [f"{name}_d" for name in word[::-1]]
root = spice.Path.cwd()

deck = f"""whole channel, nine stops
{spice.head(["dll", "fold", "fine_bank", "cunal"])}

* SUPPLIES AND SPAD
vdd vdd 0 {{vdd}}
{blocks.spad(stops)}

* CLOCK, RESET AND SHOT
vclk clk_src 0 pulse(0 {{vdd}} 0 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
rclk clk_src clk 50
* A reset of a few ps starts the logic and leaves VCN where it was.
vrst rst_src 0 pwl(0 0 2p 0 4p {{vdd}})
rrst rst_src rst_n 50
vshot shot_src 0 pwl(0 0 {shot:.6e} 0 {shot + 30e-12:.6e} {{vdd}})
rshot shot_src shot 50

* CHANNEL
xc clk anode hold arm clear fold_en dll_rst clk_buf hit det {" ".join(arbc)} {" ".join(arbf)} vdd vdd_fe 0 cunal
{blocks.locked_start("xc", lock["vcn_lock_v"])}

* LOGIC
.model to_digital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={VDD} t_rise=30p t_fall=30p)
.model conversion d_cosim simulation="ivlng" sim_args=["{root}/build/logic/cunal_cosim.vvp"] delay=1p
ain [det hit shot rst_n clk_buf {" ".join(arbc[::-1] + arbf[::-1])}] [{" ".join(logic_in)}] to_digital
alogic [{" ".join(logic_in)}] [{" ".join(logic_out)}] conversion
aout [{" ".join(logic_out)}] [dll_rst_a hold_a fold_en_a clear_a arm_a laser valid {" ".join(word[::-1])}] to_analog
* Logic outputs reach the channel through the resistance of a small driver.
rd1 dll_rst_a dll_rst 500
rd2 hold_a hold 500
rd3 fold_en_a fold_en 500
rd4 clear_a clear 500
rd5 arm_a arm 500
cd1 dll_rst 0 5f
cd2 hold 0 5f
cd3 fold_en 0 5f
cd4 clear 0 5f
cd5 arm 0 5f

.tran 50p {end:.6e}
.control
set wr_singlescale
set wr_vecnames
save laser valid hit det anode dll_rst fold_en xc.vcn {" ".join(word)} {" ".join(arbc)} {" ".join(arbf)}
run
wrdata words.txt laser valid hit det {" ".join(word)}
wrdata arbiters.txt hit dll_rst fold_en xc.vcn {" ".join(arbc)} {" ".join(arbf)}
meas tran vcn_end find v(xc.vcn) at={end - 1e-9:.6e}
echo "vcn_end_v = $&vcn_end"
.endc
.end
"""
spice.run(deck, "channel", ["vcn_end_v"])

table = channel.read_table(spice.Path(ENV["SIGNOFF_DIR"]) / "words.txt")
found = channel.words(table, VDD)
per_stop, stray = channel.assign(stops, found)
fire = channel.rising_edges(table["time"], table["laser"], VDD / 2)
if fire.size != 1:
    raise SystemExit(f"expected one fire edge, found {fire.size}")
if abs(fire[0] - FIRE_EDGE * PERIOD) > PERIOD / 2:
    raise SystemExit(f"LASER rose at {fire[0] * 1e9:.3f} ns, not on clock edge {FIRE_EDGE}")

arbiters = channel.read_table(spice.Path(ENV["SIGNOFF_DIR"]) / "arbiters.txt")
codes = []
for index, (stop, words) in enumerate(zip(stops, per_stop)):
    shown = " ".join(str(w) for w in words) or "none"
    moment = stop + 3e-9
    coarse = "".join(str(int(np.interp(moment, arbiters["time"], arbiters[name]) > VDD / 2)) for name in arbc)
    fine = "".join(str(int(np.interp(moment, arbiters["time"], arbiters[name]) > VDD / 2)) for name in arbf)
    vcn = np.interp(stop, arbiters["time"], arbiters["xc.vcn"])
    print(f"# stop {index}: {(stop - fire[0]) * 1e9:.4f} ns after the fire edge, words {shown}, "
          f"coarse {coarse}, fine {fine}, VCN {vcn:.4f} V")
    codes.append(words[0] if len(words) == 1 else np.nan)
good = [i for i, code in enumerate(codes) if code == code]
print(f"words = {sum(len(words) == 1 for words in per_stop)}")
print(f"stray_words = {len(stray)}")
print(f"vcn_lock_v = {lock['vcn_lock_v']:.4f}")
print(f"wrap_after_edge_ps = {wrap * 1e12:.1f}")
for name in ["hit_delay_ps", "cck_delay_ps", "replica_delay_ps"]:
    print(f"{name} = {delays[name]:.1f}")
print(f"window_offset_c = {delays['window_offset_c']:.3f}")
if len(good) == len(stops):
    relative = [stops[i] - fire[0] for i in good]
    print(f"code_error_lsb = {channel.code_error(relative, [codes[i] for i in good]):.3f}")
else:
    print("# code_error_lsb not printed: a stop has no single word")
