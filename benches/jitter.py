import math
from pathlib import Path

from measure import blocks, jitter, spice

# Transient simulation carries no device noise, so every figure here is an estimate from .noise.
# Each stage is biased at its switching point, its own devices' output noise is gathered over
# the length of its edge, and the rms voltage is divided by the edge's slew in a transient with
# the real drive and load. Independent stages add in rms.

PERIOD = blocks.PERIOD
ENV = spice.environment()
VDD = float(ENV["SIGNOFF_VDD"])
HALF = VDD / 2
FOLDER = Path(ENV["SIGNOFF_DIR"])
ROOT = Path.cwd()
STEP = 5e-3                # control-node step for the delay sensitivities (V)
HIT_ELEMENT = 31           # the element with the most unit loads has the slowest first node
DLL_STAGES = 8             # REF to the middle tap

MODELS = {"n": "nfet_01v8", "p": "pfet_01v8", "nt": "nfet_g5v0d10v5"}


def mos(path, devices):
    """Noise vector names of the listed devices of one instance, as 'name:model'."""
    names = []
    for device in devices.split():
        name, kind = device.split(":")
        names.append(f"onoise.m.{path}.{name}.msky130_fd_pr__{MODELS[kind]}".lower())
    return names


# DEVICES THAT DRIVE EACH NODE
INVERTER = "xm1:n xm2:p"
STARVED_FIRST = "xmp1s:p xmp1:p xmn1:n xmn1s:n"
STARVED_SECOND = "xmp2s:p xmp2:p xmn2:n xmn2s:n"
XOR_TRUE = "xmy1:n xmy2:n xmy3:n xmy4:n xmy5:p xmy6:p xmy7:p xmy8:p"
DRIVER_FIRST = "xm1:n xm2:p"
DRIVER_SECOND = "xm3:n xm4:p"
MIRROR = "xmps:p xmpw:p xmnw:n xmns:n"
BIAS = "xmn1:n xmn2:n xmp1:p xmp2:p xmno1:n xmno2:n xmps1:p xmns1:n xmns2:n"


def bias_noise(path):
    resistor = [f"onoise_r.{path}.xr1.x0.{part}" for part in ("rbody", "rhead")]
    return mos(path, BIAS) + resistor


# Edge name: (copy, node in the noise deck, its drivers, node in the transient, directions)
EDGES = {
    "clk_c1": ("clk", "xclkn.c1", mos("xclkn", "xmp1:p xmn1:n"), "xclk.c1", "rise fall"),
    "clk_c2": ("clk", "xclkn.c2", mos("xclkn", "xmp2:p xmn2:n"), "xclk.c2", "rise fall"),
    "clk_c3": ("clk", "xclkn.c3", mos("xclkn", "xmp3:p xmn3:n"), "xclk.c3", "rise fall"),
    "clk_ref": ("clk", "refn", mos("xclkn", "xmp4:p xmn4:n"), "ref", "rise fall"),
    "dll_mid": ("line", "dmid", mos("xst", STARVED_FIRST), "xdll.mid8", "rise fall"),
    "dll_tap": ("line", "dout", mos("xst", STARVED_SECOND), "p8", "rise fall"),
    "fold_buffer": ("fold_a", "fbp", mos("xfbp", INVERTER), "xfold.b0", "rise fall"),
    "fold_gate": ("fold_a", "fgp", mos("xfgp", "xm1:n xm2:n xm3:p xm4:p"), "xfold.g0", "rise fall"),
    "fold_level1": ("fold_a", "fs1", mos("xfx1", XOR_TRUE), "xfold.s1_0", "rise fall"),
    "fold_level2": ("fold_b", "fs2", mos("xfx2", XOR_TRUE), "xfold.s2_0", "rise fall"),
    "fold_level3": ("fold_b", "fs3", mos("xfx3", XOR_TRUE), "xfold.s3", "rise fall"),
    "fold_driver_in": ("fold_b", "xfdp.x", mos("xfdp", DRIVER_FIRST), "xfold.xdp.x", "rise fall"),
    "fold_driver_out": ("fold_b", "foldp", mos("xfdp", DRIVER_SECOND), "fold_p", "rise fall"),
    "fe_sense": ("frontend", "xfen.sense", mos("xfen", "xmn4:nt xmp4:p xmp25:p xmp1:p") + bias_noise("xbiasf"),
                 "xfe.sense", "fall"),
    "fe_det": ("frontend", "detf", mos("xfen", "xmp7:p xmp8:p xmn7:n xmn8:n"), "det", "rise"),
    "latch_clock_b": ("latch_clock", "xhla.clock_b", mos("xhla", "xmn1:n xmp1:p"), "xhit.clock_b", "fall"),
    "latch_clock": ("latch_clock", "xhla.clock", mos("xhla", "xmn2:n xmp2:p"), "xhit.clock", "rise"),
    "latch_slave": ("latch_data", "xhlb.slave_a", mos("xhlb", "xmn9:n xmp9:p xmn13:n xmp13:p"), "xhit.slave_a", "rise"),
    "latch_nand": ("latch_data", "xhlb.q_b", mos("xhlb", "xmn10:n xmn11:n xmp10:p xmp11:p"), "xhit.q_b", "fall"),
    "tree_a": ("latch_data", "xhlb.tree_a", mos("xhlb", "xmn14:n xmp14:p"), "xhit.tree_a", "rise"),
    "tree_b": ("latch_data", "xhlb.tree_b", mos("xhlb", "xmn15:n xmp15:p"), "xhit.tree_b", "fall"),
    "tree_hit": ("latch_data", "hitb", mos("xhlb", "xmn16:n xmp16:p"), "hit", "rise"),
    "element_mid": ("element", "mel", mos("xel", STARVED_FIRST), "mh", "fall"),
    "element_out": ("element", "eel", mos("xel", STARVED_SECOND), "eh", "rise"),
    "clock_driver_in": ("element", "xckl.x", mos("xckl", DRIVER_FIRST), "xckh.x", "fall"),
    "clock_driver_out": ("element", "kel", mos("xckl", DRIVER_SECOND), "kh", "rise"),
}


