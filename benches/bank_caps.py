from pathlib import Path

from measure import caps, spice

ELEMENTS = 32
COARSE = 32
COARSE_UNITS = 15
env = spice.environment()
vdd = float(env["SIGNOFF_VDD"])
text = Path(env["SIGNOFF_NETLIST"]).read_text()

# FIRST NODES
found = caps.capacitors(text)
count = caps.devices(text)
values = caps.first_nodes(found, COARSE + 1)
strap, wire, residual = caps.wire_fit(values[:ELEMENTS])
spread, worst = caps.spread(residual)

# UNIT GATE
# Charge drawn by the two gates of one unit over a full swing, as the first node sees it.
deck = f"""bank_caps unit gate charge
{spice.head()}
vg g 0 pwl(0 0 0.2n 0 1.2n {vdd} 2n {vdd})
xhalf1 0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf2 0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.tran 2p 2n
.control
run
meas tran charge integ i(vg) from=0 to=2n
echo "unit_charge = $&charge"
.endc
.end
"""
gate = abs(spice.run(deck, "unit_gate", ["unit_charge"])["unit_charge"]) / vdd
unit = gate + strap

for i, value in enumerate(values):
    print(f"m{i}_ff = {value * 1e15:.4f}")
print(f"wire_ff = {wire * 1e15:.4f}")
print(f"strap_ff = {strap * 1e15:.4f}")
print(f"unit_gate_ff = {gate * 1e15:.4f}")
print(f"unit_ff = {unit * 1e15:.4f}")
print(f"wire_spread_ff = {spread * 1e15:.4f}")
print(f"wire_spread_units = {spread / unit:.4f}")
print(f"worst_element = {worst}")
print(f"devices = {count}")
print(f"capacitors = {len(found)}")
print(f"coarse_wire_offset_ff = {(values[COARSE] - wire - COARSE_UNITS * strap) * 1e15:.4f}")

# FOLD PAIR AND HIT_F
for name, value in caps.fold_rails(found).items():
    print(f"{name}_ff = {value * 1e15:.4f}")
hit_f = caps.net_capacitance(found, "HIT_F")
if not hit_f > 0:
    raise caps.MeasurementError("no capacitance on HIT_F")
print(f"hit_f_ff = {hit_f * 1e15:.4f}")
