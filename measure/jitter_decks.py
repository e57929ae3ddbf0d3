"""Decks that both jitter benches run: switching-point noise, the line's lock, and the delay bank's edges."""

import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure import blocks, channel, jitter, netlist, spice

PERIOD = blocks.PERIOD
ROOT = Path.cwd()
ELEMENT = 31            # the element with the most unit loads has the slowest first node
STEP = 10e-3            # bias step for the delay sensitivities (V)
HIT_EDGE = 50e-12       # HIT from a source through 50 ohm, about as fast as the latch tree drives it

Edge = namedtuple("Edge", "name node also", defaults=((),))
Phase = namedtuple("Phase", "source target rising edges setup", defaults=((),))


def supply():
    return float(spice.environment()["SIGNOFF_VDD"])


def folder():
    return Path(spice.environment()["SIGNOFF_DIR"])


# CELLS AND LEVELS
def as_subcircuit(text):
    """An xschem netlist, which xschem writes as a top level, with its .subckt and .ends lines restored."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("**.subckt", "**.ends")):
            lines.append(line[2:])
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def flat(body):
    """True for a subcircuit of kit devices and capacitors only, as Magic extracts it."""
    if body is None:
        return False
    kinds = {words[0][0] for words in body[1]}
    models = {netlist.instance(words)[1] for words in body[1] if words[0][0] == "x"}
    return "c" in kinds and all(model.startswith(netlist.KIT) for model in models)


class Setup:
    """Include lines and the subcircuit library for a bench's decks.

    Cells come from the signoff netlist, and where it does not hold one (the fine_bank
    configuration lists only the bank), from the xschem netlists. A level goes in from
    spice/ unless the signoff netlist defines it, as it defines an extracted fine_bank.
    """

    def __init__(self, levels):
        env = spice.environment()
        given = Path(env["SIGNOFF_NETLIST"])
        defined = netlist.subcircuits(given.read_text())
        files = [given]
        missing = [path for path in sorted((ROOT / "build" / "xschem").glob("*.spice")) if path.stem not in defined]
        if missing:
            cells = folder() / "jitter_cells.spice"
            cells.write_text("".join(as_subcircuit(path.read_text()) for path in missing))
            files.append(cells)
        files += [ROOT / "spice" / f"{level}.spice" for level in levels if level not in defined]
        self.files = files
        self.library = netlist.library(files)
        self.extracted = flat(defined.get("fine_bank"))
        self.env = env

    def head(self):
        lines = [".include " + self.env["SIGNOFF_HEADER"]] + [f".include {path}" for path in self.files]
        lines += [f".param vdd={self.env['SIGNOFF_VDD']}", f".param vdd_fe={self.env['SIGNOFF_VDD_FE']}"]
        # KLU for the operating points; noise runs switch to the sparse solver, because KLU breaks .noise.
        return "\n".join(lines + [".option klu"]) + "\n"

    def describe(self):
        return "extracted" if self.extracted else "schematic"


def bank_nodes(extracted):
    """Wire estimates that the channel puts on the bank's own nets while the bank is a schematic."""
    return "" if extracted else "cwhit hit_f 0 100f\ncwck cck 0 60f"


def bank_instance(hit, hit_f, positive, negative, vbn, vbp, prefix="arbf"):
    outputs = " ".join(f"{prefix}{i}" for i in range(32))
    return f"xbank {hit} {hit_f} {positive} {negative} {vbn} {vbp} {outputs} cck vdd 0 fine_bank"


