import math

import numpy as np
import pytest

from measure import jitter, jitter_decks as decks, netlist
from measure.jitter import (MeasurementError, band_power, edge_jitter, edge_variance, highpass_power, read_spectrum,
                            rss, sampled_variance, slowest)

FREQUENCY = np.logspace(3, 13, 401)


def test_band_power_white():
    density = np.full_like(FREQUENCY, 1e-9)
    assert band_power(FREQUENCY, density, 1e6, 1e9) == pytest.approx(1e-18 * (1e9 - 1e6), rel=1e-3)
    assert band_power(FREQUENCY, 2 * density, 1e6, 1e9) == pytest.approx(4e-18 * (1e9 - 1e6), rel=1e-3)


def test_edge_variance_integrator():
    # white current into a capacitor over a window t: S_i t / (2 C^2)
    current, capacitance, window = 1e-23, 10e-15, 50e-12
    density = np.sqrt(current) / (2 * math.pi * FREQUENCY * capacitance)
    expected = current * window / (2 * capacitance ** 2)
    assert edge_variance(FREQUENCY, density, window) == pytest.approx(expected, rel=0.01)
    assert edge_variance(FREQUENCY, density, 2 * window) == pytest.approx(2 * expected, rel=0.01)


def test_edge_variance_pole_limited():
    # a window far longer than R C gathers kT/C, the whole integral
    resistance, capacitance, temperature = 10e3, 20e-15, 300.0
    kt = 1.380649e-23 * temperature
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * kt * resistance / (1 + (FREQUENCY / pole) ** 2))
    assert edge_variance(FREQUENCY, density, 100 * resistance * capacitance) == pytest.approx(kt / capacitance, rel=0.02)


def test_sampled_variance_white():
    # white density through an integrate-and-dump window t has bandwidth 1/(2 t)
    density = np.full_like(FREQUENCY, 1e-8)
    window = 30e-12
    assert sampled_variance(FREQUENCY, density, window) == pytest.approx(1e-16 / (2 * window), rel=0.02)


def test_highpass_white():
    density = np.full_like(FREQUENCY, 1e-9)
    corner, low, high = 1e6, FREQUENCY[0], FREQUENCY[-1]
    expected = 1e-18 * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert highpass_power(FREQUENCY, density, corner) == pytest.approx(expected, rel=1e-3)
    below = np.where(FREQUENCY < 1e5, 1e-6, 0.0)
    assert highpass_power(FREQUENCY, below, corner) < 0.02 * band_power(FREQUENCY, below, FREQUENCY[0])
    with pytest.raises(MeasurementError):
        highpass_power(FREQUENCY, density, 0.0)


def test_jitter_known():
    assert edge_jitter(1e-6, 10e9) == pytest.approx(1e-13)
    assert edge_jitter(4e-6, -10e9) == pytest.approx(2e-13)
    assert rss([3.0, 4.0]) == pytest.approx(5.0)


