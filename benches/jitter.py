import math
from pathlib import Path

from measure import blocks, jitter, jitter_decks as decks, netlist, spice

# Transient simulation carries no device noise, so every figure here is an estimate from .noise.
# Each stage is biased at its switching point, its own devices' output noise is gathered over
# the length of its edge, and the rms voltage is divided by the edge's slew in a transient with
# the real drive and load. Independent stages add in rms.

PERIOD = blocks.PERIOD
VDD = decks.supply()
HALF = VDD / 2
LINE_STAGES = 9            # stage 0 and the eight stages from P0 to the middle tap
TAPS = " ".join(f"p{k}" for k in range(16))

setup = decks.Setup(["dll", "fold", "fine_bank"])
library = {**setup.library, **netlist.subcircuits((Path.cwd() / "benches" / "spad.spice").read_text())}


def arbiters(positive, negative):
    """The 32 fine arbiters as the fold rails' load, clock low as they rest before a hit."""
    return "\n".join(f"xfa{i} 0 {positive} {negative} fq{i} vdd 0 arbiter" for i in range(32))


def coarse_element(node):
    return f"""xce {node} ce cm vbn_l vbp_l vdd 0 starved_pair
xcu 0 cm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=6 m=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd ce cck vdd 0 fold_driver"""


def check(circuit, nodes):
    """Every probed node must exist, because ngspice takes a misspelt node as a new one."""
    topology = netlist.Circuit("probe\n" + circuit, library)
    return [topology.resolve(node) for node in nodes]


# CLOCK SIDE TRANSIENT
CLOCK_EDGES = [("clk_net1", "xclk.net1"), ("clk_net2", "xclk.net2"), ("clk_net3", "xclk.net3"), ("clk_ref", "ref"),
               ("filter_out", "xdll.ref0"), ("line_mid", "xdll.mid8"), ("line_out", "p8"),
               ("fold_term", "xfold.t0"), ("fold_or2", "xfold.p_or2_0"), ("fold_or4_in", "xfold.xp4_0.ai"),
               ("fold_or4", "xfold.p_or4_0"), ("fold_or8_in", "xfold.xp8.ai"), ("fold_or8", "xfold.p_or8"),
               ("fold_out_mid", "xfold.xpout.mid"), ("fold_out", "fold_p")]
CLOCK_GROUPS = {"clk": "clk_rx", "filter": "ref_filter", "line": "dll", "fold": "fold"}


def clock_circuit(vcn, load=True):
    return f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vrst rst 0 0
vforce vcn 0 {vcn:.5f}
xbias vdd 0 ib_cp ib_fe bias
xclk clk ref vdd 0 clk_rx
xlb1 ref lb vdd 0 tap_buffer
xlb2 lb clk_buf vdd 0 tap_buffer
cwref ref 0 20f
xdll ref {TAPS} p16 vcn vbn_b vbp_b rst ib_cp vdd 0 dll
xfold {TAPS} en fold_p fold_n vdd 0 fold
{blocks.coarse_buffers()}
{arbiters("fold_p", "fold_n") if load else ""}"""


def clock_transient(vcn, sensitivity):
    """CLK to the fold rails with the line at its lock: slews of both edges of every clock-side node, the fold
    crossings of one period, and the line's error against one period.

    The running line is slower than the short chain that found VCN, because the switching stages pull VBN
    and VBP over some tens of nanoseconds. VCN is corrected from the line's own delay in the period that
    the run measures, and the run repeated, at most twice, until P16 lies within 3 ps of one period
    after P0.
    """
    late = 1e-9 + 1.6 * PERIOD
    circuit = f"""vclk clk_src 0 pulse(0 {{vdd}} 1n 50p 50p {PERIOD / 2 - 50e-12:.5e} {PERIOD:.5e})
