import json
import os

from measure import blocks, channel, power, spice

PERIOD = blocks.PERIOD
ENV = spice.environment()
VDD = float(ENV["SIGNOFF_VDD"])
VDD_FE = float(ENV["SIGNOFF_VDD_FE"])
ROOT = spice.Path.cwd()
FOLDER = spice.Path(ENV["SIGNOFF_DIR"])
SHOT_RATE = 250e3
SHOT_PERIODS = 138
DRIVER_OHMS = 500

LOGIC_JSON = ROOT / "build" / "power" / "cunal_logic.json"
LOGIC_SPICE = ROOT / "build" / "power" / "cunal_logic.spice"
if "PDK_ROOT" not in os.environ:
    raise SystemExit("PDK_ROOT is not set")
LIBERTY = spice.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
for path in (LOGIC_JSON, LOGIC_SPICE):
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make power_netlist")

# ANALOG SCHEDULE
# Times in periods. Averages start on a clock edge and span whole periods.
ANALOG_IDLE = (3, 2)
ANALOG_OPEN = 5.3
ANALOG_OPENING = (5, 3)
ANALOG_ARM = 7.3
ANALOG_WINDOW = (8, 2)
ANALOG_TRIGGER = 10.4
ANALOG_CONVERSION = (10, 4)
ANALOG_CLEAR = (12.6, 13.3)
ANALOG_CLOSE = 14.3
ANALOG_CLOSING = (14, 2)
ANALOG_END = 16

# LOGIC SCHEDULE
# Rising clock edges at k + 0.25 periods. The logic gates its own clock once reset has cleared,
# so the idle average is that of the gated logic. The conversion takes eight edges from HIT to
# READY.
# HIT comes before the fire edge, so the word is dropped by range and VALID stays low. An
# in-window hit would need six more periods of transistor run.
LOGIC_RESET = 0.6
LOGIC_IDLE = (4, 2)
LOGIC_SHOT = (5.6, 7.6)
LOGIC_START = (6, 1)
LOGIC_WINDOW = (7, 2)
LOGIC_HIT = 9.4
LOGIC_CLEAR = 17.6
LOGIC_CONVERSION = (9, 9)
LOGIC_END = 18
DET_WIDTH = 7e-9


def at(periods):
    return periods * PERIOD


def step(name, levels):
    """A PWL source through the driver resistance. Levels are (periods, high) pairs, the first at zero."""
    level = VDD if levels[0][1] else 0
    points = [f"0 {level}"]
    for time, high in levels[1:]:
        points.append(f"{at(time):.6e} {level}")
        level = VDD if high else 0
        points.append(f"{at(time) + 30e-12:.6e} {level}")
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} {DRIVER_OHMS}"


