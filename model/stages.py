# =============================================================================
# stages.py  Stage nonlinearity with its emitter coil at RF
# =============================================================================
import numpy as np

from model import cascade


def closed_loop(g1, g2, g3, z):
    """Coefficients of i(v) for i = g1*u + g2*u^2 + g3*u^3 with u = v - z*i.

    z is the series feedback impedance, here the emitter coil's reactance at
    the band centre, which the DC transfer curve does not hold.
    """
    loop = 1 + g1 * z
    return g1 / loop, g2 / loop ** 3, (g3 * loop - 2 * g2 ** 2 * z) / loop ** 5


def intercept_amplitude(volts, current, half_width, z):
    """IIP3 amplitude (V peak) at the stage input, from a DC sweep around its bias."""
    _, g1, g2, g3 = cascade.cubic_fit(volts, current, 0.0, half_width)
    big1, _, big3 = closed_loop(g1, g2, g3, z)
    return float(np.sqrt(4 / 3 * abs(big1 / big3)))