rclk clk_src clk 50
{clock_circuit(vcn)}"""
    nodes = check(circuit, [node for _, node in CLOCK_EDGES] + ["fold_n", "p0", "p16"])
    saves = " ".join(f"v({node})" for node in nodes)
    deck = f"""clock side edges with real drive and loads
{setup.head()}
{circuit}
.option trtol=1
.save {saves}
.control
set wr_singlescale
set wr_vecnames
let control = {vcn:.6f}
let error = 1
let count = 0
while count < 3
  alter vforce dc = control
  tran 10p {late + PERIOD + 0.2e-9:.5e}
  wrdata jitter_clock_edges.txt {saves}
  meas tran first when v(p0)={HALF} rise=1 td={late - PERIOD:.5e}
  let from = first + {PERIOD / 2:.5e}
  meas tran last when v(p16)={HALF} rise=1 td=$&from
  let error = last - first - {PERIOD:.5e}
  let count = count + 1
  if abs(error) < 3p
    let count = 3
  end
  if count < 3
    let control = control - error/{16 * sensitivity:.5e}
  end
  destroy all
end
echo "line_vcn_v = $&control"
echo "line_error_s = $&error"
.endc
.end
"""
    found = spice.run(deck, "jitter_clock", ["line_vcn_v", "line_error_s"])
    waves = decks.read_waves("jitter_clock_edges")
    time = waves["time"]
    slews = {}
    for (name, _), node in zip(CLOCK_EDGES, nodes):
        slews[name] = jitter.slowest(jitter.slew(time, waves[node], VDD, True, late),
                                     jitter.slew(time, waves[node], VDD, False, late))
    fold_rise = jitter.slew(time, waves["fold_n"], VDD, True, late)
    fold_fall = jitter.slew(time, waves["fold_n"], VDD, False, late)
    positive_rise = jitter.slew(time, waves["fold_p"], VDD, True, late)
    positive_fall = jitter.slew(time, waves["fold_p"], VDD, False, late)
    # FOLD_P and FOLD_N move in opposite directions, so the arbiter sees the sum of their slews.
    fold_slope = min(positive_rise + fold_fall, positive_fall + fold_rise)
    _, levels = jitter.meeting_levels(time, waves["fold_p"], waves["fold_n"], late, 16)
    first = jitter.crossing(time, waves["p0"], HALF, True, late - PERIOD)
    error = jitter.crossing(time, waves["p16"], HALF, True, first + PERIOD / 2) - first - PERIOD
    if abs(error) > 10e-12:
        raise spice.SimulationError(f"the line is {error * 1e12:.1f} ps off one period after correcting VCN")
    return slews, fold_slope, levels, error, found["line_vcn_v"]


# DETECTION SIDE TRANSIENT
DETECTION_EDGES = [("fe_sense", "xfe.sense", False), ("fe_det", "det", True),
                   ("latch_clock_b", "xhit.clock_b", False), ("latch_clock", "xhit.clock", True),
                   ("latch_slave", "xhit.net5", True), ("latch_nand", "xhit.net6", False),
                   ("tree_1", "xhit.net9", True), ("tree_2", "xhit.net10", False), ("tree_out", "hit", True),
                   ("replica_term", "xrep.t", False), ("replica_or2", "xrep.a", True),
                   ("replica_or4_in", "xrep.xor4.ai", False), ("replica_or4", "xrep.b", True),
                   ("replica_or8_in", "xrep.xor8.ai", False), ("replica_or8", "xrep.c", True)]
DETECTION_GROUPS = {"fe": "frontend", "latch": "hit_latch", "tree": "hit_latch", "replica": "hit_replica"}


def detection_loads(vcn):
    """HIT's loads: the replica and the coarse element. HIT_F's own load is left to the bank's runs, as no
    node measured here sees it."""
    return f"""vvcn vcn 0 {vcn:.5f}
