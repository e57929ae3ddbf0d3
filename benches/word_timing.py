import os
import subprocess
from pathlib import Path

from measure import blocks, spice, words

PERIOD = blocks.PERIOD
TAU = words.TAU
LSB = words.LSB
SWEEP = Path("build/logic/word_timing.vvp")
SHOTS = 512               # photons 2 LSB apart over two periods at each of three places
MARGIN = 0.1              # intervals between a count's change and the nearest instant it is read

# BLOCK RUNS AT THIS CORNER
# The line at its locked VCN gives CLK_BUF to P0, and the bank run with the coarse arbiter's aperture
# gives the delays from the photon to HIT and from HIT to the coarse sampling instant in P0's frame,
# and the window start behind that instant.
lock = blocks.lock_vcn()
trigger = 1e-9 + 1.37 * PERIOD
bank = spice.run(blocks.bank_deck(lock["vcn_lock_v"], trigger), "bank",
                 ["hit_delay_ps", "det_delay_ps", "cck_delay_ps", "coarse_delay_ps", "window_offset_c"])
aperture = spice.run(blocks.aperture_deck(), "aperture", ["aperture_ps"])["aperture_ps"]
clock_to_p0 = 1e-12 * lock["clock_buf_to_p0_ps"]
sample_delay = 1e-12 * (bank["cck_delay_ps"] + aperture - bank["coarse_delay_ps"])
latency = 1e-12 * bank["hit_delay_ps"] + sample_delay - bank["window_offset_c"] * TAU - clock_to_p0

# LOGIC DELAYS
count = words.corner_count_delays(os.environ.get("SIGNOFF_PROCESS"))


def sweep(rise, fall):
    if not SWEEP.is_file():
        raise SystemExit(f"{SWEEP} is missing: run make first")
    arguments = {"clock_to_p0": clock_to_p0, "det_delay": 1e-12 * bank["det_delay_ps"],
                 "hit_delay": 1e-12 * bank["hit_delay_ps"], "sample_delay": sample_delay,
                 "window_offset": bank["window_offset_c"] * TAU, "rise_delay": rise, "fall_delay": fall}
    command = ["vvp", "-n", str(SWEEP)] + [f"+{name}={value * 1e9:.6f}" for name, value in arguments.items()]
    result = subprocess.run(command + [f"+shots={SHOTS}"], capture_output=True, text=True, timeout=1200)
    if result.returncode != 0:
        raise SystemExit(f"{SWEEP} exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return words.read_sweep(result.stdout)


# SWEEPS
# Each count where it has surely changed at the capture flops (latest change plus setup), which also
# gives the decode's build parameters, and where the captured count can first differ (earliest change
# less hold); then both counts at each end of the range that the decode tolerates at this corner.
first, photons = sweep(count["late"]["rise"], count["late"]["fall"])
x_rise, fine_offset = first["x_rise"], first["fine_offset"]
low, high = words.count_delay_range(x_rise, sample_delay, clock_to_p0, MARGIN)
cases = {"latest": (count["late"]["rise"], count["late"]["fall"], photons)}
for name, rise, fall in (("earliest", count["early"]["rise"], count["early"]["fall"]), ("low", low, low),
                         ("high", high, high)):
    found, photons = sweep(rise, fall)
    if (found["x_rise"], found["fine_offset"]) != (x_rise, fine_offset):
        raise SystemExit("the sweeps disagree on the build parameters")
    cases[name] = (rise, fall, photons)

offset = latency / LSB - fine_offset
totals = {"earliest": 0, "others": 0}
print(f"clock_buf_to_p0_ps = {clock_to_p0 * 1e12:.1f}")
print(f"det_delay_ps = {bank['det_delay_ps']:.1f}")
print(f"hit_delay_ps = {bank['hit_delay_ps']:.1f}")
print(f"sample_delay_ps = {sample_delay * 1e12:.1f}")
print(f"window_offset_c = {bank['window_offset_c']:.3f}")
print(f"latency_ps = {latency * 1e12:.1f}")
for end in ("early", "late"):
    for edge in ("rise", "fall"):
        print(f"count_delay_{end}_{edge}_ns = {count[end][edge] * 1e9:.3f}")
print(f"count_delay_low_ns = {low * 1e9:.3f}")
print(f"count_delay_high_ns = {high * 1e9:.3f}")
print(f"change_interval = {(count['late']['rise'] + sample_delay - clock_to_p0) / TAU:.2f}")
# The margin is taken from the earliest change to the range's low end and from the latest change
# to its high end, with no allowance for the coarse error.
edges = words.count_delay_range(x_rise, sample_delay, clock_to_p0, 0.0)
print(f"count_delay_margin_ps = {words.count_delay_margin(count, *edges) * 1e12:.1f}")
for name, (rise, fall, photons) in cases.items():
    faults = words.judge(photons, offset)
    totals["earliest" if name == "earliest" else "others"] += sum(faults.values())
    print(f"# {name}: rising count {rise * 1e9:.3f} ns, falling count {fall * 1e9:.3f} ns, {len(photons)} photons, "
          + ", ".join(f"{kind} {number}" for kind, number in faults.items()))
    for kind, number in faults.items():
        print(f"{name}_{kind} = {number}")
print(f"word_offset_lsb = {words.mean_offset(cases['latest'][2]):.2f}")
print(f"ideal_offset_lsb = {offset:.2f}")
print(f"word_faults = {totals['others']}")
print(f"word_faults_earliest = {totals['earliest']}")
