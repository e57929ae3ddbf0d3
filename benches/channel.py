import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import blocks, channel, dll, spice, words

PERIOD = blocks.PERIOD
ENV = spice.environment()
VDD = float(ENV["SIGNOFF_VDD"])
FOLDER = spice.Path(ENV["SIGNOFF_DIR"])
SETTLED = 10               # periods that give the settled phase error
START_BAND = 2e-12         # locked start against the closed-loop figure
START_DRIFT = 1e-12

# BLOCK RUNS AT THIS CORNER
# The open-loop search gives a VCN close to lock, and a closed-loop run from there with the detector
# at rest gives the locked VCN and the static phase error that the channel must start with. The bank
# run and the aperture of a coarse arbiter place the last stop where the coarse interval wraps from
# 15 to 0, where the decoded period must step. The aperture needs nothing else and runs alongside the
# lock, and the bank run alongside the decks that hold no wrap stop.
count = int(sys.argv[1]) if len(sys.argv) > 1 else 9
pool = ThreadPoolExecutor(2)
aperture_run = pool.submit(spice.run, blocks.aperture_deck(), "aperture", ["aperture_ps"], FOLDER / "aperture")
lock = blocks.settled_lock(SETTLED)
vcn, settled_error, clock_to_p0 = lock["vcn"], lock["phase_error"], lock["clock_to_p0"]
trigger = 1e-9 + 1.37 * PERIOD
bank_run = pool.submit(spice.run, blocks.bank_deck(vcn, trigger), "bank",
                       ["hit_delay_ps", "cck_delay_ps", "coarse_delay_ps", "replica_delay_ps", "window_offset_c"])

# LOGIC DELAYS
# The logic runs with zero-delay flops, so its clock is CLK_BUF as the settle run times it, each edge
# moved by the kit's count delay for that edge at this corner. Its counts then change, and its
# outputs follow CLK_BUF, as late as the decode expects of the routed logic.
logic_delay = words.corner_count_delays(os.environ.get("SIGNOFF_PROCESS"))["late"]
clock_to_buffer = lock["clock_to_p0"] - lock["clock_buf_to_p0"]

# STOPS
# The clock's first edge starts at zero, where the settle run left its own clock, so the channel
# starts locked. The nine stops run as three decks, three stops a deck, each firing on
# clock edge 8. Stops in a deck lie 10 periods apart, the first in period 0, which leaves a period
# over the eight clock edges that the logic takes from HIT to re-arming the hit latch. Eight stops
# lie at eight fine phases, and the last at the wrap.
# A deck of its own judges the start on the edges before the window opens, because opening it moves
# the phase error by a few ps, so its SHOT comes late enough to leave eight of them: it fires on edge
# 16, holds no stop and ends two periods after the window opens, on edge 11. It runs at the settle
# run's charge tolerance, as the start is judged to a picosecond; the stop decks run at ngspice's
# default, which takes about half the time points.
FIRE_EDGES = [8, 8, 8]
START_FIRE_EDGE = 16
START_END_EDGE = 11
PHASES = [0.55, 0.93, 0.31, 0.69, 0.07, 0.45, 0.83, 0.21]
SPACING = 10
GROUP = 3
SLOT = 35e-9               # VALID after its stop, less than the stops' spacing
CLOCK_START = 0.0


WRAP_STOP = 8


