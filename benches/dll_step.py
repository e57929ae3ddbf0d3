"""DLL response to a 30 ps REF phase step, closed-loop from the open-loop VCN of this corner."""
from measure import blocks, dll, spice

PERIOD = blocks.PERIOD
FOLDER = spice.Path(spice.environment()["SIGNOFF_DIR"])
START = 1e-9               # first clock edge
SETTLE = 60                # periods before the step: a loop gain of about 0.07 a cycle takes a
                           # 10 ps start error to 0.3 ps in 50, ahead of the 10 that must lie within 1 ps;
                           # 50 left ss_cold and ff_hot unsettled in a CI run
AFTER = 25                 # periods after the step
# The loaded line of the lock bench: bias, clock receiver, line, the tap loads, the front end's
# bias mirror and the bank's bias branch.
LOCK_DECK = spice.Path("benches/dll_lock.sp").read_text()
if "* BLOCKS" not in LOCK_DECK or "\n.save" not in LOCK_DECK:
    raise SystemExit("benches/dll_lock.sp: no circuit between '* BLOCKS' and '.save'")
CIRCUIT = LOCK_DECK[LOCK_DECK.index("* BLOCKS"):LOCK_DECK.index("\n.save")].strip()
SAVED = " ".join(f"v({name})" for name in ["vdd", "ref"] + [f"p{k}" for k in range(17)] + ["vcn", "vbnb", "vbpb"])

# The loop starts at the VCN where the open-loop line delays an edge by one period, and closes
# from there as the channel's settle run does. The clock is two pulse trains in series: the first
# stops after SETTLE periods and the second takes over 30 ps late.
lock = blocks.lock_vcn()
deck = f"""DLL response to a 30 ps REF phase step
{spice.head(["dll"])}
vdd vdd 0 {{vdd}}
vclka clks clkb pulse(0 {{vdd}} {START} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e} {SETTLE})
vclkb clkb 0 pulse(0 {{vdd}} {START + SETTLE * PERIOD + 30e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})
rclk clks clk 50
vrst rst 0 0

{CIRCUIT}

.ic v(vcn)={lock["vcn_lock_v"]:.5f}
.option trtol=1
.save {SAVED}
.tran 20p {START + (SETTLE + AFTER) * PERIOD:.6e}
.control
run
set filetype=binary
write dll_step.raw
.endc
.end
"""
spice.run(deck, "dll_step", [])
print(f"vcn_open_loop_v = {lock['vcn_lock_v']:.5f}")
try:
    for name, value in dll.step_figures(dll.read_raw(FOLDER / "dll_step.raw"), START):
        print(f"{name} = {value:.6g}", flush=True)
except dll.MeasureError as error:
    raise SystemExit(f"dll_step: {error}")