# SWITCHING-POINT NOISE
def bisection(source, node, rising, tag, vdd, iterations=48):
    """Control lines that set a source until a node sits at mid-supply, then give the sparse solver the circuit.

    Every vector is made in the const plot before the first op, so the loop sees one copy. The source
    takes the vector itself, because a string made with $& keeps six digits, too few for four stages of gain.
    """
    half = vdd / 2
    above, below = ("hi", "lo") if rising else ("lo", "hi")
    return f"""setplot const
let count = 0
let level = 0
let error = 1
let lo = 0
let hi = {vdd}
let mid = 0
option klu
while count < {iterations}
  let mid = (lo + hi)/2
  alter {source} dc = mid
  op
  let level = v({node})
  let error = level - {half}
  if abs(error) < {0.01 * vdd}
    let count = {iterations}
  end
  if level > {half}
    let {above} = mid
  else
    let {below} = mid
  end
  destroy all
  let count = count + 1
end
alter {source} dc = mid
option sparse
op
let error = v({node}) - {half}
echo "bias_error_{tag} = $&error"
destroy all"""


def spectrum(node, vectors, name, reference="vnoise", low=1e6, high=1e12):
    """One noise run, and the root sum of squares of the named vectors written to name.txt."""
    # Noise writes its spectra to noise1 and the integrated figures to noise2, once all older plots are gone.
    lines = ["destroy all", f"noise v({node}) {reference} dec 10 {low:g} {high:g} 1", "setplot noise1",
             f"let total = {vectors[0]}^2"]
    lines += [f"let total = total + {vector}^2" for vector in vectors[1:]]
    lines += ["let density = sqrt(total)", f"wrdata {name}.txt density", "destroy all"]
    return "\n".join(lines)


class NoiseDeck:
    """A circuit, phases that each bias a path at its switching point and take its edges' noise, and more
    control lines; the spectra land in the bench's folder as NAME_EDGE.txt."""

    def __init__(self, setup, title, circuit):
        self.setup = setup
        self.title = title
        self.circuit = circuit + "\nvnoise noise_ref 0 dc 0 ac 1\nrnoise noise_ref 0 1k"
        self.topology = netlist.Circuit(f"{title}\n{self.circuit}", setup.library)
        self.control = []
        self.edges = []
        self.tags = []

    def devices(self, node, also=()):
        """The drivers of a node, and those of further nodes or every device of an instance ("@xbias")."""
        found = set(self.topology.drivers(node))
        for item in also:
            found.update(self.topology.under(item[1:]) if item.startswith("@") else self.topology.drivers(item))
        return sorted(found)

    def phase(self, tag, phase):
        self.control += list(phase.setup)
        target = self.topology.resolve(phase.target)
        self.control.append(bisection(phase.source, target, phase.rising, tag, supply()))
        self.tags.append(tag)
        for edge in phase.edges:
            node = self.topology.resolve(edge.node)
            vectors = netlist.noise_vectors(self.devices(node, edge.also))
            self.control.append(spectrum(node, vectors, f"{self.name}_{edge.name}"))
            self.edges.append(edge.name)

    def run(self, name, phases, extra=(), figures=()):
        self.name = name
        for index, phase in enumerate(phases):
            self.phase(str(index), phase)
        self.control += list(extra(self) if callable(extra) else extra)
        deck = f"{self.title}\n{self.setup.head()}\n{self.circuit}\n.control\n" + "\n".join(self.control) + "\n.endc\n.end\n"
        found = spice.run(deck, name, [f"bias_error_{tag}" for tag in self.tags] + list(figures))
        if "Using SPARSE" not in (folder() / f"{name}.log").read_text():
            raise spice.SimulationError(f"{name}: noise runs did not use the sparse solver")
        for tag in self.tags:
            if abs(found[f"bias_error_{tag}"]) > 0.05 * supply():
                raise spice.SimulationError(f"{name}: phase {tag} not at its switching point, "
                                            f"{found[f'bias_error_{tag}']:.3g} V off")
        spectra = {edge: jitter.read_spectrum(folder() / f"{name}_{edge}.txt") for edge in self.edges}
        return spectra, found


def edge_part(spectrum, slope, vdd):
    """Timing jitter of an edge: its own devices' noise over the length of the edge, over its slew."""
    frequency, density = spectrum
    window = 0.8 * vdd / slope
    return jitter.edge_jitter(jitter.edge_variance(frequency, density, window), slope)