GROUPS = {"clk": "clk_rx", "line": "dll", "fold_a": "fold", "fold_b": "fold", "frontend": "frontend", "latch_clock": "hit_latch",
          "latch_data": "hit_latch", "element": "bank_element"}


def taps(count):
    return " ".join(f"p{k}" for k in range(1, count))


def arbiter_loads(positive, negative, prefix):
    return "\n".join(f"x{prefix}{i} 0 {positive} {negative} {prefix}q{i} vdd 0 arbiter" for i in range(32))


def element_loads(node, vcp, prefix, count):
    return "\n".join(f"x{prefix}{i} {node} {prefix}o{i} {prefix}m{i} vcn {vcp} vdd 0 starved_pair" for i in range(count))


# TRANSIENT EDGES
def slew_measures(side, after, late=None):
    measures, echoes = [], []
    for name, (copy, _, _, node, directions) in EDGES.items():
        if (directions == "rise fall") != (side == "clock"):
            continue
        if late is not None and name not in ("fold_buffer", "fold_gate") and copy.startswith("fold"):
            after = late
        for direction in directions.split():
            # ngspice's meas has no derivative here, so the slew is taken from 40% to 60% of the swing.
            label = f"s_{name}_{direction}"
            first, second = (0.4 * VDD, 0.6 * VDD) if direction == "rise" else (0.6 * VDD, 0.4 * VDD)
            # The second level is searched from one time step before the first crossing, because a
            # fast edge can cross both levels within one step.
            measures += [f"meas tran a_{label} when v({node})={first} {direction}=1 td={after:.4e}",
                         f"let d_{label} = a_{label} - 10p",
                         f"meas tran b_{label} when v({node})={second} {direction}=1 td=d_{label}",
                         f"let {label} = {0.2 * VDD}/(b_{label} - a_{label})"]
            echoes.append(f'echo "{label} = $&{label}"')
    saves = " ".join(f"v({edge[3]})" for edge in EDGES.values() if (edge[4] == "rise fall") == (side == "clock"))
    return "\n".join(measures), "\n".join(echoes), saves


def clock_deck(vcn):
    """CLK to the fold outputs with real drive and loads, the line at a forced VCN."""
    # REF's own edges are good from the first one. The fold's later levels are taken once the
    # first edge has run through tap 15.
    start = 1e-9 + 0.5 * PERIOD
    late = 1e-9 + PERIOD + 0.3e-9
    measures, echoes, saves = slew_measures("clock", start, late)
    fold = []
    # Eight fold edges, half a period; their crossing levels differ from edge to edge.
    for index in range(1, 9):
        fold += [f"meas tran tc{index} when v(fold_p)=v(fold_n) cross={index} td={late:.4e}",
                 f"meas tran vc{index} find v(fold_p) at=tc{index}",
                 f'echo "fold_cross{index}_v = $&vc{index}"']
    for direction in ("rise", "fall"):
        first, second = (0.4 * VDD, 0.6 * VDD) if direction == "rise" else (0.6 * VDD, 0.4 * VDD)
        fold += [f"meas tran a_n_{direction} when v(fold_n)={first} {direction}=1 td={late:.4e}",
                 f"let d_n_{direction} = a_n_{direction} - 10p",
                 f"meas tran b_n_{direction} when v(fold_n)={second} {direction}=1 td=d_n_{direction}",
                 f"let s_fold_n_{direction} = {0.2 * VDD}/(b_n_{direction} - a_n_{direction})",
                 f'echo "s_fold_n_{direction} = $&s_fold_n_{direction}"']
    return f"""clock side edges with real drive and loads
{spice.head(["dll", "fold"])}
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 1n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rclk clk_src clk 50
ven en 0 {{vdd}}
vrst rst 0 0
vforce vcn 0 {vcn}

xclk clk ref vdd 0 clk_rx
xlb1 ref lb vdd 0 tap_buffer
xlb2 lb clk_buf vdd 0 tap_buffer
cwref ref 0 20f
xbias vdd 0 ib_cp ib_fe bias
xpfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdll ref {taps(16)} p16 vcn vcp rst ib_cp vdd 0 dll
xfold ref {taps(16)} en fold_p fold_n vdd 0 fold
* replica and its dummy on every tap
{blocks.tap_loads(["ref"] + [f"p{k}" for k in range(1, 16)], 2)}
* fine arbiters, resetting
{arbiter_loads("fold_p", "fold_n", "fa")}

.tran 10p {late + PERIOD / 2 + 0.4e-9:.4e}
.save {saves} v(fold_n)
.control
run
{measures}
{chr(10).join(fold)}
{echoes}
.endc
.end
"""


