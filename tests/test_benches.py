# =============================================================================
# test_benches.py  Tests of the function bench's settling figures
# =============================================================================
import numpy as np
import pytest

from benches import function


def supply(tau, start, final=10.0, ripple=0.3):
    t = np.arange(0, 61e-9, 1e-12)
    rise = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    return t, final * rise + ripple * np.sin(2 * np.pi * 28e9 * t)


@pytest.mark.parametrize("tau", [1e-9, 3e-9])
def test_settling_time_of_an_exponential(tau):
    # within 2% after tau * ln(50), ripple at 28 GHz averaged out
    t, current = supply(tau, function.RAMP_END)
    found = function.settling_time(t, current, function.RAMP_END, function.WINDOWS["lb"])
    assert found == pytest.approx(tau * np.log(50), abs=0.1e-9)


def test_settling_time_counts_a_late_dip():
    t, current = supply(1e-9, function.RAMP_END)
    current[(t > 20e-9) & (t < 21e-9)] *= 0.5
    found = function.settling_time(t, current, function.RAMP_END, function.WINDOWS["lb"])
    assert found == pytest.approx(16e-9, abs=0.3e-9)


def test_window_before_settling_is_flagged():
    late = function.unsettled({"startup_ns": 23.0, "switch_ns": 4.0})
    assert len(late) == 1 and "start-up" in late[0]
    late = function.unsettled({"startup_ns": 14.0, "switch_ns": 25.0})
    assert len(late) == 1 and "band change" in late[0]
    assert function.unsettled({"startup_ns": 14.0, "switch_ns": 4.0}) == []