def delay_noise(spectrum, corner=None):
    """Rms delay from a spectrum of delay in ps, whole band, or behind a high-pass at a loop corner (s)."""
    frequency, density = spectrum
    if corner is None:
        power = jitter.band_power(frequency, density, frequency[0])
    else:
        power = jitter.highpass_power(frequency, density, corner)
    return math.sqrt(power) * 1e-12


def read_waves(name):
    """Node voltages that a deck wrote with wrdata, keyed by node name."""
    table = channel.read_table(folder() / f"{name}.txt")
    return {key[2:-1] if key.startswith("v(") else key: value for key, value in table.items()}


# LOCK
def tap_loads(node, prefix):
    """What a tap carries besides the next stage: two fold terms, the coarse buffer and a detector input."""
    return f"""xta{prefix} {node} vdd ya{prefix} vdd 0 fold_term
xtb{prefix} vdd {node} yb{prefix} vdd 0 fold_term
xtc{prefix} {node} yc{prefix} vdd 0 tap_buffer
xtd{prefix} {node} yd{prefix} vdd 0 tap_buffer
cwt{prefix} {node} 0 1.5f"""


def inner_loads(node, prefix):
    return "\n".join(f"xi{prefix}{k} {node} yi{prefix}{k} vdd 0 tap_buffer" for k in range(4)) + f"\ncwi{prefix} {node} 0 1.5f"


def chain_run(vcn, stop, full):
    """One transient of the stage chain at the VCN held in a vector; the stage delay lands in $rise_s
    (rising edge) and, when full, the mean of both edges in $both_s."""
    half = supply() / 2
    lines = f"""setplot const
set vcn_s = "$&{vcn}"
alter vvcn dc = $vcn_s
tran 5p {stop:.4e} 0 5p
meas tran a2 when v(s2)={half} rise=1
meas tran a3 when v(s3)={half} rise=1
let rise = a3 - a2
set rise_s = "$&rise"
"""
    if full:
        lines += f"""meas tran b2 when v(s2)={half} fall=1
meas tran b3 when v(s3)={half} fall=1
let both = ((a3 - a2) + (b3 - b2))/2
set both_s = "$&both"
"""
    return lines + "setplot const"


