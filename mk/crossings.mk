CROSSING_BENCHES ?= dll_lock fine_bank dll_step fold fold_load word_timing startup cp pfd arbiter recharge hit_cases

.PHONY: crossings

# Each block's shortest bench at the crossed corners, outside CI. The table lands in build/crossings.
crossings: deps build
	env PYTHONPATH=. python3 -m measure.crossings $(CROSSING_BENCHES)