def hit_deck(vcn, hit_time):
    """SPAD to the arbiter clock of the last bank element, with the whole bank's load on HIT."""
    measures, echoes, saves = slew_measures("hit", hit_time - 0.1e-9)
    return f"""detection side edges with real drive and loads
{spice.head()}
.include {ROOT}/benches/spad.spice
vdd vdd 0 {{vdd}}
vfe vdd_fe 0 {{vdd_fe}}
vvcn vcn 0 {vcn}
vhold hold_src 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
rhold hold_src hold 50
vclear clear_src 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
rclear clear_src clear 50
varm arm 0 {{vdd}}
vspad spad_bias 0 23
rspad spad_bias cathode 50
vtrig trig 0 pwl(0 0 {hit_time} 0 {hit_time + 20e-12} 1 {hit_time + 120e-12} 1 {hit_time + 140e-12} 0)

xspad cathode anode trig spad
xbias vdd 0 ib_cp ib_fe bias
xpcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfe anode hold det ib_fe vdd_fe vdd 0 frontend
xhit det arm clear hit vdd 0 hit_latch

* BANK: ELEMENT {HIT_ELEMENT} AND THE OTHER ELEMENT INPUTS
xmirb vcn vcpb vdd 0 vcp_mirror
xeh hit eh mh vcn vcpb vdd 0 starved_pair
xuh mh vdd 0 unit_load m={HIT_ELEMENT}
xckh eh kh vdd 0 ck_driver
xah kh vdd 0 qh vdd 0 arbiter
{element_loads("hit", "vcpb", "lh", 32)}
cwhit hit 0 40f

.tran 5p {hit_time + 1.2e-9:.4e}
.save {saves}
.control
run
{measures}
{echoes}
.endc
.end
"""


# LOCK AND DELAY SENSITIVITY
def chain_run(vcn, vcp, full=True, stop=4.5e-9):
    """One transient of the stage chain and the element at the VCN and VCP held in two vectors.

    The search only needs the rising stage delay; far from lock the element may not finish in time.
    """
    lines = f"""setplot const
set vcn_s = "$&{vcn}"
set vcp_s = "$&{vcp}"
alter vvcn dc = $vcn_s
alter vvcp dc = $vcp_s
tran 2p {stop:.4e} 0 5p
meas tran a2 when v(s2)={HALF} rise=1
meas tran a3 when v(s3)={HALF} rise=1
let rise = a3 - a2
set rise_s = "$&rise"
"""
    if full:
        lines += f"""
meas tran b2 when v(s2)={HALF} fall=1
meas tran b3 when v(s3)={HALF} fall=1
meas tran h1 when v(hit_e)={HALF} rise=1
meas tran k1 when v(k_e)={HALF} rise=1
let both = ((a3 - a2) + (b3 - b2))/2
let element = k1 - h1
set both_s = "$&both"
set element_s = "$&element"
"""
    return lines + "setplot const"


def follow_mirror(vcn):
    """VCP that the mirror makes from the VCN vector, into vector vcp_follow."""
    return f"""setplot const
set vcn_s = "$&{vcn}"
alter vvcn dc = $vcn_s
op
let vcp_op = v(vcp_m)
set vcp_s = "$&vcp_op"
setplot const
let vcp_follow = $vcp_s"""


