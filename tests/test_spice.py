import shutil
from pathlib import Path

import pytest

from measure import blocks, spice
from measure.spice import SimulationError, figures

DIVIDER = """divider
v1 a 0 1.8
r1 a b 3k
r2 b 0 1k
.control
op
let out = v(b)
echo "out_v = $&out"
.endc
.end
"""


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """The variables that signoff sets for a command bench, with an empty header and netlist."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    for name, value in [("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", run_folder),
                        ("SIGNOFF_VDD", "1.62"), ("SIGNOFF_VDD_FE", "4.5")]:
        monkeypatch.setenv(name, str(value))
    return run_folder


def ngspice():
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")


# FIGURES

def test_figures_known():
    text = "Circuit: x\nstep_ps = 8.14\nnoise\n  vcn_v =  0.75 \ntpd = 1.2e-10 targ= 3e-9\n"
    found = figures(text, ["step_ps", "vcn_v"])
    assert found["step_ps"] == 8.14 and found["vcn_v"] == 0.75


def test_figures_missing_fails():
    with pytest.raises(SimulationError):
        figures("step_ps = 8.14\n", ["step_ps", "vcn_v"])
    with pytest.raises(SimulationError):
        figures("", ["step_ps"])


def test_figures_garbled_fails():
    for text in ("step_ps = eight\n", "step_ps = 8.1.4\n", "step_ps 8.14\n", "step_ps =\n", "step_ps = 8.14 ps\n",
                 "\x00\x7fstep_ps\x00= 8.14\n"):
        with pytest.raises(SimulationError):
            figures(text, ["step_ps"])


def test_figures_not_finite_fail():
    for value in ("nan", "inf", "-inf", "NaN", "1e999"):
        with pytest.raises(SimulationError):
            figures(f"step_ps = {value}\n", ["step_ps"])


# DECK HEAD

def test_head_includes_corner_and_levels(signoff_environment, tmp_path):
    lines = spice.head(["dll", "fold"]).splitlines()
    assert lines[0] == f".include {tmp_path / 'header.spice'}"
    assert lines[1] == f".include {tmp_path / 'cells.spice'}"
    assert lines[2].endswith("spice/dll.spice") and lines[3].endswith("spice/fold.spice")
    assert ".param vdd=1.62" in lines and ".param vdd_fe=4.5" in lines


def test_head_leaves_out_a_level_the_netlist_holds(signoff_environment, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n.SUBCKT fine_bank HIT VDD VSS\n.ends\n")
    lines = spice.head(["dll", "fine_bank", "cunal"]).splitlines()
    assert any(line.endswith("spice/dll.spice") for line in lines)
    assert any(line.endswith("spice/cunal.spice") for line in lines)
    assert not any(line.endswith("spice/fine_bank.spice") for line in lines)


def test_head_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        spice.head()


# DECK BUILDERS

def test_spad_pulses_at_each_trigger(signoff_environment):
    text = blocks.spad([10e-9, 60e-9])
    assert "pwl(0 0 1.000000e-08 0 1.002000e-08 1 1.012000e-08 1 1.014000e-08 0 6.000000e-08 0" in text
    assert "xspad cathode anode trig spad" in text


def test_spad_without_a_trigger_holds_its_trigger_low(signoff_environment):
    assert "vtrig trig 0 0\n" in blocks.spad([]) + "\n"


def test_ideal_taps_in_order_and_complementary(signoff_environment):
    lines = blocks.ideal_taps(1e-9).splitlines()
    sources = [line for line in lines if line.startswith("vtap")]
    assert len(sources) == 16
    tau = blocks.PERIOD / 16
    # Taps 0 to 7 rise a tau apart; tap k + 8 falls when tap k rises.
    assert sources[1].split("pulse(")[1].split()[:3] == ["0", "{vdd}", str(1e-9 + tau)]
    assert sources[9].split("pulse(")[1].split()[:3] == ["{vdd}", "0", str(1e-9 + tau)]


def test_locked_start_moves_the_state_into_the_channel(signoff_environment):
    state = {"vcn": 0.81234, "xdll.xpfd.idle": 0.01, "clk": 1.62, "clk_buf": 0.0, "fold_en": 0.0, "p3": 1.62,
             "ib_fe": 7e-9}
    text = blocks.locked_start("xc", state)
    assert text.startswith(".ic ")
    assert "v(xc.vcn)=0.81234" in text and "v(xc.xdll.xpfd.idle)=0.01" in text and "v(xc.p3)=1.62" in text
    assert "v(clk_buf)=0" in text
    assert "clk)" not in text.replace("clk_buf", "") and "fold_en" not in text and "ib_fe" not in text


def test_locked_start_keeps_arbiter_outputs_outside(signoff_environment):
    # The coarse arbiters' outputs are ports of the channel; their inner nodes and clock are not.
    state = {"arbc3": 1.8, "arbc12": 0.0, "cck": 0.0, "xca3.out_p": 1.8}
    text = blocks.locked_start("xc", state)
    assert "v(arbc3)=1.8" in text and "v(arbc12)=0" in text
    assert "v(xc.cck)=0" in text and "v(xc.xca3.out_p)=1.8" in text


def test_coarse_arbiters_wired_as_the_channel(signoff_environment):
    lines = blocks.coarse_arbiters().splitlines()
    assert len(lines) == 16
    # Arbiter k takes C(k+8) against C(k), so arbiter 8 takes C0 against C8.
    assert lines[0] == "xca0 cck c8 c0 arbc0 vdd 0 arbiter"
    assert lines[8] == "xca8 cck c0 c8 arbc8 vdd 0 arbiter"
    idle = blocks.idle_coarse_load()
    assert "vcck cck 0 0" in idle and idle.count(" arbiter") == 16
    channel = (Path(__file__).parents[1] / "spice" / "cunal.spice").read_text()
    assert "xca8 CCK C0 C8 ARBC8 VDD VSS arbiter" in channel


def test_settle_deck_from_open_loop_and_from_its_own_state(signoff_environment):
    first = blocks.settle_deck(0.81234, periods=50, kept=11)
    assert ".ic v(vcn)=0.81234" in first and "pulse(0 {vdd} 1.000000e-09 " in first
    assert first.count(" arbiter") == 16 and "vcck cck 0 0" in first
    end = 1e-9 + 50 * blocks.PERIOD
    assert f".tran 50p {end:.6e} {end - 11 * blocks.PERIOD:.6e}" in first
    state = {"vcn": 0.8191, "p3": 1.62, "clk": 0.5, "clk_src": 1.8, "vdd": 1.8, "cck": 0.0, "dll_rst": 0.0}
    going_on = blocks.settle_deck(None, periods=11, kept=11, state=state)
    assert "v(vcn)=0.8191" in going_on and "v(p3)=1.62" in going_on and "v(clk)=0.5" in going_on
    # nets driven by the run's own sources are left to them
    assert "v(clk_src)" not in going_on and "v(vdd)" not in going_on and "v(cck)" not in going_on
    assert "pulse(0 {vdd} 0.000000e+00 " in going_on
    assert f".tran 50p {11 * blocks.PERIOD:.6e} 0.000000e+00" in going_on


def test_locked_start_needs_a_state(signoff_environment):
    with pytest.raises(SimulationError):
        blocks.locked_start("xc", {"clk": 1.0, "ib_fe": 0.0})


# SIMULATION RUNNER

def test_run_known_divider(signoff_environment):
    ngspice()
    found = spice.run(DIVIDER, "divider", ["out_v"])
    assert found["out_v"] == pytest.approx(0.45, abs=1e-6)
    assert (signoff_environment / "divider.log").is_file()


def test_run_in_a_folder_of_its_own(signoff_environment, tmp_path):
    ngspice()
    folder = tmp_path / "deck1"
    found = spice.run(DIVIDER, "divider", ["out_v"], folder)
    assert found["out_v"] == pytest.approx(0.45, abs=1e-6)
    assert (folder / "divider.log").is_file() and (folder / ".spiceinit").is_file()
    assert not (signoff_environment / "divider.log").exists()


def test_run_missing_figure_fails(signoff_environment):
    ngspice()
    with pytest.raises(SimulationError, match="not printed: gain_db"):
        spice.run(DIVIDER, "divider", ["out_v", "gain_db"])


def test_run_not_finite_figure_fails(signoff_environment):
    ngspice()
    for value in ("nan", "inf"):
        with pytest.raises(SimulationError, match="not finite"):
            spice.run(DIVIDER.replace('echo "out_v = $&out"', f'echo "out_v = {value}"'), "divider", ["out_v"])


def test_run_garbled_figure_fails(signoff_environment):
    ngspice()
    with pytest.raises(SimulationError, match="not printed"):
        spice.run(DIVIDER.replace('echo "out_v = $&out"', 'echo "out_v = 0.45.1"'), "divider", ["out_v"])


def test_run_division_error_fails(signoff_environment):
    ngspice()
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run(DIVIDER.replace("let out = v(b)", "let out = v(b) / 0"), "divider", ["out_v"])


def test_run_ngspice_error_fails(signoff_environment):
    ngspice()
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run(DIVIDER.replace("r2 b 0 1k", "r2 b 0 1k\nm1 b b 0 0 no_such_model"), "divider", ["out_v"])


def test_run_failed_measure_fails(signoff_environment):
    # The measure fails and the figure keeps the value it was given before.
    ngspice()
    deck = """failed measure
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 10p 20n
.control
run
let crossing = -1
meas tran crossing when v(b)=5 rise=1
echo "crossing_s = $&crossing"
.endc
.end
"""
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run(deck, "measure", ["crossing_s"])


def test_analysis_error_fails():
    assert spice.failed("doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n")
    assert spice.failed("vcn = 0.8\ndoAnalyses: Timestep too small\n")
    assert spice.failed("Error: no such vector v(xc.p0)\n")
    assert not spice.failed("Note: Simulation executed from .control section\nvcn_end_v = 0.819\n")


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        spice.run(DIVIDER, "divider", ["out_v"])