def lock_deck(setup, pump):
    """Locked VCN, where a line stage delays a rising edge by T/16, with the stage's delay against VBN and VBP
    and the slopes of vtoi's outputs against VCN. A stage inside the line has the same loads as every
    other, so at lock each one takes T/16, and a short chain finds that point cheaply.
    """
    vdd = supply()
    fall = 8e-9
    # Regula falsi (Illinois) on the stage's edge rate, from a bracket that holds at every corner.
    search = [f"let target = {16 / PERIOD}", "let va = 0.6", f"let vb = {vdd - 0.3}"]
    for label in ("a", "b"):
        search += [chain_run(f"v{label}", fall, False), f"let f{label} = 1/$rise_s - target"]
    search += ["let bracket = fa*fb", 'set bracket_s = "$&bracket"', "let count = 0", "while count < 10",
               "  let vc = vb - fb*(vb - va)/(fb - fa)", chain_run("vc", fall, False), "  let fc = 1/$rise_s - target",
               "  if fc*fb < 0", "    let va = vb", "    let fa = fb", "  else", "    let fa = fa/2", "  end",
               "  let vb = vc", "  let fb = fc", "  let count = count + 1", "end",
               "let vlock = vb", 'set vlock_s = "$&vlock"', 'set lock_stage_s = "$rise_s"']
    slopes = ['set vcn_s = "$&vlock"', "alter vvcn dc = $vcn_s", "op",
              "let b0 = v(vbn_v)", "let p0 = v(vbp_v)", "let bb0 = v(vbn_bank)", "let pb0 = v(vbp_bank)",
              'set b0_s = "$&b0"', 'set p0_s = "$&p0"', 'set bb0_s = "$&bb0"', 'set pb0_s = "$&pb0"', "setplot const",
              f"let vstep = vlock + {STEP}", 'set vcn_s = "$&vstep"', "alter vvcn dc = $vcn_s", "op",
              f"let vbn_slope = (v(vbn_v) - $b0_s)/{STEP}", f"let vbp_slope = (v(vbp_v) - $p0_s)/{STEP}",
              f"let vbn_b_slope = (v(vbn_bank) - $bb0_s)/{STEP}", f"let vbp_b_slope = (v(vbp_bank) - $pb0_s)/{STEP}",
              *[f'echo "{name} = $&{name}"' for name in ("vbn_slope", "vbp_slope", "vbn_b_slope", "vbp_b_slope")],
              "setplot const"]
    runs = []
    for label, source in (("0", None), ("n", "vsn"), ("p", "vsp")):
        if source:
            runs.append(f"alter {source} dc = {STEP}")
        runs += [chain_run("vlock", fall + 3e-9, True), f'set stage_{label}_s = "$both_s"']
        if source:
            runs.append(f"alter {source} dc = 0")
    names = ["bracket_s:lock_bracket", "vlock_s:vcn_lock_v", "lock_stage_s:lock_stage_s"] + \
        [f"stage_{label}_s:stage_{label}_s" for label in "0np"]
    echoes = [f'echo "{figure} = ${variable}"' for variable, figure in (name.split(":") for name in names)]
    pump_lines = []
    pump_circuit = ""
    if pump:
        pump_circuit = f"""
* PUMP AT LOCK
xbias vdd 0 ib_cp ib_fe bias
vinc inc 0 0
vdec dec 0 0
vrst rst 0 0
vvcnc vcn_c 0 0.9
xcp inc dec vcn_c ib_cp rst vdd 0 cp"""
        pump_lines = ["setplot const", 'set vcn_s = "$&vlock"', "alter vvcnc dc = $vcn_s", f"alter vinc dc = {vdd}", "op",
                      "let current = i(vvcnc)", 'echo "pump_inc_a = $&current"', "alter vinc dc = 0",
                      f"alter vdec dc = {vdd}", "op", "let current = i(vvcnc)", 'echo "pump_dec_a = $&current"',
                      "alter vdec dc = 0", "setplot const"]
    stages = "\n".join(f"xs{k} s{k - 1} s{k} m{k} vbn vbp vdd 0 starved_pair" for k in range(1, 5))
    loads = "\n".join(tap_loads(f"s{k}", k) + "\n" + inner_loads(f"m{k}", k) for k in range(1, 5))
    return f"""locked VCN and the line stage's delay against its bias
{setup.head()}
* SUPPLIES AND BIAS
vdd vdd 0 {{vdd}}
vvcn vcn 0 0.9
xvtoi vcn vbn_v vbp_v vbn_bank vbp_bank vdd 0 vtoi
vsn vbn vbn_v 0
vsp vbp vbp_v 0

* LINE STAGES
vstep step_src 0 pwl(0 0 0.3n 0 0.35n {{vdd}} {fall + 0.3e-9:.4e} {{vdd}} {fall + 0.35e-9:.4e} 0)
rstep step_src s0 50
{stages}
{loads}
{pump_circuit}
.option trtol=1
.save v(s2) v(s3) v(vbn_v) v(vbp_v) v(vbn_bank) v(vbp_bank) {"vvcnc#branch" if pump else ""}
.control
{chr(10).join(search)}
{chr(10).join(slopes)}
{chr(10).join(runs)}
{chr(10).join(pump_lines)}
{chr(10).join(echoes)}
.endc
.end
"""