def lock_deck():
    """Locked VCN, where a stage of the line delays a rising edge by T/16, and the delay sensitivities.

    A stage inside the line has the same loads as every other, so at lock each one takes
    T/16. A short chain finds that point at a fraction of the cost of the whole line.
    """
    # Regula falsi (Illinois) on the stage's edge rate, from a bracket that holds at every corner.
    # The rate bends strongly near the low end, where a plain secant step can leave the range.
    search = [f"let target = {16 / PERIOD}", "let va = 0.78", f"let vb = {min(1.35, VDD - 0.25)}"]
    for label in ("a", "b"):
        search += [follow_mirror(f"v{label}"), chain_run(f"v{label}", "vcp_follow", False, 9e-9),
                   f"let f{label} = 1/$rise_s - target"]
    search += ["let bracket = fa*fb", 'set bracket_s = "$&bracket"',
               "let count = 0", "while count < 8",
               "  let vc = vb - fb*(vb - va)/(fb - fa)",
               follow_mirror("vc"), chain_run("vc", "vcp_follow", False, 9e-9), "let fc = 1/$rise_s - target",
               "  if fc*fb < 0", "    let va = vb", "    let fa = fb", "  else", "    let fa = fa/2", "  end",
               "  let vb = vc", "  let fb = fc", "  let count = count + 1", "end",
               "let vlock = vb", 'set vlock_s = "$&vlock"', 'set lock_stage_s = "$rise_s"']
    runs = [follow_mirror("vlock"), "let vcp0 = vcp_follow", 'set vcp0_s = "$&vcp0"',
            f"let vstep = vlock + {STEP}", follow_mirror("vstep"), f"let slope = (vcp_follow - vcp0)/{STEP}",
            'set slope_s = "$&slope"']
    for label, vcn, vcp in (("0", "vlock", "vcp0"), ("n", "vstep", "vcp0"), ("p", "vlock", "vcp_step")):
        runs += [f"let vcp_step = vcp0 + {STEP}", chain_run(vcn, vcp),
                 f'set stage_{label}_s = "$both_s"', f'set element_{label}_s = "$element_s"']
    pump = ["setplot const", 'set vcn_s = "$&vlock"', "alter vvcnc dc = $vcn_s", f"alter vinc dc = {VDD}", "op",
            "let current = i(vvcnc)", 'set down_s = "$&current"', "alter vinc dc = 0", f"alter vdec dc = {VDD}", "op",
            "let current = i(vvcnc)", 'set up_s = "$&current"', "alter vdec dc = 0"]
    names = ["bracket_s:lock_bracket", "vlock_s:vcn_lock_v", "lock_stage_s:lock_stage_s", "vcp0_s:vcp_v", "slope_s:vcp_slope",
             "down_s:pump_down_a", "up_s:pump_up_a"] + \
        [f"stage_{label}_s:stage_{label}_s" for label in "0np"] + [f"element_{label}_s:element_{label}_s" for label in "0np"]
    echoes = [f'echo "{figure} = ${variable}"' for variable, figure in (name.split(":") for name in names)]
    return f"""locked VCN and delay sensitivity of the line stage and the bank element
{spice.head()}

* SUPPLIES AND CONTROL NODES
vdd vdd 0 {{vdd}}
vvcn vcn 0 0.9
vvcp vcp 0 {0.8 * VDD}
xmir vcn vcp_m vdd 0 vcp_mirror

* LINE STAGES
vstep step_src 0 pulse(0 {{vdd}} 0.3n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rstep step_src s0 50
xs1 s0 s1 m1 vcn vcp vdd 0 starved_pair
xs2 s1 s2 m2 vcn vcp vdd 0 starved_pair
xs3 s2 s3 m3 vcn vcp vdd 0 starved_pair
xs4 s3 s4 m4 vcn vcp vdd 0 starved_pair
{blocks.tap_loads(["s1", "s2", "s3", "s4", "m1", "m2", "m3", "m4"], 3)}

* BANK ELEMENT
vhit hit_src 0 pulse(0 {{vdd}} 0.3n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rhit hit_src hit_e 50
xe hit_e e_out e_mid vcn vcp vdd 0 starved_pair
xu e_mid vdd 0 unit_load m={HIT_ELEMENT}
xck e_out k_e vdd 0 ck_driver
xa k_e vdd 0 q_e vdd 0 arbiter

* PUMP
xbias vdd 0 ib_cp ib_fe bias
xpfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vinc inc 0 0
vdec dec 0 0
vvcnc vcn_c 0 0.9
xcp inc dec vcn_c ib_cp 0 vdd 0 cp

.save v(s2) v(s3) v(hit_e) v(k_e) v(vcp_m) vvcnc#branch
.control
{chr(10).join(search)}
{chr(10).join(runs)}
{chr(10).join(pump)}
{chr(10).join(echoes)}
.endc
.end
"""