xvtoil vcn vbn_u vbp_u vbn_l vbp_l vdd 0 vtoi
xrep hit en hit_f vdd 0 hit_replica
{coarse_element("hit")}
xcpl 0 0 vcn_pump ib_cp 0 vdd 0 cp"""


def detection_transient(vcn, hit_time=8e-9):
    """SPAD to the hit replica's last stage. The front end is recharged from HOLD's release for several
    nanoseconds before the trigger."""
    circuit = f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{blocks.spad([hit_time])}
vhold hold_src 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
rhold hold_src hold 50
vclear clear_src 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
rclear clear_src clear 50
varm arm 0 {{vdd}}
xbias vdd 0 ib_cp ib_fe bias
xfe anode hold det ib_fe vdd_fe vdd 0 frontend
xhit det arm clear hit vdd 0 hit_latch
{detection_loads(vcn)}"""
    nodes = check(circuit, [node for _, node, _ in DETECTION_EDGES])
    saves = " ".join(f"v({node})" for node in nodes)
    deck = f"""detection side edges with real drive and loads
{setup.head()}
{circuit}
.option trtol=1
.save {saves}
.control
tran 5p {hit_time + 1.5e-9:.5e}
set wr_singlescale
set wr_vecnames
wrdata jitter_detection_edges.txt {saves}
.endc
.end
"""
    spice.run(deck, "jitter_detection", [])
    waves = decks.read_waves("jitter_detection_edges")
    return {name: jitter.slew(waves["time"], waves[node], VDD, rising, hit_time - 0.1e-9)
            for (name, _, rising), node in zip(DETECTION_EDGES, nodes)}


# RESET PULSE
def reset_width():
    """Width of the detector's reset pulse at lock, when P0 and P16 arrive together."""
    after = 0.5e-9 + 2.5 * PERIOD
    deck = f"""detector reset width with coincident edges
{setup.head()}
vdd vdd 0 {{vdd}}
vp0 p0_src 0 pulse(0 {{vdd}} 0.5n 50p 50p {PERIOD / 2 - 50e-12:.5e} {PERIOD:.5e})
rp0 p0_src p0 50
vp16 p16_src 0 pulse(0 {{vdd}} 0.5n 50p 50p {PERIOD / 2 - 50e-12:.5e} {PERIOD:.5e})
rp16 p16_src p16 50
vrst rst_src 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.25n 0)
rrst rst_src rst 50
xbias vdd 0 ib_cp ib_fe bias
xpfd p0 p16 inc dec rst vdd 0 pfd
xcp inc dec vcn ib_cp rst vdd 0 cp
.option trtol=1
.save v(inc) v(dec)
.control
tran 2p {0.5e-9 + 3.6 * PERIOD:.5e} 0 5p
set wr_singlescale
set wr_vecnames
wrdata jitter_reset.txt v(inc) v(dec)
.endc
.end
"""
    spice.run(deck, "jitter_reset", [])
    waves = decks.read_waves("jitter_reset")
    widths = []
    for node in ("inc", "dec"):
        try:
            start = jitter.crossing(waves["time"], waves[node], HALF, True, after)
            widths.append(jitter.crossing(waves["time"], waves[node], HALF, False, start) - start)
        except jitter.MeasurementError:
            continue
    if not widths or not 0 < max(widths) < PERIOD / 2:
        raise spice.SimulationError(f"no reset pulse from coincident edges: {widths}")
    return max(widths)


# SWITCHING-POINT NOISE
def clock_noise(vcn):
    """REF through clk_rx with P0 held, then one line stage with P7 held, each hold a source switched in.

    Holding P0 keeps the rest of the line off its thresholds while REF sits at its own, which the
    operating point needs. The fold rails' arbiters are left out, as the taps do not see them.
    """
    circuit = f"""vclk clk 0 {HALF}
vp0 p0_hold 0 0
rp0 p0_hold p0 1e-3
vp7 p7_hold 0 {HALF}
rp7 p7_hold p7 1e12
{clock_circuit(vcn, False)}"""
    deck = decks.NoiseDeck(setup, "clock side switching-point noise", circuit)
    edges = [decks.Edge(name, node) for name, node in CLOCK_EDGES]
    phases = [decks.Phase("vclk", "ref", True, edges[:5]),
              decks.Phase("vp7", "p8", True, edges[5:7], ["alter vclk dc = 0", "alter rp0 = 1e12", "alter rp7 = 1e-3"])]
    return deck.run("jitter_clock_noise", phases)[0]


