CROSSING_BENCHES ?= startup pfd cp dll_lock fold arbiter fold_load fine_bank recharge hit_cases

.PHONY: crossings

# Each block's shortest bench at the crossed corners, outside CI. The table lands in build/crossings.
crossings: deps build
	env PYTHONPATH=. python3 -m measure.crossings $(CROSSING_BENCHES)