def window_deck(common_mode):
    """Detector reset width with coincident edges, and the arbiter's integration time at 1 mV."""
    after = 0.5e-9 + 2.6 * PERIOD
    return f"""detector reset width and arbiter integration time
{spice.head()}
vdd vdd 0 {{vdd}}
vvcn vcn 0 0.9

* DETECTOR AND ITS PUMP
vpref pref_src 0 pulse(0 {{vdd}} 0.5n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rpref pref_src pref 50
vpfb pfb_src 0 pulse(0 {{vdd}} 0.5n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rpfb pfb_src pfb 50
vprst prst_src 0 pwl(0 {{vdd}} 0.2n {{vdd}} 0.25n 0)
rprst prst_src prst 50
xpfd pref pfb pinc pdec prst vdd 0 pfd
xbias vdd 0 ib_cp ib_fe bias
xpfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp pinc pdec vcn ib_cp prst vdd 0 cp

* ARBITER WITH 1 MV IN
vack ack_src 0 pulse(0 {{vdd}} 2n 100p 100p {PERIOD / 2} {PERIOD})
rack ack_src ack 50
xack ack k_a vdd 0 ck_driver
vainp ainp 0 {common_mode + 0.5e-3}
vainn ainn 0 {common_mode - 0.5e-3}
xat k_a ainp ainn q_a vdd 0 arbiter
xaq q_a q_load vdd 0 tap_buffer

.save v(pinc) v(pdec) v(k_a) v(xat.out_p) v(xat.out_n)
.tran 2p {0.5e-9 + 3.6 * PERIOD:.4e} 0 5p
.control
run
meas tran ir when v(pinc)={HALF} rise=1 td={after:.4e}
meas tran if when v(pinc)={HALF} fall=1 td={after:.4e}
meas tran dr when v(pdec)={HALF} rise=1 td={after:.4e}
meas tran df when v(pdec)={HALF} fall=1 td={after:.4e}
meas tran tck when v(k_a)={HALF} rise=1
let common = (v(xat.out_p) + v(xat.out_n))/2
meas tran tcm when common={0.8 * VDD} fall=1 td=tck
let reset_inc = if - ir
let reset_dec = df - dr
let window = tcm - tck
echo "reset_inc_s = $&reset_inc"
echo "reset_dec_s = $&reset_dec"
echo "arbiter_window_s = $&window"
.endc
.end
"""


# NOISE AT THE SWITCHING POINTS
# Each copy's input is set by bisection until its last node sits at mid-supply, which leaves
# the nodes before it at the thresholds of their own loads. Copies run as separate decks.
def bisection(source, node, rising, iterations=36):
    above, below = ("hi", "lo") if rising else ("lo", "hi")
    # Every vector is made in the const plot before the first op, so the loop sees one copy.
    return f"""let count = 0
let level = 0
let lo = 0
let hi = {VDD}
let mid = 0
while count < {iterations}
  let mid = (lo + hi)/2
  set value_s = "$&mid"
  alter {source} dc = $value_s
  op
  let level = v({node})
  if level > {HALF}
    let {above} = mid
  else
    let {below} = mid
  end
  destroy all
  let count = count + 1
end
op
let error = v({node}) - {HALF}
echo "bias_error_v = $&error"
destroy all"""


def spectrum(node, reference, vectors, name, low=1e6, high=1e12):
    total = " + ".join(f"{vector}^2" for vector in vectors)
    return f"""noise v({node}) {reference} dec 20 {low:g} {high:g} 1
setplot previous
let density = sqrt({total})
wrdata {name}.txt density
destroy all"""


COPIES = {
    "clk": ("vin_clk", "refn", True, f"""vin_clk clk_in 0 {HALF}
xclkn clk_in refn vdd 0 clk_rx
xmird vcn vcpd vdd 0 vcp_mirror
xrefs refn rs_out rs_mid vcn vcpd vdd 0 starved_pair
xrefpfd refn 0 rpinc rpdec 0 vdd 0 pfd
{blocks.tap_loads(["refn"], 4)}
{blocks.tap_loads(["rs_mid"], 3)}
cwref refn 0 20f"""),
    "line": ("vin_dll", "dout", True, f"""vin_dll din 0 {HALF}
xmird vcn vcpd vdd 0 vcp_mirror
xst din dout dmid vcn vcpd vdd 0 starved_pair
xstl dout dlout dlmid vcn vcpd vdd 0 starved_pair
{blocks.tap_loads(["dmid", "dout", "dlmid"], 3)}"""),
    # One rail; the other is built alike, so both inputs of each level sit at the crossing.
    # Seven stages in a row have too much gain for one operating point, so the rail is split in two.
    "fold_a": ("vin_fold", "fs1", False, f"""vin_fold fin 0 {HALF}
xfbp fin fbp vdd 0 tap_buffer
xfbn fin fbn vdd 0 tap_buffer
xfgp fbp vdd fgp vdd 0 fold_gate
xfgn fbn vdd fgn vdd 0 fold_gate
xfx1 fgp fgn vdd 0 fs1 fs1n vdd 0 xor_dual
xfx2 fs1 fs1n vdd 0 fs2 fs2n vdd 0 xor_dual"""),
    "fold_b": ("vin_fold", "foldp", True, f"""vin_fold fs1 0 {HALF}
vin_fold_n fs1n fs1 0
xfx2 fs1 fs1n vdd 0 fs2 fs2n vdd 0 xor_dual
xfx3 fs2 fs2n vdd 0 fs3 fs3n vdd 0 xor_dual
xfdp fs3 foldp vdd 0 fold_driver
xfdn fs3n foldn vdd 0 fold_driver
{arbiter_loads("foldp", "foldn", "fa")}
cwp foldp 0 60f
cwn foldn 0 60f"""),
    # The anode is held by the source, so its own kT/C on the SPAD's 0.2 pF is left out; over an
    # edge of about 15 V/ns it is below 0.01 ps. The one-shot's mask and recharge are held in their
    # state before a detection, because at a static point they would fire and hide the sense node.
    # HOLD is low, so the level shifter's thick nfet XMN22 is fully on. The kit gives it negative
    # thermal noise, and it is off the detection path, so no sum takes it.
    "frontend": ("vin_fe", "detf", True, f"""xbiasf vdd 0 ib_cpf ib_fef bias
xpcf ib_cpf ib_cpf vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vin_fe anode_f 0 0.8
xfen anode_f 0 detf ib_fef vdd_fe vdd 0 frontend
vmask xfen.mask 0 0
vrecharge xfen.recharge 0 0
xhlf detf vdd 0 hitf vdd 0 hit_latch"""),
    "latch_clock": ("vin_hla", "xhla.clock", True, f"""vin_hla dla 0 {HALF}
xhla dla vdd 0 hla vdd 0 hit_latch"""),
    # DET is high, so the slave is transparent and the master output, set by the source, drives it.
    "latch_data": ("vin_hlb", "hitb", True, f"""vin_hlb xhlb.master_f 0 {HALF}
xhlb vdd vdd 0 hitb vdd 0 hit_latch
xmirb vcn vcpb vdd 0 vcp_mirror
{element_loads("hitb", "vcpb", "lh", 33)}
cwhit hitb 0 40f"""),
    "element": ("vin_el", "kel", True, f"""vin_el hel 0 {HALF}
xmirb vcn vcpb vdd 0 vcp_mirror
xel hel eel mel vcn vcpb vdd 0 starved_pair
xul mel vdd 0 unit_load m={HIT_ELEMENT}
xckl eel kel vdd 0 ck_driver
xarbl kel vdd 0 qel vdd 0 arbiter"""),
}