def fold_noise():
    """Term 0 to FOLD_P with the other taps held where every other term is off; the second half starts
    from P_OR4_0, forced by a source switched in after the first phase."""
    levels = ["0"] * 9 + ["{vdd}"] * 7
    taps = "\n".join(f"vt{k} p{k} 0 {levels[k]}" for k in range(1, 16))
    circuit = f"""vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vt0 p0 0 {HALF}
{taps}
vor4 or4_hold 0 {HALF}
ror4 or4_hold xfold.p_or4_0 1e12
xfold {TAPS} en fold_p fold_n vdd 0 fold
{arbiters("fold_p", "fold_n")}"""
    deck = decks.NoiseDeck(setup, "fold switching-point noise", circuit)
    edges = [decks.Edge(name, node) for name, node in CLOCK_EDGES[7:]]
    phases = [decks.Phase("vt0", "xfold.p_or4_0", True, edges[:4]),
              decks.Phase("vor4", "fold_p", True, edges[4:], ["alter ror4 = 1e-3"])]
    return deck.run("jitter_fold_noise", phases)[0]


def detection_noise(vcn):
    """Front end, hit latch and replica, each part biased in turn through a source switched in on its input.

    HOLD is low and the one-shot's mask and recharge are held off, because at a static point it would fire
    and hide the sense node. The level shifter's thick nfet XMN22 is then fully on, and the kit gives it
    negative thermal noise, but it is off the detection path and no sum takes it. The SPAD's own kT/C on
    the anode is left out, as the anode is held by the source.
    """
    switched = [("det", "det"), ("net2", "xhit.net2"), ("hit", "hit"), ("b", "xrep.b")]
    forces = "\n".join(f"vf{name} f{name} 0 {HALF}\nrf{name} f{name} {node} 1e12" for name, node in switched)
    circuit = f"""vdd vdd 0 {{vdd}}
vfe vdd_fe 0 {{vdd_fe}}
ven en 0 {{vdd}}
vanode anode 0 0.8
vhold hold 0 0
vmask xfe.mask 0 0
vrecharge xfe.recharge 0 0
varm arm 0 {{vdd}}
vclear clear 0 0
xbias vdd 0 ib_cp ib_fe bias
xfe anode hold det ib_fe vdd_fe vdd 0 frontend
xhit det arm clear hit vdd 0 hit_latch
{detection_loads(vcn)}
{forces}"""
    deck = decks.NoiseDeck(setup, "detection side switching-point noise", circuit)
    edges = {name: decks.Edge(name, node) for name, node, _ in DETECTION_EDGES}
    edges["fe_sense"] = decks.Edge("fe_sense", "xfe.sense", ("ib_fe", "@xbias"))
    group = [[edges[name] for name in names.split()] for names in
             ("fe_sense fe_det", "latch_clock_b latch_clock", "latch_slave latch_nand tree_1 tree_2 tree_out",
              "replica_term replica_or2 replica_or4_in replica_or4", "replica_or8_in replica_or8")]
    phases = [decks.Phase("vanode", "det", True, group[0]),
              decks.Phase("vfdet", "xhit.clock", True, group[1], ["alter rfdet = 1e-3"]),
              decks.Phase("vfnet2", "hit", False, group[2], [f"alter vfdet dc = {VDD}", "alter rfnet2 = 1e-3"]),
              decks.Phase("vfhit", "xrep.b", True, group[3], ["alter rfhit = 1e-3"]),
              decks.Phase("vfb", "xrep.c", True, group[4], ["alter rfb = 1e-3"])]
    return deck.run("jitter_detection_noise", phases)[0]


