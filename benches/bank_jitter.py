from measure import jitter, jitter_decks as decks

VDD = decks.supply()
FOLD_EDGE = 60e-12      # slowest fold edge the plan allows, 20% to 80% at ss_cold

# The fold is not part of this configuration, so the arbiters see rails that cross at mid-supply,
# each moving at the slowest rate the plan allows for a fold edge.
common = VDD / 2
fold_slope = 2 * 0.6 * VDD / FOLD_EDGE

setup = decks.Setup(["fold", "fine_bank"])
lock = decks.lock(setup)
vcn = lock["vcn_lock_v"]
transient = decks.bank_transient(setup, vcn, common)
parts = decks.bank_parts(setup, vcn, common, fold_slope, transient)

# FIGURES
shares = {name: parts[name] * 1e12 for name in ("hit_f", "element", "ck_driver", "arbiter", "control")}
print(f"# delay bank: {setup.describe()} netlist")
print(f"bank_extracted = {int(setup.extracted)}")
print(f"vcn_lock_v = {vcn:.4f}")
for name, value in shares.items():
    print(f"{name}_ps = {value:.4g}")
print(f"jitter_ps = {jitter.rss(list(shares.values())):.4g}")
print(f"element_delay_ps = {transient['element_s'] * 1e12:.4g}")
print(f"element_vbn_ps_per_mv = {transient['element_vbn'] * 1e9:.4g}")
print(f"element_vbp_ps_per_mv = {transient['element_vbp'] * 1e9:.4g}")
print(f"arbiter_window_ps = {transient['arbiter_window_s'] * 1e12:.4g}")
print(f"arbiter_input_noise_uv = {parts['arbiter_noise_v'] * 1e6:.4g}")
print(f"vtoi_resistor_ps = {parts['vtoi_resistor'] * 1e12:.4g}")
