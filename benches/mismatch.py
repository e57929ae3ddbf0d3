from pathlib import Path

import numpy as np

from measure import blocks, channel, dll, mismatch, spice

# Every simulation here runs on the sample's own mismatch draw, including the search for the VCN
# that locks the line, so the taps are evenly spread on average exactly as the loop would hold them.
PERIOD = blocks.PERIOD
ENV = spice.environment()
VDD = float(ENV["SIGNOFF_VDD"])
FOLDER = Path(ENV["SIGNOFF_DIR"])

lock = blocks.lock_vcn()
vcn = lock["vcn_lock_v"]

# LINE AND FOLD
spice.run(blocks.line_deck(vcn), "line", [])
table = channel.read_table(FOLDER / "line.txt")
time = table["time"]
start = 1e-9 + 1.5 * PERIOD
edge = dll.first_after(dll.crossings(time, table["p0"], VDD / 2), start)
taps = [edge]
for name in blocks.TAPS[1:] + ["p16"]:
    taps.append(dll.first_after(dll.crossings(time, table[name], VDD / 2), taps[-1]))
difference = table["fold_p"] - table["fold_n"]
fold = np.sort(np.concatenate([dll.crossings(time, difference, 0.0, rising) for rising in (True, False)]))
fold = fold[fold > taps[0]][:16]
if fold.size != 16:
    raise SystemExit(f"{fold.size} fold crossings in the period after P0, expected 16")
slew = float(np.mean(np.abs(np.interp(fold, time[1:], np.diff(difference) / np.diff(time)))))

# BANK ELEMENTS AND ARBITERS
elements = spice.run(blocks.bank_timing_deck(vcn), "bank", [f"element{i}_s" for i in range(32)])
clocks = [elements[f"element{i}_s"] for i in range(32)]
arbiters = spice.run(blocks.arbiter_offset_deck(), "arbiters", [f"offset{i}_v" for i in range(32)])
shift = np.array([arbiters[f"offset{i}_v"] for i in range(32)]) / slew
# An input offset moves the sampling instant one way on a rising crossing and the other way on a falling one.
rising_errors, step = mismatch.element_errors(clocks, -shift)
falling_errors, _ = mismatch.element_errors(clocks, shift)

print(f"vcn_lock_v = {vcn:.4f}")
print(f"stage_sigma_ps = {mismatch.spread(mismatch.stage_delays(taps)) * 1e12:.4g}")
print(f"worst_stage_error_ps = {mismatch.worst(mismatch.stage_delays(taps) - PERIOD / 16) * 1e12:.4g}")
print(f"worst_tap_error_ps = {mismatch.worst(mismatch.tap_errors(taps)) * 1e12:.4g}")
print(f"fold_edge_error_ps = {mismatch.worst(mismatch.fold_errors(fold)) * 1e12:.4g}")
print(f"fold_slew_v_per_ns = {slew * 1e-9:.4g}")
print(f"arbiter_offset_ps = {mismatch.worst(shift) * 1e12:.4g}")
print(f"element_sigma_ps = {max(mismatch.spread(rising_errors), mismatch.spread(falling_errors)) * 1e12:.4g}")
print(f"worst_element_error_ps = {max(abs(mismatch.worst(rising_errors)), abs(mismatch.worst(falling_errors))) * 1e12:.4g}")
print(f"worst_step_dnl_lsb = {mismatch.worst(mismatch.step_errors(clocks, step)):.4g}")
print(f"step_ps = {step * 1e12:.4g}")
