"""Block runs that command benches make at their own corner before the run they judge."""

from measure import spice

PERIOD = 1.0 / 240e6

# Charge tolerance of the runs whose phase error is judged to a picosecond. ngspice's default, 1e-14 C,
# passes most steps across a tap edge unchecked, as a tap swings about 9 fC: at the default the channel
# at tt read its phase error 3 to 5 ps off a run at 5 ps steps and up to 3.7 ps apart from period
# to period, and at 1e-15 C within 0.6 ps of it and at most 0.13 ps apart.
FINE_CHARGE = "chgtol=1e-15"

# The settle run goes on while its phase error drifts by more than this over the kept periods, half
# of what the channel allows its start, and at most this many times. At ss_cold the loop closes
# some 6 mV from the open-loop VCN, and its error closes a tenth of what is left each period.
SETTLE_DRIFT = 0.5e-12
SETTLE_LEGS = 3

TAPS = [f"p{k}" for k in range(16)]


def coarse_buffers(taps=TAPS):
    """The coarse tap buffer that every tap drives, C(k) being tap k inverted."""
    return "\n".join(f"xcb{k} {tap} c{k} vdd 0 tap_buffer" for k, tap in enumerate(taps))


def coarse_arbiters(clock="cck"):
    """The sixteen coarse arbiters, arbiter k taking C(k+8) against C(k), as the channel wires them."""
    return "\n".join(f"xca{k} {clock} c{(k + 8) % 16} c{k} arbc{k} vdd 0 arbiter" for k in range(16))


def idle_coarse_load():
    """The coarse arbiters with their clock low, as they rest before a hit, and the clock's wire. Their
    inputs load the coarse buffers, whose input load on each tap follows, which moves the line's delay
    by about 5 ps at tt against unloaded buffers."""
    return f"{coarse_arbiters()}\nvcck cck 0 0\ncwck cck 0 60f"


def lock_deck():
    """Line delay of one edge from P0 to P16 at a forced VCN. A regula falsi search on 1/delay, bracketed by a
    VCN too low to pass the edge and VCN = VDD, finds the VCN that delays the edge by one period to 0.04 ps."""
    vdd = float(spice.environment()["SIGNOFF_VDD"])
    half = vdd / 2
    trial = f"""tran 20p 9n
meas tran tclk when v(clk)={half} rise=1
meas tran pzero max v(p0) from=1n to=9n
meas tran top max v(p16) from=1n to=9n
meas tran tbuf when v(clk_buf)={half} rise=1
let delay = 40n
let skew = 0
let buffer_skew = 0
if pzero > {half}
  meas tran tp0 when v(p0)={half} rise=1
  let skew = tp0 - tclk
  let buffer_skew = tp0 - tbuf
  if top > {half}
    meas tran tout when v(p16)={half} rise=1 td=tp0
    let delay = tout - tp0
  end
end
set delay_s = "$&delay"
set skew_s = "$&skew"
set buffer_s = "$&buffer_skew"
setplot const"""
    return f"""line delay against VCN
{spice.head(["dll", "fold"])}
vdd vdd 0 {{vdd}}
vclk clk_src 0 pwl(0 0 1n 0 1.05n {{vdd}})
rclk clk_src clk 50
ven en 0 0
xclk clk ref vdd 0 clk_rx
xlb1 ref lb vdd 0 tap_buffer
xlb2 lb clk_buf vdd 0 tap_buffer
cwref ref 0 20f
xbias vdd 0 ib ibfe bias
xdll ref {" ".join(TAPS)} p16 vcn vbn_b vbp_b rst ib vdd 0 dll
xfold {" ".join(TAPS)} en fold_p fold_n vdd 0 fold
{coarse_buffers()}
{idle_coarse_load()}
vrst rst 0 0
vforce vcn 0 {vdd}
.option trtol=1
.save v(clk) v(clk_buf) v(p0) v(p16)
.control
* Vectors that outlive each run are kept in the const plot. With no edge at P16 in the run
* the delay reads 40 ns, which keeps the low end of the bracket valid. The search stops once
* the delay is within 1e-5 of the period.
setplot const
let target = 1/{PERIOD}
let vlow = 0.3
let vhigh = {vdd}
set v_s = "$&vlow"
alter vforce dc = $v_s
{trial}
let flow = 1/$delay_s - target
set v_s = "$&vhigh"
alter vforce dc = $v_s
{trial}
let fhigh = 1/$delay_s - target
let side = 0
let count = 0
let trials = 2
while count < 12
  let vnew = vhigh - fhigh*(vhigh - vlow)/(fhigh - flow)
  set v_s = "$&vnew"
  alter vforce dc = $v_s
  {trial}
  let fnew = 1/$delay_s - target
  let count = count + 1
  let trials = trials + 1
  if abs(fnew) < 1e-5*target
    let count = 12
  end
  if fnew > 0
    let vhigh = vnew
    let fhigh = fnew
    if side > 0
      let flow = flow/2
    end
    let side = 1
  else
    let vlow = vnew
    let flow = fnew
    if side < 0
      let fhigh = fhigh/2
    end
    let side = -1
  end
end
let skew_ps = $skew_s * 1e12
let buffer_ps = $buffer_s * 1e12
let delay_ps = $delay_s * 1e12
echo "vcn_lock_v = $&vnew"
echo "line_delay_ps = $&delay_ps"
echo "clock_to_p0_ps = $&skew_ps"
echo "clock_buf_to_p0_ps = $&buffer_ps"
echo "line_trials = $&trials"
.endc
.end
"""