def control_noise(vcn, conductance, sensitivity):
    """Pump noise on VCN during the reset pulse, and vtoi's own noise as delay of one line stage (ps).

    Both pump switches are on, as they are for the reset pulse of a locked cycle. The inductor holds
    VCN at lock for the operating point, and the transconductor stands for the loop, which turns a
    VCN error into a mean pump current of I T_err / T.
    """
    circuit = f"""vdd vdd 0 {{vdd}}
vref ref 0 0
vrst rst 0 0
xbias vdd 0 ib_cp ib_fe bias
xpfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdll ref {TAPS} p16 vcn vbn_b vbp_b rst ib_cp vdd 0 dll
vinc xdll.inc 0 {{vdd}}
vdec xdll.dec 0 {{vdd}}
vlock lock 0 {vcn:.5f}
lhold vcn lock 1e9
gloop vcn lock vcn lock {conductance:.4e}
iprobe 0 vcn dc 0 ac 1

* DELAY OF ONE LINE STAGE FROM VBN AND VBP (ps)
eln delay_n 0 xdll.vbn 0 {sensitivity[0] * 1e12:.6g}
elp delay_l delay_n xdll.vbp 0 {sensitivity[1] * 1e12:.6g}"""
    deck = decks.NoiseDeck(setup, "control node noise", circuit)
    pump = deck.topology.under("xdll.xcp") + deck.topology.under("xbias")
    resistor = [device for device in deck.topology.under("xbias") if device.model.startswith("res")]
    # vtoi and whatever else holds VBN and VBP, such as the line's reset switches.
    vtoi = sorted(set(deck.topology.under("xdll.xvtoi") + deck.topology.drivers("xdll.vbn") + deck.topology.drivers("xdll.vbp")))
    extra = ["option sparse",
             decks.spectrum("vcn", netlist.noise_vectors(pump), "jitter_vcn_pump", "vnoise", 1e3, 1e11),
             decks.spectrum("vcn", netlist.noise_vectors(resistor), "jitter_bias_resistor", "vnoise", 1e3, 1e11),
             decks.spectrum("delay_l", netlist.noise_vectors(vtoi), "jitter_line_control", "vnoise", 1e3, 1e11),
             # The loop's bandwidth is the corner of VCN's impedance with the loop in place.
             "ac dec 20 1e3 1e11", "let impedance = abs(v(vcn))", "let corner = impedance[0]/sqrt(2)",
             "meas ac loop_f when impedance=corner fall=1", 'echo "loop_bandwidth_hz = $&loop_f"']
    _, found = deck.run("jitter_control", [], extra, ["loop_bandwidth_hz"])
    spectra = {name: jitter.read_spectrum(decks.folder() / f"jitter_{name}.txt")
               for name in ("vcn_pump", "bias_resistor", "line_control")}
    return spectra, found["loop_bandwidth_hz"]


# LOCK AND TRANSIENTS
lock = decks.lock(setup, pump=True)
slews, fold_slope, crossings, line_error, vcn = clock_transient(lock["vcn_lock_v"], lock["stage_vcn"])
# The arbiters are biased at the mean crossing level, kept inside their input range of 0.7 to 1.1 V
# so that a fold out of its range still leaves the other parts measurable.
common = min(max(sum(crossings) / len(crossings), 0.7), 1.1)
slews.update(detection_transient(vcn))
transient = decks.bank_transient(setup, vcn, common)
reset = reset_width()

pump = (abs(lock["pump_inc_a"]) + abs(lock["pump_dec_a"])) / 2
loop_conductance = pump * 16 * abs(lock["stage_vcn"]) / PERIOD
element_vcn = transient["element_vbn"] * lock["vbn_b_slope"] + transient["element_vbp"] * lock["vbp_b_slope"]

# NOISE
spectra = clock_noise(vcn)
spectra.update(fold_noise())
spectra.update(detection_noise(vcn))
control, loop_bandwidth = control_noise(vcn, loop_conductance, (lock["stage_vbn"], lock["stage_vbp"]))
bank = decks.bank_parts(setup, vcn, common, fold_slope, transient)

# EDGES
groups = {}
for name, spectrum in spectra.items():
    group = {**CLOCK_GROUPS, **DETECTION_GROUPS}[name.split("_")[0]]
    groups.setdefault(group, []).append(decks.edge_part(spectrum, slews[name], VDD))