def lock(setup, pump=False):
    """VCN at lock and the line stage's delay sensitivities (s/V), checked."""
    names = ["lock_bracket", "vcn_lock_v", "lock_stage_s", "stage_0_s", "stage_n_s", "stage_p_s",
             "vbn_slope", "vbp_slope", "vbn_b_slope", "vbp_b_slope"] + (["pump_inc_a", "pump_dec_a"] if pump else [])
    found = spice.run(lock_deck(setup, pump), "jitter_lock", names)
    if not found["lock_bracket"] < 0:
        raise spice.SimulationError("the lock search's starting points do not bracket a stage delay of T/16")
    if abs(found["lock_stage_s"] - PERIOD / 16) > 0.5e-12:
        raise spice.SimulationError(f"lock search ended at a stage of {found['lock_stage_s'] * 1e12:.2f} ps")
    found["stage_vbn"] = (found["stage_n_s"] - found["stage_0_s"]) / STEP
    found["stage_vbp"] = (found["stage_p_s"] - found["stage_0_s"]) / STEP
    found["stage_vcn"] = found["stage_vbn"] * found["vbn_slope"] + found["stage_vbp"] * found["vbp_slope"]
    if not (found["stage_vbn"] < 0 < found["stage_vbp"] and found["stage_vcn"] < 0):
        raise spice.SimulationError("line stage delay moves the wrong way with its bias: "
                                    f"{found['stage_vbn']:.3g} s/V on VBN, {found['stage_vbp']:.3g} s/V on VBP")
    return found


# DELAY BANK EDGES
def bank_transient(setup, vcn, common):
    """HIT through the hit replica into the whole bank, biased by vtoi at a forced VCN, with the fold rails
    held 1 mV apart at their crossing level. Three runs: as biased, then VBN_B and then VBP_B raised by a
    step, for the element's delay sensitivity. Each run writes its nodes for the slews and delays."""
    vdd = supply()
    start = 0.3e-9
    mid = f"xbank.xc{ELEMENT}.mid"
    topology = netlist.Circuit("bank\n" + bank_instance("hit", "hit_f", "fold_p", "fold_n", "vbn_b", "vbp_b")
                               + "\nvdd vdd 0 1", setup.library)
    nodes = ["hit", "xrep.t", "xrep.a", "xrep.xor4.ai", "xrep.b", "xrep.xor8.ai", "xrep.c", "xrep.xout.mid", "hit_f",
             f"xbank.m{ELEMENT}", f"xbank.e{ELEMENT}", topology.resolve(mid), f"xbank.k{ELEMENT}",
             topology.resolve(f"xbank.xa{ELEMENT}.di_p"), topology.resolve(f"xbank.xa{ELEMENT}.di_n"),
             topology.resolve(f"xbank.xa{ELEMENT}.out_p"), topology.resolve(f"xbank.xa{ELEMENT}.out_n")]
    saves = " ".join(f"v({node})" for node in nodes)
    short = f"v(hit_f) v(xbank.k{ELEMENT})"
    # The runs that only time the element stop 200 ps after element 31's clock edge in the first run.
    control = f"""set wr_singlescale
set wr_vecnames
tran 10p {start + 6e-9:.4e}
wrdata jitter_bank_edges.txt {saves}
meas tran clock_edge when v(xbank.k{ELEMENT})={vdd / 2} rise=1
let stop = clock_edge + 200p
set stop_s = "$&stop"
destroy all
alter vsn dc = {STEP}
tran 10p $stop_s
wrdata jitter_bank_vbn.txt {short}
destroy all
alter vsn dc = 0
alter vsp dc = {STEP}
tran 10p $stop_s
wrdata jitter_bank_vbp.txt {short}"""
    deck = f"""delay bank edges through the hit replica
{setup.head()}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvcn vcn 0 {vcn:.5f}
vhit hit_src 0 pwl(0 0 {start:.4e} 0 {start + HIT_EDGE:.4e} {{vdd}})
rhit hit_src hit 50
vfp fold_p_src 0 {common + 0.5e-3:.5f}
rfp fold_p_src fold_p 100
vfn fold_n_src 0 {common - 0.5e-3:.5f}
rfn fold_n_src fold_n 100
xrep hit en hit_f vdd 0 hit_replica
xvtoi vcn vbn vbp vbn_v vbp_v vdd 0 vtoi
vsn vbn_b vbn_v 0
vsp vbp_b vbp_v 0
{bank_instance("hit", "hit_f", "fold_p", "fold_n", "vbn_b", "vbp_b")}
{bank_nodes(setup.extracted)}
.option trtol=1
.save {saves}
.control
{control}
.endc
.end
"""
    spice.run(deck, "jitter_bank", [])
    waves = read_waves("jitter_bank_edges")
    half = vdd / 2
    element = []
    for name in ("jitter_bank_edges", "jitter_bank_vbn", "jitter_bank_vbp"):
        run = read_waves(name)
        arrival = jitter.crossing(run["time"], run["hit_f"], half, True)
        element.append(jitter.crossing(run["time"], run[f"xbank.k{ELEMENT}"], half, True, arrival) - arrival)
    result = {"nodes": nodes, "waves": waves, "element_s": element[0],
              "element_vbn": (element[1] - element[0]) / STEP, "element_vbp": (element[2] - element[0]) / STEP}
    if not (result["element_vbn"] < 0 < result["element_vbp"]):
        raise spice.SimulationError("bank element delay moves the wrong way with its bias: "
                                    f"{result['element_vbn']:.3g} s/V on VBN_B, {result['element_vbp']:.3g} s/V on VBP_B")
    result.update(arbiter_window(waves, nodes, vdd))
    return result