def spad(triggers):
    """Front-end supply and the SPAD bench model, fired at each trigger time by a 100 ps pulse."""
    pulses = " ".join(f"{t:.6e} 0 {t + 20e-12:.6e} 1 {t + 120e-12:.6e} 1 {t + 140e-12:.6e} 0" for t in triggers)
    source = f"pwl(0 0 {pulses})" if triggers else "0"
    return f""".include {spice.Path.cwd()}/benches/spad.spice
vfe vdd_fe 0 {{vdd_fe}}
vspad spad_bias 0 23
rspad spad_bias cathode 50
xspad cathode anode trig spad
vtrig trig 0 {source}"""


# Nets of the settle run that the channel drives from its own sources or logic or loads otherwise
# (IB_FE feeds the front end in the channel and nothing in the settle run), and nets that are ports
# of the channel, which keep their names outside it.
OUTSIDE = {"clk", "clk_src", "vdd", "fold_en", "dll_rst", "ib_fe"}
PORTS = {"clk_buf"} | {f"arbc{k}" for k in range(16)}


# Nets that the settle run drives from sources, which a run going on from its state leaves to them.
SETTLE_SOURCES = {"clk_src", "vdd", "fold_en", "dll_rst", "cck"}


def initial_conditions(values):
    """.ic lines of eight nodes each, in the order of the node names."""
    nodes = [f"{node}={value:.6g}" for node, value in sorted(values.items())]
    if not nodes:
        raise spice.SimulationError("no state to start from")
    return "\n".join(".ic " + " ".join(nodes[index:index + 8]) for index in range(0, len(nodes), 8))


def locked_start(prefix, state):
    """Initial conditions that put every node of the reference, line, fold and coarse arbiters where the
    settle run left them, one clock edge before it would go on, so the loop starts locked with its
    edges in flight."""
    return initial_conditions({f"v({name if name in PORTS else prefix + '.' + name})": value
                               for name, value in state.items() if name not in OUTSIDE})


def lock_vcn():
    found = spice.run(lock_deck(), "line_lock", ["vcn_lock_v", "line_delay_ps", "clock_to_p0_ps", "clock_buf_to_p0_ps"])
    if abs(found["line_delay_ps"] * 1e-12 - PERIOD) > 5e-12:
        raise spice.SimulationError(f"line search ended at {found['line_delay_ps']:.1f} ps, not one period")
    return found


def ideal_taps(start, names=None):
    """Sixteen taps from sources through 100 ohm, in the steady state of a locked line from t = 0."""
    tau = PERIOD / 16
    lines = []
    for k in range(16):
        name = names[k] if names else f"p{k}"
        if k < 8:
            shape = f"0 {{vdd}} {start + k * tau} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD}"
        else:
            shape = f"{{vdd}} 0 {start + (k - 8) * tau} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD}"
        lines.append(f"vtap{k} tap{k} 0 pulse({shape})")
        lines.append(f"rtap{k} tap{k} {name} 100")
    return "\n".join(lines)