# CONTROL NODES
# The pump drives VCN only during the reset pulse. The loop takes out of the line delay what vtoi
# does below its bandwidth, while the bank's VBN_B and VBP_B are outside the loop.
frequency, density = control["vcn_pump"]
vcn_sigma = math.sqrt(reset / PERIOD * jitter.band_power(frequency, density, frequency[0]))
frequency, density = control["bias_resistor"]
resistor_sigma = math.sqrt(reset / PERIOD * jitter.band_power(frequency, density, frequency[0]))
if not resistor_sigma > 0:
    raise spice.SimulationError("the bias resistor makes no noise")
line_vtoi = decks.delay_noise(control["line_control"], loop_bandwidth)
dll_control = jitter.rss([LINE_STAGES * lock["stage_vcn"] * vcn_sigma, LINE_STAGES * line_vtoi])
bank_control = jitter.rss([element_vcn * vcn_sigma, bank["control"]])

# FIGURES
parts = {
    "clk_rx_ps": jitter.rss(groups["clk_rx"]),
    "ref_filter_ps": jitter.rss(groups["ref_filter"]),
    "dll_stages_ps": math.sqrt(LINE_STAGES) * jitter.rss(groups["dll"]),
    "dll_control_ps": dll_control,
    "fold_ps": jitter.rss(groups["fold"]),
    "frontend_ps": jitter.rss(groups["frontend"]),
    "hit_latch_ps": jitter.rss(groups["hit_latch"]),
    "hit_replica_ps": jitter.rss(groups["hit_replica"] + [bank["hit_out"], bank["hit_f"]]),
    "bank_element_ps": bank["element"],
    "ck_driver_ps": bank["ck_driver"],
    "bank_control_ps": bank_control,
    "arbiter_ps": bank["arbiter"],
}
parts = {name: value * 1e12 for name, value in parts.items()}
clock_side = jitter.rss([parts[name] for name in ("clk_rx_ps", "ref_filter_ps", "dll_stages_ps", "dll_control_ps",
                                                  "fold_ps")])
detection = jitter.rss([parts[name] for name in ("frontend_ps", "hit_latch_ps", "hit_replica_ps")])
bank_side = jitter.rss([parts[name] for name in ("bank_element_ps", "ck_driver_ps", "bank_control_ps", "arbiter_ps")])
print(f"# delay bank, ck_driver and arbiter: {setup.describe()} netlist")
print(f"bank_extracted = {int(setup.extracted)}")
print(f"vcn_lock_v = {vcn:.4f}")
for name, value in parts.items():
    print(f"{name} = {value:.4g}")
print(f"clock_side_ps = {clock_side:.4g}")
print(f"detection_ps = {detection:.4g}")
print(f"bank_side_ps = {bank_side:.4g}")
print(f"total_ps = {jitter.rss([clock_side, detection, bank_side]):.4g}")
print(f"line_error_ps = {line_error * 1e12:.4g}")
print(f"chain_vcn_v = {lock['vcn_lock_v']:.4f}")
print(f"vcn_noise_uv = {vcn_sigma * 1e6:.4g}")
print(f"bias_resistor_noise_uv = {resistor_sigma * 1e6:.4g}")
print(f"vtoi_resistor_bank_ps = {bank['vtoi_resistor'] * 1e12:.4g}")
print(f"arbiter_input_noise_uv = {bank['arbiter_noise_v'] * 1e6:.4g}")
print(f"stage_sensitivity_ps_per_mv = {lock['stage_vcn'] * 1e9:.4g}")
print(f"element_sensitivity_ps_per_mv = {element_vcn * 1e9:.4g}")
print(f"reset_width_ps = {reset * 1e12:.4g}")
print(f"loop_bandwidth_mhz = {loop_bandwidth * 1e-6:.4g}")
print(f"fold_cross_low_v = {min(crossings):.4g}")
print(f"fold_cross_high_v = {max(crossings):.4g}")

# An arbiter cannot resolve rails that meet near a supply, so the figure stands only if every crossing
# of the period lies well inside the supply; the parts above are printed to find the cause.
if not all(0.1 * VDD < level < 0.9 * VDD for level in crossings):
    raise spice.SimulationError("FOLD_P and FOLD_N meet near a rail: " + " ".join(f"{level:.3f}" for level in crossings))