def analog_deck(state, loads):
    arbc = [f"arbc{k}" for k in range(16)]
    arbf = [f"arbf{i}" for i in range(32)]
    load_lines = "\n".join(f"cl_{name} {name} 0 {loads[name.upper()] * 1e15:.3f}f"
                           for name in ["clk_buf", "hit", "det"] + arbc + arbf)
    trigger = at(ANALOG_TRIGGER)
    return f"""channel supply current, idle, open window and one conversion
{spice.head(["dll", "fold", "fine_bank", "cunal"])}

* SUPPLIES AND SPAD
vdd vdd 0 {{vdd}}
{blocks.spad([trigger])}
vclk clk_src 0 pulse(0 {{vdd}} 0 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
rclk clk_src clk 50

* LOGIC OUTPUTS
{step("hold", [(0, True), (ANALOG_OPEN, False), (ANALOG_CLOSE, True)])}
{step("fold_en", [(0, False), (ANALOG_OPEN, True), (ANALOG_CLOSE, False)])}
{step("arm", [(0, False), (ANALOG_ARM, True), (ANALOG_CLOSE, False)])}
{step("clear", [(0, True), (0.25, False), (ANALOG_CLEAR[0], True), (ANALOG_CLEAR[1], False)])}
rdll_rst dll_rst 0 {DRIVER_OHMS}

* CHANNEL
xc clk anode hold arm clear fold_en dll_rst clk_buf hit det {" ".join(arbc)} {" ".join(arbf)} vdd vdd_fe 0 cunal
{blocks.locked_start("xc", state)}

* LOGIC INPUT LOADS
{load_lines}

.tran 50p {at(ANALOG_END) + 1e-10:.6e}
.control
set wr_singlescale
set wr_vecnames
save vdd#branch vfe#branch vhold#branch vfold_en#branch varm#branch vclear#branch hit det xc.vcn xc.fold_p
run
wrdata analog_power.txt vdd#branch vfe#branch vhold#branch vfold_en#branch varm#branch vclear#branch hit det xc.vcn xc.fold_p
meas tran vcn_start find v(xc.vcn) at={at(ANALOG_IDLE[0]):.6e}
meas tran vcn_end find v(xc.vcn) at={at(ANALOG_END) - 1e-10:.6e}
meas tran hit_before max v(hit) from={at(ANALOG_IDLE[0]):.6e} to={trigger:.6e}
meas tran thit when v(hit)={VDD / 2} rise=1 td={trigger:.6e}
meas tran tdet when v(det)={VDD / 2} rise=1 td={trigger:.6e}
let hit_delay_ps = (thit - {trigger:.6e})*1e12
let det_delay_ps = (tdet - {trigger:.6e})*1e12
echo "vcn_start_v = $&vcn_start"
echo "vcn_end_v = $&vcn_end"
echo "hit_before_v = $&hit_before"
echo "hit_delay_ps = $&hit_delay_ps"
echo "det_delay_ps = $&det_delay_ps"
.endc
.end
"""


def logic_deck(loads):
    ones = {f"ARBC{k}" for k in range(4, 12)} | {f"ARBF{i}" for i in range(13)}
    arbiters = " ".join(("one" if name in ones else "zero")
                        for name in [f"ARBC{k}" for k in range(16)] + [f"ARBF{i}" for i in range(32)])
    hit = at(LOGIC_HIT)
    load_lines = "\n".join(f"cl_{name} {name} 0 {farads * 1e15:.3f}f" for name, farads in loads.items())
    words = " ".join(f"word{bit}" for bit in range(16))
    return f"""logic on kit cells, idle and one shot with a hit
{spice.head()}
.include {LOGIC_SPICE}

* SUPPLIES AND CLOCK
* One clkbuf_16 stands in for the clock tree, on the logic's own supply.
vlogic vlogic 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {PERIOD / 4:.6e} 40p 40p {PERIOD / 2 - 40e-12:.6e} {PERIOD:.6e})
rclk clk_src clk_in 50
xtree clk_in 0 0 vlogic vlogic clk_buf sky130_fd_sc_hd__clkbuf_16

* INPUTS
{step("rst_n", [(0, False), (LOGIC_RESET, True)])}
{step("shot", [(0, False), (LOGIC_SHOT[0], True), (LOGIC_SHOT[1], False)])}
{step("hit", [(0, False), (LOGIC_HIT, True), (LOGIC_CLEAR, False)])}
vdet det_src 0 pwl(0 0 {hit:.6e} 0 {hit + 30e-12:.6e} {VDD} {hit + DET_WIDTH:.6e} {VDD} {hit + DET_WIDTH + 30e-12:.6e} 0)
rdet det_src det {DRIVER_OHMS}
vone one 0 {{vdd}}
vzero zero 0 0

* LOGIC AND ITS LOADS
xl clk_buf rst_n shot hit det {arbiters} hold arm clear fold_en dll_rst laser {words} valid vlogic 0 cunal_logic
{load_lines}

.tran 100p {at(LOGIC_END) + 1e-10:.6e}
.control
set wr_singlescale
set wr_vecnames
save vlogic#branch fold_en clear valid
run
wrdata logic_power.txt vlogic#branch fold_en clear valid
meas tran fold_en_window find v(fold_en) at={at(LOGIC_WINDOW[0]):.6e}
meas tran clear_pulse max v(clear) from={hit:.6e} to={at(LOGIC_END):.6e}
meas tran clear_low find v(clear) at={at(LOGIC_END):.6e}
echo "fold_en_window_v = $&fold_en_window"
echo "clear_pulse_v = $&clear_pulse"
echo "clear_end_v = $&clear_low"
.endc
.end
"""


