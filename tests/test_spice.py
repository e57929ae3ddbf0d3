import pytest

from measure.spice import SimulationError, figures


def test_figures_known():
    text = "Circuit: x\nstep_ps = 8.14\nnoise\n  vcn_v =  0.75 \ntpd = 1.2e-10 targ= 3e-9\n"
    found = figures(text, ["step_ps", "vcn_v"])
    assert found["step_ps"] == 8.14 and found["vcn_v"] == 0.75


def test_figures_missing_fails():
    with pytest.raises(SimulationError):
        figures("step_ps = 8.14\n", ["step_ps", "vcn_v"])


def test_figures_garbled_fails():
    with pytest.raises(SimulationError):
        figures("step_ps = eight\n", ["step_ps"])
    with pytest.raises(SimulationError):
        figures("step_ps = nan\n", ["step_ps"])