def bank_deck(vcn, trigger, start=1e-9):
    """Front end, hit replica, delay bank and coarse arbiters on ideal taps through the fold, with the bank
    biased by vtoi from a VCN held at its locked value."""
    hit_time = trigger
    half = float(spice.environment()["SIGNOFF_VDD"]) / 2
    arbf = " ".join(f"arbf{i}" for i in range(32))
    fine = "\n".join(f"meas tran tk{i} when v(xbank.k{i})={half} rise=1 td=$&hit" for i in range(32))
    return f"""delay bank, hit replica and fold on ideal taps
{spice.head(["fold", "fine_bank"])}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvcn vcn 0 {vcn}
{ideal_taps(start)}
xfold {" ".join(TAPS)} en fold_p fold_n vdd 0 fold
{coarse_buffers()}
{coarse_arbiters()}
{spad([hit_time])}
vhold hold_src 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
rhold hold_src hold 100
xbias vdd 0 ib_cp ib_fe bias
xfe anode hold det ib_fe vdd_fe vdd 0 frontend
varm arm 0 {{vdd}}
vclear clear 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
xhit det arm clear hit vdd 0 hit_latch
xrep hit en hit_f vdd 0 hit_replica
xvtoi vcn vbn vbp vbn_b vbp_b vdd 0 vtoi
xbank hit hit_f fold_p fold_n vbn_b vbp_b {arbf} cck vdd 0 fine_bank
cwhit hit_f 0 100f
cwck cck 0 60f
.option trtol=1
.tran 10p {hit_time + 8.5e-9}
.save v(p0) v(c0) v(c8) v(det) v(hit) v(hit_f) v(cck) v(fold_p) v(fold_n) v(vbn_b) v(vbp_b) {" ".join(f"v(xbank.k{i})" for i in range(32))} {" ".join(f"v(arbf{i})" for i in range(32))} {" ".join(f"v(arbc{k})" for k in range(16))}
.control
run
meas tran thit when v(hit)={half} rise=1
meas tran tdet when v(det)={half} rise=1
let hit = thit
meas tran thitf when v(hit_f)={half} rise=1 td=$&hit
meas tran t0 when v(p0)={half} rise=1 td=$&hit
* P0's own fold crossing is the positive-going one nearest P0 plus the replica's delay, because
* positive-going crossings come two intervals apart and the replica tracks the fold.
let fold_difference = v(fold_p) - v(fold_n)
let search = t0 + (thitf - thit) - {PERIOD / 16}
meas tran tfold when fold_difference=0 rise=1 td=$&search
meas tran tcoarse when v(c8)=v(c0) cross=1 td=$&t0
{fine}
meas tran tcck when v(cck)={half} rise=1 td=$&hit
meas tran vbn_rest find v(vbn_b) at=$&hit
meas tran vbn_peak max v(vbn_b) from=$&hit to=$&tk31
meas tran vbp_rest find v(vbp_b) at=$&hit
meas tran vbp_dip min v(vbp_b) from=$&hit to=$&tk31
let d0_ps = (tk0 - thit)*1e12
let hit_delay_ps = (thit - {trigger})*1e12
let det_delay_ps = (tdet - {trigger})*1e12
let replica_delay_ps = (thitf - thit)*1e12
let cck_delay_ps = (tcck - thit)*1e12
let fold_delay_ps = (tfold - t0)*1e12
let coarse_delay_ps = (tcoarse - t0)*1e12
let c = ((tcck - tcoarse) - (tk0 - tfold))/({PERIOD}/16)
let kick_n_mv = (vbn_peak - vbn_rest)*1e3
let kick_p_mv = (vbp_rest - vbp_dip)*1e3
{chr(10).join(f'echo "element{i}_s = $&tk{i}"' for i in range(32))}
echo "d0_ps = $&d0_ps"
echo "hit_delay_ps = $&hit_delay_ps"
echo "det_delay_ps = $&det_delay_ps"
echo "replica_delay_ps = $&replica_delay_ps"
echo "cck_delay_ps = $&cck_delay_ps"
echo "fold_delay_ps = $&fold_delay_ps"
echo "coarse_delay_ps = $&coarse_delay_ps"
echo "window_offset_c = $&c"
echo "kick_n_mv = $&kick_n_mv"
echo "kick_p_mv = $&kick_p_mv"
{chr(10).join(f"meas tran q{i} find v(arbf{i}) at={hit_time + 8.2e-9}" for i in range(32))}
{chr(10).join(f"meas tran c{k} find v(arbc{k}) at={hit_time + 8.2e-9}" for k in range(16))}
{chr(10).join(f'echo "arbf{i}_v = $&q{i}"' for i in range(32))}
{chr(10).join(f'echo "arbc{k}_v = $&c{k}"' for k in range(16))}
.endc
.end
"""