def arbiter_window(waves, nodes, vdd):
    """The arbiter's integration: from its clock edge until the latch has decided (its outputs half a supply
    apart) or its drain nodes' mean has fallen to 90% of the supply, whichever comes first; and the drain
    level at the middle of that time, where the noise run holds them.

    At 0.7 V common mode and ss_cold the drains fall slowly and a 1 mV input takes several nanoseconds to
    decide, so the drains' first 10% stands in for the integration there. A shorter window passes more
    noise, so the figure errs high."""
    time = waves["time"]
    clock = jitter.crossing(time, waves[nodes[12]], vdd / 2, True)
    drains = (waves[nodes[13]] + waves[nodes[14]]) / 2
    ends = []
    for wave, level, rising in ((drains, 0.9 * vdd, False), (np.abs(waves[nodes[15]] - waves[nodes[16]]), vdd / 2, True)):
        try:
            ends.append(jitter.crossing(time, wave, level, rising, clock))
        except jitter.MeasurementError:
            continue
    if not ends:
        raise jitter.MeasurementError("the arbiter neither decided nor discharged its drains in the run")
    end = min(ends)
    return {"arbiter_window_s": end - clock, "drain_level_v": float(np.interp((clock + end) / 2, time, drains))}


BANK_EDGES = [("hit_out_mid", "xrep.xout.mid", False), ("hit_f", "hit_f", True),
              ("element_mid", f"xbank.m{ELEMENT}", False), ("element_out", f"xbank.e{ELEMENT}", True),
              ("ck_mid", f"xbank.xc{ELEMENT}.mid", False), ("ck_out", f"xbank.k{ELEMENT}", True)]


def bank_slews(transient):
    """Slew of each bank-side edge on the hit's way through, in the bias run (V/s)."""
    waves, vdd = transient["waves"], supply()
    names = dict(zip(["hit_out_mid", "hit_f", "element_mid", "element_out", "ck_mid", "ck_out"], transient["nodes"][7:13]))
    slews = {}
    after = jitter.crossing(waves["time"], waves["hit"], vdd / 2, True)
    for name, _, rising in BANK_EDGES:
        slews[name] = jitter.slew(waves["time"], waves[names[name]], vdd, rising, after)
    return slews