def interval(table, column, span, steady, supply):
    start, periods = span
    return power.extra_energy(table["time"], power.supply_power(supply, table[column]),
                              at(start), at(start + periods), steady)


def average(table, column, span, supply):
    return power.period_average(table["time"], power.supply_power(supply, table[column]), at(span[0]), span[1])


def edge_capacitance(table, column, time):
    """Charge a logic output stand-in delivers over one edge, as a capacitance."""
    charge = power.integral(table["time"], table[column], at(time), at(time) + 2e-9)
    return abs(charge) / VDD


# LOADS
design = json.loads(LOGIC_JSON.read_text())
capacitances = power.pin_capacitances(LIBERTY.read_text())
inputs = power.input_loads(design, "cunal_logic", capacitances)
inputs["CLK_BUF"] = capacitances[("sky130_fd_sc_hd__clkbuf_16", "A")] + power.wire_capacitance(1)

# ANALOG RUN
lock = blocks.settled_lock()
checks = ["vcn_start_v", "vcn_end_v", "hit_before_v", "hit_delay_ps", "det_delay_ps"]
found = spice.run(analog_deck(lock["state"], inputs), "analog", checks)
if found["hit_before_v"] > VDD / 2:
    raise SystemExit("HIT was set before the trigger")
table = channel.read_table(FOLDER / "analog_power.txt")

idle = {name: average(table, column, ANALOG_IDLE, supply)
        for name, column, supply in [("vdd", "vdd#branch", VDD), ("vdd_fe", "vfe#branch", VDD_FE)]}
window = {name: average(table, column, ANALOG_WINDOW, supply)
          for name, column, supply in [("vdd", "vdd#branch", VDD), ("vdd_fe", "vfe#branch", VDD_FE)]}
conversion, edges = {}, {}
for name, column, supply in [("vdd", "vdd#branch", VDD), ("vdd_fe", "vfe#branch", VDD_FE)]:
    conversion[name] = interval(table, column, ANALOG_CONVERSION, window[name], supply)
    edges[name] = (interval(table, column, ANALOG_OPENING, window[name], supply)
                   + interval(table, column, ANALOG_CLOSING, idle[name], supply))
spread = {span: power.period_spread(table["time"], power.supply_power(VDD, table["vdd#branch"]), at(span[0]), span[1])
          for span in (ANALOG_IDLE, ANALOG_WINDOW)}

# LOCK
# Checked before anything is printed, because an unlocked line voids every window figure.
try:
    fold_edges = power.locked_window(power.crossings(table["time"], table["xc.fold_p"], VDD / 2, at(period), at(period + 1))
                                     for period in range(ANALOG_WINDOW[0], ANALOG_WINDOW[0] + ANALOG_WINDOW[1]))
except power.PowerError as error:
    raise SystemExit(str(error))

# LOGIC RUN
# Control outputs carry the charge their channel inputs took in the analog run.
word_load = capacitances[("sky130_fd_sc_hd__dfrtp_1", "D")] + power.wire_capacitance(1)
outputs = {
    "hold": edge_capacitance(table, "vhold#branch", ANALOG_OPEN),
    "fold_en": edge_capacitance(table, "vfold_en#branch", ANALOG_OPEN),
    "arm": edge_capacitance(table, "varm#branch", ANALOG_ARM),
    "clear": edge_capacitance(table, "vclear#branch", ANALOG_CLEAR[0]),
    "dll_rst": 10e-15,
    "laser": word_load,
    "valid": word_load,
}
outputs.update({f"word{bit}": word_load for bit in range(16)})
logic_found = spice.run(logic_deck(outputs), "logic", ["fold_en_window_v", "clear_pulse_v", "clear_end_v"])
if logic_found["fold_en_window_v"] < VDD / 2 or logic_found["clear_pulse_v"] < VDD / 2:
    raise SystemExit("the logic took no shot or ran no conversion")