def test_slowest_either_order():
    assert slowest(5e9, -2e9) == pytest.approx(2e9)
    assert slowest(-2e9, 5e9) == pytest.approx(2e9)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_spectrum(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e6 1e-9\n1e7 nonsense\n1e8 1e-9\n")
    with pytest.raises(MeasurementError):
        read_spectrum(bad)
    with pytest.raises(MeasurementError):
        band_power([1e6, 1e7, 1e8], [1e-9, -1e-9, 1e-9], 1e6)
    with pytest.raises(MeasurementError):
        band_power([1e6, 1e8, 1e7], [1e-9, 1e-9, 1e-9], 1e6)
    with pytest.raises(MeasurementError):
        band_power([1e6, 1e7, 1e8], [1e-9, float("nan"), 1e-9], 1e6)
    with pytest.raises(MeasurementError):
        edge_variance(FREQUENCY, np.ones_like(FREQUENCY), 0.0)
    with pytest.raises(MeasurementError):
        edge_jitter(1e-6, 0.0)
    with pytest.raises(MeasurementError):
        slowest()
    with pytest.raises(MeasurementError):
        rss([])


def test_read_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1e6 2e-9 \n 1e7 2e-9 \n 1e8 2e-9 \n")
    frequency, density = read_spectrum(path)
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert density[1] == pytest.approx(2e-9)


# EDGES IN WAVEFORMS
TIME = np.linspace(0, 1e-9, 1001)


def ramp(start, slope, low=0.0, high=1.8):
    return np.clip(low + slope * (TIME - start), low, high)


def test_crossing_known():
    wave = ramp(200e-12, 2e10)
    assert jitter.crossing(TIME, wave, 0.9, True) == pytest.approx(245e-12, abs=1e-15)
    falling = 1.8 - wave
    assert jitter.crossing(TIME, falling, 0.9, False) == pytest.approx(245e-12, abs=1e-15)
    with pytest.raises(MeasurementError):
        jitter.crossing(TIME, wave, 0.9, False)


def test_crossing_after():
    pulse = ramp(100e-12, 2e10) - ramp(500e-12, 2e10)
    assert jitter.crossing(TIME, pulse, 0.9, True) == pytest.approx(145e-12, abs=1e-15)
    assert jitter.crossing(TIME, pulse, 0.9, False, 200e-12) == pytest.approx(545e-12, abs=1e-15)
    with pytest.raises(MeasurementError):
        jitter.crossing(TIME, pulse, 0.9, True, 200e-12)


def test_slew_known():
    assert jitter.slew(TIME, ramp(200e-12, 2e10), 1.8, True) == pytest.approx(2e10, rel=1e-6)
    assert jitter.slew(TIME, 1.8 - ramp(200e-12, 1e10), 1.8, False) == pytest.approx(1e10, rel=1e-6)
    # a rising edge with a slow start and a fast finish: only 40% to 60% counts
    bent = np.where(TIME < 500e-12, ramp(0, 1.44e9), 0.72 + (TIME - 500e-12) * 4e10)
    assert jitter.slew(TIME, np.clip(bent, 0, 1.8), 1.8, True) == pytest.approx(4e10, rel=1e-6)


def test_slew_garbled():
    with pytest.raises(MeasurementError):
        jitter.slew(TIME, ramp(200e-12, 2e10)[:-1], 1.8, True)
    wave = ramp(200e-12, 2e10)
    wave[300] = np.nan
    with pytest.raises(MeasurementError):
        jitter.slew(TIME, wave, 1.8, True)
    with pytest.raises(MeasurementError):
        jitter.slew(TIME[::-1], ramp(200e-12, 2e10), 1.8, True)


def test_meeting_levels():
    # the rails swap at 300 ps and 700 ps, crossing at 0.6 V and then at 1.2 V
    positive = np.interp(TIME, [0, 250e-12, 350e-12, 650e-12, 750e-12, 1e-9], [0, 0, 1.2, 1.2, 1.2, 1.2])
    negative = np.interp(TIME, [0, 250e-12, 350e-12, 650e-12, 750e-12, 1e-9], [1.2, 1.2, 0, 0, 2.4, 2.4])
    times, levels = jitter.meeting_levels(TIME, positive, negative, 0, 2)
    assert times == pytest.approx([300e-12, 700e-12], abs=1e-15)
    assert levels == pytest.approx([0.6, 1.2], abs=1e-9)
    with pytest.raises(MeasurementError):
        jitter.meeting_levels(TIME, positive, negative, 0, 3)


# DEVICES THAT DRIVE A NODE
CELLS = """* cells
.subckt pair IN OUT MID VBN VBP VDD VSS
XMPS1 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.6 W=20
XMP1 MID IN p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4
XMN1 MID IN n1 VSS sky130_fd_pr__nfet_01v8 L=0.15
+ W=2
XMNS1 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 W=6
XMC VSS MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends pair
.subckt bias VCN VBN VDD VSS
XMV VBN VCN s VSS sky130_fd_pr__nfet_01v8 L=1 W=40
XR1 VSS s VSS sky130_fd_pr__res_high_po_1p41 L=29
XMD VBN VBN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4
.ends
"""
DECK = """a deck
xb vcn vbn vdd 0 bias
vvcn vcn 0 0.8
vdd vdd 0 1.8
vin in 0 0.9
xs in out mid vbn vbp vdd 0 pair
.control
xignored a b c
.endc
"""


def circuit(deck=DECK):
    return netlist.Circuit(deck, netlist.subcircuits(CELLS))


def test_flattened_names():
    assert "xs.n1" in circuit(DECK + "vforce xs.n1 0 0.5\n").held
    found = circuit()
    paths = {device.path: device for device in found.devices}
    assert paths["xs.xmn1"].nodes == ("mid", "in", "xs.n1", "0")
    assert paths["xs.xmn1"].model == "nfet_01v8"
    assert paths["xb.xr1"].nodes == ("0", "xb.s", "0")
    assert "xignored" not in paths
    assert {"vdd", "vcn", "in", "0"} <= found.held


def test_drivers_stop_at_gates_and_sources():
    found = circuit()
    assert [device.path for device in found.drivers("mid")] == ["xs.xmn1", "xs.xmns1", "xs.xmp1", "xs.xmps1"]
    assert [device.path for device in found.drivers("out")] == ["xs.xmn2", "xs.xmp2"]
    # through the resistor to the source, but not through the diode's gate
    assert [device.path for device in found.drivers("vbn")] == ["xb.xmd", "xb.xmv", "xb.xr1"]


def test_noise_vector_names():
    found = circuit()
    names = netlist.noise_vectors(found.drivers("vbn"))
    assert names == ["onoise.m.xb.xmd.msky130_fd_pr__pfet_01v8", "onoise.m.xb.xmv.msky130_fd_pr__nfet_01v8",
                     "onoise_r.xb.xr1.x0.rbody", "onoise_r.xb.xr1.x0.rhead"]
    assert "onoise.m.xs.xmps1.msky130_fd_pr__pfet_01v8_lvt" in netlist.noise_vectors(found.under("xs"))


def test_resolve_extracted_names():
    flat = """* extracted
.subckt pair IN OUT MID VBN VBP VDD VSS
X0 xq_mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
C0 xq_mid VSS 1f
.ends
"""
    found = netlist.Circuit("deck\nxs a b c d e vdd 0 pair\nvdd vdd 0 1", netlist.subcircuits(flat))
    assert found.resolve("xs.xq.mid") == "xs.xq_mid"
    assert found.resolve("XS.XQ_MID") == "xs.xq_mid"
    with pytest.raises(netlist.NetlistError):
        found.resolve("xs.xq.out")


def test_garbled_netlists_fail():
    with pytest.raises(netlist.NetlistError):
        circuit(DECK.replace(" pair", " missing_cell"))
    with pytest.raises(netlist.NetlistError):
        circuit(DECK.replace("xs in out mid", "xs in out"))
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(CELLS.replace(".ends pair", ""))
    with pytest.raises(netlist.NetlistError):
        circuit().drivers("nowhere")
    with pytest.raises(netlist.NetlistError):
        circuit(DECK + "vforce xs.n9 0 0.5\n")
    with pytest.raises(netlist.NetlistError):
        netlist.noise_vectors([netlist.Device("xc", "cap_mim_m3_1", ("a", "b"))])


# SHARED DECK PIECES
def test_xschem_netlist_as_subcircuit():
    text = "** sch_path: x.sch\n**.subckt inv A Y VDD VSS\nXM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n**.ends\n.end\n"
    found = netlist.subcircuits(decks.as_subcircuit(text))
    assert list(found) == ["inv"]
    assert found["inv"][0] == ["a", "y", "vdd", "vss"]


def test_flat_bank_is_extracted():
    extracted = netlist.subcircuits(".subckt fine_bank A B\nX0 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                                    "C0 A 0 1f\n.ends\n")["fine_bank"]
    schematic = netlist.subcircuits(".subckt fine_bank A B\nxe0 A B m0 v v 1 0 starved_pair\ncw A 0 1f\n"
                                    ".ends\n")["fine_bank"]
    assert decks.flat(extracted)
    assert not decks.flat(schematic)
    assert not decks.flat(None)


def test_delay_noise_white():
    # a white density in ps/sqrt(Hz), whole band and behind a first-order high-pass at 1e12 Hz
    density = np.full_like(FREQUENCY, 1e-3)
    low, high, corner = FREQUENCY[0], FREQUENCY[-1], 1e12
    whole = 1e-6 * (high - low)
    passed = 1e-6 * ((high - low) - corner * (math.atan(high / corner) - math.atan(low / corner)))
    assert decks.delay_noise((FREQUENCY, density)) == pytest.approx(math.sqrt(whole) * 1e-12, rel=1e-3)
    assert decks.delay_noise((FREQUENCY, density), corner) == pytest.approx(math.sqrt(passed) * 1e-12, rel=1e-3)


def test_edge_part_integrator():
    # white current into a capacitor over an edge of 0.8 VDD / slew
    current, capacitance, slope = 1e-22, 20e-15, 1e10
    density = np.sqrt(current) / (2 * math.pi * FREQUENCY * capacitance)
    window = 0.8 * 1.8 / slope
    expected = math.sqrt(current * window / (2 * capacitance ** 2)) / slope
    assert decks.edge_part((FREQUENCY, density), slope, 1.8) == pytest.approx(expected, rel=0.02)
    assert decks.edge_part((FREQUENCY, density), 2 * slope, 1.8) == pytest.approx(expected / 2 ** 1.5, rel=0.02)


def test_arbiter_window_known():
    # drains reach 90% of the supply at 400 ps; the outputs part at 345 ps in one case and never in the other
    waves = {"time": TIME, "k": ramp(200e-12, 2e10), "dp": 1.8 - ramp(300e-12, 1.8e9), "dn": 1.8 - ramp(300e-12, 1.8e9),
             "op": ramp(300e-12, 2e10), "on": np.zeros_like(TIME)}
    nodes = [None] * 12 + ["k", "dp", "dn", "op", "on"]
    found = decks.arbiter_window(waves, nodes, 1.8)
    assert found["arbiter_window_s"] == pytest.approx(345e-12 - 245e-12, abs=1e-15)
    assert found["drain_level_v"] == pytest.approx(1.8, abs=1e-9)
    waves["on"], waves["op"] = waves["op"], waves["on"]
    assert decks.arbiter_window(waves, nodes, 1.8)["arbiter_window_s"] == pytest.approx(100e-12, abs=1e-15)
    waves["op"] = waves["on"] = np.zeros_like(TIME)
    found = decks.arbiter_window(waves, nodes, 1.8)
    assert found["arbiter_window_s"] == pytest.approx(155e-12, abs=1e-15)
    assert found["drain_level_v"] == pytest.approx(1.8 - 1.8e9 * ((245e-12 + 400e-12) / 2 - 300e-12), abs=1e-6)
    waves["dp"] = waves["dn"] = np.full_like(TIME, 1.8)
    with pytest.raises(MeasurementError):
        decks.arbiter_window(waves, nodes, 1.8)


def test_bisection_takes_the_vector():
    text = decks.bisection("vin", "out", False, "0", 1.8)
    assert "alter vin dc = mid" in text
    assert "$&mid" not in text
    assert "let lo = mid" in text and "let hi = mid" in text
    assert text.index("option sparse") > text.index("end\n")