def bank_noise(setup, vcn, common, transient):
    """Noise at the bank's switching points: hit_out and HIT_F into the whole bank, element 31 and its clock
    driver biased at their switching point through the bank, then arbiter 31 held in its integration, then the
    idle bank's bias noise through the element's delay sensitivity."""
    vdd = supply()
    drain_p = f"xbank.xa{ELEMENT}.di_p"
    drain_n = f"xbank.xa{ELEMENT}.di_n"
    topology = netlist.Circuit("bank\n" + bank_instance("hit", "hit_f", "fold_p", "fold_n", "vbn_b", "vbp_b")
                               + "\nvdd vdd 0 1", setup.library)
    drain_p, drain_n = (topology.resolve(node) for node in (drain_p, drain_n))
    circuit = f"""vdd vdd 0 {{vdd}}
vvcn vcn 0 {vcn:.5f}
xvtoi vcn vbn vbp vbn_b vbp_b vdd 0 vtoi
vin c_in 0 {vdd / 2}
xout c_in hit_f vdd 0 hit_out
vhit hit 0 0
vfp fold_p 0 dc {common + 0.05:.5f} ac 1
vfn fold_n 0 {common - 0.05:.5f}
{bank_instance("hit", "hit_f", "fold_p", "fold_n", "vbn_b", "vbp_b")}
{bank_nodes(setup.extracted)}

* ARBITER HOLD
* The drain nodes of the arbiter under test are held at their level halfway through the integration by
* inductors, which hold the operating point and open above a few hertz.
vdrain drain_hold 0 {transient['drain_level_v']:.4f}
ldp {drain_p} drain_hold 1e9
ldn {drain_n} drain_hold 1e9

* DELAY OF ELEMENT 31 FROM ITS BIAS (ps)
ebn delay_n 0 vbn_b 0 {transient['element_vbn'] * 1e12:.6g}
ebp delay_b delay_n vbp_b 0 {transient['element_vbp'] * 1e12:.6g}"""
    deck = NoiseDeck(setup, "bank switching-point noise", circuit)
    edges = [Edge(name, node.replace("xrep.", "")) for name, node, _ in BANK_EDGES]
    phase = Phase("vin", f"xbank.k{ELEMENT}", True, edges,
                  ["alter vfp dc = {:.5f}".format(common + 0.05), "alter vfn dc = {:.5f}".format(common - 0.05)])

    def extra(deck):
        vtoi = netlist.noise_vectors(deck.topology.under("xvtoi"))
        resistor = netlist.noise_vectors([device for device in deck.topology.under("xvtoi") if device.model.startswith("res")])
        return [f"alter vin dc = {vdd}", f"alter vfp dc = {common:.5f}", f"alter vfn dc = {common:.5f}",
                spectrum(f"{drain_p}, {drain_n}", ["inoise_spectrum"], "jitter_bank_arbiter", "vfp", 1e6, 1e13),
                "alter vin dc = 0",
                spectrum("delay_b", vtoi, "jitter_bank_control", "vnoise", 1e3, 1e11),
                spectrum("delay_b", resistor, "jitter_bank_resistor", "vnoise", 1e3, 1e11)]

    spectra, _ = deck.run("jitter_bank_noise", [phase], extra)
    for name in ("arbiter", "control", "resistor"):
        spectra[name] = jitter.read_spectrum(folder() / f"jitter_bank_{name}.txt")
    return spectra


def bank_parts(setup, vcn, common, fold_slope, transient):
    """The bank's share of the jitter (s): HIT_F, element, clock driver, arbiter and VBN_B/VBP_B."""
    spectra = bank_noise(setup, vcn, common, transient)
    slews = bank_slews(transient)
    edges = {name: edge_part(spectra[name], slews[name], supply()) for name, _, _ in BANK_EDGES}
    resistor = delay_noise(spectra["resistor"])
    if not resistor > 0:
        raise spice.SimulationError("vtoi's resistor makes no noise")
    frequency, density = spectra["arbiter"]
    arbiter_sigma = math.sqrt(jitter.sampled_variance(frequency, density, transient["arbiter_window_s"]))
    return {
        "hit_out": edges["hit_out_mid"],
        "hit_f": edges["hit_f"],
        "element": jitter.rss([edges["element_mid"], edges["element_out"]]),
        "ck_driver": jitter.rss([edges["ck_mid"], edges["ck_out"]]),
        "arbiter": jitter.edge_jitter(arbiter_sigma ** 2, fold_slope),
        "control": delay_noise(spectra["control"]),
        "vtoi_resistor": resistor,
        "arbiter_noise_v": arbiter_sigma,
        "slews": slews,
    }
