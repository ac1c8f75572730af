# =============================================================================
# test_stages.py  Tests of stage nonlinearity under emitter feedback
# =============================================================================
import numpy as np
import pytest

from model import cascade, stages

THERMAL = 0.02585
CURRENT = 4e-3


def exponential_coefficients():
    g1 = CURRENT / THERMAL
    return g1, g1 / (2 * THERMAL), g1 / (6 * THERMAL ** 2)


def degenerated_curve(resistance):
    """i(v) of an exponential device under a series emitter resistance, solved exactly."""
    u = np.linspace(-0.02, 0.02, 4001)
    current = CURRENT * np.expm1(u / THERMAL)
    return u + resistance * current, current


def test_no_feedback_leaves_the_coefficients():
    g1, g2, g3 = exponential_coefficients()
    assert stages.closed_loop(g1, g2, g3, 0.0) == pytest.approx((g1, g2, g3))


def test_pure_cubic_gains_loop_to_the_three_halves():
    # with g2 = 0 the intercept amplitude grows as (1 + g1 z)^(3/2)
    g1, g3, z = 0.1, -2.0, 30.0
    big1, big2, big3 = stages.closed_loop(g1, 0.0, g3, z)
    ratio = cascade.iip3_amplitude(big1, big3) / cascade.iip3_amplitude(g1, g3)
    assert ratio == pytest.approx(4.0 ** 1.5)
    assert big2 == 0.0


@pytest.mark.parametrize("resistance", [2.0, 10.0])
def test_closed_loop_matches_a_solved_degenerated_device(resistance):
    # past a loop gain of 1/2 the g2 term turns g3 negative
    v, current = degenerated_curve(resistance)
    _, f1, f2, f3 = cascade.cubic_fit(v, current, 0.0, 0.004)
    big1, big2, big3 = stages.closed_loop(*exponential_coefficients(), resistance)
    assert f1 == pytest.approx(big1, rel=1e-3)
    assert f2 == pytest.approx(big2, rel=2e-2)
    assert f3 == pytest.approx(big3, rel=5e-2)
    assert np.sign(big3) == (1 if resistance * exponential_coefficients()[0] < 0.5 else -1)
