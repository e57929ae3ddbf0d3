"""DLL response to a 30 ps REF phase step, closed-loop from the open-loop VCN of this corner."""
from measure import blocks, dll, spice

PERIOD = blocks.PERIOD
FOLDER = spice.Path(spice.environment()["SIGNOFF_DIR"])
START = 1e-9               # first clock edge
SETTLE = 60                # periods before the step; the loop gain of about 0.07 a cycle leaves
                           # less than 0.2 ps of a 10 ps start error after 50 of them
AFTER = 25                 # periods after the step
TAP_LOADS = "\n".join(f"xl{k} p{k} vdd 0 tap_load" for k in range(16))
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

* BLOCKS
xbias vdd 0 ibcp ibfe bias
xrx clk ref vdd 0 clk_rx
xdll ref {" ".join(f"p{k}" for k in range(17))} vcn vbnb vbpb rst ibcp vdd 0 dll

* NEXT STAGES
* The front end mirrors IB_FE with a diode and 13 um of p gates.
xfed ibfe ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeg vdd ibfe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* REF drives the logic clock buffer and its wire besides stage 0.
xclkbuf ref clkbuf vdd 0 tap_buffer
cwref ref 0 20f

* Each tap drives two fold inputs and one coarse tap buffer.
.subckt tap_load A VDD VSS
x1 A y1 VDD VSS tap_buffer
x2 A y2 VDD VSS tap_buffer
x3 A y3 VDD VSS tap_buffer
.ends
{TAP_LOADS}

* BANK BIAS BRANCH
* Gates of the 33 idle elements' starving devices, two of each kind an element, at Vds = 0 as
* in an idle element. The decoupling stands in for the bank's own.
xbn 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=66
xbp vdd vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=26 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 m=66
xcbn 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=30
xcbp vdd vbpb vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=30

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