def line_deck(vcn, periods=4):
    """The line, fold and coarse buffers at a forced VCN with the fold running, every tap and both fold
    rails written out for the edge times."""
    names = ["clk", "ref"] + TAPS + ["p16", "fold_p", "fold_n"]
    return f"""line, fold and taps at a forced VCN
{spice.head(["dll", "fold"])}
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 1n 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rclk clk_src clk 50
ven en 0 {{vdd}}
xclk clk ref vdd 0 clk_rx
xbias vdd 0 ib ibfe bias
xdll ref {" ".join(TAPS)} p16 vcn vbn_b vbp_b rst ib vdd 0 dll
xfold {" ".join(TAPS)} en fold_p fold_n vdd 0 fold
{coarse_buffers()}
{idle_coarse_load()}
vrst rst 0 0
vforce vcn 0 {vcn}
.option trtol=1
.tran 2p {1e-9 + periods * PERIOD:.6e}
.save {" ".join(f"v({name})" for name in names)}
.control
run
set wr_singlescale
set wr_vecnames
wrdata line.txt {" ".join(names)}
.endc
.end
"""


def bank_timing_deck(vcn, hit_time=1e-9):
    """The bank biased by vtoi at a forced VCN, fired once through the hit replica from a driven HIT,
    with the fold rails held apart; writes the clock edge of every fine arbiter."""
    half = float(spice.environment()["SIGNOFF_VDD"]) / 2
    arbf = " ".join(f"arbf{i}" for i in range(32))
    clocks = [f"xbank.k{i}" for i in range(32)]
    return f"""bank element timing at a forced VCN
{spice.head(["fold", "fine_bank"])}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvcn vcn 0 {vcn}
vhit hit_src 0 pwl(0 0 {hit_time:.6e} 0 {hit_time + 60e-12:.6e} {{vdd}})
rhit hit_src hit 50
vfp fold_p 0 {{vdd}}
vfn fold_n 0 0
xrep hit en hit_f vdd 0 hit_replica
xvtoi vcn vbn vbp vbn_b vbp_b vdd 0 vtoi
xbank hit hit_f fold_p fold_n vbn_b vbp_b {arbf} cck vdd 0 fine_bank
cwhit hit_f 0 100f
cwck cck 0 60f
.option trtol=1
.tran 2p {hit_time + 3e-9:.6e}
.save v(hit_f) {" ".join(f"v({clock})" for clock in clocks)}
.control
run
meas tran thitf when v(hit_f)={half} rise=1
{chr(10).join(f"meas tran tk{i} when v({clock})={half} rise=1" for i, clock in enumerate(clocks))}
{chr(10).join(f'let d{i} = tk{i} - thitf' for i in range(32))}
{chr(10).join(f'echo "element{i}_s = $&d{i}"' for i in range(32))}
.endc
.end
"""