def control_circuit(loop_conductance):
    return f"""* MIRRORS WITH THEIR STAGES
xmird vcn vcpd vdd 0 vcp_mirror
{element_loads("0", "vcpd", "ld", 16)}
xmirb vcn vcpb vdd 0 vcp_mirror
{element_loads("0", "vcpb", "lb", 33)}

* PUMP DURING THE DETECTOR RESET
* Both switches are on, as they are for the reset pulse of a locked cycle. The inductor holds
* VCN at lock for the operating point, and the transconductor stands for the loop, which turns
* a VCN error into a mean pump current of I T_err / T.
xbiasc vdd 0 ib_cpc ib_fec bias
xpfc ib_fec ib_fec vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpc vdd vdd vcnc ib_cpc 0 vdd 0 cp
vlock lock 0 {{vcn_lock}}
lhold vcnc lock 1e9
gloop vcnc lock vcnc lock {loop_conductance:.4e}
iprobe 0 vcnc dc 0 ac 1
xmirc1 vcnc vcpc1 vdd 0 vcp_mirror
xmirc2 vcnc vcpc2 vdd 0 vcp_mirror
{element_loads("0", "vcpc1", "lc", 16).replace(" vcn ", " vcnc ")}
{element_loads("0", "vcpc2", "lk", 33).replace(" vcn ", " vcnc ")}"""


# The arbiter is held in its integration phase: clock high, outputs still at the supply where
# the precharge left them, input pair in saturation. The decision is made of the input noise
# integrated over that phase. At the static end point the pair is in triode and reads no gain.
ARBITER = """vin_arb ainp 0 dc {common_mode} ac 1
vinn ainn 0 {common_mode}
xarb vdd ainp ainn qarb vdd 0 arbiter
vout_p xarb.out_p 0 {{vdd}}
vout_n xarb.out_n 0 {{vdd}}
xqarb qarb qload vdd 0 tap_buffer"""


def noise_deck(title, circuit, control, vcn):
    return f"""{title}
{spice.head()}
* KLU gives wrong .noise results in this ngspice.
.options sparse
.param vcn_lock={vcn}
vdd vdd 0 {{vdd}}
vfe vdd_fe 0 {{vdd_fe}}
vvcn vcn 0 {{vcn_lock}}
vnoise noise_ref 0 dc 0 ac 1
rnoise noise_ref 0 1k

{circuit}

.control
{control}
.endc
.end
"""