if logic_found["clear_end_v"] > VDD / 2:
    raise SystemExit("the logic did not return to READY")
logic = channel.read_table(FOLDER / "logic_power.txt")
logic_idle = average(logic, "vlogic#branch", LOGIC_IDLE, VDD)
logic_running = average(logic, "vlogic#branch", LOGIC_WINDOW, VDD)
logic_start = interval(logic, "vlogic#branch", LOGIC_START, logic_running, VDD)
logic_conversion = interval(logic, "vlogic#branch", LOGIC_CONVERSION, logic_running, VDD)

# SHOT AND TOTAL
steady = idle["vdd"] + idle["vdd_fe"] + logic_idle
window_extra = window["vdd"] + window["vdd_fe"] - idle["vdd"] - idle["vdd_fe"]
logic_extra = logic_running - logic_idle
events = [conversion["vdd"], conversion["vdd_fe"], edges["vdd"], edges["vdd_fe"], logic_start, logic_conversion]
energy = power.shot_energy(window_extra + logic_extra, SHOT_PERIODS, events)
total = power.total_power(steady, energy, SHOT_RATE)

print(f"vcn_lock_v = {lock['vcn']:.4f}")
print(f"vcn_drift_mv = {1e3 * (found['vcn_end_v'] - found['vcn_start_v']):.3f}")
print(f"idle_period_spread_pct = {100 * spread[ANALOG_IDLE]:.3f}")
print(f"window_period_spread_pct = {100 * spread[ANALOG_WINDOW]:.3f}")
print(f"fold_edges_per_period = {fold_edges}")
print(f"hit_delay_ps = {found['hit_delay_ps']:.4g}")
print(f"idle_locked_vdd_mw = {1e3 * idle['vdd']:.4f}")
print(f"idle_locked_vdd_fe_mw = {1e3 * idle['vdd_fe']:.4f}")
print(f"idle_locked_mw = {1e3 * (idle['vdd'] + idle['vdd_fe']):.4f}")
print(f"logic_idle_mw = {1e3 * logic_idle:.4f}")
print(f"window_vdd_mw = {1e3 * (window['vdd'] - idle['vdd']):.4f}")
print(f"window_vdd_fe_mw = {1e3 * (window['vdd_fe'] - idle['vdd_fe']):.4f}")
print(f"window_mw = {1e3 * window_extra:.4f}")
print(f"logic_window_mw = {1e3 * logic_extra:.4f}")
print(f"conversion_vdd_pj = {1e12 * conversion['vdd']:.4f}")
print(f"conversion_vdd_fe_pj = {1e12 * conversion['vdd_fe']:.4f}")
print(f"shot_edges_vdd_pj = {1e12 * edges['vdd']:.4f}")
print(f"shot_edges_vdd_fe_pj = {1e12 * edges['vdd_fe']:.4f}")
print(f"logic_shot_start_pj = {1e12 * logic_start:.4f}")
print(f"logic_conversion_pj = {1e12 * logic_conversion:.4f}")
for name, farads in outputs.items():
    if name in ("hold", "fold_en", "arm", "clear"):
        print(f"{name}_load_ff = {farads * 1e15:.4g}")
print(f"shot_energy_pj = {1e12 * energy:.4f}")
print(f"shot_mw = {1e3 * energy * SHOT_RATE:.4f}")
print(f"total_mw = {1e3 * total:.4f}")