def arbiter_offset_deck(count=32, common=0.9, steps=10, span=20e-3):
    """Input offset of each of count arbiters, each on its own differential source and clock driver, found by
    a bisection that runs on all of them at once. An arbiter reads 1 when INP is above INN."""
    vdd = float(spice.environment()["SIGNOFF_VDD"])
    half = vdd / 2
    lines = []
    for i in range(count):
        lines += [f"vp{i} inp{i} 0 {common}", f"vn{i} inn{i} 0 {common}",
                  f"xck{i} ck ck{i} vdd 0 ck_driver", f"xa{i} ck{i} inp{i} inn{i} q{i} vdd 0 arbiter"]
    control = ["setplot const"]
    for i in range(count):
        control += [f"let low{i} = {-span}", f"let high{i} = {span}"]
    control += ["let count = 0", f"while count < {steps}"]
    for i in range(count):
        control += [f"  let mid{i} = (low{i} + high{i})/2",
                    f'  let pos{i} = {common} + mid{i}/2', f'  let neg{i} = {common} - mid{i}/2',
                    f'  set ps = "$&pos{i}"', f'  set ns = "$&neg{i}"',
                    f"  alter vp{i} dc = $ps", f"  alter vn{i} dc = $ns"]
    control += ["  tran 2p 1.2n"]
    for i in range(count):
        control += [f"  meas tran out{i} find v(q{i}) at=1.1n", f'  set out{i}_s = "$&out{i}"']
    control += ["  setplot const"]
    for i in range(count):
        control += [f"  if $out{i}_s > {half}", f"    let high{i} = mid{i}", "  else", f"    let low{i} = mid{i}", "  end"]
    control += ["  let count = count + 1", "end"]
    for i in range(count):
        control += [f"let offset{i} = (low{i} + high{i})/2", f'echo "offset{i}_v = $&offset{i}"']
    return f"""arbiter input offsets by bisection
{spice.head()}
vdd vdd 0 {{vdd}}
vck ck_src 0 pwl(0 0 0.5n 0 0.56n {{vdd}})
rck ck_src ck 50
{chr(10).join(lines)}
.option trtol=1
.control
{chr(10).join(control)}
.endc
.end
"""


def settle_deck(vcn, periods=50, kept=11, state=None):
    """The reference, line, fold and coarse arbiters with the channel's own instance and net names,
    closed-loop from an open-loop VCN, run until the static phase error has settled. Every node is kept
    over the last periods, so the state at the end, just before a clock edge, can start another run
    locked. Given the state that a settle run left, the run goes on from there, its clock edges from
    zero."""
    first = 0.0 if state else 1e-9
    end = first + periods * PERIOD
    start = (initial_conditions({f"v({name})": value for name, value in state.items() if name not in SETTLE_SOURCES})
             if state else f".ic v(vcn)={vcn:.5f}")
    return f"""closed-loop lock with the channel's names
{spice.head(["dll", "fold"])}
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {first:.6e} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
rclk clk_src clk 50
vfold_en fold_en 0 0
vdll_rst dll_rst 0 0
xbias vdd 0 ib_cp ib_fe bias
xclk clk ref vdd 0 clk_rx
xlb1 ref lb vdd 0 tap_buffer
xlb2 lb clk_buf vdd 0 tap_buffer
cwref ref 0 20f
xdll ref {" ".join(TAPS)} p16 vcn vbn_b vbp_b dll_rst ib_cp vdd 0 dll
xfold {" ".join(TAPS)} fold_en fold_p fold_n vdd 0 fold
{coarse_buffers()}
{idle_coarse_load()}
{start}
.option trtol=1 {FINE_CHARGE}
.save all
.tran 50p {end:.6e} {end - kept * PERIOD:.6e}
.control
run
set filetype=binary
write settle.raw
.endc
.end
"""