def run_noise(vcn, common_mode, loop_conductance):
    """Every copy's deck; the spectra land in the bench's folder."""
    for copy, (source, node, rising, circuit) in COPIES.items():
        runs = [spectrum(edge[1], "vnoise", edge[2], name) for name, edge in EDGES.items() if edge[0] == copy]
        deck = noise_deck(f"switching-point noise, {copy}", circuit,
                          bisection(source, node, rising) + "\n" + "\n".join(runs), vcn)
        found = spice.run(deck, f"jitter_noise_{copy}", ["bias_error_v"])
        log = (FOLDER / f"jitter_noise_{copy}.log").read_text()
        if "Using SPARSE" not in log or "KLU" in log:
            raise spice.SimulationError(f"{copy}: noise runs did not use the sparse solver")
        if abs(found["bias_error_v"]) > 0.05 * VDD:
            raise spice.SimulationError(f"{node} not at its switching point: {found['bias_error_v']:.3g} V off")
    resistor = bias_noise("xbiasc")[-2:]
    control = "\n".join([
        spectrum("vcpd", "vnoise", mos("xmird", MIRROR), "vcp_line", 1e3, 1e11),
        spectrum("vcpb", "vnoise", mos("xmirb", MIRROR), "vcp_bank", 1e3, 1e11),
        spectrum("vcnc", "vnoise", ["onoise_spectrum"], "vcn_pump", 1e3, 1e11),
        spectrum("vcnc", "vnoise", resistor, "bias_resistor", 1e3, 1e11),
        spectrum("xarb.drain_p, xarb.drain_n", "vin_arb", ["inoise_spectrum"], "arbiter", 1e6, 1e13)])
    circuit = control_circuit(loop_conductance) + "\n\n* ARBITER INTEGRATING AT THE FOLD CROSSING\n" + \
        ARBITER.format(common_mode=common_mode)
    # The loop's bandwidth is the corner of VCN's impedance with the loop in place.
    control += """
ac dec 20 1e3 1e11
let impedance = abs(v(vcnc))
let corner = impedance[0]/sqrt(2)
meas ac loop_f when impedance=corner fall=1
echo "loop_bandwidth_hz = $&loop_f"
"""
    found = spice.run(noise_deck("control-node and arbiter noise", circuit, control, vcn), "jitter_noise_control",
                      ["loop_bandwidth_hz"])
    if "Using SPARSE" not in (FOLDER / "jitter_noise_control.log").read_text():
        raise spice.SimulationError("control: noise runs did not use the sparse solver")
    return found["loop_bandwidth_hz"]


def variance(name, window):
    frequency, density = jitter.read_spectrum(FOLDER / f"{name}.txt")
    return jitter.edge_variance(frequency, density, window)


# LOCK AND TRANSIENTS
lock_names = ["lock_bracket", "vcn_lock_v", "lock_stage_s", "vcp_v", "vcp_slope", "pump_down_a", "pump_up_a"] + \
    [f"stage_{label}_s" for label in "0np"] + [f"element_{label}_s" for label in "0np"]
sense = spice.run(lock_deck(), "jitter_lock", lock_names)
vcn = sense["vcn_lock_v"]
if not sense["lock_bracket"] < 0:
    raise spice.SimulationError("the lock search's starting points do not bracket a stage delay of T/16")
if abs(sense["lock_stage_s"] - PERIOD / 16) > 0.5e-12:
    raise spice.SimulationError(f"lock search ended at a stage of {sense['lock_stage_s'] * 1e12:.2f} ps")

slew_names = [f"s_{name}_{direction}" for name, edge in EDGES.items() for direction in edge[4].split()]
clock_names = [name for name in slew_names if EDGES[name[2:name.rindex("_")]][4] == "rise fall"]
edges = spice.run(clock_deck(vcn), "jitter_clock",
                  clock_names + ["s_fold_n_rise", "s_fold_n_fall"] + [f"fold_cross{index}_v" for index in range(1, 9)])
edges.update(spice.run(hit_deck(vcn, 4.5e-9), "jitter_hit", [name for name in slew_names if name not in clock_names]))
wrong = [name for name in edges if name.startswith("s_") and not edges[name] > 0]
if wrong:
    raise spice.SimulationError("slews measured across two edges: " + " ".join(wrong))
crossings = [edges[f"fold_cross{index}_v"] for index in range(1, 9)]
if not all(0.1 * VDD < level < 0.9 * VDD for level in crossings):
    raise spice.SimulationError("FOLD_P and FOLD_N meet near a rail: " + " ".join(f"{level:.3f}" for level in crossings))
common_mode = sum(crossings) / len(crossings)
# FOLD_P and FOLD_N move in opposite directions, so the arbiter sees the sum of their slews.
fold_slew = min(abs(edges["s_fold_driver_out_rise"]) + abs(edges["s_fold_n_fall"]),
                abs(edges["s_fold_driver_out_fall"]) + abs(edges["s_fold_n_rise"]))
sense.update(spice.run(window_deck(common_mode), "jitter_window", ["reset_inc_s", "reset_dec_s", "arbiter_window_s"]))

