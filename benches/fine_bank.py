from measure import bank, blocks, spice

PERIOD = blocks.PERIOD
VDD = float(spice.environment()["SIGNOFF_VDD"])

lock = blocks.lock_vcn()
trigger = 1e-9 + 1.37 * PERIOD
names = [f"element{i}_s" for i in range(32)] + [f"arbf{i}_v" for i in range(32)] + [f"arbc{k}_v" for k in range(16)]
delays = ["hit_delay_ps", "d0_ps", "replica_delay_ps", "cck_delay_ps", "fold_delay_ps", "coarse_delay_ps",
          "window_offset_c", "kick_n_mv", "kick_p_mv"]
found = spice.run(blocks.bank_deck(lock["vcn_lock_v"], trigger), "bank", names + delays)

# All 33 elements fire together from the real bias network, so the step includes the kick on VBN_B and VBP_B.
times = [found[f"element{i}_s"] for i in range(32)]
slope, residual = bank.fit_step(times)
fine = bank.bits([found[f"arbf{i}_v"] for i in range(32)], VDD)
coarse = bank.bits([found[f"arbc{k}_v"] for k in range(16)], VDD)

print(f"vcn_lock_v = {lock['vcn_lock_v']:.4f}")
print(f"step_ps = {slope * 1e12:.4g}")
print(f"step_error_pct = {100 * (slope / (PERIOD / 512) - 1):.4g}")
print(f"step_residual_ps = {residual * 1e12:.4g}")
print(f"span_error_lsb = {bank.span_error(times, PERIOD / 16):.4g}")
for index in (0, 15, 30):
    print(f"step{index}_ps = {(times[index + 1] - times[index]) * 1e12:.4g}")
for name in delays:
    print(f"{name} = {found[name]:.4g}")
print(f"fine_transitions = {bank.transitions(fine)}")
print(f"coarse_transitions = {bank.transitions(list(coarse) + [coarse[0]])}")
print("# fine " + "".join(str(bit) for bit in fine) + " coarse " + "".join(str(bit) for bit in coarse))