def aperture_deck(steps=9, span=400e-12):
    """Where a coarse arbiter samples after its clock edge: arbiter 0 of the sixteen on the coarse clock
    driver, its inputs the coarse tap buffers of taps P0 and P8 from ideal sources, and a bisection on
    the clock edge against the crossing of the buffer outputs that P0's first rising edge makes, a
    nanosecond after the operating point, which leaves the buffers as settled as a running line does.
    The arbiter samples after its clock, which comes after its source's edge, so the source's edge is
    searched over the span before the crossing, and nine halvings leave 0.8 ps."""
    vdd = float(spice.environment()["SIGNOFF_VDD"])
    half = vdd / 2
    edge = 1e-9
    others = "\n".join(f"xa{k} ck vdd 0 q{k} vdd 0 arbiter" for k in range(1, 16))
    return f"""coarse arbiter aperture
{spice.head(["fine_bank"])}
vdd vdd 0 {{vdd}}
{ideal_taps(1e-9)}
{coarse_buffers()}
vck ck_src 0 pwl(0 0 {edge + 1e-9:.6e} 0 {edge + 1.1e-9:.6e} {{vdd}})
rck ck_src cin 50
xdrive cin ck vdd 0 fold_driver
cwck ck 0 60f
xa0 ck c8 c0 q0 vdd 0 arbiter
{others}
.option trtol=1
.control
tran 2p {edge + 2.4e-9:.6e}
meas tran tcross when v(c8)=v(c0) cross=1 td={edge - 0.1e-9:.6e}
set cross_s = "$&tcross"
setplot const
let crossing = $cross_s
let early = -{span}
let late = 0
let count = 0
while count < {steps}
  let shift = (early + late)/2
  let rise_start = crossing + shift - 50p
  let rise_end = crossing + shift + 50p
  set start_s = "$&rise_start"
  set end_s = "$&rise_end"
  alter @vck[pwl] = [ 0 0 $start_s 0 $end_s {vdd} ]
  tran 2p {edge + 1.2e-9:.6e}
  meas tran tck when v(ck)={half} rise=1
  meas tran out find v(q0) at={edge + 1.1e-9:.6e}
  set out_s = "$&out"
  set tck_s = "$&tck"
  setplot const
  let clock_at = $tck_s
  if $out_s > {half}
    let late = shift
    let late_clock = clock_at
  else
    let early = shift
    let early_clock = clock_at
  end
  let count = count + 1
end
let aperture_ps = (crossing - (late_clock + early_clock)/2)*1e12
let coarse_crossing_ps = (crossing - {edge})*1e12
echo "aperture_ps = $&aperture_ps"
echo "coarse_crossing_ps = $&coarse_crossing_ps"
.endc
.end
"""


def settled_lock(settled=10, legs=SETTLE_LEGS, drift=SETTLE_DRIFT):
    """The open-loop VCN search, then the closed loop from there: the locked VCN, the static phase error of
    the last periods, the delays from a clock edge and from a CLK_BUF edge to P0's rising edge, and every
    node's voltage at the end of the run, which is the instant a clock edge starts. While the phase
    error still drifts over the kept periods by more than the bound, the loop goes on from where it
    stands for as many periods again, at most legs times."""
    import numpy as np
    from measure import channel, dll

    vdd = float(spice.environment()["SIGNOFF_VDD"])
    folder = spice.Path(spice.environment()["SIGNOFF_DIR"])
    lock = lock_vcn()
    deck = settle_deck(lock["vcn_lock_v"], kept=settled + 1)
    for leg in range(legs + 1):
        spice.run(deck, "settle", [])
        signals = dll.read_raw(folder / "settle.raw")
        time = dll.signal(signals, "time")
        edges, errors = dll.phase_errors(time, dll.signal(signals, "p0"), dll.signal(signals, "p16"), vdd / 2,
                                         time[0])
        if len(errors) < settled - 1:
            raise spice.SimulationError(f"settle run kept {len(errors)} periods, expected {settled}")
        state = {name: float(values[-1]) for name, values in signals.items()
                 if name != "time" and "#" not in name and not name.startswith("i(")}
        _, moved = channel.start_figures(errors, 0.0)
        if abs(moved) <= drift:
            break
        deck = settle_deck(None, periods=settled + 1, kept=settled + 1, state=state)
    first = 0.0 if leg else 1e-9
    p0_edges = dll.crossings(time, dll.signal(signals, "p0"), vdd / 2)
    buffered = dll.crossings(time, dll.signal(signals, "clk_buf"), vdd / 2)
    buffered = buffered[buffered + PERIOD < time[-1]]
    clocks = time[0] + PERIOD * np.arange(0.5, settled + 1)
    clocks = first + PERIOD * np.ceil((clocks - first) / PERIOD)
    clocks = clocks[clocks + PERIOD < time[-1]]
    return {"vcn": float(np.mean(dll.signal(signals, "vcn"))),
            "phase_error": float(np.mean(errors)),
            "phase_drift": float(np.max(errors) - np.min(errors)),
            "settle_drift": moved,
            "settle_legs": leg,
            "clock_to_p0": float(np.median([dll.first_after(p0_edges, clock) - clock for clock in clocks])),
            "clock_buf_to_p0": float(np.median([dll.first_after(p0_edges, edge - PERIOD / 2) - edge for edge in buffered])),
            "open_loop_vcn": lock["vcn_lock_v"],
            "state": state}