stage_vcn = (sense["stage_n_s"] - sense["stage_0_s"]) / STEP
stage_vcp = (sense["stage_p_s"] - sense["stage_0_s"]) / STEP
element_vcn = (sense["element_n_s"] - sense["element_0_s"]) / STEP
element_vcp = (sense["element_p_s"] - sense["element_0_s"]) / STEP
stage_total = stage_vcn + stage_vcp * sense["vcp_slope"]
element_total = element_vcn + element_vcp * sense["vcp_slope"]
pump = (abs(sense["pump_down_a"]) + abs(sense["pump_up_a"])) / 2
reset = max(sense["reset_inc_s"], sense["reset_dec_s"])
if not (0 < reset < PERIOD / 2 and pump > 0 and stage_total < 0 and sense["arbiter_window_s"] > 0):
    raise spice.SimulationError(f"sensitivity run out of range: {sense}")
loop_conductance = pump * 16 * abs(stage_total) / PERIOD

# NOISE
loop_bandwidth = run_noise(vcn, common_mode, loop_conductance)

# EDGES
groups = {}
for name, (copy, _, _, _, directions) in EDGES.items():
    group = GROUPS[copy]
    slew = jitter.slowest(*(edges[f"s_{name}_{direction}"] for direction in directions.split()))
    window = 0.8 * VDD / slew
    groups.setdefault(group, []).append(jitter.edge_jitter(variance(name, window), slew))

# CONTROL NODES
frequency, density = jitter.read_spectrum(FOLDER / "vcn_pump.txt")
vcn_sigma = math.sqrt(reset / PERIOD * jitter.band_power(frequency, density, frequency[0]))
# The loop takes out of the line delay what VCP does below its bandwidth; the bank's VCP_B is outside the loop.
frequency, density = jitter.read_spectrum(FOLDER / "vcp_line.txt")
vcp_sigma = math.sqrt(jitter.highpass_power(frequency, density, loop_bandwidth))
frequency, density = jitter.read_spectrum(FOLDER / "vcp_bank.txt")
vcpb_sigma = math.sqrt(jitter.band_power(frequency, density, frequency[0]))
frequency, density = jitter.read_spectrum(FOLDER / "bias_resistor.txt")
resistor_sigma = math.sqrt(jitter.band_power(frequency, density, frequency[0]))
if not resistor_sigma > 0:
    raise spice.SimulationError("the bias resistor makes no noise")
dll_control = jitter.rss([DLL_STAGES * stage_total * vcn_sigma, DLL_STAGES * stage_vcp * vcp_sigma])
bank_control = jitter.rss([element_total * vcn_sigma, element_vcp * vcpb_sigma])

# ARBITER
frequency, density = jitter.read_spectrum(FOLDER / "arbiter.txt")
arbiter_sigma = math.sqrt(jitter.sampled_variance(frequency, density, sense["arbiter_window_s"]))
arbiter = jitter.edge_jitter(arbiter_sigma ** 2, fold_slew)

# FIGURES
parts = {
    "clk_rx_ps": jitter.rss(groups["clk_rx"]),
    "dll_stages_ps": math.sqrt(DLL_STAGES) * jitter.rss(groups["dll"]),
    "dll_control_ps": dll_control,
    "fold_ps": jitter.rss(groups["fold"]),
    "frontend_ps": jitter.rss(groups["frontend"]),
    "hit_latch_ps": jitter.rss(groups["hit_latch"]),
    "bank_element_ps": jitter.rss(groups["bank_element"]),
    "bank_control_ps": bank_control,
    "arbiter_ps": arbiter,
}
parts = {name: value * 1e12 for name, value in parts.items()}
clock_side = jitter.rss([parts[name] for name in ("clk_rx_ps", "dll_stages_ps", "dll_control_ps", "fold_ps")])
detection = jitter.rss([parts["frontend_ps"], parts["hit_latch_ps"]])
bank = jitter.rss([parts["bank_element_ps"], parts["bank_control_ps"], parts["arbiter_ps"]])
print(f"vcn_lock_v = {vcn:.4f}")
for name, value in parts.items():
    print(f"{name} = {value:.4g}")
print(f"clock_side_ps = {clock_side:.4g}")
print(f"detection_ps = {detection:.4g}")
print(f"bank_side_ps = {bank:.4g}")
print(f"total_ps = {jitter.rss([clock_side, detection, bank]):.4g}")
print(f"vcn_noise_uv = {vcn_sigma * 1e6:.4g}")
print(f"vcp_noise_uv = {vcp_sigma * 1e6:.4g}")
print(f"vcp_bank_noise_uv = {vcpb_sigma * 1e6:.4g}")
print(f"bias_resistor_noise_uv = {resistor_sigma * 1e6:.4g}")
print(f"arbiter_input_noise_uv = {arbiter_sigma * 1e6:.4g}")
print(f"stage_sensitivity_ps_per_v = {stage_total * 1e12:.4g}")
print(f"element_sensitivity_ps_per_v = {element_total * 1e12:.4g}")
print(f"reset_width_ps = {reset * 1e12:.4g}")
print(f"loop_bandwidth_mhz = {loop_bandwidth * 1e-6:.4g}")
print(f"fold_cross_low_v = {min(crossings):.4g}")
print(f"fold_cross_high_v = {max(crossings):.4g}")