def stop_time(index, wrap=None):
    edge = CLOCK_START + (FIRE_EDGES[index // GROUP] + SPACING * (index % GROUP)) * PERIOD
    return edge + (wrap if index == WRAP_STOP else PHASES[index] * PERIOD)


indices = list(range(min(count, 9)))
groups = [indices[first:first + GROUP] for first in range(0, len(indices), GROUP)]

arbc = [f"arbc{k}" for k in range(16)]
arbf = [f"arbf{i}" for i in range(32)]
word = [f"word{bit}" for bit in range(16)]
logic_in = ["det_d", "hit_d", "shot_d", "rst_n_d", "clk_d"] + [f"{name}_d" for name in arbc[::-1] + arbf[::-1]]
logic_out = ["dll_rst_d", "hold_d", "fold_en_d", "clear_d", "arm_d", "laser_d", "valid_d"] + [f"{name}_d" for name in word[::-1]]
root = spice.Path.cwd()


def deck(times, fire_edge, end, fine=False):
    tolerance = f".option trtol=1 {blocks.FINE_CHARGE}" if fine else ".option trtol=1"
    # SHOT half a period after the logic's clock edge fire_edge - 8. The logic takes it on the next
    # edge and raises LASER on the eighth edge from there.
    shot = CLOCK_START + (fire_edge - 7.5) * PERIOD + clock_to_buffer + logic_delay["rise"]
    return f"""whole channel, {len(times)} stops
{spice.head(["dll", "fold", "fine_bank", "cunal"])}

* SUPPLIES AND SPAD
vdd vdd 0 {{vdd}}
{blocks.spad(times)}

* CLOCK, RESET AND SHOT
vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_START} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
rclk clk_src clk 50
* A reset of a few ps starts the logic.
vrst rst_src 0 pwl(0 0 2p 0 4p {{vdd}})
rrst rst_src rst_n 50
vshot shot_src 0 pwl(0 0 {shot:.6e} 0 {shot + 30e-12:.6e} {{vdd}})
rshot shot_src shot 50

* CHANNEL
xc clk anode hold arm clear fold_en dll_rst clk_buf hit det {" ".join(arbc)} {" ".join(arbf)} vdd vdd_fe 0 cunal
{blocks.locked_start("xc", lock["state"])}

* LOGIC
.model to_digital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={VDD} t_rise=30p t_fall=30p)
.model conversion d_cosim simulation="ivlng" sim_args=["{root}/build/logic/cunal_cosim.vvp"] delay=1p
ain [det hit shot rst_n {" ".join(arbc[::-1] + arbf[::-1])}] [{" ".join(name for name in logic_in if name != "clk_d")}] to_digital
* A bridge delay this long made the Icarus shim step back in time, so the logic's clock is a source of
* its own.
vclock clock_src 0 pulse(0 {{vdd}} {CLOCK_START + clock_to_buffer + logic_delay["rise"] - 15e-12:.6e} 30p 30p {PERIOD / 2 + logic_delay["fall"] - logic_delay["rise"] - 30e-12:.6e} {PERIOD})
rclock clock_src clock_late 50
aclock [clock_late] [clk_d] to_digital
alogic [{" ".join(logic_in)}] [{" ".join(logic_out)}] conversion
aout [{" ".join(logic_out)}] [dll_rst_a hold_a fold_en_a clear_a arm_a laser valid {" ".join(word[::-1])}] to_analog
* Logic outputs reach the channel through the resistance of a small driver. DLL_RST, which is the
* logic's reset inverted, would also reset the loop as the logic starts and pull VCN to the supply,
* so the channel's pin is held low and the logic's output drives its load alone.
vdll_rst dll_rst 0 0
rd1 dll_rst_a dll_rst_logic 500
rd2 hold_a hold 500
rd3 fold_en_a fold_en 500
rd4 clear_a clear 500
rd5 arm_a arm 500
cd1 dll_rst_logic 0 5f
cd2 hold 0 5f
cd3 fold_en 0 5f
cd4 clear 0 5f
cd5 arm 0 5f

{tolerance}
.tran 50p {end:.6e}
.control
set wr_singlescale
set wr_vecnames
save laser valid hit det anode dll_rst fold_en xc.vcn xc.p0 xc.p16 xc.cck xc.c0 xc.c8 {" ".join(word)} {" ".join(arbc)} {" ".join(arbf)}
run
wrdata words.txt laser valid hit det {" ".join(word)}
wrdata arbiters.txt hit dll_rst fold_en xc.vcn {" ".join(arbc)} {" ".join(arbf)}
wrdata taps.txt xc.p0 xc.p16 xc.cck xc.c0 xc.c8
meas tran vcn_end find v(xc.vcn) at={end - 1e-9:.6e}
echo "vcn_end_v = $&vcn_end"
.endc
.end
"""
folders = [FOLDER / f"deck{number}" for number in range(len(groups))]


def stop_deck(number, wrap=None):
    times = [stop_time(index, wrap) for index in groups[number]]
    # VALID follows HIT by six clock edges at most, 25.0 ns, and HIT the stop by about 0.6 ns.
    return channels.submit(spice.run, deck(times, FIRE_EDGES[number], times[-1] + 27e-9), "channel", ["vcn_end_v"],
                           folders[number])


# A whole-channel run holds about 2 GB, and the three corners run side by side with the other
# benches on 24 GB, so no more than two of them run at once at a corner: the start run and the
# first stop deck, then the others in turn.
channels = ThreadPoolExecutor(2)
start_folder = FOLDER / "start"
start_run = channels.submit(spice.run, deck([], START_FIRE_EDGE, CLOCK_START + START_END_EDGE * PERIOD, fine=True),
                            "channel", ["vcn_end_v"], start_folder)
runs = {number: stop_deck(number) for number, group in enumerate(groups) if WRAP_STOP not in group}
delays = bank_run.result()
aperture = aperture_run.result()["aperture_ps"]
# The last stop's trigger lies where its coarse clock, plus the arbiter's aperture, meets the crossing
# of the coarse buffers of P0 and P8.
wrap = 1e-12 * (delays["coarse_delay_ps"] - delays["cck_delay_ps"] - delays["hit_delay_ps"] - aperture) + clock_to_p0
runs.update({number: stop_deck(number, wrap) for number, group in enumerate(groups) if WRAP_STOP in group})
start_run.result()
for run in runs.values():
    run.result()
pool.shutdown()
channels.shutdown()
stops = [stop_time(index, wrap) for index in indices]

# WORDS AND FIRE EDGE OF EACH DECK
# The fire edge is the CLK_BUF edge that launched LASER.
per_stop, stray, fires, arbiters = [], 0, {}, {}
for group, edge, folder in zip(groups, FIRE_EDGES, folders):
    table = channel.read_table(folder / "words.txt")
    found, extra = channel.assign([stops[i] for i in group], channel.words(table, VDD), SLOT)
    per_stop += found
    stray += len(extra)
    laser = channel.rising_edges(table["time"], table["laser"], VDD / 2)
    if laser.size != 1:
        raise SystemExit(f"{folder.name}: expected one fire edge, found {laser.size}")
    fire = laser[0] - logic_delay["rise"]
    if abs(fire - (CLOCK_START + edge * PERIOD + clock_to_buffer)) > PERIOD / 4:
        raise SystemExit(f"{folder.name}: LASER rose at {laser[0] * 1e9:.3f} ns, not on clock edge {edge}")
    samples = channel.read_table(folder / "arbiters.txt")
    fires.update({index: fire for index in group})
    arbiters.update({index: samples for index in group})

# LOCKED START
taps = channel.read_table(start_folder / "taps.txt")
start_edges, start_errors = dll.phase_errors(taps["time"], taps["xc.p0"], taps["xc.p16"], VDD / 2,
                                             CLOCK_START + PERIOD)
window = channel.read_table(start_folder / "arbiters.txt")
opening = channel.rising_edges(window["time"], window["fold_en"], VDD / 2)
if opening.size == 0:
    raise SystemExit("the window never opened in the start run")
start_offset, start_drift = channel.start_figures(start_errors[start_edges < opening[0]], settled_error)
print(f"settled_phase_error_ps = {settled_error * 1e12:.3f}")
print(f"settle_legs = {lock['settle_legs']}")
print(f"settle_drift_ps = {lock['settle_drift'] * 1e12:.3f}")
print(f"start_phase_offset_ps = {start_offset * 1e12:.3f}")
print(f"start_drift_ps = {start_drift * 1e12:.3f}")

# WRAP STOP
if len(stops) > 8:
    wrap_taps = channel.read_table(folders[-1] / "taps.txt")
    distance = channel.wrap_distance(wrap_taps, stops[-1], VDD, aperture * 1e-12)
    print(f"wrap_distance_ps = {distance * 1e12:.2f}")

codes = []
for index, (stop, words) in enumerate(zip(stops, per_stop)):
    shown = " ".join(str(w) for w in words) or "none"
    moment = stop + 3e-9
    table = arbiters[index]
    coarse = "".join(str(int(np.interp(moment, table["time"], table[name]) > VDD / 2)) for name in arbc)
    fine = "".join(str(int(np.interp(moment, table["time"], table[name]) > VDD / 2)) for name in arbf)
    print(f"# stop {index}: {(stop - fires[index]) * 1e9:.4f} ns after the fire edge, words {shown}, "
          f"coarse {coarse}, fine {fine}")
    codes.append(words[0] if len(words) == 1 else np.nan)
good = [i for i, code in enumerate(codes) if code == code]
print(f"words = {sum(len(words) == 1 for words in per_stop)}")
print(f"stray_words = {stray}")
print(f"vcn_lock_v = {vcn:.4f}")
print(f"clock_to_p0_ps = {clock_to_p0 * 1e12:.1f}")
print(f"aperture_ps = {aperture:.1f}")
for name in ["hit_delay_ps", "cck_delay_ps", "coarse_delay_ps", "replica_delay_ps"]:
    print(f"{name} = {delays[name]:.1f}")
print(f"window_offset_c = {delays['window_offset_c']:.3f}")
print(f"count_delay_rise_ns = {logic_delay['rise'] * 1e9:.3f}")
print(f"count_delay_fall_ns = {logic_delay['fall'] * 1e9:.3f}")
if good:
    print(f"word_offset_lsb = {np.mean([codes[i] - (stops[i] - fires[i]) / channel.LSB for i in good]):.1f}")
if len(good) == len(stops):
    relative = [stops[i] - fires[i] for i in good]
    print(f"code_error_lsb = {channel.code_error(relative, [codes[i] for i in good]):.3f}")
else:
    print("# code_error_lsb not printed: a stop has no single word")
if abs(start_offset) > START_BAND or abs(start_drift) > START_DRIFT:
    raise SystemExit("the channel did not start locked: its phase error before the fire edge is "
                     f"{start_offset * 1e12:.2f} ps off the settled figure and drifts {start_drift * 1e12:.2f} ps")
